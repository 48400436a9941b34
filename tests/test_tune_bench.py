"""The tune bench's reading of its two logs, on logs with known answers."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tune  # noqa: E402


def loop_log(**changes):
    figures = {"vsup": 1.8, "t_tune": 5.0e-7, "t_run": 5.6e-7, "t_done": 9.7e-6,
               "code_before": 5, "code2_v": 0.0, "code1_v": 1.8, "code0_v": 1.8,
               "idd_run": 2.3e-3, "idd_after": 4.5e-5,
               "settle_at": 8.6e-7, "cm_end_mv": 0.7, "cm_pp_mv": 0.06}
    figures.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in figures.items() if value is not None) + "\n"


def test_loop_figures_read_code_time_and_currents():
    found = tune.loop_figures(loop_log())
    assert found["code"] == 3
    assert found["run_us"] == pytest.approx(9.2)
    assert found["replica_run_ua"] == pytest.approx(2300)
    assert found["replica_after_ua"] == pytest.approx(45)
    assert found["replica_startup_us"] == pytest.approx(0.3)


@pytest.mark.parametrize("levels, code", [((1.8, 0.0, 0.0), 4), ((0.0, 0.0, 1.8), 1), ((1.8, 1.8, 0.0), 6)])
def test_code_bits_keep_their_weights(levels, code):
    text = loop_log(code2_v=levels[0], code1_v=levels[1], code0_v=levels[2])
    assert tune.loop_figures(text)["code"] == code


@pytest.mark.parametrize("change", [
    {"t_done": 4.0e-7},          # done before the tune edge
    {"code1_v": 0.9},            # a code pin mid-rail
    {"code_before": 4},          # the mux did not give the trim pins before the run
    {"idd_run": -2.3e-3},        # current of the wrong sign
    {"cm_end_mv": 25.0},         # the replica not settled by the end of the wait
    {"t_run": 1.0e-5},           # run rose after done
    {"idd_after": None},         # a figure missing
    {"vsup": "nan"},             # a figure garbled
])
def test_loop_figures_refuse_a_bad_log(change):
    with pytest.raises(tune.BenchError):
        tune.loop_figures(loop_log(**change))


def test_ac_figures_read_and_refuse():
    good = "trim_code = 3\nfc_latched_5m = 5.01\nfc_latched_2m5 = 2.52\n"
    assert tune.ac_figures(good) == {"code_search": 3, "fc_5m_mhz": 5.01, "fc_2m5_mhz": 2.52}
    for bad in (good.replace("trim_code = 3", "trim_code = 8"),
                good.replace("fc_latched_2m5 = 2.52", "fc_latched_2m5 = -1e-06"),
                good.replace("fc_latched_5m = 5.01\n", "")):
        with pytest.raises(tune.BenchError):
            tune.ac_figures(bad)


def test_ac_deck_applies_the_code_bit_by_bit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    text = tune.ac_deck("header.spice", str(netlist), 6)
    assert "alter vtrim2 dc = 1*$vsup" in text
    assert "alter vtrim1 dc = 1*$vsup" in text
    assert "alter vtrim0 dc = 0*$vsup" in text
