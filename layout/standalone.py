"""A drawn block alone, with its pins labelled, for its own DRC and LVS."""
import os
import sys

import klayout.db as db

LABEL = (69, 5)


def labelled(layout, cell, pins, name):
    if cell.name == name:
        cell.name = name + "_core"
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    label = layout.layer(*LABEL)
    for net, box in pins:
        top.shapes(label).insert(db.Text(net, db.Trans(box.center())))
    return top


def main(draw, name):
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw(layout)
    labelled(layout, cell, pins, name)
    os.makedirs(out, exist_ok=True)
    layout.write(os.path.join(out, f"{name}.gds"))
    box = cell.dbbox()
    print(f"{name} {box.width():.2f} x {box.height():.2f} um")
    for net, pin in sorted(pins, key=lambda item: item[1].left):
        print(f"  {net:8s} x = {pin.center().x * layout.dbu:.2f}")
