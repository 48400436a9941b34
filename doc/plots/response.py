#!/usr/bin/env python3
"""Plots the filter's response from one run of the ac bench: doc/plots/response_CORNER.png and passband_CORNER.png."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import png  # noqa: E402

RANGES = ((0, "5 MHz range", 5e6), (1, "2.5 MHz range", 2.5e6))


def read_response(path):
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            rows.append((float(words[0]), float(words[1])))
        except (ValueError, IndexError):
            if rows:
                raise SystemExit(f"{path}: unreadable line: {line}")
    if len(rows) < 10:
        raise SystemExit(f"{path}: too few points")
    return [row[0] for row in rows], [row[1] for row in rows]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: response.py RUN_FOLDER SOURCE")
    run = Path(sys.argv[1])
    corner = run.name
    curves = {index: read_response(run / f"response_range{index}.txt") for index, _, _ in RANGES}

    # Whole response
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for index, label, _ in RANGES:
        freqs, gains = curves[index]
        axes.semilogx([f/1e6 for f in freqs], gains, label=label)
    axes.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(0.1, 30)
    axes.set_ylim(-70, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"ROSBIQ, {sys.argv[2]}, {corner}, searched trim code")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    png.finish(figure, f"response_{corner}.png")

    # Passband to the nominal cutoff, against the gain at the first point
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for index, label, nominal in RANGES:
        freqs, gains = curves[index]
        band = [(f/nominal, g - gains[0]) for f, g in zip(freqs, gains) if f <= 1.05*nominal]
        axes.plot([point[0] for point in band], [point[1] for point in band],
                  label=f"{label} (fc {nominal/1e6:g} MHz)")
    axes.axvline(0.8, color="grey", linewidth=0.6, linestyle=":")
    axes.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(0, 1.05)
    axes.set_ylim(-4, 1)
    axes.set_xlabel("frequency / nominal cutoff")
    axes.set_ylabel("gain against 100 kHz (dB)")
    axes.set_title(f"ROSBIQ passband, {sys.argv[2]}, {corner}")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower left")
    png.finish(figure, f"passband_{corner}.png")


if __name__ == "__main__":
    main()
