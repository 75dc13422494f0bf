"""Prints the band-drift table of doc/runs from the command logs of a `signoff sim ... bands` run."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from hebe.measure import carried_band  # noqa: E402

RATES = (500, 600, 700, 800)


def bands(log):
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
    try:
        return ([float(figures[f"band{k}_lo_mhz"]) for k in range(16)],
                [float(figures[f"band{k}_hi_mhz"]) for k in range(16)])
    except KeyError as missing:
        raise SystemExit(f"{log} lacks {missing}")


def main(run_folder):
    for corner in ("tt", "ss_hot", "ff_cold"):
        cold = bands(Path(run_folder) / f"{corner}_temp_-40" / "command.log")
        hot = bands(Path(run_folder) / f"{corner}_temp_105" / "command.log")
        for kept, judged, first, second in (("-40 C", "105 C", cold, hot), ("105 C", "-40 C", hot, cold)):
            cells = [carried_band(*first, *second, rate) for rate in RATES]
            print(f"| {corner} | {kept} | {judged} | " + " | ".join(f"band {band}, {100 * margin:.1f}%" for band, margin in cells) + " |")


if __name__ == "__main__":
    main(*sys.argv[1:])
