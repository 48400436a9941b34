# ROSBIQ

ROSBIQ is the transmit baseband reconstruction filter for one I or Q channel of a SKY130 direct-conversion radio. It sits between the I/Q DAC, which drives it through 1 kohm per side, and the up-mixer's V-I converter (10 kohm in parallel with 2 pF per side). It is a sixth-order active-RC low-pass with a 5 MHz and a 2.5 MHz range, unity DC gain and a 3-bit resistor trim, and it passes 600 mVpp differential.

The filter is three stagger-tuned, fully differential Tow-Thomas sections. Each section has two op-amps, and the inverting op-amp of the classic Tow-Thomas is replaced by crossing the second integrator's outputs back into the first. The sections' cutoffs and Qs differ, so the cascade has a flat passband and a steep skirt while no section Q is designed above 2.63.

```
              1k    +-----------+   +-----------+   +-----------+  150
 DAC p ------/\/\---| S1        |---| S2        |---| S3        |--/\/\-- outp --> V-I (10k || 2p)
 DAC n ------/\/\---| 3.72 MHz  |---| 4.36 MHz  |---| 4.92 MHz  |--/\/\-- outn --> V-I (10k || 2p)
                    | Q 0.53    |   | Q 0.85    |   | Q 2.63    |
                    +-----------+   +-----------+   +-----------+
                      OA1, OA2 each: lossy and lossless integrator, crossed feedback,
                      trimmed R (main leg and seven switched branches, thermometer decoder),
                      C with range bank
   iref (10 uA) --> rosbiq_bias (wide-swing cascode) --> 20 uA to each of the six op-amps
   clk, rst_n, tune, auto, trim2..trim0 --> rosbiq_tune (replica integrator, comparator, logic)
                                        --> code2..code0 to every section, done
   vcm, range --> every section
```

Section poles are for the 5 MHz range and halve in the 2.5 MHz range, where a switched capacitor of 1.018 times 12 pF about doubles each integrator's 12 pF. Each trimmed resistor is a main leg and seven branches, and each section's static decoder (spice/rosbiq_decoder.spice) turns trim2..trim0 into a thermometer code that switches off one more branch at each code, so the eight levels step evenly by 6.98% of resistance (doc/notes/even-trim.md). All three sections are drawn by one script (layout/biquad.py) and every bench of the whole filter simulates their extracted netlists, while the bias stays a schematic with estimated wire loads.

The code can also come from an on-chip RC tuning loop. A rising edge on tune starts a run on the 32 MHz reference clock: a replica integrator built from S2's trimmed resistor and the sections' MIM units integrates a step for 64 clock periods at each of three trial codes, a clocked comparator reads its output against a threshold from the same res_high_po strings, and a 3-bit successive approximation keeps the largest code whose RC lies below the threshold's, half a step above the target. With auto high the sections take that code once a run has completed, and the trim pins otherwise, so a die tuned after power-up carries half a step and the loop's own error instead of the drift from 27 C. The logic is synthesisable SystemVerilog (rtl/rosbiq_tune_ctrl.sv) routed by the kit's stock OpenROAD flow, and the tune bench simulates the kit's standard cells of the routed netlist on transistors together with the replica and comparator (doc/notes/tune-logic.md, doc/notes/tune-replica.md, doc/notes/tune-netlist.md).

![S1, S2 and S3 as drawn](doc/plots/layout_filter.png)

In each section the switch banks and the resistor array sit at the foot, the two op-amps above them on either side of a channel of met2 risers, and the common-centroid MIM array with its ring of dummies on top. Each p and n pair runs as two adjacent risers of one length (doc/notes/layout-compact.md).

## Results

Every figure below was printed by `signoff run` in a run of `.ci/run` on a clean clone of commit 62308c8 with an empty HOME, alone on the 8-core machine: SIGNOFF OPEN for `signoff/rosbiq.toml`, with only the tuning loop's seven rows open, and SIGNOFF OPEN for each section's configuration, with only its 0.2 mm2 area goal open. In every bench all three sections are their extracted netlists (capacitance only, parallel fingers folded, doc/notes/extraction-fingers.md) and the bias is a schematic, mismatch off unless said. signoff's own table words these rows "on the schematic" because the run holds the bias as a schematic. The trim code is searched at 27 C and 1.8 V with each corner's process and passives, and held at the corner's own supply and temperature. The supply row is judged at tt alone.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | tt, sections as schematics |
|---|---|---|---|---|---|---|---|
| Trim code (searched at 27 C, 1.8 V) |  | 3 | 0 | 0 | 7 | 7 | 3 |
| Cutoff after trim, 5 MHz range (MHz) | 4.6 to 5.4 | 5.036 | 5.069 | 4.821 | 5.093 | 4.827 | 5.095 |
| Cutoff after trim, 2.5 MHz range (MHz) | 2.3 to 2.7 | 2.534 | 2.498 | 2.395 | 2.582 | 2.437 | 2.554 |
| Cutoff at code 4, 5 MHz range (MHz) | reported | 4.684 | 3.782 | 3.587 | 6.312 | 5.983 | 4.743 |
| Cutoff at code 4, 2.5 MHz range (MHz) | reported | 2.362 | 1.890 | 1.803 | 3.186 | 3.007 | 2.381 |
| Ripple to 4 MHz, 5 MHz range (dB) | at most 1.5 | 0.33 | 0.18 | 0.09 | 0.53 | 0.46 | 0.25 |
| Ripple to 2 MHz, 2.5 MHz range (dB) | at most 1.5 | 0.27 | 0.44 | 0.31 | 0.31 | 0.35 | 0.21 |
| Attenuation at 10 MHz, 5 MHz range (dB) | at least 35 (40 stretch) | 41.0 | 41.0 | 44.2 | 39.7 | 43.0 | 40.7 |
| Attenuation at 5 MHz, 2.5 MHz range (dB) | at least 35 (40 stretch) | 40.8 | 41.1 | 44.1 | 39.6 | 42.9 | 40.6 |
| IM3, 1.0 and 1.2 MHz, 600 mVpp (dBc) | at most -50 (-60 stretch) | -100.3 | -98.7 | -96.6 | -104.3 | -100.8 | -100.9 |
| Output noise, 10 kHz to 5 MHz (uVrms) | at most 250 | 212.2 | 190.9 | 235.6 | 193.9 | 238.4 | 213.6 |
| Supply current (mA) | at most 16 at tt | 11.75 |  |  |  |  | not run |
| Least differential phase margin (deg) | at least 45 | 71.5 | 75.7 | 73.2 | 69.4 | 66.2 | 81.0 |
| Least CM phase margin (deg) | at least 45 | 75.7 | 72.5 | 78.2 | 72.2 | 72.1 | 76.7 |
| Start-up settling, 1 us ramp (us) | at most 20 | 0.18 | 0.71 | 0.25 | 0.15 | 0.08 | 0.13 |
| Start-up settling, 1 us ramp, iref and vcm 5 us late (us) | at most 20 | 5.17 | 5.52 | 5.22 | 5.15 | 5.07 | 5.11 |
| Start-up settling, 100 us ramp (us) | at most 20 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| Start-up settling, 100 us ramp, iref and vcm 5 us late (us) | at most 20 | 3.56 | 3.45 | 3.61 | 3.54 | 3.62 | 3.85 |
| Gain of a 1 MHz, 600 mVpp tone (dB) | -1 to 1 | -0.35 | -0.65 | -0.51 | -0.08 | 0.04 | -0.34 |
| Model bench, largest section Q of both ranges | at most 3 | 2.61 | 2.64 | 2.73 | 2.55 | 2.58 | 2.64 |
| Model cutoff against the transistors, 5 MHz range (%) | at most 3 | 0.04 | 0.05 | 0.04 | 0.07 | 0.06 | 0.05 |
| Model cutoff against the transistors, 2.5 MHz range (%) | at most 3 | 0.04 | 0.05 | 0.03 | 0.03 | 0.05 | 0.04 |
| Failed checks of the model's Icarus testbench | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The last column is one run of each bench at tt with the three sections as schematics (`signoff sim signoff/rosbiq.toml BENCH --corner tt --samples 0 --schematic`) on the same commit. The extraction lowers the cutoff by 1.2% and 0.8% and takes 9.5 deg of differential and 1.0 deg of CM phase margin at tt. The supply bench reads the sections' tails by their extracted names and does not run on the schematics.

Every corner's cutoff is within 4.2% of nominal after trim in both ranges (ss_hot, 2.5 MHz range, 2.395 MHz), which leaves 3.8% of the 8% limit. The 40 dB stretch is missed at ff_cold in both ranges (39.7 and 39.6 dB), where the trimmed cutoff sits 2 to 3% high. In the same run, over the 8 fixed-seed mismatch samples at tt, the cutoff after trim in the 5 MHz range spans 5.030 to 5.056 MHz and the ripple to 4 MHz spans 0.23 to 0.35 dB. IM3 sits near -100 dBc because the kit's resistors and capacitors have no voltage coefficient in ngspice, so the figure holds only the op-amps' own distortion. The model bench fits every section's f0, Q and gain for every code and range from the whole filter's AC, and its model's -3 dB cutoff is within 0.07% of the transistor filter's at every corner (doc/notes/model-fit.md). The planted circuit faults were caught at every corner: S1's range switches driven from the wrong polarity, in its schematic and its drawn banks, failed the cutoff_5m row, and S3's Q typed as 3.269 for 2.629 in the value table failed section_q. The planted layout fault (one MIM unit without via3) failed LVS. No ngspice log of the benches at the five corners needed the transient op, source stepping or gmin stepping to find an operating point (doc/notes/opamp-cm-loop.md).

Each section's own configuration (`signoff/rosbiq_biquad1.toml` to `rosbiq_biquad3.toml`) runs its section bench: the section alone, extracted, driven from its own source and loaded as in the filter, with its own trim search. The same configurations found no DRC error in the kit's KLayout deck or in Magic and an LVS match for each section, the op-amp and the decoder.

| Section bench, largest fitted Q of both ranges | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S1 | at most 3 | 0.54 | 0.54 | 0.55 | 0.53 | 0.54 |
| S2 | at most 3 | 0.86 | 0.86 | 0.88 | 0.85 | 0.85 |
| S3 | at most 3 | 2.62 | 2.66 | 2.76 | 2.56 | 2.60 |

| Drawn cell, from its extraction | Size | Area | Wiring capacitance, all nets | Widest p and n spread |
|---|---|---|---|---|
| S1 | 440.0 by 466.4 um | 0.2052 mm2 | 13.73 pF | 1.02% (band_p, band_n) |
| S2 | 440.0 by 465.2 um | 0.2047 mm2 | 13.76 pF | 1.00% (band_p, band_n) |
| S3 | 440.0 by 463.7 um | 0.2040 mm2 | 13.93 pF | 2.01% (outp, outn, 0.1 fF of 4.8 fF), 1.70% (low_p, low_n) |
| One op-amp, drawn alone | 121.7 by 193.2 um | 0.0235 mm2 | 2.33 pF | |

The sizes and areas are those that `make layout` and signoff print, and the wiring is `python3 layout/wiring.py build/extracted/rosbiq_biquadN.spice` on signoff's extraction of the same layout. Each section misses the 0.2 mm2 goal by 2 to 3%, and S3's outputs miss the 2% goal for p and n wiring by 0.01%. Both stand in `signoff/pending`.

![Response at tt](doc/plots/response_tt.png)

The plot is drawn by `make plots` (doc/plots/response.py) from the ac bench's response files at tt. The one shown was drawn from a run of the ac bench at tt with S3 extracted (`signoff sim signoff/rosbiq.toml ac --corner tt --samples 0`) on the tree of commit a14c865, before the other two sections were drawn.

### Bench time and memory

| Bench | CPU a run at tt (s) | Peak memory (GB) | Runs in CI |
|---|---|---|---|
| ac | 60 | 0.72 | 5 corners, 8 samples, 5 corners of the circuit fault |
| supply, with the idle tuning loop | 107 | 2.21 | 5 corners |
| noise | 73 | 0.72 | 5 corners |
| im3 | 157 | 0.72 | 5 corners |
| function | 102 | 0.72 | 5 corners |
| startup (1 us ramp) | 39 | 0.72 | 5 corners |
| startup_late (1 us ramp, iref and vcm 5 us late) | 41 | 0.72 | 5 corners |
| startup_slow (100 us ramp) | 78 | 0.72 | 5 corners |
| startup_slow_late (100 us ramp, iref and vcm 5 us late) | 99 | 0.72 | 5 corners |
| stability | 207 | 1.17 | 5 corners |
| model | 297 | 0.72 | 5 corners, 5 corners of the Q fault |
| section (each section alone), with its extraction | not timed | | 5 corners for each section |
| tune (the loop's transient, then the whole filter's AC) | 592 | 1.51 | 5 corners |
| logic (Icarus) | 15 | | once, and once for the logic fault |
| flow (OpenROAD, 2 threads) | 95 | | once |
| replica, comparator, inverter | not timed | | 5 corners each |

The CPU times are one run of each bench at tt with all three sections extracted, from `make` (the main job, which times every bench with /usr/bin/time) on a clean clone of 62308c8, while `make crossings` (5 jobs) and `make trim-table` (2 jobs) ran beside it on the 8-core machine. CI runs each bench at five corners, the ac bench also for the 8 mismatch samples and the 5 corners of the range-polarity fault, and the model bench also for the 5 corners of the Q fault. The whole `.ci/run` above took 24.0 minutes of wall time on 8 cores alone on the machine, and 128 minutes of CPU time (the user time of `/usr/bin/time .ci/run`), with the tests and the four configurations running side by side. The whole filter's configuration sets the wall time: 13.7 minutes for its benches and 9.8 minutes for its faults, by the times that signoff reports. An earlier run of commit ea46bbf, with the configurations one after another, took 33.7 minutes and 160 minutes of CPU, and failed because the planted layout fault's build extracted the broken layout too. A run on a 2-core machine has not been made here.

The start-up bench's four cases run as four benches side by side, with the same ramps and settling criterion, and the three cases beyond the locked row are held to its 20 us as rows of signoff/rosbiq.toml (doc/notes/startup-split.md). With the restructured CM loop no output CM oscillates on the 100 us ramps once vdd passes 1.5 V (doc/notes/opamp-cm-loop.md), so those ramps now take a few hundred time points where the first-cut loop took thousands.

### Tuning loop

The tune bench runs the replica, comparator and the routed logic's standard cells on transistors from reset through one tune edge to done, at each corner's own supply and temperature, and then the whole filter's AC at the code that the loop latched. These figures come from `signoff sim signoff/rosbiq.toml tune --corner C --samples 0`, one corner a run, on commit 771d18e.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Code latched by the loop | 3 | 0 | 0 | 7 | none, done never rose |
| Code of a search at the corner's own supply and temperature | 3 | 0 | 0 | 7 | |
| Cutoff at the loop's code, 5 MHz range (MHz, limit 4.6 to 5.4) | 5.036 | 5.069 | 4.821 | 5.093 | |
| Cutoff at the loop's code, 2.5 MHz range (MHz, limit 2.3 to 2.7) | 2.534 | 2.498 | 2.395 | 2.582 | |
| Tune edge to done (us) | 9.13 | 9.09 | 9.09 | 9.56 | |
| Loop supply current during a run (mA) | 2.32 | 2.05 | 2.22 | 2.44 | |
| Loop supply current after done, clock running (uA) | 54 | 43 | 51 | 62 | |
| Replica settling after run rises (us) | 0.26 | 0.30 | 0.33 | 0.17 | |
| CPU time of the bench (s) | 592 | 790 | 750 | 2003 | 489 to the failure |

At ff_hot the logic's one-hot phase register lost its state at the end of the first integration window, so the tune rows stand in `signoff/pending` (doc/notes/tune-netlist.md). The model's RC sweep with the loop's code at six tuning conditions (`make tune-sweep`, doc/tune-sweep.md) puts the worst die at -5.68% against the 5% aimed at, and the pin trim's at +7.14% on the same model files (doc/notes/tune-sweep.md). The logic's testbench (benches/logic.py) prints 0 failures and 0 unknown outputs after reset, and its planted fault, the comparator's sense inverted, gave 103 failures when run by hand on a patched copy.

### Crossings and the vcm window

`make crossings` ran every bench, all three sections extracted, at eight corners that the specification's ranges allow besides the five of the sign-off (crossings/rosbiq_crossings.toml): ss at 1.98 V and -40 C with res and cap low, ff at 1.62 V and 85 C, ss at 1.62 V and 85 C with res and cap low, ff at 1.98 V and -40 C with res and cap high, tt at 1.62 V and 85 C and at 1.98 V and -40 C, and the review's sf and fs at 1.98 V and -40 C with res and cap low. In that run every binding row was met (doc/crossings.md, on commit 62308c8). The thinnest were the cutoff in the 2.5 MHz range at ss, 1.98 V, -40 C with res and cap low (2.622 MHz, +4.9%), the noise at ff, 1.62 V, 85 C (239.7 uVrms), the differential phase margin at ss, 1.62 V, 85 C with res and cap low (62.25 deg) and the CM phase margin with process fs (64.25 deg). The attenuation stretch was missed at ss with res and cap low and -40 C (38.8 and 38.7 dB). None of the run's 128 ngspice logs needed the transient op, source stepping or gmin stepping (records/fallbacks.py). `make vcm-window` was last run on commit fd99ff2, before the CM loop and the sections changed (doc/vcm-window.md): every row was met at vcm of 0.80 and 0.90 V.

`make trim-table` on commit 62308c8 reads the model's cutoff at every code and sweeps the RC product between the slow and fast corners (doc/trim-table.md). Every die stays within the 8% of the cutoff rows, and the worst reads 2.679 MHz (+7.14%) in the 2.5 MHz range at -40 C and 1.98 V, against the 7% that the seven-branch trim aims at (doc/notes/rc-sweep.md).

Rows that are not met, and parts not built yet, stand in `signoff/pending` with their figures and reasons: the sections' area goals, S3's output wiring, the folded extraction, the RC sweep's worst die against the 7% that the seven-branch trim aims at, the tuning sweep's worst die against the 5% aimed at, and the supply current during a run, which the supply bench does not measure.

The datasheet, with pins, operating conditions, every figure at every corner and its source, area and plots, is doc/datasheet.md.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | vcm +- 0.15 V | from the DAC through 1 kohm per side |
| outp, outn | out | vcm +- 0.15 V | to the V-I converter |
| vcm | in | 0.85 V | common-mode reference |
| iref | in | 10 uA into the pin | bench reference current |
| range | in | 0 or vdd | 0 selects 5 MHz, vdd selects 2.5 MHz |
| trim2, trim1, trim0 | in | 0 or vdd | resistor trim, trim2 is the MSB, a higher code gives more resistance and a lower cutoff |
| auto | in | 0 or vdd | high: the sections take the tuning loop's code once a run has completed since reset |
| clk | in | CMOS, 32 MHz | reference clock of the tuning loop, 1 ns edges in the tune bench; it must run without gaps from the tune edge to done |
| rst_n | in | CMOS | asynchronous reset of the loop, low while vdd ramps; clears the loop's code and done |
| tune | in | CMOS | a rising edge starts one run, and an edge during a run is ignored |
| done | out | CMOS | high once a run has completed, low during a run and after reset |
| code2, code1, code0 | out | CMOS | the code in use, for the register read-back |
| vdd, vss | supply | 1.62 to 1.98 V | |

## Running it

Two commands do everything on a fresh machine of this kind, from the repository's root:

| Command | What it does |
|---|---|
| `make` | the main job: installs what it needs, draws the sections, runs every bench on the whole filter at tt with each bench's CPU time and peak memory, and prints the table of rows |
| `make test` | the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |

`.ci/run` prints `signoff/pending` and calls `make test`. `make model` runs the model bench alone at tt: the section fits, the model's Icarus testbench and the model's cutoff against the transistors, with the parameter file in build/tt/model. Records that are too long for CI are make targets whose results are committed: `make crossings` (doc/crossings.md) runs every bench at six corners between the signed-off ones, `make vcm-window` (doc/vcm-window.md) runs the ac and function benches at ss_cold with vcm at 0.80 and 0.90 V, and `make mismatch` (doc/mismatch.md) runs the ac bench on 30 mismatch samples at tt. The model's records run the model bench first at the five corners and at tt's four ends of supply and temperature (records/rosbiq_records.toml): `make group-delay` (doc/group-delay.md) compares the group delay of the transistors and the model at every corner, `make trim-table` (doc/trim-table.md) reads the model's cutoff at every code and sweeps the RC product between the slow and fast corners, and `make linearity` (doc/linearity.md) reads the model's IM3 from 100 to 1200 mVpp beside the im3 bench. Each record page names the commit and command of its run and lists what failed. `make layout` writes build/gds/rosbiq_biquad1.gds to rosbiq_biquad3.gds and build/gds/rosbiq_opamp.gds, and `make plots` draws the response and passband, the plots of the model's records (running a record first if it has no run in build/) and the layout picture.

Two reading aids print Markdown tables from existing runs and write no page. `python3 records/fallbacks.py DIR [DIR ...]` counts, for each bench, corner and sample of `signoff sim` output folders, the operating points that ngspice reached only by its transient op, and those that source or gmin stepping reached without it. `--total-only` prints the number of transient ops alone. It reads every run.log below DIR/spec/BENCH/CORNER and every other .log there that holds ngspice's Circuit line or banner, so the stability bench's loop decks are counted and its command.log is not. A transient op that never reports success is counted as failed, and its log is named below the table. A folder without ngspice logs, or a log with a NUL byte or broken UTF-8, stops the count with an error. `python3 records/cm_windows.py startup_cm.txt` reads the six op-amp output common modes that a start-up bench writes with wrdata, cuts them into 1 us windows (`--window`) and gives each op-amp's largest peak-to-peak in a window that lies wholly above 1.5 V of vdd (`--vdd-above`). It then lists every window above 50 mV (`--threshold`) with vdd at its edges, the count of local extrema, the frequency from their spacing and whether the next window swings less. Swings below a quarter of the window's peak-to-peak are not counted as extrema. The extrema and frequency are hints for reading the waveform, and neither script judges the circuit.

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs every bench at every corner and the mismatch samples, checks DRC and LVS of the drawn section, extracts it, and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every simulation |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the real-number model's testbenches |
| Magic and netgen | DRC, extraction and LVS through `signoff` |
| sky130A under `$PDK_ROOT` | nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 |
| Python 3 with pytest | measurement tests, the stability and section benches' scripts |
| `$PYTHON_EXE` with the klayout module | the layout script |

## Files

| Path | Contents |
|---|---|
| `spice/rosbiq_opamp.spice` | two-stage Miller fully differential op-amp with resistive CMFB, used six times, as drawn |
| `spice/rosbiq_bias.spice` | wide-swing cascoded mirror from iref |
| `spice/rosbiq_decoder.spice` | each section's static decoder from the 3-bit code to the 7-bit thermometer code, with the range inverter |
| `spice/rosbiq_biquad1..3.spice` | the three sections with their switches, written by `spice/sections.py` from its value table |
| `spice/rosbiq_core.spice` | the bias and the three sections, which the static benches hold |
| `spice/rosbiq_filter.spice` | top level: the core and the tuning loop |
| `spice/rosbiq_tune.spice`, `spice/rosbiq_tune_replica.spice` (written by `spice/replica.py`), `spice/rosbiq_comparator.spice` | the tuning loop: replica integrator, comparator and the logic's standard-cell netlist, which `make logic` builds from the flow with `spice/stdcells.py` |
| `layout/` | the drawn sections: `biquad.py` places and wires `opamp.py`, `banks.py` (switches, the decoder and the resistor array; `decoder.py` writes the decoder alone) and `mim_array.py` for each section, and `wiring.py` reads each net's wiring from an extraction |
| `benches/` | one ngspice deck a bench, the shared trim search and common-mode check, the stability script and the section fit |
| `signoff/rosbiq.toml` | the whole filter with all three sections extracted, its benches and the two planted circuit faults |
| `model/rosbiq_filter.sv` | the real-number model: three sections with f0, Q, gain and a cubic for each range and code, read from the model bench's parameter file |
| `model/rosbiq_filter_tb.sv` | the model's self-checking Icarus testbench |
| `doc/datasheet.md` | the datasheet |
| `signoff/rosbiq_biquad1..3.toml` | each section as drawn with its section bench, S3's with the planted layout fault |
| `signoff/pending` | rows not met and parts not built yet |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `records/` | the configuration and scripts of the records outside CI (mismatch, group delay, trim table, linearity), and the reading aids `fallbacks.py` and `cm_windows.py` |
| `rtl/rosbiq_tune_ctrl.sv` | the tuning loop's logic: start synchroniser, power-up wait, 3-bit successive approximation, code register, valid flag and the auto mux (doc/notes/tune-logic.md) |
| `rtl/rosbiq_tune_ctrl_tb.sv`, `rtl/rosbiq_tune_ctrl_reset_tb.sv` | the logic's self-checking Icarus testbench around the models, and its reset test, which `benches/logic.py` runs |
| `model/rosbiq_tune_replica_model.sv` | the replica integrator and comparator as an ideal integrator of the time that the step is applied |
| `flow/` | the logic through the stock OpenROAD flow on sky130hd (`python3 flow/flow.py --out DIR`), with its configuration and SDC |
| `model/records_tb.sv` | the records' testbench: many copies of the model side by side, stepped or driven with two tones |
| `tests/` | tests of the measurement code on ideal networks, and the planted faults in `tests/faults/` |
| `doc/design_review.rst` | findings of the design review and what covers each |
| `doc/notes/` | design notes and the failures met, with cause and fix |
