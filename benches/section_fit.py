#!/usr/bin/env python3
"""Fits f0 and Q of one section from the section bench's responses, both ranges."""
import math
import os
import sys
from pathlib import Path

import numpy as np

RANGES = {"5m": "section_range0.txt", "2m5": "section_range1.txt"}
BAND = 1.3


def read_response(path):
    """Frequencies and complex response from a wrdata file of one complex vector."""
    freqs, values = [], []
    for row in Path(path).read_text().splitlines():
        words = row.split()
        if not words:
            continue
        if len(words) != 3:
            raise ValueError(f"{path}: expected 3 columns, got {len(words)}")
        freq, real, imag = (float(word) for word in words)
        freqs.append(freq)
        values.append(complex(real, imag))
    if len(freqs) < 10:
        raise ValueError(f"{path}: too few points")
    return np.array(freqs), np.array(values)


def fit_section(freqs, response, band=BAND, signed=False, relative=False):
    """f0, Q and DC gain of the least-squares fit 1/H = a0 + a1 s + a2 s^2, up to BAND f0.

    signed admits an inverting section (all three coefficients negative).
    relative weights each point by |H|, so that the fit spreads the relative
    error of H itself, not that of 1/H, over the band.
    """
    keep = np.ones(len(freqs), dtype=bool)
    for _ in range(3):
        # in MHz, so that the three columns have like sizes
        s = 2j*math.pi*freqs[keep]/1e6
        matrix = np.stack([np.ones_like(s), s, s*s], axis=1)
        target = 1/response[keep]
        if relative:
            weight = np.abs(response[keep])
            matrix = matrix*weight[:, None]
            target = target*weight
        stacked = np.concatenate([matrix.real, matrix.imag])
        a0, a1, a2 = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]
        sign = -1.0 if signed and a0 < 0 else 1.0
        if a0*sign <= 0 or a1*sign <= 0 or a2*sign <= 0:
            raise ValueError("the response does not fit a second-order low-pass")
        f0 = 1e6*math.sqrt(a0/a2)/(2*math.pi)
        keep = freqs <= band*f0
        if keep.sum() < 10:
            raise ValueError(f"too few points below {band} f0")
    return f0, math.sqrt(a0*a2)/abs(a1), 1/a0


def fit_biquad(freqs, response):
    """f0 and Q of the fit of fit_section, up to 1.3 f0."""
    f0, q, _ = fit_section(freqs, response)
    return f0, q


def main(folder):
    quality = {}
    for name, file in RANGES.items():
        f0, q = fit_biquad(*read_response(Path(folder) / file))
        quality[name] = q
        print(f"f0_{name}_mhz = {f0/1e6:.4f}")
        print(f"q_{name} = {q:.4f}")
    print(f"q_max = {max(quality.values()):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, ValueError) as error:
        print(f"section fit failed: {error}", file=sys.stderr)
        sys.exit(1)
