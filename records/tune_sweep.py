#!/usr/bin/env python3
"""Writes doc/tune-sweep.md from `make tune-sweep`: the model's RC sweep with the tuning loop's code."""
import argparse
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import trim_table
from measure import NOMINAL_HZ, RecordError, need, read_figures
from page import Run, failure_section, finish, limits, run_record, table, within

# Levels of the seven-branch trim, spice/sections.py
MAIN = 0.7896
TOP = 1.2664
STEP = (TOP / MAIN) ** (1 / 7)

# Where the loop runs: the model's parameter file, and the corner of the RC product's drift
CONDITIONS = {"tt_cold_low": ("-40 C, 1.62 V", "tt_cold_rc"),
              "tt_cold_high": ("-40 C, 1.98 V", "tt_cold_rc"),
              "tt_room_low": ("27 C, 1.62 V", "tt"),
              "tt_room_high": ("27 C, 1.98 V", "tt"),
              "tt_hot_low": ("85 C, 1.62 V", "tt_hot_rc"),
              "tt_hot_high": ("85 C, 1.98 V", "tt_hot_rc")}
TARGET_PCT = 5.0


def threshold_level(cutoffs, code):
    """The loop's threshold as a level of the RC product times STEP**code.

    At tt, 27 C and 1.8 V the filter sits on nominal, balanced between the two ranges, where
    the RC product times the level of `code` equals the geometric mean of the two ranges'
    cutoff ratios at that code. The threshold sits half a step above that RC.
    """
    ratio = math.sqrt(cutoffs[0][code] / NOMINAL_HZ[0] * cutoffs[1][code] / NOMINAL_HZ[1])
    return STEP ** code * ratio * math.sqrt(STEP)


def loop_code(scale, drift, threshold):
    """The successive approximation: MSB first, a bit stays while the trial RC lies below the threshold."""
    if not (scale > 0 and drift > 0 and threshold > 0):
        raise RecordError(f"loop code needs positive figures, got {scale}, {drift}, {threshold}")
    code = 0
    for bit in (4, 2, 1):
        trial = code | bit
        if scale * drift * STEP ** trial < threshold:
            code = trial
    return code


def loop_boundaries(drift, threshold, low, high):
    """RC products where the loop's code steps, inside the sweep."""
    out = [threshold / (drift * STEP ** code) for code in range(1, 8)]
    return [value for value in out if low < value < high]


def condition_dies(pool, icarus, params, condition, drift, threshold, low, high):
    groups = trim_table.sweep_groups(low, high, loop_boundaries(drift, threshold, low, high))
    jobs = []
    for index, (first, last, count) in enumerate(groups):
        codes = [loop_code(scale, drift, threshold) for scale in np.linspace(first, last, count)]
        jobs.append(pool.submit(trim_table.sweep_run, icarus / f"tune_{condition}_{index}", params[condition],
                                (first, last, count), codes))
    dies = []
    for job in jobs:
        for die in job.result():
            code = loop_code(die["scale"], drift, threshold)
            dies.append({"scale": die["scale"], "code": code,
                         "errors": tuple(trim_table.error_pct(die[range_bit][-1], range_bit) for range_bit in (0, 1)),
                         "cutoffs": (die[0][-1], die[1][-1])})
    return sorted(dies, key=lambda die: die["scale"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("models")
    parser.add_argument("trim_figures")
    parser.add_argument("page")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    run = Run(args.run)
    models = Run(args.models)
    failures = [f"signoff sim exited with {each.status} in {name}"
                for name, each in (("the RC product run", run), ("the model bench run", models)) if each.status != 0]
    trim_path = Path(args.trim_figures)
    if not trim_path.is_file():
        raise RecordError(f"{trim_path}: missing, run make trim-table first")
    pin_dies = json.loads(trim_path.read_text()).get("dies")
    if not pin_dies:
        raise RecordError(f"{trim_path}: no dies")
    rows = limits()
    limit = {0: rows["cutoff_5m"], 1: rows["cutoff_2m5"]}
    pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
    icarus = run.folder / "icarus"

    # RC product and its drift with temperature
    rc = {}
    for corner in ("tt", "tt_rc_high", "tt_rc_low", "tt_cold_rc", "tt_hot_rc"):
        rc[corner] = need(read_figures(run.bench("rc_product", corner) / "run.log"), ["rc_ns"], corner)[0]
    low, high = rc["tt_rc_low"] / rc["tt"], rc["tt_rc_high"] / rc["tt"]

    # The threshold from the filter at tt
    params = {corner: models.bench("model", corner) / "rosbiq_params.txt" for corner in ["tt", *CONDITIONS]}
    tt_code = trim_table.model_record.searched_code(params["tt"])
    tt_table = trim_table.code_table(icarus / "table_tt", params["tt"])
    threshold = threshold_level(tt_table, tt_code)

    results = {}
    for condition, (_, drift_corner) in CONDITIONS.items():
        drift = rc[drift_corner] / rc["tt"]
        try:
            results[condition] = {"drift": drift,
                                  "dies": condition_dies(pool, icarus, params, condition, drift, threshold, low, high)}
        except RecordError as error:
            failures.append(f"{condition}: {error}")
    if not results:
        raise RecordError("no tuning condition gave dies: " + "; ".join(failures))

    # Worst die at each condition, and over all
    worst = None
    condition_rows = []
    for condition, result in results.items():
        label = CONDITIONS[condition][0]
        here = max(result["dies"], key=lambda die: max(abs(error) for error in die["errors"]))
        range_bit = int(abs(here["errors"][1]) > abs(here["errors"][0]))
        error = here["errors"][range_bit]
        condition_rows.append([label, f"{100 * (result['drift'] - 1):+.2f}", len(result["dies"]),
                               f"{min(die['errors'][0] for die in result['dies']):+.2f} to "
                               f"{max(die['errors'][0] for die in result['dies']):+.2f}",
                               f"{min(die['errors'][1] for die in result['dies']):+.2f} to "
                               f"{max(die['errors'][1] for die in result['dies']):+.2f}",
                               f"{here['scale']:.4f} (code {here['code']})", f"{error:+.2f}"])
        if worst is None or abs(error) > abs(worst[3]):
            worst = (condition, here, range_bit, error)
        for die in result["dies"]:
            for range_bit_die in (0, 1):
                value = die["cutoffs"][range_bit_die]
                if not within(value / 1e6, *limit[range_bit_die]):
                    failures.append(f"RC product {die['scale']:.4f} tuned at {label} (code {die['code']}) reads "
                                    f"{value / 1e6:.3f} MHz in the {NOMINAL_HZ[range_bit_die] / 1e6:g} MHz range")
    pin_worst = max(pin_dies, key=lambda die: abs(die["worst"][2]))
    condition, die, range_bit, error = worst
    summary = (f"Tuned by the loop, the worst die reads {die['cutoffs'][range_bit] / 1e6:.3f} MHz ({error:+.2f}%) "
               f"in the {NOMINAL_HZ[range_bit] / 1e6:g} MHz range, tuned and held at {CONDITIONS[condition][0]}, "
               f"RC product {die['scale']:.4f}, code {die['code']}. Trimmed through the pins at 27 C and 1.8 V "
               f"and taken to the ends of supply and temperature, the worst die of the same model reads "
               f"{pin_worst['worst'][2]:+.2f}% (RC product {pin_worst['scale']:.4f}, code {pin_worst['code']}).")
    if abs(error) > TARGET_PCT:
        failures.append(f"the worst tuned die reads {error:+.2f}% against the {TARGET_PCT:g}% aimed at")

    die_rows = []
    scales = sorted({round(die["scale"], 6) for result in results.values() for die in result["dies"]})
    for scale in scales:
        cells = []
        for condition, result in results.items():
            match = [die for die in result["dies"] if abs(die["scale"] - scale) < 1e-6]
            cells.append(f"{match[0]['code']}: {match[0]['errors'][0]:+.2f} / {match[0]['errors'][1]:+.2f}"
                         if match else "")
        die_rows.append([f"{scale:.4f}", *cells])

    text = ["# RC sweep with the tuning loop\n",
            "With auto high the sections take the code that the tuning loop found at the die's own supply and "
            "temperature, so the drift from 27 C that limits the pin trim drops out and half a step and the "
            "op-amps' own drift remain. This record sweeps the RC product of the passives between the slow "
            "and fast corners, as `make trim-table` does, and gives each die the loop's code at each of six "
            "tuning conditions.\n",
            f"Written by records/tune_sweep.py from the run `make tune-sweep` on commit {run.commit}. The "
            f"parameter files came from `signoff sim records/rosbiq_records.toml model` on commit "
            f"{models.commit}, which simulated {models.netlists()}. The pin trim's sweep is the figures "
            f"file of the last `make trim-table`.\n",
            "## The loop in the model\n",
            "The loop's replica follows the RC product of the passives, which drifts with temperature as the "
            f"rc_product deck reads it at -40 C and 85 C ({100 * (rc['tt_cold_rc'] / rc['tt'] - 1):+.2f}% and "
            f"{100 * (rc['tt_hot_rc'] / rc['tt'] - 1):+.2f}% against 27 C). A trial bit stays while the trial "
            "code's RC lies below the threshold's RC, which sits half a trim step above the RC that puts the "
            f"filter on nominal at tt, 27 C and 1.8 V (code {tt_code}, balanced between the two ranges). The "
            "loop's own errors (comparator offset, switch charge, clock edges and the replica op-amp) are not "
            "in this sweep. The die's cutoff is then the model's, fitted at tt process and typical passives "
            "at the tuning condition's own supply and temperature.\n",
            summary + "\n",
            table(["Tuned at", "RC drift (%)", "Dies", "5 MHz range (%)", "2.5 MHz range (%)", "Worst die",
                   "Worst (%)"], condition_rows),
            "## Every die\n",
            "Each cell is the loop's code and the errors in percent of 5 MHz and 2.5 MHz.\n",
            table(["RC product", *[CONDITIONS[condition][0] for condition in results]], die_rows),
            failure_section(failures)]
    figures = {"threshold": threshold, "tt_code": tt_code, "rc": rc,
               "conditions": {condition: {"drift": result["drift"], "dies": result["dies"]}
                              for condition, result in results.items()},
               "worst": {"condition": condition, "scale": die["scale"], "code": die["code"], "error": error}}
    lines = [f"RC_SCALE {low:.4f} to {high:.4f}, {len(results)} tuning conditions", summary]
    return finish(args.page, "\n".join(text), run.folder, figures, lines, failures)


if __name__ == "__main__":
    run_record("tune-sweep", main)
