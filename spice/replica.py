#!/usr/bin/env python3
"""Netlister for rosbiq_tune_replica, from the sections' trim structure."""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import sections as s  # noqa: E402

# S2's R, at k times its resistance in series segments and with switches of 1/k
# the width, so that each switch keeps its share of its branch. C is two
# section capacitors, which makes the time constant 2k = 32 times S2's RC.
K = 16
F0 = s.SECTIONS[2][0]
R = s.SCALE / (2 * math.pi * F0 * s.C)
UNITS = 8
SWITCH_N = s.SWITCH_N / K
SWITCH_P_W = 0.42
SWITCH_P_L = round(0.15 * SWITCH_P_W * K / s.SWITCH_P, 2)

# The divider is two strings side by side, one for the step and one for the
# threshold, since the hold switch shorts the step's taps. Each tap is given as
# its unloaded offset from the middle, as a fraction of vdd.
STEP_OHMS = 12000.0
STEP_TAP = 0.12226
THRESHOLD_OHMS = 20000.0
THRESHOLD_TAP = 0.2633


def divider(ohms, tap):
    """The outer and the middle resistor of a symmetric string."""
    return (0.5 - tap) * ohms, 2 * tap * ohms


def thevenin():
    """Differential source resistance of one step tap, half the circuit."""
    outer, across = divider(STEP_OHMS, STEP_TAP)
    return 1 / (2 / across + 1 / outer)


def legs():
    """Main leg and branches in ohms, with the divider's source resistance taken
    out, so that the total steps by exactly STEP from code to code."""
    ron = K * s.UNIT_RON_TT
    total = [K * R / (s.MAIN * s.STEP ** (7 - c)) for c in range(8)]
    conductance = [1 / (t - thevenin()) for t in total]
    main = 1 / conductance[7]
    branches = [1 / (conductance[k] - conductance[k + 1]) - ron for k in range(7)]
    return main, branches


def chain(lines, name, frm, to, ohms, count, device, width, head, per_um, note):
    """count equal series segments for ohms, heads counted."""
    length = round((ohms / count - head) / per_um, 2)
    nodes = [frm] + [f"{name[2:].lower()}_{k}" for k in range(1, count)] + [to]
    for k in range(count):
        lines.append(f"{name}_{k + 1} {nodes[k]} {nodes[k + 1]} vss {device}{width} l={s.fmt(length)}"
                     + (f" $ {note}, {count} x {length:.2f} um for {ohms:.0f} ohm" if k == 0 else ""))


def main_chain(lines, name, frm, to, ohms, count, note):
    chain(lines, name, frm, to, ohms, count, "sky130_fd_pr__res_high_po", f" w={s.W}",
          s.HEAD, s.PER_UM, note)


def trimmed(lines, side, tap, vg):
    main, branches = legs()
    section_main = s.segments(R / s.MAIN)[0]
    main_chain(lines, f"XR{side}", tap, vg, main, K * section_main, "main leg")
    for k, ohms in enumerate(branches):
        count = K * s.segments(R / s.BRANCHES[k] - s.UNIT_RON_TT, main=False)[0]
        chain(lines, f"XR{side}{k}", tap, f"r{side}{k}", ohms, count, s.BRANCH_MODEL, "",
              s.BRANCH_HEAD, s.BRANCH_PER_UM, f"branch {k}")
        lines.append(s.mos(f"XMs{side}{k}n", f"r{side}{k}", f"en{k}", vg, "well", "nfet", SWITCH_N, 0.15)
                     + f" $ 1/{K} of the sections' switch")
        lines.append(s.mos(f"XMs{side}{k}p", f"r{side}{k}", f"en{k}_b", vg, "vdd", "pfet",
                           SWITCH_P_W, SWITCH_P_L) + f" $ narrowest pfet, lengthened to 1/{K} of W/L")


def inverter(lines, name, inp, out):
    lines.append(s.mos(f"XM{name}n", out, inp, "vss", "vss", "nfet", 0.42, 0.15))
    lines.append(s.mos(f"XM{name}p", out, inp, "vdd", "vdd", "pfet", 1, 0.15))


def netlist():
    main, branches = legs()
    outer, across = divider(STEP_OHMS, STEP_TAP)
    th_outer, th_across = divider(THRESHOLD_OHMS, THRESHOLD_TAP)
    total = K * R / (s.MAIN * s.STEP ** 4)
    tau = total * UNITS * s.UNIT_C
    L = [f"* rosbiq_tune_replica: the tuning loop's integrator, {2 * K} times S2's RC",
         "* Written by spice/replica.py from the sections' value table. Edit it and run it again.",
         "",
         ".subckt rosbiq_tune_replica outp outn thp thn vcm ibias run int_reset int_step"
         + " trial2 trial1 trial0 vdd vss",
         "",
         "* complements",
         ]
    inverter(L, "inv_run", "run", "run_b")
    inverter(L, "inv_reset", "int_reset", "reset_b")
    inverter(L, "inv_step", "int_step", "step_b")
    L += ["",
          "* switch well",
          "* The switch nfets' p-well follows vcm while running, as in the sections, and drops",
          "* to vss when idle, because the idle nodes sit at vss and would forward-bias it.",
          s.mos("XMwelln", "well", "run", "vcm", "vss", "nfet", 2, 0.15),
          s.mos("XMwellp", "well", "run_b", "vcm", "vdd", "pfet", 2, 0.15),
          s.mos("XMwelloff", "well", "run_b", "vss", "vss", "nfet", 1, 0.15),
          "",
          "* integrator",
          "XOA sum_p sum_n outp outn vcm ibias_oa vdd vss rosbiq_opamp",
          s.mos("XMbias_on", "ibias", "run", "ibias_oa", "vss", "nfet", 2, 0.5) + " $ long, for little leakage when off",
          s.mos("XMbias_off", "ibias_oa", "run", "vdd", "vdd", "pfet", 1, 0.15) + " $ holds the op-amp off",
          "",
          "* thermometer decoder, range low",
          "XDEC trial2 trial1 trial0 vss " + " ".join(f"en{k}" for k in range(7)) + " "
          + " ".join(f"en{k}_b" for k in range(7)) + " range_b vdd vss rosbiq_decoder",
          "",
          f"* The input resistors are S2's R at {K} times its resistance, each segment",
          f"* chain repeated {K} times, and {UNITS} MIM units of {s.UNIT_C * 1e12:g} pF integrate. The legs are",
          f"* shortened by the divider's source resistance ({thevenin():.0f} ohm), so that the levels",
          f"* keep the sections' {100 * (s.STEP - 1):.2f}% steps. Code 3 gives {total / 1e3:.2f} kohm and RC = {tau * 1e9:.0f} ns.",
          "* step_p high drives sum_p and outn falls.",
          ]
    trimmed(L, "p", "step_p", "sum_p")
    trimmed(L, "n", "step_n", "sum_n")
    L += ["", "* integrating capacitors"]
    for side, top_plate, vg in (("p", "outn", "sum_p"), ("n", "outp", "sum_n")):
        for u in range(1, UNITS + 1):
            L.append(f"XC{side}_{u} {top_plate} {vg} sky130_fd_pr__cap_mim_m3_1 w={s.UNIT_SIDE} l={s.UNIT_SIDE}"
                     + (f" $ {UNITS * s.UNIT_C * 1e12:g} pF, the sections' unit" if u == 1 else ""))
    L += ["", "* reset switches across the capacitors, two sections' units each, to clear 24 pF in the 8 reset periods"]
    for side, top_plate, vg in (("p", "outn", "sum_p"), ("n", "outp", "sum_n")):
        L.append(s.mos(f"XMreset{side}n", top_plate, "int_reset", vg, "well", "nfet", 40, 0.15))
        L.append(s.mos(f"XMreset{side}p", top_plate, "reset_b", vg, "vdd", "pfet", 10, 0.15))
    L += ["",
          "* step and threshold divider",
          "* Vs and the threshold are both fractions of vdd from res_high_po strings, so the",
          "* decision rests on RC against the clock alone. The hold switch shorts the step",
          "* taps, so both resistor inputs sit at one level. It is wide because what is left",
          "* across it integrates for the hold periods on either side of every step. The",
          "* loads of both strings return to vcm, not to the strings, so the strings' supply",
          "* switch does move the ratio. At 40/0.15 um it leaked 1.6 uA at ff_hot while idle,",
          "* and at 40/0.5 um the trip at ff_hot moved by 0.07 of a step, so it is wide and long.",
          s.mos("XMdiv_on", "div_top", "run_b", "vdd", "vdd", "pfet", 200, 0.5) + " $ wide for a small drop",
          ]
    for name, frm, to, ohms, note in (
            ("XRstep_top", "div_top", "step_p", outer, "step string"),
            ("XRstep_mid", "step_p", "step_n", across, "2 Vs"),
            ("XRstep_bottom", "step_n", "vss", outer, "step string"),
            ("XRth_top", "div_top", "thp", th_outer, "threshold string"),
            ("XRth_mid", "thp", "thn", th_across, "threshold"),
            ("XRth_bottom", "thn", "vss", th_outer, "threshold string")):
        main_chain(L, name, frm, to, ohms, max(1, math.ceil(ohms / 15000)), note)
    L += [s.mos("XMholdn", "step_p", "step_b", "step_n", "well", "nfet", 100, 0.15) + " $ five of the sections' switch units",
          s.mos("XMholdp", "step_p", "int_step", "step_n", "vdd", "pfet", 50, 0.15),
          "",
          "* idle levels, every node to vss while run is low",
          s.mos("XMidle_outp", "outp", "run_b", "vss", "vss", "nfet", 1, 0.15),
          s.mos("XMidle_outn", "outn", "run_b", "vss", "vss", "nfet", 1, 0.15),
          s.mos("XMidle_stepp", "step_p", "run_b", "vss", "vss", "nfet", 1, 0.15),
          s.mos("XMidle_stepn", "step_n", "run_b", "vss", "vss", "nfet", 1, 0.15),
          "",
          "* wiring",
          "Cwire_outp outp vss 40f",
          "Cwire_outn outn vss 40f",
          "Cwire_sum_p sum_p vss 30f",
          "Cwire_sum_n sum_n vss 30f",
          "",
          ".ends rosbiq_tune_replica"]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else HERE
    with open(os.path.join(out, "rosbiq_tune_replica.spice"), "w") as fh:
        fh.write(netlist())
