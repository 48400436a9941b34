"""Run the bench decks in plain ngspice on the ideal networks of tests/cases."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def build_deck(deck, network, params=None, vdd=1.8, temp=None):
    """Copy a bench deck with its cells swapped for an ideal network."""
    lines = (BENCHES / deck).read_text().splitlines()
    out = [lines[0], f".param vdd={vdd}"]
    if temp is not None:
        out.append(f".temp {temp}")
    out.append(f".include {CASES / network}")
    for key, value in (params or {}).items():
        out.append(f".param {key}={value}")
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            if words[1] == "cells.inc":
                continue
            line = f".include {(BENCHES / words[1]).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


class Run:
    def __init__(self, returncode, log):
        self.returncode = returncode
        self.log = log
        self.figures = parse_figures(log)


def run_text(text, workdir):
    deck = Path(workdir) / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True, timeout=300)
    return Run(result.returncode, result.stdout + result.stderr)


@pytest.fixture
def bench(tmp_path):
    def run(deck, network="ideal_filter.spice", **kwargs):
        return run_text(build_deck(deck, network, **kwargs), tmp_path)
    return run


@pytest.fixture
def spice(tmp_path):
    def run(text):
        return run_text(text, tmp_path)
    return run
