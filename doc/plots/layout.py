"""Draws doc/layout_CELL.png from build/layout/CELL.gds; run with $PYTHON_EXE, which has klayout."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 1000, 700


def draw(gds, cell, output, width, height, hidden=(), labels=True):
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("text-visible", "true" if labels else "false")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{gds} holds no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        if layer.source_name.split(".")[0].lower() in hidden or layer.name.split(".")[0].lower() in hidden:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(output), width, height)
    box = top.dbbox()
    print(f"wrote {output}, {box.width():.2f} x {box.height():.2f} um")


def main(cell, output=None):
    gds = Path("build/layout") / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing; run make layout first")
    draw(gds, cell, Path(output or f"doc/layout_{cell}.png"), WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: layout.py CELL [PNG]")
    main(*sys.argv[1:])
