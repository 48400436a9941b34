#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on rosbiq_tune_ctrl and prints its routed figures."""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "rosbiq_tune_ctrl"
PLATFORM = "sky130hd"
THREADS = 2
PERIOD_NS = 31.25
SLOW = ("ss_n40C_1v60", "ss_100C_1v60")
FAST = ("ff_n40C_1v95", "ff_100C_1v95")
ORFS_FOLDERS = ("results", "logs", "reports", "objects")

# Lines that OpenROAD prints ahead of the report
BANNER = (re.compile(r"^OpenROAD \S+\s*$"),
          re.compile(r"^Features included "),
          re.compile(r"^This program is licensed "),
          re.compile(r"^Components of this program "),
          re.compile(r"^\[INFO ORD-0030\] Using \d+ thread"))
SLACK = re.compile(r"^slack (\S+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
COUNT = re.compile(r"^cells (\d+)$")
AREA = re.compile(r"^cell_area (\d+(?:\.\d+)?)$")


class FlowError(Exception):
    pass


# Reading the reports

def parse_report(text):
    """Slack at every Liberty file, cell count and area from report.tcl's output.

    Any line that is neither OpenROAD's banner nor one of the report's own
    fails, so a warning (check_setup, a missing view) stops the bench.
    """
    slack, figures, complete = {}, {}, False
    for line in text.splitlines():
        line = line.strip()
        if not line or any(pattern.match(line) for pattern in BANNER):
            continue
        if complete:
            raise FlowError(f"report: line after its end: {line}")
        if match := SLACK.match(line):
            corner, check, value = match.groups()
            if (corner, check) in slack:
                raise FlowError(f"report: second {check} slack at {corner}")
            slack[corner, check] = float(value)
            # OpenSTA gives a huge slack where no path is timed
            if slack[corner, check] >= PERIOD_NS:
                raise FlowError(f"report: {check} slack of {value} ns at {corner}, so no path is timed")
        elif match := COUNT.match(line):
            figures["cells"] = int(match.group(1))
        elif match := AREA.match(line):
            figures["cell_area_um2"] = float(match.group(1))
        elif line == "report complete":
            complete = True
        else:
            raise FlowError(f"report: unparsed line: {line}")
    if not complete:
        raise FlowError("report: no end line")
    missing = [f"{corner} {check}" for corner in SLOW + FAST for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"report: no slack for {', '.join(missing)}")
    for name in ("cells", "cell_area_um2"):
        if name not in figures:
            raise FlowError(f"report: no {name}")
    if figures["cells"] == 0 or figures["cell_area_um2"] <= 0:
        raise FlowError("report: an empty design")
    figures["slack_slow_ns"] = min(slack[corner, check] for corner in SLOW for check in ("setup", "hold"))
    figures["slack_fast_ns"] = min(slack[corner, check] for corner in FAST for check in ("setup", "hold"))
    return figures, slack


def route_violations(drc_text, metrics_text):
    """Violations after detailed routing, from the DRC report and the route step's metrics, which must agree."""
    listed = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}")
    counted = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(counted, int) or isinstance(counted, bool) or counted < 0:
        raise FlowError(f"route metrics: no violation count ({counted!r})")
    if listed != counted:
        raise FlowError(f"the DRC report lists {listed} violations and the metrics count {counted}")
    return counted


# Running the flow

def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-5:]
        raise FlowError(f"{command[0]} exited with {result.returncode} ({log}): {tail}")


def flow(out):
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    for folder in ORFS_FOLDERS:
        shutil.rmtree(out / folder, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results" / PLATFORM / DESIGN / "base"
    logs = out / "logs" / PLATFORM / DESIGN / "base"
    reports = out / "reports" / PLATFORM / DESIGN / "base"
    env = dict(os.environ, NUM_CORES=str(THREADS), WORK_HOME=str(out),
               TUNE_RESULTS=str(results), TUNE_SDC=str(FLOW / f"{DESIGN}.sdc"))

    run(["make", "-C", home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={out}",
         f"NUM_CORES={THREADS}", str(results / "6_final.v")], out / "make.log", env, out)
    run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(FLOW / "report.tcl")],
        out / "report.log", env, out)

    for path in (out / "report.log", reports / "5_route_drc.rpt", logs / "5_2_route.json",
                 results / "6_final.v"):
        if not path.exists():
            raise FlowError(f"missing {path}")
    figures, slack = parse_report((out / "report.log").read_text())
    figures["route_violations"] = route_violations((reports / "5_route_drc.rpt").read_text(),
                                                   (logs / "5_2_route.json").read_text())
    shutil.copyfile(results / "6_final.v", out / f"{DESIGN}.v")
    return figures, slack


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "flow"), help="folder for every file of the run")
    out = Path(parser.parse_args().out).resolve()

    wall = time.monotonic()
    figures, slack = flow(out)
    wall = time.monotonic() - wall
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for (corner, check), value in sorted(slack.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"cells = {figures['cells']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
