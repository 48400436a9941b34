"""Start-up settling time on an ideal network whose outputs follow vcm."""
import pytest


def test_settling_follows_late_vcm(bench):
    run = bench("startup.sp")
    assert run.returncode == 0, run.log[-2000:]
    fig = run.figures
    # outputs are vcm itself, within 10 mV after 0.84/0.85 of the vcm ramp
    assert fig["settle_us_ramp1u_ontime"] == 0
    assert fig["settle_us_ramp1u_late"] == pytest.approx(5 + 0.84/0.85 - 1, abs=0.02)
    assert fig["settle_us_ramp100u_late"] == pytest.approx(5 + 84/0.85 - 100, abs=0.1)
    assert fig["settle_us"] == pytest.approx(fig["settle_us_ramp1u_late"])


def test_offset_output_never_settles(bench):
    run = bench("startup.sp", params={"cm_offset": 0.03})
    assert run.returncode == 0, run.log[-2000:]
    assert run.figures["settle_us"] == 1000
    assert run.figures["settle_us_ramp100u_ontime"] == 1000
