#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py       Picture of the drawn leaves from their GDS
# ---------------------------------------------------------------------------
"""Usage: layout_png.py [--width N] PNG GDS [GDS ...]

The cells are placed side by side in the order given, bottoms aligned, with
a gap of a tenth of the tallest between them. Needs the klayout module
($PYTHON_EXE) and PDK_ROOT for the layer colours.
"""
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay


def combine(paths):
    """One layout holding every GDS's top cell, placed left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("leaves")
    cells = []
    for path in paths:
        if not os.path.isfile(path):
            raise SystemExit(f"layout_png: {path}: file not found")
        source = db.Layout()
        source.read(path)
        if len(source.top_cells()) != 1:
            raise SystemExit(f"layout_png: {path}: needs exactly one top cell")
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        cells.append(cell)

    gap = 0.1 * max(cell.dbbox().height() for cell in cells)
    x = 0.0
    for cell in cells:
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + gap
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()

    layout = combine(args.gds)
    with tempfile.TemporaryDirectory() as folder:
        merged = os.path.join(folder, "leaves.gds")
        layout.write(merged)
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.load_layout(merged, True)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.max_hier()
        view.zoom_fit()

        # height follows the picture's aspect ratio
        box = view.active_cellview().cell.dbbox()
        height = max(200, int(args.width * box.height() / box.width()) + 40)
        view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    sys.exit(main())
