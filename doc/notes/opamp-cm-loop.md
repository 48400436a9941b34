# The op-amp's CM loop, restructured

## Design

The CMFB error amplifier now corrects the output CM through the reference halves alone at the loop's crossover. XMcmrefp and XMcmrefn sink straight from st1p and st1n, so the fast path runs from the sense resistors through the CMFB pair into the Miller-compensated first-stage nodes. It has no mirror in it and shares its dominant pole with the differential loop. The first-stage loads no longer follow the sense device. They mirror a diode fed through a replica of the input pair, so that they follow the tail current when the input CM moves.

A slow path holds the DC accuracy that the load mirror used to give. The sense device drains into a fixed current, half of XMcmtail, so its drain (cmx) is a high-gain node that settles only where the CMFB pair is balanced. cmx carries 6 pF and drives two small sinks on st1p and st1n. The slow path has about 20 dB more DC gain than the fast one, and its pole at cmx puts its unity crossing a decade under the CM crossover.

| Path | From cmsense to st1p and st1n through | Role |
|---|---|---|
| fast | XMcmsense against XMcmrefp and XMcmrefn | sets the CM crossover and the phase margin |
| slow | XMcmsense into cmx (XMcmsrc, XCslow1, XCslow2), then XMcsp and XMcsn | takes up the ratio errors of the loads and tails, sets the DC output CM |
| replica | XMcmrepp, XMcmrepn (gates on inp and inn) into XMcmload, then the loads | cancels the tail's CM feedback, no correction of its own |

The op-amp note describes the devices and the start-up path. With every output at 0 V the replica is off, so the first-stage loads are off, and the reference halves and the slow path's sinks pull the second-stage gates down.

## Why the old loop was restructured

The old loop put 7/8 of the CM correction through the load mirror, whose pole and the input pair's CM injection took phase near its crossover. Nine capacitor sizes moved the margin at ss, 1.98 V, -40 C with res and cap low by at most 1.8 deg (the note on the stability probe). Once the mirror was out of the fast path, the loop gain showed what the input pair does. With the CMFB path cut at AC (100 nF from cmsense to vss in a copy of the loop deck of S2's OA1), the loop through the section's resistors, the input CM, the tail's output conductance and st1p and st1n still had 34 dB at 100 kHz, of the opposite sign. XMtail sits at 0.1 to 0.2 V of Vds, so its current follows the input CM. Against the direct path alone, which has about 0.65 mS from cmsense into st1p and st1n, this positive path was only 12 dB smaller at 100 kHz and half as large at the crossover. The replica cancels it. Its feed device (XMcmfeed) is a scaled copy of XMtail whose Vds is set by the replica's source, so the loads move with the tail.

The direct path alone is not accurate enough. Every ratio error between the loads, their diode, XMcmfeed and XMtail ends up at the CMFB input divided by 0.65 mS, where the load mirror used to divide it by about eight times more. Over 8 mismatch samples this gave output CMs from -34 to +30 mV. The slow path restores the DC gain, and the CM offset is then set by XMcmsrc against XMcmtail. XMcmsrc is mirrored from a copy of XMcmtail (XMcmhalf) that XMcmcasc holds at the Vds of XMcmtail, because a copy taken from the second-stage load reference (40 uA at a Vds of 0.3 to 0.9 V) left 11 mV between ss and ff. Note that XMcmhalf must be drawn at the finger width of XMcmtail. At 3 um fingers against 8 um the extracted S3 sat 13 mV under vcm while S1 and S2 were within 1 mV.

## Attempts

The loop figures are the least CM and differential phase margins over the six op-amps and both ranges from the stability bench, with S3 as its schematic unless the row says otherwise (`signoff sim crossings/rosbiq_crossings.toml stability --corner ss_cold_rclow --samples 0 --schematic`, likewise with signoff/rosbiq.toml for the sign-off corners). The old op-amp gave 44.36 deg (S1's OA2) at ss_cold_rclow and 42.26 deg at the same crossing with process fs, from a configuration under build/ that includes signoff/rosbiq.toml. CM offsets in mV from vcm are from the same runs, mismatch off, or, where the row says so, from an operating point of the whole filter at trim code 4 with the kit's mismatch on (two seeds, 12 op-amps), which is not a project bench.

| Change | Corner | pm_cm (deg) | pm_diff (deg) | CM offset (mV) | Kept |
|---|---|---|---|---|---|
| Fixed loads from a fixed diode current, gated on by the sense current | ss_cold_rclow | | | -100, stuck with the tail in triode | no |
| Same, gate threshold at 30 uA of sense current, replica gated by vcm, 3 pF on cmsense | ss_cold_rclow | 0.99 | 66.26 | -2 | no, the tail's CM feedback cancels the loop near 10 MHz |
| Same with 0.29 pF on cmsense | ss_cold_rclow | 35.42 | 66.26 | -2 | no |
| Replica gated by inp and inn, no gate, replica body on the tail | ss_cold_rclow | 65.49 | 66.13 | -6.2 | no, operating points at tt and ff_hot fell back to a transient |
| Same with the replica body on its own source (cmf), XMcmfeed 47.4 um | five corners | 69.31 (ff_hot) to 76.62 | 65.15 to 73.34 | -1.5 to +2.3 | no, see the next row |
| Same | crossings | 68.53 (ss_cold_rclow) to 77.02 | 61.41 to 78.31 | -3.8 to +3.8 | |
| Same | sf and fs, 1.98 V, -40 C, res and cap low | 68.17 (fs) | 66.63 | -12.1 (sf), +8.6 (fs) | |
| Same, 8 samples (`signoff sim signoff/rosbiq.toml ac --corner ss_cold,ff_hot --samples 8 --schematic`) | ss_cold, ff_hot | | | -34 to +30 | no |
| Slow path, XMcmsrc from the second-stage load reference, 6/4 um sinks, 3 pF on cmx | operating point, mismatch on | | | -7 to +2 over corners, 2.0 rms | no, ss against ff 11 mV apart |
| Slow path with its own reference of XMcmtail | five corners | 51.18 (ff_hot) to 60.05 | 65.08 to 73.26 | -1.5 to +0.8, 2.2 rms with mismatch | no, the slow path's doublet sits too near the crossover |
| Same | crossings | 51.59 (ff_hot_lowvdd) to 55.86 | 61.4 to 78.2 | -0.8 to +0.2 | |
| Same | sf, fs | 50.09 (sf) | 66.66 | | |
| 3/8 um sinks and 6 pF on cmx | tt, ff_hot | 71.66, 67.39 | 69.16, 65.09 | 2.4 to 2.6 rms with mismatch | yes |
| Clamp on cmx fed from vdd | ss_cold, S3 extracted | | | S3's OA2 held at +429 in the operating point | no, see the note below the table |
| Clamp fed from the load diode (cmload) | tt, ss_cold, ff_hot | | | -1.1 to +0.9, S3 extracted +1.7 to +2.8 | yes |

With the clamp fed from vdd, S3's OA2 could rest with its outputs high at ss_cold. A high input CM lifts the replica's source above cmload (0.32 V at ss, 1.62 V, -40 C), the replica turns off and so do the loads, and nothing was left to pull the outputs down. The clamp now takes its current from the load diode, so the same state turns the loads on. The operating point of the filter then comes out the same from nodesets at 0.85 V and at 1.3 V on every output, at tt, ss_cold and ff_hot.

## Results

The figures below are from the project's benches on the final op-amp, with S3 extracted, mismatch off, unless the row says otherwise.

| Corner | pm_diff (deg) | pm_cm (deg) | Worst op-amp (CM) |
|---|---|---|---|
| tt | 64.36 | 71.39 | S1 OA2, 2.5 MHz range |
| ss_cold | 70.13 | 71.02 | S3 OA2, 2.5 MHz range |
| ss_hot | 66.96 | 74.24 | S1 OA1, 2.5 MHz range |
| ff_cold | 62.15 | 67.93 | S1 OA2, 2.5 MHz range |
| ff_hot | 59.67 | 67.23 | S1 OA2, 2.5 MHz range |
| ss_cold_rclow (ss, 1.98 V, -40 C, res and cap low), S3 schematic | 66.01 | 67.01 | S1 OA2, 2.5 MHz range |
| ff_hot_lowvdd, S3 schematic | 63.35 | 68.67 | S1 OA2, 2.5 MHz range |
| ss_hot_rclow, S3 schematic | 61.42 | 68.77 | S1 OA2, 2.5 MHz range |
| ff_cold_rchigh, S3 schematic | 78.23 | 73.32 | S1 OA2, 2.5 MHz range |
| tt_low_hot, S3 schematic | 67.10 | 71.71 | S1 OA2, 2.5 MHz range |
| tt_high_cold, S3 schematic | 72.20 | 70.94 | S1 OA2, 2.5 MHz range |
| sf, 1.98 V, -40 C, res and cap low, S3 schematic | 67.19 | 67.54 | S1 OA2, 2.5 MHz range |
| fs, 1.98 V, -40 C, res and cap low, S3 schematic | 66.70 | 65.66 | S1 OA2, 2.5 MHz range |

The sign-off corners were run as `signoff sim signoff/rosbiq.toml stability --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 1`. The crossings and the two corners of the review's failing case (process sf and fs at 1.98 V, -40 C, res and cap low, from a configuration under build/ that includes signoff/rosbiq.toml and is not committed) were run with S3 as its schematic (`--schematic`), because with S3 extracted each of them took 10 to 15 minutes on the shared machine. S1's op-amps are the worst at every crossing, and S1 is a schematic in both kinds of run. With S3 as its schematic, one step before the final clamp change, the least CM margin was 71.66 deg at tt and 67.39 deg at ff_hot, so the extraction moved it by less than 1 deg.

| Bench at tt, S3 extracted | Figure | Limit | Before |
|---|---|---|---|
| supply idd_ma | 12.49 mA | 16 | 11.69 |
| noise noise_uvrms | 218.7 uVrms | 250 | 219.4 |
| noise noise_uvrms at ff_hot | 242.1 uVrms | 250 | 242.1 |
| im3 | -102.9 dBc | -50 | -103.2 |
| startup settle_us | 5.19 us | 20 | 5.06 |

Each row is one `signoff sim signoff/rosbiq.toml BENCH --corner tt --samples 0` (ff_hot for the second noise row). The start-up bench at ss_cold, ss_hot, ff_cold and ff_hot gave 5.38, 5.26, 5.15 and 5.09 us. The supply current rose by 0.8 mA, about 133 uA an op-amp, from the separate diode feed, the sense reference branch and the slow path's sinks, so one op-amp now draws about 2.03 mA.

## Output CM over mismatch

| Run | Corner | Output CM minus vcm, 8 samples, every op-amp (mV) | rms (mV) | Worst op-amp |
|---|---|---|---|---|
| `signoff sim signoff/rosbiq.toml ac --corner ss_cold,ff_hot --samples 8 --schematic` | ss_cold | -6.2 to +3.8 | 2.7 | S1 OA1 |
| same | ff_hot | -4.2 to +6.1 | 2.8 | S3 OA1 |
| `signoff sim signoff/rosbiq.toml ac --corner ff_hot --samples 8`, S3 extracted | ff_hot | -4.2 to +7.3 | 3.1 | S3 OA2 (sample 4) |

With S3 as its schematic every op-amp stays within the 7 mV that we hold them to, with 0.8 mV to spare at ss_cold. With S3 extracted, S3's OA2 reaches +7.3 mV in one sample at ff_hot, so this target is missed by 0.3 mV. The extracted S3 sits 2.3 mV higher than its schematic before any mismatch (+1.7 to +2.8 mV against -1.1 to +0.9 mV), and we have not found which device carries the difference. XMcmhalf at the finger width of XMcmtail took it from 13 mV down to this. Moving every op-amp down by 0.6 mV (XMcmsrc 34.15 um) was tried and run once at ff_hot with S3 extracted: the samples then reached +9.1 mV in S3's OA2, since the random spread of S3's drawn op-amps is about 3 mV rms, so it was not kept. The ss_cold run with S3 extracted was not made, because each of its operating points took several minutes. Closing this needs more DC gain in the slow path or larger devices in the sense reference (XMcmpd, XMcmsrc, XMcmhalf), whose mismatch is now the larger share of the spread.


## Layout

layout/opamp.py draws the new devices. The replica pair has a tub of its own with its body on cmf, the slow path's nfets and the sense reference sit in the nfet column, XMcmpd and XMcmsrc in the pfet column, and XCslow1 and XCslow2 in the capacitor column. The nfet rows now have twice the fingers at half the width, which keeps the nfet column about as tall as the capacitor column. `signoff run signoff/rosbiq_biquad3.toml --only drc,lvs` finds no DRC error and matches rosbiq_opamp and S3. The op-amp is 126.2 by 239.6 um (0.030 mm2), against 121.4 by 196.3 um before, and S3 is 0.321 mm2.

XCcm is 0.29 pF now, since the fast path has no mirror pole for it to stay below. The wire loads of S1's and S2's op-amps in spice/sections.py are those of the old drawn op-amp, and the new nets (cmf, cmx, cmp, cmy) carry none.
