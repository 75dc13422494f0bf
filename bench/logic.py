import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "logic")]

from hebe.logicbench import LogicBenchError, read_count, tally  # noqa: E402
from run import RESET_RECORD, expected_cases, simulate  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench")
    expected = expected_cases()
    try:
        results = simulate(folder)
        found = tally(results, expected)
        unknowns = read_count(folder / RESET_RECORD)
    except LogicBenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"logic bench: the simulation broke ({error!r}), see the logs in {folder}", file=sys.stderr)
        return 1

    for name in found["failed"]:
        print(f"failed case {name}: {found['messages'][name]}", file=sys.stderr)
    if found["missing"] or found["unexpected"]:
        print(f"logic bench: cases not run {found['missing']}, cases not listed {found['unexpected']}",
              file=sys.stderr)
        return 1
    print(f"cases = {len(found['ran'])}")
    print(f"failures = {len(found['failed'])}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
