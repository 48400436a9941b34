"""The standard-cell writer: kit pin order, supplies, dropped taps, and refused netlists."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "spice"))

import stdcells  # noqa: E402

PORTS = ("clk", "rst_n", "d", "q", "qb")


def kit_pins(cell):
    """The kit's own .subckt line for one cell, read apart from the writer."""
    for line in Path(stdcells.CELLS).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AssertionError(f"{cell} not in the kit")


@pytest.fixture(scope="module")
def tiny():
    text, dropped = stdcells.build(CASES / "stdcells_tiny.v", top="tiny", ports=PORTS)
    return text, dropped


def instance(text, cell):
    lines = [line.split() for line in text.splitlines() if line.startswith("X") and line.endswith(cell)]
    assert len(lines) == 1, cell
    return lines[0][1:-1]


def test_flip_flop_follows_the_kit_pin_order(tiny):
    text, _ = tiny
    assert kit_pins("sky130_fd_sc_hd__dfrtp_1") == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert instance(text, "sky130_fd_sc_hd__dfrtp_1") == ["clk", "d", "rst_n", "vss", "vss", "vdd", "vdd", "state_0"]
    assert instance(text, "sky130_fd_sc_hd__inv_1") == ["state_0", "vss", "vss", "vdd", "vdd", "qb"]


def test_subckt_ports_and_used_cells(tiny):
    text, dropped = tiny
    assert ".subckt tiny clk rst_n d q qb vdd vss" in text.splitlines()
    defined = sorted(line.split()[1] for line in text.splitlines() if line.startswith(".subckt"))
    assert defined == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "tiny"]
    assert sorted(dropped) == ["sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__tapvpwrvgnd_1"]


def test_garbled_netlist_fails(tmp_path):
    out = tmp_path / "out.spice"
    with pytest.raises(stdcells.NetlistError):
        stdcells.build(CASES / "stdcells_garbled.v", top="tiny", ports=PORTS)
    assert stdcells.main([str(CASES / "stdcells_garbled.v"), str(out), "--top", "tiny"]) != 0
    assert not out.exists()


def test_missing_netlist_and_wrong_ports_fail(tmp_path):
    with pytest.raises(stdcells.NetlistError):
        stdcells.build(tmp_path / "none.v", top="tiny", ports=PORTS)
    with pytest.raises(stdcells.NetlistError):
        stdcells.build(CASES / "stdcells_tiny.v", top="tiny", ports=("clk", "rst_n", "d", "q"))
