#!/usr/bin/env python3
"""A section's trim and range switch banks, its thermometer decoder and the res_high_po array."""
import os
import re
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
STRIP_GAP = 0.59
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
        left = snap((x1 + x2 - columns * pitch + space) / 2)
        bottom = snap((y1 + y2 - rows * pitch + space) / 2)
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


def switch_cell(layout):
    if layout.has_cell("rosbiq_switch_cell"):
        return layout.cell("rosbiq_switch_cell")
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


# thermometer decoder, one row of static gates with shared poly
# Gates are drawn in the order and with the series stacks of spice/rosbiq_decoder.spice. Each
# gate lists its inputs left to right and the net at each diffusion node of its nfet and pfet
# strips (None where two series devices share an uncontacted node).
GATES = [
    ("en0", ["trim2", "trim1", "trim0"], ["out", "vss", "out", "vss"], ["out", None, None, "vdd"]),
    ("en1", ["trim2", "trim1"], ["out", "vss", "out"], ["out", None, "vdd"]),
    ("en2", ["trim2", "trim1", "trim0"], ["out", "vss", None, "out"], ["vdd", "x", "out", "x"]),
    ("en3", ["trim2"], ["vss", "out"], ["vdd", "out"]),
    ("en4", ["trim2", "trim1", "trim0"], ["out", "y", "vss", "y"], ["out", "vdd", None, "out"]),
    ("en5", ["trim2", "trim1"], ["out", None, "vss"], ["out", "vdd", "out"]),
    ("en6", ["trim2", "trim1", "trim0"], ["out", None, None, "vss"], ["out", "vdd", "out", "vdd"]),
]
INVERTER = (["vss", "out"], ["vdd", "out"])

# Nets that only the nfets' nodes reach are joined in met1 below the input lines, and the rest
# above them, so one diffusion column can carry an nfet net up and a pfet net down in li.
FINGER_PITCH = 0.72
DEC_N_Y, DEC_N_W = 1.00, 0.42
DEC_P_Y, DEC_P_W = 4.70, 1.00
N_LEVEL = 1.95
P_LEVEL = 4.25
BUS = {"trim2": 2.45, "trim1": 2.90, "trim0": 3.35, "range": 3.80}
LANDING_Y = 5.20
DEC_NWELL = (1.80, 6.60)
DEC_NTAP = (6.00, 6.35)
DEC_VDD = (5.95, 6.40)
DEC_VSS = (0.10, 0.65)
DEC_FIRST = 2.56

# one decoder cell for every section drawn in a layout
DECODERS = {}


def decoder_rows():
    """Gates left to right as (output, inputs, n nodes, p nodes), each gate's complement after it."""
    rows = []
    for out, inputs, n_nodes, p_nodes in GATES:
        local = {"out": out, "vss": "vss", "vdd": "vdd", None: None}
        rows.append((out, inputs, [local.get(net, f"{out}_{net}") for net in n_nodes],
                     [local.get(net, f"{out}_{net}") for net in p_nodes]))
        rows.append((f"{out}_b", [out], [f"{out}_b" if net == "out" else net for net in INVERTER[0]],
                     [f"{out}_b" if net == "out" else net for net in INVERTER[1]]))
    rows.append(("range_b", ["range"], ["vss", "range_b"], ["vdd", "range_b"]))
    return rows


def landing(canvas, x, y):
    """met1 and met2 pads over a via1; returns the met2 pad."""
    canvas.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    canvas.via1(x, y)
    canvas.box("met2", x - 0.15, y - 0.225, x + 0.15, y + 0.225)
    return (x - 0.15, y - 0.225, x + 0.15, y + 0.225)


def poly_pad(canvas, x, y):
    """Poly contact on a finger at height y, with li and mcon up to the met1 line there."""
    canvas.box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    canvas.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def contact_column(canvas, x, y, width):
    canvas.cuts("licon", x - 0.085, y + 0.06, x + 0.085, y + width - 0.06, 0.17, 0.17)


def decoder(layout):
    """The thermometer decoder and range inverter; returns the cell and its pins."""
    if id(layout) in DECODERS:
        return DECODERS[id(layout)]
    cell = layout.create_cell("rosbiq_decoder")
    pins = []
    canvas = Canvas(layout, cell)
    half = FINGER_PITCH / 2

    # the level of every net that joins columns or feeds a pad
    levels = dict(BUS)
    x = DEC_FIRST
    columns = []
    fingers = []
    for out, inputs, n_nodes, p_nodes in decoder_rows():
        for j, (n_net, p_net) in enumerate(zip(n_nodes, p_nodes)):
            columns.append((x + j * FINGER_PITCH, n_net, p_net))
            if n_net not in (None, "vss") and n_net != p_net:
                levels[n_net] = N_LEVEL
        for j, net in enumerate(inputs):
            fingers.append((x + j * FINGER_PITCH + half, net))
        left, right = x - 0.145, x + len(inputs) * FINGER_PITCH + 0.145
        canvas.box("diff", left, DEC_N_Y, right, DEC_N_Y + DEC_N_W)
        canvas.box("diff", left, DEC_P_Y, right, DEC_P_Y + DEC_P_W)
        x += (len(inputs) + 1) * FINGER_PITCH
    for _, n_net, p_net in columns:
        for net in (n_net, p_net):
            if net not in (None, "vss", "vdd"):
                levels.setdefault(net, P_LEVEL)
    x_right = x - FINGER_PITCH + 0.145

    # fingers and their pads
    for fx, net in fingers:
        canvas.box("poly", fx - 0.075, DEC_N_Y - 0.13, fx + 0.075, DEC_P_Y + DEC_P_W + 0.13)
        poly_pad(canvas, fx, levels[net])

    # diffusion contacts, li to the rails or to the net's level, output landings
    spans = {}
    landed = set()
    for cx, n_net, p_net in columns:
        if n_net is not None:
            contact_column(canvas, cx, DEC_N_Y, DEC_N_W)
        if p_net is not None:
            contact_column(canvas, cx, DEC_P_Y, DEC_P_W)
        if n_net == "vss":
            canvas.box("li", cx - 0.085, DEC_VSS[0] + 0.1, cx + 0.085, DEC_N_Y + DEC_N_W + 0.02)
        if p_net == "vdd":
            canvas.box("li", cx - 0.085, DEC_P_Y - 0.02, cx + 0.085, DEC_NTAP[1])
        if n_net not in (None, "vss"):
            level = levels[n_net]
            top = DEC_P_Y + DEC_P_W + 0.02 if p_net == n_net else level + 0.165
            canvas.box("li", cx - 0.085, DEC_N_Y - 0.02, cx + 0.085, top)
            spans.setdefault(n_net, []).append(cx)
        if p_net not in (None, "vdd") and p_net != n_net:
            canvas.box("li", cx - 0.085, levels[p_net] - 0.165, cx + 0.085, DEC_P_Y + DEC_P_W + 0.02)
            spans.setdefault(p_net, []).append(cx)
        if p_net not in (None, "vdd") and p_net not in landed and not p_net.endswith(("_x", "_y")):
            landed.add(p_net)
            canvas.box("mcon", cx - 0.085, LANDING_Y - 0.085, cx + 0.085, LANDING_Y + 0.085)
            pins.append((p_net, landing(canvas, cx, LANDING_Y)))

    # joins at each net's level, reaching the pads that the net drives
    for fx, net in fingers:
        if net not in BUS:
            spans[net].append(fx)
    for net, xs in spans.items():
        if len(xs) < 2:
            continue
        level = levels[net]
        for cx in xs:
            canvas.box("mcon", cx - 0.085, level - 0.085, cx + 0.085, level + 0.085)
        canvas.box("met1", min(xs) - 0.145, level - 0.115, max(xs) + 0.145, level + 0.115)

    # input buses from their landings to the last pad on them
    ends = {"trim2": 0.40, "trim1": 1.12, "trim0": 1.84, "range": x_right + 0.50}
    for net, y in BUS.items():
        xs = [fx for fx, name in fingers if name == net] + [ends[net]]
        canvas.box("met1", min(xs) - 0.145, y - 0.115, max(xs) + 0.145, y + 0.115)
        pins.append((net, landing(canvas, ends[net], y)))
    x_supply = ends["range"] + FINGER_PITCH
    x_right = x_supply + 0.40

    # rails, taps, wells and implants
    canvas.box("met1", 0, DEC_VSS[0], x_right, DEC_VSS[1])
    canvas.box("met1", 0, DEC_VDD[0], x_right, DEC_VDD[1])
    canvas.box("tap", 0.10, 0.20, x_right - 0.10, 0.55)
    canvas.box("psdm", -0.025, 0.075, x_right + 0.025, 0.675)
    canvas.box("tap", 0.10, DEC_NTAP[0], x_right - 0.10, DEC_NTAP[1])
    canvas.box("nsdm", -0.025, DEC_NTAP[0] - 0.125, x_right + 0.025, DEC_NTAP[1] + 0.125)
    for y_low, y_high in ((0.20, 0.55), DEC_NTAP):
        canvas.cuts("licon", 0.25, y_low, x_right - 0.25, y_high, 0.17, 0.17)
        canvas.box("li", 0.10, y_low, x_right - 0.10, y_high)
        canvas.cuts("mcon", 0.25, y_low, x_right - 0.25, y_high, 0.17, 0.19)
    canvas.box("nwell", -0.20, DEC_NWELL[0], x_right + 0.20, DEC_NWELL[1])
    canvas.box("nsdm", DEC_FIRST - 0.27, DEC_N_Y - 0.125, x - FINGER_PITCH + 0.27, DEC_N_Y + DEC_N_W + 0.125)
    canvas.box("psdm", DEC_FIRST - 0.27, DEC_P_Y - 0.125, x - FINGER_PITCH + 0.27, DEC_P_Y + DEC_P_W + 0.125)
    for net, (y_low, y_high) in (("vss", DEC_VSS), ("vdd", DEC_VDD)):
        pins.append((net, landing(canvas, x_supply, (y_low + y_high) / 2)))

    DECODERS[id(layout)] = cell, [(net, db.Box(um(a), um(b), um(c), um(d))) for net, (a, b, c, d) in pins]
    return DECODERS[id(layout)]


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

def leg_plan(section):
    """Every trimmed leg of a section with its segments, and the switch units of each side."""
    legs = []
    ground = {}
    for tag, branch, start, end, ohms in sections.legs(section):
        count, length = sections.segments(ohms, branch is None)
        width = sections.W if branch is None else sections.BRANCH_W
        legs.append({"tag": tag, "branch": branch, "from": start, "to": end, "count": count,
                     "length": length, "width": width})
        if branch is None:
            ground[tag] = end
    switches = {"p": [], "n": []}
    for leg in legs:
        if leg["branch"] is not None:
            gates = (f"en{leg['branch']}", f"en{leg['branch']}_b")
            switches[leg["tag"][-1]].append((leg["to"], ground[leg["tag"]]) + gates)
    for tag in ("1p", "2p", "1n", "2n"):
        switches[tag[-1]] += [(f"cr{tag}", ground[tag], "range", "range_b")] * sections.RANGE_UNITS
    return legs, switches


def strip_order(legs):
    """Main legs in the middle and branches 0 to 6 further out, each ring split
    between the halves in turn so that every resistor has strips on both sides.
    The p and n copies of a branch alternate segment by segment."""
    groups = {}
    for leg in legs:
        groups.setdefault((leg["tag"][:-1], leg["branch"]), {})[leg["tag"][-1]] = leg
    names = sorted({name for name, _ in groups})
    left, right = [], []
    for ring, branch in enumerate([None] + list(range(len(sections.BRANCHES)))):
        turn = names[ring % len(names):] + names[:ring % len(names)]
        half = len(turn) // 2
        left += [(name, branch) for name in turn[:half]]
        right += [(name, branch) for name in turn[half:]]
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


TWIN = re.compile(r"(sum_|int_|band_|low_|out|in|cr[12]|r[123q])([pn])(\d*)")


def twin(net):
    """The n net of a p net and the other way round; any other net is its own twin."""
    match = TWIN.fullmatch(net)
    if not match:
        return net
    return match.group(1) + {"p": "n", "n": "p"}[match.group(2)] + match.group(3)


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
        """Tracks counted out from the axis, each net of the lower band with its twin at the
        mirrored place in the upper band, so that a p net and its n twin see mirrored neighbours."""
        wanted = {(net, band) for net, band, *_ in self.drops}
        lower = [net for net in first if (net, 0) in wanted]
        lower += sorted(net for net, band in wanted if band == 0 and net not in lower)
        shared = [net for net in lower if (twin(net), 1) in wanted]
        lower = [net for net in lower if net not in shared] + shared
        upper = [twin(net) for net in shared[::-1]]
        upper += [net for net in first if (net, 1) in wanted and net not in upper]
        upper += sorted(net for net, band in wanted if band == 1 and net not in upper)
        for band, nets in ((0, lower[::-1]), (1, upper)):
            low, high = self.bands[band]
            capacity = int((high - low - TRACK) / TRACK_PITCH) + 1
            if len(nets) > capacity:
                raise ValueError(f"band {band} needs {len(nets)} tracks and holds {capacity}")
            for k, net in enumerate(nets):
                near = high - TRACK / 2 - k * TRACK_PITCH if band == 0 else low + TRACK / 2 + k * TRACK_PITCH
                self.tracks[(net, band)] = near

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

def draw_block(layout, lower, upper, with_decoder, legs, outputs, pin_nets, name):
    """Switch rows (lower and upper lists of a, b, nfet gate and pfet gate nets), the decoder
    that drives their gates, resistor legs and output resistors (from, to), with pins for pin_nets."""
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    pins = []
    switches = bool(lower or upper)
    if with_decoder:
        decoder_cell, decoder_pins = decoder(layout)
        decoder_pins = [(net, box) for net, box in decoder_pins if net not in ("vdd", "vss")]

    # bands each net needs
    strips = strip_order(legs) if legs else []
    bands = {}
    joined = [k for k, (a, b) in enumerate(zip(lower, upper)) if a[2:] == b[2:]]
    for band, row in ((0, lower), (1, upper)):
        for k, nets in enumerate(row):
            for net in nets[:2] if band == 1 and k in joined else nets:
                bands.setdefault(net, set()).add(band)
    if with_decoder:
        for net, _ in decoder_pins:
            bands.setdefault(net, set()).add(0)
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

    # Joined gate nets move to the upper band, last first, until the two bands hold about as
    # many tracks, because the lower band alone would set the height of the block.
    first = ["trim2", "trim1", "trim0", "range", "range_b", "vss"]
    first += [f"en{k}{tail}" for k in range(len(sections.BRANCHES)) for tail in ("", "_b")]
    gates = {net for k in joined for net in lower[k][2:]}
    movable = [net for net in first if net in gates and bands[net] == {0}]

    def count(band):
        return sum(band in used for used in bands.values())

    while movable and count(0) - count(1) >= 2:
        bands[movable.pop()] = {1}
    links = [net for net in pin_nets if net not in direct]
    links += sorted(net for net in bands if len(bands[net]) > 1 and net not in pin_nets)

    # heights, with the bands grown past the switch rows where they need more tracks
    longest = max([leg["length"] for leg in legs], default=0)
    reach = longest / 2 + HEAD + 0.2
    capacity = int((HEIGHT - 1.2 - TRACK) / TRACK_PITCH) + 1
    extra = [max(0, sum(band in used for used in bands.values()) - capacity) * TRACK_PITCH for band in (0, 1)]
    axis = max(HEIGHT + 3.0 + extra[0], reach + 1.0)
    y0 = axis - HEIGHT
    mirror = 2 * HEIGHT
    router = Router(canvas, [(y0 + 0.6 - extra[0], y0 + HEIGHT - 0.6),
                             (y0 + HEIGHT + 0.6, y0 + mirror - 0.6 + extra[1])])

    # decoder at the foot of the lower row
    x0 = 1.5
    if with_decoder:
        cell.insert(db.CellInstArray(decoder_cell.cell_index(), db.Trans(0, um(y0))))
        for net, box in decoder_pins:
            centre = box.center()
            router.drop(net, max(bands[net]), centre.x / 1000, y0 + centre.y / 1000)
        decoder_right = decoder_cell.dbbox().right
        x0 = decoder_right + 2.5

    # switch rows
    # Where a lower and an upper unit take the same gates, one met2 line crosses the axis to
    # both, so those gates need tracks in the lower band only.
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
                for j, (net, offset, (low, high)) in enumerate(zip(nets, (A_X, B_X, ON_X, OFF_X), spans)):
                    gate = j >= 2 and k in joined
                    if band == 1 and gate:
                        continue
                    if band == 1:
                        low, high = mirror - high, mirror - low
                    if gate:
                        high = mirror - low
                    router.drop(net, max(bands[net]) if gate else band, x + offset, y0 + low, y0 + high)

    x_link = 1.5
    supply = {}
    if switches:
        # deep n-well tub, its ring merged with the n-well rows
        ring_left = x0 + RING_LEFT
        ring_right = x_end - UNIT + RING_RIGHT
        outer_left = ring_left - 1.43
        outer_right = ring_right + 1.43
        well_left = -0.2 if with_decoder else outer_left
        canvas.box("dnwell", ring_left - 1.03, y0 + DNWELL_Y, ring_right + 1.03, y0 + mirror - DNWELL_Y)
        canvas.box("nwell", well_left, y0 + NWELL_Y, outer_right, y0 + RING_Y)
        canvas.box("nwell", outer_left, y0 + mirror - RING_Y, outer_right, y0 + mirror - NWELL_Y)
        canvas.box("nwell", outer_left, y0 + RING_Y, ring_left, y0 + mirror - RING_Y)
        canvas.box("nwell", ring_right, y0 + RING_Y, outer_right, y0 + mirror - RING_Y)

        # vcm tap on the axis
        canvas.box("tap", ring_left + 0.13, axis - 0.20, ring_right - 0.13, axis + 0.20)
        canvas.box("psdm", ring_left + 0.005, axis - 0.325, ring_right - 0.005, axis + 0.325)
        canvas.cuts("licon", ring_left + 0.25, axis - 0.20, ring_right - 0.25, axis + 0.20, 0.17, 0.17)
        canvas.box("li", ring_left + 0.13, axis - 0.20, ring_right - 0.13, axis + 0.20)
        canvas.cuts("mcon", ring_left + 0.25, axis - 0.20, ring_right - 0.25, axis + 0.20, 0.17, 0.19)

        # substrate taps under the vss rails (the decoder has its own)
        for y_tap in (y0 + 0.20, y0 + mirror - 0.55):
            canvas.box("tap", x0 + 0.1, y_tap, x_end - 0.1, y_tap + 0.35)
            canvas.box("psdm", x0 - 0.025, y_tap - 0.125, x_end + 0.025, y_tap + 0.475)
            canvas.cuts("licon", x0 + 0.25, y_tap, x_end - 0.25, y_tap + 0.35, 0.17, 0.17)
            canvas.box("li", x0 + 0.1, y_tap, x_end - 0.1, y_tap + 0.35)
            canvas.cuts("mcon", x0 + 0.25, y_tap, x_end - 0.25, y_tap + 0.35, 0.17, 0.19)

        # the decoder's vdd rail steps down to the lower row's
        row_left = x0
        if with_decoder:
            row_left = 0
            jog = x0 - 1.2
            canvas.box("met1", decoder_right - 0.2, y0 + DEC_VDD[0], jog + 0.5, y0 + DEC_VDD[1])
            canvas.box("met1", jog, y0 + 3.30, jog + 0.5, y0 + DEC_VDD[1])

        # rails to their pins
        x_link = outer_right + 2.0
        rails = {"vss": [(y0 + 0.10, y0 + 0.65, row_left), (y0 + mirror - 0.65, y0 + mirror - 0.10, x0)],
                 "vdd": [(y0 + 3.30, y0 + 3.80, x0 - 1.2), (y0 + mirror - 3.80, y0 + mirror - 3.30, x0)],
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
        # strips centred on the axis, a dummy at each end, branch strips narrower
        x_array = x_link + 1.6
        heads = []
        x = x_array
        for place in [None] + strips + [None]:
            width = sections.W if place is None else place[0]["width"]
            length = longest if place is None else place[0]["length"]
            bottom, top = resistor(canvas, x, axis, width, length)
            heads.append((place, x, width, bottom, top))
            x += width + STRIP_GAP
        x_right = heads[-1][1] + sections.W

        for k, (place, x, width, bottom, top) in enumerate(heads):
            middle = x + width / 2
            if place is None:
                # dummy, both heads to vss so that LVS drops it as shorted
                y_top = head_metal(canvas, x, width, top, "A", True)
                head_metal(canvas, x, width, top, "B", True)
                y_bottom = head_metal(canvas, x, width, bottom, "A", False)
                head_metal(canvas, x, width, bottom, "B", False)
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
                y = head_metal(canvas, x, width, edge, row, up)
                if end == "out" and nets["out"] is None:
                    low, high = head_row(edge, row, up)
                    following = heads[k + 2][1]
                    canvas.box("met1", x + 0.2, low, following + width - 0.2, high)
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
    router.assign(first)

    # A link reaches as high as its twin's, so that a net with tracks in the lower band only
    # crosses the same tracks as its twin, which has to climb to the upper band.
    def top_track(net):
        used = router.bands_of(net)
        return router.tracks[(net, used[-1])] + 0.2 if used else 1.0

    for net, (x, width) in link_at.items():
        used = router.bands_of(net)
        low = 0 if net in pin_nets else router.tracks[(net, used[0])] - 0.2
        high = top_track(net)
        if twin(net) in link_at:
            high = max(high, top_track(twin(net)))
        canvas.box("met2", x, low, x + width, high)
        if net in pin_nets:
            pins.append((net, x, x + width))
    centres = {net: x + width / 2 for net, (x, width) in link_at.items()}
    centres.update((net, x) for net, x in supply.items() if router.bands_of(net))
    router.finish(centres)

    return cell, [(net, db.Box(um(left), 0, um(right), um(1.0))) for net, left, right in pins]


def draw(layout, section=3):
    """The banks of one section from the value table; S3 also holds its output resistors."""
    legs, switches = leg_plan(section)
    outputs = [("low_p", "outp"), ("low_n", "outn")] if section == 3 else []
    pin_nets = [net for net in PINS if section == 3 or net not in ("low_p", "low_n")]
    name = "rosbiq_banks_block" if section == 3 else f"rosbiq_banks_block{section}"
    return draw_block(layout, switches["p"], switches["n"], True, legs, outputs, pin_nets, name)


if __name__ == "__main__":
    standalone.main(draw, "rosbiq_banks")
