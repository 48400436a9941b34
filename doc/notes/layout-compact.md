# Compact sections

All three sections are drawn by one script, `layout/biquad.py`, which writes build/gds/rosbiq_biquad1.gds to rosbiq_biquad3.gds and the op-amp alone (`make layout`). Every block is drawn by its own script and the section script reads each block's size and pins from the drawn cell, so a block that grows or moves a pin moves the floorplan with it.

## Floorplan

The switch banks and resistor array sit at the foot, turned upside down so that their pins face up. Their pins for the section's nets lie in one cluster of about 20 µm, and every pin of that cluster goes straight up as a met2 riser. The two op-amps sit either side of the risers, turned so that their pin edges face them: OA1 on the left with its pins at the top of the row, OA2 on the right with its pins at the bottom, so that the two op-amps' met3 stubs never share a height. The MIM array sits on top. Its buses already run across the whole array, so the risers enter it under the inner left column and each one takes a via2 at its own bus. The dummy ring's link to the vss guards stays in the gap between the two middle columns, where no capm lies over its vias.

Each p and n pair is routed as adjacent risers of one length, from the banks to the top of the MIM bus stack, whichever bus the net lands on. The op-amp stubs of a pair both end at the farther riser of the pair. The risers of nets that the MIM does not use (inp, inn, trim, range, vcm, vdd) run to the same height, so that the outer nets of the signal group see the same neighbours on both sides.

S1 and S2 have no isolation resistors, so their OA2 outputs are the section's outp and outn. Each section's banks come from `banks.draw(layout, section)`, which plans that section's legs from the value table and draws the output resistors in S3 alone.

## Results

Figures from `signoff extract signoff/rosbiq_biquadN.toml rosbiq_biquadN` and `python3 layout/wiring.py build/extracted/rosbiq_biquadN.spice`. A net's wiring counts every extracted capacitor on that net, coupling included, and the spread is (p − n) over the larger.

| Section | Box (µm) | Area (mm²) | Wiring, all nets (pF) |
|---|---|---|---|
| S1 | 437.7 by 452.5 | 0.198 | 10.72 |
| S2 | 437.7 by 444.0 | 0.194 | 10.75 |
| S3 | 437.7 by 442.8 | 0.194 | 10.88 |
| S3 as first drawn | 1096 by 290 | 0.318 | 12.22 |

S1 is 10 µm taller than S3 because its 1.10 pF lead capacitor, drawn below the outer dummy column, raises the array's dummy row.

| Pair | S1 p / n (fF) | Spread | S2 p / n (fF) | Spread | S3 p / n (fF) | Spread | First S3 p / n (fF) |
|---|---|---|---|---|---|---|---|
| sum | 710.3 / 726.8 | −2.27% | 709.0 / 728.1 | −2.62% | 711.8 / 737.3 | −3.47% | 834 / 865 |
| int | 535.8 / 521.4 | +2.70% | 537.3 / 522.9 | +2.69% | 542.0 / 527.6 | +2.66% | 678 / 648 |
| band | 507.6 / 511.3 | −0.73% | 507.4 / 510.6 | −0.62% | 519.3 / 524.5 | −1.00% | 648 / 623 |
| low (S3) or out | 536.0 / 539.5 | −0.66% | 536.7 / 541.1 | −0.81% | 546.7 / 561.5 | −2.63% | 672 / 703 |
| in | 77.1 / 70.9 | +8.11% | 81.2 / 76.1 | +6.28% | 94.4 / 83.5 | +11.55% | 157 / 135 |
| cr1 | 394.2 / 413.4 | −4.64% | 392.9 / 412.1 | −4.66% | 392.3 / 411.5 | −4.67% | |
| cr2 | 419.2 / 438.1 | −4.30% | 417.9 / 436.8 | −4.31% | 417.4 / 436.3 | −4.35% | |

The area goal of 0.2 mm² is met by every section. The 2% goal for p and n is met by band and out in S1 and S2 and by band in S3, and missed by sum, int, low, in and both range capacitor nets.

## Where the p and n spread comes from

We extracted the banks alone (`layout/banks.py`, the S3 schematic without op-amps and capacitors, `signoff extract` on a scratch configuration) to split the spread between the banks and the rest.

| Pair | Banks alone, p − n (fF) | S3, p − n (fF) | Rest of S3 (fF) |
|---|---|---|---|
| sum | −27.1 | −25.5 | +1.6 |
| int | +12.1 | +14.4 | +2.3 |
| band | −5.3 | −5.2 | +0.1 |
| low | −14.8 | −14.8 | 0.0 |
| in | +10.9 | +10.9 | 0.0 |
| cr1 | −19.5 | −19.2 | +0.3 |
| cr2 | −19.3 | −18.9 | +0.4 |

The risers, stubs, op-amps and MIM array together keep every pair within 2.3 fF, which is under 0.5% of any virtual ground or output. Nearly all of the spread is inside the banks. Their router gives each band of switches its tracks in alphabetical order of net name, so the p band and the n band get different neighbours (sum_n runs beside rqp2 for 50 fF, while sum_p sees rqn2 for 22 fF). The seven-branch banks now order their tracks as mirror images (see the next section).

## Mirrored tracks in the seven-branch banks

The banks' router counts its tracks out from the axis between the two switch rows. Every net of the lower band whose twin (the same net with p and n swapped) also has tracks in the upper band takes a place near the axis, and the twin takes the mirrored place above it, so sum_p below the axis sees the mirror of what sum_n sees above it. Nets that one band alone needs (the decoder's inputs and vss) go to the far end of their band. Two more things differed between the bands. A net in the lower band only (cr1p, int_n) reached its track through a short link, while its twin climbed through the whole lower band to the upper one, so every link of a pair now runs as high as the taller of the two. The gates of a lower switch and the upper switch above it are the same nets, so one met2 line now crosses the axis to both, and each gate net takes a single track. Those gate tracks start in the lower band, by the decoder, and move to the upper band, last first, until the bands hold about as many tracks (the decoder's drops pass through the lower band to reach them).

Figures from `make -B layout`, then `signoff extract signoff/rosbiq_biquadN.toml rosbiq_biquadN` and `python3 layout/wiring.py build/extracted/rosbiq_biquadN.spice`. "Before" is the tree with the seven-branch trim merged and no change to the router.

| Pair | S1 before | S1 after | S2 before | S2 after | S3 before | S3 after |
|---|---|---|---|---|---|---|
| sum | +1.05% | +0.10% | +0.87% | +0.10% | +0.43% | +0.11% |
| int | +2.52% | +0.09% | +2.51% | +0.10% | +2.49% | +0.08% |
| band | −1.15% | −0.13% | −1.39% | −0.17% | −0.39% | −0.43% |
| low (S3) or out | −0.77% | −0.33% | −0.37% | −0.32% | +0.83% | +0.66% |
| in | +9.25% | −0.64% | +3.71% | −0.97% | +9.73% | −1.21% |
| cr1 | −4.20% | +0.46% | −4.21% | +0.46% | −4.22% | +0.46% |
| cr2 | −3.88% | +0.83% | −3.89% | +0.83% | −3.92% | +0.80% |
| out of S3's isolation resistors | | | | | −1.90% | −2.04% |

| Section | Box before (µm) | Area before (mm²) | Box after (µm) | Area after (mm²) | Wiring before / after (pF) |
|---|---|---|---|---|---|
| S1 | 443.0 by 474.3 | 0.2101 | 443.0 by 466.1 | 0.2065 | 12.69 / 12.43 |
| S2 | 443.0 by 470.3 | 0.2083 | 443.0 by 464.9 | 0.2060 | 12.72 / 12.45 |
| S3 | 443.0 by 468.2 | 0.2074 | 443.0 by 463.4 | 0.2053 | 12.89 / 12.63 |

Every signal pair of the op-amps and the range capacitors is now within 1.3%. S3's outp and outn, the far ends of its isolation resistors, differ by 0.10 fF of about 4.8 fF (−2.04%), all of it in their capacitance to vss. That is 0.005% of the 2 pF load, and we have not chased it. The sum nets gained 25 fF each, because every joined gate line now crosses the tracks near the axis where the sum nets run.

The 0.2 mm² area goal is still missed by every section. The banks block of S1 is now 353 by 76 µm (S3 396 by 80 µm), and its height is set by the resistor array, whose longest strips reach 37 to 40 µm either side of the axis, no longer by the tracks. Every section needs 12 to 15 µm less height to meet the goal. That takes shorter strips in more segments, with the array growing wider into the 47 µm (S3) to 90 µm (S1) that the op-amp row leaves free beside the banks, or a second row of strips.

`signoff run signoff/rosbiq_biquad1.toml --only drc,lvs` and the same for S2 and S3 found no DRC error in KLayout or Magic and an LVS match for every section. `signoff run signoff/rosbiq_biquad3.toml` passed every check but the area goal (0.2053 mm²): section_q_s3 read 2.569 to 2.783 over the five corners (worst at ss_hot), and the planted layout fault (one MIM unit without via3) failed LVS. S1 with the planted range polarity fault applied (`python3 spice/sections.py && make -B layout`, then `--only lvs`) still matches its patched schematic.

## Failures met

- Magic flagged capm.8 and via2.4 six times in S3 when the vss pin moved under the inner column. The pin carried the two via2 that tie the dummy ring to vss, and there they sat under a dummy's capm. The ring's link now stays in the gap between the middle columns, and the vss pin reaches only the guards.
- LVS then found range shorted to vss, because the ring's link in the middle overlapped the range riser at the edge of the cluster. The array's free span for pins now ends 0.5 µm short of the link, and the section script moves the array right (by 0.6 µm) until the cluster fits.

## Benches with all three sections extracted

Each section's configuration runs the section bench (`benches/section1.sp` to `section3.sp`, one shared part in `benches/section.inc`) with its own source and load: S1 from the DAC through 1 kΩ a side into S2's schematic, S2 through 5 Ω a side into S3's schematic and the V-I model, and S3 through 5 Ω a side into the V-I model.

| Run | Figure |
|---|---|
| `signoff sim signoff/rosbiq_biquad1.toml section --corner tt --samples 0` | q_max 0.538 |
| `signoff sim signoff/rosbiq_biquad2.toml section --corner tt --samples 0` | q_max 0.860 |
| `signoff sim signoff/rosbiq_biquad3.toml section --corner tt --samples 0` | q_max 2.641 |
| `signoff run signoff/rosbiq_biquad1.toml`, worst of five corners | section_q_s1 0.546 at ss_hot |
| `signoff run signoff/rosbiq_biquad2.toml`, worst of five corners | section_q_s2 0.878 at ss_hot |
| `signoff run signoff/rosbiq_biquad3.toml`, worst of five corners | section_q_s3 2.777 at ss_hot |

Every bench of the whole filter was run once at tt with all three sections extracted (`/usr/bin/time signoff sim signoff/rosbiq.toml BENCH --corner tt --samples 0`), two runs at a time on a shared machine. The CPU time is the user time of the whole command, which includes the three extractions.

| Bench | Figures at tt | CPU (s) | Peak memory (GB) |
|---|---|---|---|
| ac | cutoff 4.841 and 2.458 MHz, ripple 0.34 and 0.29 dB, attenuation 43.2 and 42.6 dB | 50 | 1.18 |
| supply | 11.43 mA, every tail 174.6 to 174.8 mV | 32 | 1.19 |
| noise | 218.2 µVrms | 44 | 1.18 |
| im3 | −102.5 dBc | 121 | 1.18 |
| function | −0.24 dB | 77 | 1.18 |
| startup | 5.06 µs | 617 | 1.18 |
| stability | 68.15 deg differential, 55.57 deg CM | 150 | 1.80 |
| model | largest section Q 2.62, cutoff against the transistors 0.06% and 0.01% | 228 | 1.18 |

With only S3 extracted the README records 22 s and 0.59 GB for the ac bench, 400 s for the start-up bench and 65 s and 0.93 GB for the stability bench, so the two more extractions roughly double every bench's memory and raise its time by 50 to 130%. The cutoff moves from 4.871 to 4.841 MHz and the ripple to 4 MHz from 0.15 to 0.34 dB, because S1's and S2's drawn wiring (10.7 pF each) is larger than the loads that were estimated for them. The supply current reads 0.26 mA lower than the 11.69 mA of the README's run, and we have not looked for the cause.

## Bench changes that the extraction needed

- The supply bench read S1's and S2's tails through the schematic's hierarchy, which the extraction flattens, so it now reads every section's op-amp nets by their flattened names (xoa1_tail).
- The noise bench printed NaN for the band from 100 kHz to 5 MHz. ngspice integrates each noise source with an exponent fitted between neighbouring points, and the op-amps' shorted dummy transistors give densities that fall to exactly zero at some points. Between two points 10 kHz apart near 5 MHz the exponent then overflows. The bench now integrates the squared spectrum itself (`integ`), which gave 207.40 µVrms against ngspice's 207.37 µVrms from a 50-point sweep of the same band, and 67.72 against 67.71 µVrms from 10 to 100 kHz.
- The stability probe breaks S1's and S2's OA2 at the section's own outputs, since only S3 has a low_p and low_n behind its isolation resistors.
- The planted fault on S1's range polarity changed only the schematic. With S1 drawn, its extraction then no longer matched the schematic (`signoff extract` found range and range_b swapped on the range switches' gates), so the fault would have stopped every bench instead of failing the cutoff row. The patch now swaps the two gates in S1's drawn banks as well (`layout/biquad.py`), and its build redraws the layout.

## Corners and faults with all three sections extracted

`signoff run -j 2 signoff/rosbiq.toml --only faults` ran each planted fault at the five corners, and beside them the clean reference run of every bench. On the shared machine the reference run did not finish within signoff's 60 minutes (it had finished ac, noise, im3, supply and stability and was in the start-up bench), so the faults check itself ended in a time-out and gave no verdict. The two fault runs finished and failed their rows at every corner: with S1's range polarity swapped, cutoff_5m gave no value at any corner (the trim search found no −3 dB point near the target, the cutoff reads 1.54 to 2.26 MHz), and with S3's Q typed as 3.269, section_q read 3.17 to 3.33.

The benches that the reference run finished gave these figures, every one within its row.

| Corner | Trim code | Cutoff 5 MHz / 2.5 MHz (MHz) | Ripple (dB) | Attenuation (dB) | Noise (µVrms) | IM3 (dBc) | Phase margin diff / CM (deg) |
|---|---|---|---|---|---|---|---|
| tt | 4 | 4.840 / 2.458 | 0.34 / 0.29 | 43.2 / 42.6 | 218.2 | −102.5 | 68.15 / 55.57 |
| ss_cold | 0 | 5.123 / 2.550 | 0.09 / 0.33 | 40.7 / 40.2 | 193.1 | −99.0 | 73.85 / 49.61 |
| ss_hot | 0 | 4.872 / 2.446 | 0.08 / 0.22 | 43.7 / 43.0 | 236.2 | −98.4 | 70.56 / 57.12 |
| ff_cold | 7 | 5.049 / 2.582 | 0.50 / 0.29 | 40.5 / 39.7 | 197.3 | −106.1 | 66.26 / 51.84 |
| ff_hot | 7 | 4.777 / 2.435 | 0.49 / 0.35 | 43.8 / 43.0 | 240.0 | −102.7 | 63.13 / 50.03 |

The 40 dB attenuation stretch is missed in the 2.5 MHz range at ff_cold (39.7 dB), as it was with S3 alone extracted (39.5 dB).
