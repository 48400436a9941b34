#!/usr/bin/env python3
"""Netlister for rosbiq_biquad1..3 and the wire-loaded op-amp copy."""
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

# phase-lead capacitors in pF, from an AC fit of each section at tt, code 4
LEAD = {1: 1.10, 2: 0.75, 3: 0.56}

C = 12e-12
SECTIONS = {1: (3.724e6, 0.5332), 2: (4.362e6, 0.8534), 3: (4.920e6, 2.6290)}
DAC = 1000.0

# res_high_po at 1.41 um, measured at tt and 27 C: every segment carries a head
W = 1.41
HEAD = 277.9
PER_UM = 230.31
SEGMENT_MAX = 60.0

# MIM units as the layout draws them, area and perimeter at tt
MIM_AREA = 2.00e-15
MIM_PERIMETER = 0.19e-15
MIM_SHRINK = 0.025
UNIT_C = 3e-12

# Trim: the main leg and three switched branches, as conductance over the
# passive value. Code 4 lands on the passive value and the levels run from
# 0.766 to 1.28 of it. The op-amps pull each cutoff about 3% low, so the
# range reaches further down than up, which centres ss and ff on it.
MAIN = 0.7813
BRANCHES = [(2, 0.3047, 4), (1, 0.1484, 2), (0, 0.0703, 1)]
# The drawn wiring pulls the cutoff a further 1% low, so every resistor sits
# 1% under the passive value.
SCALE = 0.99
# Switch unit: the nfet sits in a deep n-well tub whose p-well is vcm, since
# with its body at vss it is 18 times weaker at ss, 1.62 V, -40 C. The pfet
# conducts only when fast and hot, so it stays small.
SWITCH_N = 15.0
SWITCH_P = 5.0
UNIT_RON_TT = 161.0
RANGE_UNITS = 16

# Wire loads of the sections that are not drawn, in fF, taken from the drawn
# S3's extraction (each net's whole capacitance, coupling counted as to vss)
OPAMP_WIRES = [("tail", 130), ("cmtail", 133), ("cmsense", 250), ("cmload", 66), ("cmd", 34), ("scm", 31),
               ("sld1p", 34), ("sld1n", 32), ("st1p", 105), ("st1n", 105), ("pload", 99), ("nbias", 102),
               ("zp", 99), ("zn", 94)]
SECTION_WIRES = [("sum_p", 834), ("sum_n", 865), ("int_p", 678), ("int_n", 648), ("band_p", 648),
                 ("band_n", 623), ("low_p", 672), ("low_n", 703), ("en2", 183), ("en1", 148), ("en0", 121),
                 ("range", 326), ("range_b", 266)]


def fmt(x):
    return f"{x:.2f}".rstrip("0").rstrip(".")


def segments(r):
    """Equal series segments for R ohms at 1.41 um, heads counted."""
    count = max(1, math.ceil((r - HEAD) / PER_UM / SEGMENT_MAX))
    while r / count - HEAD < 2 * PER_UM and count > 1:
        count -= 1
    return count, round((r / count - HEAD) / PER_UM, 2)


def mim_side(c):
    """Side of a square MIM of c farads at tt, perimeter counted."""
    a, b = MIM_AREA, 4 * MIM_PERIMETER
    return round((-b + math.sqrt(b * b + 4 * a * c)) / (2 * a) + MIM_SHRINK, 2)


UNIT_SIDE = mim_side(UNIT_C)
UNITS_PER_C = round(C / UNIT_C)


def mos(name, d, g, s, b, kind, w, l):
    ad = w * 0.29
    pd = 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={fmt(w)} l={l} "
            f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")


def legs(n):
    """Every trimmed leg of section n: (tag, bit or None, from, to, ohms)."""
    f0, q = SECTIONS[n]
    r = SCALE / (2 * math.pi * f0 * C)
    r1 = r - DAC if n == 1 else r
    low = ("low_p", "low_n") if n == 3 else ("outp", "outn")
    table = [("1p", "inp", "sum_n", r1), ("1n", "inn", "sum_p", r1),
             ("Qp", "band_p", "sum_n", q * r), ("Qn", "band_n", "sum_p", q * r),
             ("2p", "band_p", "int_n", r), ("2n", "band_n", "int_p", r),
             ("3p", low[0], "sum_p", r), ("3n", low[1], "sum_n", r)]
    out = []
    for tag, frm, to, rnom in table:
        out.append((tag, None, frm, to, rnom / MAIN))
        for bit, g, units in BRANCHES:
            out.append((tag, bit, frm, f"r{tag.lower()}{bit}", rnom / g - UNIT_RON_TT / units))
    return out


def resistor(lines, name, frm, to, ohms, note):
    count, length = segments(ohms)
    nodes = [frm] + [f"{name[1:].lower()}_{k}" for k in range(1, count)] + [to]
    for k in range(count):
        lines.append(f"{name}_{k + 1} {nodes[k]} {nodes[k + 1]} vss sky130_fd_pr__res_high_po w={W} l={fmt(length)}"
                     + (f" $ {note}, {count} x {length:.2f} um for {ohms:.0f} ohm" if k == 0 else ""))


def trimmed(lines, n, tag):
    """One trimmed resistor: its main leg, then each branch with its switch."""
    ends = {bit: (frm, to) for leg_tag, bit, frm, to, _ in legs(n) if leg_tag == tag}
    ground = ends[None][1]
    for leg_tag, bit, frm, to, ohms in legs(n):
        if leg_tag != tag:
            continue
        if bit is None:
            resistor(lines, f"XR{tag}", frm, to, ohms, "main leg")
            continue
        units = dict((b, u) for b, _, u in BRANCHES)[bit]
        plural = "s" if units > 1 else ""
        resistor(lines, f"XR{tag}{bit}", frm, to, ohms, f"bit {bit} branch")
        lines.append(mos(f"XMs{tag}{bit}n", to, f"en{bit}", ground, "vcm", "nfet", units * SWITCH_N, 0.15)
                     + f" $ {units} unit{plural}, at most 5.1% of a branch at ss -40 C")
        lines.append(mos(f"XMs{tag}{bit}p", to, f"trim{bit}", ground, "vdd", "pfet", units * SWITCH_P, 0.15)
                     + f" $ {units} unit{plural}")


def opamp_cell(n):
    return "rosbiq_opamp" if n == 3 else "rosbiq_opamp_wired"


def capacitor(lines, name, top, bottom, note):
    for u in range(1, UNITS_PER_C + 1):
        lines.append(f"{name}_{u} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={UNIT_SIDE} l={UNIT_SIDE}"
                     + (f" $ {note}" if u == 1 else ""))


def section(n):
    f0, q = SECTIONS[n]
    r = SCALE / (2 * math.pi * f0 * C)
    lowp, lown = ("low_p", "low_n") if n == 3 else ("outp", "outn")
    role = {1: "first", 2: "second", 3: "third"}[n]
    L = [f"* rosbiq_biquad{n}: {role} Tow-Thomas section, f0 {f0/1e6:.3f} MHz and Q {q:.4g} in the 5 MHz range",
         "* Written by spice/sections.py from its value table. Edit the table and run it again.",
         "",
         f".subckt rosbiq_biquad{n} inp inn outp outn vcm range trim2 trim1 trim0 ibias1 ibias2 vdd vss",
         "",
         "* integrators",
         f"XOA1 sum_p sum_n band_p band_n vcm ibias1 vdd vss {opamp_cell(n)}",
         f"XOA2 int_p int_n {lowp} {lown} vcm ibias2 vdd vss {opamp_cell(n)}",
         "",
         "* trim and range inverters",
         "* A branch conducts while its bit is low, so its nfet takes en and its pfet the bit itself."]
    for bit in (2, 1, 0):
        L.append(mos(f"XMen{bit}n", f"en{bit}", f"trim{bit}", "vss", "vss", "nfet", 0.42, 0.15) + " $ minimum, static load")
        L.append(mos(f"XMen{bit}p", f"en{bit}", f"trim{bit}", "vdd", "vdd", "pfet", 1.0, 0.15) + " $ minimum, static load")
    L.append(mos("XMrangen", "range_b", "range", "vss", "vss", "nfet", 0.42, 0.15) + " $ minimum, static load")
    L.append(mos("XMrangep", "range_b", "range", "vdd", "vdd", "pfet", 1.0, 0.15) + " $ minimum, static load")
    gl = ", ".join(f"{g}" for _, g, _ in BRANCHES)
    L += ["",
          f"* Each trimmed resistor is a main leg of {MAIN} of the nominal conductance and",
          f"* branches of {gl} switched by trim2, trim1 and trim0 through",
          f"* transmission gates of 4, 2 and 1 units ({SWITCH_N:g} um nfet, {SWITCH_P:g} um pfet each). Each",
          "* branch is shortened by its switch's tt on-resistance.",
          f"* Segments are at most {SEGMENT_MAX:g} um, as the array draws them, and each one's",
          f"* {HEAD:.0f} ohm head is counted, since LVS compares only the summed length.",
          ""]
    r1 = r - DAC if n == 1 else r
    headings = [("1", f"* R1, {r1:.0f} ohm nominal, "
                 + ("with the 1 kohm source it makes R" if n == 1 else "equal to R for unity gain")),
                ("Q", f"* RQ, {q * r:.0f} ohm nominal, sets Q"),
                ("2", f"* R2, {r:.0f} ohm nominal, sets f0 with C"),
                ("3", f"* R3, {r:.0f} ohm nominal, crossed so that the loop inverts without a third op-amp")]
    for kind, heading in headings:
        L += [heading]
        for side in "pn":
            trimmed(L, n, kind + side)
        L += [""]
    L += [f"* integrating capacitors, {UNITS_PER_C} MIM units of {UNIT_C * 1e12:g} pF each"]
    capacitor(L, "XC1p", "band_p", "sum_n", "C1, 12 pF for the 5 MHz range")
    capacitor(L, "XC1n", "band_n", "sum_p", "C1")
    capacitor(L, "XC2p", lowp, "int_n", "C2")
    capacitor(L, "XC2n", lown, "int_p", "C2")
    L += ["", "* range capacitors, switched at the virtual-ground end"]
    for tag, top, vg in (("1p", "band_p", "sum_n"), ("1n", "band_n", "sum_p"),
                         ("2p", lowp, "int_n"), ("2n", lown, "int_p")):
        capacitor(L, f"XCR{tag}", top, f"cr{tag}", "12 pF, doubles C")
        L.append(mos(f"XMsr{tag}n", f"cr{tag}", "range", vg, "vcm", "nfet", RANGE_UNITS * SWITCH_N, 0.15)
                 + f" $ {RANGE_UNITS} units, under 100 ohm at ss, 1.62 V, -40 C")
        L.append(mos(f"XMsr{tag}p", f"cr{tag}", "range_b", vg, "vdd", "pfet", RANGE_UNITS * SWITCH_P, 0.15)
                 + f" $ {RANGE_UNITS} units")
    cl = LEAD[n]
    sl = mim_side(cl * 1e-12)
    L += ["", "* phase lead across R3",
          f"XCLp {lowp} sum_p sky130_fd_pr__cap_mim_m3_1 w={sl} l={sl} $ {cl:g} pF, AC fit of Q at tt",
          f"XCLn {lown} sum_n sky130_fd_pr__cap_mim_m3_1 w={sl} l={sl} $ {cl:g} pF"]
    if n == 3:
        L += ["", "* output isolation, keeps the 2 pF load out of OA2's loop",
              "XRop low_p outp vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 ohm, wide since the head alone is 221 ohm at 1.41 um",
              "XRon low_n outn vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 ohm"]
    else:
        L += ["", "* wire loads"]
        L += [f"Cwire_{net} {net.replace('low_', 'out')} vss {c}f" for net, c in SECTION_WIRES]
    L += ["", f".ends rosbiq_biquad{n}"]
    return "\n".join(L) + "\n"


def wired(text, cell, wires):
    """Copy of a drawn cell with estimated wire loads, for the sections that are not drawn."""
    body = re.sub(rf"(?m)^(\.subckt|\.ends) {cell}\b", rf"\1 {cell}_wired", text)
    head = f"* {cell}_wired: {cell} with estimated wire loads, written by spice/sections.py\n"
    loads = "* wire loads\n" + "".join(f"Cwire_{net} {net} vss {c}f\n" for net, c in wires)
    return head + body.replace(f".ends {cell}_wired", loads + f"\n.ends {cell}_wired")


def main(out):
    for n in (1, 2, 3):
        with open(os.path.join(out, f"rosbiq_biquad{n}.spice"), "w") as fh:
            fh.write(section(n))
    with open(os.path.join(HERE, "rosbiq_opamp.spice")) as fh:
        text = fh.read()
    with open(os.path.join(out, "rosbiq_opamp_wired.spice"), "w") as fh:
        fh.write(wired(text, "rosbiq_opamp", OPAMP_WIRES))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
