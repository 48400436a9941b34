#!/usr/bin/env python3
"""Plots the filter's response from one run of the ac bench: doc/plots/response_CORNER.png."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def read_response(path):
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    if len(rows) < 10:
        raise SystemExit(f"{path}: too few points")
    return [float(row[0]) for row in rows], [float(row[1]) for row in rows]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: response.py RUN_FOLDER SOURCE")
    run = Path(sys.argv[1])
    corner = run.name
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, label in ((0, "5 MHz range"), (1, "2.5 MHz range")):
        freqs, gains = read_response(run / f"response_range{index}.txt")
        axes.semilogx([f/1e6 for f in freqs], gains, label=label)
    axes.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(0.1, 30)
    axes.set_ylim(-70, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"ROSBIQ, {sys.argv[2]}, {corner}, searched trim code")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / f"response_{corner}.png"
    figure.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
