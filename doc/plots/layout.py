#!/usr/bin/env python3
"""Draws GDS files side by side as one small PNG for the datasheet, every layer in KLayout's default colours."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

SPACING = 40.0


def side_by_side(paths):
    """One layout holding the top cell of each file, left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    row = layout.create_cell("row")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACING
    return layout


def main(png, paths):
    view = lay.LayoutView()
    with tempfile.TemporaryDirectory() as folder:
        merged = os.path.join(folder, "row.gds")
        side_by_side(paths).write(merged)
        view.load_layout(merged)
        view.max_hier()
        view.zoom_fit()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.save_image(png, 1200, 420)
    print(png)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: layout.py PNG GDS ...")
    main(sys.argv[1], sys.argv[2:])
