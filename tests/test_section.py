"""Q and f0 fit of the section bench on ideal second-order responses."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

FIT = Path(__file__).resolve().parent.parent / "benches" / "section_fit.py"


def write_biquad(path, f0, q, gain=0.98, f_stop=9.84e6):
    freqs = np.linspace(1e4, f_stop, 200)
    s = 1j*freqs/f0
    response = gain/(s*s + s/q + 1)
    rows = [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(freqs, response)]
    Path(path).write_text("\n".join(rows) + "\n")


def run_fit(folder):
    result = subprocess.run([sys.executable, str(FIT)], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


@pytest.mark.parametrize("q_5m, q_2m5", [(2.9, 2.5), (2.5, 2.9)])
def test_fit_of_known_sections(tmp_path, q_5m, q_2m5):
    write_biquad(tmp_path / "section_range0.txt", 4.92e6, q_5m)
    write_biquad(tmp_path / "section_range1.txt", 2.46e6, q_2m5, f_stop=4.92e6)
    code, figures, _ = run_fit(tmp_path)
    assert code == 0
    assert figures["q_5m"] == pytest.approx(q_5m, rel=1e-4)
    assert figures["q_2m5"] == pytest.approx(q_2m5, rel=1e-4)
    assert figures["f0_5m_mhz"] == pytest.approx(4.92, rel=1e-4)
    assert figures["f0_2m5_mhz"] == pytest.approx(2.46, rel=1e-4)
    assert figures["q_max"] == pytest.approx(max(q_5m, q_2m5), rel=1e-4)


def test_garbled_response_fails(tmp_path):
    write_biquad(tmp_path / "section_range0.txt", 4.92e6, 2.6)
    (tmp_path / "section_range1.txt").write_text("1e4 0.98\n2e4 0.98\n")
    code, figures, error = run_fit(tmp_path)
    assert code != 0 and "q_max" not in figures
    assert "expected 3 columns" in error


def test_missing_response_fails(tmp_path):
    write_biquad(tmp_path / "section_range0.txt", 4.92e6, 2.6)
    code, figures, _ = run_fit(tmp_path)
    assert code != 0 and "q_max" not in figures


def test_high_pass_is_refused(tmp_path):
    freqs = np.linspace(1e4, 9.84e6, 200)
    s = 1j*freqs/4.92e6
    response = s*s/(s*s + s/2.6 + 1)
    rows = [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(freqs, response)]
    for name in ("section_range0.txt", "section_range1.txt"):
        (tmp_path / name).write_text("\n".join(rows) + "\n")
    code, figures, _ = run_fit(tmp_path)
    assert code != 0 and "q_max" not in figures
