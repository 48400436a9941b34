#!/usr/bin/env python3
"""Writes doc/group-delay.md from `make group-delay`: transistor and model group delay at every corner."""

import numpy as np

import model_record
from measure import NOMINAL_HZ, RANGE_NAMES, RecordError, flatness, group_delay, need, read_complex, read_figures
from page import runs_with_models, failure_section, table, finish, run_record

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BAND_LOW_HZ = 1e4
BAND_EDGE = 0.8
# the transistor deck's sweep, 100 points a decade from 5 kHz to 20 MHz
GRID_HZ = 10**np.arange(np.log10(5e3), np.log10(2e7) + 1e-9, 0.01)


def figures_of(freqs, delay, range_bit):
    spread, least, greatest = flatness(freqs, delay, BAND_LOW_HZ, BAND_EDGE*NOMINAL_HZ[range_bit])
    return {"low_ns": float(np.interp(BAND_LOW_HZ, freqs, delay))*1e9, "least_ns": least*1e9,
            "greatest_ns": greatest*1e9, "flatness_ns": spread*1e9}


def transistor(run, corner):
    folder = run.bench("group_delay", corner)
    figures = read_figures(folder / "run.log")
    code = int(need(figures, ["trim_code"], f"transistor run at {corner}")[0])
    out = {"code": code}
    for range_bit in (0, 1):
        freqs, response = read_complex(folder / f"complex_range{range_bit}.txt")
        middle, delay = group_delay(freqs, response)
        out[range_bit] = figures_of(middle, delay, range_bit)
        out[range_bit]["curve"] = [middle.tolist(), (delay*1e9).tolist()]
    return out


def model(models, corner, workdir):
    params = models.bench("model", corner) / "rosbiq_params.txt"
    code = model_record.searched_code(params)
    rows = model_record.read_parameters(params)
    record = model_record.run(workdir, params, CODE=code, DECIMATE=1)
    if len(record.blocks) != 2:
        raise RecordError(f"model at {corner}: {len(record.blocks)} step blocks, expected 2")
    out = {"code": code}
    for block in record.blocks:
        response = model_record.block_response(block, GRID_HZ)[:, 0]
        middle, delay = group_delay(GRID_HZ, response)
        out[block.range_bit] = figures_of(middle, delay, block.range_bit)
        out[block.range_bit]["curve"] = [middle.tolist(), (delay*1e9).tolist()]
        rows_middle, rows_delay = group_delay(GRID_HZ, model_record.cascade(rows, block.range_bit, code, GRID_HZ))
        out[block.range_bit]["rows_low_ns"] = float(np.interp(BAND_LOW_HZ, rows_middle, rows_delay))*1e9
    return out


def main():
    args, run, models, failures = runs_with_models("the group-delay run")

    results = {}
    for corner in CORNERS:
        results[corner] = {}
        for source, measure in (("transistor", lambda: transistor(run, corner)),
                                ("model", lambda: model(models, corner, run.folder / "model" / corner))):
            try:
                results[corner][source] = measure()
            except RecordError as error:
                failures.append(f"{source} at {corner}: {error}")
        found = results[corner]
        if "transistor" in found and "model" in found and found["transistor"]["code"] != found["model"]["code"]:
            failures.append(f"{corner}: the model bench searched code {found['model']['code']} and the "
                            f"group-delay deck code {found['transistor']['code']}")

    def cells(found, range_bit):
        if found is None:
            return ["no figure"]*4
        each = found[range_bit]
        return [f"{each['low_ns']:.1f}", f"{each['least_ns']:.1f}", f"{each['greatest_ns']:.1f}",
                f"{each['flatness_ns']:.1f}"]

    sections = []
    for range_bit in (0, 1):
        edge_mhz = BAND_EDGE*NOMINAL_HZ[range_bit]/1e6
        rows = []
        for corner in CORNERS:
            found = results[corner]
            code = found.get("transistor", found.get("model", {})).get("code", "")
            for source in ("transistor", "model"):
                rows.append([corner, code, source, *cells(found.get(source), range_bit)])
        sections += [f"## {RANGE_NAMES[range_bit]} range\n",
                     f"Flatness is the largest less the smallest group delay from 10 kHz to {edge_mhz:g} MHz.\n",
                     table(["Corner", "Code", "Source", "At 10 kHz (ns)", "Least (ns)", "Greatest (ns)",
                            "Flatness (ns)"], rows)]

    offsets = [results[corner]["model"][range_bit]["low_ns"] - results[corner]["model"][range_bit]["rows_low_ns"]
               for corner in CORNERS if "model" in results[corner] for range_bit in (0, 1)]
    offset_text = (f"The model's delay at 10 kHz stands {min(offsets):.2f} to {max(offsets):.2f} ns above that of "
                   "its own parameter rows taken as ideal sections, because its output holds each value for one "
                   "1 ns step. " if offsets else "")

    pairs = [(results[corner]["transistor"][range_bit], results[corner]["model"][range_bit])
             for corner in CORNERS if len(results[corner]) == 2 for range_bit in (0, 1)]
    compare_text = ""
    if pairs:
        lower = [each["low_ns"] - model_each["low_ns"] for each, model_each in pairs]
        apart = [abs(each["flatness_ns"] - model_each["flatness_ns"]) for each, model_each in pairs]
        compare_text = (f"Against the transistors, the model reads {min(lower):.1f} to {max(lower):.1f} ns less "
                        f"delay at 10 kHz and the same flatness within {max(apart):.2f} ns at every corner "
                        "and range.\n")

    text = ["# Group delay\n",
            "The group delay is minus the slope, against angular frequency, of the phase of the differential "
            "response from the DAC's open-circuit voltage to the output, with the V-I load. Every corner is read at its own searched "
            "trim code (found at 27 C and 1.8 V with the corner's process and passives), in both ranges.\n",
            "The transistor figures come from benches/group_delay.sp, which runs the shared trim search and "
            "then writes the complex response from 5 kHz to 20 MHz at 100 points a decade. The model figures "
            "come from the real-number model with the parameter file that the model bench fitted at that "
            "corner. model/records_tb.sv steps its input by 10 mV and reads the output every 1 ns, and the "
            "response is the Fourier sum of the step's derivative at the same frequencies. Both take the "
            "delay between neighbouring points from their phase step. " + offset_text + "\n",
            f"Written by records/group_delay.py from the run `make group-delay` (`signoff sim "
            f"records/rosbiq_records.toml group_delay --corner {','.join(CORNERS)} --samples 0`) on commit "
            f"{run.commit}, which simulated {run.netlists()}. The parameter files came from `signoff sim "
            f"records/rosbiq_records.toml model` on commit {models.commit}.\n",
            *sections,
            compare_text,
            failure_section(failures),
            "![Group delay at tt](plots/group_delay_tt.png)\n"]
    summary = [f"{corner} {source} code {found['code']}: flatness "
               + ", ".join(f"{RANGE_NAMES[r]} {found[r]['flatness_ns']:.2f} ns" for r in (0, 1))
               for corner in CORNERS for source, found in results[corner].items()]
    return finish(args.page, "\n".join(text), run.folder, results, summary, failures)


if __name__ == "__main__":
    run_record("group-delay", main)
