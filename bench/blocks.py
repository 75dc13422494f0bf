import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import detector  # noqa: E402
import pump  # noqa: E402


def main():
    pump.main()
    detector.main()


if __name__ == "__main__":
    main()
