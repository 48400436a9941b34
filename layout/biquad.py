#!/usr/bin/env python3
"""ROSBIQ sections: the switch banks and resistor array at the foot, the two op-amps above them
on either side of a riser channel, and the MIM array on top."""
import math
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import banks  # noqa: E402
import mim_array  # noqa: E402
import opamp  # noqa: E402
import standalone  # noqa: E402

SECTIONS = (1, 2, 3)
OPAMP_NETS = {"OA1": {"inp": "sum_p", "inn": "sum_n", "outp": "band_p", "outn": "band_n", "ibias": "ibias1"},
              "OA2": {"inp": "int_p", "inn": "int_n", "outp": "low_p", "outn": "low_n", "ibias": "ibias2"}}
PAIRS = [("sum_p", "sum_n"), ("int_p", "int_n"), ("band_p", "band_n"), ("low_p", "low_n"),
         ("cr1p", "cr1n"), ("cr2p", "cr2n"), ("inp", "inn")]
PORT_LABEL = (69, 5)
LAYERS = {"met2": (69, 20), "via2": (69, 44), "met3": (70, 20)}

# Gaps between the blocks. Below the op-amps the banks' output pins need room for their labels.
BANKS_GAP = 2.0
# Bank pins within this span of the leftmost one rise as one cluster. S3's output
# resistor pins lie far to the right and keep their place.
CLUSTER = 40.0
RISER_MARGIN = 1.5
MIM_GAP = 1.5
CUT = 0.2
CUT_SPACE = 0.2
STUB_INSET = 0.1


def um(value):
    return int(round(value * 1000))


def output_names(section):
    """S1 and S2 have no isolation resistors, so OA2 drives the section's outputs."""
    return {} if section == 3 else {"low_p": "outp", "low_n": "outn"}


def placed(trans, pins, names):
    """Pins of a placed cell in section coordinates, renamed where names says."""
    return [(names.get(net, net), box.transformed(trans)) for net, box in pins]


def cuts(cell, layer, x1, y1, x2, y2):
    """via2 cuts filling the overlap window, centred in it."""
    pitch = CUT + CUT_SPACE
    margin = 0.1
    columns = max(1, int((x2 - x1 - 2 * margin + CUT_SPACE) / pitch))
    rows = max(1, int((y2 - y1 - 2 * margin + CUT_SPACE) / pitch))
    left = (x1 + x2 - columns * pitch + CUT_SPACE) / 2
    bottom = (y1 + y2 - rows * pitch + CUT_SPACE) / 2
    for column in range(columns):
        for row in range(rows):
            x = round((left + column * pitch) * 200) / 200
            y = round((bottom + row * pitch) * 200) / 200
            cell.shapes(layer).insert(db.Box(um(x), um(y), um(x + CUT), um(y + CUT)))


def dbox(box):
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


def draw(layout, section, opamp_cell, opamp_pins):
    top = layout.create_cell(f"rosbiq_biquad{section}")
    layers = {name: layout.layer(*gds) for name, gds in LAYERS.items()}
    label = layout.layer(*PORT_LABEL)
    rename = output_names(section)

    def box(layer, x1, y1, x2, y2):
        top.shapes(layers[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def tag(net, x1, y1, x2, y2):
        box("met2", x1, y1, x2, y2)
        top.shapes(label).insert(db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))

    # Banks upside down at the foot, so that their pins face the op-amps
    bank_cell, bank_pins = banks.draw(layout, section)
    bank_box = bank_cell.dbbox()
    bank_trans = db.Trans(db.Trans.M0, 0, um(bank_box.top))
    top.insert(db.CellInstArray(bank_cell.cell_index(), bank_trans))
    bank_pins = placed(bank_trans, bank_pins, rename)
    bank_top = bank_box.height()

    # Risers: every bank pin that lies in the cluster goes straight up past the op-amps
    spans = sorted((dbox(pin)[0], dbox(pin)[2], net) for net, pin in bank_pins)
    cluster = [span for span in spans if span[0] - spans[0][0] < CLUSTER]
    left = cluster[0][0] - RISER_MARGIN
    right = cluster[-1][1] + RISER_MARGIN
    risers = {net: (x1, x2) for x1, x2, net in cluster}

    # Op-amps facing the risers: OA1 on the left with its pins at the top, OA2 on the right
    # with its pins at the bottom, so that their stubs never share a height
    source = opamp_cell.bbox()
    row_bottom = bank_top + BANKS_GAP
    row_top = row_bottom + opamp_cell.dbbox().width()
    oa1 = db.Trans(db.Trans.M135, um(left) + source.bottom, um(row_top) + source.left)
    oa2 = db.Trans(db.Trans.M45, um(right) - source.bottom, um(row_bottom) - source.left)
    assert all(pin.bottom == source.bottom for _, pin in opamp_pins), "op-amp pins must lie on its bottom edge"
    amplifiers = []
    for name, trans in (("OA1", oa1), ("OA2", oa2)):
        top.insert(db.CellInstArray(opamp_cell.cell_index(), trans))
        nets = {net: rename.get(target, target) for net, target in OPAMP_NETS[name].items()}
        amplifiers.append((name, placed(trans, opamp_pins, nets)))

    # MIM array on top, its pins on the risers of its nets
    window = mim_array.pin_window()
    mim_left = math.ceil(max(0.0, cluster[-1][1] - window[1]) * 200) / 200
    assert cluster[0][0] - mim_left >= window[0], "the risers are wider than the array's free span"
    mim_y = row_top + MIM_GAP
    mim_nets = set(mim_array.STACK)
    back = {outer: inner for inner, outer in rename.items()}
    pin_spans = {back.get(net, net): (x1 - mim_left, x2 - mim_left)
                 for net, (x1, x2) in risers.items() if back.get(net, net) in mim_nets}
    mim_cell, mim_pins = mim_array.draw(layout, section, pin_spans)
    top.insert(db.CellInstArray(mim_cell.cell_index(), db.Trans(um(mim_left), um(mim_y))))
    riser_top = mim_y + max(dbox(pin)[3] for net, pin in mim_pins if net != "vss")
    for net, (x1, x2) in risers.items():
        box("met2", x1, bank_top - 1.0, x2, riser_top if net != "vss" else mim_y + 1.0)

    # Op-amp pins to their risers on met3. Both stubs of a pair end at the farther riser.
    twin = {}
    for p, n in PAIRS:
        p, n = rename.get(p, p), rename.get(n, n)
        twin.update({p: n, n: p})
    stubs = db.Region()
    for name, pins in amplifiers:
        drawn = db.Region()
        for net, pin in pins:
            x1, y1, x2, y2 = dbox(pin)
            if net not in risers:
                tag(net, x1, y1, x2, y2)
                continue
            low, high = y1 + STUB_INSET, y2 - STUB_INSET
            riser_left, riser_right = risers[net]
            ends = [risers[net]] + ([risers[twin[net]]] if net in twin else [])
            far_left, far_right = min(x for x, _ in ends), max(x for _, x in ends)
            stub = (x1, low, far_right, high) if name == "OA1" else (far_left, low, x2, high)
            box("met3", *stub)
            drawn.insert(db.Box(*(um(value) for value in stub)))
            cuts(top, layers["via2"], x1, low, x2, high)
            cuts(top, layers["via2"], riser_left, low, riser_right, high)
        assert (drawn.sized(um(0.15)) & stubs.sized(um(0.15))).is_empty(), "the op-amps' stubs cross"
        stubs += drawn

    # Ports: labels on the risers at the foot, and on the pins that stay where they are
    ports = {"inp", "inn", "outp", "outn", "vcm", "range", "trim2", "trim1", "trim0", "vdd", "vss"}
    for net, (x1, x2) in risers.items():
        if net in ports:
            top.shapes(label).insert(db.Text(net, db.Trans(um((x1 + x2) / 2), um(bank_top + 0.5))))
    for net, pin in bank_pins:
        if net not in risers and net in ports:
            tag(net, *dbox(pin))
    return top


def main(out):
    os.makedirs(out, exist_ok=True)
    for name in [f"rosbiq_biquad{n}" for n in SECTIONS] + ["rosbiq_opamp"]:
        layout = db.Layout()
        layout.dbu = 0.001
        cell, pins = opamp.draw(layout)
        if name == "rosbiq_opamp":
            top = standalone.labelled(layout, cell, pins, name)
        else:
            top = draw(layout, int(name[-1]), cell, pins)
        layout.write(os.path.join(out, f"{name}.gds"))
        box = top.dbbox()
        print(f"{name} {box.width():.1f} x {box.height():.1f} um, {box.area() / 1e6:.4f} mm2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(HERE), "build", "gds"))
