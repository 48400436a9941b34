"""The section netlists in spice/ are the netlister's output."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sections_match_their_netlister(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "spice" / "sections.py"), str(tmp_path)], check=True)
    for n in (1, 2, 3):
        name = f"rosbiq_biquad{n}.spice"
        assert (tmp_path / name).read_text() == (ROOT / "spice" / name).read_text(), name
