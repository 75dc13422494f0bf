"""Draws doc/layout_CELL.png from build/layout/CELL.gds; run with $PYTHON_EXE, which has klayout."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 1000, 700


def main(cell, output=None):
    gds = Path("build/layout") / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run make layout first")
    output = Path(output or f"doc/layout_{cell}.png")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{gds} holds no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), WIDTH, HEIGHT)
    print(f"wrote {output}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: layout.py CELL [PNG]")
    main(*sys.argv[1:])
