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

Every resistor is res_high_po, 1.41 µm wide. This is one of the kit's standard widths, and the ±5.5 nm poly CD shift of the ss and ff corners moves it by less than 1%, while the longest branch (S3's RQ, 0.066 leg) stays at 464 µm. The kit models the resistor as a head of 345.8 Ω·µm over (w + 0.156 µm) in series with the body, so a 1.41 µm resistor has 221 Ω of head on top of about 230 Ω per µm of body at 27 °C (with 0.247 µm added to the drawn length). A DC run at tt confirmed the lengths: a 14.09 µm main leg drawn for 3524 Ω measured 3523 Ω at 27 °C, and the 464.34 µm branch drawn for 107.2 kΩ measured the same. The head alone is more than 150 Ω, so the output isolation resistors are 5.73 µm wide and 1.36 µm long (149.8 Ω measured).

Every trimmed resistor (R1, R2, R3 and RQ) is a main leg of 0.765 of the nominal conductance in parallel with branches of 0.288, 0.137 and 0.066, switched off by trim2, trim1 and trim0. The switches sit at the virtual-ground end of each branch (on sum_p/sum_n or int_p/int_n), so they carry no signal swing. Each branch is shortened by the tt on-resistance of its switch (40 Ω, 80 Ω and 161 Ω), which keeps the code levels exact at tt. The section inverts the trim bits with its own minimum-size inverters (nets en2, en1, en0), because a branch must conduct while its bit is low.

| Code | trim2 trim1 trim0 | Resistance / nominal | S2 f0 with a 10 GHz op-amp model |
|---|---|---|---|
| 0 | 0 0 0 | 0.796 | 5.478 MHz |
| 3 | 0 1 1 | 0.950 | 4.595 MHz |
| 4 | 1 0 0 | 1.033 | 4.225 MHz |
| 7 | 1 1 1 | 1.307 | 3.342 MHz |

## Range capacitors

In the 2.5 MHz range (range = vdd) a second 12 pF capacitor is placed across each integrating capacitor, in series with a switch of 16 units on the virtual-ground side. The switch's on-resistance adds phase lead, which lowers the section Q. At ss, 1.62 V, −40 °C the 16 units measure 76 Ω, and S3's fitted Q at code 4 in the 2.5 MHz range drops to 2.51 there (against 2.61 at tt).

## Switch unit

`rosbiq_switch` is a transmission gate. The nfet (15/0.15 µm) sits in a deep n-well tub with its p-well tied to vcm, which removes the body effect that otherwise turns it off at ss and −40 °C. The pfet (5/0.15 µm, body at vdd) conducts only at fast and hot corners near 0.85 V, so it is kept small to limit the capacitance on the virtual grounds. A local inverter drives the pfet gate.

The unit's on-resistance was measured with both ends at 0.85 V and 1 mV across it.

| Corner | On-resistance |
|---|---|
| tt, 1.8 V, 27 °C | 161 Ω |
| ss, 1.62 V, −40 °C | 1221 Ω |
| ss, 1.62 V, 85 °C | 544 Ω |
| ff, 1.98 V, −40 °C | 57 Ω |
| ff, 1.98 V, 85 °C | 100 Ω |

For comparison, a 10/0.15 µm nfet alone measured 1.86 kΩ at ss, 1.62 V, −40 °C with its body at its source and 34 kΩ with its body at vss. The 15 µm unit makes every bank a whole number of units. The largest branch, 0.288 of S1's RQ (6.6 kΩ), needs 4 units (305 Ω at ss and −40 °C, 4.6% of the branch). The other branches take 2 and 1 units, and each range switch 16.

## Phase-lead capacitors

Each op-amp's finite bandwidth delays its integrator, and the loop lag raises the section Q. A capacitor across each R3 cancels this at tt. Its value comes from a least-squares fit of 1/H(s) = a0 + a1·s + a2·s² to the section's AC response up to 1.3 f0, with Q = √(a0·a2)/a1, at code 4 in the 5 MHz range with the transistor op-amp. S1 is driven through the 1 kΩ source for the fit, S1 and S2 are loaded by the next section's R1, and S3 by the 10 kΩ and 2 pF V-I model.

We first sized the capacitors to put |H(f0)|/|H(0)| at the -90° point on the target Q. The cascade then drooped by 0.36 dB at 0.8 fc (tt, code 4, 5 MHz range), because a section with op-amp lag looks slightly less peaked over the passband than at f0. With the fit above the capacitors are 1.10 pF, 0.75 pF and 0.44 pF and the droop is 0.27 dB.

The lead scales with f0 in the same way as the op-amp lag when the range capacitors change C, so one value serves both ranges. A trim code changes R instead, which leaves the lead at f0 unchanged while the lag grows with f0. The Q therefore rises at low codes and falls at high ones, in S3 by 3.5% at code 0 and by 1.9% at code 7.

## Results at tt

All figures below are from AC runs at tt (1.8 V, 27 °C, mismatch off) with the transistor op-amp and bias. Sections were run alone, as in the fit above. f0 is where the phase has turned by 90°, and Q is the fitted one.

| Section | Range | Code 0 f0 / Q | Code 4 f0 / Q | Code 7 f0 / Q |
|---|---|---|---|---|
| S1 | 5 MHz | 4.404 MHz / 0.541 | 3.444 MHz / 0.533 | 2.752 MHz / 0.528 |
| S2 | 5 MHz | 5.168 MHz / 0.868 | 4.041 MHz / 0.853 | 3.226 MHz / 0.842 |
| S3 | 5 MHz | 5.891 MHz / 2.723 | 4.590 MHz / 2.630 | 3.656 MHz / 2.579 |
| S1 | 2.5 MHz | 2.279 MHz / 0.536 | 1.774 MHz / 0.532 | 1.412 MHz / 0.530 |
| S2 | 2.5 MHz | 2.662 MHz / 0.857 | 2.068 MHz / 0.850 | 1.645 MHz / 0.846 |
| S3 | 2.5 MHz | 3.012 MHz / 2.650 | 2.336 MHz / 2.610 | 1.853 MHz / 2.583 |

The op-amps put each f0 3.5 to 4.5% below its passive value at code 4, and the trim absorbs this.

The cascade was run with the DAC's 1 kΩ per side and the V-I load. Attenuation is read at twice the nominal cutoff (10 MHz and 5 MHz), so codes other than the one that tt chooses (code 3) read low there.

| Range | Code | DC gain | −3 dB cutoff | Ripple to 0.8 fc | Attenuation at 2 fc nominal |
|---|---|---|---|---|---|
| 5 MHz | 0 | −0.79 dB | 6.136 MHz | 0.10 dB | 31.1 dB |
| 5 MHz | 3 | −0.31 dB | 5.118 MHz | 0.21 dB | 40.8 dB |
| 5 MHz | 4 | −0.10 dB | 4.695 MHz | 0.27 dB | 45.3 dB |
| 5 MHz | 7 | +0.43 dB | 3.690 MHz | 0.50 dB | 57.9 dB |
| 2.5 MHz | 0 | −0.79 dB | 3.085 MHz | 0.09 dB | 30.4 dB |
| 2.5 MHz | 3 | −0.31 dB | 2.582 MHz | 0.18 dB | 40.2 dB |
| 2.5 MHz | 4 | −0.10 dB | 2.373 MHz | 0.23 dB | 44.8 dB |
| 2.5 MHz | 7 | +0.43 dB | 1.871 MHz | 0.34 dB | 57.5 dB |

The DC gain follows the code because the 1 kΩ source is not trimmed (ROSBIQ architecture, Trim and range).

## Corners on the project's ac bench

The project's ac bench was run once a corner with these netlists and the transistor op-amp and bias. It searches the code at 1.8 V and 27 °C and then measures at the corner, mismatch off.

| Corner | Code | Cutoff, 5 MHz | Cutoff, 2.5 MHz | Ripple, 5 / 2.5 MHz | Attenuation, 5 / 2.5 MHz |
|---|---|---|---|---|---|
| tt | 3 | 5.120 MHz | 2.583 MHz | 0.21 / 0.17 dB | 40.8 / 40.2 dB |
| ss_cold | 0 | 4.929 MHz | 2.444 MHz | 0.14 / 0.44 dB | 42.9 / 42.5 dB |
| ss_hot | 0 | 4.688 MHz | 2.349 MHz | 0.13 / 0.35 dB | 45.9 / 45.3 dB |
| ff_cold | 7 | 4.977 MHz | 2.523 MHz | 0.44 / 0.26 dB | 41.8 / 41.3 dB |
| ff_hot | 7 | 4.703 MHz | 2.379 MHz | 0.45 / 0.36 dB | 45.2 / 44.6 dB |

Every op-amp output common mode was within 9 mV of vcm. Both hot corners sit about 6% low in the 5 MHz range (6.2% at ss_hot, 5.9% at ff_hot), 1.8% inside the specification's limit. The code is chosen at 27 °C, and going to 85 °C takes another 3% through the resistors' temperature coefficient and the slower op-amps. At ss_hot the trim has also run out at code 0, which is already 3.1% low at 27 °C.

## Passband droop

The remaining droop comes from the spread of the op-amp f0 shift between sections. S1 and S2 move down by 1.0 to 1.3% more than S3, which tilts the passband. Lowering S1's and S2's resistors by that much brought the tt ripple from 0.27 dB to 0.16 dB in a trial run, but the correction depends on the op-amp's final ft, so the resistors keep the values of the pole table.
