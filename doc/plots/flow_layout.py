"""Draws doc/layout_pll_ctrl.png from the routed GDS of bench/flow.py; run with $PYTHON_EXE, which has klayout."""

import sys
from pathlib import Path

from layout import draw

GDS = Path("build/flow/results/sky130hd/pll_ctrl/base/6_final.gds")
SIZE = 640

# cell interiors below metal 1 only blur the picture at this scale
HIDDEN = {"nwell", "pwell", "diff", "tap", "poly", "licon1", "npc", "nsdm", "psdm", "hvtp", "areaid"}


def main(gds=GDS, output="doc/layout_pll_ctrl.png"):
    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run python3 bench/flow.py first")
    draw(gds, "pll_ctrl", output, SIZE, SIZE, HIDDEN, labels=False)


if __name__ == "__main__":
    if len(sys.argv) > 3:
        raise SystemExit("usage: flow_layout.py [GDS] [PNG]")
    main(*sys.argv[1:])
