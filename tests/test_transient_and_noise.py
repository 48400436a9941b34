"""Noise integration, tone gain and IM3 arithmetic on ideal networks."""
import cmath
import math

import pytest

from test_ac import code_scale

BOLTZMANN = 1.380649e-23


def response(f, f0, q):
    s = 1j*f/f0
    return 1/(s*s + s/q + 1)


def test_noise_bands_of_a_white_source(bench):
    # 1 Mohm open-circuit noise added straight to the output
    run = bench("noise.sp", params={"noise_ohm": 1e6})
    assert run.returncode == 0, run.log[-2000:]
    density = 4*BOLTZMANN*300.15*1e6
    expected = {
        "noise_uvrms": (1e4, 5e6),
        "noise_10k_100k_uvrms": (1e4, 1e5),
        "noise_100k_5m_uvrms": (1e5, 5e6),
    }
    for name, (low, high) in expected.items():
        assert run.figures[name] == pytest.approx(1e6*math.sqrt(density*(high - low)), rel=0.005)
    for name in ("density_10k_nv", "density_100k_nv", "density_1m_nv", "density_4m_nv"):
        assert run.figures[name] == pytest.approx(1e9*math.sqrt(density), rel=0.005)


def test_noise_density_follows_its_frequency(bench):
    # white noise through the ideal filter: the density at 4 MHz lies on its skirt
    run = bench("noise.sp", params={"noise_ohm": 1e6, "noise_through_filter": 1})
    assert run.returncode == 0, run.log[-2000:]
    white = 1e9*math.sqrt(4*BOLTZMANN*300.15*1e6)
    f0 = 5e6*code_scale(int(run.figures["trim_code"]))
    for name, frequency in (("density_10k_nv", 1e4), ("density_100k_nv", 1e5),
                            ("density_1m_nv", 1e6), ("density_4m_nv", 4e6)):
        expected = white*abs(response(frequency, f0, 0.70710678))
        assert run.figures[name] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("f_code4", [5e6, 1.2e6])
def test_tone_gain(bench, f_code4):
    run = bench("function.sp", params={"f_code4": f_code4})
    assert run.returncode == 0, run.log[-2000:]
    f0 = f_code4*code_scale(int(run.figures["trim_code"]))
    expected = 20*math.log10(abs(response(1e6, f0, 0.70710678)))
    assert run.figures["gain_db"] == pytest.approx(expected, abs=0.01)


def cubic_im3(f0, q, cubic):
    """Products of y = x + a x^3 over the smaller tone, tones through the filter."""
    a1 = 0.15*abs(response(1.0e6, f0, q))
    a2 = 0.15*abs(response(1.2e6, f0, q))
    tone1 = a1 + cubic*(0.75*a1**3 + 1.5*a1*a2**2)
    tone2 = a2 + cubic*(0.75*a2**3 + 1.5*a2*a1**2)
    low = 0.75*cubic*a1*a1*a2
    high = 0.75*cubic*a1*a2*a2
    small = min(tone1, tone2)
    return 20*math.log10(low/small), 20*math.log10(high/small)


@pytest.mark.parametrize("f_code4, q, larger", [
    (5e6, 0.70710678, "low"),
    (1.1e6, 3.0, "high"),
])
def test_im3_of_a_cubic(bench, f_code4, q, larger):
    run = bench("im3.sp", params={"f_code4": f_code4, "q_ideal": q, "cubic": 0.6})
    assert run.returncode == 0, run.log[-2000:]
    f0 = f_code4*code_scale(int(run.figures["trim_code"]))
    low, high = cubic_im3(f0, q, 0.6)
    assert run.figures["im3_low_dbc"] == pytest.approx(low, abs=0.05)
    assert run.figures["im3_high_dbc"] == pytest.approx(high, abs=0.05)
    assert run.figures["im3_dbc"] == pytest.approx(max(low, high), abs=0.05)
    assert (low > high) == (larger == "low")


def test_im3_floor_of_a_linear_network(bench):
    run = bench("im3.sp")
    assert run.returncode == 0, run.log[-2000:]
    assert run.figures["im3_dbc"] < -70
