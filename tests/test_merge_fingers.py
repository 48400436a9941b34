"""Folding of an extracted section's parallel fingers."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge_fingers"
SCRIPT = ROOT / "spice" / "merge_fingers.py"


def fold(tmp_path, case):
    out = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(out)],
                         capture_output=True, text=True)
    return run, out


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_identical_fingers_fold_and_swapped_ends_pair_up(tmp_path):
    run, out = fold(tmp_path, "section.spice")
    assert run.returncode == 0, run.stderr
    assert "6 fingers as 3 instances" in run.stdout
    fets = {words[0]: words for words in instances(out.read_text()) if "fet_01v8" in " ".join(words)}
    # X0..X2 are one finger three times, X3 and X4 one end finger twice
    assert fets["X0"][1:5] == ["a", "g", "vss", "vss"] and fets["X0"][-2:] == ["mult=3", "m=3"]
    assert "ad=0.58" in fets["X3"] and "as=1.16" in fets["X3"] and fets["X3"][-1] == "m=2"
    assert fets["X5"][-1] == "m=1"


def test_passives_and_other_lines_stay(tmp_path):
    run, out = fold(tmp_path, "section.spice")
    text = out.read_text()
    assert "X6 b c vss sky130_fd_pr__res_high_po_1p41 l=10" in text
    assert "C0 a vss 1.5f" in text and text.splitlines()[-1] == ".ends"


def test_a_multiplier_already_there_fails(tmp_path):
    run, _ = fold(tmp_path, "multiplied.spice")
    assert run.returncode != 0 and "multiplier" in run.stderr


def test_a_netlist_without_fingers_fails(tmp_path):
    run, _ = fold(tmp_path, "passives.spice")
    assert run.returncode != 0 and "no MOSFET" in run.stderr


def test_a_finger_without_its_geometry_fails(tmp_path):
    run, _ = fold(tmp_path, "no_model.spice")
    assert run.returncode != 0


def test_missing_input_fails(tmp_path):
    run, _ = fold(tmp_path, "absent.spice")
    assert run.returncode != 0
