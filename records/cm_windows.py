#!/usr/bin/env python3
"""Peak-to-peak of each op-amp's output common mode in short windows of a start-up record."""
import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import RecordError
from page import run_record, table

AMPLIFIERS = ["cm_s1_oa1", "cm_s1_oa2", "cm_s2_oa1", "cm_s2_oa2", "cm_s3_oa1", "cm_s3_oa2"]
TIME = "time"
VDD = "v(vdd)"
# swings smaller than this share of the window's peak-to-peak are not counted as extrema
HYSTERESIS = 0.25


@dataclass
class Window:
    start: float
    end: float
    vdd_start: float
    vdd_end: float
    times: np.ndarray
    values: dict

    def swing(self, name):
        values = self.values[name]
        return float(values.max() - values.min())


def read_record(path):
    """Time, vdd and every op-amp's common mode from a wrdata file with its header line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty")
    head = lines[0][1].split()
    missing = [name for name in [TIME, VDD] + AMPLIFIERS if name not in head]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(head):
            raise RecordError(f"{path}:{number}: {len(words)} values under {len(head)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} rows, expected at least 2")

    data = np.array(rows)
    columns = {name: data[:, head.index(name)] for name in [TIME, VDD] + AMPLIFIERS}
    if np.any(np.diff(columns[TIME]) < 0) or columns[TIME][-1] <= columns[TIME][0]:
        raise RecordError(f"{path}: time does not rise")
    return columns


def windows(columns, width):
    """Consecutive windows of width from the first time, each with its edges interpolated.

    The last window ends at the last time, so it can be shorter than the others.
    """
    times = columns[TIME]
    count = max(1, math.ceil((times[-1] - times[0])/width - 1e-9))
    out = []
    for index in range(count):
        start = times[0] + index*width
        end = min(start + width, times[-1])
        inside = slice(np.searchsorted(times, start, "right"), np.searchsorted(times, end, "left"))

        def cut(column):
            first, last = np.interp([start, end], times, column)
            return np.concatenate([[first], column[inside], [last]])

        vdd_start, vdd_end = np.interp([start, end], times, columns[VDD])
        out.append(Window(start, end, float(vdd_start), float(vdd_end), cut(times),
                          {name: cut(columns[name]) for name in AMPLIFIERS}))
    return out


def extrema(times, values, hysteresis):
    """Times of the local extrema that the values leave again by at least hysteresis."""
    found = []
    direction = 0
    edge, edge_time = values[0], times[0]
    for time, value in zip(times[1:], values[1:]):
        if direction == 0:
            if abs(value - values[0]) >= hysteresis:
                direction = 1 if value > values[0] else -1
                edge, edge_time = value, time
        elif (value - edge)*direction > 0:
            edge, edge_time = value, time
        elif (edge - value)*direction >= hysteresis:
            found.append(edge_time)
            direction = -direction
            edge, edge_time = value, time
    return found


def hints(window, name):
    """Count of extrema and the frequency that their spacing gives, or None below two extrema."""
    swing = window.swing(name)
    if swing <= 0:
        return 0, None
    found = extrema(window.times, window.values[name], HYSTERESIS*swing)
    if len(found) < 2 or found[-1] <= found[0]:
        return len(found), None
    return len(found), (len(found) - 1)/(2*(found[-1] - found[0]))


def worst_above(cuts, name, level):
    """The window of largest peak-to-peak among those with vdd at or above level at both edges."""
    above = [window for window in cuts if min(window.vdd_start, window.vdd_end) >= level]
    return max(above, key=lambda window: window.swing(name), default=None)


def over(cuts, threshold):
    """(op-amp, window index) of every window where an op-amp's peak-to-peak exceeds threshold."""
    return [(name, index) for index, window in enumerate(cuts) for name in AMPLIFIERS
            if window.swing(name) > threshold]


def vdd_text(window):
    return f"{window.vdd_start:.3f} to {window.vdd_end:.3f}"


def report(path, cuts, width, threshold, level):
    worst_rows = []
    for name in AMPLIFIERS:
        window = worst_above(cuts, name, level)
        if window is None:
            worst_rows.append([name, "no window", "", ""])
        else:
            worst_rows.append([name, f"{window.swing(name)*1e3:.1f}", f"{window.start*1e6:.2f}", vdd_text(window)])

    listed = []
    for name, index in over(cuts, threshold):
        window = cuts[index]
        count, frequency = hints(window, name)
        if index + 1 < len(cuts):
            following = cuts[index + 1].swing(name)
            after = f"{'smaller' if following < window.swing(name) else 'not smaller'}, {following*1e3:.1f} mV"
        else:
            after = "no next window"
        listed.append([name, f"{window.start*1e6:.2f}", vdd_text(window), f"{window.swing(name)*1e3:.1f}", count,
                       "" if frequency is None else f"{frequency/1e6:.2f}", after])

    text = [f"Output common modes of {path} in {width*1e6:g} us windows.\n",
            f"## Largest peak-to-peak with vdd at or above {level:g} V\n",
            table(["Op-amp", "Peak-to-peak (mV)", "Window start (us)", "vdd (V)"], worst_rows),
            f"## Windows above {threshold*1e3:g} mV\n"]
    if listed:
        text.append("The extrema and their frequency are hints for reading the waveform.\n")
        text.append(table(["Op-amp", "Window start (us)", "vdd (V)", "Peak-to-peak (mV)", "Extrema",
                           "Frequency from extrema (MHz)", "Next window"], listed))
    else:
        text.append("None.\n")
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--window", type=float, default=1e-6)
    parser.add_argument("--threshold", type=float, default=0.05)
    parser.add_argument("--vdd-above", type=float, default=1.5)
    args = parser.parse_args()
    if not args.window > 0:
        raise RecordError(f"window {args.window:g} s is not positive")

    cuts = windows(read_record(args.file), args.window)
    print(report(args.file, cuts, args.window, args.threshold, args.vdd_above), end="")
    return 0


if __name__ == "__main__":
    run_record("cm_windows", main)
