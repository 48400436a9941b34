#!/usr/bin/env python3
"""Plots the model's trim table and RC sweep from make trim-table: doc/plots/trim_codes.png and rc_sweep.png."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import png  # noqa: E402

RANGES = (("0", "5 MHz range", 5.0), ("1", "2.5 MHz range", 2.5))


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: trim_table.py build/trim-table/figures.json")
    figures = json.loads(Path(sys.argv[1]).read_text())
    tables, dies = figures["tables"], figures["dies"]
    if not tables or not dies:
        raise SystemExit(f"{sys.argv[1]}: no code tables or no dies")

    # Cutoff against code at every corner
    figure, panels = plt.subplots(1, 2, figsize=(7, 3.4), dpi=90)
    for axes, (range_bit, label, nominal) in zip(panels, RANGES):
        for corner, table in tables.items():
            codes = sorted(table[range_bit], key=int)
            style = "-o" if not corner.startswith("tt_") else ":."
            axes.plot([int(code) for code in codes], [table[range_bit][code]/1e6 for code in codes], style,
                      markersize=3, linewidth=1, label=corner)
        axes.axhspan(0.92*nominal, 1.08*nominal, color="grey", alpha=0.15, linewidth=0)
        axes.set_xlabel("trim code")
        axes.set_title(label)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("-3 dB cutoff (MHz)")
    panels[1].legend(fontsize=6, loc="upper right")
    figure.suptitle("ROSBIQ model, cutoff at every code (band: nominal ±8%)")
    png.finish(figure, "trim_codes.png")

    # Worst trimmed error of each die at the ends against its RC product
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    scales = [die["scale"] for die in dies]
    for index, (range_bit, label, _) in enumerate(RANGES):
        slot = int(range_bit)
        worst = [max((die["ends"][end][slot]/(5e6/(1 + slot)) - 1)*100 for end in die["ends"]) for die in dies]
        least = [min((die["ends"][end][slot]/(5e6/(1 + slot)) - 1)*100 for end in die["ends"]) for die in dies]
        trimmed = [die["trim"][slot] for die in dies]
        colour = f"C{index}"
        axes.fill_between(scales, least, worst, color=colour, alpha=0.25, linewidth=0,
                          label=f"{label}, -40 to 85 C, 1.62 to 1.98 V")
        axes.plot(scales, trimmed, color=colour, linewidth=1, label=f"{label}, 27 C, 1.8 V")
    for limit in (-8, 8):
        axes.axhline(limit, color="red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("RC product against typical")
    axes.set_ylabel("cutoff error after trim (%)")
    axes.set_title("ROSBIQ model, RC sweep trimmed once at 27 C, tt transistors")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="lower right")
    png.finish(figure, "rc_sweep.png")


if __name__ == "__main__":
    main()
