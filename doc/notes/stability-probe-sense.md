# Stability probe put the segmented sense resistors on the wrong side

## Cause

The stability bench breaks each op-amp at its outputs. Elements that drive the outputs move to the far side of the break, and the rest, the section load and the CM sense resistors, stay on the pin side, so that both the differential loop and the CMFB loop pass through the break. The probe picked the driving side as every element on an output that does not touch cmsense. That held while each sense resistor was one element. Once the sense resistors became eight segments of 31.44 um (for the CM offset fix), the first segment of each string touches an output and an inner segment node but not cmsense, so it moved to the driving side with the output stage. The CMFB loop then closed around the break, not through it, and the CM margin that the bench printed was not the CMFB loop's own.

## Fix

The driving side is now named by the output stage's own nets: the second-stage gates (st1p, st1n), the pfet load gate (pload) and the Miller nets (zp, zn). Only an element on an output that also touches one of these moves. The probe also checks that each pin still reaches cmsense through resistors on the pin side, and stops with an error otherwise. The same rule serves the extracted S3, where the nets carry the op-amp's prefix (xoa1_st1p and so on). The bench's tests cover a sense string of several segments.

## Figures

Least CM phase margin over the six op-amps and both ranges, S3 extracted, mismatch off. The old figures are from the clean-clone CI run of commit a212797, the new ones from the clean-clone CI run of commit f9d2b9d. The differential margins did not move.

| Corner | Old probe (deg) | Fixed probe (deg) |
|---|---|---|
| tt | 56.0 | 54.62 |
| ss_cold | 50.0 | 49.21 |
| ss_hot | 57.5 | 56.33 |
| ff_cold | 52.3 | 50.73 |
| ff_hot | 50.5 | 49.28 |

The stability bench was run again with the fixed probe at the six crossings of `make crossings` (`signoff sim crossings/rosbiq_crossings.toml stability --corner ... --samples 0`, on the tree of commit f9d2b9d, in two runs of three corners):

| Crossing | Old probe, in doc/crossings.md (deg) | Fixed probe (deg) |
|---|---|---|
| ss_cold_rclow | 46.28 | 44.36 |
| ff_hot_lowvdd | 51.95 | 50.60 |
| ss_hot_rclow | 48.12 | 46.42 |
| ff_cold_rchigh | 61.79 | 60.68 |
| tt_low_hot | 55.06 | 53.80 |
| tt_high_cold | 55.03 | 53.73 |

At ss_cold_rclow (ss, 1.98 V, -40 C, res and cap low) three CM loops fall under the specification's 45 deg: S1's OA2 in the 2.5 MHz range (44.36 deg) and in the 5 MHz range (44.72 deg), and S1's OA1 in the 2.5 MHz range (44.81 deg). S2's op-amps sit between 45.07 and 46.43 deg there, and S3's between 46.19 and 49.68 deg. It stands in the pending list as crossing_cm_margin.

## Attempts at the crossing

Each attempt changed only the CM compensation of rosbiq_opamp (both copies, S1 and S2 through spice/sections.py) and ran the stability bench at that crossing with every section as its schematic (`signoff sim crossings/rosbiq_crossings.toml stability --corner ss_cold_rclow --samples 0 --schematic`, about 21 s of CPU each, on clones of commit 1b31eae). The worst loop is S1's OA2 in every row. The unchanged op-amp gives the same 44.36 deg with S3 as its schematic, since S1 is a schematic in both runs.

| XCcm (pF) | Each sense cap (pF) | pm_cm (deg) | pm_diff (deg) |
|---|---|---|---|
| 3 | 0.5 (as built) | 44.36 | 66.65 |
| 4 | 0.5 | 45.62 | 66.65 |
| 5 | 0.5 | 45.53 | 66.65 |
| 6 | 0.5 | 44.12 | 66.65 |
| 3 | 0.35 | 39.77 | 67.40 |
| 4 | 0.35 | 37.17 | 67.40 |
| 3 | 0.7 | 43.55 | 65.78 |
| 4 | 0.7 | 46.14 | 65.78 |
| 4 | 1.0 | 43.15 | 64.47 |

The best of these, 4 pF with 0.7 pF sense caps, leaves 1.1 deg over the limit at this crossing, and the margin moves neither steadily with the ratio of the two capacitors nor with their size. None was taken into the design: each would redraw the op-amp's capacitors in S3 and move the output CM offset, which was centred with these values, and 1 deg is within what the extraction alone moved the CM margin. The row stays pending with its best figure of 44.36 deg as built.
