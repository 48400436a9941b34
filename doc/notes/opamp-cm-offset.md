# Output CM offset of the op-amp over supply

The start-up row counts an op-amp as settled when its output CM is within 10 mV of vcm. We hold every op-amp to ±7 mV of vcm at every corner over 8 mismatch samples, so that some margin is left for settling. Before this change the filter's op-amps sat +7.7 mV from vcm at ss_cold and -7.5 mV at ff_hot with mismatch off, and the worst of 8 samples at ss_cold was +11.8 mV (sigma up to 2.7 mV an op-amp).

## Cause

The CMFB sets the first-stage loads (XMld1p, XMld1n) through the diode XMcmload. The loads' drains sit at the second-stage Vgs, about 0.8 V at every supply. The diode's drain sat one pfet Vgs below vdd, which is 0.27 V at ss_cold and 0.87 V at ff_hot. With L = 0.35 um the mirror ratio moves with that Vds difference, and the CMFB pair has to make up the current error with an input offset. The source degeneration (0.3 kohm and 1.05 kohm) only reduced this.

The random part has the same path. Any ratio error between the loads and the diode, or between XMtail and XMcmtail, ends up as an offset at the CMFB input, divided by the gm/Id of XMcmsense. Note that the Vt mismatch of the CMFB pair itself turned out to be a small share of it (see the attempts below).

## Fix

The diode now drives its drain through the cascode XMcmcas (40/0.5 um), whose gate is on vss and whose body sits in its own n-well on its source (cmd). This puts the diode's drain one pfet Vgs above vss (1.22 V at ss_cold, 1.10 V at tt, 1.01 V at ff_hot) instead of one Vgs below vdd. The diode's Vds therefore no longer follows the supply, and the ratio error that is left is nearly the same at every corner, so it is centred with the width of the reference halves.

For the random part the CMFB pair was made wider, to raise its gm/Id. XMcmsense is 96/1 um (was 24/1) and each reference half is 47.8/1 um (was 10.45/1). This raised the CM loop gain, and with the cascode it cost 9 to 11 deg of CM phase margin, so XCcm was raised from 1 pF to 3 pF (38.55 um square). XCcm only acts on the CM loop above a few MHz and leaves the DC offset alone.

The 60 kohm sense resistors are now eight series strips each (w = 1.41 um, l = 31.44 um) as the layout draws them. Each strip carries its own head resistance, and the strip length is chosen so that the total is the same 60.15 kohm at tt as the single 260 um strip.

## Results

Every figure below is from the project's benches on the repaired schematic, one corner at a time on one core. vcm is 0.85 V.

| Corner | Command | CM, mismatch off (mV from vcm) | CM over 8 samples, every op-amp (mV) | Largest sigma (mV) |
|---|---|---|---|---|
| tt | `signoff sim signoff/rosbiq.toml supply --corner tt --samples 0` | -1.1 | | |
| ss_cold | `signoff sim signoff/rosbiq.toml supply --corner ss_cold --samples 8` | +2.1 | -1.8 to +6.8 | 2.40 |
| ss_hot | `signoff sim signoff/rosbiq.toml supply --corner ss_hot --samples 0` | -0.2 | | |
| ff_cold | `signoff sim signoff/rosbiq.toml supply --corner ff_cold --samples 0` | -1.4 | | |
| ff_hot | `signoff sim signoff/rosbiq.toml supply --corner ff_hot --samples 8` | -2.4 | -6.4 to +2.0 | 2.56 |

The worst op-amps are S2 OA1 at ss_cold (+6.8 mV) and S2 OA2 at ff_hot (-6.4 mV). The margin to ±7 mV at ss_cold is small, so a later change that moves the CM by even a few tenths of a mV has to be re-run at that corner with samples.

| Figure | tt | ff_hot | ff_cold | Limit |
|---|---|---|---|---|
| stability pm_cm_deg (least of six op-amps, both ranges) | 61.52 | 56.74 | 58.28 | 45, 55 planned |
| stability pm_diff_deg | 76.26 | 70.63 | 74.64 | 45 |
| supply idd_ma, whole filter | 11.81 | 12.71 | 11.76 | 16 at tt |
| noise noise_uvrms | | 241.78 | | 250 |

The stability rows were run as `signoff sim signoff/rosbiq.toml stability --corner CORNER --samples 0` and the noise row as `signoff sim signoff/rosbiq.toml noise --corner ff_hot --samples 0`. The least CM margin is S3 OA2 in both ranges, as before. The noise at ff_hot was 242.50 uVrms and the supply current at tt 11.78 mA with the op-amp before this change, on the same filter netlist. The CMFB branch current is unchanged, and XMcmcas carries the diode's own current.

## Attempts

The first rows were taken on a copy of the supply deck that stops after the operating point (mismatch off), on the filter netlist as it was before the switches went inline. These are marked "op deck". Later rows are the supply bench itself.

| Change | Run | tt | ss_cold | ff_hot | Outcome |
|---|---|---|---|---|---|
| Starting point | supply bench, samples 0 | -0.8 | +7.7 | -7.5 | Samples at ss_cold reach +11.8 |
| Diode drain held at the st1 CM by a controlled source (diagnostic only) | op deck | -3.4 | +1.9 | -6.2 | Matching Vds alone leaves 8 mV of spread |
| XMcmcas 40/0.5, body on cmd | op deck | -7.4 | -3.6 | -9.4 | Spread down from 15.2 to 5.8 mV |
| XMcmcas 40/0.5, body on vdd | op deck | -9.5 | -5.2 | -12.0 | Worse, body effect follows vdd |
| XMcmcas 10/0.5, body on cmd | op deck | -9.8 | -6.7 | -11.9 | Spread 5.2 mV, diode near triode at ss_cold |
| XMcmcas 40/0.5, reference halves 11.45/1 | op deck | -0.7 | +2.3 | -1.9 | ss_hot +0.4, ff_cold -0.9 |
| Same, 8 samples at ss_cold | supply bench | | +2.2, samples -2.0 to +7.0 | | Fails, sigma up to 3.0 mV |
| CMFB pair 48/2 and 23.5/2 (four times the area) | supply bench, 8 samples | | +1.9, samples -3.1 to +7.4 | -1.5, samples -7.1 to +4.6 | Fails, sigma did not fall |
| CMFB pair 96/1 and 47/1 | supply bench, 8 samples | | +1.2, samples -2.6 to +5.9 | -3.4, samples -7.4 to +1.0 | Random part down to about ±4.5 mV, needs centring |
| Same with XMcmcas 20/0.5, 10/0.5, 5/0.5 | op deck | | +0.4, -1.1, -7.5 | -4.1, -5.1, -6.5 | At 10 um the diode has only 0.22 V across it at ss_cold and at 5 um the offset jumps, so 40 um was kept |
| Reference halves 47.9/1 | supply bench, 8 samples | | +2.2, samples -1.7 to +6.9 | -2.3, samples -6.3 to +2.1 | Passes, moved 0.1 um down to even the margins |
| Reference halves 47.8/1, XCcm 1 pF | stability bench | pm_cm 52.95 | | pm_cm 47.10 | ff_cold 49.66, below the planned 55 deg |
| XCcm 2 pF | stability bench | | | pm_cm 52.85 | Not enough |
| XCcm 3 pF | stability bench | pm_cm 61.52 | | pm_cm 56.74 | Kept, ff_cold 58.28 |

Two changes from the earlier note were not tried again here. Longer loads (L = 0.5 um) dropped the CM margin at tt from 62 deg to 47 deg, and stronger degeneration (0.6 kohm) cost 10 deg, on the integrator deck described in the op-amp note.

## Not covered

The drawn op-amp (layout/opamp.py) carries 1.68 pF of wiring capacitance in all, of which 66 fF is on cmload and about 100 fF on each of st1p and st1n. When we added these capacitors to both of S3's op-amps in a copy of the stability deck at ff_hot, the CM margin of S3 OA2 fell from 56.7 deg to 54.3 deg and its differential margin from 70.6 deg to 68.3 deg. The extracted S3 will need its own stability run.

The start-up bench was not re-run. The larger XCcm slows the CM loop a little, so its settle time should be checked before the figures in the op-amp note are quoted again. The tables in that note (XCcm of 1 pF, the CMFB sizes and the integrator figures) are also from before this change.
