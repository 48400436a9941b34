"""Common-centroid MIM capacitor array of one section (C1, C2, the range capacitors and the phase leads)."""
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice"))
import sections  # noqa: E402
import standalone  # noqa: E402

LAYERS = {"met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
          "met4": (71, 20), "capm": (89, 44)}
LABEL = (69, 5)

SIDE = sections.UNIT_SIDE
RANGE_WIDTH = sections.RANGE_UNIT_WIDTH
UNITS = sections.UNITS_PER_C

# Capacitor pairs from the outer columns in: (name, (top, bottom) of p, (top, bottom) of n)
PAIRS = [("CR2", ("low_p", "cr2p"), ("low_n", "cr2n")),
         ("C2", ("low_p", "int_n"), ("low_n", "int_p")),
         ("CR1", ("band_p", "cr1p"), ("band_n", "cr1n")),
         ("C1", ("band_p", "sum_n"), ("band_n", "sum_p"))]
LEAD = (("low_p", "sum_p"), ("low_n", "sum_n"))
MIRROR = {"band_p": "band_n", "low_p": "low_n", "sum_p": "sum_n", "int_p": "int_n",
          "cr1p": "cr1n", "cr2p": "cr2n"}
MIRROR.update({n: p for p, n in list(MIRROR.items())})

# The bus stack is mirrored in y, p below and n above, with vss lines at both edges and
# in the middle, so each p bus has the same neighbours as its n twin. low and sum are kept
# apart because their coupling adds directly to the small lead capacitor.
STACK = ["vss", "int_p", "cr2p", "low_p", "band_p", "cr1p", "sum_p", "vss",
         "sum_n", "cr1n", "band_n", "low_n", "cr2n", "int_n", "vss"]
PINS = ["band_p", "low_p", "sum_p", "int_p", "cr1p", "cr2p"]

# Units with no channel between them are 1.5 um apart, which is the 0.14 um of met3
# around one capm plus the 1.34 um that Magic wants between the next capm and any other met3.
GAP = 1.5
CAPM_TO_METAL = 1.4
ENCLOSURE = 0.14
TOP_INSET = 0.2
VIA_PITCH = 3.0
CUT = 0.2

WIRE = 0.6
TRACK_PITCH = 1.2
CHANNEL = CAPM_TO_METAL + 3 * TRACK_PITCH + WIRE + 0.6
BUS_BOTTOM = 1.0
BUS_WIRE = 0.5
BUS_PITCH = 1.0
PIN_WIDTH = 0.8
PIN_PITCH = 6.0
STRAP = 1.0

# The channel's met3 tracks below y = 0 are unrelated metal to the lead capacitor, so
# its capm stays more than 1.34 um above the edge.
LEAD_Y = 1.5


def snap_up(x):
    return math.ceil(round(x * 200, 6)) / 200


def nm(x):
    value = round(x * 1000)
    assert value % 5 == 0, f"{x} um is off the 5 nm grid"
    return value


class Drawing:
    def __init__(self, layout, cell, width):
        self.cell = cell
        self.width = width
        self.layers = {name: layout.layer(*gds) for name, gds in LAYERS.items()}
        self.mirrored = False

    def x(self, x):
        return self.width - x if self.mirrored else x

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.x(x1), self.x(x2)))
        self.cell.shapes(self.layers[layer]).insert(db.Box(nm(x1), nm(min(y1, y2)), nm(x2), nm(max(y1, y2))))

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    # The top plate is a 1 um met4 strap over two via3 rows, not a full sheet. Magic
    # counts met4 over met3 as wiring even where capm shields it, and a full sheet
    # would add about 130 fF to every unit in the extracted netlist.
    def capacitor(self, x, y, side, strap, width=None):
        width = width or side
        self.box("capm", x, y, x + width, y + side)
        self.box("met3", x - ENCLOSURE, y - ENCLOSURE, x + width + ENCLOSURE, y + side + ENCLOSURE)
        self.box("met4", x + TOP_INSET, strap - STRAP / 2, x + width - TOP_INSET, strap + STRAP / 2)
        count = int(width - 1.0) + 1
        offset = (width - (count - 1)) / 2
        for i in range(count):
            self.cut("via3", x + offset + i, strap - 0.2)
            self.cut("via3", x + offset + i, strap + 0.2)

    def dummy(self, x, y):
        self.box("capm", x, y, x + SIDE, y + SIDE)
        count = int((SIDE - 1.2) / VIA_PITCH) + 1
        offset = (SIDE - (count - 1) * VIA_PITCH) / 2
        for i in range(count):
            for j in range(count):
                self.cut("via3", x + offset + i * VIA_PITCH, y + offset + j * VIA_PITCH)


def column_widths():
    """The range capacitors' units are wider than the others, so their columns are too."""
    return [SIDE] + [RANGE_WIDTH if name.startswith("CR") else SIDE for name, _, _ in PAIRS]


def columns_and_width():
    columns = [ENCLOSURE]
    for width in column_widths()[:-1]:
        columns.append(columns[-1] + width + CHANNEL)
    return columns, 2 * (columns[-1] + SIDE + GAP / 2)


def pin_window():
    """Span of x between the innermost left trunks and the dummy ring's link in the middle,
    where pins may cross the buses."""
    columns, width = columns_and_width()
    return columns[-1] + 0.5, width / 2 - PIN_WIDTH / 2 - 0.5


def draw(layout, section=3, pin_spans=None):
    """The array of one section. pin_spans places each net's pin (left and right edge in um);
    by default the p pins sit under the inner left column and their n twins mirror them."""
    cell = layout.create_cell("rosbiq_mim_array")
    assert UNITS % 2 == 0, "each column holds half of a capacitor's units"
    lead_side = sections.mim_side(sections.LEAD[section] * 1e-12)

    # Floorplan
    pitch = SIDE + GAP
    widths = column_widths()
    columns, width = columns_and_width()
    stack = [BUS_BOTTOM + BUS_WIRE / 2 + k * BUS_PITCH for k in range(len(STACK))]
    bus_y = {net: y for net, y in zip(STACK, stack) if net != "vss"}
    guards = [y for net, y in zip(STACK, stack) if net == "vss"]
    dummy_y = max(LEAD_Y + lead_side + GAP, stack[-1] + BUS_WIRE / 2 + CAPM_TO_METAL)
    dummy_y = snap_up(dummy_y)
    rows = [dummy_y + (r + 1) * pitch for r in range(UNITS)]
    top_y = dummy_y + (UNITS + 1) * pitch
    first_rows = {r for r in range(UNITS) if r % 4 in (0, 3)}  # ABBA down the column
    landing = columns[0] + lead_side + 2.5

    drawing = Drawing(layout, cell, width)
    taps = {net: [] for net in bus_y}
    trunks = []

    # Units and channel wiring, left half then its mirror. A column holds the p and n halves
    # of one pair and its mirror column swaps them, so every capacitor is centred on the
    # array and p and n are mirror images of each other.
    for mirrored in (False, True):
        drawing.mirrored = mirrored
        for k, (_, p, n) in enumerate(PAIRS):
            first, second = (n, p) if mirrored else (p, n)
            x = columns[k + 1]
            channel = x - CHANNEL
            tracks = [channel + CAPM_TO_METAL + WIRE / 2 + i * TRACK_PITCH for i in range(4)]
            top_track = {first[0]: tracks[0], second[0]: tracks[1]}
            bottom_track = {second[1]: tracks[2], first[1]: tracks[3]}
            reach = {}
            for r, y in enumerate(rows):
                top, bottom = first if r in first_rows else second
                strap = y + SIDE / 2 + 1.5
                drawing.capacitor(x, y, SIDE, strap, widths[k + 1])

                tab = y + SIDE / 2 - 1.5
                bottom_x = bottom_track[bottom]
                drawing.box("met3", bottom_x - WIRE / 2, tab - 0.5, x + 1.0, tab + 0.5)
                drawing.cut("via2", bottom_x, tab - 0.2)
                drawing.cut("via2", bottom_x, tab + 0.2)
                reach[bottom] = tab + 0.5

                top_x = top_track[top]
                drawing.box("met4", top_x - WIRE / 2, strap - STRAP / 2, x + 1.0, strap + STRAP / 2)
                drawing.box("met3", top_x - WIRE / 2, strap - 1.5, top_x + WIRE / 2, strap + 0.5)
                drawing.cut("via3", top_x, strap - 0.2)
                drawing.cut("via3", top_x, strap + 0.2)
                drawing.cut("via2", top_x, strap - 0.8)
                drawing.cut("via2", top_x, strap - 1.2)
                reach[top] = strap - 0.5

            for net, track in list(top_track.items()) + list(bottom_track.items()):
                trunks.append((drawing.x(track), bus_y[net], reach[net]))
                taps[net].append(drawing.x(track))

        # Phase-lead capacitor under the outer dummy column
        top, bottom = LEAD[1] if mirrored else LEAD[0]
        x = columns[0]
        drawing.capacitor(x, LEAD_Y, lead_side, bus_y[top])
        taps[bottom].append(drawing.x(x + lead_side - 1.0))
        drawing.box("met4", x + lead_side - 1.0, bus_y[top] - STRAP / 2, landing + 0.5, bus_y[top] + STRAP / 2)
        drawing.cut("via3", landing - 0.2, bus_y[top])
        drawing.cut("via3", landing + 0.2, bus_y[top])
        taps[top].append(drawing.x(landing))
    drawing.mirrored = False

    # Trunks down to the buses
    for x, start, end in trunks:
        drawing.box("met2", x - WIRE / 2, start - BUS_WIRE / 2, x + WIRE / 2, end)
        drawing.cut("via2", x, start)

    # Buses
    for net, xs in taps.items():
        drawing.box("met3", min(xs) - 0.6, bus_y[net] - BUS_WIRE / 2, max(xs) + 0.6, bus_y[net] + BUS_WIRE / 2)
    for y in guards:
        drawing.box("met3", landing - 0.6, y - BUS_WIRE / 2, width - landing + 0.6, y + BUS_WIRE / 2)

    # Dummy ring
    dummy_columns = columns + [width - x - SIDE for x in reversed(columns)]
    for x in dummy_columns:
        drawing.dummy(x, dummy_y)
        drawing.dummy(x, top_y)
    for x in (columns[0], width - columns[0] - SIDE):
        for y in rows:
            drawing.dummy(x, y)
    left, right = columns[0] - ENCLOSURE, width - columns[0] + ENCLOSURE
    bars = [(left, dummy_y - ENCLOSURE, right, dummy_y + SIDE + ENCLOSURE),
            (left, top_y - ENCLOSURE, right, top_y + SIDE + ENCLOSURE),
            (left, dummy_y - ENCLOSURE, left + SIDE + 2 * ENCLOSURE, top_y + SIDE + ENCLOSURE),
            (right - SIDE - 2 * ENCLOSURE, dummy_y - ENCLOSURE, right, top_y + SIDE + ENCLOSURE)]
    for bar in bars:
        drawing.box("met3", *bar)
        drawing.box("met4", *bar)

    # Both plates of every dummy go to vss through via3 in the gaps, so LVS drops them as shorted
    edges = sorted(dummy_columns)
    for this, following in zip(edges, edges[1:]):
        middle = (this + SIDE + following) / 2
        for y in (dummy_y, top_y):
            drawing.cut("via3", middle, y + SIDE / 2 - 0.2)
            drawing.cut("via3", middle, y + SIDE / 2 + 0.2)
    for x in (columns[0], width - columns[0] - SIDE):
        for y in [dummy_y] + rows:
            drawing.cut("via3", x + SIDE / 2 - 0.2, y + SIDE + GAP / 2)
            drawing.cut("via3", x + SIDE / 2 + 0.2, y + SIDE + GAP / 2)

    # Pins, each up to the top of the bus stack so that p and n twins are equally long
    if pin_spans is None:
        pin_spans = {}
        for k, net in enumerate(PINS):
            x = columns[-1] + 2.0 + k * PIN_PITCH
            for name, px in ((net, x), (MIRROR[net], width - x)):
                pin_spans[name] = (px - PIN_WIDTH / 2, px + PIN_WIDTH / 2)
        pin_spans["vss"] = (width / 2 - PIN_WIDTH / 2, width / 2 + PIN_WIDTH / 2)
        low, high = 0, width
    else:
        low, high = pin_window()
    pins = []
    stack_top = stack[-1] + BUS_WIRE / 2
    for net, (x1, x2) in pin_spans.items():
        assert low <= x1 and x2 <= high, f"pin {net} at {x1} um is outside the free span"
        middle = (x1 + x2) / 2
        for y in guards if net == "vss" else [bus_y[net]]:
            drawing.cut("via2", middle, y)
        drawing.box("met2", x1, 0, x2, stack_top)
        pins.append((net, db.Box(nm(x1), 0, nm(x2), nm(stack_top))))

    # The dummy ring reaches the guards in the gap between the middle columns, where no capm lies over the vias
    center = width / 2
    drawing.box("met2", center - PIN_WIDTH / 2, guards[-1] - BUS_WIRE / 2, center + PIN_WIDTH / 2, dummy_y + 2.0)
    for y in (guards[-1], dummy_y + 1.0, dummy_y + 1.4):
        drawing.cut("via2", center, y)

    return cell, pins


if __name__ == "__main__":
    standalone.main(draw, "mim_array")
