"""Layout of rosbiq_opamp, drawn with plain klayout.db boxes."""
import os
import sys

import klayout.db as db

import standalone

GRID = 0.005

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20),
}
PIN_LABEL = (69, 5)

PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss"]

RAIL_PITCH = 0.8
RAIL_WIDTH = 0.4
TRACK_GAP = 0.5
TRACK_WIDTH = 0.3
# Supplies carry the whole op-amp current through the channels and the bus,
# so they get wide tracks and via arrays to keep the IR drop down.
SUPPLY_WIDTH = 2.0
STRIPE = 0.26
TAP_HEIGHT = 0.41
BUS_HEIGHT = 0.37

# Sense resistors are split into eight strips each, matching the schematic
SENSE_SEGMENTS = 8
SENSE_LENGTH = 31.44
RES_PITCH = 2.7


def snap(value):
    return round(value / GRID) * GRID


def track_width(net):
    return SUPPLY_WIDTH if net in ("vdd", "vss") else TRACK_WIDTH


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, cx, cy, size):
        cx, cy = snap(cx), snap(cy)
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def cut_line(self, layer, size, space, fixed, start, stop, vertical):
        """Cuts of one size along a line, centred between start and stop."""
        count = int((stop - start + space) // (size + space))
        if count < 1:
            count = 1
        span = count * size + (count - 1) * space
        first = snap((start + stop) / 2 - span / 2 + size / 2)
        centres = [round(first + k * (size + space), 3) for k in range(count)]
        for centre in centres:
            if vertical:
                self.square(layer, fixed, centre, size)
            else:
                self.square(layer, centre, fixed, size)
        return centres


class Router:
    """Met2 rails from every terminal, met1 tracks in two channels."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.rails = []
        self.track_x = {"left": {}, "right": {}}

    def rail(self, channel, net, y, x_from):
        self.rails.append((channel, net, y, x_from))

    def via1(self, x, y):
        self.canvas.square("via1", x, y, 0.15)

    def via1_array(self, x, y, width, height):
        rows = max(1, int((height - 0.11 + 0.17) // 0.32))
        for k in range(rows):
            ry = y - (rows - 1) * 0.16 + k * 0.32
            self.canvas.cut_line("via1", 0.15, 0.17, ry, x - width / 2 + 0.085, x + width / 2 - 0.085, False)

    def place_tracks(self, channel, nets, x0):
        """Track centres from x0 on; returns the x just past the last one."""
        x = x0
        for net in nets:
            width = track_width(net)
            gap = 3 * TRACK_GAP if net == "cmload" else TRACK_GAP
            if net == "cmload":
                x += gap - TRACK_GAP
            self.track_x[channel][net] = snap(x + width / 2)
            x += width + gap
        return x

    def is_free(self, channel, y):
        return all(abs(y - other) >= RAIL_PITCH + 0.05 for ch, _, other, _ in self.rails if ch == channel)

    def span(self, channel, net, x_from):
        tx = self.track_x[channel][net]
        half = max(0.2, track_width(net) / 2)
        return min(tx, x_from) - half, max(tx, x_from) + half

    def crosses(self, channel, net, y, x_from):
        """Whether a rail would come near another net's rail over the same x."""
        x0, x1 = self.span(channel, net, x_from)
        for other_channel, other_net, other_y, other_from in self.rails:
            if other_channel != channel or other_net == net or abs(y - other_y) >= RAIL_PITCH + 0.05:
                continue
            a0, a1 = self.span(channel, other_net, other_from)
            if a0 < x1 + 0.3 and x0 < a1 + 0.3:
                return True
        return False

    def free_y(self, channel, y):
        while not self.is_free(channel, y):
            y += 0.2
        return y


def mos(canvas, router, channel, kind, x0, y0, length, width, gates, drains, bottom=(), tap=None):
    """One row of fingers on a shared diffusion; returns the row's top y and right x.

    gates holds the gate net of each finger and drains the net of each of the
    nf + 1 diffusion regions. Nets in bottom take a poly bus under the row,
    the others one above it."""
    c = canvas
    nf = len(gates)
    # Short gates get wider diffusion so that a gate stripe fits between two
    # diffusion stripes at met1 spacing.
    sd = max(0.34, 0.8 - length)
    pitch = sd + length
    x_end = x0 + (nf + 1) * sd + nf * length
    stripe_x = [x0 + sd / 2 + i * pitch for i in range(nf + 1)]
    gate_x = [x0 + sd + i * pitch for i in range(nf)]

    # vertical stack
    y = y0
    tap_y = None
    if tap:
        tap_y = (y, y + TAP_HEIGHT)
        y += TAP_HEIGHT + 0.30
    bottom_nets = [n for n in dict.fromkeys(gates) if n in bottom]
    top_nets = [n for n in dict.fromkeys(gates) if n not in bottom]
    bottom_bus = None
    if bottom_nets:
        bottom_bus = (y, y + BUS_HEIGHT)
        y += BUS_HEIGHT + 0.36
    else:
        y += 0.3
    d0, d1 = y, y + width
    top_bus = (d1 + 0.36, d1 + 0.36 + BUS_HEIGHT)
    r0 = top_bus[1] + 0.55

    # Gate rails go first, so that the source rail sits between a gate and a
    # drain and shields the drain from the gate.
    nets = list(dict.fromkeys([g for g in gates if g not in drains] + list(drains)))
    strap = tap is not None and tap not in drains
    if strap:
        nets.append(tap)
    rail_y = {net: r0 + RAIL_WIDTH / 2 + k * RAIL_PITCH for k, net in enumerate(nets)}
    top = r0 + len(nets) * RAIL_PITCH - (RAIL_PITCH - RAIL_WIDTH)

    # diffusion and implant
    implant = "nsdm" if kind == "n" else "psdm"
    c.box("diff", x0, d0, x_end, d1)
    c.box(implant, x0 - 0.125, d0 - 0.125, x_end + 0.125, d1 + 0.125)

    # gates and their buses
    for i, net in enumerate(gates):
        gx0, gx1 = gate_x[i], gate_x[i] + length
        if net in bottom:
            c.box("poly", gx0, bottom_bus[0], gx1, d1 + 0.13)
        else:
            c.box("poly", gx0, d0 - 0.13, gx1, top_bus[1])
    groups = []
    for net in bottom_nets + top_nets:
        bus = bottom_bus if net in bottom else top_bus
        fingers = [i for i, g in enumerate(gates) if g == net]
        if net in drains:
            groups += [(net, bus, [i]) for i in fingers]
        else:
            groups.append((net, bus, fingers))
    for net, bus, fingers in groups:
        c.box("poly", gate_x[fingers[0]], bus[0], gate_x[fingers[-1]] + length, bus[1])
        centre = fingers[len(fingers) // 2]
        cx = gate_x[centre] + length / 2
        cy = (bus[0] + bus[1]) / 2
        c.square("licon", cx, cy, 0.17)
        c.box("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
        c.box("li", cx - 0.085, cy - 0.185, cx + 0.085, cy + 0.185)
        c.square("mcon", cx, cy, 0.17)
        c.box("met1", cx - STRIPE / 2, cy - 0.2, cx + STRIPE / 2, rail_y[net] + 0.16)
        router.via1(cx, rail_y[net])

    # source and drain stripes
    for i, net in enumerate(drains):
        sx = stripe_x[i]
        c.cut_line("licon", 0.17, 0.17, sx, d0 + 0.08, d1 - 0.08, True)
        c.box("li", sx - 0.085, d0, sx + 0.085, d1)
        c.cut_line("mcon", 0.17, 0.19, sx, d0 + 0.1, d1 - 0.1, True)
        bottom_y = d0
        if tap and net == tap:
            bottom_y = tap_y[0]
        c.box("met1", sx - STRIPE / 2, bottom_y, sx + STRIPE / 2, rail_y[net] + 0.16)
        router.via1(sx, rail_y[net])

    # body tap under the row, strapped by the stripes of its net
    tap_end = x_end
    if tap:
        tap_implant = "psdm" if kind == "n" else "nsdm"
        ty = (tap_y[0] + tap_y[1]) / 2
        if strap:
            # the sources are not the body here, so the tap runs past the row
            # and takes a stripe of its own up to the body rail
            tap_end = x_end + 1.0
            strap_x = x_end + 0.7
            c.square("mcon", strap_x, ty, 0.17)
            c.box("met1", strap_x - STRIPE / 2, tap_y[0], strap_x + STRIPE / 2, rail_y[tap] + 0.16)
            router.via1(strap_x, rail_y[tap])
        c.box("tap", x0, tap_y[0], tap_end, tap_y[1])
        c.box(tap_implant, x0 - 0.125, tap_y[0] - 0.125, tap_end + 0.125, tap_y[1] + 0.125)
        c.cut_line("licon", 0.17, 0.17, ty, x0 + 0.12, tap_end - 0.12, False)
        c.box("li", x0 + 0.04, ty - 0.085, tap_end - 0.04, ty + 0.085)
        for i, net in enumerate(drains):
            if net == tap:
                c.square("mcon", stripe_x[i], ty, 0.17)

    # rails from the channel across the whole row
    # The pfet rows are drawn before the right channel's tracks are placed, so
    # a row whose channel has no tracks yet lies west of it.
    tracks = router.track_x[channel].values()
    east = bool(tracks) and min(tracks) < x0
    for net, ry in rail_y.items():
        router.rail(channel, net, ry, tap_end + 0.1 if east else x0 - 0.1)
    return top, tap_end


def resistor(canvas, router, channel, x0, yc, width, length, left_net, right_net, left_rail=True,
             right_rail=True):
    """A straight res_high_po strip along x; returns the head centres."""
    c = canvas
    head = 2.16
    x1 = x0 + head
    x2 = x1 + length
    x3 = x2 + head
    half = width / 2
    c.box("poly", x0, yc - half, x3, yc + half)
    c.box("polyres", x1, yc - half, x2, yc + half)
    c.box("rpm", x0 - 0.2, yc - half - 0.2, x3 + 0.2, yc + half + 0.2)
    c.box("psdm", x0 - 0.2, yc - half - 0.2, x3 + 0.2, yc + half + 0.2)
    c.box("npc", x0 - 0.095, yc - half - 0.095, x3 + 0.095, yc + half + 0.095)

    # licon slots across the width, as the kit's generator spaces them
    slots = max(2, int((width - 0.52) // 0.51) + 1)
    span = width - 2 * 0.26 - 0.19
    offsets = [(-span / 2 + k * span / (slots - 1)) for k in range(slots)]
    for hx0, hx1 in ((x0 + 0.08, x0 + 2.08), (x3 - 2.08, x3 - 0.08)):
        for off in offsets:
            c.box("licon", hx0, yc + off - 0.095, hx1, yc + off + 0.095)
        c.box("li", hx0 - 0.08, yc - half, hx1 + 0.08, yc + half)
        c.box("met1", hx0 - 0.05, yc - half + 0.05, hx1 + 0.05, yc + half - 0.05)
        c.cut_line("mcon", 0.17, 0.19, (hx0 + hx1) / 2, yc - half + 0.15, yc + half - 0.15, True)
    left_x = x0 + 1.08
    right_x = x3 - 1.08
    offset = half - 0.3
    if left_rail:
        router.via1(left_x, yc - offset)
        router.rail(channel, left_net, yc - offset, left_x)
    if right_rail:
        router.via1(right_x, yc + offset)
        router.rail(channel, right_net, yc + offset, right_x)
    return (left_x, right_x, x3)


def capacitor(canvas, router, x0, y0, side, top_net, bottom_net, channel="right"):
    """Square MIM with its plates brought out to the left."""
    c = canvas
    x1, y1 = x0 + side, y0 + side
    c.box("capm", x0, y0, x1, y1)
    c.box("met3", x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + 0.14)
    c.box("met4", x0, y0, x1, y1)
    for row_y in [y0 + 0.34 + k * 0.8 for k in range(int((side - 0.68) // 0.8) + 1)]:
        c.cut_line("via3", 0.2, 0.2, row_y, x0 + 0.24, x1 - 0.24, False)

    # bottom plate tab and via2, at a height clear of the channel's rails
    tab_y = router.free_y(channel, y0 + 0.8)
    c.box("met3", x0 - 1.2, tab_y - 0.3, x0, tab_y + 0.3)
    c.square("via2", x0 - 0.85, tab_y, 0.2)
    c.box("met2", x0 - 1.1, tab_y - 0.2, x0 - 0.6, tab_y + 0.2)
    router.rail(channel, bottom_net, tab_y, x0 - 0.6)

    # top plate through a met3 island clear of the capm
    top_y = router.free_y(channel, tab_y + 1.6)
    c.box("met4", x0 - 2.6, top_y - 0.5, x0 + 1.0, top_y + 0.5)
    c.box("met3", x0 - 2.6, top_y - 0.4, x0 - 1.6, top_y + 0.4)
    c.square("via3", x0 - 1.85, top_y, 0.2)
    c.square("via2", x0 - 2.3, top_y, 0.2)
    router.rail(channel, top_net, top_y, x0 - 2.1)
    return y1


def sense_resistor(canvas, router, x0, y, out):
    """One 60 kohm sense resistor as series strips; returns the y above it."""
    c = canvas
    side = out[-1]
    nodes = [out] + [f"rs{side}{k}" for k in range(1, SENSE_SEGMENTS)] + ["cmsense"]
    heads = []
    for k in range(SENSE_SEGMENTS):
        # odd strips run the other way so that the joints alternate ends
        left_net, right_net = (nodes[k + 1], nodes[k]) if k % 2 == 0 else (nodes[k], nodes[k + 1])
        ends = k in (0, SENSE_SEGMENTS - 1)
        offset = 0.705 - 0.3
        yc = y + 0.705
        if ends:
            while not router.is_free("right", yc + offset):
                yc += 0.2
        left_x, right_x, x_end = resistor(c, router, "right", x0, yc, 1.41, SENSE_LENGTH, left_net, right_net,
                                          left_rail=False, right_rail=ends)
        heads.append((yc, left_x, right_x))
        y = yc - 0.705 + RES_PITCH
    for k in range(SENSE_SEGMENTS - 1):
        (ya, la, ra), (yb, lb, rb) = heads[k], heads[k + 1]
        jx = la if k % 2 == 0 else ra
        c.box("met1", jx - 1.05, ya, jx + 1.05, yb)
    return y


def draw(layout):
    cell = layout.create_cell("rosbiq_opamp_block")
    c = Canvas(layout, cell)
    r = Router(c)

    # cmload runs between the two bias tracks with extra space, which keeps it
    # away from cmsense and from st1p and st1n, since coupling from the load
    # gates would make a path around the CMFB.
    nets_left = ["inp", "inn", "vcm", "vss", "vdd", "tail", "cmtail", "st1p", "st1n", "nbias",
                 "cmf", "cmload", "pload", "cmsense", "cmx", "cmp", "cmy"]
    nets_right = ["vss", "vdd", "outp", "outn", "st1p", "st1n", "nbias", "cmload", "pload", "cmsense", "sld1p",
                  "sld1n", "scm", "zp", "zn", "cmd", "ibias", "cmx", "cmp"]
    shared = [n for n in nets_left if n in nets_right]
    bus_y = {}
    y = 2.0
    for net in shared:
        height = track_width(net) if net in ("vdd", "vss") else RAIL_WIDTH
        bus_y[net] = snap(y + height / 2)
        y += height + RAIL_PITCH - RAIL_WIDTH
    floor = y + 1.0

    col1_x0 = r.place_tracks("left", nets_left, 1.0) + 1.0

    y = floor
    col1_right = col1_x0

    # CMFB pair in its own tub, the reference halves ABBA
    ref_units = [n for n in ["a", "b", "b", "a"] for _ in range(2)]
    ref_gates = ["cmtail"] + ["vcm"] * len(ref_units) + ["cmtail"]
    ref_drains = pair_drains(["cmtail"] + ref_units + ["cmtail"], "cmtail", {"a": "st1p", "b": "st1n"})
    sense_gates = ["cmtail"] + ["cmsense"] * 8 + ["cmtail"]
    sense_drains = pair_drains(["cmtail"] + ["s"] * 8 + ["cmtail"], "cmtail", {"s": "cmx"})
    y, right = tub(c, r, col1_x0, y, [
        (1.0, 11.95, ref_gates, ref_drains, (), "cmtail"),
        (1.0, 12.0, sense_gates, sense_drains, (), "cmtail"),
    ])
    col1_right = max(col1_right, right)
    # input pair, ABBA twice with a dummy at each end
    pattern = ["inp", "inn", "inn", "inp"] * 2
    gates = ["tail"] + [net for net in pattern for _ in range(2)] + ["tail"]
    drains = pair_drains(gates, "tail", {"inp": "st1p", "inn": "st1n"})
    y, right = tub(c, r, col1_x0, y + 5.5, [(0.5, 12, gates, drains, ("inp",), "tail")])
    col1_right = max(col1_right, right)
    # replica of the input pair for the load reference, ABBA in a tub on cmf
    pattern = ["inp", "inn", "inn", "inp"]
    gates = ["cmf"] + [net for net in pattern for _ in range(2)] + ["cmf"]
    drains = pair_drains(gates, "cmf", {"inp": "cmload", "inn": "cmload"})
    y, right = tub(c, r, col1_x0, y + 5.5, [(0.5, 4, gates, drains, ("inp",), "cmf")])
    col1_right = max(col1_right, right)

    y += 2.0

    # substrate nfets, with mirrors of one finger width sharing a row
    # XMcmhalf takes every third finger pair of the row, so it shares the
    # centroid of XMcmtail.
    half_tail = ["cmtail", "cmy", "cmtail"] * 3
    rows = [
        [(0.5, 12, ["nbias"] * 24, ["vss", "tail"] * 12 + ["vss"])],             # XMtail
        [(0.5, 8, ["nbias"] * 18,                                                # XMcmtail, XMcmhalf
          ["vss"] + [net for unit in half_tail for net in (unit, "vss")])],
        [(0.5, 4, *pairs("sdssds", "vss", dict.fromkeys("sd", "nbias"),         # XMndiode, XMsink2
                         {"d": "nbias", "s": "pload"}))],
        [(0.5, 6.5, ["nbias"] * 8, ["vss", "cmf"] * 4 + ["vss"])],              # XMcmfeed
        [(1.0, 8, ["vcm"] * 12, ["cmy", "cmp"] * 6 + ["cmy"])],                 # XMcmcasc
        [(0.5, 5, ["vcm"] * 4, ["cmx", "cmload"] * 2 + ["cmx"]),                # XMcmclamp
         (8.0, 0.5, ["cmx"], ["cmx", "vss"])],                                  # XMcmdiode
        [(8.0, 3, ["cmx"] * 2, ["st1p", "vss", "st1n"])],                       # XMcsp, XMcsn
    ]
    # A row beside another at the same height runs its rails over it on met2.
    for group in rows:
        x = col1_x0
        tops = []
        for length, width, gates, drains in group:
            top, right = mos(c, r, "left", "n", x, y, length, width, gates, drains, tap="vss")
            col1_right = max(col1_right, right)
            tops.append(top)
            x = right + 1.0
        y = max(tops) + 1.0

    # cascode of the CM diode at the foot of the pfet column, in a well of its
    # own on cmd, with the CM mirror rows right above it to keep cmload short
    col2_x0 = col1_right + 6.0
    y = floor
    top, col2_right = mos(c, r, "right", "p", col2_x0, y, 0.5, 10.0, ["vss"] * 4, ["cmd", "cmload"] * 2 + ["cmd"],
                          tap="cmd")
    c.box("nwell", col2_x0 - 1.2, y - 0.6, col2_right + 1.2, top + 0.4)

    # the other pfets, one n-well on vdd
    y = top + 3.0
    prow = [
        (0.35, 6.0, ["cmload"] * 4, ["scm", "cmd"] * 2 + ["scm"]),        # XMcmload
        (0.35, 10.5, ["cmload"] * 8, ["sld1p", "st1p"] * 4 + ["sld1p"]),  # XMld1p
        (0.35, 10.5, ["cmload"] * 8, ["sld1n", "st1n"] * 4 + ["sld1n"]),  # XMld1n
        (0.5, 17.0, ["pload"] * 10, ["vdd", "outp"] * 5 + ["vdd"]),       # XMld2p
        (0.5, 17.0, ["pload"] * 10, ["vdd", "outn"] * 5 + ["vdd"]),       # XMld2n
        (0.5, 5.0, *pairs("bnnb", "vdd", dict.fromkeys("bn", "ibias"),   # XMbias, XMnref
                          {"b": "ibias", "n": "nbias"})),
        (0.5, 5.0, ["pload"] * 2, ["vdd", "pload", "vdd"]),               # XMload2ref
    ]
    # XMcmsrc (x) and XMcmpd (p) in finger pairs over five rows, point
    # symmetric about the middle row, whose last XMcmsrc finger ends it alone.
    mirror = {"x": "cmx", "p": "cmp"}
    for pattern in ("xp", "px", "xpx", "xp", "px"):
        drains = ["vdd"] + [net for unit in pattern for net in (mirror[unit], "vdd")]
        if len(pattern) % 2:
            drains.pop()
        prow.append((2.0, 3.6, ["cmp"] * (len(drains) - 1), drains))
    well_y0 = y - 1.0
    for length, width, gates, drains in prow:
        top, right = mos(c, r, "right", "p", col2_x0, y, length, width, gates, drains, tap="vdd")
        col2_right = max(col2_right, right)
        y = top + 1.0
    c.box("nwell", col2_x0 - 1.2, well_y0, col2_right + 1.2, y - 0.6)

    right_x0 = r.place_tracks("right", nets_right, col2_right + 2.0) + 3.5

    # The slow-path capacitors sit over the nfet and pfet columns. Nothing there
    # is drawn above met2, which keeps met3 and via2 clear of the capm.
    y = floor + 1.0
    for _ in range(2):
        y = capacitor(c, r, col1_x0 + 2.0, y, 38.55, "cmx", "vss", channel="left") + 2.5

    # capacitors, resistors, second stage and sense resistors beside the
    # amplifier, clear of the bus
    # The resistors and XM2p, XM2n sit beside the XMld2p and XMld2n rows, where
    # the pfet column has few rails for theirs to dodge.
    def strip(canvas, router, y, left_net, right_net, length):
        resistor(canvas, router, "right", right_x0, y + 1.425, 2.85, length, left_net, right_net)

    def second_stage(canvas, router, y):
        gates, drains = pairs("pnnppnnp", "vss", {"p": "st1p", "n": "st1n"}, {"p": "outp", "n": "outn"})
        return mos(canvas, router, "right", "n", right_x0, y, 0.25, 7.5, gates, drains, bottom=("st1p",), tap="vss")

    y = -1.0
    for top_net, bottom_net, side in (("zp", "outp", 27.8), ("zn", "outn", 27.8), ("cmsense", "vss", 12.0)):
        y = capacitor(c, r, right_x0, y + 2.5, side, top_net, bottom_net)
    y += 1.5
    for nets in (("vdd", "sld1p", 1.4), ("vdd", "sld1n", 1.4), ("vdd", "scm", 7.9), ("st1p", "zp", 2.3),
                 ("st1n", "zn", 2.3)):
        y = clear_y(r, "right", y, lambda canvas, router, y: strip(canvas, router, y, *nets))
        strip(c, r, y, *nets)
        y += 4.2
    top, _ = second_stage(c, r, clear_y(r, "right", y, second_stage))  # XM2p, XM2n
    y = top - 1.0
    for top_net, bottom_net, side in (("outp", "cmsense", 15.8), ("outn", "cmsense", 15.8)):
        y = capacitor(c, r, right_x0, y + 2.5, side, top_net, bottom_net)
    y += 1.0
    for out in ("outp", "outn"):
        y = sense_resistor(c, r, right_x0, y, out) + 1.0

    pins = route(c, r, shared, bus_y)
    return cell, pins


def pair_drains(gates, source, drain_of):
    """Diffusion nets for fingers grouped in pairs that share a drain."""
    drains = [source]
    for i in range(1, len(gates)):
        drains.append(source if i % 2 == 1 else drain_of[gates[i - 1]])
    return drains + [source]


def pairs(units, source, gate_of, drain_of):
    """Gates and diffusion nets of finger pairs that share a drain, a pair a unit."""
    gates = [gate_of[unit] for unit in units for _ in range(2)]
    drains = [source] + [net for unit in units for net in (drain_of[unit], source)]
    return gates, drains


def clear_y(router, channel, y, draw_row):
    """Lowest y from y up where a row's rails cross none of the channel's others."""
    while True:
        layout = db.Layout()
        trial = Router(Canvas(layout, layout.create_cell("trial")))
        draw_row(trial.canvas, trial, y)
        if not any(router.crosses(channel, net, rail_y, x_from) for _, net, rail_y, x_from in trial.rails):
            return y
        y = snap(y + 0.2)


def tub(canvas, router, x0, y0, rows):
    """Deep n-well tub with an n-well ring on vdd around rows of nfets."""
    c = canvas
    ring = 2.0
    y = y0 + ring + 1.0
    right = x0
    xs = x0 + ring + 1.0
    for length, width, gates, drains, bottom, tap in rows:
        top, row_right = mos(c, router, "left", "n", xs, y, length, width, gates, drains, bottom=bottom, tap=tap)
        right = max(right, row_right)
        y = top + 1.0
    x1 = right + 1.0 + ring
    y1 = y + ring
    c.box("dnwell", x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5)
    for bx in ((x0, y0, x1, y0 + ring), (x0, y1 - ring, x1, y1), (x0, y0, x0 + ring, y1), (x1 - ring, y0, x1, y1)):
        c.box("nwell", *bx)

    # ring tap on the top side
    ty = y1 - ring / 2
    c.box("tap", x0 + 0.6, ty - 0.205, x1 - 0.6, ty + 0.205)
    c.box("nsdm", x0 + 0.475, ty - 0.33, x1 - 0.475, ty + 0.33)
    c.cut_line("licon", 0.17, 0.17, ty, x0 + 0.72, x1 - 0.72, False)
    c.box("li", x0 + 0.64, ty - 0.085, x1 - 0.64, ty + 0.085)
    c.cut_line("mcon", 0.17, 0.19, ty, x0 + 0.8, x1 - 0.8, False)
    c.box("met1", x0 + 0.6, ty - 0.2, x1 - 0.6, ty + 0.2)
    router.via1(x1 - 1.0, ty)
    router.rail("left", "vdd", ty, x1 - 0.8)
    return y1, x1


def route(canvas, router, shared, bus_y):
    """Draw the rails, channel tracks, bottom bus and pins."""
    c = canvas
    spans = {"left": {}, "right": {}}
    for channel, net, y, x_from in router.rails:
        tx = router.track_x[channel][net]
        width = track_width(net)
        xa, xb = sorted((tx, x_from))
        c.box("met2", min(xa - 0.2, tx - width / 2), y - RAIL_WIDTH / 2, max(xb + 0.2, tx + width / 2),
              y + RAIL_WIDTH / 2)
        router.via1_array(tx, y, width, RAIL_WIDTH)
        lo, hi = spans[channel].get(net, (y, y))
        spans[channel][net] = (min(lo, y - RAIL_WIDTH / 2), max(hi, y + RAIL_WIDTH / 2))

    # bottom bus joins the two channels
    for net in shared:
        if net in spans["left"] and net in spans["right"]:
            y = bus_y[net]
            width = track_width(net)
            height = width if net in ("vdd", "vss") else RAIL_WIDTH
            xl = router.track_x["left"][net]
            xr = router.track_x["right"][net]
            c.box("met2", xl - width / 2, y - height / 2, xr + width / 2, y + height / 2)
            for channel, x in (("left", xl), ("right", xr)):
                router.via1_array(x, y, width, height)
                lo, hi = spans[channel][net]
                spans[channel][net] = (min(lo, y - height / 2), hi)

    # pins at the bottom edge, taken from the left channel where it has the net
    pins = []
    for net in PORTS:
        channel = "left" if net in spans["left"] else "right"
        x = router.track_x[channel][net]
        half = max(0.3, track_width(net) / 2)
        c.box("met2", x - half, 0.0, x + half, 1.0)
        router.via1_array(x, 0.7, 2 * half, 0.4)
        lo, hi = spans[channel][net]
        spans[channel][net] = (0.5, hi)
        pins.append((net, db.DBox(snap(x - half), 0.0, snap(x + half), 1.0).to_itype(c.layout.dbu)))

    for channel, nets in spans.items():
        for net, (lo, hi) in nets.items():
            tx = router.track_x[channel][net]
            width = track_width(net)
            c.box("met1", tx - width / 2, lo - 0.05, tx + width / 2, hi + 0.05)
    return pins


if __name__ == "__main__":
    standalone.main(draw, "rosbiq_opamp")
