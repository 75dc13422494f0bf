"""Draws doc/layout_pll_ctrl.png from the routed GDS of bench/flow.py; run with $PYTHON_EXE, which has klayout."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/flow/results/sky130hd/pll_ctrl/base/6_final.gds")
SIZE = 640

# cell interiors below metal 1 only blur the picture at this scale
HIDDEN = {"nwell", "pwell", "diff", "tap", "poly", "licon1", "npc", "nsdm", "psdm", "hvtp", "areaid"}


def main(gds=GDS, output="doc/layout_pll_ctrl.png"):
    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run python3 bench/flow.py first")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell("pll_ctrl")
    if top is None:
        raise SystemExit(f"{gds} holds no cell pll_ctrl")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        if layer.source_name.split(".")[0].lower() in HIDDEN or layer.name.split(".")[0].lower() in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), SIZE, SIZE)
    box = top.dbbox()
    print(f"wrote {output}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) > 3:
        raise SystemExit("usage: flow_layout.py [GDS] [PNG]")
    main(*sys.argv[1:])
