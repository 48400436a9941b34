#!/usr/bin/env python3
"""Writes doc/trim-table.md from `make trim-table`: the model's cutoff at every code, and the RC sweep."""
import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import model_record
from measure import NOMINAL_HZ, RecordError, need, read_figures, trim_walk
from page import Run, failure_section, limits, table, within, finish, run_record

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ENDS = {"tt_cold_low": "-40 C, 1.62 V", "tt_cold_high": "-40 C, 1.98 V",
        "tt_hot_low": "85 C, 1.62 V", "tt_hot_high": "85 C, 1.98 V"}
DIES = 41
CHUNK = 14
# each code boundary gets a die just either side of it
SIDE = 1e-4


def error_pct(cutoff_hz, range_bit):
    return 100*(cutoff_hz/NOMINAL_HZ[range_bit] - 1)


def worse_pct(cutoffs, code, scale):
    return max(abs(error_pct(cutoffs[range_bit][code]/scale, range_bit)) for range_bit in (0, 1))


def boundaries(cutoffs, low, high):
    """RC products where the trim walk's choice moves to the next code.

    The model's cutoff falls as 1/RC_SCALE, so the table at 1.0 places them. The dies set
    there are simulated like every other die.
    """
    scales = np.geomspace(low, high, 2001)
    out = []
    for code in range(7):
        gap = np.array([worse_pct(cutoffs, code, s) - worse_pct(cutoffs, code + 1, s) for s in scales])
        for index in np.nonzero(np.sign(gap[:-1]) != np.sign(gap[1:]))[0]:
            left, right = scales[index], scales[index + 1]
            for _ in range(60):
                middle = 0.5*(left + right)
                same = np.sign(worse_pct(cutoffs, code, middle) - worse_pct(cutoffs, code + 1, middle))
                if same == np.sign(gap[index]):
                    left = middle
                else:
                    right = middle
            out.append(0.5*(left + right))
    return sorted(out)


def code_table(workdir, params):
    """Cutoff in Hz by range and code at RC_SCALE 1."""
    record = model_record.run(workdir, params, COPIES=1)
    cutoffs = {0: {}, 1: {}}
    for block in record.blocks:
        cutoffs[block.range_bit][block.code] = float(model_record.block_cutoffs(block)[0])
    if any(len(cutoffs[range_bit]) != 8 for range_bit in (0, 1)):
        raise RecordError(f"{params}: the record lacks some codes")
    return cutoffs


def sweep_groups(low, high, sides):
    """Runs of evenly spaced dies: the sweep in chunks, then each boundary's pair."""
    uniform = np.linspace(low, high, DIES)
    groups = []
    for start in range(0, DIES, CHUNK):
        part = uniform[start:start + CHUNK]
        groups.append((float(part[0]), float(part[-1]), len(part)))
    for boundary in sides:
        groups.append((boundary*(1 - SIDE), boundary*(1 + SIDE), 2))
    return groups


def sweep_run(workdir, params, group, codes=None):
    first, last, count = group
    settings = {"COPIES": count, "SCALE_FIRST": first, "SCALE_LAST": last}
    if codes is not None:
        settings["CODES"] = "".join(str(code) for code in codes)
    record = model_record.run(workdir, params, **settings)
    if len(record.values) != count or not np.allclose(record.values, np.linspace(first, last, count),
                                                      rtol=1e-8, atol=0):
        raise RecordError(f"{workdir}: the dies' RC products are not the ones asked for")
    out = [{"scale": float(value), 0: {}, 1: {}} for value in record.values]
    for block in record.blocks:
        for die, value in zip(out, model_record.block_cutoffs(block)):
            die[block.range_bit][block.code] = float(value)
    return out


def sweep(pool, icarus, params, groups):
    trimmed = [pool.submit(sweep_run, icarus / f"sweep_tt_{index}", params["tt"], group)
               for index, group in enumerate(groups)]
    dies = []
    group_dies = []
    for job in trimmed:
        found = job.result()
        group_dies.append(found)
        dies += found
    for die in dies:
        die["errors"] = {code: (error_pct(die[0][code], 0), error_pct(die[1][code], 1)) for code in range(8)}
        die["code"] = trim_walk(die["errors"])
    ends = {}
    for end in ENDS:
        ends[end] = [pool.submit(sweep_run, icarus / f"sweep_{end}_{index}", params[end], group,
                                 [die["code"] for die in found])
                     for index, (group, found) in enumerate(zip(groups, group_dies))]
    for end, end_jobs in ends.items():
        at_end = []
        for job in end_jobs:
            at_end += job.result()
        for die, other in zip(dies, at_end):
            if abs(other["scale"] - die["scale"]) > 1e-7:
                raise RecordError(f"{end}: die order differs from the trim run")
            die[end] = (other[0][-1], other[1][-1])
    return sorted(dies, key=lambda die: die["scale"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("models")
    parser.add_argument("page")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    run = Run(args.run)
    models = Run(args.models)
    rows = limits()
    failures = []
    for name, each in (("the RC product run", run), ("the model bench run", models)):
        if each.status != 0:
            failures.append(f"signoff sim exited with {each.status} in {name}")
    pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
    icarus = run.folder / "icarus"

    # RC product of the passives at either end, against typical
    rc = {}
    for corner in ("tt", "tt_rc_high", "tt_rc_low"):
        figures = read_figures(run.bench("rc_product", corner) / "run.log")
        rc[corner] = dict(zip(("r_ohm", "c_pf", "rc_ns"), need(figures, ["r_ohm", "c_pf", "rc_ns"], corner)))
    low = rc["tt_rc_low"]["rc_ns"]/rc["tt"]["rc_ns"]
    high = rc["tt_rc_high"]["rc_ns"]/rc["tt"]["rc_ns"]

    # Every code at every corner
    params = {corner: models.bench("model", corner) / "rosbiq_params.txt" for corner in [*CORNERS, *ENDS]}
    searched = {}
    for corner, path in params.items():
        try:
            searched[corner] = model_record.searched_code(path)
        except RecordError as error:
            failures.append(f"{corner}: {error}")
    jobs = {corner: pool.submit(code_table, icarus / f"table_{corner}", path) for corner, path in params.items()}
    tables = {}
    for corner, job in jobs.items():
        try:
            tables[corner] = job.result()
        except RecordError as error:
            failures.append(f"code table at {corner}: {error}")
    if "tt" not in tables or any(end not in tables for end in ENDS):
        raise RecordError("the RC sweep needs the code tables at tt and at the four ends: "
                          + "; ".join(failures))

    # Dies trimmed at 27 C and 1.8 V, then taken to the ends at their own codes
    sides = boundaries(tables["tt"], low, high)
    try:
        dies = sweep(pool, icarus, params, sweep_groups(low, high, sides))
    except RecordError as error:
        failures.append(f"RC sweep: {error}")
        dies = []

    limit = {0: rows["cutoff_5m"], 1: rows["cutoff_2m5"]}
    worst = None
    outside = []
    outside_dies = set()
    for die in dies:
        die["worst"] = None
        for end in ENDS:
            for range_bit in (0, 1):
                value = die[end][range_bit]
                error = error_pct(value, range_bit)
                if die["worst"] is None or abs(error) > abs(die["worst"][2]):
                    die["worst"] = (end, range_bit, error, value)
                if not within(value/1e6, *limit[range_bit]):
                    outside_dies.add(die["scale"])
                    outside.append(f"RC product {die['scale']:.4f} (code {die['code']}) reads "
                                   f"{value/1e6:.3f} MHz ({error:+.2f}%) in the "
                                   f"{NOMINAL_HZ[range_bit]/1e6:g} MHz range at {ENDS[end]}")
        if worst is None or abs(die["worst"][2]) > abs(worst["worst"][2]):
            worst = die
    failures += outside

    # Page
    code_rows = []
    for range_bit in (0, 1):
        for code in range(8):
            cells = [f"{tables[corner][range_bit][code]/1e6:.3f}" if corner in tables else "no figure"
                     for corner in params]
            code_rows.append([f"{NOMINAL_HZ[range_bit]/1e6:g} MHz", code, *cells])
    code_rows.append(["", "searched", *[searched.get(corner, "none") for corner in params]])

    die_rows = []
    for die in dies:
        at = [f"{error_pct(die[end][0], 0):+.2f} / {error_pct(die[end][1], 1):+.2f}" for end in ENDS]
        end, range_bit, error, _ = die["worst"]
        trimmed_errors = die["errors"][die["code"]]
        die_rows.append([f"{die['scale']:.4f}", die["code"],
                         f"{trimmed_errors[0]:+.2f} / {trimmed_errors[1]:+.2f}", *at, f"{error:+.2f}"])
    if worst is None:
        summary = "The sweep gave no dies."
    else:
        end, range_bit, error, value = worst["worst"]
        summary = (f"The worst trimmed cutoff of the sweep is {value/1e6:.3f} MHz ({error:+.2f}%) in the "
                   f"{NOMINAL_HZ[range_bit]/1e6:g} MHz range at {ENDS[end]}, on the die with RC product "
                   f"{worst['scale']:.4f} (code {worst['code']}). ")
        summary += (f"{len(outside)} cutoffs of {len(outside_dies)} dies leave the "
                    "limits of the cutoff rows, listed under Failures." if outside
                    else "Every die stays within the limits of the cutoff rows at every end.")

    text = ["# Trim table and RC sweep\n",
            "The trim has eight codes shared by both ranges, and a die keeps the code found at test, at 27 C "
            "and 1.8 V, at every temperature and supply. This record reads the model's -3 dB cutoff at every "
            "code from the parameter files that the model bench fitted at each corner, and then sweeps the RC "
            "product of the passives continuously between the slow and fast corners (design review finding 15).\n",
            f"Written by records/trim_table.py from the run `make trim-table` on commit {run.commit}. The "
            f"parameter files came from `signoff sim records/rosbiq_records.toml model` on commit "
            f"{models.commit}, which simulated {models.netlists()}. Each cutoff is the first fall of 3 dB "
            "below the gain at 10 kHz, from a 10 mV step of the model in model/records_tb.sv read every 10 ns.\n",
            "## Cutoff at every code\n",
            "Cutoffs in MHz at each corner's own supply and temperature, with the RC product as fitted. The "
            "last row is the code that the model bench searched at 27 C and 1.8 V with the corner's process "
            "and passives. The four tt columns at the ends of supply and temperature have typical passives "
            "and are the ends of the sweep below.\n",
            table(["Range", "Code", *params], code_rows),
            "## RC sweep\n",
            f"The transistors stay at tt throughout. Only the RC product moves, through the model's RC_SCALE "
            f"parameter, which divides every section's f0. Its ends are the product of one 35.57 um "
            f"res_high_po segment and one 3 pF MIM unit as the sections draw them, from benches/rc_product.sp "
            f"at 27 C in the same run: {rc['tt_rc_low']['rc_ns']:.3f} ns with res and cap low and "
            f"{rc['tt_rc_high']['rc_ns']:.3f} ns with both high, against {rc['tt']['rc_ns']:.3f} ns typical, "
            f"so RC_SCALE runs from {low:.4f} to {high:.4f}. The {DIES} evenly spaced dies are joined by a "
            f"die {SIDE:g} either side of each of the {len(sides)} RC products where the choice of code "
            "changes, which is where a die keeps the largest error.\n",
            "Each die is trimmed on the tt parameter file (27 C, 1.8 V): its code is the one whose worse "
            "range is closest to nominal, walked from code 4 as the benches' trim search does. The die keeps "
            "that code on the parameter files fitted at tt process with typical passives at -40 C and 85 C, "
            "at 1.62 V and 1.98 V, where the poly's temperature coefficient and the op-amps move the cutoff. "
            "Errors are in percent of 5 MHz and 2.5 MHz, as 5 MHz range / 2.5 MHz range.\n",
            summary + "\n",
            table(["RC product", "Code", "27 C, 1.8 V", *ENDS.values(), "Worst (%)"], die_rows),
            failure_section(failures),
            "![Cutoff against code](plots/trim_codes.png)\n",
            "![RC sweep](plots/rc_sweep.png)\n"]
    figures = {"tables": tables, "searched": searched, "rc": {"low": low, "high": high},
               "dies": [{"scale": die["scale"], "code": die["code"], "trim": die["errors"][die["code"]],
                         "ends": {end: die[end] for end in ENDS}, "worst": die["worst"]} for die in dies]}
    lines = [f"RC_SCALE {low:.4f} to {high:.4f}, {len(dies)} dies, {len(sides)} code boundaries", summary]
    return finish(args.page, "\n".join(text), run.folder, figures, lines, failures)


if __name__ == "__main__":
    run_record("trim-table", main)
