#!/usr/bin/env python3
"""Plots the model's IM3 against amplitude, with the im3 bench's points, from make linearity: doc/plots/linearity.png."""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import png  # noqa: E402



def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: linearity.py build/linearity/figures.json")
    results = json.loads(Path(sys.argv[1]).read_text())
    if not any("im3_dbc" in found for found in results.values()):
        raise SystemExit(f"{sys.argv[1]}: no model figures")

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for index, (corner, found) in enumerate(results.items()):
        colour = f"C{index}"
        if "im3_dbc" in found:
            axes.semilogx([vpp*1e3 for vpp in found["vpp"]], found["im3_dbc"], color=colour, label=f"{corner}, model")
        if "bench_dbc" in found:
            axes.semilogx([600], [found["bench_dbc"]], "o", color=colour, markersize=4)
    axes.plot([], [], "o", color="grey", markersize=4, label="im3 bench (transistors)")
    axes.axhline(-50, color="red", linewidth=0.8, linestyle="--", label="IM3 row at 600 mVpp")
    axes.set_xlim(90, 1300)
    axes.set_ylim(-145, -40)
    axes.set_xticks([100, 200, 300, 600, 1000], labels=["100", "200", "300", "600", "1000"])
    axes.set_xlabel("total amplitude (mVpp differential)")
    axes.set_ylabel("IM3 (dBc)")
    axes.set_title("ROSBIQ two-tone IM3, 1.0 and 1.2 MHz, 5 MHz range")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="upper left")
    png.finish(figure, "linearity.png")


if __name__ == "__main__":
    main()
