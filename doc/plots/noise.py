#!/usr/bin/env python3
"""Plots the output noise density from one run of the noise bench: doc/plots/noise_CORNER.png."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import png  # noqa: E402

FILES = ("noise_density_low.txt", "noise_density_high.txt")


def read_density(path):
    freqs, densities = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            freq, density = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise SystemExit(f"{path}: unreadable line: {line}")
        freqs.append(freq)
        densities.append(density)
    if len(freqs) < 10:
        raise SystemExit(f"{path}: too few points")
    return freqs, densities


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: noise.py RUN_FOLDER SOURCE")
    run = Path(sys.argv[1])
    corner = run.name
    freqs, densities = [], []
    for name in FILES:
        band_freqs, band_densities = read_density(run / name)
        freqs += band_freqs
        densities += band_densities

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    axes.loglog([f/1e6 for f in freqs], [1e9*d for d in densities])
    axes.set_xlim(0.01, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title(f"ROSBIQ, {sys.argv[2]}, {corner}, 5 MHz range, differential")
    axes.grid(True, which="both", linewidth=0.3)
    png.finish(figure, f"noise_{corner}.png")


if __name__ == "__main__":
    main()
