#!/usr/bin/env python3
"""Tune bench: one run of the tuning loop on transistors, then the whole filter at the code it latched."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPICE = ROOT / "spice"
sys.path.insert(0, str(BENCHES))

from stability import subckt_text  # noqa: E402

PERIOD_NS = 31.25
# 1 ns clock edges and a 2 ns largest step. With a 5 ns largest step the one-hot
# state of the logic left its power-up phase one period after run rose at tt,
# which no step of 2 ns or less did (doc/notes/tune-netlist.md).
EDGE_NS = 1.0
MAX_STEP_NS = 2.0
RESET_RELEASE_US = 0.2
TUNE_EDGE_US = 0.5
# a run is 2 + 64 + 3*75 periods, about 9.1 us from the tune edge, then the current after done
STOP_US = 10.4
# the power-up wait of the logic, from run rising to the first trial
WAIT_PERIODS = 64
AFTER_DONE_US = (0.2, 0.6)
# the trim pins hold a code that the loop can't return unmodified by chance
TRIM_PINS = 5

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LOOP_FIGURES = ("t_tune", "t_done", "code_before", "code2_v", "code1_v", "code0_v", "vsup",
                "idd_run", "idd_after", "t_run", "settle_at", "cm_end_mv", "cm_pp_mv")
# the replica's output CM must be this close to vcm by the end of the power-up wait
CM_SETTLED_V = 0.01
AC_FIGURES = ("trim_code", "fc_latched_5m", "fc_latched_2m5")


class BenchError(Exception):
    pass


def included(netlist_text, cells):
    """.include lines for the levels above the leaf cells that the netlist does not hold."""
    return [f".include {SPICE / (cell + '.spice')}" for cell in cells
            if subckt_text(netlist_text, cell) is None]


# Loop transient

def loop_deck(header, netlist):
    clock = (f"pulse(0 {{vdd}} 0 {EDGE_NS}n {EDGE_NS}n {PERIOD_NS/2 - EDGE_NS:g}n {PERIOD_NS}n)")
    tune_at = TUNE_EDGE_US*1e3
    reset_at = RESET_RELEASE_US*1e3
    bits = [(TRIM_PINS >> bit) & 1 for bit in (2, 1, 0)]
    lines = ["ROSBIQ tuning loop alone: reset, one tune edge, done",
             f".include {header}",
             f".include {netlist}"]
    lines += included(Path(netlist).read_text(), ["rosbiq_tune"])
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "* the loop's own supply, for its current",
        "Vloop vdd vdd_loop 0",
        "Vcm vcm 0 0.85",
        "Iref vdd iref 10u",
        "",
        "* bias with its six op-amp sinks tied to vdd, only ibias7 is used",
        "XBIAS iref vdd vdd vdd vdd vdd vdd ibias7 vdd vss rosbiq_bias",
        "XTUNE clk rst_n tune auto trim2 trim1 trim0 ibias7 vcm done code2 code1 code0 vdd_loop vss rosbiq_tune",
        "Cwire_ibias7 ibias7 vss 20f",
        "Cdone done vss 20f",
        "Ccode2 code2 vss 60f",
        "Ccode1 code1 vss 60f",
        "Ccode0 code0 vss 60f",
        "",
        f"Vclk clk 0 {clock}",
        f"Vrst rst_n 0 pwl(0 0 {reset_at:g}n 0 {reset_at + 1:g}n {{vdd}})",
        f"Vtune tune 0 pwl(0 0 {tune_at:g}n 0 {tune_at + 1:g}n {{vdd}})",
        "Vauto auto 0 {vdd}",
    ]
    lines += [f"Vtrim{bit} trim{bit} 0 {{{'vdd' if level else '0'}}}" for bit, level in zip((2, 1, 0), bits)]
    after_from, after_to = AFTER_DONE_US
    lines += [
        "* KLU took 34 s for the first 0.8 us at tt where Sparse took 56 s",
        ".options klu",
        ".control",
        "set num_threads=1",
        "save v(clk) v(tune) v(done) v(code2) v(code1) v(code0) i(vloop) v(vdd) v(vcm) v(xtune.run) "
        "v(xtune.outp) v(xtune.outn)",
        f"tran 1n {STOP_US:g}u 0 {MAX_STEP_NS:g}n",
        "rusage all",
        "let vsup = v(vdd)[0]",
        "let half = vsup/2",
        "echo \"vsup = $&vsup\"",
        "let t_tune = -1",
        "let t_done = -1",
        "meas tran t_tune when v(tune)=$&half rise=1",
        "meas tran t_done when v(done)=$&half rise=1",
        "echo \"t_tune = $&t_tune\"",
        "echo \"t_done = $&t_done\"",
        "if t_done <= t_tune",
        "  echo \"Error: done never rose after the tune edge\"",
        "  quit 1",
        "end",
        # the code pins before the run show the trim pins through the mux
        "let c2 = -1",
        "let c1 = -1",
        "let c0 = -1",
        "meas tran c2 find v(code2) at=$&t_tune",
        "meas tran c1 find v(code1) at=$&t_tune",
        "meas tran c0 find v(code0) at=$&t_tune",
        "let code_before = 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)",
        "echo \"code_before = $&code_before\"",
        "let t_read = t_done + 50n",
        "let c2 = -1",
        "let c1 = -1",
        "let c0 = -1",
        "meas tran c2 find v(code2) at=$&t_read",
        "meas tran c1 find v(code1) at=$&t_read",
        "meas tran c0 find v(code0) at=$&t_read",
        "echo \"code2_v = $&c2\"",
        "echo \"code1_v = $&c1\"",
        "echo \"code0_v = $&c0\"",
        "let idd_run = 1",
        "let idd_after = 1",
        "let run_from = t_tune + 0.1u",
        f"let after_from = t_done + {after_from:g}u",
        f"let after_to = t_done + {after_to:g}u",
        "meas tran idd_run avg i(vloop) from=$&run_from to=$&t_done",
        "meas tran idd_after avg i(vloop) from=$&after_from to=$&after_to",
        "echo \"idd_run = $&idd_run\"",
        "echo \"idd_after = $&idd_after\"",
        # the replica's output CM over the power-up wait: when it last left vcm by 10 mV,
        # where it ends and how far it swings in the wait's second half
        "let t_run = -1",
        "meas tran t_run when v(xtune.run)=$&half rise=1",
        "echo \"t_run = $&t_run\"",
        f"let t_wait = t_run + {WAIT_PERIODS*PERIOD_NS:g}n",
        "let t_half = t_run + 0.5*(t_wait - t_run)",
        "let cm_error = abs((v(xtune.outp) + v(xtune.outn))/2 - v(vcm))",
        "let settle_at = t_run",
        f"meas tran settle_at when cm_error={CM_SETTLED_V:g} fall=last from=$&t_run to=$&t_wait",
        "echo \"settle_at = $&settle_at\"",
        "let cm_end = 1",
        "meas tran cm_end find cm_error at=$&t_wait",
        "let cm_end_mv = 1e3*cm_end",
        "echo \"cm_end_mv = $&cm_end_mv\"",
        "let cm_pp = 1",
        "meas tran cm_pp pp cm_error from=$&t_half to=$&t_wait",
        "let cm_pp_mv = 1e3*cm_pp",
        "echo \"cm_pp_mv = $&cm_pp_mv\"",
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


# Whole filter AC at the corner's own supply and temperature

def ac_deck(header, netlist, code):
    lines = ["ROSBIQ whole filter: code search at the corner, cutoffs at the loop's code",
             f".include {header}",
             f".include {netlist}"]
    lines += included(Path(netlist).read_text(),
                      ["rosbiq_biquad1", "rosbiq_biquad2", "rosbiq_biquad3", "rosbiq_core"])
    lines += [f".include {BENCHES / name}" for name in ("pins.inc", "fixture.inc", "nodeset.inc")]
    lines += ["Vdacp dacp vcm dc 0 ac 0.5",
              "Vdacn dacn vcm dc 0 ac 0.5 180",
              ".control",
              "set trim_at_corner",
              ".endc",
              f".include {BENCHES / 'trim_search.ctl'}",
              f".include {BENCHES / 'cm_check.ctl'}",
              ".control",
              "save v(outp) v(outn)"]
    lines += [f"alter vtrim{bit} dc = {(code >> bit) & 1}*$vsup" for bit in (2, 1, 0)]
    for rng, name in ((0, "5m"), (1, "2m5")):
        lines += [f"alter vrange dc = {rng}*$vsup",
                  "ac dec 100 10k 20meg",
                  "let gain_db = db(v(outp) - v(outn))",
                  "let level_3db = gain_db[0] - 3",
                  "let f_3db = -1",
                  "meas ac f_3db when gain_db=$&level_3db fall=1",
                  "let f_mhz = f_3db/1e6",
                  f"echo \"fc_latched_{name} = $&f_mhz\"",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading the logs

def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable line: {line}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{', '.join(bad)} not finite")
    return figures


def loop_figures(text):
    """Code, run time and currents of one loop transient, from its log."""
    found = read_figures(text, LOOP_FIGURES)
    if found["t_tune"] <= 0 or found["t_done"] <= found["t_tune"]:
        raise BenchError(f"done did not rise after the tune edge (tune {found['t_tune']}, done {found['t_done']})")
    half = found["vsup"]/2
    levels = [found[f"code{bit}_v"] for bit in (2, 1, 0)]
    for level in levels:
        if not (-0.05*found["vsup"] <= level <= 1.05*found["vsup"]):
            raise BenchError(f"a code pin reads {level} V")
        if abs(level - half) < 0.3*found["vsup"]:
            raise BenchError(f"a code pin sits at {level} V, neither low nor high")
    if found["code_before"] != TRIM_PINS:
        raise BenchError(f"before the run the code pins read {found['code_before']:g}, not the trim pins' {TRIM_PINS}")
    # i(vloop) runs from vdd into the loop's supply, so it is positive
    for name in ("idd_run", "idd_after"):
        if found[name] <= 0:
            raise BenchError(f"{name} = {found[name]}: no supply current measured")
    if not found["t_tune"] <= found["t_run"] < found["t_done"]:
        raise BenchError(f"run rose at {found['t_run']}, outside the tune edge {found['t_tune']} to done")
    if found["cm_end_mv"] > 1e3*CM_SETTLED_V:
        raise BenchError(f"the replica's output CM is {found['cm_end_mv']:.1f} mV from vcm at the end of the wait")
    code = sum(1 << bit for bit, level in zip((2, 1, 0), levels) if level > half)
    return {"code": code,
            "run_us": (found["t_done"] - found["t_tune"])*1e6,
            "replica_run_ua": found["idd_run"]*1e6,
            "replica_after_ua": found["idd_after"]*1e6,
            "replica_startup_us": (found["settle_at"] - found["t_run"])*1e6,
            "replica_cm_pp_mv": found["cm_pp_mv"]}


def ac_figures(text):
    found = read_figures(text, AC_FIGURES)
    code = found["trim_code"]
    if code != int(code) or not 0 <= code <= 7:
        raise BenchError(f"searched code {code} is not a code")
    for name in ("fc_latched_5m", "fc_latched_2m5"):
        if found[name] <= 0:
            raise BenchError(f"{name}: no -3 dB point")
    return {"code_search": int(code), "fc_5m_mhz": found["fc_latched_5m"], "fc_2m5_mhz": found["fc_latched_2m5"]}


def run(deck, workdir):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^\s*Error\b", log):
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise BenchError(f"{deck.name} failed (exit {result.returncode}):\n{tail}")
    return log


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        deck = workdir / "tune_loop.sp"
        deck.write_text(loop_deck(header, netlist))
        loop = loop_figures(run(deck, workdir))

        deck = workdir / "tune_ac.sp"
        deck.write_text(ac_deck(header, netlist, loop["code"]))
        filter_figures = ac_figures(run(deck, workdir))
    except (BenchError, OSError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for name, value in (("code", loop["code"]), ("code_search", filter_figures["code_search"]),
                        ("run_us", loop["run_us"]), ("replica_run_ua", loop["replica_run_ua"]),
                        ("replica_after_ua", loop["replica_after_ua"]),
                        ("replica_startup_us", loop["replica_startup_us"]),
                        ("replica_cm_pp_mv", loop["replica_cm_pp_mv"]),
                        ("fc_5m_mhz", filter_figures["fc_5m_mhz"]), ("fc_2m5_mhz", filter_figures["fc_2m5_mhz"])):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
