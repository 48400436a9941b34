# ROSBIQ

ROSBIQ is the transmit baseband reconstruction filter for one I or Q channel of a SKY130 direct-conversion radio. It sits between the I/Q DAC, which drives it through 1 kohm per side, and the up-mixer's V-I converter (10 kohm in parallel with 2 pF per side). It is a sixth-order active-RC low-pass with a 5 MHz and a 2.5 MHz range, unity DC gain and a 3-bit resistor trim, and it passes 600 mVpp differential.

The filter is three stagger-tuned, fully differential Tow-Thomas sections. Each section has two op-amps, and the inverting op-amp of the classic Tow-Thomas is replaced by crossing the second integrator's outputs back into the first. The sections' cutoffs and Qs differ, so the cascade has a flat passband and a steep skirt while no section Q goes above 2.63.

```
              1k    +-----------+   +-----------+   +-----------+  150
 DAC p ------/\/\---| S1        |---| S2        |---| S3        |--/\/\-- outp --> V-I (10k || 2p)
 DAC n ------/\/\---| 3.72 MHz  |---| 4.36 MHz  |---| 4.92 MHz  |--/\/\-- outn --> V-I (10k || 2p)
                    | Q 0.53    |   | Q 0.85    |   | Q 2.63    |
                    +-----------+   +-----------+   +-----------+
                      OA1, OA2 each: lossy and lossless integrator, crossed feedback,
                      trimmed R (main leg and three switched branches), C with range bank
   iref (10 uA) --> rosbiq_bias (wide-swing cascode) --> 20 uA to each of the six op-amps
   vcm, range, trim2..trim0 --> every section
```

Section poles are for the 5 MHz range and halve in the 2.5 MHz range, where a switched 12 pF capacitor doubles each integrator's 12 pF.

## Results

Every figure below comes from the transistor schematic (no block is drawn yet) with the kit's models and estimated wire loads, mismatch off unless said. Each was printed by `signoff run signoff/rosbiq.toml` in a run of `.ci/run` on a clean clone of commit 501d85a (SIGNOFF OPEN, with only the model bench's rows open, 34 minutes on 8 cores). The supply row is judged at tt alone, and its other columns come from `signoff sim signoff/rosbiq.toml supply --corner CORNER --samples 0` on the same circuit. The trim code is searched at 27 C and 1.8 V with each corner's process and passives, and held at the corner's own supply and temperature.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Trim code (searched at 27 C, 1.8 V) | | 3 | 0 | 0 | 7 | 7 |
| Cutoff after trim, 5 MHz range (MHz) | 4.6 to 5.4 | 5.120 | 4.929 | 4.688 | 4.977 | 4.704 |
| Cutoff after trim, 2.5 MHz range (MHz) | 2.3 to 2.7 | 2.583 | 2.445 | 2.349 | 2.524 | 2.380 |
| Cutoff at code 4, 5 MHz range (MHz) | reported | 4.698 | 3.792 | 3.594 | 6.341 | 5.990 |
| Cutoff at code 4, 2.5 MHz range (MHz) | reported | 2.373 | 1.895 | 1.810 | 3.203 | 3.019 |
| Ripple to 4 MHz, 5 MHz range (dB) | at most 1.5 | 0.21 | 0.14 | 0.13 | 0.43 | 0.45 |
| Ripple to 2 MHz, 2.5 MHz range (dB) | at most 1.5 | 0.17 | 0.43 | 0.35 | 0.26 | 0.36 |
| Attenuation at 10 MHz, 5 MHz range (dB) | at least 35 (40 stretch) | 40.8 | 42.9 | 45.9 | 41.8 | 45.2 |
| Attenuation at 5 MHz, 2.5 MHz range (dB) | at least 35 (40 stretch) | 40.2 | 42.5 | 45.3 | 41.3 | 44.6 |
| IM3, 1.0 and 1.2 MHz, 600 mVpp (dBc) | at most -50 (-60 stretch) | -103.3 | -99.3 | -100.1 | -107.5 | -103.6 |
| Output noise, 10 kHz to 5 MHz (uVrms) | at most 250 | 215.0 | 196.3 | 238.2 | 201.6 | 244.4 |
| Supply current (mA) | at most 16 at tt | 11.78 | 10.63 | 11.71 | 11.74 | 12.69 |
| Least differential phase margin (deg) | at least 45 | 75.8 | 81.7 | 77.8 | 74.1 | 70.2 |
| Least CM phase margin (deg) | at least 45 | 61.6 | 62.0 | 64.0 | 58.2 | 58.4 |
| Start-up settling (us) | at most 20 | 5.03 | 5.09 | 5.05 | 5.02 | 5.01 |
| Gain of a 1 MHz, 600 mVpp tone (dB) | -1 to 1 | -0.36 | -0.57 | -0.44 | -0.01 | 0.11 |

In the same run, over the 8 fixed-seed mismatch samples at tt, the cutoff after trim in the 5 MHz range spans 5.099 to 5.154 MHz and the ripple to 4 MHz spans 0.13 to 0.34 dB, every sample at code 3. IM3 sits near -100 dBc because the kit's resistors and capacitors have no voltage coefficient in ngspice, so the figure holds only the op-amps' own distortion.

![Response at tt](doc/plots/response_tt.png)

The plot is drawn by `make plots` (doc/plots/response.py) from the ac bench's response files at tt. The one shown was drawn from those of the CI run above.

Rows that are not met, and parts not built yet, stand in `signoff/pending` with their figures and reasons. The model bench's rows (section_q, model_cutoff_5m, model_cutoff_2m5, model_bench) wait for the real-number model.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | vcm +- 0.15 V | from the DAC through 1 kohm per side |
| outp, outn | out | vcm +- 0.15 V | to the V-I converter |
| vcm | in | 0.85 V | common-mode reference |
| iref | in | 10 uA into the pin | bench reference current |
| range | in | 0 or vdd | 0 selects 5 MHz, vdd selects 2.5 MHz |
| trim2, trim1, trim0 | in | 0 or vdd | resistor trim, trim2 is the MSB, a higher code gives more resistance and a lower cutoff |
| vdd, vss | supply | 1.62 to 1.98 V | |

## Running it

Two commands do everything on a fresh machine of this kind, from the repository's root:

| Command | What it does |
|---|---|
| `make` | the main job: installs the Python packages it needs, runs every bench on the whole filter at tt and prints the table of rows |
| `make test` | the measurement tests (pytest) and `signoff run` on every configuration in `signoff/` |

`.ci/run` prints `signoff/pending` and calls `make test`.

The project needs these tools, which the machine provides on its PATH:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs every bench at every corner and the mismatch samples, and holds each figure to the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. |
| ngspice 45 | every simulation |
| sky130A under `$PDK_ROOT` | nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 |
| Python 3 with pytest | measurement tests and the stability bench's script |

## Files

| Path | Contents |
|---|---|
| `spice/rosbiq_opamp.spice` | two-stage Miller fully differential op-amp with resistive CMFB, used six times |
| `spice/rosbiq_bias.spice` | wide-swing cascoded mirror from iref |
| `spice/rosbiq_switch.spice` | transmission-gate unit of the trim and range banks, nfet in a vcm p-well |
| `spice/rosbiq_biquad1..3.spice` | the three sections, written by `spice/sections.py` from its value table |
| `spice/rosbiq_filter.spice` | top level |
| `benches/` | one ngspice deck a bench, the shared trim search and common-mode check, and the stability script |
| `signoff/rosbiq.toml` | cells and benches, including the locked `signoff/rosbiq.limits.toml` |
| `signoff/pending` | rows not met and parts not built yet |
| `tests/` | tests of the measurement code on ideal networks |
| `doc/design_review.rst` | findings of the design review and what covers each |
| `doc/notes/` | design notes and the failures met, with cause and fix |
