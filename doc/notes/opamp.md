# rosbiq_opamp and rosbiq_bias

## Op-amp

The op-amp is a two-stage Miller design. An NMOS pair (XMinp, XMinn, about 320 uA from XMtail at tt) drives PMOS loads, and NMOS common-source devices (XM2p, XM2n) with PMOS current-source loads make the second stage, about 720 uA a side at tt. The pair and the CMFB pair sit in their own p-wells with the body tied to their common source, which keeps about 0.13 V on XMtail at ss, 1.62 V, -40 C. Compensation is 1.55 pF of MIM in series with 0.3 kohm of poly from each output back to its first-stage node.

Every current comes from the pfet diode XMbias on the ibias pin (20 uA at 1 uA/um, so the pin sits at 0.42 V at ss, 1.62 V, -40 C). An nfet diode sets the two tails, and a second, denser pfet diode sets the second-stage loads so that they stay at 190 um wide.

The output common mode is sensed with 30 kohm of res_high_po per side, each bypassed by 0.5 pF. The CMFB error amplifier (XMcmsense against XMcmrefp and XMcmrefn, about 105 uA from XMcmtail) controls the CM in two ways. The sense device feeds the diode XMcmload, which sets the first-stage loads (3.5 times its current). The reference side is split in two halves whose drains go straight to st1p and st1n. A low output CM therefore both starves the first-stage loads and pulls the second-stage gates down.

### Start-up

The direct path is what makes the op-amp start. With every output at 0 V the input pair is off, the sense device is off, and so are the first-stage loads. The reference halves still sink about 50 uA each from st1p and st1n, so the second-stage gates go to 0 V and the second-stage loads pull the outputs up. There is no input CM at which this fails, because the loads carry no fixed current.

## Bias

rosbiq_bias is a wide-swing cascode. The input device XMin has its gate on the iref pin, above its own cascode, so iref sits at one Vgs (0.61 to 0.71 V). The cascode gate comes from XMcasbias, a diode at a tenth of the mirror's W/L, fed with 10 uA through a pfet mirror. Each output (XMout1..6 under XMcas1..6) sinks 20 uA.

## Results

The op-amp was measured with plain ngspice decks on a lossy integrator like S3's OA1: 3 kohm in, 12 pF in parallel with 7 kohm as feedback, and 3 kohm to vcm plus 1.5 pF to ground on each output. The bias was an ideal 20 uA sink except where rosbiq_bias is named. Corners use the kit's mismatch-free models with res and cap moved as in the specification's corners. Loop gain was taken by Tian's voltage and current injection at the outputs, in differential and common mode, on a copy of the op-amp whose output devices and Miller network drive the outputs through the probe. That break also opens the CMFB loop, since the sense resistors sit on the far side.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Supply current of one op-amp (mA) | 1.94 | 1.74 | | | 2.11 |
| Open-loop gain at 10 kHz, loaded (dB) | 68.4 | 70.7 | 67.8 | 68.4 | 66.0 |
| Unity-gain frequency of the loaded op-amp (MHz) | 220 | 234 | 181 | 273 | 218 |
| Differential loop crossover (MHz) | 252 | 270 | 202 | 319 | 249 |
| Differential phase margin (deg) | 84 | 92 | 88 | 81 | 78 |
| CM loop crossover (MHz) | 101 | 98 | 83 | 127 | 105 |
| CM phase margin (deg) | 50.6 | 52.8 | 54.5 | 45.9 | 46.7 |
| Loop gain at 1.4 MHz (dB) | 36.2 | 36.1 | 34.2 | 38.3 | 36.3 |
| Output CM minus vcm (mV) | +0.8 | +7.8 | | | -5.9 |
| Input noise per input at 20 MHz (nV/sqrt(Hz)) | 4.3 | | | | 4.9 |
| Input noise per input at 1 MHz (nV/sqrt(Hz)) | 7.9 | | | | 8.4 |
| Input noise per input at 100 kHz (nV/sqrt(Hz)) | 18.6 | | | | 19.3 |
| XMtail Vds, vdsat (V) | 0.18, 0.08 | 0.13, 0.06 | | | 0.22, 0.09 |
| XMcmtail Vds, vdsat (V) | 0.14, 0.08 | 0.10, 0.06 | | | 0.18, 0.09 |

The loop gain at 1.4 MHz is that of this bench (feedback factor about 0.3 at DC). The start-up bench ramps vdd from 0 V in 1 us with every output and input at 0 V. The inputs and the load resistors return to a copy of the op-amp's own output CM, as they would with every other op-amp of the filter stuck at 0 V. The output CM is within 10 mV of vcm by the end of the ramp (1.0 us) at tt, ss_cold and ff_hot. With vcm and the bias current held at 0 until 5 us and ramped in 1 us, it is within 10 mV of vcm at 6.0 us at the same three corners.

| rosbiq_bias figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Output current into a 20/0.5 pfet diode (uA) | 20.16 | 20.30 | 20.04 |
| Output pin voltage (V) | 0.73 | 0.42 | 1.02 |
| XMout vds - vdsat (mV) | 99 | 97 | 96 |
| XMcas vds - vdsat (mV) | 433 | 164 | 701 |
| iref pin voltage (V) | 0.66 | 0.71 | 0.61 |
| Current from vdd, excluding iref and outputs (uA) | 21 | 21 | 22 |

With rosbiq_bias in place of the ideal sink the op-amp's output CM moves by less than 0.2 mV at tt, ss_cold and ff_hot.

## Known misses

- White input noise is 4.3 nV/sqrt(Hz) per input at tt and 4.9 at ff_hot against 4 nV/sqrt(Hz). Most of it is the input pair's own thermal noise. Flicker noise of the pair dominates below a few MHz, and its effect on the filter's integrated noise has not been computed yet.
- The CM phase margin is 45.9 deg at ff_cold and 46.7 deg at ff_hot, above the 45 deg limit but short of the 55 deg planned. The phase is lost in the mirror from XMcmload to the first-stage loads.
- The output CM offset is +7.8 mV at ss_cold and -5.9 mV at ff_hot before any mismatch. The start-up limit allows 10 mV, so there is little room for random offset.
- Open-loop IM3 has not been simulated.
- Loop gains were taken on this integrator bench only, not inside a section with its real network.
