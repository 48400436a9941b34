"""Measurements of the records on signals with known answers, and their refusals."""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))
import measure  # noqa: E402
import mismatch  # noqa: E402
import model_record  # noqa: E402
import page  # noqa: E402
import trim_table  # noqa: E402
from measure import RecordError  # noqa: E402

GRID = 10**np.arange(np.log10(5e3), np.log10(2e7) + 1e-9, 0.01)


def biquad(freqs, f0, q):
    s = 1j*np.asarray(freqs)/f0
    return 1/(s*s + s/q + 1)


def biquad_delay(freqs, f0, q):
    w0, w = 2*math.pi*f0, 2*math.pi*np.asarray(freqs)
    return (w0/q)*(w0*w0 + w*w)/((w0*w0 - w*w)**2 + (w*w0/q)**2)


def butterworth_step(times, f0):
    """Step response of a second-order Butterworth low-pass."""
    sigma = 2*math.pi*f0/math.sqrt(2)
    damped = sigma
    return 1 - np.exp(-sigma*times)*(np.cos(damped*times) + np.sin(damped*times))


# Group delay and flatness

def test_group_delay_of_a_biquad():
    middle, delay = measure.group_delay(GRID, biquad(GRID, 4.9e6, 2.6))
    expected = biquad_delay(middle, 4.9e6, 2.6)
    assert np.max(np.abs(delay/expected - 1)) < 2e-3
    assert delay[0] == pytest.approx(1/(2.6*2*math.pi*4.9e6), rel=1e-3)


def test_group_delay_of_a_pure_delay_is_positive():
    middle, delay = measure.group_delay(GRID, biquad(GRID, 5e6, 0.7)*np.exp(-2j*math.pi*GRID*100e-9))
    low_band = middle < 1e5
    assert np.all(delay[low_band] == pytest.approx(100e-9 + biquad_delay(middle[low_band], 5e6, 0.7), rel=1e-3))


@pytest.mark.parametrize("rising", [True, False])
def test_flatness_is_largest_less_smallest_in_either_order(rising):
    freqs = np.linspace(1e3, 1e7, 1001)
    delay = 100e-9 + 50e-9*freqs/1e7
    if not rising:
        delay = delay[::-1]
    spread, least, greatest = measure.flatness(freqs, delay, 1e4, 4e6)
    ends = 100e-9 + 50e-9*np.array([1e4, 4e6])/1e7
    if not rising:
        ends = 100e-9 + 50e-9*(1e7 + 1e3 - np.array([1e4, 4e6]))/1e7
    assert spread == pytest.approx(abs(ends[1] - ends[0]), rel=1e-6)
    assert least == pytest.approx(ends.min(), rel=1e-9)
    assert greatest == pytest.approx(ends.max(), rel=1e-9)


def test_flatness_sees_a_peak_inside_the_band():
    freqs = np.linspace(1e3, 1e7, 1001)
    delay = 100e-9 + 30e-9*np.exp(-((freqs - 2e6)/3e5)**2)
    spread, _, greatest = measure.flatness(freqs, delay, 1e4, 4e6)
    assert greatest == pytest.approx(130e-9, rel=1e-6)
    assert spread == pytest.approx(30e-9, rel=1e-4)


def test_flatness_needs_the_whole_band():
    freqs = np.linspace(2e4, 1e7, 100)
    with pytest.raises(RecordError):
        measure.flatness(freqs, np.ones(100), 1e4, 4e6)


# Complex response files

def write_complex(path, freqs, response, header="frequency       response        response"):
    rows = [f"{f:.8e} {h.real:.8e} {h.imag:.8e}" for f, h in zip(freqs, response)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_complex_file_reads_back(tmp_path):
    write_complex(tmp_path / "c.txt", GRID, biquad(GRID, 5e6, 0.7))
    freqs, response = measure.read_complex(tmp_path / "c.txt")
    assert freqs == pytest.approx(GRID, rel=1e-8)
    assert response == pytest.approx(biquad(GRID, 5e6, 0.7), rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "header", "garbled", "short", "columns"])
def test_complex_file_refuses_damage(tmp_path, damage):
    path = tmp_path / "c.txt"
    write_complex(path, GRID, biquad(GRID, 5e6, 0.7))
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "header":
        path.write_text("\n".join(lines[1:]) + "\n")
    elif damage == "garbled":
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short":
        path.write_text("\n".join(lines[:20]) + "\n")
    else:
        lines[40] += " 1.0"
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        measure.read_complex(path)


# Trim choice

def brute_choice(errors):
    return min(errors, key=lambda code: max(abs(errors[code][0]), abs(errors[code][1])))


@pytest.mark.parametrize("swap", [False, True])
def test_trim_walk_follows_the_worse_range_in_either_order(swap):
    # one range alone would pick code 2, the worse of both picks code 1
    errors = {code: (9.0 - 4.5*code, 4.0 - 4.5*code) for code in range(8)}
    if swap:
        errors = {code: (second, first) for code, (first, second) in errors.items()}
    assert measure.trim_walk(errors) == 1 == brute_choice(errors)


@pytest.mark.parametrize("offset, expected", [(-20.0, 7), (-6.0, 5), (0.0, 4), (6.0, 3), (25.0, 0)])
def test_trim_walk_goes_either_way_from_code_4(offset, expected):
    errors = {code: (-offset - 6.0*(code - 4), -offset - 6.5*(code - 4)) for code in range(8)}
    assert measure.trim_walk(errors) == brute_choice(errors) == expected


def test_trim_walk_refuses_a_missing_code():
    with pytest.raises(RecordError):
        measure.trim_walk({code: (10.0 - 3*code, 10.0 - 3*code) for code in range(4, 6)})


def test_boundaries_separate_neighbouring_codes():
    levels = [1.28, 1.19, 1.11, 1.04, 1.0, 0.93, 0.86, 0.80]
    cutoffs = {range_bit: {code: measure.NOMINAL_HZ[range_bit]*(0.97 + 0.02*range_bit)*levels[code]
                           for code in range(8)} for range_bit in (0, 1)}
    sides = trim_table.boundaries(cutoffs, 0.75, 1.3)
    assert len(sides) >= 5
    for side in sides:
        codes = []
        for scale in (side*(1 - 1e-6), side*(1 + 1e-6)):
            errors = {code: (trim_table.error_pct(cutoffs[0][code]/scale, 0),
                             trim_table.error_pct(cutoffs[1][code]/scale, 1)) for code in range(8)}
            codes.append(measure.trim_walk(errors))
        assert codes[0] == codes[1] + 1


# Cutoff and step response

def test_cutoff_of_a_first_order_response():
    def gain(freqs):
        return -10*np.log10(1 + (np.asarray(freqs)/3.3e6)**2)
    expected = 3.3e6*math.sqrt(10**(0.3 + 10*np.log10(1 + (1e4/3.3e6)**2)/10) - 1)
    assert measure.cutoff(gain, 1e4, 4e7) == pytest.approx(expected, rel=1e-6)


def test_cutoff_passes_over_a_peak():
    def gain(freqs):
        return 20*np.log10(np.abs(biquad(freqs, 5e6, 1.5)))
    fine = np.geomspace(1e6, 2e7, 200001)
    response = 20*np.log10(np.abs(biquad(fine, 5e6, 1.5)))
    expected = fine[np.nonzero(response < 20*np.log10(abs(biquad([1e4], 5e6, 1.5)[0])) - 3)[0][0]]
    assert measure.cutoff(gain, 1e4, 4e7) == pytest.approx(expected, rel=1e-4)


def test_cutoff_refuses_a_flat_response():
    with pytest.raises(RecordError):
        measure.cutoff(lambda freqs: np.zeros(len(freqs)), 1e4, 4e7)


@pytest.mark.parametrize("sample_s", [1e-9, 10e-9])
def test_step_response_gives_a_butterworth_cutoff_and_delay(sample_s):
    times = sample_s*np.arange(1, int(8e-6/sample_s) + 1)
    samples = 0.01*butterworth_step(times, 2.5e6)
    def gain(freqs):
        return 20*np.log10(np.abs(measure.step_response(0.0, samples, 0.01, sample_s, freqs)[:, 0]))
    assert measure.cutoff(gain, 1e4, 2e7) == pytest.approx(2.5e6*(10**0.3 - 1)**0.25, rel=2e-5)
    response = measure.step_response(0.0, samples, 0.01, sample_s, GRID[:60])[:, 0]
    middle, delay = measure.group_delay(GRID[:60], response)
    assert delay == pytest.approx(biquad_delay(middle, 2.5e6, 1/math.sqrt(2)), rel=2e-3)


def test_settled_sees_a_moving_tail():
    times = 1e-8*np.arange(1, 401)
    slow = butterworth_step(times, 2e5)
    fast = butterworth_step(times, 5e6)
    assert list(measure.settled(np.column_stack([fast, slow]))) == [True, False]


# IM3 and spread

@pytest.mark.parametrize("low_product, high_product", [(1e-3, 2e-3), (2e-3, 1e-3)])
@pytest.mark.parametrize("tone_low, tone_high", [(1.0, 0.9), (0.9, 1.0)])
def test_im3_takes_worse_product_over_smaller_tone(low_product, high_product, tone_low, tone_high):
    n = np.arange(5000)
    wave = (tone_low*np.sin(2*np.pi*5*n/5000) + tone_high*np.sin(2*np.pi*6*n/5000 + 0.3)
            + low_product*np.cos(2*np.pi*4*n/5000) + high_product*np.sin(2*np.pi*7*n/5000 + 1.0))
    assert measure.im3_dbc(wave, 5, 6)[0] == pytest.approx(20*math.log10(2e-3/0.9), abs=1e-9)


def test_spread_uses_the_sample_deviation():
    least, greatest, mean, sigma = measure.spread([1.0, 2.0, 3.0, 6.0])
    assert (least, greatest, mean) == (1.0, 6.0, 3.0)
    assert sigma == pytest.approx(math.sqrt(14/3))
    with pytest.raises(RecordError):
        measure.spread([1.0])


# Run folders and logs

def make_run(tmp_path, log="signoff sim exit 0\n"):
    folder = tmp_path / "record"
    (folder / "spec" / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "record.commit").write_text("abc1234\n")
    (tmp_path / "record.log").write_text(log)
    return folder


def test_run_reads_its_status(tmp_path):
    run = page.Run(make_run(tmp_path, "ac tt: ...\nsignoff sim exit 1\n"))
    assert run.status == 1 and run.commit == "abc1234"


@pytest.mark.parametrize("damage", ["no status", "no commit"])
def test_run_refuses_a_missing_status_or_commit(tmp_path, damage):
    folder = make_run(tmp_path, "ac tt: ...\n" if damage == "no status" else "signoff sim exit 0\n")
    if damage == "no commit":
        (tmp_path / "record.commit").unlink()
    with pytest.raises(RecordError):
        page.Run(folder)


GOOD_LOG = "\n".join(f"{name} = {value}" for name, value in [
    ("trim_code", 4), ("trim_error_5m_pct", -2.5), ("trim_error_2m5_pct", -1.3), ("fc_5m_mhz", 4.87),
    ("fc_2m5_mhz", 2.467), ("ripple_5m_db", 0.15), ("ripple_2m5_db", 0.19)]) + "\n"


@pytest.mark.parametrize("log, good", [(GOOD_LOG, True), (GOOD_LOG.replace("fc_2m5_mhz = 2.467", "fc_2m5_mhz = nan"), False),
                                       ("Error: no -3 dB point at code 4, range 0\n" + GOOD_LOG, False),
                                       (None, False)])
def test_mismatch_sample_needs_every_figure(tmp_path, log, good):
    run = page.Run(make_run(tmp_path))
    if log is not None:
        (run.folder / "spec" / "ac" / "tt" / "run.log").write_text(log)
    if good:
        assert mismatch.read_sample(run, "tt")["fc_2m5_mhz"] == 2.467
    else:
        with pytest.raises(RecordError):
            mismatch.read_sample(run, "tt")


# Record files of the testbench

def test_record_file_refuses_damage(tmp_path):
    good = "copies step 2\nscale 1.0 1.1\nblock 0 4 10\nbefore 0 0\nsample 0.01 0.01\nend\n"
    path = tmp_path / "r.txt"
    path.write_text(good)
    assert model_record.read_record(path).blocks[0].samples.shape == (1, 2)
    for damaged in (good.replace("end\n", ""), good.replace("0.01 0.01", "0.01"),
                    good.replace("0.01 0.01", "0.01 x"), good.replace("block 0 4 10", "blok 0 4 10")):
        path.write_text(damaged)
        with pytest.raises(RecordError):
            model_record.read_record(path)
    with pytest.raises(RecordError):
        model_record.read_record(tmp_path / "none.txt")


def test_parameter_file_needs_its_searched_code(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# fitted\n1 0 0 5e6 0.7 1 0\n")
    with pytest.raises(RecordError):
        model_record.searched_code(path)
    path.write_text("# ROSBIQ model parameters at corner tt, searched trim code 3\n")
    assert model_record.searched_code(path) == 3


# The record testbench around the model, with rows of known sections

def write_rows(path, f0_scale=1.0, a3=0.0, code_line=4):
    rows = [f"# ROSBIQ model parameters at corner test, searched trim code {code_line}"]
    for section, (f0, q) in {1: (3.7e6, 0.53), 2: (4.4e6, 0.85), 3: (4.9e6, 2.6)}.items():
        for range_bit in (0, 1):
            for code in range(8):
                level = 1.28 - 0.07*code
                rows.append(f"{section} {range_bit} {code} {f0*f0_scale*level/(1 + range_bit):.6e} {q} "
                            f"{-1 if section < 3 else 1} {a3 if section == 3 else 0.0:.6e}")
    path.write_text("\n".join(rows) + "\n")
    return model_record.read_parameters(path)


@pytest.fixture
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")


def test_testbench_cutoffs_match_the_rows(tmp_path, icarus):
    rows = write_rows(tmp_path / "p.txt")
    record = model_record.run(tmp_path / "run", tmp_path / "p.txt", COPIES=2, SCALE_FIRST=0.8,
                              SCALE_LAST=1.25, CODE=2)
    assert [block.range_bit for block in record.blocks] == [0, 1]
    for block in record.blocks:
        measured = model_record.block_cutoffs(block)
        for scale, value in zip(record.values, measured):
            def gain(freqs, scale=scale):
                return 20*np.log10(np.abs(model_record.cascade(rows, block.range_bit, 2, freqs, scale)))
            assert value == pytest.approx(measure.cutoff(gain, 1e4, 4e7), rel=1e-4)
    assert model_record.block_cutoffs(record.blocks[0])[0] > 1.5*model_record.block_cutoffs(record.blocks[0])[1]


def test_testbench_gives_each_copy_its_own_code(tmp_path, icarus):
    write_rows(tmp_path / "p.txt")
    shared = [model_record.block_cutoffs(block)[0] for block in
              model_record.run(tmp_path / "shared", tmp_path / "p.txt", CODE=6).blocks]
    record = model_record.run(tmp_path / "own", tmp_path / "p.txt", COPIES=2, CODES="16")
    assert [block.code for block in record.blocks] == [-1, -1]
    for block, expected in zip(record.blocks, shared):
        first, second = model_record.block_cutoffs(block)
        assert second == pytest.approx(expected, rel=1e-9)
        assert first > 1.2*second


def test_testbench_group_delay_matches_the_rows(tmp_path, icarus):
    rows = write_rows(tmp_path / "p.txt")
    record = model_record.run(tmp_path / "run", tmp_path / "p.txt", CODE=4, DECIMATE=1)
    for block in record.blocks:
        middle, delay = measure.group_delay(GRID, model_record.block_response(block, GRID)[:, 0])
        _, expected = measure.group_delay(GRID, model_record.cascade(rows, block.range_bit, 4, GRID))
        in_band = middle < 0.8*measure.NOMINAL_HZ[block.range_bit]
        # the model's output holds each value for its 1 ns step
        assert np.all(np.abs(delay - expected)[in_band] < 0.6e-9)


def test_testbench_im3_of_a_cubic(tmp_path, icarus):
    write_rows(tmp_path / "p.txt", f0_scale=12.0, a3=0.1)
    record = model_record.run(tmp_path / "run", tmp_path / "p.txt", MODE="tone", COPIES=2,
                              VPP_FIRST=0.3, VPP_LAST=0.6, CODE=4)
    im3 = measure.im3_dbc(record.blocks[0].samples, 5, 6)
    for vpp, value in zip(record.values, im3):
        tone = vpp/4
        assert value == pytest.approx(20*math.log10(0.75*0.1*tone*tone), abs=0.1)


def test_testbench_refuses_a_bad_parameter_file(tmp_path, icarus):
    write_rows(tmp_path / "p.txt")
    lines = (tmp_path / "p.txt").read_text().splitlines()
    (tmp_path / "p.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(RecordError):
        model_record.run(tmp_path / "run", tmp_path / "p.txt", COPIES=1, CODE=4)


def test_testbench_refuses_an_unread_setting(tmp_path, icarus):
    write_rows(tmp_path / "p.txt")
    with pytest.raises(RecordError):
        model_record.run(tmp_path / "run", tmp_path / "p.txt", COPIES=1, CODE=4, SCALE_FIRTS=0.8)


def test_testbench_runs_from_a_relative_folder(tmp_path, icarus, monkeypatch):
    write_rows(tmp_path / "p.txt")
    monkeypatch.chdir(tmp_path)
    record = model_record.run(Path("runs") / "relative", Path("p.txt"), COPIES=1, CODE=4)
    assert len(record.blocks) == 2
