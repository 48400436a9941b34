#!/usr/bin/env python3
"""Writes the operating-point nodesets of the filter benches and of the section bench."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

# Every level here sits a fixed Vgs or Vds above vss or under vcm, so one
# value holds at every supply. Nets that hang a pfet Vgs under vdd (cmp,
# cmload, scm, pload) move by 0.36 V over the supply range, and a nodeset
# that far off made Newton fail where none had.
OPAMP_LEVELS = {
    "st1p": 0.81,
    "st1n": 0.81,
    "tail": 0.16,
    "cmf": 0.16,
    "cmtail": 0.21,
    "cmy": 0.17,
    "cmx": 1.17,
}
BIAS_LEVELS = {"vcasc": 0.88}
VCM = 0.85

# op-amp instances and output nets inside each section
STAGES = ("xoa1", "xoa2")
FILTER_OUTPUTS = {
    1: ("xdut.xs1.band", "xdut.s1"),
    2: ("xdut.xs2.band", "xdut.s2"),
    3: ("xdut.xs3.band", "xdut.xs3.low"),
}
# a section bench's own section and the one that loads it
SECTION_PATHS = ("xdut", "xload")

HEADER = """\
* Written by benches/nodeset.py, do not edit.
* Operating-point starting levels of each op-amp's high-impedance nets and
* of the bias cascode gate, under the schematic's names and the
* extraction's. A name that is not in the netlist is only warned about.
"""


def opamp_lines(section_path):
    """One line per op-amp and name form: section_path.xoa1.cmx and section_path.xoa1_cmx."""
    lines = []
    for stage in STAGES:
        for joint in (".", "_"):
            entries = [f"v({section_path}.{stage}{joint}{net})={level}" for net, level in OPAMP_LEVELS.items()]
            lines.append(".nodeset " + " ".join(entries))
    return lines


def output_lines(outputs):
    entries = [f"v({net}_{side})={VCM}" for net in outputs for side in ("p", "n")]
    return [".nodeset " + " ".join(entries)]


def bias_lines(bias_path):
    return [".nodeset " + " ".join(f"v({bias_path}.{net})={level}" for net, level in BIAS_LEVELS.items())]


def filter_nodesets():
    lines = []
    for section, outputs in FILTER_OUTPUTS.items():
        lines += output_lines(outputs)
        lines += opamp_lines(f"xdut.xs{section}")
    return HEADER + "* The op-amp outputs start at vcm.\n" + "\n".join(lines + bias_lines("xdut.xbias")) + "\n"


def section_nodesets():
    """The section benches set their own outputs, which differ from deck to deck."""
    lines = [line for path in SECTION_PATHS for line in opamp_lines(path)] + bias_lines("xbias")
    return HEADER + "\n".join(lines) + "\n"


def main(out):
    for name, text in (("nodeset.inc", filter_nodesets()), ("nodeset_section.inc", section_nodesets())):
        with open(os.path.join(out, name), "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
