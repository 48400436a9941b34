#!/usr/bin/env python3
"""Counts the operating points of `signoff sim` runs that ngspice reached only by its fallbacks."""
import argparse
import re
from dataclasses import dataclass, fields
from pathlib import Path

from measure import RecordError
from page import run_record, table

TRANSIENT_START = re.compile(r"^Note: Transient op started")
TRANSIENT_DONE = re.compile(r"^Note: Transient op finished successfully")
TRANSIENT_FAILED = re.compile(r"^Error: Transient op failed")
GMIN_DONE = re.compile(r"^Note: (dynamic|true|spice3) gmin stepping completed", re.IGNORECASE)
SOURCE_DONE = re.compile(r"^Note: Source stepping completed", re.IGNORECASE)
NGSPICE = re.compile(r"^(Circuit: |\*\* ngspice)", re.MULTILINE)
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


@dataclass
class Count:
    logs: int = 0
    transient: int = 0
    failed: int = 0
    source: int = 0
    gmin: int = 0

    def add(self, other):
        for field in fields(self):
            setattr(self, field.name, getattr(self, field.name) + getattr(other, field.name))


def count_text(text):
    """Fallbacks of one log. A transient op that neither finished nor reported its failure counts as failed."""
    count = Count(logs=1)
    running = False
    for line in text.splitlines():
        line = line.strip()
        if TRANSIENT_START.match(line):
            count.failed += running
            count.transient += 1
            running = True
        elif TRANSIENT_DONE.match(line):
            running = False
        elif TRANSIENT_FAILED.match(line):
            count.failed += running
            running = False
        elif GMIN_DONE.match(line):
            count.gmin += 1
        elif SOURCE_DONE.match(line):
            count.source += 1
    count.failed += running
    return count


def read_log(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from None
    # A log with a NUL byte or broken UTF-8 stops the count, because its fallbacks cannot be told.
    if b"\0" in data:
        raise RecordError(f"{path}: unreadable, it holds NUL bytes")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: unreadable, not UTF-8 at byte {error.start}") from None


def ngspice_logs(folder):
    """Every run.log below a bench's corner folder, and every other *.log that ngspice wrote.

    A command bench also leaves its own output in a .log (command.log), so a log other than
    run.log is taken only if it holds ngspice's Circuit line or banner.
    """
    logs = []
    for path in sorted(Path(folder).rglob("*.log")):
        if not path.is_file():
            continue
        text = read_log(path)
        if path.name == "run.log" or NGSPICE.search(text):
            logs.append((path, text))
    return logs


def place(folder):
    match = SAMPLE.match(folder.name)
    if match:
        return match.group(1), int(match.group(2))
    return folder.name, None


def count_run(run):
    """One (bench, corner, sample, Count, failed logs) a corner folder of run/spec."""
    run = Path(run)
    spec = run / "spec"
    if not run.is_dir():
        raise RecordError(f"{run}: missing")
    if not spec.is_dir():
        raise RecordError(f"{run}: no spec folder, so not a signoff sim output")
    rows = []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        corner, sample = place(folder)
        total, failed = Count(), []
        for path, text in ngspice_logs(folder):
            count = count_text(text)
            total.add(count)
            if count.failed:
                failed.append(path)
        rows.append((folder.parent.name, corner, sample, total, failed))
    if not any(row[3].logs for row in rows):
        raise RecordError(f"{run}: no ngspice logs below {spec}")
    return rows


def report(runs):
    """The Markdown table of every run, with a total line and the failed transient ops below it."""
    named = len(runs) > 1
    sampled = any(sample is not None for rows in runs.values() for _, _, sample, _, _ in rows)
    head = ["Run"]*named + ["Bench", "Corner"] + ["Sample"]*sampled
    head += ["Logs", "Transient op", "Transient op failed", "Source stepping", "Gmin stepping"]
    lines, total, failed = [], Count(), []
    for run, rows in runs.items():
        for bench, corner, sample, count, logs in rows:
            total.add(count)
            failed += logs
            cells = [run]*named + [bench, corner] + (["" if sample is None else sample] if sampled else [])
            lines.append(cells + [count.logs, count.transient, count.failed, count.source, count.gmin])
    lines.append(["Total"] + [""]*(len(head) - 6) + [total.logs, total.transient, total.failed, total.source,
                                                     total.gmin])
    text = table(head, lines)
    if failed:
        text += "\nTransient op without success:\n\n" + "\n".join(f"- {path}" for path in failed) + "\n"
    return text, total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", metavar="DIR")
    parser.add_argument("--total-only", action="store_true")
    args = parser.parse_args()

    runs = {run: count_run(run) for run in args.runs}
    text, total = report(runs)
    if args.total_only:
        print(total.transient)
    else:
        print(text, end="")
    return 0


if __name__ == "__main__":
    run_record("fallbacks", main)
