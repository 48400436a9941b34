#!/usr/bin/env python3
"""S3 trim and range switch banks, their gate inverters and the res_high_po array."""
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "spice"))
import sections  # noqa: E402
import standalone  # noqa: E402

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
PIN_LABEL = (69, 5)

# switch unit, drawn for the lower row (the upper row is its mirror)
UNIT = 3.0
INV_X = 0.75
PASS_X = 2.05
ON_X = 0.45
OFF_X = 0.90
A_X = 1.35
B_X = 2.70
PMOS_Y = 4.30
DNWELL_Y = PMOS_Y + sections.SWITCH_P + 0.30
RING_Y = DNWELL_Y + 1.03
NMOS_Y = RING_Y + 0.60
HEIGHT = NMOS_Y + sections.SWITCH_N + 0.47
NWELL_Y = 1.80
RING_LEFT = 1.20
RING_RIGHT = 3.15

# routing
TRACE = 0.30
TRACK = 0.40
TRACK_PITCH = 0.70
LINK_GAP = 0.40
PIN_WIDTH = 0.50
SUPPLY_WIDTH = 0.80

# resistor array
STRIP_PITCH = 2.00
HEAD = 2.16
SLOT = (0.19, 2.00)
SLOT_PITCH = 0.71
OUTPUT_W, OUTPUT_L = 5.73, 1.36

PINS = ["inp", "inn", "sum_p", "sum_n", "int_p", "int_n", "band_p", "band_n", "low_p", "low_n",
        "outp", "outn", "cr1p", "cr1n", "cr2p", "cr2n", "trim2", "trim1", "trim0", "range",
        "vcm", "vdd", "vss"]


def um(value):
    return int(round(value * 200)) * 5


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, name, x1, y1, x2, y2):
        layer = self.layout.layer(*LAYERS[name])
        self.cell.shapes(layer).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def cuts(self, name, x1, y1, x2, y2, size, space):
        """As many square cuts as fit in the window, centred in it."""
        pitch = size + space
        columns = max(1, int((x2 - x1 + space) / pitch + 1e-6))
        rows = max(1, int((y2 - y1 + space) / pitch + 1e-6))
        left = (x1 + x2 - columns * pitch + space) / 2
        bottom = (y1 + y2 - rows * pitch + space) / 2
        for i in range(columns):
            for j in range(rows):
                x = snap(left + i * pitch)
                y = snap(bottom + j * pitch)
                self.box(name, x, y, x + size, y + size)

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.10, y - 0.10, x + 0.10, y + 0.10)


# devices

def mos(canvas, x, y, width, kind, metal=True):
    canvas.box("diff", x - 0.365, y, x + 0.365, y + width)
    canvas.box("poly", x - 0.075, y - 0.13, x + 0.075, y + width + 0.13)
    canvas.box("nsdm" if kind == "n" else "psdm", x - 0.49, y - 0.125, x + 0.49, y + width + 0.125)
    for column in (x - 0.22, x + 0.22):
        canvas.cuts("licon", column - 0.085, y + 0.06, column + 0.085, y + width - 0.06, 0.17, 0.17)
        canvas.box("li", column - 0.085, y - 0.02, column + 0.085, y + width + 0.02)
        if metal:
            canvas.cuts("mcon", column - 0.085, y + 0.06, column + 0.085, y + width - 0.06, 0.17, 0.19)
            canvas.box("met1", column - 0.115, y, column + 0.115, y + width)


def gate_pad(canvas, x, y, gap=0.11):
    """Poly contact below a gate whose diffusion starts at y; returns the contact's centre."""
    canvas.box("poly", x - 0.165, y - gap - 0.33, x + 0.165, y - gap)
    canvas.box("poly", x - 0.075, y - gap, x + 0.075, y)
    canvas.box("licon", x - 0.085, y - gap - 0.25, x + 0.085, y - gap - 0.08)
    canvas.box("npc", x - 0.185, y - gap - 0.35, x + 0.185, y - gap + 0.02)
    canvas.box("li", x - 0.165, y - gap - 0.25, x + 0.165, y - gap - 0.08)
    return y - gap - 0.165


def ntap(canvas):
    canvas.box("tap", 0.10, 3.37, 0.60, 3.72)
    canvas.box("nsdm", -0.025, 3.245, 0.725, 3.845)
    canvas.box("licon", 0.245, 3.46, 0.415, 3.63)
    canvas.box("li", 0.10, 3.37, 0.60, 3.72)
    canvas.box("mcon", 0.245, 3.46, 0.415, 3.63)


def inverter(canvas):
    """Minimum inverter at the foot of a column, input on ON_X; returns its output column."""
    mos(canvas, INV_X, 1.00, 0.42, "n", metal=False)
    mos(canvas, INV_X, 2.10, 1.00, "p", metal=False)
    canvas.box("poly", INV_X - 0.075, 1.00, INV_X + 0.075, 3.10)

    # input pad between the two devices
    canvas.box("poly", 0.22, 1.53, INV_X + 0.075, 1.86)
    canvas.box("licon", 0.30, 1.61, 0.47, 1.78)
    canvas.box("npc", 0.20, 1.51, 0.57, 1.88)
    canvas.box("li", 0.21, 1.61, 0.55, 1.78)
    canvas.box("mcon", 0.30, 1.61, 0.47, 1.78)
    canvas.box("met1", 0.24, 1.535, 0.66, 1.855)
    canvas.via1(ON_X, 1.695)

    # sources to the rails
    source = INV_X - 0.22
    canvas.box("li", source - 0.085, 0.20, source + 0.085, 1.40)
    canvas.box("li", source - 0.085, 2.08, source + 0.085, 3.72)
    ntap(canvas)

    # output column joins both drains
    drain = INV_X + 0.22
    canvas.box("li", drain - 0.085, 0.98, drain + 0.085, 3.12)
    return drain


def switch_cell(layout):
    cell = layout.create_cell("rosbiq_switch_cell")
    canvas = Canvas(layout, cell)
    ntap(canvas)

    # pfet gate down to the off line, below the vdd rail
    # This pad sits 0.045 um lower than the nfet's, since p+ diffusion wants 0.235 um to a poly contact.
    pad = gate_pad(canvas, PASS_X, PMOS_Y, gap=0.155)
    canvas.box("li", OFF_X - 0.085, 2.32, OFF_X + 0.085, pad + 0.085)
    canvas.box("li", OFF_X - 0.085, pad - 0.085, PASS_X + 0.165, pad + 0.085)
    canvas.box("mcon", OFF_X - 0.085, 2.40, OFF_X + 0.085, 2.57)
    canvas.box("met1", OFF_X - 0.14, 2.32, OFF_X + 0.14, 2.65)
    canvas.via1(OFF_X, 2.485)
    mos(canvas, PASS_X, PMOS_Y, sections.SWITCH_P, "p")

    # nfet in the tub, gate to the on line
    pad = gate_pad(canvas, PASS_X, NMOS_Y)
    canvas.box("mcon", PASS_X - 0.085, pad - 0.085, PASS_X + 0.085, pad + 0.085)
    canvas.box("met1", 0.24, pad - 0.115, PASS_X + 0.145, pad + 0.115)
    canvas.box("met1", 0.24, pad - 0.235, 0.66, pad + 0.115)
    canvas.via1(ON_X, pad - 0.06)
    mos(canvas, PASS_X, NMOS_Y, sections.SWITCH_N, "n")

    # a and b columns out to their lines
    for y in (PMOS_Y + sections.SWITCH_P / 2, NMOS_Y + sections.SWITCH_N / 2):
        canvas.box("met1", A_X - 0.20, y - 0.16, PASS_X - 0.105, y + 0.16)
        canvas.via1(A_X, y)
        canvas.box("met1", PASS_X + 0.105, y - 0.16, B_X + 0.23, y + 0.16)
        canvas.via1(B_X, y)

    # A p-tap strip runs beside the nfet, since Magic wants every point of n-diffusion in the
    # tub within 15 um of a p-tap and the axis tap alone is too far from the gate end.
    canvas.box("tap", 2.70, RING_Y + 0.13, 3.00, HEIGHT)
    canvas.box("psdm", 2.575, RING_Y + 0.005, 3.125, HEIGHT)
    canvas.cuts("licon", 2.70, RING_Y + 0.25, 3.00, HEIGHT - 0.30, 0.17, 0.17)
    canvas.box("li", 2.70, RING_Y + 0.13, 3.00, HEIGHT)

    return cell


def gate_inverter_cell(layout):
    cell = layout.create_cell("rosbiq_gate_inverter")
    canvas = Canvas(layout, cell)
    drain = inverter(canvas)
    canvas.box("mcon", drain - 0.085, 2.60, drain + 0.085, 2.77)
    canvas.box("met1", drain - 0.115, 2.52, A_X + 0.20, 2.85)
    canvas.via1(A_X, 2.685)
    return cell


def resistor(canvas, x, y, width, length):
    """res_high_po centred on y; returns the bottom and top edges of its body."""
    top = y + length / 2
    bottom = y - length / 2
    canvas.box("poly", x, bottom - HEAD, x + width, top + HEAD)
    canvas.box("polyres", x, bottom, x + width, top)
    count = int((width - 0.5 + 0.52) / SLOT_PITCH)
    first = x + (width - (count - 1) * SLOT_PITCH - SLOT[0]) / 2
    for k in range(count):
        left = snap(first + k * SLOT_PITCH)
        canvas.box("licon", left, top + 0.08, left + SLOT[0], top + 0.08 + SLOT[1])
        canvas.box("licon", left, bottom - 0.08 - SLOT[1], left + SLOT[0], bottom - 0.08)
    canvas.box("li", x, top, x + width, top + HEAD)
    canvas.box("li", x, bottom - HEAD, x + width, bottom)
    return bottom, top


def head_row(edge, row, up):
    """Metal row A (next to the body) or B (far end) of the head at body edge."""
    low, high = (0.14, 0.79) if row == "A" else (1.37, 2.02)
    return (edge + low, edge + high) if up else (edge - high, edge - low)


def head_metal(canvas, x, width, edge, row, up):
    low, high = head_row(edge, row, up)
    canvas.cuts("mcon", x + 0.2, low + 0.06, x + width - 0.2, high - 0.06, 0.17, 0.19)
    canvas.box("met1", x + 0.2, low, x + width - 0.2, high)
    return (low + high) / 2


# plan

def leg_plan():
    """Every trimmed leg of S3 with its segments, and the switch units of each side."""
    units = dict((bit, count) for bit, _, count in sections.BRANCHES)
    legs = []
    ground = {}
    for tag, bit, start, end, ohms in sections.legs(3):
        count, length = sections.segments(ohms)
        legs.append({"tag": tag, "bit": bit, "from": start, "to": end, "count": count, "length": length})
        if bit is None:
            ground[tag] = end
    switches = {"p": [], "n": []}
    for leg in legs:
        if leg["bit"] is not None:
            gates = (f"en{leg['bit']}", f"trim{leg['bit']}")
            switches[leg["tag"][-1]] += [(leg["to"], ground[leg["tag"]]) + gates] * units[leg["bit"]]
    for tag in ("1p", "2p", "1n", "2n"):
        switches[tag[-1]] += [(f"cr{tag}", ground[tag], "range", "range_b")] * sections.RANGE_UNITS
    return legs, switches


def strip_order(legs):
    """Main legs in the middle and bit 2, 1, 0 branches further out, each ring split
    between the halves in turn so that every resistor has strips on both sides.
    The p and n copies of a branch alternate segment by segment."""
    groups = {}
    for leg in legs:
        groups.setdefault((leg["tag"][:-1], leg["bit"]), {})[leg["tag"][-1]] = leg
    names = sorted({name for name, _ in groups})
    left, right = [], []
    for ring, bit in enumerate([None] + [bit for bit, _, _ in sections.BRANCHES]):
        turn = names[ring % len(names):] + names[:ring % len(names)]
        half = len(turn) // 2
        left += [(name, bit) for name in turn[:half]]
        right += [(name, bit) for name in turn[half:]]
    strips = []
    for key in left[::-1] + right:
        pair = groups[key]
        for segment in range(pair["p"]["count"]):
            strips.append((pair["p"], segment))
            strips.append((pair["n"], segment))
    return strips


def strip_ends(leg, segment):
    """Head used by each end of a segment, and the net where that end is a terminal.

    A p leg ends on its bottom head and an n leg on its top head, so that each branch
    node meets its switches in one band only."""
    out_bottom = (leg["count"] - 1 - segment) % 2 == 0
    if leg["tag"][-1] == "n":
        out_bottom = not out_bottom
    ends = {"out": "bottom" if out_bottom else "top", "in": "top" if out_bottom else "bottom"}
    nets = {"in": leg["from"] if segment == 0 else None,
            "out": leg["to"] if segment == leg["count"] - 1 else None}
    return ends, nets


class Router:
    """Horizontal met3 tracks in two bands, reached by met2 drops and a column of links."""

    def __init__(self, canvas, bands):
        self.canvas = canvas
        self.bands = bands
        self.drops = []
        self.tracks = {}

    def drop(self, net, band, x, low, high=None):
        """Met2 line at x from its vias (low to high) to the net's track."""
        self.drops.append((net, band, x, low, low if high is None else high))

    def assign(self, first):
        wanted = {(net, band) for net, band, *_ in self.drops}
        for band, (low, high) in enumerate(self.bands):
            nets = [net for net in first if (net, band) in wanted]
            nets += sorted(net for net, b in wanted if b == band and net not in nets)
            capacity = int((high - low - TRACK) / TRACK_PITCH) + 1
            if len(nets) > capacity:
                raise ValueError(f"band {band} needs {len(nets)} tracks and holds {capacity}")
            for k, net in enumerate(nets):
                self.tracks[(net, band)] = low + TRACK / 2 + k * TRACK_PITCH

    def bands_of(self, net):
        return sorted(band for name, band in self.tracks if name == net)

    def finish(self, links):
        spans = {}
        for net, band, x, low, high in self.drops:
            y = self.tracks[(net, band)]
            self.canvas.via2(x, y)
            self.canvas.box("met2", x - TRACE / 2, min(low, y) - 0.2, x + TRACE / 2, max(high, y) + 0.2)
            spans.setdefault((net, band), []).append(x)
        for net, x in links.items():
            for band in self.bands_of(net):
                spans[(net, band)].append(x)
                self.canvas.via2(x, self.tracks[(net, band)])
        for (net, band), xs in spans.items():
            y = self.tracks[(net, band)]
            self.canvas.box("met3", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)


# block

def draw_block(layout, lower, upper, drivers, legs, outputs, pin_nets, name="rosbiq_banks_block"):
    """Switch rows (lower and upper lists of a, b, nfet gate and pfet gate nets), inverters
    (input, output), resistor legs and output resistors (from, to), with pins for pin_nets."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    pins = []
    switches = bool(lower or upper)

    # bands each net needs
    strips = strip_order(legs) if legs else []
    bands = {}
    for band, row in ((0, lower), (1, upper)):
        for nets in row:
            for net in nets:
                bands.setdefault(net, set()).add(band)
    for source, inverse in drivers:
        bands.setdefault(source, set()).add(0)
        bands.setdefault(inverse, set()).add(0)
    for leg, segment in strips:
        ends, nets = strip_ends(leg, segment)
        for end, net in nets.items():
            if net:
                bands.setdefault(net, set()).add(1 if ends[end] == "top" else 0)
    if strips:
        bands.setdefault("vss", set()).add(0)
    for start, _ in outputs:
        bands.setdefault(start, set()).add(1)
    direct = [end for _, end in outputs]
    if switches:
        direct += ["vss", "vdd", "vcm"]
    links = [net for net in pin_nets if net not in direct]
    links += sorted(net for net in bands if len(bands[net]) > 1 and net not in pin_nets)

    # heights
    longest = max([leg["length"] for leg in legs], default=0)
    reach = longest / 2 + HEAD + 0.2
    axis = max(HEIGHT + 3.0, reach + 1.0)
    y0 = axis - HEIGHT
    mirror = 2 * HEIGHT
    router = Router(canvas, [(y0 + 0.6, y0 + HEIGHT - 0.6), (y0 + HEIGHT + 0.6, y0 + mirror - 0.6)])

    # switch rows and gate inverters
    x_drivers = 1.75
    x0 = x_drivers + UNIT * len(drivers) + (1.5 if drivers else 0)
    x_end = x0 + UNIT * max(len(lower), len(upper), 1)
    if switches:
        unit = switch_cell(layout)
        via_rows = (PMOS_Y + sections.SWITCH_P / 2, NMOS_Y + sections.SWITCH_N / 2)
        spans = (via_rows, via_rows, (NMOS_Y - 0.335,) * 2, (2.485,) * 2)
        for band, row in ((0, lower), (1, upper)):
            for k, nets in enumerate(row):
                x = x0 + k * UNIT
                place = db.Trans(um(x), um(y0)) if band == 0 else db.Trans(db.Trans.M0, um(x), um(y0 + mirror))
                cell.insert(db.CellInstArray(unit.cell_index(), place))
                for net, offset, (low, high) in zip(nets, (A_X, B_X, ON_X, OFF_X), spans):
                    if band == 1:
                        low, high = mirror - high, mirror - low
                    router.drop(net, band, x + offset, y0 + low, y0 + high)
    if drivers:
        driver = gate_inverter_cell(layout)
    for k, (source, inverse) in enumerate(drivers):
        x = x_drivers + k * UNIT
        cell.insert(db.CellInstArray(driver.cell_index(), db.Trans(um(x), um(y0))))
        router.drop(source, 0, x + ON_X, y0 + 1.695)
        router.drop(inverse, 0, x + A_X, y0 + 2.685)

    x_link = 1.5
    supply = {}
    if switches:
        # deep n-well tub, its ring merged with the n-well rows
        ring_left = x0 + RING_LEFT
        ring_right = x_end - UNIT + RING_RIGHT
        outer_left = ring_left - 1.43
        outer_right = ring_right + 1.43
        canvas.box("dnwell", ring_left - 1.03, y0 + DNWELL_Y, ring_right + 1.03, y0 + mirror - DNWELL_Y)
        canvas.box("nwell", min(outer_left, x_drivers - 0.25), y0 + NWELL_Y, outer_right, y0 + RING_Y)
        canvas.box("nwell", outer_left, y0 + mirror - RING_Y, outer_right, y0 + mirror - NWELL_Y)
        canvas.box("nwell", outer_left, y0 + RING_Y, ring_left, y0 + mirror - RING_Y)
        canvas.box("nwell", ring_right, y0 + RING_Y, outer_right, y0 + mirror - RING_Y)

        # vcm tap on the axis
        canvas.box("tap", ring_left + 0.13, axis - 0.20, ring_right - 0.13, axis + 0.20)
        canvas.box("psdm", ring_left + 0.005, axis - 0.325, ring_right - 0.005, axis + 0.325)
        canvas.cuts("licon", ring_left + 0.25, axis - 0.20, ring_right - 0.25, axis + 0.20, 0.17, 0.17)
        canvas.box("li", ring_left + 0.13, axis - 0.20, ring_right - 0.13, axis + 0.20)
        canvas.cuts("mcon", ring_left + 0.25, axis - 0.20, ring_right - 0.25, axis + 0.20, 0.17, 0.19)

        # substrate taps under the vss rails
        row_left = x_drivers - 1.75 if drivers else x0
        for y_tap, x_left in ((y0 + 0.20, row_left), (y0 + mirror - 0.55, x0)):
            canvas.box("tap", x_left + 0.1, y_tap, x_end - 0.1, y_tap + 0.35)
            canvas.box("psdm", x_left - 0.025, y_tap - 0.125, x_end + 0.025, y_tap + 0.475)
            canvas.cuts("licon", x_left + 0.25, y_tap, x_end - 0.25, y_tap + 0.35, 0.17, 0.17)
            canvas.box("li", x_left + 0.1, y_tap, x_end - 0.1, y_tap + 0.35)
            canvas.cuts("mcon", x_left + 0.25, y_tap, x_end - 0.25, y_tap + 0.35, 0.17, 0.19)

        # rails to their pins
        x_link = outer_right + 2.0
        rails = {"vss": [(y0 + 0.10, y0 + 0.65, row_left), (y0 + mirror - 0.65, y0 + mirror - 0.10, x0)],
                 "vdd": [(y0 + 3.30, y0 + 3.80, row_left), (y0 + mirror - 3.80, y0 + mirror - 3.30, x0)],
                 "vcm": [(axis - 0.30, axis + 0.30, x0)]}
        for net, spans in rails.items():
            x = x_link + SUPPLY_WIDTH / 2
            supply[net] = x
            for low, high, x_left in spans:
                canvas.box("met1", x_left, low, x + 0.4, high)
                canvas.cuts("via1", x - 0.3, low + 0.055, x + 0.3, high - 0.055, 0.15, 0.17)
            canvas.box("met2", x - SUPPLY_WIDTH / 2, 0, x + SUPPLY_WIDTH / 2, max(high for _, high, _ in spans) + 0.1)
            if net in pin_nets:
                pins.append((net, x - SUPPLY_WIDTH / 2, x + SUPPLY_WIDTH / 2))
            x_link += SUPPLY_WIDTH + LINK_GAP

    # one link for each net that has a pin or is needed in both bands
    link_at = {}
    for net in links:
        width = PIN_WIDTH if net in pin_nets else TRACE
        link_at[net] = (x_link, width)
        x_link += width + LINK_GAP

    if strips:
        # strips centred on the axis, a dummy at each end
        x_array = x_link + 1.6
        heads = []
        for k, place in enumerate([None] + strips + [None]):
            x = x_array + k * STRIP_PITCH
            length = longest if place is None else place[0]["length"]
            bottom, top = resistor(canvas, x, axis, sections.W, length)
            heads.append((place, x, bottom, top))
        x_right = heads[-1][1] + sections.W

        for place, x, bottom, top in heads:
            middle = x + sections.W / 2
            if place is None:
                # dummy, both heads to vss so that LVS drops it as shorted
                y_top = head_metal(canvas, x, sections.W, top, "A", True)
                head_metal(canvas, x, sections.W, top, "B", True)
                y_bottom = head_metal(canvas, x, sections.W, bottom, "A", False)
                head_metal(canvas, x, sections.W, bottom, "B", False)
                canvas.via1(middle, y_top)
                canvas.via1(middle, y_bottom)
                canvas.box("met2", middle - TRACE / 2, y_bottom - 0.2, middle + TRACE / 2, y_top + 0.2)
                router.drop("vss", 0, middle, y_bottom)
                continue

            # p strips use head row A and n strips row B, so each side's links pass over the other's heads
            leg, segment = place
            row = "A" if leg["tag"][-1] == "p" else "B"
            ends, nets = strip_ends(leg, segment)
            for end in ("in", "out"):
                up = ends[end] == "top"
                edge = top if up else bottom
                y = head_metal(canvas, x, sections.W, edge, row, up)
                if end == "out" and nets["out"] is None:
                    low, high = head_row(edge, row, up)
                    canvas.box("met1", x + 0.2, low, x + 2 * STRIP_PITCH + sections.W - 0.2, high)
                if nets[end]:
                    canvas.via1(middle, y)
                    router.drop(nets[end], 1 if up else 0, middle, y)

        # output isolation resistors
        x = x_right + 2.0
        for start, end in outputs:
            bottom, top = resistor(canvas, x, axis, OUTPUT_W, OUTPUT_L)
            middle = x + OUTPUT_W / 2
            y_top = head_metal(canvas, x, OUTPUT_W, top, "A", True)
            head_metal(canvas, x, OUTPUT_W, top, "B", True)
            y_bottom = head_metal(canvas, x, OUTPUT_W, bottom, "A", False)
            head_metal(canvas, x, OUTPUT_W, bottom, "B", False)
            canvas.via1(middle, y_top)
            router.drop(start, 1, middle, y_top)
            canvas.via1(middle, y_bottom)
            canvas.box("met2", middle - PIN_WIDTH / 2, 0, middle + PIN_WIDTH / 2, y_bottom + 0.2)
            pins.append((end, middle - PIN_WIDTH / 2, middle + PIN_WIDTH / 2))
            x_right = x + OUTPUT_W
            x += OUTPUT_W + 1.0

        # one implant and marker window over the whole array
        low = axis - reach
        high = axis + reach
        canvas.box("rpm", x_array - 0.2, low, x_right + 0.2, high)
        canvas.box("psdm", x_array - 0.11, low + 0.09, x_right + 0.11, high - 0.09)
        canvas.box("npc", x_array - 0.095, low + 0.105, x_right + 0.095, high - 0.105)

    # tracks, links and pins
    router.assign(["trim2", "trim1", "trim0", "range_b", "vss", "en2", "en1", "en0", "range"])
    for net, (x, width) in link_at.items():
        used = router.bands_of(net)
        low = 0 if net in pin_nets else router.tracks[(net, used[0])] - 0.2
        high = router.tracks[(net, used[-1])] + 0.2 if used else 1.0
        canvas.box("met2", x, low, x + width, high)
        if net in pin_nets:
            pins.append((net, x, x + width))
    centres = {net: x + width / 2 for net, (x, width) in link_at.items()}
    centres.update((net, x) for net, x in supply.items() if router.bands_of(net))
    router.finish(centres)

    return cell, [(net, db.Box(um(left), 0, um(right), um(1.0))) for net, left, right in pins]


def draw(layout):
    legs, switches = leg_plan()
    drivers = [(f"trim{bit}", f"en{bit}") for bit, _, _ in sections.BRANCHES] + [("range", "range_b")]
    return draw_block(layout, switches["p"], switches["n"], drivers, legs,
                      [("low_p", "outp"), ("low_n", "outn")], PINS)


if __name__ == "__main__":
    standalone.main(draw, "rosbiq_banks")
