#!/usr/bin/env python3
"""Draw a PNG of a GDS cell with the kit's layer colours (run with $PYTHON_EXE)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, cell, output, width=900):
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{gds}: no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(output, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: layout_png.py GDS CELL OUTPUT")
    main(*sys.argv[1:])
