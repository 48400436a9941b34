#!/usr/bin/env python3
"""ROSBIQ third section: places the drawn blocks and wires them through a channel below."""
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import banks  # noqa: E402
import mim_array  # noqa: E402
import opamp  # noqa: E402
import standalone  # noqa: E402

PORTS = ["inp", "inn", "outp", "outn", "vcm", "range", "trim2", "trim1", "trim0",
         "ibias1", "ibias2", "vdd", "vss"]
OPAMP_NETS = {"OA1": {"inp": "sum_p", "inn": "sum_n", "outp": "band_p", "outn": "band_n", "ibias": "ibias1"},
              "OA2": {"inp": "int_p", "inn": "int_n", "outp": "low_p", "outn": "low_n", "ibias": "ibias2"}}
WIDE = {"vdd": 3.0, "vss": 3.0, "vcm": 1.0}

MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
PORT_LABEL = (70, 5)

BLOCK_GAP = 10.0
TRACK = 0.5
TRACK_SPACE = 0.5
CHANNEL_TOP = -1.5
CUT = 0.2
CUT_SPACE = 0.2


def um(value):
    return int(round(value * 1000))


def blocks(layout, opamp_cell, opamp_pins):
    """Each drawn block with the section nets of its pins, left to right."""
    placed = []
    for name in ("OA1", "OA2"):
        nets = OPAMP_NETS[name]
        placed.append((opamp_cell, [(nets.get(net, net), box) for net, box in opamp_pins]))
    placed.append(banks.draw(layout))
    placed.append(mim_array.draw(layout))
    return placed


def via_stack(cell, layers, x1, x2, y1, y2):
    """via2 cuts over the overlap of a met2 stub and a met3 track."""
    pitch = CUT + CUT_SPACE
    margin = 0.1
    columns = max(1, int((x2 - x1 - 2 * margin + CUT_SPACE) / pitch))
    rows = max(1, int((y2 - y1 - 2 * margin + CUT_SPACE) / pitch))
    left = (x1 + x2 - columns * pitch + CUT_SPACE) / 2
    bottom = (y1 + y2 - rows * pitch + CUT_SPACE) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            cell.shapes(layers["via2"]).insert(db.Box(um(x), um(y), um(x + CUT), um(y + CUT)))


def draw(layout, opamp_cell, opamp_pins):
    top = layout.create_cell("rosbiq_biquad3")
    layers = {"met2": layout.layer(*MET2), "via2": layout.layer(*VIA2), "met3": layout.layer(*MET3),
              "label": layout.layer(*PORT_LABEL)}

    # blocks side by side, pins on y = 0
    pins = []
    x = 0.0
    for cell, block_pins in blocks(layout, opamp_cell, opamp_pins):
        box = cell.dbbox()
        shift = um(x - box.left)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift, 0)))
        pins += [(net, pin.moved(db.Vector(shift, 0))) for net, pin in block_pins]
        x += box.width() + BLOCK_GAP

    # one met3 track a net, supplies at the bottom
    nets = sorted({net for net, _ in pins} | set(PORTS), key=lambda net: (net in WIDE, net))
    tracks = {}
    y = CHANNEL_TOP
    for net in nets:
        width = WIDE.get(net, TRACK)
        tracks[net] = (y - width, y)
        y -= width + TRACK_SPACE

    for net, (bottom, top_edge) in tracks.items():
        spans = [pin for name, pin in pins if name == net]
        left = min([pin.left / 1000 for pin in spans] + [0.0]) - 1.0
        right = max([pin.right / 1000 for pin in spans] + [left + 10.0]) + 1.0
        top.shapes(layers["met3"]).insert(db.Box(um(left), um(bottom), um(right), um(top_edge)))
        if net in PORTS:
            top.shapes(layers["label"]).insert(db.Text(net, db.Trans(um(left + 1.0), um((bottom + top_edge) / 2))))

    # stubs down to each pin's track
    for net, pin in pins:
        bottom, top_edge = tracks[net]
        top.shapes(layers["met2"]).insert(db.Box(pin.left, um(bottom), pin.right, pin.top))
        via_stack(top, layers, pin.left / 1000, pin.right / 1000, bottom, top_edge)
    return top


def main(out):
    os.makedirs(out, exist_ok=True)
    for name in ("rosbiq_biquad3", "rosbiq_opamp"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell, pins = opamp.draw(layout)
        if name == "rosbiq_biquad3":
            top = draw(layout, cell, pins)
        else:
            top = standalone.labelled(layout, cell, pins, name)
        layout.write(os.path.join(out, f"{name}.gds"))
        box = top.dbbox()
        print(f"{name} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(HERE), "build", "gds"))
