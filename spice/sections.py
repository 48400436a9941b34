#!/usr/bin/env python3
"""Netlister for rosbiq_biquad1..3: writes each section from the value table below."""
import math
import os
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))

# phase-lead capacitors in pF, from an AC fit of each section at tt, code 4
LEAD = {"1": 1.10, "2": 0.75, "3": 0.44}

C = 12e-12
SECTIONS = {1: (3.724e6, 0.5332), 2: (4.362e6, 0.8534), 3: (4.920e6, 2.6290)}
DAC = 1000.0
W = 1.41
BODY = 325.0 / (W - 0.001) * (1 - 0.514e-3 * 3 + 1.22e-6 * 9)   # ohm per um at tt, 27 C
HEAD = 345.8312 / (W - 0.001 + 0.1558)
UNIT_RON_TT = 161.0                 # measured unit at 0.85 V, tt
BRANCHES = [(2, 0.288, 4), (1, 0.137, 2), (0, 0.066, 1)]
MAIN = 0.765
RANGE_UNITS = 16


def res_len(r):
    return (r - HEAD) / BODY - 0.247


def mim_side(c):
    return math.sqrt(c / 2e-15) - 0.15


def fmt(x):
    return f"{x:.2f}".rstrip("0").rstrip(".")


def mos(name, d, g, s, b, kind, w, l):
    ad = w * 0.29
    pd = 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={fmt(w)} l={l} "
            f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")


def trimmed(lines, rnom, frm, to, tag):
    lines.append(f"XR{tag} {frm} {to} vss sky130_fd_pr__res_high_po w={W} l={fmt(res_len(rnom / MAIN))}"
                 f" $ main leg, {rnom / MAIN:.0f} ohm")
    for bit, g, units in BRANCHES:
        node = f"r{tag.lower()}{bit}"
        r = rnom / g - UNIT_RON_TT / units
        lines.append(f"XR{tag}{bit} {frm} {node} vss sky130_fd_pr__res_high_po w={W} l={fmt(res_len(r))}"
                     f" $ {g} branch, {r:.0f} ohm")
        for u in range(1, units + 1):
            lines.append(f"XS{tag}{bit}_{u} {node} {to} en{bit} vcm vdd vss rosbiq_switch")


def section(n):
    f0, q = SECTIONS[n]
    r = 1 / (2 * math.pi * f0 * C)
    r1 = r - DAC if n == 1 else r
    rq = q * r
    lowp, lown = ("low_p", "low_n") if n == 3 else ("outp", "outn")
    L = []
    role = {1: "first", 2: "second", 3: "third"}[n]
    L.append(f"* rosbiq_biquad{n}: {role} Tow-Thomas section, f0 {f0/1e6:.3f} MHz and Q {q:.4g} in the 5 MHz range")
    L.append("* Written by spice/sections.py from its value table. Edit the table and run it again.")
    L.append("")
    L.append(f".subckt rosbiq_biquad{n} inp inn outp outn vcm range trim2 trim1 trim0 ibias1 ibias2 vdd vss")
    L.append("")
    L.append("* integrators")
    L.append("XOA1 sum_p sum_n band_p band_n vcm ibias1 vdd vss rosbiq_opamp")
    L.append(f"XOA2 int_p int_n {lowp} {lown} vcm ibias2 vdd vss rosbiq_opamp")
    L.append("")
    L.append("* trim bit inverters")
    L.append("* A branch conducts while its bit is low, and rosbiq_switch conducts on a high gate.")
    for bit in (2, 1, 0):
        L.append(mos(f"XMen{bit}n", f"en{bit}", f"trim{bit}", "vss", "vss", "nfet", 0.42, 0.15)
                 + " $ minimum, static load")
        L.append(mos(f"XMen{bit}p", f"en{bit}", f"trim{bit}", "vdd", "vdd", "pfet", 1.0, 0.15)
                 + " $ minimum, static load")
    L.append("")
    gl = ", ".join(f"{g}" for _, g, _ in BRANCHES)
    L.append(f"* Each trimmed resistor is a main leg of {MAIN} of the nominal conductance and")
    L.append(f"* branches of {gl} switched by trim2, trim1 and trim0. The branch")
    L.append("* switches are 4, 2 and 1 units, each under 5% of its branch at ss, 1.62 V,")
    L.append("* -40 C, and the branches are shortened by the switches' tt on-resistance.")
    L.append("* Resistors are 1.41 um wide, where the head adds 221 ohm to the body.")
    L.append("")
    if n == 1:
        L.append(f"* R1, {r1:.0f} ohm nominal, with the 1 kohm source it makes R")
    else:
        L.append(f"* R1, {r1:.0f} ohm nominal, equal to R for unity gain")
    trimmed(L, r1, "inp", "sum_n", "1p")
    trimmed(L, r1, "inn", "sum_p", "1n")
    L.append("")
    L.append(f"* RQ, {rq:.0f} ohm nominal, sets Q")
    trimmed(L, rq, "band_p", "sum_n", "Qp")
    trimmed(L, rq, "band_n", "sum_p", "Qn")
    L.append("")
    L.append(f"* R2, {r:.0f} ohm nominal, sets f0 with C")
    trimmed(L, r, "band_p", "int_n", "2p")
    trimmed(L, r, "band_n", "int_p", "2n")
    L.append("")
    L.append(f"* R3, {r:.0f} ohm nominal, crossed so that the loop inverts without a third op-amp")
    trimmed(L, r, lowp, "sum_p", "3p")
    trimmed(L, r, lown, "sum_n", "3n")
    L.append("")
    s12 = fmt(mim_side(C))
    L.append("* integrating capacitors")
    L.append(f"XC1p band_p sum_n sky130_fd_pr__cap_mim_m3_1 w={s12} l={s12} $ 12 pF, 5 MHz range")
    L.append(f"XC1n band_n sum_p sky130_fd_pr__cap_mim_m3_1 w={s12} l={s12} $ 12 pF")
    L.append(f"XC2p {lowp} int_n sky130_fd_pr__cap_mim_m3_1 w={s12} l={s12} $ 12 pF")
    L.append(f"XC2n {lown} int_p sky130_fd_pr__cap_mim_m3_1 w={s12} l={s12} $ 12 pF")
    L.append("")
    L.append("* range capacitors, switched at the virtual-ground end")
    L.append(f"* {RANGE_UNITS} units keep each range switch under 100 ohm at ss, 1.62 V, -40 C.")
    for tag, top, vg in (("1p", "band_p", "sum_n"), ("1n", "band_n", "sum_p"),
                         ("2p", lowp, "int_n"), ("2n", lown, "int_p")):
        node = f"cr{tag}"
        L.append(f"XCR{tag} {top} {node} sky130_fd_pr__cap_mim_m3_1 w={s12} l={s12} $ 12 pF, doubles C")
        for u in range(1, RANGE_UNITS + 1):
            L.append(f"XSR{tag}_{u} {node} {vg} range vcm vdd vss rosbiq_switch")
    L.append("")
    cl = LEAD[str(n)]
    sl = fmt(mim_side(cl * 1e-12))
    L.append("* phase lead across R3")
    L.append(f"XCLp {lowp} sum_p sky130_fd_pr__cap_mim_m3_1 w={sl} l={sl} $ {cl:g} pF, AC fit of Q at tt")
    L.append(f"XCLn {lown} sum_n sky130_fd_pr__cap_mim_m3_1 w={sl} l={sl} $ {cl:g} pF")
    if n == 3:
        L.append("")
        L.append("* output isolation, keeps the 2 pF load out of OA2's loop")
        L.append("XRop low_p outp vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 ohm, wide since the head alone is 221 ohm at 1.41 um")
        L.append("XRon low_n outn vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 ohm")
    L.append("")
    L.append("* wire loads")
    for net, c in (("sum_p", 40), ("sum_n", 40), ("int_p", 30), ("int_n", 30),
                   ("band_p", 20), ("band_n", 20), (lowp, 20), (lown, 20),
                   ("en2", 60), ("en1", 40), ("en0", 30), ("range", 80)):
        L.append(f"Cwire_{net} {net} vss {c}f")
    L.append("")
    L.append(f".ends rosbiq_biquad{n}")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    for n in (1, 2, 3):
        with open(os.path.join(OUT, f"rosbiq_biquad{n}.spice"), "w") as fh:
            fh.write(section(n))
