"""The logic bench's figure reader, its parameter file and its reset test."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def test_figure_known_answer():
    text = "pass first run: done low\nFAIL die 3: code 2, expected 3\nfailures = 12\n$finish called\n"
    assert logic.read_figure(text, "failures") == 12
    assert logic.read_figure("reset_unknown = 0\n", "reset_unknown") == 0


@pytest.mark.parametrize("text", ["", "failures =\n", "failures = 1.5\n", "failures = -1\n", "failures = x\n",
                                  "failures = 0\nfailures = 0\n", "reset_unknown = 0\n"])
def test_figure_garbled_or_missing_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_figure(text, "failures")


def test_parameter_rows_follow_the_levels():
    rows = {tuple(int(word) for word in line.split()[:3]): [float(word) for word in line.split()[3:]]
            for line in logic.parameter_rows()}
    assert len(rows) == 48
    assert rows[1, 0, 0][0] == pytest.approx(3.724e6 / 0.7896, rel=1e-5)
    assert rows[1, 0, 7][0] == pytest.approx(3.724e6 / 1.2664, rel=1e-4)
    assert rows[3, 1, 0][0] == pytest.approx(4.920e6 / 0.7896 / 2, rel=1e-5)
    assert rows[3, 0, 4][1] == pytest.approx(2.629)
    # a higher code is more resistance and a lower f0, one step of 6.98% at a time
    assert rows[2, 0, 3][0] / rows[2, 0, 4][0] == pytest.approx(1.0698, rel=1e-4)


def test_reset_test_passes_on_the_rtl(tmp_path):
    assert logic.read_figure(logic.compile_and_run(tmp_path, logic.RESET_TEST, {}), "reset_unknown") == 0


def test_reset_test_finds_an_output_without_reset(tmp_path, monkeypatch):
    source = (ROOT / "rtl" / "rosbiq_tune_ctrl.sv").read_text()
    line = "      done      <= 1'b0;\n"
    assert source.count(line) == 1
    broken = tmp_path / "rosbiq_tune_ctrl.sv"
    broken.write_text(source.replace(line, ""))
    monkeypatch.setitem(logic.SOURCES, logic.RESET_TEST, [broken, ROOT / "rtl" / "rosbiq_tune_ctrl_reset_tb.sv"])
    assert logic.read_figure(logic.compile_and_run(tmp_path, logic.RESET_TEST, {}), "reset_unknown") >= 1


def test_levels_line():
    logic.check_levels(f"levels main {logic.sections.MAIN:.12f} step {logic.sections.STEP:.12f}\n")
    for text in ["", "levels main 1.0 step 1.0698\n", "levels main x step y\n"]:
        with pytest.raises(logic.BenchError):
            logic.check_levels(text)


def test_unreadable_parameter_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.compile_and_run(tmp_path, logic.TESTBENCH, {"MAIN": "abc"})


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(logic.SOURCES, logic.RESET_TEST, [tmp_path / "missing.sv"])
    with pytest.raises(logic.BenchError):
        logic.compile_and_run(tmp_path, logic.RESET_TEST, {})
