# The op-amp's CM loop, restructured

## Design

The CMFB error amplifier now corrects the output CM through the reference halves alone at the loop's crossover. XMcmrefp and XMcmrefn sink straight from st1p and st1n, so the fast path runs from the sense resistors through the CMFB pair into the Miller-compensated first-stage nodes. It has no mirror in it and shares its dominant pole with the differential loop. The first-stage loads no longer follow the sense device. They mirror a diode fed through a replica of the input pair, so that they follow the tail current when the input CM moves.

A slow path holds the DC accuracy that the load mirror used to give. The sense device drains into a fixed current, half of XMcmtail, so its drain (cmx) is a high-gain node that settles only where the CMFB pair is balanced. cmx carries 6 pF and drives two small sinks on st1p and st1n. A small diode on cmx (XMcmdiode) gives it a DC level of its own, one nfet Vgs above vss, so that the operating point does not hang on the loop alone. The slow path has about 14 dB more DC gain than the fast one with the diode (20 dB without), and its pole at cmx puts its unity crossing a decade under the CM crossover.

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
| Diode on cmx (XMcmdiode 0.5/8 um), XMcmpd 32/1 and XMcmsrc 72/1 um for headroom at ss_cold, second-stage loads 190 um, 8 samples | ss_cold, ff_hot | | | -8.1 to +8.9 | no, the mirror at half the overdrive matches worse |
| Same with second-stage loads 170 um (from 190 um) | tt, ss_cold, ff_hot | 67.18 (ff_hot) | 63.24 (ff_hot) | | yes, 11.64 mA at tt in an operating point of the filter against 12.55 mA |
| Diode 0.5/8 um, XMcmpd 16/2 and XMcmsrc 36/2 um, 8 samples | ss_cold, ff_hot | | | -6.8 to +8.0 | no |
| Diode 0.42/20 um (about 1 uA), XMcmsrc 34.9/2 um, 8 samples | ss_cold, ff_hot | | | -6.9 to +7.1, 2.9 rms | no |
| Diode 0.5/8 um, XMcmhalf 48 um (half of XMcmtail), XMcmcasc 96 um, XMcmpd 36/2 and XMcmsrc 39.6/2 um, 8 samples | ss_cold, ff_hot | | | -6.1 to +5.7, 2.6 rms | yes |
| Zero resistors 0.4 kohm (from 0.3 kohm), S3 extracted | ss_hot_rclow | 69.38 | 60.47, from 54.85 | | yes |

The rows from the diode on were run on this tree as `signoff sim signoff/rosbiq.toml ac --corner ss_cold,ff_hot --samples 8 --schematic` (stability, noise, im3 and function at tt, ss_cold and ff_hot for the second-stage loads). The 2.5 uA diode costs the slow path half its DC gain, and XMcmhalf's mismatch was the larger share of the spread anyway. At 24 um and 2.6 % of its 25 uA it puts about 2.4 mV rms on the CMFB input, so it is now half of XMcmtail and feeds a 1:1.1 mirror (XMcmpd, XMcmsrc). The extra 27 uA an op-amp is small against the 75 uA a side that the narrower second-stage loads give back.

With the clamp fed from vdd, S3's OA2 could rest with its outputs high at ss_cold. A high input CM lifts the replica's source above cmload (0.32 V at ss, 1.62 V, -40 C), the replica turns off and so do the loads, and nothing was left to pull the outputs down. The clamp now takes its current from the load diode, so the same state turns the loads on. The operating point of the filter then comes out the same from nodesets at 0.85 V and at 1.3 V on every output, at tt, ss_cold and ff_hot.

## Operating point

When this loop was first brought onto the tree with S3 alone drawn, the operating point of the whole filter fell back to ngspice's transient op at ss_cold, ff_cold and at sf and fs (1.98 V, -40 C, res and cap low), with or without the diode on cmx. Raising gminsteps, srcsteps or itl1, and setting rshunt, gmin or pivtol, did not help. We found the cause by holding one group of nets at its exact operating point with a nodeset and leaving the rest to Newton, on a probe deck that is not a project bench (the operating point of the whole filter at code 4, or of S3 in its section fixture, at one corner).

- Exact levels on every op-amp's cmload or cmf rescued sf and fs. Any fixed level for cmload made things worse, even at tt, because cmload hangs a pfet Vgs under vdd and moves by 0.6 V over the corners.
- The nets that sit a fixed voltage above vss or under vcm (st1p, st1n, tail, cmf, cmtail, cmy, cmx) take one level at every corner. With these every corner converged directly except ss_cold.
- At ss_cold the missing piece was in rosbiq_bias. With the op-amp levels and the exact voltage of its cascode gate (vcasc), Newton converged in 38 iterations, while no op-amp net helped without it. vcasc sits at 0.86 to 0.94 V over the corners. A nodeset of 0.90 V failed at sf, 27 C and 1.8 V (the trim search's own operating point), while 0.86, 0.88 and 0.92 V converged at all thirteen corners and at the trim search's point of six of them, so it is 0.88 V.

benches/nodeset.py writes these levels into benches/nodeset.inc (the filter benches and the stability bench) and benches/nodeset_section.inc (the section bench). Every op-amp gets them under the schematic's name (xdut.xs1.xoa1.cmx) and the extraction's (xdut.xs1.xoa1_cmx), so a section that becomes drawn needs no change there. The nets that hang from vdd (cmp, cmload, scm, pload) get none. A level that follows vdd can't be written, because ngspice stops with a syntax error on a braced expression for a name that is not in the netlist, where a plain number is only warned about.

| Run (every log counted by records/fallbacks.py) | Corners | Logs | Transient op | Source stepping | Gmin stepping |
|---|---|---|---|---|---|
| `signoff sim signoff/rosbiq.toml ac im3 noise supply stability function startup startup_late model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, S3 extracted | five | 70 | 0 | 0 | 2 |
| `signoff sim signoff/rosbiq.toml BENCH --corner CORNER --samples 0 -j 1`, BENCH each slow ramp, S3 extracted | tt, ss_cold, ff_cold | 6 | 0 | 0 | 0 |
| `signoff sim signoff/rosbiq.toml ac --corner ss_cold,ff_hot --samples 8`, S3 extracted | ss_cold, ff_hot, 8 samples each | 18 | 0 | 0 | 0 |
| `signoff sim crossings/rosbiq_crossings.toml ac im3 noise supply stability function startup startup_late startup_slow startup_slow_late model --corner ss_cold_rclow,ff_hot_lowvdd,ss_hot_rclow,ff_cold_rchigh,tt_low_hot,tt_high_cold,sf_cold_rclow,fs_cold_rclow --samples 0`, S3 extracted | eight crossings, sf and fs among them | 128 | 0 | 0 | 0 |
| `signoff sim crossings/rosbiq_crossings.toml ac im3 noise stability function startup startup_late startup_slow startup_slow_late --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_rclow,ff_hot_lowvdd,ss_hot_rclow,ff_cold_rchigh,tt_low_hot,tt_high_cold,sf_cold_rclow,fs_cold_rclow --samples 0 --schematic` | thirteen | 182 | 0 | 0 | 4 |

The only stepping left is gmin stepping at the first point of a start-up bench at tt, where vdd is still 0 V. The stability bench's loop decks are counted with the rest.

## Slow ramps

The two 100 us ramps of the start-up bench (iref and vcm on time, and 5 us late) now write every op-amp's output CM with vdd, and records/cm_windows.py gives its peak-to-peak in 1 us windows. The old loop is the landed op-amp before this work (commit 0894a26 with the same wrdata added), run with S3 extracted. Each ramp was run alone (`signoff sim signoff/rosbiq.toml BENCH --corner CORNER --samples 0 -j 1` under /usr/bin/time) at tt and ff_cold, and the ss_cold figures of the old loop come from one run of both ramps at three corners.

| Ramp | Corner | Loop | Time points | CPU (s) | Largest CM p-p with vdd above 1.5 V (mV) | Last window above 50 mV |
|---|---|---|---|---|---|---|
| slow | tt | old | 6,327 | 191 | 673 (S2 OA1, 1.51 to 1.53 V) | 1.55 to 1.57 V, about 8 MHz |
| slow | tt | new | 600 | 34 | 10 (S3 OA2) | 1.13 to 1.15 V |
| slow, late | tt | old | 7,149 | 182 | 722 (S2 OA1) | 1.64 to 1.66 V, about 8 MHz |
| slow, late | tt | new | 705 | 37 | 41 (S3 OA2, 1.51 to 1.53 V) | 1.48 to 1.49 V |
| slow | ss_cold | old | 2,241 | | 728 (S2 OA1) | 1.52 to 1.54 V, about 9 MHz |
| slow | ss_cold | new | 404 | 35 | 84 (S3 OA2, 1.51 to 1.52 V) | 1.51 to 1.52 V |
| slow, late | ss_cold | old | 4,698 | | 597 (S2 OA1) | 1.56 to 1.57 V, about 7 MHz |
| slow, late | ss_cold | new | 424 | 33 | 262 (S3 OA2, 1.56 to 1.57 V) | 1.57 to 1.59 V |
| slow | ff_cold | old | 8,718 | 246 | 783 (S2 OA1) | 1.72 to 1.74 V, about 11 MHz |
| slow | ff_cold | new | 1,349 | 59 | 21 (S3 OA2) | 1.39 to 1.41 V |
| slow, late | ff_cold | old | 9,180 | 287 | 1,018 (S2 OA1) | 1.84 to 1.86 V |
| slow, late | ff_cold | new | 1,669 | 71 | 18 (S3 OA2) | 1.45 to 1.47 V |

Read from the waveforms, the old loop oscillates in every case. At tt the output CM swings by up to 1.25 V at about 8.5 MHz (16 to 17 extrema a microsecond) from 1.26 V of vdd until 1.57 V, and with iref and vcm late until 1.66 V. The new loop has no oscillation once vdd passes 1.5 V. Its excursions above 50 mV there are all S3's OA2 at ss_cold. With vcm late, that op-amp's outputs sit near 1.42 V while the others follow vcm, and they come down without overshoot between 1.54 and 1.58 V of vdd, so this is a start-up transient that is over before the specification's lowest supply. It does not happen with S3 as its schematic (at most 25 mV). The new loop does oscillate below 1.5 V at ff_cold. S3's OA2 swings by up to 468 mV at 7 to 8 MHz while vdd passes 1.23 to 1.39 V, and it is quiet from 1.47 V.

## Stability at 1.5 V

`signoff sim signoff/rosbiq.toml stability --corner tt,ss_cold --at vdd=1.5 --samples 0`, S3 extracted, on the final op-amp and on commit 0894a26 for the landed one:

| Corner, 1.5 V | Loop | pm_diff (deg) | pm_cm (deg) |
|---|---|---|---|
| tt | old | 64.89 | 22.76 (S1 OA2, 2.5 MHz range) |
| tt | new | 68.29 | 70.49 |
| ss_cold | old | no figure, every op-amp's output CM at 1.48 to 1.50 V | |
| ss_cold | new | no figure, S3's two op-amps' output CM at 1.46 and 1.47 V, S1's and S2's within 7 mV of vcm | |

At ss_cold and 1.5 V the bench stops on its CM check, because no op-amp can be measured at an operating point that is not near vcm. 1.5 V is under the specification's lowest supply, and the slow ramps show the same state: at ss_cold the drawn S3's OA2 leaves it only between 1.54 and 1.58 V. With S3 as its schematic the op-amps come up at lower supply, so the drawn S3 loses some headroom, and we have not yet found where.

## Results

The figures below are from the project's benches on the final op-amp (XMcmdiode, XMcmhalf at half of XMcmtail, second-stage loads of 170 um and 0.4 kohm zero resistors), with S3 extracted, mismatch off. The sign-off corners were run as `signoff sim signoff/rosbiq.toml ac im3 noise supply stability function startup startup_late model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, and the crossings with sf and fs as `signoff sim crossings/rosbiq_crossings.toml` with every bench at the eight crossing corners. The worst op-amp is in the 2.5 MHz range at every corner.

| Corner | pm_diff (deg) | Worst (diff) | pm_cm (deg) | Worst (CM) |
|---|---|---|---|---|
| tt | 70.02 | S3 OA2 | 72.17 | S1 OA2 |
| ss_cold | 76.55 | S3 OA2 | 72.83 | S3 OA2 |
| ss_hot | 72.94 | S3 OA2 | 75.01 | S1 OA1 |
| ff_cold | 67.51 | S3 OA2 | 68.62 | S1 OA2 |
| ff_hot | 64.28 | S3 OA2 | 67.84 | S1 OA2 |
| ss_cold_rclow (ss, 1.98 V, -40 C, res and cap low) | 65.47 | S3 OA2 | 67.18 | S3 OA2 |
| ff_hot_lowvdd | 62.41 | S3 OA2 | 69.22 | S1 OA2 |
| ss_hot_rclow | 60.47 | S3 OA2 | 69.38 | S1 OA2 |
| ff_cold_rchigh | 81.17 | S3 OA2 | 74.34 | S1 OA1 |
| tt_low_hot | 67.77 | S3 OA2 | 72.41 | S1 OA1 |
| tt_high_cold | 73.57 | S3 OA2 | 71.85 | S1 OA2 |
| sf, 1.98 V, -40 C, res and cap low | 66.96 | S3 OA2 | 68.24 | S1 OA2 |
| fs, 1.98 V, -40 C, res and cap low | 65.96 | S3 OA2 | 64.62 | S3 OA2 |

The zero resistors went from 0.3 to 0.4 kohm after the first run of the crossings with S3 extracted, where S3's OA2 had 54.85 deg of differential margin at ss_hot_rclow. On the schematic that change added 5.9 to 7.1 deg of differential and 0.7 to 1.0 deg of CM margin at ss_hot_rclow, ff_hot, tt and fs, and with S3 extracted it took ss_hot_rclow to 60.47 deg and ff_hot from 58.38 to 64.28 deg. The section bench's Q moved by less than 0.01.

| Bench at tt, S3 extracted | Figure | Limit | Landed op-amp |
|---|---|---|---|
| supply idd_ma | 11.79 mA | 16 | 11.69 mA |
| noise noise_uvrms | 218.7 uVrms | 250 | 219.4 uVrms |
| noise noise_uvrms at ff_hot | 242.2 uVrms | 250 | 242.1 uVrms |
| im3 im3_dbc | -101.2 dBc | -50 | -103.2 dBc |
| startup settle_us (1 us ramp) | 0.19 us | 20 | 0.06 us |
| startup_late settle_us (iref and vcm 5 us late) | 5.17 us | 20 | 5.06 us |

The landed op-amp's column is one run of the same benches on commit 0894a26 (`signoff sim signoff/rosbiq.toml supply noise im3 startup startup_late --corner tt --samples 0`, and noise at ff_hot). The restructured loop of the history drew 12.49 mA, about 133 uA an op-amp more than the landed one, from the replica's diode feed, the sense reference and the slow path's sinks. The second-stage loads at 170 um give 75 uA a side back, and the larger sense reference takes 27 uA, so the filter now draws 0.10 mA more than the landed op-amp. The start-up benches settle within 0.60 us (1 us ramp) and 5.34 us (late iref and vcm) at every sign-off corner, the latter at ss_cold.

## Output CM over mismatch

| Run | Corner | Output CM minus vcm, 8 samples, every op-amp (mV) | rms (mV) | Worst op-amp |
|---|---|---|---|---|
| `signoff sim signoff/rosbiq.toml ac --corner ss_cold,ff_hot --samples 8`, S3 extracted | ss_cold | -5.74 to +6.97 | 3.1 | S3 OA2 (sample 6) |
| same | ff_hot | -6.08 to +6.22 | 3.0 | S2 OA1 (sample 8) |
| the same with `--schematic` | ss_cold and ff_hot | -6.08 to +5.70 | 2.6 | S2 OA1 (ff_hot, sample 8) |

Every op-amp stays within the 7 mV that we hold them to, with only 0.03 mV to spare in S3's OA2 at ss_cold. Without mismatch every op-amp sits within -2.3 to +3.0 mV of vcm at the five corners. The history's loop, without the diode and with XMcmhalf at a quarter of XMcmtail, reached +7.3 mV with S3 extracted at ff_hot. The spread is still set mostly by the sense reference, so more area in XMcmhalf and XMcmtail is what would widen the margin.

## With all three sections drawn

With the seven-branch trim and all three sections drawn and extracted (their parallel fingers folded, doc/notes/extraction-fingers.md), `signoff sim signoff/rosbiq.toml ac im3 noise supply stability function startup startup_late startup_slow startup_slow_late model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 8` met every binding row and took 6,273 s of CPU in 15.3 minutes on 8 cores. None of its 80 ngspice logs needed the transient op, source stepping or gmin stepping. In the CI run of the README (commit 62308c8), which adds the 8 mismatch samples at tt, none of the 84 logs needed the transient op or source stepping, and one sample (tt, sample 6) reached all 20 of its operating points through gmin stepping.

| Corner | pm_diff (deg) | Worst (diff) | pm_cm (deg) | Worst (CM) |
|---|---|---|---|---|
| tt | 71.54 | S3 OA2 | 75.74 | S3 OA2 |
| ss_cold | 75.67 | S1 OA1 | 72.47 | S3 OA2 |
| ss_hot | 73.19 | S1 OA1 | 78.23 | S3 OA2 |
| ff_cold | 69.41 | S3 OA2 | 72.23 | S3 OA2 |
| ff_hot | 66.20 | S3 OA2 | 72.08 | S3 OA2 |

Without mismatch every op-amp's output CM sits within +1.6 to +3.0 mV of vcm at these corners. Before the fingers were folded, one run of each slow ramp with every section extracted took 175 and 199 s of CPU at tt and 285 and 282 s at ff_cold, with twelve other runs on the machine.

## Layout

layout/opamp.py draws the new devices. The replica pair has a tub of its own with its body on cmf. The slow path's nfets and the sense reference sit in the nfet column. XMcmtail (twelve 8 um fingers) and XMcmhalf (six) share one row, with XMcmhalf in the middle pair of every three, so both have one centroid. XMcmcasc has a row of 8 um fingers of its own, and XMcmdiode sits beside XMcmclamp, right under XMcsp and XMcsn. XMcmpd and XMcmsrc are 10 and 11 fingers of 3.6 by 2 um, interdigitated in pairs over five rows of the pfet column and point symmetric about the middle row. The degeneration and zero resistors were moved from the top of the pfet column into the capacitor column, beside the XMld2p and XMld2n rows, where few of the pfet column's rails cross theirs. XM2p and XM2n share one row, ABBA, above them. XCslow1 and XCslow2 lie over the nfet and pfet columns, where the wiring stays on met1 and met2, so that no met3 or via2 comes near their capm. Other mirrors of one finger width share a row as well (XMndiode with XMsink2, XMbias with XMnref). `signoff run signoff/rosbiq_biquad3.toml --only drc,lvs` finds no error in the kit's KLayout deck or in Magic and matches rosbiq_opamp and S3. The op-amp is 121.7 by 193.2 um (0.024 mm2), against 126.2 by 239.6 um with the two capacitors in the capacitor column, and S3 is 1096.6 by 290.1 um (0.318 mm2).

XCcm is 0.29 pF now, since the fast path has no mirror pole for it to stay below. The wire loads of S1's and S2's op-amps in spice/sections.py are those of the old drawn op-amp, and the new nets (cmf, cmx, cmp, cmy) carry none.
