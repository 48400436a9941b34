#!/usr/bin/env python3
"""Writes doc/linearity.md from `make linearity`: the model's IM3 against amplitude, and the im3 bench."""

import numpy as np

import model_record
from measure import RecordError, im3_dbc, need, read_figures
from page import runs_with_models, failure_section, limit_text, limits, table, within, finish, run_record

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VPP_FIRST, VPP_LAST, STEPS = 0.1, 1.2, 12
BENCH_VPP = 0.6
# a 5 us window holds the 1.0 and 1.2 MHz tones as its harmonics 5 and 6
WINDOW = 5000
TONES = (5, 6)


def model(models, corner, workdir):
    params = models.bench("model", corner) / "rosbiq_params.txt"
    code = model_record.searched_code(params)
    record = model_record.run(workdir, params, MODE="tone", COPIES=STEPS, VPP_FIRST=VPP_FIRST,
                              VPP_LAST=VPP_LAST, CODE=code, WINDOW=WINDOW)
    if record.mode != "tone" or len(record.blocks) != 1 or len(record.blocks[0].samples) != WINDOW:
        raise RecordError(f"model at {corner}: expected one window of {WINDOW} samples")
    return {"code": code, "vpp": record.values.tolist(),
            "im3_dbc": im3_dbc(record.blocks[0].samples, *TONES).tolist()}


def main():
    args, run, models, failures = runs_with_models("the im3 bench run")
    low, high = limits()["im3"]

    results = {}
    for corner in CORNERS:
        found = {}
        try:
            figures = read_figures(run.bench("im3", corner) / "run.log")
            found["bench_dbc"], found["bench_code"] = need(figures, ["im3_dbc", "trim_code"], f"im3 bench at {corner}")
            found["bench_code"] = int(found["bench_code"])
        except RecordError as error:
            failures.append(f"im3 bench at {corner}: {error}")
        try:
            found.update(model(models, corner, run.folder / "model" / corner))
        except RecordError as error:
            failures.append(f"model at {corner}: {error}")
        if "code" in found and "bench_code" in found and found["code"] != found["bench_code"]:
            failures.append(f"{corner}: the model bench searched code {found['code']} and the im3 bench "
                            f"code {found['bench_code']}")
        if "im3_dbc" in found:
            at_bench = float(np.interp(BENCH_VPP, found["vpp"], found["im3_dbc"]))
            found["model_at_bench_dbc"] = at_bench
            if not within(at_bench, low, high):
                failures.append(f"model at {corner}: {at_bench:.1f} dBc at 600 mVpp, limit {limit_text(low, high)}")
            # a cubic's products grow 40 dB a decade of amplitude
            found["slope_db_per_decade"] = float(np.polyfit(np.log10(found["vpp"]), found["im3_dbc"], 1)[0])
        if "bench_dbc" in found and not within(found["bench_dbc"], low, high):
            failures.append(f"im3 bench at {corner}: {found['bench_dbc']:.1f} dBc, limit {limit_text(low, high)}")
        results[corner] = found

    amplitudes = np.linspace(VPP_FIRST, VPP_LAST, STEPS)
    sweep_rows = []
    for index, vpp in enumerate(amplitudes):
        cells = [f"{results[corner]['im3_dbc'][index]:.1f}" if "im3_dbc" in results[corner] else "no figure"
                 for corner in CORNERS]
        sweep_rows.append([f"{vpp*1e3:.0f}", *cells])
    compare_rows = [
        ["Trim code", *[results[corner].get("code", "none") for corner in CORNERS]],
        ["Model at 600 mVpp (dBc)", *[f"{results[corner]['model_at_bench_dbc']:.1f}"
                                      if "model_at_bench_dbc" in results[corner] else "no figure"
                                      for corner in CORNERS]],
        ["im3 bench at 600 mVpp (dBc)", *[f"{results[corner]['bench_dbc']:.1f}" if "bench_dbc" in results[corner]
                                          else "no figure" for corner in CORNERS]],
        ["Model slope (dB a decade)", *[f"{results[corner]['slope_db_per_decade']:.1f}"
                                        if "slope_db_per_decade" in results[corner] else "no figure"
                                        for corner in CORNERS]]]

    notes = []
    pairs = [(corner, found["model_at_bench_dbc"] - found["bench_dbc"]) for corner, found in results.items()
             if "model_at_bench_dbc" in found and "bench_dbc" in found]
    if pairs:
        largest = max(pairs, key=lambda pair: abs(pair[1]))
        notes.append(f"At 600 mVpp the model reads {min(d for _, d in pairs):+.1f} to {max(d for _, d in pairs):+.1f} dB "
                     f"against the im3 bench, the most at {largest[0]}.")
    swept = [(value, vpp, corner) for corner, found in results.items()
             for value, vpp in zip(found.get("im3_dbc", []), found.get("vpp", []))]
    if swept:
        top, vpp, where = max(swept)
        notes.append(f"The model's worst IM3 over the sweep is {top:.1f} dBc, at {vpp*1e3:.0f} mVpp at {where}.")
    note_text = " ".join(notes) + "\n" if notes else ""

    text = ["# Linearity\n",
            "The linearity figure is the two-tone IM3 of the 5 MHz range: equal tones at 1.0 and 1.2 MHz "
            "from the DAC, the worse of the products at 0.8 and 1.4 MHz against the smaller tone at the "
            f"output. The IM3 row holds it to {limit_text(low, high)} dBc at 600 mVpp differential in all "
            "(150 mV peak a tone), which the transistor im3 bench reads at every corner's searched code.\n",
            "The model carries each section's third-order coefficient, fitted by the model bench at the "
            "searched code, so it gives the same figure over a range of amplitudes in seconds. "
            "model/records_tb.sv drives the model with the two tones at twelve total amplitudes from 100 to "
            "1200 mVpp differential, lets them settle for 5 us and reads one 5 us window, in which both tones "
            "and both products fall on whole periods.\n",
            f"Written by records/linearity.py from the run `make linearity` (`signoff sim signoff/rosbiq.toml im3 "
            f"--corner {','.join(CORNERS)} --samples 0`) on commit {run.commit}, which simulated "
            f"{run.netlists()}. The parameter files came from `signoff sim records/rosbiq_records.toml model` "
            f"on commit {models.commit}.\n",
            "## Model IM3 against amplitude\n",
            "IM3 in dBc by total amplitude in mVpp differential.\n",
            table(["Amplitude (mVpp)", *CORNERS], sweep_rows),
            "## Model against transistors\n",
            table(["", *CORNERS], compare_rows),
            note_text,
            failure_section(failures),
            "![IM3 against amplitude](plots/linearity.png)\n"]
    summary = [f"{corner}: model {found.get('model_at_bench_dbc', float('nan')):.1f} dBc, "
               f"bench {found.get('bench_dbc', float('nan')):.1f} dBc at 600 mVpp"
               for corner, found in results.items()]
    return finish(args.page, "\n".join(text), run.folder, results, summary, failures)


if __name__ == "__main__":
    run_record("linearity", main)
