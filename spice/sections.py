#!/usr/bin/env python3
"""Netlister for rosbiq_biquad1..3."""
import math
import os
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
SEGMENT_MAX = 75.0

# Branch strips are 0.69 um wide, which halves their length. A branch carries at most 7% of
# the conductance (all seven 38%, at code 0), so the extra CD spread and mismatch of a narrow
# strip hardly move a level. They are written with the kit's fixed-width model, which is what
# the extraction of the drawn section names, and measured with it at tt and 27 C.
BRANCH_W = 0.69
BRANCH_MODEL = "sky130_fd_pr__res_high_po_0p69"
BRANCH_HEAD = 391.8
BRANCH_PER_UM = 491.6

# MIM units as the layout draws them, area and perimeter at tt
MIM_AREA = 2.00e-15
MIM_PERIMETER = 0.19e-15
MIM_SHRINK = 0.025
UNIT_C = 3e-12

# Trim: a main leg and seven switched branches, as conductance over the passive value.
# Code c switches off branches 0 to c - 1, and the levels run in even steps of ratio from
# 0.790 (code 0) to 1.266 (code 7) of the passive resistance. The op-amps pull each cutoff
# about 3% low, so the range reaches further down than up, which centres ss and ff on it.
MAIN = 0.7896
TOP = 1.2664
STEP = (TOP / MAIN) ** (1 / 7)
BRANCHES = [MAIN * STEP ** (6 - k) * (STEP - 1) for k in range(7)]
# The drawn wiring pulls the cutoff a further 1% low, so every resistor sits
# 1% under the passive value.
SCALE = 0.99
# Switch unit: the nfet sits in a deep n-well tub whose p-well is vcm, since
# with its body at vss it is 18 times weaker at ss, 1.62 V, -40 C. The pfet
# conducts only when fast and hot, so it stays small. One unit takes at most
# 5.1% of the largest branch (branch 0 of S1's RQ, 23 kohm) at ss, 1.62 V, -40 C.
SWITCH_N = 20.0
SWITCH_P = 5.0
UNIT_RON_TT = 117.0
UNIT_RON_SS_COLD = 1171.0
RANGE_UNITS = 12

# The range capacitors are 1.8% larger than C, so that the 2.5 MHz range, which the op-amps
# pull less far down, sits on the 5 MHz range's error at one code. Their units are drawn
# wider at the same height.
RANGE_RATIO = 1.018

def fmt(x):
    return f"{x:.2f}".rstrip("0").rstrip(".")


def segments(r, main=True):
    """Equal series segments for R ohms, heads counted, in a main (1.41 um) or branch strip."""
    head, per_um = (HEAD, PER_UM) if main else (BRANCH_HEAD, BRANCH_PER_UM)
    count = max(1, math.ceil((r - head) / per_um / SEGMENT_MAX))
    while r / count - head < 2 * per_um and count > 1:
        count -= 1
    return count, round((r / count - head) / per_um, 2)


def mim_side(c):
    """Side of a square MIM of c farads at tt, perimeter counted."""
    a, b = MIM_AREA, 4 * MIM_PERIMETER
    return round((-b + math.sqrt(b * b + 4 * a * c)) / (2 * a) + MIM_SHRINK, 2)


def mim_width(c, height):
    """Width of a MIM of c farads and the given height at tt, perimeter counted."""
    h = height - MIM_SHRINK
    return round((c - 2 * MIM_PERIMETER * h) / (MIM_AREA * h + 2 * MIM_PERIMETER) + MIM_SHRINK, 2)


UNIT_SIDE = mim_side(UNIT_C)
UNITS_PER_C = round(C / UNIT_C)
RANGE_UNIT_WIDTH = mim_width(RANGE_RATIO * UNIT_C, UNIT_SIDE)


def mos(name, d, g, s, b, kind, w, l):
    ad = w * 0.29
    pd = 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={fmt(w)} l={l} "
            f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")


def legs(n):
    """Every trimmed leg of section n: (tag, branch or None, from, to, ohms)."""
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
        for k, g in enumerate(BRANCHES):
            out.append((tag, k, frm, f"r{tag.lower()}{k}", rnom / g - UNIT_RON_TT))
    return out


def resistor(lines, name, frm, to, ohms, note, main=True):
    count, length = segments(ohms, main)
    device = f"sky130_fd_pr__res_high_po w={W}" if main else BRANCH_MODEL
    nodes = [frm] + [f"{name[1:].lower()}_{k}" for k in range(1, count)] + [to]
    for k in range(count):
        lines.append(f"{name}_{k + 1} {nodes[k]} {nodes[k + 1]} vss {device} l={fmt(length)}"
                     + (f" $ {note}, {count} x {length:.2f} um for {ohms:.0f} ohm" if k == 0 else ""))


def trimmed(lines, n, tag):
    """One trimmed resistor: its main leg, then each branch with its switch."""
    mine = [leg for leg in legs(n) if leg[0] == tag]
    ground = mine[0][3]
    for _, k, frm, to, ohms in mine:
        if k is None:
            resistor(lines, f"XR{tag}", frm, to, ohms, "main leg")
            continue
        ron = UNIT_RON_SS_COLD / (ohms + UNIT_RON_TT)
        resistor(lines, f"XR{tag}{k}", frm, to, ohms, f"branch {k}", main=False)
        lines.append(mos(f"XMs{tag}{k}n", to, f"en{k}", ground, "vcm", "nfet", SWITCH_N, 0.15)
                     + f" $ {100 * ron:.1f}% of the branch at ss, 1.62 V, -40 C")
        lines.append(mos(f"XMs{tag}{k}p", to, f"en{k}_b", ground, "vdd", "pfet", SWITCH_P, 0.15))


def capacitor(lines, name, top, bottom, note, width=UNIT_SIDE):
    for u in range(1, UNITS_PER_C + 1):
        lines.append(f"{name}_{u} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={width} l={UNIT_SIDE}"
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
         f"XOA1 sum_p sum_n band_p band_n vcm ibias1 vdd vss rosbiq_opamp",
         f"XOA2 int_p int_n {lowp} {lown} vcm ibias2 vdd vss rosbiq_opamp",
         "",
         "* thermometer decoder and range inverter",
         "XDEC trim2 trim1 trim0 range " + " ".join(f"en{k}" for k in range(7)) + " "
         + " ".join(f"en{k}_b" for k in range(7)) + " range_b vdd vss rosbiq_decoder",
         ""]
    gl = ", ".join(f"{g:.4f}" for g in BRANCHES)
    L += [f"* Each trimmed resistor is a main leg of {MAIN} of the nominal conductance and",
          f"* branches 0 to 6 of {gl}, each switched by one",
          f"* transmission gate ({SWITCH_N:g} um nfet on en, {SWITCH_P:g} um pfet on en_b). Code c turns",
          f"* branches 0 to c - 1 off, so the levels step by {100 * (STEP - 1):.2f}% of resistance. Each branch is",
          "* shortened by its switch's tt on-resistance.",
          f"* Segments are at most {SEGMENT_MAX:g} um, as the array draws them, and each one's",
          f"* head ({HEAD:.0f} ohm at {W} um, {BRANCH_HEAD:.0f} ohm at {BRANCH_W} um) is counted, since LVS",
          "* compares only the summed length.",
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
    L += ["", f"* range capacitors, {RANGE_RATIO:g} C in units {RANGE_UNIT_WIDTH} um wide, switched at the virtual-ground end"]
    for tag, top, vg in (("1p", "band_p", "sum_n"), ("1n", "band_n", "sum_p"),
                         ("2p", lowp, "int_n"), ("2n", lown, "int_p")):
        capacitor(L, f"XCR{tag}", top, f"cr{tag}", f"{RANGE_RATIO * C * 1e12:.2f} pF, about doubles C", RANGE_UNIT_WIDTH)
        L.append(mos(f"XMsr{tag}n", f"cr{tag}", "range", vg, "vcm", "nfet", RANGE_UNITS * SWITCH_N, 0.15)
                 + f" $ {RANGE_UNITS} units, {UNIT_RON_SS_COLD / RANGE_UNITS:.0f} ohm at ss, 1.62 V, -40 C")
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
    L += ["", f".ends rosbiq_biquad{n}"]
    return "\n".join(L) + "\n"


def main(out):
    for n in (1, 2, 3):
        with open(os.path.join(out, f"rosbiq_biquad{n}.spice"), "w") as fh:
            fh.write(section(n))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
