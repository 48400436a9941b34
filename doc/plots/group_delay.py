#!/usr/bin/env python3
"""Plots the group delay at tt, transistor and model, from make group-delay: doc/plots/group_delay_tt.png."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import png  # noqa: E402



def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: group_delay.py build/group-delay/figures.json")
    results = json.loads(Path(sys.argv[1]).read_text())
    found = results.get("tt", {})
    if "transistor" not in found or "model" not in found:
        raise SystemExit(f"{sys.argv[1]}: no transistor and model figures at tt")

    figure, panels = plt.subplots(1, 2, figsize=(7, 3.4), dpi=90)
    for axes, range_bit, label, edge in zip(panels, ("0", "1"), ("5 MHz range", "2.5 MHz range"), (4, 2)):
        for source, style in (("transistor", "-"), ("model", "--")):
            freqs, delay = found[source][range_bit]["curve"]
            axes.semilogx([f/1e6 for f in freqs], delay, style, label=source)
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle=":")
        axes.set_xlim(0.01, 2.5*edge)
        axes.set_xlabel("frequency (MHz)")
        axes.set_title(f"{label}, code {found['transistor']['code']}")
        axes.grid(True, which="both", linewidth=0.3)
    panels[0].set_ylabel("group delay (ns)")
    panels[0].legend(loc="upper left")
    figure.suptitle("ROSBIQ group delay at tt")
    png.finish(figure, "group_delay_tt.png")


if __name__ == "__main__":
    main()
