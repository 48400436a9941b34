#!/usr/bin/env python3
"""Folds the parallel fingers of an extracted netlist into one instance each."""
import argparse
import re
import sys
from collections import OrderedDict

FET = re.compile(r"sky130_fd_pr__[np]fet_01v8$")


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def finger_key(words):
    """Model, nets and geometry of one MOSFET, with drain and source in a fixed order."""
    if len(words) < 6 or not FET.match(words[5]) or not all("=" in word for word in words[6:]):
        raise ValueError(f"{words[0]} is not four nets, a MOSFET model and its geometry")
    drain, gate, source, body = words[1:5]
    params = OrderedDict(word.split("=", 1) for word in words[6:])
    if set(params) & {"m", "mult"}:
        raise ValueError(f"{words[0]} already carries a multiplier")
    if not {"w", "l"} <= set(params):
        raise ValueError(f"{words[0]} has no w or l")

    # a finger is symmetric, so the extraction's choice of drain is arbitrary
    if drain > source:
        drain, source = source, drain
        for one, other in (("ad", "as"), ("pd", "ps")):
            if one in params or other in params:
                params[one], params[other] = params.get(other, "0"), params.get(one, "0")
    return (words[5], drain, gate, source, body, tuple(sorted(params.items())))


def merge(lines):
    """The netlist with each group of identical fingers as one instance of m fingers."""
    out = []
    groups = OrderedDict()
    slot = {}
    for line in join_continuations(lines):
        words = line.split()
        if words and words[0][0] in "Xx" and any(FET.match(word) for word in words):
            key = finger_key(words)
            if key not in groups:
                groups[key] = [words[0], 0]
                slot[key] = len(out)
                out.append(None)
            groups[key][1] += 1
        else:
            out.append(line)

    # m multiplies the currents, and mult scales the kit's mismatch as for m separate fingers
    for key, (name, count) in groups.items():
        model, drain, gate, source, body, params = key
        geometry = " ".join(f"{name_}={value}" for name_, value in params)
        out[slot[key]] = f"{name} {drain} {gate} {source} {body} {model} {geometry} mult={count} m={count}"
    return out, sum(count for _, count in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args()
    with open(args.extracted) as handle:
        lines = handle.readlines()
    try:
        out, fingers, instances = merge(lines)
    except ValueError as error:
        sys.exit(f"{args.extracted}: {error}")
    if fingers == 0:
        sys.exit(f"{args.extracted}: no MOSFET fingers")
    with open(args.merged, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"{args.merged}: {fingers} fingers as {instances} instances")


if __name__ == "__main__":
    main()
