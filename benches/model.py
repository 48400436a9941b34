#!/usr/bin/env python3
"""Section fits of the ROSBIQ real-number model at one corner, and the model's own testbench."""
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPICE = ROOT / "spice"
MODEL = ROOT / "model"
sys.path.insert(0, str(BENCHES))

from section_fit import fit_section  # noqa: E402
from stability import subckt_text  # noqa: E402

SECTIONS = (1, 2, 3)
RANGES = {0: "5m", 1: "2m5"}
CODES = range(8)
# differential nodes along the chain, section k runs from CHAIN[k - 1] to CHAIN[k]
NODES = {
    "dac": ("dacp", "dacn"),
    "s1": ("xdut.s1_p", "xdut.s1_n"),
    "s2": ("xdut.s2_p", "xdut.s2_n"),
    "out": ("outp", "outn"),
}
CHAIN = tuple(NODES)

SWEEP_START = 100e3
POINTS_PER_DECADE = 40
SWEEP_STOP = {0: 20e6, 1: 10e6}
FIT_BAND = 1.3
# a fit that misses its own band by more than this is no model of the section
FIT_ERROR_DB = 0.25

# Two tones on the 200 kHz grid of the 5 us window: 1.0 and 1.2 MHz are
# harmonics 5 and 6, the products 2f1 - f2 and 2f2 - f1 harmonics 4 and 7.
FUNDAMENTAL = 200e3
TONES = (5, 6)
PRODUCTS = (4, 7)
HARMONICS = (4, 5, 6, 7)
TONE_V = 0.15

PARAM_FILE = "rosbiq_params.txt"
TB_FIGURES = ("model_fc_5m_hz", "model_fc_2m5_hz", "failures")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# Deck

SOURCES = f"""\
* {TONE_V*1e3:g} mV differential per tone, unit differential AC
Vdacp1 dacp tone_p dc 0 ac 0.5 sin(0 {TONE_V/2:g} {TONES[0]*FUNDAMENTAL:g})
Vdacp2 tone_p vcm sin(0 {TONE_V/2:g} {TONES[1]*FUNDAMENTAL:g})
Vdacn1 dacn tone_n dc 0 ac 0.5 180 sin(0 {-TONE_V/2:g} {TONES[0]*FUNDAMENTAL:g})
Vdacn2 tone_n vcm sin(0 {-TONE_V/2:g} {TONES[1]*FUNDAMENTAL:g})
"""


def sweep_file(rng, code):
    return f"sweep_r{rng}_c{code}.txt"


def code_lines(code):
    return [f"alter vtrim{bit} dc = {(code >> bit) & 1}*$vsup" for bit in (2, 1, 0)]


def searched_code_lines():
    return ["let bit2 = floor($best_code/4)",
            "let bit1 = floor(($best_code - 4*bit2)/2)",
            "let bit0 = $best_code - 4*bit2 - 2*bit1",
            "alter vtrim2 dc = bit2*$vsup",
            "alter vtrim1 dc = bit1*$vsup",
            "alter vtrim0 dc = bit0*$vsup"]


def control_lines():
    saved = " ".join(f"v({node})" for pair in NODES.values() for node in pair)
    lines = [".control",
             "set wr_singlescale",
             "set wr_vecnames",
             'echo "fc_5m_mhz = $fc_0_0"',
             'echo "fc_2m5_mhz = $fc_0_1"',
             f"save {saved}"]

    # every code, both ranges
    for code in CODES:
        lines += code_lines(code)
        for rng in RANGES:
            lines += [f"alter vrange dc = {rng}*$vsup",
                      f"ac dec {POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_STOP[rng]:g}"]
            lines += [f"let {name} = v({p}) - v({n})" for name, (p, n) in NODES.items()]
            lines += [f"wrdata {sweep_file(rng, code)} " + " ".join(CHAIN), "destroy all"]

    # two tones at the searched code
    lines += ["set fourgridsize = 4000"] + searched_code_lines()
    expressions = " ".join(f"v({p})-v({n})" for p, n in list(NODES.values())[1:])
    for call, rng in enumerate(RANGES, start=1):
        lines += [f"alter vrange dc = {rng}*$vsup",
                  "tran 2n 10u 4.99u 2n",
                  f"fourier {FUNDAMENTAL:g} {expressions}"]
        for section in SECTIONS:
            for harmonic in HARMONICS:
                # A failed lookup keeps the last value, so each one starts
                # from a sentinel that the reader refuses.
                lines += ["let magnitude = -1",
                          "let phase = 1e9",
                          "let row = -1",
                          f"let row = fourier{call}{section}[1]",
                          f"let magnitude = row[{harmonic}]",
                          "let row = -1",
                          f"let row = fourier{call}{section}[2]",
                          f"let phase = row[{harmonic}]",
                          f'echo "phasor {rng} {section} {harmonic} $&magnitude $&phase"']
        lines.append("destroy all")
    return lines + [".endc"]


def deck_text(netlist_text, header, netlist):
    lines = ["ROSBIQ model fit: section responses at every trim code, two tones at the searched code",
             f".include {header}",
             f".include {netlist}"]
    # the drawn S3 comes in the netlist, the schematics of the rest from spice/
    for cell in ("rosbiq_biquad1", "rosbiq_biquad2", "rosbiq_core"):
        if subckt_text(netlist_text, cell) is None:
            lines.append(f".include {SPICE / (cell + '.spice')}")
    lines += [f".include {BENCHES / name}" for name in ("pins.inc", "fixture.inc", "nodeset.inc")]
    lines += [SOURCES,
              f".include {BENCHES / 'trim_search.ctl'}",
              f".include {BENCHES / 'cm_check.ctl'}"]
    return "\n".join(lines + control_lines() + [".end"]) + "\n"


# Reading the runs

def read_sweep(path):
    """Frequencies and complex vectors of one sweep file, checked against CHAIN."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name}: missing")
    rows = path.read_text().splitlines()
    expected = ["frequency"] + [name for name in CHAIN for _ in range(2)]
    if not rows or rows[0].split() != expected:
        raise BenchError(f"{path.name}: header is not {' '.join(expected)}")
    freqs, columns = [], {name: [] for name in CHAIN}
    for row in rows[1:]:
        words = row.split()
        if not words:
            continue
        if len(words) != len(expected):
            raise BenchError(f"{path.name}: expected {len(expected)} columns, got {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise BenchError(f"{path.name}: {error}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name}: a value is not finite")
        freqs.append(values[0])
        for k, name in enumerate(CHAIN):
            columns[name].append(complex(values[1 + 2*k], values[2 + 2*k]))
    if len(freqs) < 20 or any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise BenchError(f"{path.name}: no usable sweep ({len(freqs)} points)")
    return np.array(freqs), {name: np.array(values) for name, values in columns.items()}


def section_responses(freqs, vectors):
    """Each section's response in the chain, keyed by section."""
    responses = {}
    for section in SECTIONS:
        source = vectors[CHAIN[section - 1]]
        if np.any(np.abs(source) == 0):
            raise BenchError(f"S{section}: its input is zero at some frequency")
        responses[section] = vectors[CHAIN[section]]/source
    return responses


def read_log(text):
    """Figures, CM lines and tone phasors printed by the deck."""
    figures, cm_lines, phasors = {}, [], {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["phasor"]:
            if len(words) != 6:
                raise BenchError(f"unreadable phasor line: {line}")
            try:
                rng, section, harmonic = (int(word) for word in words[1:4])
                magnitude, phase = float(words[4]), float(words[5])
            except ValueError:
                raise BenchError(f"unreadable phasor line: {line}")
            if magnitude <= 0 or abs(phase) > 360:
                raise BenchError(f"no Fourier result for range {rng}, S{section}, harmonic {harmonic}")
            phasors[rng, section, harmonic] = cmath.rect(magnitude, math.radians(phase))
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name.startswith("cm_"):
            cm_lines.append(line.strip())
        if name in ("trim_code", "fc_5m_mhz", "fc_2m5_mhz"):
            try:
                figures[name] = float(value)
            except ValueError:
                raise BenchError(f"unreadable figure: {line}")
    for name in ("trim_code", "fc_5m_mhz", "fc_2m5_mhz"):
        if name not in figures:
            raise BenchError(f"the deck printed no {name}")
        if name != "trim_code" and figures[name] <= 0:
            raise BenchError(f"{name} = {figures[name]}")
    code = figures["trim_code"]
    if code != int(code) or int(code) not in CODES:
        raise BenchError(f"trim code {code} is not a code")
    figures["trim_code"] = int(code)
    for rng in RANGES:
        for section in SECTIONS:
            for harmonic in HARMONICS:
                if (rng, section, harmonic) not in phasors:
                    raise BenchError(f"no phasor for range {rng}, S{section}, harmonic {harmonic}")
    if len(cm_lines) != 6:
        raise BenchError(f"{len(cm_lines)} CM check lines, not 6")
    return figures, cm_lines, phasors


# Fits

def biquad(freqs, f0, q, gain):
    s = 1j*np.asarray(freqs)/f0
    return gain/(s*s + s/q + 1)


def fit(freqs, response):
    """f0, Q and signed gain of one section, and the fit's worst magnitude error in its band, in dB.

    The complex fit gives the sign and a first f0. The op-amps' excess phase
    pulls that fit's f0 and Q off the magnitude, which is what sets the
    cutoff, so the parameters come from a least-squares fit of
    1/|H|^2 = c0 + c1 w^2 + c2 w^4 up to FIT_BAND f0, weighted by |H|^2.
    """
    try:
        f0, _, gain = fit_section(freqs, response, band=FIT_BAND, signed=True, relative=True)
    except ValueError as error:
        raise BenchError(str(error))
    for _ in range(3):
        band = freqs <= FIT_BAND*f0
        if band.sum() < 10:
            raise BenchError(f"too few points below {FIT_BAND} f0")
        # in rad/us, so that the three columns have like sizes
        omega2 = (2*math.pi*freqs[band]/1e6)**2
        power = np.abs(response[band])**2
        matrix = np.stack([power, power*omega2, power*omega2*omega2], axis=1)
        c0, c1, c2 = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)[0]
        damping = 2 + math.sqrt(c0/c2)*c1/c0 if c0 > 0 and c2 > 0 else -1
        if damping <= 0:
            raise BenchError("the magnitude does not fit a second-order low-pass")
        f0 = 1e6*(c0/c2)**0.25/(2*math.pi)
    q = 1/math.sqrt(damping)
    gain = math.copysign(1/math.sqrt(c0), gain)
    error = np.max(np.abs(20*np.log10(np.abs(biquad(freqs[band], f0, q, gain)/response[band]))))
    if error > FIT_ERROR_DB:
        raise BenchError(f"the fit misses the magnitude by {error:.2f} dB below {FIT_BAND} f0")
    return f0, q, gain, error


def third_order(phasors, previous, response_at):
    """a3 of a section from its output's tone and product phasors.

    phasors and previous map harmonic to phasor at this section's output and
    at its input (previous is None at the first section). response_at gives
    the section's fitted response at a harmonic. Both products count, as one
    least-squares real a3, to first order in a3.
    """
    tone1, tone2 = phasors[TONES[0]], phasors[TONES[1]]
    drives = {PRODUCTS[0]: 0.75*tone1*tone1*tone2.conjugate(),
              PRODUCTS[1]: 0.75*tone2*tone2*tone1.conjugate()}
    along, power = 0.0, 0.0
    for harmonic, drive in drives.items():
        own = phasors[harmonic]
        if previous is not None:
            own = own - response_at(harmonic)*previous[harmonic]
        along += (drive.conjugate()*own).real
        power += abs(drive)**2
    if power == 0:
        raise BenchError("no tone at a section output")
    return along/power


def cascade_cutoff(stages):
    """-3 dB cutoff of a cascade of (f0, q, gain) sections, in Hz."""
    def level(freq):
        total = 1.0
        for f0, q, gain in stages:
            total *= abs(biquad(freq, f0, q, gain)/gain)
        return 20*math.log10(total)
    grid = np.geomspace(1e4, 1e8, 2000)
    for low, high in zip(grid, grid[1:]):
        if level(low) >= -3 > level(high):
            for _ in range(60):
                middle = math.sqrt(low*high)
                low, high = (middle, high) if level(middle) >= -3 else (low, middle)
            return math.sqrt(low*high)
    raise BenchError("the fitted cascade has no -3 dB point")


def fit_corner(workdir, code, phasors):
    """Every section's row, the a3 of each section and range, and the worst fit error."""
    rows, worst = {}, 0.0
    for rng in RANGES:
        for each in CODES:
            freqs, vectors = read_sweep(Path(workdir) / sweep_file(rng, each))
            for section, response in section_responses(freqs, vectors).items():
                f0, q, gain, error = fit(freqs, response)
                rows[section, rng, each] = [float(f0), q, gain, 0.0]
                worst = max(worst, error)
    for rng in RANGES:
        previous = None
        for section in SECTIONS:
            f0, q, gain, _ = rows[section, rng, code]
            here = {harmonic: phasors[rng, section, harmonic] for harmonic in HARMONICS}
            a3 = third_order(here, previous,
                             lambda harmonic: complex(biquad(harmonic*FUNDAMENTAL, f0, q, gain)))
            for each in CODES:
                rows[section, rng, each][3] = a3
            previous = here
    return rows, worst


# Parameter file and testbench

def write_parameters(path, rows, corner, code):
    keys = {(section, rng, each) for section in SECTIONS for rng in RANGES for each in CODES}
    if set(rows) != keys:
        raise BenchError(f"{len(rows)} parameter rows, not {len(keys)}")
    lines = [f"# ROSBIQ model parameters at corner {corner}, searched trim code {code}",
             "# fitted by benches/model.py from the transistor filter",
             "# section range code f0_hz q gain a3_per_v2"]
    for section, rng, each in sorted(keys):
        f0, q, gain, a3 = rows[section, rng, each]
        if not (f0 > 0 and q > 0):
            raise BenchError(f"S{section}, range {rng}, code {each}: f0 {f0}, Q {q}")
        lines.append(f"{section} {rng} {each} {f0:.6e} {q:.6f} {gain:.6f} {a3:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_testbench(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in TB_FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable testbench line: {line}")
    missing = [name for name in TB_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    return figures


def run_testbench(workdir, params, code):
    binary = Path(workdir) / "rosbiq_filter_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", f'-Prosbiq_filter_tb.PARAM_FILE="{params}"',
         f"-Prosbiq_filter_tb.CODE={code}", "-o", str(binary),
         str(MODEL / "rosbiq_filter_tb.sv"), str(MODEL / "rosbiq_filter.sv")],
        cwd=workdir, capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {(compile_run.stdout + compile_run.stderr).strip()[:500]}")
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, capture_output=True, text=True)
    (Path(workdir) / "testbench.log").write_text(run.stdout + run.stderr)
    try:
        return run.returncode, read_testbench(run.stdout)
    except BenchError as error:
        last = (run.stdout + run.stderr).strip().splitlines()[-3:]
        raise BenchError(f"{error} (vvp exited with {run.returncode}: {last})")


def check_exit(status, failures):
    """A testbench that fails its own checks exits non-zero too, and that is a figure, not a crash."""
    if (status != 0) != (failures > 0):
        raise BenchError(f"the testbench exited with {status} after {failures:g} failed checks")


def summary(rows, code, transistor_mhz, model_hz):
    """Figures at the searched code, in print order."""
    figures = [("trim_code", code)]
    for rng, name in RANGES.items():
        for section in SECTIONS:
            f0, q, gain, a3 = rows[section, rng, code]
            figures += [(f"s{section}_{name}_f0_mhz", f0/1e6), (f"s{section}_{name}_q", q),
                        (f"s{section}_{name}_gain", gain), (f"s{section}_{name}_a3_per_v2", a3)]
        transistor = transistor_mhz[rng]*1e6
        modelled = model_hz[rng]
        stages = [rows[section, rng, code][:3] for section in SECTIONS]
        figures += [(f"fc_{name}_mhz", transistor/1e6),
                    (f"fit_fc_{name}_mhz", cascade_cutoff(stages)/1e6),
                    (f"model_fc_{name}_mhz", modelled/1e6),
                    (f"fc_error_{name}_pct", 100*abs(modelled - transistor)/transistor)]
    figures.append(("q_max", max(rows[section, rng, code][1] for section in SECTIONS for rng in RANGES)))
    return figures


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = workdir / "model_fit.sp"
    deck.write_text(deck_text(Path(netlist).read_text(), os.environ["SIGNOFF_HEADER"], netlist))

    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        errors = [line for line in log.splitlines() if line.startswith("Error")]
        raise BenchError(f"ngspice failed ({result.returncode}): {errors[:3]}")
    measured, cm_lines, phasors = read_log(result.stdout)
    code = measured["trim_code"]
    rows, worst = fit_corner(workdir, code, phasors)

    params = workdir / PARAM_FILE
    write_parameters(params, rows, corner, code)
    status, testbench = run_testbench(workdir, params, code)

    transistor = {rng: measured[f"fc_{name}_mhz"] for rng, name in RANGES.items()}
    modelled = {rng: testbench[f"model_fc_{name}_hz"] for rng, name in RANGES.items()}
    for line in cm_lines:
        print(line)
    for name, value in summary(rows, code, transistor, modelled):
        print(f"{name} = {value:.6g}")
    print(f"fit_error_max_db = {worst:.4f}")
    print(f"failures = {testbench['failures']:g}")
    check_exit(status, testbench["failures"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
