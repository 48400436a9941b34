#!/usr/bin/env python3
"""Icarus testbench and reset test of the tuning loop's logic, with the real-number models."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODEL = ROOT / "model"
sys.path.insert(0, str(ROOT / "spice"))

import sections  # noqa: E402

PARAM_FILE = "tune_params.txt"
TESTBENCH = "rosbiq_tune_ctrl_tb"
RESET_TEST = "rosbiq_tune_ctrl_reset_tb"
SOURCES = {
    TESTBENCH: [RTL / "rosbiq_tune_ctrl.sv", MODEL / "rosbiq_filter.sv",
                MODEL / "rosbiq_tune_replica_model.sv", RTL / "rosbiq_tune_ctrl_tb.sv"],
    RESET_TEST: [RTL / "rosbiq_tune_ctrl.sv", RTL / "rosbiq_tune_ctrl_reset_tb.sv"],
}
FIGURES = {TESTBENCH: "failures", RESET_TEST: "reset_unknown"}
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def parameter_rows():
    """Ideal sections at every code: each section's f0 at a level of 1 over the code's level."""
    for section, (f0, q) in sorted(sections.SECTIONS.items()):
        for range_bit in (0, 1):
            for code in range(8):
                level = sections.MAIN * sections.STEP ** code
                yield f"{section} {range_bit} {code} {f0 / level / (1 + range_bit):.6e} {q:.6f} 1.0 0.0"


def write_parameters(path):
    lines = ["# Ideal ROSBIQ sections for the tuning loop's testbench, f0 over each code's level",
             "# section range code f0_hz q gain a3_per_v2"]
    Path(path).write_text("\n".join(lines + list(parameter_rows())) + "\n")


def read_figure(text, name):
    """The one count printed as 'name = N'; none, two or a garbled one fails."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = [match.group(1).strip() for line in text.splitlines() if (match := pattern.match(line))]
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name}, not one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"unreadable {name}: {values[0]!r}")
    return int(values[0])


def compile_and_run(workdir, top, parameters):
    binary = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(path) for path in SOURCES[top]]
    build = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / f"{top}.compile.log").write_text(build.stdout + build.stderr)
    # iverilog keeps a parameter's default after a value it can't read, and exits with 0
    if build.returncode != 0 or (build.stdout + build.stderr).strip():
        raise BenchError(f"iverilog failed on {top}: {(build.stdout + build.stderr).strip()[:500]}")

    try:
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} ran past {TIMEOUT_S} s")
    log = result.stdout + result.stderr
    (workdir / f"{top}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {top}: {log.strip().splitlines()[-3:]}")
    return result.stdout


def check_levels(text):
    """The testbench's own MAIN and STEP must be the sections'."""
    found = re.findall(r"^levels main (\S+) step (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the testbench printed no levels line")
    try:
        main, step = (float(word) for word in found[0])
    except ValueError:
        raise BenchError(f"unreadable levels line: {found[0]}")
    if abs(main - sections.MAIN) > 1e-9 or abs(step - sections.STEP) > 1e-9:
        raise BenchError(f"the testbench ran with MAIN {main} and STEP {step}")


def main():
    workdir = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    write_parameters(workdir / PARAM_FILE)

    output = compile_and_run(workdir, TESTBENCH, {
        "PARAM_FILE": f'"{workdir / PARAM_FILE}"',
        "MAIN": repr(sections.MAIN),
        "STEP": repr(sections.STEP)})
    check_levels(output)
    failures = read_figure(output, FIGURES[TESTBENCH])
    unknown = read_figure(compile_and_run(workdir, RESET_TEST, {}), FIGURES[RESET_TEST])

    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
