# ROSBIQ datasheet

ROSBIQ is the transmit baseband reconstruction filter for one I or Q channel of a SKY130 direct-conversion radio. It takes the I/Q DAC's differential output through 1 kohm per side and drives the up-mixer's V-I converter (10 kohm in parallel with 2 pF per side). It is a sixth-order active-RC low-pass with unity DC gain, a 5 MHz and a 2.5 MHz range, and a 3-bit resistor trim that a production test sets once per die. It passes 600 mVpp differential.

The filter is three fully differential Tow-Thomas sections in cascade, stagger-tuned so that no section needs a Q above 2.63. Each section has two op-amps, and the inverting op-amp of the classic Tow-Thomas is replaced by crossing the second integrator's outputs back into the first. Every resistor is res_high_po and every capacitor cap_mim_m3_1, and the six op-amps are one two-stage Miller design with a resistive CMFB.

## Block diagram

```
              1k    +-----------+   +-----------+   +-----------+  150
 DAC p ------/\/\---| S1        |---| S2        |---| S3        |--/\/\-- outp --> V-I (10k || 2p)
 DAC n ------/\/\---| 3.72 MHz  |---| 4.36 MHz  |---| 4.92 MHz  |--/\/\-- outn --> V-I (10k || 2p)
                    | Q 0.53    |   | Q 0.85    |   | Q 2.63    |
                    +-----------+   +-----------+   +-----------+
   iref (10 uA) --> rosbiq_bias (wide-swing cascode) --> 20 uA to each of the six op-amps
   vcm, range, trim2..trim0 --> every section
```

Section poles are given for the 5 MHz range at code 4 and halve in the 2.5 MHz range, where a switched capacitor of 1.018 times 12 pF about doubles each integrator's 12 pF. Each of the four resistors of a section (R1, RQ, R2, R3) is a main leg with seven branches in parallel, one transmission gate a branch. Each section's decoder turns the code into a thermometer code, and code c switches branches 0 to c - 1 off, so the levels run from 0.790 to 1.266 of the passive value in even steps of 6.98%, and a higher code gives more resistance and a lower cutoff.

## Pins

| Pin | Direction | Type | Voltage range | Function |
|---|---|---|---|---|
| inp, inn | input | analog | vcm +- 0.15 V | from the DAC, through 1 kohm per side outside the IP |
| outp, outn | output | analog | vcm +- 0.15 V | to the V-I converter, 150 ohm in series inside the IP |
| vcm | input | analog reference | 0.80 to 0.90 V | common mode of the inputs and outputs, drawn from a low-impedance reference |
| iref | input | bias current | about one nfet Vgs above vss | 10 uA sunk into the pin from vdd |
| range | input | digital, static | 0 or vdd | low selects 5 MHz, high selects 2.5 MHz |
| trim2, trim1, trim0 | input | digital, static | 0 or vdd | trim code, trim2 the MSB |
| auto | input | digital, static | 0 or vdd | high: the sections take the tuning loop's code once a run has completed since reset, else the trim pins |
| clk | input | digital | 0 or vdd | reference clock of the tuning loop, 32 MHz |
| rst_n | input | digital | 0 or vdd | asynchronous reset of the loop, low while vdd ramps |
| tune | input | digital | 0 or vdd | a rising edge starts one tuning run |
| done | output | digital | 0 or vdd | high once a run has completed, low during a run and after reset |
| code2, code1, code0 | output | digital | 0 or vdd | the code in use, for the register read-back |
| vdd | supply | power | 1.62 to 1.98 V | |
| vss | supply | ground | 0 V | |

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| vcm | 0.80 | 0.85 | 0.90 | V |
| iref | | 10 | | uA |
| DAC source resistance, per side | | 1 | | kohm |
| Load, per side | | 10 kohm in parallel with 2 pF | | |
| Input signal, differential | | | 600 | mVpp |
| Reference clock clk, from the tune edge to done without a gap | | 32 | | MHz |

The corners of the sign-off pair ss transistors with res_high_po and cap_mim_m3_1 at their high ends and ff transistors with them at their low ends, at 1.62 V and 1.98 V respectively. The vcm range is the window that `make vcm-window` ran at ss_cold. iref was simulated at 10 uA only.

## Trim

The die is trimmed once at 27 C and 1.8 V. The test picks the one code of both ranges whose worse range lies closest to the nominal cutoff, and the code is held over supply and temperature. The benches search the code the same way, at 27 C and 1.8 V with the corner's process and passives, and then measure at the corner's own supply and temperature.

## Tuning loop

With auto high the sections take the code that the tuning loop found at the die's own supply and temperature. A rising edge on tune (through a two-stage synchroniser) powers the replica, which settles within 0.35 us, and after a wait of 64 clock periods the loop tries the three bits MSB first. Each trial closes the reset switches for 8 periods, applies the step for exactly 64 periods, waits one period and strobes the comparator, 75 periods a bit. A run therefore takes 291 periods from the tune edge to done, 9.1 us at 32 MHz. The loop's code reaches the sections once, at done, and the last valid code stays in use during a re-run. A tune edge during a run is ignored, and rst_n low ends a run with done low and the trim pins in use.

The clock must run without gaps from the tune edge to done. A gap inside an integration window lengthens it and can end the run on a wrong code with done high (a 0.6 us gap in the first window moves a die on code 0 to code 4 in the logic's testbench). The chip's PLL or crystal qualifies the clock.

At ff_hot the logic on transistors lost its phase at the end of the first window and done never rose, which is open (README, Tuning loop). The loop draws nothing from the filter's bias while idle. During a run the replica, its resistor strings, the comparator and the logic draw about 2.3 mA, and after done the clocked logic alone draws about 50 uA at 32 MHz (tune bench). The logic is 155 standard cells of sky130_fd_sc_hd, 1879 um2 of cells in a 74.4 by 74.4 um block, routed with no violation and with 0.21 ns of worst slack at the slow Liberty corner and 0.11 ns at the fast one with a 5% derate (`make logic`, flow/flow.py).

## Results

Each corner runs the whole filter with all three sections as their extracted layouts (capacitance only, parallel fingers folded) and the bias as a schematic, mismatch off unless said. The Source column says where a figure comes from, and the Run column names the run: "CI" is the run of `.ci/run` on a clean clone of commit 62308c8 that the README describes.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Trim code, searched at 27 C, 1.8 V |  | 3 | 0 | 0 | 7 | 7 | all three sections extracted | CI |
| Cutoff after trim, 5 MHz range (MHz) | 4.6 to 5.4 | 5.036 | 5.069 | 4.821 | 5.093 | 4.827 | all three sections extracted | CI |
| Cutoff after trim, 2.5 MHz range (MHz) | 2.3 to 2.7 | 2.534 | 2.498 | 2.395 | 2.582 | 2.437 | all three sections extracted | CI |
| Code latched by the tuning loop |  | 3 | 0 | 0 | 7 | none | loop on transistors | `signoff sim ... tune` on 771d18e |
| Cutoff at the loop's code, 5 MHz range (MHz) | 4.6 to 5.4 | 5.036 | 5.069 | 4.821 | 5.093 | not measured | all three sections extracted | `signoff sim ... tune` on 771d18e |
| Cutoff at the loop's code, 2.5 MHz range (MHz) | 2.3 to 2.7 | 2.534 | 2.498 | 2.395 | 2.582 | not measured | all three sections extracted | `signoff sim ... tune` on 771d18e |
| Ripple to 4 MHz, 5 MHz range (dB) | at most 1.5 | 0.33 | 0.18 | 0.09 | 0.53 | 0.46 | all three sections extracted | CI |
| Ripple to 2 MHz, 2.5 MHz range (dB) | at most 1.5 | 0.27 | 0.44 | 0.31 | 0.31 | 0.35 | all three sections extracted | CI |
| Attenuation at 10 MHz, 5 MHz range (dB) | at least 35 | 41.0 | 41.0 | 44.2 | 39.7 | 43.0 | all three sections extracted | CI |
| Attenuation at 5 MHz, 2.5 MHz range (dB) | at least 35 | 40.8 | 41.1 | 44.1 | 39.6 | 42.9 | all three sections extracted | CI |
| Gain of a 1 MHz, 600 mVpp tone (dB) | -1 to 1 | -0.35 | -0.65 | -0.51 | -0.08 | 0.04 | all three sections extracted | CI |
| IM3, 1.0 and 1.2 MHz, 600 mVpp (dBc) | at most -50 | -100.3 | -98.7 | -96.6 | -104.3 | -100.8 | all three sections extracted | CI |
| IM3 at 1200 mVpp (dBc) | | -93.1 | -95.7 | -88.8 | -96.3 | -92.5 | model | `make linearity` on 199f577 |
| Output noise, 10 kHz to 5 MHz (uVrms) | at most 250 | 212.2 | 190.9 | 235.6 | 193.9 | 238.4 | all three sections extracted | CI |
| Output noise, 10 kHz to 100 kHz (uVrms) |  | 67.0 | 64.7 | 68.1 | 66.5 | 69.9 | all three sections extracted | CI |
| Output noise, 100 kHz to 5 MHz (uVrms) |  | 201.3 | 179.6 | 225.5 | 182.1 | 227.9 | all three sections extracted | CI |
| Noise density at 10 kHz (nV/sqrt(Hz)) |  | 395 | 384 | 400 | 394 | 411 | all three sections extracted | CI |
| Noise density at 100 kHz (nV/sqrt(Hz)) |  | 157 | 150 | 160 | 155 | 165 | all three sections extracted | CI |
| Noise density at 1 MHz (nV/sqrt(Hz)) |  | 77 | 70 | 82 | 73 | 85 | all three sections extracted | CI |
| Noise density at 4 MHz (nV/sqrt(Hz)) |  | 103 | 90 | 125 | 89 | 122 | all three sections extracted | CI |
| Supply current (mA) | at most 16 at tt | 11.75 |  |  |  |  | all three sections extracted | CI |
| Least differential phase margin (deg) | at least 45 | 71.5 | 75.7 | 73.2 | 69.4 | 66.2 | all three sections extracted | CI |
| Least CM phase margin (deg) | at least 45 | 75.7 | 72.5 | 78.2 | 72.2 | 72.1 | all three sections extracted | CI |
| Start-up settling, 1 us ramp (us) | at most 20 | 0.18 | 0.71 | 0.25 | 0.15 | 0.08 | all three sections extracted | CI |
| Start-up settling, 1 us ramp, iref and vcm 5 us late (us) | at most 20 | 5.17 | 5.52 | 5.22 | 5.15 | 5.07 | all three sections extracted | CI |
| Start-up settling, 100 us ramp (us) | at most 20 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | all three sections extracted | CI |
| Start-up settling, 100 us ramp, iref and vcm 5 us late (us) | at most 20 | 3.56 | 3.45 | 3.61 | 3.54 | 3.62 | all three sections extracted | CI |
| Largest section Q, both ranges | at most 3 | 2.61 | 2.64 | 2.73 | 2.55 | 2.58 | all three sections extracted | CI |
| S1 alone, largest Q of both ranges | at most 3 | 0.54 | 0.54 | 0.55 | 0.53 | 0.54 | S1 extracted | CI |
| S2 alone, largest Q of both ranges | at most 3 | 0.86 | 0.86 | 0.88 | 0.85 | 0.85 | S2 extracted | CI |
| S3 alone, largest Q of both ranges | at most 3 | 2.62 | 2.66 | 2.76 | 2.56 | 2.60 | S3 extracted | CI |
| Model cutoff against the transistors, 5 MHz range (%) | at most 3 | 0.04 | 0.05 | 0.04 | 0.07 | 0.06 | all three sections extracted | CI |
| Model cutoff against the transistors, 2.5 MHz range (%) | at most 3 | 0.04 | 0.05 | 0.03 | 0.03 | 0.05 | all three sections extracted | CI |
| Group delay at 10 kHz, 5 MHz range (ns) | | 144.9 | 137.5 | 146.3 | 136.8 | 145.8 | schematic, S3 extracted | `make group-delay` on b86da76 |
| Group delay flatness to 4 MHz, 5 MHz range (ns) | | 79.9 | 62.3 | 87.2 | 57.9 | 82.8 | schematic, S3 extracted | `make group-delay` on b86da76 |
| Group delay flatness to 2 MHz, 2.5 MHz range (ns) | | 145.7 | 113.8 | 153.1 | 108.7 | 151.1 | schematic, S3 extracted | `make group-delay` on b86da76 |

Supply current is judged at tt, 1.8 V and 27 C alone. The start-up time counts from vdd at its final value until every op-amp's output common mode is within 10 mV of vcm, worst over vdd ramps of 1 us and 100 us and iref and vcm arriving 5 us late, from every output at 0 V. IM3 holds only the op-amps' own distortion, since the kit's resistors and capacitors have no voltage coefficient in ngspice. The 40 dB attenuation stretch of the specification is missed in the 2.5 MHz range at ss_cold (40.0 dB, 39.99 printed) and ff_cold (39.5 dB), where the trimmed cutoff sits 2 to 4% high.

Over 30 fixed-seed mismatch samples at tt (`make mismatch` on 5250fc0), every sample chose code 4, the cutoff after trim spans 4.848 to 4.907 MHz (sigma 14 kHz) in the 5 MHz range and 2.455 to 2.483 MHz in the 2.5 MHz range, and the ripple reaches at most 0.28 dB and 0.35 dB. The model's group delay agrees with the transistors' flatness within 0.17 ns at every corner and range.

### Limits of the trim

A die is trimmed once at 27 C and 1.8 V. At the five corners every trimmed cutoff lies within 4.2% of nominal. Between the corners, the model's RC sweep (`make trim-table` on 62308c8, transistors at tt, the RC product of the passives moved from its low to its high end) keeps every die within the 8% limit, and the worst reads 2.679 MHz (+7.14%) in the 2.5 MHz range at -40 C and 1.98 V on a die near a change of code, against the 7% that the trim aims at. At the eight crossing corners of `make crossings` on 62308c8 every binding row was met, with at least 62.25 deg of differential and 64.25 deg of CM phase margin.

## Area

| Block | Size | Area | Wiring capacitance, all nets | Source |
|---|---|---|---|---|
| S1, drawn | 440.0 by 466.4 um | 0.2052 mm2 | 13.73 pF | extraction of S1, CI |
| S2, drawn | 440.0 by 465.2 um | 0.2047 mm2 | 13.76 pF | extraction of S2, CI |
| S3, drawn | 440.0 by 463.7 um | 0.2040 mm2 | 13.93 pF | extraction of S3, CI |
| One op-amp, drawn alone | 121.7 by 193.2 um | 0.0235 mm2 | 2.33 pF | extraction of the op-amp |
| Tuning logic, routed | 74.4 by 74.4 um | 0.0055 mm2 | | the stock OpenROAD flow, `make logic` |

Every p and n pair of the three sections is within 1.7% in wiring but S3's outputs outp and outn (2.01%, 0.1 fF of 4.8 fF), from `python3 layout/wiring.py` on signoff's extraction of each section. The bias cell is not drawn.

## Plots

![Response at tt](plots/response_tt.png)

The response and passband of both ranges at tt at the searched code, from a run of the ac bench with S3 extracted on commit acf15a0 (`make plots`).

![Passband at tt](plots/passband_tt.png)

![Group delay at tt](plots/group_delay_tt.png)

![Output noise density at tt](plots/noise_tt.png)

The noise density of the 5 MHz range at tt from a run of the noise bench on commit 5250fc0. The density falls with frequency up to about 1 MHz, as flicker noise does, and rises toward the cutoff with S3's peaking.

![Cutoff against code](plots/trim_codes.png)

![RC sweep](plots/rc_sweep.png)

![IM3 against amplitude](plots/linearity.png)

![S3 as drawn](plots/layout_s3.png)

## Model

model/rosbiq_filter.sv is a real-number SystemVerilog model of the whole filter for an SoC testbench. It takes the DAC's open-circuit differential voltage (the 1 kohm is inside S1's fitted gain), the range and trim pins, and gives outp and outn around vcm. Each section is a second-order low-pass with the f0, Q and DC gain of its range and code, discretised by the bilinear transform prewarped at f0 with a 1 ns step, followed by the cubic y = v + a3 v^3. The parameters come from the file that the model bench writes at each corner (`make model` writes tt's to build/tt/model), and the model holds no fitted number of its own. Its cutoff agrees with the transistor filter's within 0.08% at every corner.
