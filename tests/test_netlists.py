"""The generated netlists in spice/ are the netlister's output, and the wired op-amp differs only in wire loads."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATED = [f"rosbiq_biquad{n}.spice" for n in (1, 2, 3)] + ["rosbiq_opamp_wired.spice"]


def test_generated_netlists_match_their_netlister(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "spice" / "sections.py"), str(tmp_path)], check=True)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (ROOT / "spice" / name).read_text(), name


def test_nodesets_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "benches" / "nodeset.py"), str(tmp_path)], check=True)
    for name in ("nodeset.inc", "nodeset_section.inc"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def elements(text):
    """Element and directive lines, comments and blank lines dropped."""
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def test_wired_op_amp_adds_only_wire_loads():
    plain = elements((ROOT / "spice" / "rosbiq_opamp.spice").read_text())
    wired = elements((ROOT / "spice" / "rosbiq_opamp_wired.spice").read_text())
    loads = [line for line in wired if line.startswith("Cwire_")]
    assert loads, "no wire loads in the wired copy"
    for line in loads:
        assert re.fullmatch(r"Cwire_\w+ \w+ vss \d+(\.\d+)?f", line), line
    rest = [line.replace("rosbiq_opamp_wired", "rosbiq_opamp") for line in wired if not line.startswith("Cwire_")]
    assert rest == plain


def test_drawn_cells_hold_no_ideal_element():
    for name in ("rosbiq_opamp.spice", "rosbiq_biquad3.spice"):
        for line in elements((ROOT / "spice" / name).read_text()):
            assert line[0].upper() in "X.", f"{name}: {line}"
