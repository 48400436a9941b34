"""Loop-gain probe and phase margin on an op-amp with known two-pole loops."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import stability  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def two_pole_margin(gain, pole1, pole2):
    low, high = 1.0, 1e12
    for _ in range(200):
        f = math.sqrt(low*high)
        magnitude = gain/math.hypot(1, f/pole1)/math.hypot(1, f/pole2)
        low, high = (f, high) if magnitude > 1 else (low, f)
    return 180 - math.degrees(math.atan(low/pole1) + math.atan(low/pole2))


SEGMENTED = {"Rsensep outp cmsense 30k": "Rsensep_1 outp rsp1 15k\nRsensep_2 rsp1 cmsense 15k",
             "Rsensen outn cmsense 30k": "Rsensen_1 outn rsn1 15k\nRsensen_2 rsn1 cmsense 15k"}


def probe_deck(workdir, segmented=False):
    text = (CASES / "two_pole_opamp.spice").read_text()
    if segmented:
        for whole, segments in SEGMENTED.items():
            text = text.replace(whole, segments)
    opamp = stability.probe_opamp(text, "rosbiq_opamp")
    lines = ["two-pole op-amp loop probe", opamp,
             "X1 inp inn outp outn vcm ibias vdd 0 rosbiq_opamp_probe",
             "Vdd vdd 0 1.8", "Vcm vcm 0 0.85",
             "Rfp outp inn 10k", "Rfn outn inp 10k", "Rgp inp vcm 10k", "Rgn inn vcm 10k",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += stability.probe_runs("x1", stability.probe_vectors("x1"), f"{workdir}/probe")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("segmented", [False, True])
def test_margins_of_known_loops(spice, tmp_path, segmented):
    # the sense resistors in series segments must stay on the load side
    run = spice(probe_deck(tmp_path, segmented))
    assert run.returncode == 0, run.log[-2000:]
    freqs, gains = stability.loop_gains(tmp_path / "probe")
    # feedback factor 0.5 on a gain of 1000; the CM sense takes the full output
    assert stability.phase_margin(freqs, gains["diff"]) == pytest.approx(two_pole_margin(500, 1e6, 100e6), abs=0.5)
    assert stability.phase_margin(freqs, gains["cm"]) == pytest.approx(two_pole_margin(100, 1e6, 200e6), abs=0.5)
    expected = 20*math.log10(500/math.hypot(1, 1.4)/math.hypot(1, 0.014))
    assert stability.gain_at(freqs, gains["diff"], 1.4e6) == pytest.approx(expected, abs=0.1)


def synthetic(gain, pole1, pole2):
    freqs = [10**(3 + k/40) for k in range(300)]
    gains = [gain/((1 + 1j*f/pole1)*(1 + 1j*f/pole2)) for f in freqs]
    return freqs, gains


def test_single_crossing_margin():
    freqs, gains = synthetic(1000, 1e5, 30e6)
    assert stability.phase_margin(freqs, gains) == pytest.approx(two_pole_margin(1000, 1e5, 30e6), abs=0.2)


@pytest.mark.parametrize("first, second", [(-120, -160), (-160, -120)])
def test_least_margin_of_several_crossings(first, second):
    # |T| falls through 1, rises through 1 and falls again, with the phase
    # stepping from FIRST to SECOND halfway
    freqs = [10**(5 + k/20) for k in range(81)]
    corners = [(5, 1.0), (6.5, -0.3), (7.5, 0.3), (8.5, -1.0), (9, -1.0)]
    gains = []
    for f in freqs:
        x = math.log10(f)
        for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
            if x0 <= x <= x1:
                level = y0 + (y1 - y0)*(x - x0)/(x1 - x0)
                break
        phase = first if x < 7.5 else second
        gains.append(10**level*complex(math.cos(math.radians(phase)), math.sin(math.radians(phase))))
    assert stability.phase_margin(freqs, gains) == pytest.approx(20, abs=0.01)


def test_no_crossing_gives_none():
    freqs, gains = synthetic(0.5, 1e5, 30e6)
    assert stability.phase_margin(freqs, gains) is None


def test_truncated_data_fails(tmp_path):
    path = tmp_path / "probe_diff_v.txt"
    path.write_text("frequency a a b b c c d d\n1e3 1 0 1 0 1 0\n")
    with pytest.raises(ValueError):
        stability.read_wrdata(path)


def test_opamp_without_sense_net_fails():
    text = (CASES / "two_pole_opamp.spice").read_text().replace("cmsense", "cmnode")
    with pytest.raises(ValueError):
        stability.probe_opamp(text, "rosbiq_opamp")


FLAT_SECTION = """.subckt rosbiq_biquad3 inp inn outp outn vcm vdd vss
X0 band_p xoa1_st1p vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.25
X1 band_p xoa1_pload vdd vdd sky130_fd_pr__pfet_01v8 w=190 l=0.5
X2 band_n xoa1_st1n vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.25
X3 band_p xoa1_rsp1 vss sky130_fd_pr__res_high_po_1p41 l=100
X4 band_p sum_n sky130_fd_pr__cap_mim_m3_1 l=38.57 w=38.57
C0 band_p vss 12.5f
C1 band_n xoa1_zn 3.1f
.ends
"""


def test_flat_probe_splits_only_the_driving_side():
    probed = stability.probe_flat_section(FLAT_SECTION, 3, 1)
    lines = {line.split()[0]: line.split() for line in probed.splitlines() if line and not line.startswith(".")}
    assert lines["X0"][1] == "band_p_drv" and lines["X1"][1] == "band_p_drv"
    assert lines["X2"][1] == "band_n_drv" and lines["C1"][1] == "band_n_drv"
    # the CM sense, the section's capacitor and the wiring stay on the load side
    assert lines["X3"][1] == "band_p" and lines["X4"][1] == "band_p" and lines["C0"][1] == "band_p"
    assert lines["Vbrk_p"][1:3] == ["band_p", "band_p_drv"]
    assert ".subckt rosbiq_biquad3_probe" in probed


def test_flat_probe_without_the_op_amp_fails():
    with pytest.raises(ValueError, match="no driving elements of xoa2"):
        stability.probe_flat_section(FLAT_SECTION, 3, 2)


def test_subckt_text_finds_one_subcircuit():
    netlist = ".subckt other a b\nR1 a b 1\n.ends\n" + FLAT_SECTION
    assert stability.subckt_text(netlist, "rosbiq_biquad3").startswith(".subckt rosbiq_biquad3")
    assert stability.subckt_text(netlist, "rosbiq_biquad2") is None


def test_schematic_section_is_not_taken_for_flat():
    schematic = ".subckt rosbiq_biquad3 inp inn outp outn\nXOA1 sum_p sum_n band_p band_n vcm ibias1 vdd vss rosbiq_opamp\n.ends\n"
    assert stability.is_hierarchical(schematic)
    assert not stability.is_hierarchical(FLAT_SECTION)

