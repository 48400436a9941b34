#!/usr/bin/env python3
"""Wiring capacitance of every net of an extracted section, and how far each p and n pair differ."""
import re
import sys
from pathlib import Path

PAIRS = [("sum_p", "sum_n"), ("int_p", "int_n"), ("band_p", "band_n"), ("low_p", "low_n"),
         ("outp", "outn"), ("inp", "inn"), ("cr1p", "cr1n"), ("cr2p", "cr2n")]
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)f?", word.lower())
    if not match:
        raise ValueError(f"not a capacitance: {word}")
    return float(match.group(1)) * UNITS[match.group(2)]


def net_wiring(text):
    """fF of wiring on each net: every extracted capacitor counts fully on both of its nets."""
    totals = {}
    found = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        value = farads(words[3]) * 1e15
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
        found += 1
    if not found:
        raise ValueError("no capacitors in the netlist")
    return totals


def pair_spreads(totals):
    """(p, n, fF of p, fF of n, difference in % of the larger) for each pair present."""
    rows = []
    for p, n in PAIRS:
        if p in totals and n in totals:
            rows.append((p, n, totals[p], totals[n], 100 * (totals[p] - totals[n]) / max(totals[p], totals[n])))
    return rows


def main(paths):
    for path in paths:
        totals = net_wiring(Path(path).read_text())
        print(f"{path}: {sum(totals.values()) / 2:.0f} fF of wiring")
        for p, n, cp, cn, spread in pair_spreads(totals):
            print(f"  {p:7s} {cp:7.1f} fF  {n:7s} {cn:7.1f} fF  {spread:+6.2f}%")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: wiring.py EXTRACTED.spice ...")
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        sys.exit(1)
