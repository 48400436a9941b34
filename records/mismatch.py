#!/usr/bin/env python3
"""Writes doc/mismatch.md from `make mismatch`: the ac bench's mismatch samples at tt."""
import argparse
from collections import Counter

from measure import RecordError, need, read_figures, spread
from page import Run, failure_section, limit_text, limits, table, within, finish, run_record

FIGURES = ["trim_code", "trim_error_5m_pct", "trim_error_2m5_pct",
           "fc_5m_mhz", "fc_2m5_mhz", "ripple_5m_db", "ripple_2m5_db"]
JUDGED = [("fc_5m_mhz", "cutoff_5m", "Cutoff after trim, 5 MHz range", "MHz", 4),
          ("fc_2m5_mhz", "cutoff_2m5", "Cutoff after trim, 2.5 MHz range", "MHz", 4),
          ("ripple_5m_db", "ripple_5m", "Ripple to 4 MHz, 5 MHz range", "dB", 3),
          ("ripple_2m5_db", "ripple_2m5", "Ripple to 2 MHz, 2.5 MHz range", "dB", 3)]


def read_sample(run, place):
    folder = run.bench("ac", place)
    log = folder / "run.log"
    figures = read_figures(log)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.startswith("Error")]
    if errors:
        raise RecordError(f"{place}: {errors[0]}")
    values = dict(zip(FIGURES, need(figures, FIGURES, place)))
    values["trim_code"] = int(values["trim_code"])
    return values


def codes_text(codes, nominal):
    plain = f", and the run without mismatch chose code {nominal['trim_code']}" if nominal else ""
    if len(codes) == 1:
        code, = codes
        return f"Every sample chose trim code {code}{plain}.\n"
    chosen = ", ".join(f"code {code} by {count}" for code, count in sorted(codes.items()))
    return f"The samples chose {chosen}{plain}.\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("page")
    parser.add_argument("--samples", type=int, required=True)
    args = parser.parse_args()

    run = Run(args.run)
    rows = limits()
    failures = []
    if run.status != 0:
        failures.append(f"signoff sim exited with {run.status}")

    try:
        nominal = read_sample(run, "tt")
    except RecordError as error:
        nominal = None
        failures.append(f"the run without mismatch gave no figures ({error})")

    samples = {}
    for index in range(1, args.samples + 1):
        try:
            samples[index] = read_sample(run, f"tt_sample_{index}")
        except RecordError as error:
            failures.append(f"sample {index} gave no figures ({error})")
    extra = [path.name for path in run.folder.glob("spec/ac/tt_sample_*")
             if int(path.name.rsplit("_", 1)[1]) > args.samples]
    if extra:
        failures.append(f"the run holds samples beyond {args.samples}: {', '.join(sorted(extra))}")

    for index, values in samples.items():
        for figure, row, label, unit, _ in JUDGED:
            low, high = rows[row]
            if not within(values[figure], low, high):
                failures.append(f"sample {index}: {label.lower()} {values[figure]:g} {unit}, "
                                f"limit {limit_text(low, high)}")

    spread_rows = []
    summary = {}
    for figure, row, label, unit, digits in JUDGED:
        values = [sample[figure] for sample in samples.values()]
        if len(values) < 2:
            continue
        least, greatest, mean, sigma = spread(values)
        summary[figure] = {"min": least, "max": greatest, "mean": mean, "sigma": sigma}
        plain = f"{nominal[figure]:.{digits}f}" if nominal else "no figure"
        spread_rows.append([f"{label} ({unit})", limit_text(*rows[row]), f"{least:.{digits}f}",
                            f"{greatest:.{digits}f}", f"{mean:.{digits}f}", f"{sigma:.{digits + 1}f}", plain])
    codes = Counter(sample["trim_code"] for sample in samples.values())

    text = ["# Mismatch at tt\n",
            "A die is trimmed once at test, so every mismatch sample of the ac bench searches its own "
            "trim code at 27 C and 1.8 V before its cutoff and ripple are read (design review finding 10). "
            f"This record holds {args.samples} samples at tt with signoff's fixed seeds, against the 8 "
            "that CI runs, and the same bench without mismatch for comparison.\n",
            f"Written by records/mismatch.py from the run `make mismatch` (`signoff sim signoff/rosbiq.toml ac "
            f"--corner tt --samples {args.samples}`) on commit {run.commit}. The run simulated {run.netlists()}. "
            "Sigma is the sample standard deviation.\n",
            f"{len(samples)} of {args.samples} samples gave figures.\n",
            table(["Figure", "Limit", "Least", "Greatest", "Mean", "Sigma", "Without mismatch"], spread_rows),
            codes_text(codes, nominal),
            failure_section(failures),
            "## Samples\n",
            table(["Sample", "Code", "Error at 27 C, 5 MHz (%)", "Error at 27 C, 2.5 MHz (%)",
                   "Cutoff, 5 MHz (MHz)", "Cutoff, 2.5 MHz (MHz)", "Ripple, 5 MHz (dB)", "Ripple, 2.5 MHz (dB)"],
                  [[index, sample["trim_code"], f"{sample['trim_error_5m_pct']:+.2f}",
                    f"{sample['trim_error_2m5_pct']:+.2f}", f"{sample['fc_5m_mhz']:.4f}",
                    f"{sample['fc_2m5_mhz']:.4f}", f"{sample['ripple_5m_db']:.3f}",
                    f"{sample['ripple_2m5_db']:.3f}"] for index, sample in samples.items()])]
    lines = [f"{figure}: min {values['min']:.5g}, max {values['max']:.5g}, mean {values['mean']:.5g}, "
             f"sigma {values['sigma']:.3g}" for figure, values in summary.items()]
    return finish(args.page, "\n".join(text), run.folder, {"samples": samples, "spread": summary}, lines, failures)


if __name__ == "__main__":
    run_record("mismatch", main)
