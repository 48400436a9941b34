# Group delay

The group delay is minus the slope, against angular frequency, of the phase of the differential response from the DAC's open-circuit voltage to the output, with the V-I load. Every corner is read at its own searched trim code (found at 27 C and 1.8 V with the corner's process and passives), in both ranges.

The transistor figures come from benches/group_delay.sp, which runs the shared trim search and then writes the complex response from 5 kHz to 20 MHz at 100 points a decade. The model figures come from the real-number model with the parameter file that the model bench fitted at that corner. model/records_tb.sv steps its input by 10 mV and reads the output every 1 ns, and the response is the Fourier sum of the step's derivative at the same frequencies. Both take the delay between neighbouring points from their phase step. The model's delay at 10 kHz stands 0.49 to 0.50 ns above that of its own parameter rows taken as ideal sections, because its output holds each value for one 1 ns step. 

Written by records/group_delay.py from the run `make group-delay` (`signoff sim records/rosbiq_records.toml group_delay --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`) on commit 199f577 with uncommitted changes to doc/design_review.rst, tests/test_records.py, which simulated schematic rosbiq_bias, rosbiq_opamp_wired and extracted rosbiq_biquad3. The parameter files came from `signoff sim records/rosbiq_records.toml model` on commit 5250fc0 with uncommitted changes to Makefile, doc/design_review.rst, doc/plots/response.py, doc/plots/response_tt.png.

## 5 MHz range

Flatness is the largest less the smallest group delay from 10 kHz to 4 MHz.

| Corner | Code | Source | At 10 kHz (ns) | Least (ns) | Greatest (ns) | Flatness (ns) |
|---|---|---|---|---|---|---|
| tt | 4 | transistor | 144.9 | 144.9 | 224.7 | 79.9 |
| tt | 4 | model | 140.0 | 140.0 | 219.9 | 79.9 |
| ss_cold | 0 | transistor | 137.5 | 137.5 | 199.9 | 62.3 |
| ss_cold | 0 | model | 132.3 | 132.3 | 194.6 | 62.3 |
| ss_hot | 0 | transistor | 146.3 | 146.3 | 233.4 | 87.2 |
| ss_hot | 0 | model | 139.7 | 139.7 | 227.0 | 87.3 |
| ff_cold | 7 | transistor | 136.8 | 136.8 | 194.7 | 57.9 |
| ff_cold | 7 | model | 133.3 | 133.3 | 191.1 | 57.8 |
| ff_hot | 7 | transistor | 145.8 | 145.8 | 228.6 | 82.8 |
| ff_hot | 7 | model | 141.3 | 141.3 | 224.1 | 82.9 |

## 2.5 MHz range

Flatness is the largest less the smallest group delay from 10 kHz to 2 MHz.

| Corner | Code | Source | At 10 kHz (ns) | Least (ns) | Greatest (ns) | Flatness (ns) |
|---|---|---|---|---|---|---|
| tt | 4 | transistor | 279.5 | 279.5 | 425.1 | 145.7 |
| tt | 4 | model | 275.0 | 275.0 | 420.5 | 145.5 |
| ss_cold | 0 | transistor | 265.0 | 265.0 | 378.9 | 113.8 |
| ss_cold | 0 | model | 263.0 | 263.0 | 376.9 | 113.9 |
| ss_hot | 0 | transistor | 281.5 | 281.5 | 434.6 | 153.1 |
| ss_hot | 0 | model | 276.4 | 276.4 | 429.6 | 153.2 |
| ff_cold | 7 | transistor | 264.1 | 264.1 | 372.8 | 108.7 |
| ff_cold | 7 | model | 260.8 | 260.8 | 369.4 | 108.6 |
| ff_hot | 7 | transistor | 281.3 | 281.3 | 432.3 | 151.1 |
| ff_hot | 7 | model | 277.0 | 277.0 | 428.0 | 151.1 |

Against the transistors, the model reads 2.0 to 6.6 ns less delay at 10 kHz and the same flatness within 0.17 ns at every corner and range.

## Failures

None.

![Group delay at tt](plots/group_delay_tt.png)
