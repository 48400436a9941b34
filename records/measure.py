"""Measurements of the records: group delay, flatness, trim choice, cutoffs and IM3."""
import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

NOMINAL_HZ = {0: 5e6, 1: 2.5e6}
RANGE_NAMES = {0: "5 MHz", 1: "2.5 MHz"}


class RecordError(Exception):
    pass


def read_figures(path):
    """Every `name = number` line of a run log; a repeated name keeps its last value."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{where}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_complex(path, least=50):
    """Frequency and complex response from an ngspice wrdata file with its header line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0].split()[:1] != ["frequency"] or len(lines[0].split()) != 3:
        raise RecordError(f"{path}: no header of frequency, real and imaginary part")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: expected three finite numbers")
        rows.append(values)
    if len(rows) < least:
        raise RecordError(f"{path}: {len(rows)} points, expected at least {least}")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j*data[:, 2]


def group_delay(freqs, response):
    """Group delay -d(phase)/d(omega) between neighbouring points, at their middle frequencies."""
    freqs = np.asarray(freqs, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freqs) < 3 or len(freqs) != len(response):
        raise RecordError("group delay needs at least three points of frequency and response")
    if np.any(response == 0):
        raise RecordError("group delay: a response point is zero")
    # The step of each point's phase from its neighbour, folded into (-pi, pi]
    steps = np.angle(response[1:]/response[:-1])
    middle = 0.5*(freqs[1:] + freqs[:-1])
    return middle, -steps/(2*math.pi*np.diff(freqs))


def flatness(freqs, delay, f_low, f_high):
    """Largest minus smallest delay from f_low to f_high, the band's edges interpolated."""
    freqs = np.asarray(freqs, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if not f_low < f_high:
        raise RecordError(f"flatness: band {f_low:g} to {f_high:g} Hz is empty")
    if freqs[0] > f_low or freqs[-1] < f_high:
        raise RecordError(f"flatness: points span {freqs[0]:g} to {freqs[-1]:g} Hz, "
                          f"not the band {f_low:g} to {f_high:g} Hz")
    inside = delay[(freqs > f_low) & (freqs < f_high)]
    edges = np.interp([f_low, f_high], freqs, delay)
    band = np.concatenate([inside, edges])
    return float(band.max() - band.min()), float(band.min()), float(band.max())


def trim_walk(errors):
    """The code that the trim search picks from each code's errors (percent, 5 MHz, 2.5 MHz).

    It walks from code 4 toward the target, as benches/trim_search.ctl does, and stops
    when the worse range's error grows.
    """
    code, direction = 4, 0
    best, best_worse = None, math.inf
    while True:
        if code not in errors:
            raise RecordError(f"trim walk: no cutoffs at code {code}")
        first, second = errors[code]
        worse, larger = abs(first), first
        if abs(second) > worse:
            worse, larger = abs(second), second
        if not worse < best_worse:
            return best
        best, best_worse = code, worse
        if direction == 0:
            direction = 1 if larger > 0 else -1
        code += direction
        if code < 0 or code > 7:
            return best


def step_response(before, samples, step_v, sample_s, freqs):
    """Complex response at freqs from a step response read every sample_s after the step.

    Each read holds the integral of the impulse response over one sample period, which
    is undone by its sinc and half-period delay. Samples are rows, copies columns.
    """
    samples = np.atleast_2d(np.asarray(samples, dtype=float).T).T
    before = np.broadcast_to(np.asarray(before, dtype=float), samples.shape[1:])
    impulse = np.diff(np.vstack([before[None, :], samples]), axis=0)/step_v
    times = sample_s*np.arange(1, len(samples) + 1)
    freqs = np.asarray(freqs, dtype=float)
    kernel = np.exp(-2j*math.pi*np.outer(freqs, times))
    hold = np.sinc(freqs*sample_s)*np.exp(-1j*math.pi*freqs*sample_s)
    return (kernel @ impulse)/hold[:, None]


def cutoff(gain_at, f_start, f_stop, points_per_decade=100, reference_hz=1e4):
    """First frequency where the gain falls 3 dB below its value at reference_hz.

    gain_at(freqs) returns the gain in dB at an array of frequencies. The fall is found on
    a logarithmic grid and placed by bisection.
    """
    reference = float(gain_at(np.array([reference_hz]))[0])
    level = reference - 3.0
    count = int(math.ceil(points_per_decade*math.log10(f_stop/f_start))) + 1
    grid = np.geomspace(f_start, f_stop, count)
    gains = np.asarray(gain_at(grid), dtype=float)
    if not np.all(np.isfinite(gains)):
        raise RecordError("cutoff: a gain is not finite")
    below = np.nonzero(gains < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise RecordError(f"cutoff: no fall through {level:.3f} dB between {f_start:g} and {f_stop:g} Hz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(40):
        middle = math.sqrt(low*high)
        if gain_at(np.array([middle]))[0] < level:
            high = middle
        else:
            low = middle
    return math.sqrt(low*high)


def settled(samples, share=0.1, tolerance=1e-6):
    """True where the last share of each column moves by less than tolerance of its peak."""
    samples = np.atleast_2d(np.asarray(samples, dtype=float).T).T
    tail = samples[-max(2, int(len(samples)*share)):]
    peak = np.max(np.abs(samples), axis=0)
    return (tail.max(axis=0) - tail.min(axis=0)) <= tolerance*np.where(peak > 0, peak, 1)


def tone_amplitudes(samples, harmonics):
    """Amplitude of each harmonic of a window of whole common periods, for every column."""
    samples = np.atleast_2d(np.asarray(samples, dtype=float).T).T
    count = len(samples)
    index = np.arange(count)
    out = []
    for harmonic in harmonics:
        basis = np.exp(-2j*math.pi*harmonic*index/count)
        out.append(2*np.abs(basis @ samples)/count)
    return np.array(out)


def im3_dbc(samples, tone_low, tone_high):
    """Worse of the two third-order products against the smaller tone, in dBc.

    tone_low and tone_high are the tones' harmonics of the window, so the products sit at
    2*low - high and 2*high - low, as in the transistor im3 bench.
    """
    products = (2*tone_low - tone_high, 2*tone_high - tone_low)
    if products[0] <= 0:
        raise RecordError("im3: the lower product falls at or below DC")
    amplitudes = tone_amplitudes(samples, (tone_low, tone_high) + products)
    tone = np.minimum(amplitudes[0], amplitudes[1])
    product = np.maximum(amplitudes[2], amplitudes[3])
    if np.any(tone <= 0):
        raise RecordError("im3: a tone is missing")
    return 20*np.log10(np.maximum(product, 1e-300)/tone)


def spread(values):
    """Least, greatest, mean and sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise RecordError("spread needs two values or more")
    return float(values.min()), float(values.max()), float(values.mean()), float(values.std(ddof=1))
