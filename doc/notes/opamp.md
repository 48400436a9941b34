# rosbiq_opamp and rosbiq_bias

## Op-amp

The op-amp is a two-stage Miller design. An NMOS pair (XMinp, XMinn, about 320 uA from XMtail at tt) drives PMOS loads, and NMOS common-source devices (XM2p, XM2n) with PMOS current-source loads make the second stage, about 645 uA a side at tt. The pair and the CMFB pair sit in their own p-wells with the body tied to their common source, which keeps about 0.13 V on XMtail at ss, 1.62 V, -40 C. Compensation is 1.55 pF of MIM in series with 0.3 kohm of poly from each output back to its first-stage node.

Every current comes from the pfet diode XMbias on the ibias pin (20 uA at 1 uA/um, so the pin sits at 0.42 V at ss, 1.62 V, -40 C). An nfet diode sets the two tails, and a second, denser pfet diode sets the second-stage loads so that they stay at 170 um wide.

The output common mode is sensed with 60 kohm of res_high_po per side (eight strips each), each bypassed by 0.5 pF, and cmsense carries 0.29 pF to vss (XCcm). The CMFB error amplifier is XMcmsense (96/1 um) against XMcmrefp and XMcmrefn (47.8/1 um each), about 105 uA from XMcmtail. The reference side is split in two halves whose drains go straight to st1p and st1n, and this is the whole CM correction at the loop's crossover. No mirror sits in that path, so the CM loop has the same dominant pole as the differential loop, the Miller capacitors on st1p and st1n. The note on the CM loop gives the figures and the attempts.

The first-stage loads (84/0.35 um) mirror the diode XMcmload (24/0.35 um), whose current comes from XMcmfeed through a replica of the input pair (XMcmrepp, XMcmrepn, gates on inp and inn, source on cmf at the tail's voltage). The loads therefore follow the tail when the input CM moves. Without the replica the tail's output conductance, at 0.1 to 0.2 V of Vds, made a positive CM feedback path only about 12 dB under the CMFB's and cost the CM loop most of its margin. The cascode XMcmcas holds the diode's drain one pfet Vgs above vss so that its Vds follows the loads' over supply.

A fast path alone leaves every ratio error between the loads and the tails divided only by the CMFB pair's transconductance, about 0.65 mS, which gave a random output CM spread of 15 mV rms. A slow path takes these errors up. The sense device drains into a fixed current (XMcmsrc, half of XMcmtail, referred to a copy of XMcmtail held at its Vds by XMcmcasc), so its drain cmx settles only where the CMFB pair is balanced. That copy (XMcmhalf) is half the size of XMcmtail, because its mismatch sets most of the random output CM offset. cmx carries 6 pF (XCslow1, XCslow2) and turns two small sinks on st1p and st1n (XMcsp, XMcsn, 3/8 um, about 15 uA each). A sixth-size diode on cmx (XMcmdiode, 0.5/8 um, about 2.5 uA) gives cmx a DC level of its own, one Vgs above vss, so that the operating point does not rest on the loop alone. It costs the slow path about half its DC gain. Its pole and its gain put this path a decade under the CM crossover, where it takes about 2 deg. XMcmclamp feeds cmx from the load diode when the outputs are far above vcm, so that the sense side can still take the whole of XMcmtail and the first-stage loads turn on.

### Start-up

With every output at 0 V the input pair is off, and so is the replica, so the first-stage loads carry no current. The sense side is off as well, so the reference halves sink about 50 uA each from st1p and st1n, and XMcmsrc pulls cmx up until XMcmdiode takes its whole current, which turns XMcsp and XMcsn on hard. The second-stage gates go to 0 V and the second-stage loads pull the outputs up. There is no input CM at which this fails, because the loads follow the input pair and never exceed its current by more than the reference halves can sink.

## Bias

rosbiq_bias is a wide-swing cascode. The input device XMin has its gate on the iref pin, above its own cascode, so iref sits at one Vgs (0.61 to 0.71 V). The cascode gate comes from XMcasbias, a diode at a tenth of the mirror's W/L, fed with 10 uA through a pfet mirror. Each output (XMout1..6 under XMcas1..6) sinks 20 uA.

## Results

The figures in this section were taken on the first cut of the op-amp, before the CM repair and before the CM loop was restructured (1 pF XCcm, 24/1 and 10.45/1 um CMFB pair, no cascode on the diode). The repaired op-amp's CM offset, phase margins, supply current and noise in the filter are in the note on the output CM offset, and its drawn layout is in layout/opamp.py. The op-amp was measured with plain ngspice decks on a lossy integrator like S3's OA1: 3 kohm in, 12 pF in parallel with 7 kohm as feedback, and 3 kohm to vcm plus 1.5 pF to ground on each output. The bias was an ideal 20 uA sink except where rosbiq_bias is named. Corners use the kit's mismatch-free models with res and cap moved as in the specification's corners. Loop gain was taken by Tian's voltage and current injection at the outputs, in differential and common mode, on a copy of the op-amp whose output devices and Miller network drive the outputs through the probe. That break also opens the CMFB loop, since the sense resistors sit on the far side.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Supply current of one op-amp (mA) | 1.94 | 1.74 | 1.92 | 1.95 | 2.11 |
| Open-loop gain at 10 kHz, loaded (dB) | 68.5 | 70.7 | 67.7 | 68.6 | 66.2 |
| Unity-gain frequency of the loaded op-amp (MHz) | 221 | 235 | 182 | 274 | 219 |
| Differential loop crossover (MHz) | 252 | 270 | 203 | 320 | 250 |
| Differential phase margin (deg) | 85 | 92 | 88 | 81 | 78 |
| CM loop crossover (MHz) | 54 | 48 | 43 | 70 | 58 |
| CM phase margin (deg) | 64.2 | 63.6 | 66.3 | 61.1 | 61.7 |
| Loop gain at 1.4 MHz (dB) | 36.2 | 36.1 | 34.2 | 38.4 | 36.4 |
| Output CM minus vcm (mV) | -0.8 | +7.1 | +0.7 | -0.9 | -7.4 |
| Input noise per input at 20 MHz (nV/sqrt(Hz)) | 4.27 | | | | 4.88 |
| Input noise per input at 1 MHz (nV/sqrt(Hz)) | 7.89 | | | | 8.40 |
| Input noise per input at 100 kHz (nV/sqrt(Hz)) | 18.68 | | | | 19.40 |
| Input noise per input at 10 kHz (nV/sqrt(Hz)) | 48.6 | | | | 50.3 |
| XMtail Vds, vdsat (V) | 0.18, 0.08 | 0.13, 0.06 | 0.19, 0.09 | 0.16, 0.06 | 0.22, 0.09 |
| XMcmtail Vds, vdsat (V) | 0.14, 0.08 | 0.10, 0.06 | 0.15, 0.09 | 0.13, 0.06 | 0.17, 0.09 |
| XMcmsense Vds, vdsat (V) | 0.43, 0.13 | 0.17, 0.11 | 0.30, 0.16 | 0.56, 0.10 | 0.70, 0.15 |

Every figure in the table is for the op-amp with the smaller loads and XCcm, re-run on the same integrator decks at every corner (noise at tt and ff_hot only). Against the first cut the CM margin rose by 11 to 16 deg and the CM crossover fell by half. Differential figures moved by no more than 1%. White noise fell by about 1%, and noise at 10 kHz rose by 0.8% at tt and 1.0% at ff_hot because the loads are smaller.

The loop gain at 1.4 MHz is that of this bench (feedback factor about 0.3 at DC). The start-up bench ramps vdd from 0 V in 1 us with every output and input at 0 V. The inputs and the load resistors return to a copy of the op-amp's own output CM, as they would with every other op-amp of the filter stuck at 0 V. The output CM is within 10 mV of vcm by the end of the ramp (1.0 us) at tt, ss_cold and ff_hot. With vcm and the bias current held at 0 until 5 us and ramped in 1 us, it is within 10 mV of vcm at 6.0 us at the same three corners. These start-up figures were taken on the first cut and not repeated, and the present op-amp was checked on the filter's start-up bench instead (below).

| rosbiq_bias figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output current into a 20/0.5 pfet diode (uA) | 20.16 | 20.30 | 20.04 |
| Output pin voltage (V) | 0.73 | 0.42 | 1.02 |
| XMout vds - vdsat (mV) | 99 | 97 | 96 |
| XMcas vds - vdsat (mV) | 433 | 164 | 701 |
| iref pin voltage (V) | 0.66 | 0.71 | 0.61 |
| Current from vdd, excluding iref and outputs (uA) | 21 | 21 | 22 |

With rosbiq_bias in place of the ideal sink the op-amp's output CM moves by less than 0.2 mV at tt, ss_cold and ff_hot.

### In the filter

The project's benches were run on a copy of the committed filter with this op-amp, one bench at one corner, mismatch off (`signoff sim` with no samples). Stability at every corner is tabled in the note on the CM loop phase margin.

| Bench figure | tt | ff_hot |
|---|---|---|
| stability pm_cm_deg (least of six op-amps, both ranges) | 61.61 | 58.38 |
| stability pm_diff_deg | 75.83 | 70.17 |
| Loop gain at 1.4 MHz of S3 OA2, 5 / 2.5 MHz range (dB) | 50.88 / 44.50 | 50.73 / 43.52 |
| ac fc_5m_mhz, fc_2m5_mhz (trim code) | 5.120, 2.583 (3) | 4.704, 2.380 (7) |
| ac ripple_5m_db, ripple_2m5_db | 0.21, 0.17 | 0.45, 0.36 |
| ac atten_5m_db, atten_2m5_db | 40.79, 40.19 | 45.16, 44.61 |
| noise noise_uvrms | 215.0 | 244.4 |
| startup settle_us (worst of four cases) | 5.03 | 5.01 |
| startup, 1 us ramp with vcm and iref on time (us) | 0.029 | 0.007 |

The ac figures equal those of the first cut to the digits shown. The noise at ff_hot was 244.6 uVrms with the first cut.

## Known misses

- White input noise is 4.3 nV/sqrt(Hz) per input at tt and 4.9 at ff_hot against 4 nV/sqrt(Hz). Most of it is the input pair's own thermal noise. Flicker noise of the pair dominates below a few MHz, and its effect on the filter's integrated noise has not been computed yet.
- Open-loop IM3 has not been simulated.
