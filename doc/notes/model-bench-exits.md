# Model bench and record testbenches: three failures of the scripts

## A failed check read as a crash

The first run of the planted Q fault (`signoff sim signoff/rosbiq.toml model --corner ff_cold` on a patched copy) printed q_max = 3.175 and failures = 1, but signoff reported every model row as not measured. The model's Icarus bench exits non-zero whenever a check fails, and the model bench took any non-zero exit for a failed simulation and exited with 1, so the fault would have counted as a crash and not as a catch. The model bench now accepts a non-zero exit exactly when the testbench also printed a positive failure count, and stops on any other disagreement (benches/model.py, check_exit, with tests for both orders). In CI on commit b86da76 the fault was caught by section_q at all five corners, with q_max from 3.18 to 3.35.

## Record testbench in a relative folder

The first `make group-delay`, `make trim-table` and `make linearity` gave "Code generator failure: -1" from iverilog at every corner, so every model figure of those records was missing. The record driver passed a relative output path to iverilog and ran iverilog inside that same folder, so the path pointed nowhere. The driver now resolves the folder first (records/model_record.py), and a test runs it from a relative folder. The records were run again on commit b86da76 and gave every figure.

## A setting that iverilog could not read

iverilog reports a -P value that it cannot read and keeps the parameter's default, yet exits with 0. In a first version of the RC sweep the dies placed at the code boundaries ran at an RC product of 1.0 for that reason. The record driver now refuses any error or warning text from iverilog, and the sweep checks that each die's RC product is the one it asked for.
