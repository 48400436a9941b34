# Tuning replica and comparator

The replica is one fully differential integrator around a seventh rosbiq_opamp. Its input resistors are S2's trimmed R (a main leg and seven switched branches, driven by its own rosbiq_decoder with range low) at 16 times the resistance, each segment chain repeated 16 times so that every segment keeps its head, and each branch switch at 1/16 of the sections' width (1.25 um nfet, and a 0.42/0.2 um pfet for the same W/L). It integrates on 8 MIM units of 3 pF, twice the sections' C, so its RC is 32 times S2's (1.12 us at code 3, tt). The 64-period window is then 1.79 RC. `spice/rosbiq_tune_replica.spice` is written by `spice/replica.py` from the sections' value table.

The step comes from a 12 kohm res_high_po string (2 Vs = 0.245 vdd unloaded) and the threshold from a second, 20 kohm string beside it. They are two strings because the hold switch shorts the step taps whenever int_step is low, which on one string moved the threshold by half. The main leg and branches are shortened so that the step string's source resistance (1.1 kohm) is part of every level and the levels keep the sections' 6.98% ratio on paper.

The comparator subtracts the threshold with resistors: sum_a is the midpoint of inp and thn, sum_b that of inn and thp, through four equal 10 kohm strips. A resistively loaded preamplifier (gain about 10) drives a StrongARM latch, and each latch side drives one inverter into a NOR output latch, which run clears. Two transconductors compared at 0.75 V differential would have to match to 0.15%, which only passives do.

While run is low the op-amp's ibias is held at vdd, the strings' supply switch is open, the outputs and step taps are pulled to vss and the switches' p-well drops from vcm to vss, so no junction is forward-biased and no node floats.

## Sizes

| Item | Value |
|---|---|
| R scale, C | 16 times S2's R, 24 pF (8 units) |
| RC at code 3, tt | 1.12 us, so M T / RC = 1.79 |
| Step string | 4533, 2934 and 4533 ohm |
| Threshold string | 4734, 10532 and 4734 ohm, taps 0.2633 vdd either side of the middle when unloaded |
| Comparator summing resistors | 10 kohm each, 5.73 um wide |
| Preamplifier pair | 120/2 um each |

## Results

Every figure is from `signoff sim signoff/rosbiq.toml BENCH --corner C --samples 0` (replica and comparator benches), on the tree of this note. The replica bench runs the logic's sequence from PULSE sources for codes 0 to 7, one trial each, after the 256-period wait.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output at code 0 (V, differential) | 0.968 | 0.705 | 1.349 |
| Output at code 3 | 0.787 | 0.574 | 1.099 |
| Output at code 7 | 0.596 | 0.436 | 0.833 |
| Trip, in codes | 3.653 | 0.593 | 7.129 |
| Code the search would end on | 3 | 0 | 7 |
| Loop current with run high (mA) | 2.28 | 2.01 | 2.52 |
| Loop current with run low (uA) | 0.03 | 0.001 | 0.83 |
| Start-up, output CM within 10 mV of vcm (us after run) | 0.27 | 0.30 | 0.25 |
| Comparator decision at 1 mV (ns) | 0.53 | 0.77 | 0.41 |

The output CM moved less than 1 uV peak to peak over the last 2 us of the wait at each corner. The trip is where the output meets the threshold, interpolated between the codes that bracket it. At tt it is set to 3.653, which puts the threshold's RC half a step (the square root of 1.0698) above the target RC. The target is the replica's RC at code 3 scaled by 1.0104, the mean of the ac bench's 5.036/5 and 2.534/2.5 at code 3 on commit 62308c8, and its output is 0.779 V. The comparator's summing nodes lag the pins by at most 0.8 mV at the strobe (ss_cold, code 0).

Over 20 fixed-seed mismatch samples at tt (`--samples 20`) the comparator's offset has a sigma of 1.08 mV, so 3 sigma is 0.43% of the 0.75 V threshold. Its systematic offset is below the bench's 0.1 mV resolution at all three corners. No log of these runs needed the transient op.

## Open points

The replica's measured steps are 7.15 to 7.23% at tt, not the 6.98% it is drawn for, and grow slowly towards high codes. The filter's own step between codes 3 and 4 is 7.5% (5 MHz range) and 7.3% (2.5 MHz range) in the README's table, so the replica sits between the two, and the tune bench's cutoffs will show what is left. The idle leakage at ff_hot (0.83 uA) is mostly the idle op-amp's. The hold residue across the step taps is 5.7 mV of 424 mV at tt.
