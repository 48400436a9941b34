# Sections, switch unit and filter top level

Each of the three sections (`rosbiq_biquad1` to `rosbiq_biquad3`) is a fully differential Tow-Thomas biquad with two op-amps. XOA1 integrates the sum of the input current (through R1) and the fed-back OA2 output (through R3) into C1, with RQ across C1 to set the loss. XOA2 integrates the OA1 output through R2 into C2. The classic third op-amp only inverts, so we cross OA2's outputs into R3 instead (low_p goes to sum_p, low_n to sum_n). With C1 = C2 = C and R2 = R3 = R the section has f0 = 1/(2πRC), Q = RQ/R and a DC gain of R/R1, non-inverting from inp to outp.

`rosbiq_filter` cascades S1, S2 and S3 in order of rising Q and gives each op-amp its own 20 µA sink from `rosbiq_bias` (ibias1 and ibias2 to S1, ibias3 and ibias4 to S2, ibias5 and ibias6 to S3).

## Component values

C is 12 pF per integrator side. R follows from the pole table in ROSBIQ architecture, Filter response, and R1 = R gives unity gain in every section. In S1 the 1 kΩ DAC source resistance is part of R1, so only the rest is on chip.

| Section | f0, 5 MHz range | Q | R = R2 = R3 | R1 on chip | RQ | Lead capacitor |
|---|---|---|---|---|---|---|
| S1 | 3.724 MHz | 0.5332 | 3561 Ω | 2561 Ω | 1899 Ω | 1.10 pF |
| S2 | 4.362 MHz | 0.8534 | 3041 Ω | 3041 Ω | 2595 Ω | 0.75 pF |
| S3 | 4.920 MHz | 2.629 | 2696 Ω | 2696 Ω | 7087 Ω | 0.44 pF |

S3 drives outp and outn through 150 Ω of res_high_po per side, outside its loop, and its OA2 outputs are the nets low_p and low_n.

## Resistors

Every main leg is res_high_po, 1.41 µm wide, and every trim branch 0.69 µm wide (below). Both are standard widths of the kit. The ±5.5 nm poly CD shift of the ss and ff corners moves a 1.41 µm strip by less than 1% and a 0.69 µm strip by about 1.6%. The branches carry at most 38% of the conductance (at code 0), so the difference moves a level by about 0.3% at most. A DC run at tt and 27 °C gave R = 277.9 Ω + 230.31 Ω/µm × l for one drawn piece at 1.41 µm, so each piece carries about 278 Ω of head. LVS merges series pieces and compares only their summed length, while the extracted netlist simulates every piece with its own head, so the schematic is written with exactly the pieces that the array draws. Each leg is split into equal segments of at most 75 µm, and the segment length is sized with every head counted (`spice/sections.py`, `segments()`). S3's RQ branch 6, the longest, is 4 segments of 63.9 µm. The head alone is more than 150 Ω, so the output isolation resistors are 5.73 µm wide and 1.36 µm long (149.8 Ω measured).

Every trimmed resistor (R1, R2, R3 and RQ) is a main leg of 0.7896 of the nominal conductance in parallel with seven branches of 0.0826 down to 0.0551, and code c switches branches 0 to c − 1 off. The switches sit at the virtual-ground end of each branch (on sum_p/sum_n or int_p/int_n), so they carry no signal swing. Each branch is shortened by the tt on-resistance of its switch (117 Ω). The section's decoder (rosbiq_decoder) makes en0..en6, each high while the code is at most its branch's number, for the nfet gates, and their complements for the pfet gates. Branch strips are 0.69 µm wide, written with the kit's fixed-width model sky130_fd_pr__res_high_po_0p69, which reads 391.8 Ω + 491.6 Ω/µm × l at tt and 27 °C. The note on even trim steps gives the design and its figures.

| Code | trim2 trim1 trim0 | Resistance / nominal |
|---|---|---|
| 0 | 0 0 0 | 0.790 |
| 1 | 0 0 1 | 0.845 |
| 2 | 0 1 0 | 0.904 |
| 3 | 0 1 1 | 0.967 |
| 4 | 1 0 0 | 1.035 |
| 5 | 1 0 1 | 1.107 |
| 6 | 1 1 0 | 1.184 |
| 7 | 1 1 1 | 1.266 |

The levels are centred on the op-amps' shift of the cutoff, as the note on the trim off centre explains.

## Capacitors

Every capacitor of 12 pF is four cap_mim_m3_1 units of 38.57 µm a side (3 pF each at tt with the perimeter counted), because the array draws units and each unit brings its own perimeter. The lead capacitors are one unit each. The range capacitors are 1.018 times as large, in units 39.26 µm wide and 38.57 µm high.

## Range capacitors

In the 2.5 MHz range (range = vdd) a second capacitor of 12.2 pF is placed across each integrating capacitor, in series with a switch on the virtual-ground side. It is 1.8% larger than C because the op-amps pull the 2.5 MHz range less far down than the 5 MHz range, and one trim code serves both. The switch's on-resistance adds phase lead, which lowers the section Q. Each range switch is 12 units wide (240 µm of nfet, 60 µm of pfet), 98 Ω at ss, 1.62 V, −40 °C. The inverter in the section's decoder makes range_b for the pfets.

## Switch unit

A switch unit is a transmission gate of a 20/0.15 µm nfet and a 5/0.15 µm pfet. The nfet sits in a deep n-well tub with its p-well tied to vcm, which removes the body effect that otherwise turns it off at ss and −40 °C. The pfet (body at vdd) conducts only at fast and hot corners near 0.85 V, so it is kept small to limit the capacitance on the virtual grounds. Each branch has one unit, and each range switch is written as one device of its units' total width, which the drawn S3 draws as unit fingers.

The unit's on-resistance was measured with both ends at 0.85 V and 1 mV across it, first for the earlier 15 µm nfet.

| Corner | On-resistance |
|---|---|
| tt, 1.8 V, 27 °C | 161 Ω |
| ss, 1.62 V, −40 °C | 1221 Ω |
| ss, 1.62 V, 85 °C | 544 Ω |
| ff, 1.98 V, −40 °C | 57 Ω |
| ff, 1.98 V, 85 °C | 100 Ω |

For comparison, a 10/0.15 µm nfet alone measured 1.86 kΩ at ss, 1.62 V, −40 °C with its body at its source and 34 kΩ with its body at vss. The present unit with its 20 µm nfet measured 117 Ω at tt, 1.8 V, 27 °C, 1171 Ω at ss, 1.62 V, −40 °C, 467 Ω at ss, 1.62 V, 85 °C and 62 Ω at ff, 1.98 V, 85 °C. The largest branch, branch 0 of S1's RQ (23 kΩ), gives its switch 5.1% at ss, 1.62 V, −40 °C.

## Phase-lead capacitors

Each op-amp's finite bandwidth delays its integrator, and the loop lag raises the section Q. A capacitor across each R3 cancels this at tt. Its value comes from a least-squares fit of 1/H(s) = a0 + a1·s + a2·s² to the section's AC response up to 1.3 f0, with Q = √(a0·a2)/a1, at code 4 in the 5 MHz range with the transistor op-amp. S1 is driven through the 1 kΩ source for the fit, S1 and S2 are loaded by the next section's R1, and S3 by the 10 kΩ and 2 pF V-I model.

We first sized the capacitors to put |H(f0)|/|H(0)| at the -90° point on the target Q. The cascade then drooped by 0.36 dB at 0.8 fc (tt, code 4, 5 MHz range), because a section with op-amp lag looks slightly less peaked over the passband than at f0. With the fit above the capacitors are 1.10 pF, 0.75 pF and 0.44 pF and the droop is 0.27 dB.

The lead scales with f0 in the same way as the op-amp lag when the range capacitors change C, so one value serves both ranges. A trim code changes R instead, which leaves the lead at f0 unchanged while the lag grows with f0. The Q therefore rises at low codes and falls at high ones, in S3 by 3.5% at code 0 and by 1.9% at code 7.

S3's lead capacitor was fitted again on the drawn section. With the resistors in segments, the capacitors in units and the extracted wiring, the section bench (`signoff sim signoff/rosbiq_biquad3.toml section`, S3 extracted) gave a Q of 2.72 at tt and 2.85 at ss_hot in the 5 MHz range with 0.44 pF. With 0.56 pF it gives 2.65 at tt and 2.78 at ss_hot, the largest over both ranges and five corners, which keeps 7% under the specification's limit of 3. S1's and S2's capacitors keep their values, since their Qs are far from the limit and the passband ripple stays under 0.3 dB at every corner.

## Results

The first cut's tables of f0 and Q for each section and code were taken with the earlier trim levels and unsegmented resistors, and they are not repeated here. The cutoff at every corner with the present levels is in the note on the trim off centre, and the filter's figures are in the README.
