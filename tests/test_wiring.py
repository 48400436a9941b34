"""Wiring capacitance of each net and the p and n spread of each pair, on a small extracted netlist."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

CASE = ROOT / "tests" / "cases" / "wiring_section.spice"


def test_known_totals():
    totals = wiring.net_wiring(CASE.read_text())
    assert totals["sum_p"] == pytest.approx(100.0)
    assert totals["sum_n"] == pytest.approx(90.0)
    assert totals["int_n"] == pytest.approx(52.0)
    assert totals["vss"] == pytest.approx(272.0)


def test_spread_sign_follows_the_heavier_side():
    spreads = {p: spread for p, _, _, _, spread in wiring.pair_spreads(wiring.net_wiring(CASE.read_text()))}
    assert spreads["sum_p"] == pytest.approx(10.0)
    assert spreads["int_p"] == pytest.approx(-100 * 2 / 52)
    assert set(spreads) == {"sum_p", "int_p"}


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        wiring.net_wiring("Cw0 sum_p vss ten\n")


def test_netlist_without_capacitors_fails():
    with pytest.raises(ValueError):
        wiring.net_wiring("X0 a b vss sky130_fd_pr__res_high_po_1p41 l=10\n")


def test_missing_file_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "wiring.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
