# CM loop phase margin of the op-amp in its sections

## Cause

The project's stability bench gave the CM loop of S3's OA2 only 41.74 deg at ff_hot in the 2.5 MHz range (42.52 deg in the 5 MHz range). Every other op-amp had 45.3 to 48.8 deg there, and the least margin at tt was 46.41 deg. The CM loop crossed at about 100 MHz, where two things take phase.

- About 7/8 of the CM correction goes through the mirror from XMcmload to the first-stage loads, and only 1/8 through the reference halves that sink straight from st1p and st1n. The mirror pole sits close to the crossover because the load gates (two 84/0.35 um devices and the 24/0.35 um diode) hang on cmload.
- In S3's OA2 the 24 pF of integrator capacitance carries the output CM onto the inputs almost fully above 10 MHz (0.95 of it at 50 MHz). The input pair and its tail then inject CM current into st1p and st1n, which adds lag between 50 and 200 MHz. This is why the output op-amp of S3 is the worst one.

## Fix

Two changes, both outside the differential path:

1. The first-stage loads and their diode are half as wide (42 um and 12 um at L = 0.35 um, still 3.5:1). This halves the gate load on cmload and moves the mirror pole up. The reference halves went from 11 um to 10.45 um to recentre the output CM, which the narrower loads had moved up by about 3 mV.
2. A 1 pF MIM capacitor (XCcm) from cmsense to vss, with the sense resistors raised from 30 kohm to 60 kohm per side. Against the two 0.5 pF sense capacitors it halves the sense gain above about 5 MHz, so the CM crossover falls from 100 MHz to 60 MHz. The doublet this makes (pole near 2.5 MHz, zero near 5.3 MHz) is a decade below the crossover and costs about 3 deg there. The DC gain of the CM loop is unchanged (58.4 dB before, 58.6 dB after), so the output CM offset does not grow. The larger sense resistors make the doublet lower for the same capacitor area.

Note that cmsense and the load gates carry no differential signal, so neither change moves ft, the differential margin or the loop gain at 1.4 MHz by more than 1%.

## Attempts

All loop figures below are for S3's OA2, 2.5 MHz range, trim code 7, on the stability bench's own deck generator with the op-amp swapped (ff_hot). Output CM offsets are from the operating point of the same deck, S3 OA2. In these trials the narrower loads still carried the junction areas of the old ones, so the final offsets (below) differ from the last row by up to 0.2 mV.

| Change | pm_cm (deg) | CM crossover (MHz) | Output CM minus vcm (mV) | Kept |
|---|---|---|---|---|
| None (first cut) | 41.87 | 100 | -6.1 ff_hot, +8.4 ss_cold | |
| 4 pF across XRdegcm | 39.30 | 80 | | no, its lag doublet sits too close to the crossover |
| Loads and diode at L = 0.25 um, same W/L | 52.43 | 106 | -8.3 ff_hot, +12.0 ss_cold | no, offset spread grows with the shorter L |
| Loads and diode at half width (42/12 um) | 50.68 | 106 | -3.4 ff_hot, +11.0 ss_cold | yes, spread unchanged, only shifted |
| Loads and diode at a third of the width (28/8 um) | 54.29 | 106 | +15.3 ss_cold | no, XMcmsense left 12 mV above vdsat at ss_cold |
| 1 pF from cmsense to vss alone | 47.42 | 60 | | no, not enough alone |
| Sense caps 1 pF each and 2 pF to vss | 50.49 | 63 | | no, the larger sense caps load the outputs and cut the differential crossover from 212 to 200 MHz |
| Half-width loads and 1 pF to vss | 54.30 | 60 | | |
| Half-width loads, 1 pF to vss, 60 kohm sense | 58.11 | 60 | | yes |
| Same with 10.3 um reference halves | | | -8.8 ff_hot, +6.9 ss_cold | no, overshoots |
| Same with 10.45 um reference halves | | | -7.6 ff_hot, +7.8 ss_cold, -1.0 ff_cold, -0.8 tt, +0.9 ss_hot | yes |

## Result on the stability bench

The final op-amp was run in the project's stability bench at every corner (mismatch off). The least margins over the six op-amps and both ranges are these, and S3's OA2 is the worst op-amp at every corner.

| Corner | pm_cm_deg | pm_diff_deg | Before (pm_cm, pm_diff) |
|---|---|---|---|
| tt | 61.61 | 75.83 | 46.41, 75.5 |
| ss_cold | 61.95 | 81.68 | 49.57, 81.3 |
| ss_hot | 63.96 | 77.78 | 50.37, 77.4 |
| ff_cold | 58.23 | 74.06 | 41.78, 73.73 |
| ff_hot | 58.38 | 70.17 | 41.74, 69.9 |

In the same runs the worst op-amp output CM sat -0.8 mV from vcm at tt, +7.7 mV at ss_cold, +0.8 mV at ss_hot, -0.8 mV at ff_cold and -7.5 mV at ff_hot. The spread is as wide as before the change. It comes from the drain voltage of the load diode, which follows the pfet Vgs while the loads follow vdd minus the second-stage Vgs, and it was not changed here.
