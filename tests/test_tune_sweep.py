"""The tuning loop's code in the RC sweep record, on levels with known answers."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))
import tune_sweep  # noqa: E402
from measure import NOMINAL_HZ, RecordError  # noqa: E402

STEP = tune_sweep.STEP


def nearest(scale, drift, threshold):
    """The code whose RC lies nearest, in ratio, to the target half a step below the threshold."""
    target = threshold / math.sqrt(STEP)
    return min(range(8), key=lambda code: abs(math.log(scale * drift * STEP ** code / target)))


def test_step_is_the_even_trim_step():
    assert STEP == pytest.approx(1.0698, abs=1e-4)


@pytest.mark.parametrize("code", range(8))
def test_a_die_on_a_level_gets_that_code(code):
    threshold = STEP ** 3 * math.sqrt(STEP)
    scale = STEP ** (3 - code)
    assert tune_sweep.loop_code(scale, 1.0, threshold) == code


@pytest.mark.parametrize("side", [-0.002, 0.002])
def test_either_side_of_each_boundary_gives_the_nearest_code(side):
    threshold = STEP ** 3 * math.sqrt(STEP)
    for scale in tune_sweep.loop_boundaries(1.0, threshold, 0.5, 2.0):
        moved = scale * (1 + side)
        code = tune_sweep.loop_code(moved, 1.0, threshold)
        assert code == nearest(moved, 1.0, threshold)
        # a larger RC ends on a lower code
        other = tune_sweep.loop_code(scale * (1 - side), 1.0, threshold)
        assert (other > code) == (side > 0)


def test_drift_and_rc_product_act_alike():
    threshold = STEP ** 3 * math.sqrt(STEP)
    assert tune_sweep.loop_code(1.0, 1.10, threshold) == tune_sweep.loop_code(1.10, 1.0, threshold) == 2
    assert tune_sweep.loop_code(1.0, 0.97, threshold) == 3


def test_codes_saturate_at_the_ends():
    threshold = STEP ** 3 * math.sqrt(STEP)
    assert tune_sweep.loop_code(0.5, 1.0, threshold) == 7
    assert tune_sweep.loop_code(2.0, 1.0, threshold) == 0


def test_threshold_takes_the_mean_of_both_ranges_in_either_order():
    cutoffs = {0: {3: NOMINAL_HZ[0] * 1.02}, 1: {3: NOMINAL_HZ[1] * 1.00}}
    swapped = {0: {3: NOMINAL_HZ[0] * 1.00}, 1: {3: NOMINAL_HZ[1] * 1.02}}
    expected = STEP ** 3 * math.sqrt(1.02) * math.sqrt(STEP)
    assert tune_sweep.threshold_level(cutoffs, 3) == pytest.approx(expected, rel=1e-12)
    assert tune_sweep.threshold_level(swapped, 3) == pytest.approx(expected, rel=1e-12)


def test_a_filter_that_is_high_at_tt_moves_the_threshold_up():
    # the filter 5% high at code 3 needs more RC, so a die at the nominal product picks a higher code
    high = {range_bit: {3: NOMINAL_HZ[range_bit] * 1.05} for range_bit in (0, 1)}
    on = {range_bit: {3: NOMINAL_HZ[range_bit]} for range_bit in (0, 1)}
    code_high = tune_sweep.loop_code(STEP ** 0, 1.0, tune_sweep.threshold_level(high, 3))
    code_on = tune_sweep.loop_code(STEP ** 0, 1.0, tune_sweep.threshold_level(on, 3))
    assert (code_on, code_high) == (3, 4)


@pytest.mark.parametrize("bad", [(0.0, 1.0, 1.0), (1.0, -1.0, 1.0), (1.0, 1.0, float("nan"))])
def test_loop_code_refuses_a_bad_figure(bad):
    with pytest.raises(RecordError):
        tune_sweep.loop_code(*bad)
