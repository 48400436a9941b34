"""Start-up settling time on an ideal network whose outputs follow vcm."""
import pytest

CASES = {
    # deck: settling on the ideal network, outputs within 10 mV after 0.84/0.85 of the vcm ramp
    "startup.sp": 0.0,
    "startup_late.sp": 5 + 0.84 / 0.85 - 1,
    "startup_slow.sp": 84 / 0.85 - 100,
    "startup_slow_late.sp": 5 + 84 / 0.85 - 100,
}


@pytest.mark.parametrize("deck", sorted(CASES))
def test_settling_follows_vcm(bench, deck):
    run = bench(deck)
    assert run.returncode == 0, run.log[-2000:]
    expected = max(CASES[deck], 0.0)
    assert run.figures["settle_us"] == pytest.approx(expected, abs=0.1 if "slow" in deck else 0.02)


@pytest.mark.parametrize("deck", ["startup.sp", "startup_slow.sp"])
def test_offset_output_never_settles(bench, deck):
    run = bench(deck, params={"cm_offset": 0.03})
    assert run.returncode == 0, run.log[-2000:]
    assert run.figures["settle_us"] == 1000
