"""Trim search, cutoff, ripple and attenuation on an ideal second-order network."""
import math

import pytest

TRIM_MAIN = 0.7813
TRIM_BRANCHES = (0.3047, 0.1484, 0.0703)


def code_scale(code):
    """Trim conductance of a code over that of code 4 (which is 1.0003)."""
    bits = ((code >> 2) & 1, (code >> 1) & 1, code & 1)
    return TRIM_MAIN + sum(g*(1 - b) for g, b in zip(TRIM_BRANCHES, bits))


def f_3db(f0, q):
    """-3 dB frequency of a second-order low-pass, by bisection on |H|."""
    def loss_db(f):
        x = f/f0
        return 10*math.log10((1 - x*x)**2 + (x/q)**2)
    low, high = 0.01*f0, 100*f0
    for _ in range(200):
        middle = math.sqrt(low*high)
        if loss_db(middle) < 3:
            low = middle
        else:
            high = middle
    return low


def expected_code(f_code4, q, range_ratio):
    best, best_worse = None, None
    for code in range(8):
        f0 = f_code4*code_scale(code)
        errors = (f_3db(f0, q)/5e6 - 1, f_3db(f0/range_ratio, q)/2.5e6 - 1)
        worse = max(abs(e) for e in errors)
        if best is None or worse < best_worse:
            best, best_worse = code, worse
    return best


def test_butterworth_figures(bench):
    run = bench("ac.sp")
    assert run.returncode == 0, run.log[-2000:]
    fig = run.figures
    assert fig["trim_code"] == 4
    fc = 5e6*(10**0.3 - 1)**0.25
    assert fig["fc_5m_mhz"] == pytest.approx(fc/1e6, rel=5e-4)
    assert fig["fc_2m5_mhz"] == pytest.approx(fc/2e6, rel=5e-4)
    assert fig["fc0_5m_mhz"] == pytest.approx(fc/1e6, rel=5e-4)
    assert fig["ripple_5m_db"] == pytest.approx(10*math.log10(1 + 0.8**4), abs=0.005)
    assert fig["ripple_2m5_db"] == pytest.approx(10*math.log10(1 + 0.8**4), abs=0.005)
    assert fig["atten_5m_db"] == pytest.approx(10*math.log10(1 + 2**4), abs=0.02)
    assert fig["atten_2m5_db"] == pytest.approx(10*math.log10(1 + 2**4), abs=0.02)
    for amp in ("s1_oa1", "s1_oa2", "s2_oa1", "s2_oa2", "s3_oa1", "s3_oa2"):
        assert fig[f"cm_{amp}_v"] == pytest.approx(0.85, abs=1e-6)


def test_peaking_ripple_counts_the_peak(bench):
    run = bench("ac.sp", params={"q_ideal": 1.2})
    assert run.returncode == 0, run.log[-2000:]
    q = 1.2
    f0 = 5e6*code_scale(int(run.figures["trim_code"]))
    x = 4e6/f0
    peak = max(-10*math.log10((1 - y*y)**2 + (y/q)**2) for y in [x*k/4000 for k in range(4001)])
    assert run.figures["ripple_5m_db"] == pytest.approx(peak, abs=0.01)


@pytest.mark.parametrize("f_code4, range_ratio, worse_range", [
    (5.3e6, 2.1, "5m"),
    (4.7e6, 2.2, "2m5"),
    (3.5e6, 1.9, "5m"),
    (6.8e6, 1.9, "2m5"),
])
def test_code_follows_the_worse_range(bench, f_code4, range_ratio, worse_range):
    run = bench("ac.sp", params={"f_code4": f_code4, "range_ratio": range_ratio})
    assert run.returncode == 0, run.log[-2000:]
    fig = run.figures
    assert fig["trim_code"] == expected_code(f_code4, 0.70710678, range_ratio)
    errors = {"5m": abs(fig["trim_error_5m_pct"]), "2m5": abs(fig["trim_error_2m5_pct"])}
    assert max(errors, key=errors.get) == worse_range


def test_search_runs_at_nominal_supply(bench):
    # the ideal network does not move with vdd, so only the trim levels can
    run = bench("ac.sp", vdd=1.62)
    assert run.returncode == 0, run.log[-2000:]
    assert run.figures["trim_code"] == 4
    assert run.figures["corner_error_5m_pct"] == pytest.approx(run.figures["trim_error_5m_pct"], abs=0.01)


def test_missing_cutoff_fails(bench):
    run = bench("ac.sp", params={"f_code4": 100e6})
    assert run.returncode != 0
    assert "Error: no -3 dB point" in run.log


def test_dead_common_mode_fails(bench):
    run = bench("ac.sp", params={"cm_offset": -0.06})
    assert run.returncode != 0
    assert "Error: an op-amp output common mode" in run.log
