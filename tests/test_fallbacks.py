"""Fallback counts of ngspice logs in a small run folder with known counts, and refusals."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))
import fallbacks  # noqa: E402
from fallbacks import Count  # noqa: E402
from measure import RecordError  # noqa: E402

RUN = ROOT / "tests" / "cases" / "fallbacks" / "run"
SCRIPT = ROOT / "records" / "fallbacks.py"


def script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


def test_counts_of_every_corner():
    found = {(bench, corner, sample): (count, [path.name for path in failed])
             for bench, corner, sample, count, failed in fallbacks.count_run(RUN)}
    assert found == {
        ("ac", "tt", 1): (Count(logs=1, transient=1, failed=1, gmin=1), ["run.log"]),
        ("op", "ss_cold", None): (Count(logs=1), []),
        ("op", "tt", None): (Count(logs=1, transient=2, gmin=1), []),
        # the loop deck below s3/ is read, and command.log is no ngspice log
        ("stability", "tt", None): (Count(logs=2, transient=1, failed=1, source=1), ["loop_s3_oa2.log"]),
    }


def test_table_and_total():
    result = script(RUN)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == ("| Bench | Corner | Sample | Logs | Transient op | Transient op failed "
                        "| Source stepping | Gmin stepping |")
    assert "| op | tt |  | 1 | 2 | 0 | 0 | 1 |" in lines
    assert "| Total |  |  | 5 | 4 | 2 | 1 | 2 |" in lines
    assert sum(line.startswith("- ") for line in lines) == 2


def test_total_only_adds_every_folder(copy):
    assert script("--total-only", RUN).stdout == "4\n"
    shutil.rmtree(copy / "spec" / "stability")
    assert script("--total-only", RUN, copy).stdout == "7\n"


def test_missing_folder_fails(tmp_path):
    result = script(tmp_path / "absent")
    assert result.returncode != 0
    assert "absent: missing" in result.stderr


@pytest.mark.parametrize("depth", ["bare", "corners"])
def test_folder_without_logs_fails(tmp_path, depth):
    if depth == "corners":
        (tmp_path / "spec" / "op" / "tt").mkdir(parents=True)
        (tmp_path / "spec" / "op" / "tt" / "run.sp").write_text("* deck\n")
    result = script(tmp_path)
    assert result.returncode != 0
    assert ("no spec folder" if depth == "bare" else "no ngspice logs") in result.stderr


@pytest.mark.parametrize("data", [b"\x00\x17binary\x00" * 40,
                                  b"Circuit: * run at tt\nNote: Transient op started\n\xff\xfe\n"])
def test_unreadable_log_fails(copy, data):
    log = copy / "spec" / "stability" / "tt" / "loop_s1_oa1.log"
    log.write_bytes(data)
    result = script(copy)
    assert result.returncode != 0
    assert "loop_s1_oa1.log: unreadable" in result.stderr
    with pytest.raises(RecordError):
        fallbacks.count_run(copy)
