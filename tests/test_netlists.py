"""The generated netlists in spice/ are the netlister's output, and the drawn cells hold no ideal element."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATED = [f"rosbiq_biquad{n}.spice" for n in (1, 2, 3)]


def test_generated_netlists_match_their_netlister(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "spice" / "sections.py"), str(tmp_path)], check=True)
    for name in GENERATED:
        assert (tmp_path / name).read_text() == (ROOT / "spice" / name).read_text(), name


def elements(text):
    """Element and directive lines, comments and blank lines dropped."""
    return [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def test_drawn_cells_hold_no_ideal_element():
    for name in ["rosbiq_opamp.spice"] + [f"rosbiq_biquad{n}.spice" for n in (1, 2, 3)]:
        for line in elements((ROOT / "spice" / name).read_text()):
            assert line[0].upper() in "X.", f"{name}: {line}"
