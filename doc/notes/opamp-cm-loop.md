# The op-amp's CM loop, restructured

## Status

This loop is designed and drawn, and its changed devices are listed at the end of this note (its commits, the last being 49c194a, are in the history), but it is not in the current op-amp, so `spice/rosbiq_opamp.spice` and `layout/opamp.py` still hold the load-mirror loop of the note on the CM margin. It was built on a tree in which only S3 was drawn and S1 and S2 used the op-amp copy with wire loads, and its figures below are from that tree. Merged with the three drawn sections and the seven-branch banks (commit 675e95e and its parents), the drawn op-amp grew from 121 by 196 um to 126 by 240 um (sections of 0.235 mm2), DRC and LVS of all three sections passed, but the operating points of the whole filter fell back to gmin and source stepping, and one loop deck of the stability bench at tt ran for more than 7 minutes without finishing (a whole stability run at tt takes about 150 s). The likely cause is the high-gain node cmx of each op-amp, which the benches give a nodeset only under its schematic and S3's extracted names, while S1's and S2's extractions flatten it to other names. The merge was therefore left out, and the crossing's CM margin stays on the pending list.

## Design

The CMFB error amplifier corrects the output CM through the reference halves alone at the loop's crossover. XMcmrefp and XMcmrefn sink straight from st1p and st1n, so the fast path runs from the sense resistors through the CMFB pair into the Miller-compensated first-stage nodes. It has no mirror in it and shares its dominant pole with the differential loop. The first-stage loads no longer follow the sense device. They mirror a diode fed through a replica of the input pair, so that they follow the tail current when the input CM moves.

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

## Netlist of the restructured op-amp

The devices that differ from the landed op-amp, as they were simulated for the table above. The rest of the op-amp (input pair, second stage, Miller network, sense resistors) is unchanged.

```
XMld1p st1p cmload sld1p vdd sky130_fd_pr__pfet_01v8 w=84 l=0.35 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ 3.5x XMcmload, about 205 uA, wide to leave the replica 0.2 V at ss -40 C
XMld1n st1n cmload sld1n vdd sky130_fd_pr__pfet_01v8 w=84 l=0.35 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ 3.5x XMcmload
XMcmload cmd cmload scm vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ load reference diode, about 60 uA
XMcmfeed cmf nbias vss vss sky130_fd_pr__nfet_01v8 w=52 l=0.5 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ loads at 1.26x their tail share, the rest for the reference halves and XMcsp, XMcsn
XMcmrepp cmload inp cmf cmf sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of XMinp at its current density, in a well on cmf
XMcmrepn cmload inn cmf cmf sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ replica of XMinn
XMcmsense cmx cmsense cmtail cmtail sky130_fd_pr__nfet_01v8 w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ wide for a high gm/Id and low offset
XMcmrefp st1p vcm cmtail cmtail sky130_fd_pr__nfet_01v8 w=47.8 l=1 ad=13.86 as=13.86 pd=96.18 ps=96.18 $ half of XMcmsense
XMcmhalf cmy nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ an eighth of XMcmtail
XMcmcasc cmp vcm cmy vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ holds XMcmhalf at the Vds of XMcmtail
XMcmpd cmp cmp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reference of the sense side
XMcmsrc cmx cmp vdd vdd sky130_fd_pr__pfet_01v8 w=34.35 l=2 ad=9.96 as=9.96 pd=69.28 ps=69.28 $ 4x XMcmpd, half of XMcmtail
XMcmclamp cmload vcm cmx vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ feeds the sense side from the load diode once the outputs are far above vcm
XCslow1 cmx vss sky130_fd_pr__cap_mim_m3_1 w=38.55 l=38.55 $ 3 pF, slow pole with XCslow2
XCslow2 cmx vss sky130_fd_pr__cap_mim_m3_1 w=38.55 l=38.55 $ 3 pF
XMcsp st1p cmx vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long, for a low gm, about 15 uA
XMcsn st1n cmx vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMcsp
XCcm cmsense vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF, trims the sense gain above 5 MHz
```
