"""Section fits, a3 extraction and parameter file of the model bench, on ideal sections."""
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# f0 at code 4 in the 5 MHz range, Q, gain, a3
DESIGN = {1: (3.724e6, 0.5332, -1.0, 0.02), 2: (4.362e6, 0.8534, 1.2, -0.03), 3: (4.920e6, 2.629, -0.8, 0.01)}
FLIPPED = {1: (3.724e6, 0.5332, 1.0, -0.02), 2: (4.362e6, 0.8534, -1.2, 0.03), 3: (4.920e6, 2.629, 0.8, -0.01)}
FIRST_ONLY = {1: (3.724e6, 0.5332, 1.0, 0.05), 2: (4.362e6, 0.8534, 1.0, 0.0), 3: (4.920e6, 2.629, 1.0, 0.0)}


def sweep(rng):
    stop = model.SWEEP_STOP[rng]
    count = int(round(model.POINTS_PER_DECADE*math.log10(stop/model.SWEEP_START)))
    return model.SWEEP_START*10**(np.arange(count + 1)/model.POINTS_PER_DECADE)


def trim_scale(code):
    """Trim conductance against code 4, as the ideal network's own."""
    bits = [(code >> bit) & 1 for bit in (2, 1, 0)]
    return 0.7813 + 0.3047*(1 - bits[0]) + 0.1484*(1 - bits[1]) + 0.0703*(1 - bits[2])


def section_f0(f0, rng, code):
    return f0*trim_scale(code)/(1 + rng)


def write_sweeps(folder, sections):
    for rng in model.RANGES:
        freqs = sweep(rng)
        for code in model.CODES:
            vectors = [np.ones(len(freqs), dtype=complex)]
            for f0, q, gain, _ in sections.values():
                vectors.append(vectors[-1]*model.biquad(freqs, section_f0(f0, rng, code), q, gain))
            rows = [" frequency " + " ".join(f"{name} {name}" for name in model.CHAIN)]
            for k, freq in enumerate(freqs):
                rows.append(f" {freq:.10e} " + " ".join(f"{v[k].real:.10e} {v[k].imag:.10e}" for v in vectors))
            (Path(folder) / model.sweep_file(rng, code)).write_text("\n".join(rows) + "\n")


def two_tone_log(sections, code):
    """Phasor lines of the chain's periodic steady state, as the deck prints them.

    The sections run in the frequency domain over one 5 us period and each
    cubic in the time domain. ngspice's phases are those of a sine, so a
    cosine phasor is turned by 90 degrees.
    """
    points = 4000
    time = np.arange(points)/points/model.FUNDAMENTAL
    freqs = np.fft.rfftfreq(points, 1/points/model.FUNDAMENTAL)
    lines = []
    for rng in model.RANGES:
        signal = sum(model.TONE_V*np.sin(2*math.pi*tone*model.FUNDAMENTAL*time) for tone in model.TONES)
        for section, (f0, q, gain, a3) in sections.items():
            linear = np.fft.irfft(np.fft.rfft(signal)*model.biquad(freqs, section_f0(f0, rng, code), q, gain),
                                  points)
            signal = linear + a3*linear**3
            spectrum = np.fft.rfft(signal)*2/points
            for harmonic in model.HARMONICS:
                value = spectrum[harmonic]
                lines.append(f"phasor {rng} {section} {harmonic} {abs(value):.6e} "
                             f"{math.degrees(cmath.phase(value)) + 90:.6f}")
    return lines


def good_log(sections, code=4):
    lines = [f"trim_code = {code}", "fc_5m_mhz = 4.87141", "fc_2m5_mhz = 2.46721"]
    lines += [f"cm_{amp}_v = 0.849" for amp in ("s1_oa1", "s1_oa2", "s2_oa1", "s2_oa2", "s3_oa1", "s3_oa2")]
    return "\n".join(lines + two_tone_log(sections, code)) + "\n"


# Fits

@pytest.mark.parametrize("f0, q, gain", [(4.92e6, 2.629, 0.985), (2.46e6, 2.629, 0.985),
                                         (3.724e6, 0.5332, -1.37), (1.862e6, 0.8534, 0.42)])
def test_fit_recovers_known_section(f0, q, gain):
    freqs = sweep(0)
    fitted = model.fit(freqs, model.biquad(freqs, f0, q, gain))
    assert fitted[0] == pytest.approx(f0, rel=1e-4)
    assert fitted[1] == pytest.approx(q, rel=1e-4)
    assert fitted[2] == pytest.approx(gain, rel=1e-4)
    assert fitted[3] < 1e-6


def test_fit_follows_magnitude_under_excess_phase():
    # 10 ns of delay turns the phase by 18 degrees at 5 MHz and leaves |H| alone
    freqs = sweep(0)
    response = model.biquad(freqs, 4.92e6, 2.629, 0.985)*np.exp(-2j*math.pi*freqs*10e-9)
    f0, q, gain, _ = model.fit(freqs, response)
    assert f0 == pytest.approx(4.92e6, rel=1e-4)
    assert q == pytest.approx(2.629, rel=1e-4)
    assert gain == pytest.approx(0.985, rel=1e-4)


def test_fourth_order_response_is_refused():
    freqs = sweep(0)
    response = model.biquad(freqs, 4.0e6, 0.6, 1.0)*model.biquad(freqs, 4.5e6, 1.3, 1.0)
    with pytest.raises(model.BenchError):
        model.fit(freqs, response)


def test_high_pass_is_refused():
    freqs = sweep(0)
    s = 1j*freqs/4.92e6
    with pytest.raises(model.BenchError):
        model.fit(freqs, s*s/(s*s + s/2.6 + 1))


def test_cutoff_of_butterworth_sections():
    # exactly -3 dB, as the trim search measures it, so a hair below f0
    one = model.cascade_cutoff([(4.92e6, 1/math.sqrt(2), -0.7)])
    assert one == pytest.approx(4.92e6*(10**0.3 - 1)**0.25, rel=1e-6)
    two = model.cascade_cutoff([(4.92e6, 1/math.sqrt(2), 1.0), (4.92e6, 1/math.sqrt(2), 1.0)])
    assert two == pytest.approx(4.92e6*(10**0.15 - 1)**0.25, rel=1e-6)


# a3

@pytest.mark.parametrize("a3", [2e-3, -5e-4])
def test_third_order_of_first_order_phasors(a3):
    # exact first-order products of a section that carries its input's products on
    tone1, tone2 = cmath.rect(0.14, 0.3), cmath.rect(0.13, -0.4)
    previous = {4: cmath.rect(3e-6, 1.0), 7: cmath.rect(2e-6, -2.0)}
    response = {4: cmath.rect(1.1, -0.2), 7: cmath.rect(0.9, -0.7)}
    phasors = {5: tone1, 6: tone2,
               4: response[4]*previous[4] + 0.75*a3*tone1*tone1*tone2.conjugate(),
               7: response[7]*previous[7] + 0.75*a3*tone2*tone2*tone1.conjugate()}
    assert model.third_order(phasors, previous, response.get) == pytest.approx(a3, rel=1e-9)
    # dropping the carried products gives a different a3
    assert model.third_order(phasors, None, response.get) != pytest.approx(a3, rel=0.1)


@pytest.mark.parametrize("sections", [DESIGN, FLIPPED], ids=["design", "flipped"])
def test_corner_fit_of_ideal_chain(tmp_path, sections):
    write_sweeps(tmp_path, sections)
    figures, cm_lines, phasors = model.read_log(good_log(sections))
    rows, worst = model.fit_corner(tmp_path, figures["trim_code"], phasors)
    assert worst < 1e-4 and len(cm_lines) == 6
    for (section, rng, code), (f0, q, gain, a3) in rows.items():
        design_f0, design_q, design_gain, design_a3 = sections[section]
        assert f0 == pytest.approx(section_f0(design_f0, rng, code), rel=1e-4)
        assert q == pytest.approx(design_q, rel=1e-4)
        assert gain == pytest.approx(design_gain, rel=1e-4)
        # first order in a3, so the cross products of the chain leave about 1%
        assert a3 == pytest.approx(design_a3, rel=0.02)


def test_products_of_first_section_are_carried(tmp_path):
    write_sweeps(tmp_path, FIRST_ONLY)
    _, _, phasors = model.read_log(good_log(FIRST_ONLY))
    rows, _ = model.fit_corner(tmp_path, 4, phasors)
    for rng in model.RANGES:
        assert rows[1, rng, 4][3] == pytest.approx(0.05, rel=0.02)
        assert abs(rows[2, rng, 4][3]) < 1e-6
        assert abs(rows[3, rng, 4][3]) < 1e-6


# Figures at the searched code

def rows_with(q_by_key):
    rows = {(section, rng, code): [4e6/(1 + rng), 0.6, 1.0, 0.0]
            for section in model.SECTIONS for rng in model.RANGES for code in model.CODES}
    for key, q in q_by_key.items():
        rows[key][1] = q
    return rows


@pytest.mark.parametrize("q_by_key, expected", [
    ({(3, 0, 4): 2.9, (1, 1, 4): 0.8, (3, 0, 0): 5.0}, 2.9),
    ({(3, 0, 4): 0.8, (1, 1, 4): 2.9, (1, 1, 7): 5.0}, 2.9),
])
def test_q_max_is_highest_at_searched_code(q_by_key, expected):
    figures = dict(model.summary(rows_with(q_by_key), 4, {0: 4.0, 1: 2.0}, {0: 4.0e6, 1: 2.0e6}))
    assert figures["q_max"] == pytest.approx(expected)


@pytest.mark.parametrize("modelled, expected", [({0: 4.04e6, 1: 1.96e6}, (1.0, 2.0)),
                                                ({0: 3.92e6, 1: 2.02e6}, (2.0, 1.0))])
def test_cutoff_error_either_side(modelled, expected):
    figures = dict(model.summary(rows_with({}), 4, {0: 4.0, 1: 2.0}, modelled))
    assert figures["fc_error_5m_pct"] == pytest.approx(expected[0])
    assert figures["fc_error_2m5_pct"] == pytest.approx(expected[1])


# Inputs that must fail

def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path, DESIGN)
    (tmp_path / model.sweep_file(1, 6)).unlink()
    _, _, phasors = model.read_log(good_log(DESIGN))
    with pytest.raises(model.BenchError, match="missing"):
        model.fit_corner(tmp_path, 4, phasors)


def test_garbled_sweep_fails():
    with pytest.raises(model.BenchError, match="columns"):
        model.read_sweep(CASES / "model_sweep_garbled.txt")


@pytest.mark.parametrize("damage", ["header", "word", "nan", "short"])
def test_damaged_sweep_fails(tmp_path, damage):
    write_sweeps(tmp_path, DESIGN)
    path = tmp_path / model.sweep_file(0, 4)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("s2", "s3")
    elif damage == "word":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "nan":
        lines[5] = " ".join(["nan"] + lines[5].split()[1:])
    else:
        lines = lines[:10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.BenchError):
        model.read_sweep(path)


@pytest.mark.parametrize("damage", ["sentinel", "unset", "no_phasor", "no_code", "no_cm"])
def test_damaged_log_fails(damage):
    lines = good_log(DESIGN).splitlines()
    if damage == "sentinel":
        lines = ["phasor 1 2 7 -1 0" if line.startswith("phasor 1 2 7") else line for line in lines]
    elif damage == "unset":
        lines = [line.replace("2.46721", "$fc_0_1") for line in lines]
    elif damage == "no_phasor":
        lines = [line for line in lines if not line.startswith("phasor 0 3 4")]
    elif damage == "no_code":
        lines = lines[1:]
    else:
        lines = [line for line in lines if not line.startswith("cm_s2_oa1")]
    with pytest.raises(model.BenchError):
        model.read_log("\n".join(lines))


TB_OUTPUT = "cutoff_5m 4.875 MHz PASS\nmodel_fc_5m_hz = 4875000.5\nmodel_fc_2m5_hz = 2468203.2\nfailures = 0\n"


def test_testbench_figures_are_read():
    assert model.read_testbench(TB_OUTPUT) == {"model_fc_5m_hz": 4875000.5, "model_fc_2m5_hz": 2468203.2,
                                               "failures": 0.0}


@pytest.mark.parametrize("damage", [("failures = 0\n", ""), ("model_fc_2m5_hz = 2468203.2", "model_fc_2m5_hz = nan?")])
def test_damaged_testbench_output_fails(damage):
    with pytest.raises(model.BenchError):
        model.read_testbench(TB_OUTPUT.replace(*damage))


# Parameter file

def test_parameter_file_has_every_row_once(tmp_path):
    rows = {(section, rng, code): [section_f0(DESIGN[section][0], rng, code), 0.5 + section, -1.0, 1e-3]
            for section in model.SECTIONS for rng in model.RANGES for code in model.CODES}
    path = tmp_path / "params.txt"
    model.write_parameters(path, rows, "ss_hot", 3)
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    data = [line.split() for line in lines if line and not line.startswith("#")]
    assert any("ss_hot" in line and "code 3" in line for line in comments)
    assert len(data) == 48 and all(len(words) == 7 for words in data)
    assert {tuple(int(word) for word in words[:3]) for words in data} == set(rows)
    first = next(words for words in data if words[:3] == ["2", "1", "7"])
    assert float(first[3]) == pytest.approx(rows[2, 1, 7][0], rel=1e-6)
    assert float(first[5]) == -1.0


@pytest.mark.parametrize("damage", ["missing", "zero_q"])
def test_parameter_file_refuses_bad_rows(tmp_path, damage):
    rows = {(section, rng, code): [4e6, 0.7, 1.0, 0.0]
            for section in model.SECTIONS for rng in model.RANGES for code in model.CODES}
    if damage == "missing":
        del rows[3, 1, 0]
    else:
        rows[3, 1, 0][1] = 0.0
    with pytest.raises(model.BenchError):
        model.write_parameters(tmp_path / "params.txt", rows, "tt", 4)


# The deck, on the ideal network

def test_deck_takes_missing_sections_from_spice():
    lone = ".subckt rosbiq_biquad3 inp inn\nR1 inp inn 1k\n.ends\n"
    text = model.deck_text(lone, "header.spice", "cells.spice")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    for cell in ("rosbiq_biquad1", "rosbiq_biquad2", "rosbiq_core"):
        assert str(model.SPICE / f"{cell}.spice") in includes
    assert not any("rosbiq_biquad3" in include for include in includes)
    assert sum(line.startswith("wrdata ") for line in text.splitlines()) == 16
    assert "fourier21[2]" in text and "tran 2n 10u 4.99u 2n" in text


def test_deck_on_ideal_sections(spice, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    case = CASES / "ideal_sections.spice"
    run = spice(model.deck_text(case.read_text(), header, case))
    assert run.returncode == 0, run.log[-2000:]
    figures, _, phasors = model.read_log(run.log)
    code = figures["trim_code"]
    rows, _ = model.fit_corner(tmp_path, code, phasors)
    # the network's parameters are DESIGN's
    for (section, rng, each), (f0, q, gain, a3) in rows.items():
        assert f0 == pytest.approx(section_f0(DESIGN[section][0], rng, each), rel=1e-4)
        assert q == pytest.approx(DESIGN[section][1], rel=1e-4)
        assert gain == pytest.approx(DESIGN[section][2], rel=1e-4)
        assert a3 == pytest.approx(DESIGN[section][3], rel=0.03)
    for rng, name in model.RANGES.items():
        stages = [rows[section, rng, code][:3] for section in model.SECTIONS]
        assert model.cascade_cutoff(stages)/1e6 == pytest.approx(figures[f"fc_{name}_mhz"], rel=1e-3)


@pytest.mark.parametrize("status, failures", [(0, 0), (1, 1), (1, 3)])
def test_testbench_exit_agrees_with_its_count(status, failures):
    model.check_exit(status, failures)


@pytest.mark.parametrize("status, failures", [(1, 0), (0, 2)])
def test_testbench_exit_that_disagrees_fails(status, failures):
    with pytest.raises(model.BenchError):
        model.check_exit(status, failures)
