"""Real-number model and its Icarus Verilog testbench on parameter files with known answers."""
import runpy
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "rosbiq_filter.sv", ROOT / "model" / "rosbiq_filter_tb.sv"]
IDEAL = ROOT / "tests" / "cases" / "model_params_ideal.txt"
TONE_V = 0.15
F1, F2 = 1.0e6, 1.2e6


def read_rows(path=IDEAL):
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            words = line.split()
            rows[tuple(int(w) for w in words[:3])] = [float(w) for w in words[3:]]
    return rows


def row_lines(rows):
    return [f"{s} {r} {c} {f0!r} {q!r} {gain!r} {a3!r}"
            for (s, r, c), (f0, q, gain, a3) in sorted(rows.items())]


class Bench:
    def __init__(self, result):
        self.returncode = result.returncode
        self.log = result.stdout + result.stderr
        self.checks = {}
        self.figures = {}
        for line in result.stdout.splitlines():
            words = line.split()
            if len(words) >= 3 and words[-1] in ("PASS", "FAIL"):
                self.checks[words[0]] = (float(words[1]), words[-1])
            elif len(words) == 3 and words[1] == "=":
                self.figures[words[0]] = float(words[2])

    def measured(self, name):
        return self.checks[name][0]

    def failed(self):
        return {name for name, (_, verdict) in self.checks.items() if verdict == "FAIL"}


def run_bench(tmp_path, rows=None, text=None, code=4):
    params = tmp_path / "params.txt"
    if rows is not None:
        text = "\n".join(row_lines(rows)) + "\n"
    if text is not None:
        params.write_text(text)
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                               f'-Prosbiq_filter_tb.PARAM_FILE="{params}"',
                               f"-Prosbiq_filter_tb.CODE={code}", *map(str, SOURCES)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return Bench(result)


def section_response(rows, section, range_bit, code, f):
    f0, q, gain, _ = rows[(section, range_bit, code)]
    x = np.asarray(f, dtype=float)/f0
    return gain/(1 - x*x + 1j*x/q)


def level_db(rows, range_bit, code, f):
    """Cascade response over its DC gain, from the continuous-time sections."""
    response = np.ones_like(np.asarray(f, dtype=float), dtype=complex)
    dc = 1.0
    for section in (1, 2, 3):
        response = response*section_response(rows, section, range_bit, code, f)
        dc *= rows[(section, range_bit, code)][2]
    return 20*np.log10(np.abs(response)/abs(dc))


def cutoff_hz(rows, range_bit, code):
    f = np.geomspace(1e4, 5e7, 4001)
    first = np.nonzero(level_db(rows, range_bit, code, f) < -3)[0][0]
    low, high = f[first - 1], f[first]
    for _ in range(60):
        middle = np.sqrt(low*high)
        if level_db(rows, range_bit, code, middle) > -3:
            low = middle
        else:
            high = middle
    return low


def ripple_db(rows, range_bit, code):
    f = np.linspace(0, 4e6/(1 + range_bit), 40001)
    return np.max(np.abs(level_db(rows, range_bit, code, f)))


def im3_dbc(rows, code=4):
    """Products at 2*f1 - f2 and 2*f2 - f1 of the section cubics, in dBc of the smaller tone."""
    x1 = x2 = complex(TONE_V)
    low = high = 0j
    for section in (1, 2, 3):
        a3 = rows[(section, 0, code)][3]
        x1 *= section_response(rows, section, 0, code, F1)
        x2 *= section_response(rows, section, 0, code, F2)
        low *= section_response(rows, section, 0, code, 2*F1 - F2)
        high *= section_response(rows, section, 0, code, 2*F2 - F1)
        low += 0.75*a3*x1*x1*np.conj(x2)
        high += 0.75*a3*x2*x2*np.conj(x1)
    smaller = min(abs(x1), abs(x2))
    return 20*np.log10(abs(low)/smaller), 20*np.log10(abs(high)/smaller)


def changed(rows, section=None, range_bit=None, code=None, f0=1.0, q=None, gain=1.0, a3=None):
    """Rows with the chosen ones scaled or set, where None matches every section, range or code."""
    out = {}
    for key, (row_f0, row_q, row_gain, row_a3) in rows.items():
        if all(want is None or want == have for want, have in zip((section, range_bit, code), key)):
            row_f0, row_gain = row_f0*f0, row_gain*gain
            row_q = row_q if q is None else q
            row_a3 = row_a3 if a3 is None else a3
        out[key] = [row_f0, row_q, row_gain, row_a3]
    return out


def test_ideal_file_is_the_generators_output():
    generator = runpy.run_path(str(IDEAL.with_suffix(".py")))
    data = [line for line in IDEAL.read_text().splitlines() if not line.startswith("#")]
    assert data == list(generator["rows"]()) and len(data) == 48


# Code 4 meets every row, code 1 has a high cutoff and too little attenuation, and code 7 a low
# cutoff and too much ripple
@pytest.mark.parametrize("code", [4, 1, 7])
def test_ideal_cascade(tmp_path, code):
    rows = read_rows()
    run = run_bench(tmp_path, text=IDEAL.read_text(), code=code)
    expected = set()
    for range_bit, label in ((0, "5m"), (1, "2m5")):
        fc = cutoff_hz(rows, range_bit, code)
        ripple = ripple_db(rows, range_bit, code)
        atten = -level_db(rows, range_bit, code, 1e7/(1 + range_bit))
        if not 4.6e6 <= fc*(1 + range_bit) <= 5.4e6:
            expected.add(f"cutoff_{label}")
        if ripple > 1.5:
            expected.add(f"ripple_{label}")
        if atten < 35:
            expected.add(f"atten_{label}")

        assert run.figures[f"model_fc_{label}_hz"] == pytest.approx(fc, rel=3e-3)
        assert run.measured(f"cutoff_{label}") == pytest.approx(fc/1e6, rel=3e-3)
        gain = 20*np.log10(abs(np.prod([rows[(s, range_bit, code)][2] for s in (1, 2, 3)])))
        assert run.measured(f"gain_{label}") == pytest.approx(gain, abs=1e-3)
        assert run.measured(f"ripple_{label}") == pytest.approx(ripple, abs=0.01)
        assert run.measured(f"atten_{label}") == pytest.approx(atten, abs=0.05)
        steps = [cutoff_hz(rows, range_bit, c + 1)/cutoff_hz(rows, range_bit, c) for c in range(7)]
        assert run.measured(f"trim_order_{label}") == pytest.approx(max(steps), rel=1e-3)
        assert run.measured(f"output_cm_{label}") == pytest.approx(0, abs=1e-9)

    low, high = im3_dbc(rows, code)
    assert run.measured("im3_low_5m") == pytest.approx(low, abs=0.05)
    assert run.measured("im3_high_5m") == pytest.approx(high, abs=0.05)
    assert run.measured("range_ratio") == pytest.approx(0.5, abs=1e-3)
    assert run.measured("finite_outputs") == 0

    assert run.failed() == expected, run.log
    assert run.figures["failures"] == len(expected)
    assert (run.returncode == 0) == (not expected)


def test_swapped_ranges_fail(tmp_path):
    rows = read_rows()
    swapped = {(s, 1 - r, c): value for (s, r, c), value in rows.items()}
    run = run_bench(tmp_path, swapped)
    assert run.returncode != 0 and run.figures["failures"] > 0
    assert {"cutoff_5m", "cutoff_2m5", "range_ratio"} <= run.failed()
    assert run.figures["model_fc_5m_hz"] == pytest.approx(cutoff_hz(rows, 1, 4), rel=3e-3)
    assert run.measured("range_ratio") == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("range_bit, label, pair", [(0, "5m", (0, 1)), (1, "2m5", (6, 7))])
def test_codes_out_of_order_fail(tmp_path, range_bit, label, pair):
    rows = read_rows()
    first, second = pair
    for section in (1, 2, 3):
        rows[(section, range_bit, first)], rows[(section, range_bit, second)] = (
            rows[(section, range_bit, second)], rows[(section, range_bit, first)])
    run = run_bench(tmp_path, rows)
    assert run.returncode != 0 and run.figures["failures"] > 0
    assert f"trim_order_{label}" in run.failed()
    other = "2m5" if range_bit == 0 else "5m"
    assert f"trim_order_{other}" not in run.failed()
    ratio = cutoff_hz(rows, range_bit, second)/cutoff_hz(rows, range_bit, first)
    assert run.measured(f"trim_order_{label}") == pytest.approx(ratio, rel=1e-3)


@pytest.mark.parametrize("code, scale", [(0, 1.1), (7, 0.9)])
def test_range_ratio_off_at_one_code_fails(tmp_path, code, scale):
    rows = changed(read_rows(), range_bit=1, code=code, f0=scale)
    run = run_bench(tmp_path, rows)
    assert run.returncode != 0 and run.failed() == {"range_ratio"}, run.log
    ratio = cutoff_hz(rows, 1, code)/cutoff_hz(rows, 0, code)
    assert run.measured("range_ratio") == pytest.approx(ratio, rel=1e-3)


@pytest.mark.parametrize("s3_scale, q1, q3, peak_side", [(0.8, 0.4, 3.4, True), (0.85, 0.35, 3.6, False)])
def test_ripple_takes_the_larger_side(tmp_path, s3_scale, q1, q3, peak_side):
    rows = changed(read_rows(), section=3, f0=s3_scale, q=q3)
    rows = changed(rows, section=1, q=q1)
    level = level_db(rows, 0, 4, np.linspace(0, 4e6, 40001))
    assert (level.max() > -level.min()) == peak_side
    run = run_bench(tmp_path, rows)
    for range_bit, label in ((0, "5m"), (1, "2m5")):
        assert run.measured(f"ripple_{label}") == pytest.approx(ripple_db(rows, range_bit, 4), abs=0.02)
        assert f"ripple_{label}" in run.failed()


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_gain_off_by_two_fails(tmp_path, scale):
    rows = changed(read_rows(), section=1, gain=scale)
    run = run_bench(tmp_path, rows)
    assert run.returncode != 0 and run.failed() == {"gain_5m", "gain_2m5"}, run.log
    for range_bit, label in ((0, "5m"), (1, "2m5")):
        gain = 20*np.log10(abs(np.prod([rows[(s, range_bit, 4)][2] for s in (1, 2, 3)])))
        assert run.measured(f"gain_{label}") == pytest.approx(gain, abs=1e-3)


@pytest.mark.parametrize("s1_a3, s3_a3", [(2.0e-3, -4.0e-3), (-2.0e-3, 4.0e-2)])
def test_im3_follows_the_cubics(tmp_path, s1_a3, s3_a3):
    rows = changed(changed(read_rows(), section=1, a3=s1_a3), section=3, a3=s3_a3)
    run = run_bench(tmp_path, rows)
    assert run.returncode == 0, run.log
    low, high = im3_dbc(rows)
    assert run.measured("im3_low_5m") == pytest.approx(low, abs=0.05)
    assert run.measured("im3_high_5m") == pytest.approx(high, abs=0.05)


def test_no_cubic_gives_no_products(tmp_path):
    run = run_bench(tmp_path, changed(read_rows(), a3=0.0))
    assert run.returncode == 0 and run.figures["failures"] == 0, run.log
    assert run.measured("im3_low_5m") < -200
    assert run.measured("im3_high_5m") < -200


def test_overflowing_output_fails(tmp_path):
    run = run_bench(tmp_path, changed(read_rows(), section=1, a3=1e300))
    assert run.returncode != 0 and "finite_outputs" in run.failed()
    assert run.measured("finite_outputs") > 0


def unusable_files():
    lines = row_lines(read_rows())
    garbled = lines.copy()
    garbled[20] = " ".join(lines[20].split()[:3] + ["4.36MHz"] + lines[20].split()[4:])
    duplicate = lines.copy()
    duplicate[7] = lines[6]
    zero_q = lines.copy()
    zero_q[30] = " ".join(zero_q[30].split()[:4] + ["0"] + zero_q[30].split()[5:])
    negative_f0 = lines.copy()
    negative_f0[40] = " ".join(lines[40].split()[:3] + ["-2.46e6"] + lines[40].split()[4:])
    extra_column = lines.copy()
    extra_column[3] += " 1.0"
    return {
        "missing": None,
        "garbled": garbled,
        "47 rows": lines[:-1],
        "49 rows": lines + [lines[0]],
        "duplicate": duplicate,
        "zero q": zero_q,
        "negative f0": negative_f0,
        "extra column": extra_column,
    }


@pytest.mark.parametrize("case", list(unusable_files()))
def test_unusable_file_stops_the_model(tmp_path, case):
    lines = unusable_files()[case]
    run = run_bench(tmp_path, text=None if lines is None else "\n".join(lines) + "\n")
    assert run.returncode != 0
    assert "FATAL" in run.log and "failures" not in run.figures
