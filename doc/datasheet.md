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

The corners of the sign-off pair ss transistors with res_high_po and cap_mim_m3_1 at their high ends and ff transistors with them at their low ends, at 1.62 V and 1.98 V respectively. The vcm range is the window that `make vcm-window` ran at ss_cold. iref was simulated at 10 uA only.

## Trim

The die is trimmed once at 27 C and 1.8 V. The test picks the one code of both ranges whose worse range lies closest to the nominal cutoff, and the code is held over supply and temperature. The benches search the code the same way, at 27 C and 1.8 V with the corner's process and passives, and then measure at the corner's own supply and temperature.

## Results

Each corner runs the whole filter with S3 as its extracted layout (capacitance only) and S1, S2 and the bias as schematics with estimated wire loads, mismatch off unless said. The Source column says where a figure comes from: "schematic, S3 extracted" for the whole transistor filter, "S3 extracted" for the drawn section alone, and "model" for the real-number model with the parameter file that the model bench fitted at that corner. The corners are tt (1.8 V, 27 C) and ss_cold, ss_hot (1.62 V, -40 C and 85 C, res and cap high), ff_cold, ff_hot (1.98 V, -40 C and 85 C, res and cap low). CI is the clean-clone run of `.ci/run` on commit b86da76 (SIGNOFF PASS on both configurations).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Trim code, searched at 27 C, 1.8 V | | 4 | 0 | 0 | 7 | 7 | schematic, S3 extracted | CI |
| Cutoff after trim, 5 MHz range (MHz) | 4.6 to 5.4 | 4.871 | 5.149 | 4.896 | 5.096 | 4.820 | schematic, S3 extracted | CI |
| Cutoff after trim, 2.5 MHz range (MHz) | 2.3 to 2.7 | 2.467 | 2.559 | 2.455 | 2.595 | 2.448 | schematic, S3 extracted | CI |
| Ripple to 4 MHz, 5 MHz range (dB) | at most 1.5 | 0.15 | 0.09 | 0.22 | 0.26 | 0.23 | schematic, S3 extracted | CI |
| Ripple to 2 MHz, 2.5 MHz range (dB) | at most 1.5 | 0.19 | 0.25 | 0.14 | 0.17 | 0.22 | schematic, S3 extracted | CI |
| Attenuation at 10 MHz, 5 MHz range (dB) | at least 35 | 43.0 | 40.4 | 43.5 | 40.1 | 43.4 | schematic, S3 extracted | CI |
| Attenuation at 5 MHz, 2.5 MHz range (dB) | at least 35 | 42.5 | 40.0 | 42.9 | 39.5 | 42.8 | schematic, S3 extracted | CI |
| Gain of a 1 MHz, 600 mVpp tone (dB) | -1 to 1 | -0.23 | -0.66 | -0.52 | -0.04 | 0.08 | schematic, S3 extracted | CI |
| IM3, 1.0 and 1.2 MHz, 600 mVpp (dBc) | at most -50 | -103.2 | -99.8 | -99.1 | -106.7 | -103.0 | schematic, S3 extracted | CI |
| IM3 at 1200 mVpp (dBc) | | -93.1 | -95.7 | -88.8 | -96.3 | -92.5 | model | `make linearity` on 199f577 |
| Output noise, 10 kHz to 5 MHz (uVrms) | at most 250 | 219.4 | 193.6 | 237.1 | 198.7 | 242.1 | schematic, S3 extracted | CI |
| Output noise, 10 kHz to 100 kHz (uVrms) | | 67.6 | 65.0 | 68.5 | 67.2 | 70.7 | schematic, S3 extracted | CI |
| Output noise, 100 kHz to 5 MHz (uVrms) | | 208.8 | 182.4 | 227.0 | 187.0 | 231.5 | schematic, S3 extracted | CI |
| Noise density at 10 kHz (nV/sqrt(Hz)) | | 400 | 386 | 404 | 399 | 416 | schematic, S3 extracted | CI |
| Noise density at 100 kHz (nV/sqrt(Hz)) | | 158 | 151 | 161 | 156 | 166 | schematic, S3 extracted | CI |
| Noise density at 1 MHz (nV/sqrt(Hz)) | | 78 | 70 | 82 | 74 | 86 | schematic, S3 extracted | CI |
| Noise density at 4 MHz (nV/sqrt(Hz)) | | 111 | 92 | 125 | 93 | 125 | schematic, S3 extracted | CI |
| Supply current (mA) | at most 16 at tt | 11.69 | | | | | schematic, S3 extracted | CI |
| Least differential phase margin (deg) | at least 45 | 66.2 | 72.0 | 68.7 | 64.2 | 61.2 | schematic, S3 extracted | CI |
| Least CM phase margin (deg) | at least 45 | 54.6 | 49.2 | 56.3 | 50.7 | 49.3 | schematic, S3 extracted | CI |
| Start-up settling (us) | at most 20 | 5.06 | 5.08 | 5.09 | 5.04 | 5.04 | schematic, S3 extracted | CI |
| Largest section Q, both ranges | at most 3 | 2.63 | 2.67 | 2.76 | 2.57 | 2.60 | fits of the transistor filter's AC | CI |
| S3 alone, largest Q of both ranges | at most 3 | 2.65 | 2.70 | 2.78 | 2.58 | 2.62 | S3 extracted | CI |
| Model cutoff against the transistors, 5 MHz range (%) | at most 3 | 0.07 | 0.03 | 0.03 | 0.07 | 0.06 | model | CI |
| Model cutoff against the transistors, 2.5 MHz range (%) | at most 3 | 0.04 | 0.04 | 0.02 | 0.05 | 0.04 | model | CI |
| Group delay at 10 kHz, 5 MHz range (ns) | | 144.9 | 137.5 | 146.3 | 136.8 | 145.8 | schematic, S3 extracted | `make group-delay` on b86da76 |
| Group delay flatness to 4 MHz, 5 MHz range (ns) | | 79.9 | 62.3 | 87.2 | 57.9 | 82.8 | schematic, S3 extracted | `make group-delay` on b86da76 |
| Group delay flatness to 2 MHz, 2.5 MHz range (ns) | | 145.7 | 113.8 | 153.1 | 108.7 | 151.1 | schematic, S3 extracted | `make group-delay` on b86da76 |

Supply current is judged at tt, 1.8 V and 27 C alone. The start-up time counts from vdd at its final value until every op-amp's output common mode is within 10 mV of vcm, worst over vdd ramps of 1 us and 100 us and iref and vcm arriving 5 us late, from every output at 0 V. IM3 holds only the op-amps' own distortion, since the kit's resistors and capacitors have no voltage coefficient in ngspice. The 40 dB attenuation stretch of the specification is missed in the 2.5 MHz range at ss_cold (40.0 dB, 39.99 printed) and ff_cold (39.5 dB), where the trimmed cutoff sits 2 to 4% high.

Over 30 fixed-seed mismatch samples at tt (`make mismatch` on 5250fc0), every sample chose code 4, the cutoff after trim spans 4.848 to 4.907 MHz (sigma 14 kHz) in the 5 MHz range and 2.455 to 2.483 MHz in the 2.5 MHz range, and the ripple reaches at most 0.28 dB and 0.35 dB. The model's group delay agrees with the transistors' flatness within 0.17 ns at every corner and range.

### Limits of the trim

A die is trimmed once at 27 C and 1.8 V. At the five corners every trimmed cutoff lies within 3.8% of nominal. Between the corners, the model's RC sweep (`make trim-table` on b86da76, transistors at tt, the RC product of the passives moved from its low to its high end) finds three dies that leave the 8% limit at a temperature end: at worst 2.706 MHz (+8.24%) in the 2.5 MHz range at -40 C and 1.98 V, and 4.596 MHz (-8.08%) in the 5 MHz range at 85 C. These dies sit where the choice of code changes, and the figure stands open in the project's pending list. At the crossing of ss transistors at 1.98 V and -40 C with res and cap low, the CM phase margin of S1's op-amps is 44.36 deg, under the 45 deg limit, and stands open as well.

## Area

| Block | Area | Source |
|---|---|---|
| S3, drawn (1097 by 290 um) | 0.318 mm2 | extracted S3, CI |
| One op-amp, drawn alone (122 by 193 um) | 0.024 mm2 | extracted op-amp, CI |
| S3 wiring capacitance, all nets | 12.2 pF | extraction of S3 |
| Whole filter, estimated | about 0.97 mm2 | estimate, below |

S1 and S2 are not drawn. Each holds the same two op-amps, the same integrating, range and MIM units and less resistor than S3 (2462 um and 2487 um of res_high_po against S3's 3233 um, since S3's RQ is 2.63 times R), so each is taken at S3's drawn area, an upper bound for the same floorplan. The bias block has 24 transistors of at most 20 by 1 um, and 0.01 mm2 is allowed for it. Three sections and the bias give about 0.97 mm2, before the routing between the sections.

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
