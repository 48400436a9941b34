"""Common-mode windows of start-up records with known bursts, and refusals."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))
import cm_windows  # noqa: E402
from cm_windows import AMPLIFIERS  # noqa: E402

SCRIPT = ROOT / "records" / "cm_windows.py"
US = 1e-6
RAMP = 100*US


def grid(stop):
    """Steps of 1, 2 and 3 ns in turn, as uneven as ngspice's, and a point on every whole microsecond."""
    steps = np.resize(np.array([1e-9, 2e-9, 3e-9]), int(stop/2e-9) + 1)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return np.union1d(times[times < stop], np.arange(round(stop/US) + 1)*US)


def burst(times, start_us, peak_to_peak, frequency=8e6, windows=5):
    """A sine of the given peak-to-peak from start_us for a number of 1 us windows, zero elsewhere."""
    start = start_us*US
    inside = (times >= start) & (times < start + windows*US)
    return np.where(inside, 0.5*peak_to_peak*np.sin(2*math.pi*frequency*(times - start)), 0.0)


def write(path, times, swings=None, columns=None):
    """A wrdata record with vdd ramping to 1.8 V over 100 us and every CM at 0.85 V plus its swing."""
    swings = swings or {}
    data = {"time": times, "v(vdd)": 1.8*np.minimum(times/RAMP, 1.0)}
    for name in AMPLIFIERS:
        data[name] = 0.85 + swings.get(name, np.zeros_like(times))
    columns = columns or list(data)
    rows = np.column_stack([data[name] for name in columns])
    text = " " + " ".join(columns) + "\n" + "\n".join(" " + " ".join(f"{value:.10e}" for value in row) for row in rows)
    path.write_text(text + "\n")
    return path


def cuts_of(path):
    return cm_windows.windows(cm_windows.read_record(path), US)


def script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def test_constant_common_mode_has_no_swing(tmp_path):
    cuts = cuts_of(write(tmp_path / "cm.txt", grid(20*US)))
    assert len(cuts) == 20
    assert all(window.swing(name) == 0 for window in cuts for name in AMPLIFIERS)
    assert cm_windows.over(cuts, 0.05) == []
    assert cm_windows.hints(cuts[3], "cm_s1_oa1") == (0, None)


def test_burst_is_found_in_its_windows_only(tmp_path):
    times = grid(50*US)
    cuts = cuts_of(write(tmp_path / "cm.txt", times, {"cm_s2_oa1": burst(times, 40, 0.2)}))
    assert cm_windows.over(cuts, 0.05) == [("cm_s2_oa1", index) for index in range(40, 45)]
    for index in range(40, 45):
        assert cuts[index].start == pytest.approx(index*US)
        assert cuts[index].swing("cm_s2_oa1") == pytest.approx(0.2, rel=0.02)
        count, frequency = cm_windows.hints(cuts[index], "cm_s2_oa1")
        assert 15 <= count <= 17
        assert frequency == pytest.approx(8e6, rel=0.02)
    assert cuts[39].swing("cm_s2_oa1") < 1e-3
    assert cuts[45].swing("cm_s2_oa1") < 1e-3


@pytest.mark.parametrize("reverse", [False, True])
def test_each_worst_in_either_column_order(tmp_path, reverse):
    times = grid(100*US)
    first = burst(times, 86, 0.12, windows=1) + burst(times, 95, 0.30, windows=1)
    second = burst(times, 86, 0.25, windows=1) + burst(times, 95, 0.08, windows=1)
    columns = ["time", "v(vdd)"] + (AMPLIFIERS[::-1] if reverse else AMPLIFIERS)
    cuts = cuts_of(write(tmp_path / "cm.txt", times, {"cm_s1_oa2": first, "cm_s3_oa1": second}, columns))
    worst = cm_windows.worst_above(cuts, "cm_s1_oa2", 1.5)
    assert worst.start == pytest.approx(95*US)
    assert worst.swing("cm_s1_oa2") == pytest.approx(0.30, rel=0.02)
    worst = cm_windows.worst_above(cuts, "cm_s3_oa1", 1.5)
    assert worst.start == pytest.approx(86*US)
    assert worst.swing("cm_s3_oa1") == pytest.approx(0.25, rel=0.02)


def test_vdd_of_each_window(tmp_path):
    times = grid(100*US)
    # only window 84 lies wholly above 1.5 V, since window 83 starts at 1.494 V
    swing = burst(times, 30, 0.2, windows=1) + burst(times, 83, 0.3, windows=1) + burst(times, 84, 0.1, windows=1)
    path = write(tmp_path / "cm.txt", times, {"cm_s2_oa2": swing})
    cuts = cuts_of(path)
    assert (cuts[40].vdd_start, cuts[40].vdd_end) == pytest.approx((0.72, 0.738), abs=1e-6)
    worst = cm_windows.worst_above(cuts, "cm_s2_oa2", 1.5)
    assert worst.start == pytest.approx(84*US)
    assert (worst.vdd_start, worst.vdd_end) == pytest.approx((1.512, 1.530), abs=1e-6)
    assert cm_windows.worst_above(cuts, "cm_s2_oa2", 1.45).start == pytest.approx(83*US)

    result = script(path, "--vdd-above", "1.5")
    assert result.returncode == 0, result.stderr
    assert "| cm_s2_oa2 | 100.0 | 84.00 | 1.512 to 1.530 |" in result.stdout
    assert "| cm_s2_oa2 | 30.00 | 0.540 to 0.558 | 200.0 |" in result.stdout


def test_next_window_hint(tmp_path):
    times = grid(50*US)
    growing = sum(burst(times, 40 + index, 0.1*(1 + 0.5*index), windows=1) for index in range(5))
    result = script(write(tmp_path / "cm.txt", times, {"cm_s3_oa2": growing}))
    assert result.returncode == 0, result.stderr
    rows = [line.split(" | ") for line in result.stdout.splitlines() if line.startswith("| cm_s3_oa2 | 4")]
    assert [row[1] for row in rows] == ["40.00", "41.00", "42.00", "43.00", "44.00"]
    assert [row[-1].split(",")[0] for row in rows] == ["not smaller"]*4 + ["smaller"]


@pytest.mark.parametrize("damage", ["missing", "column", "garbled", "short"])
def test_damaged_record_fails(tmp_path, damage):
    path = write(tmp_path / "cm.txt", grid(3*US))
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "column":
        path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    elif damage == "garbled":
        lines[500] = lines[500].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text("\n".join(lines[:2]) + "\n")
    result = script(path)
    assert result.returncode != 0
    assert result.stderr.startswith("cm_windows record failed: ")
    assert {"missing": "missing", "column": "no column cm_s3_oa2", "garbled": ":501: not a number",
            "short": "1 rows"}[damage] in result.stderr
