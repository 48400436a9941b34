# Crossings

Written by doc/record.py from the run `make crossings` on commit f9adcc2. The run simulated schematic rosbiq_bias, rosbiq_opamp, rosbiq_opamp_wired and extracted rosbiq_biquad3, the sections that are not drawn as their own schematics, and signoff's status words below say schematic for any run that holds one. Values are as signoff printed them.

| Row | Unit | ss_cold_rclow | ff_hot_lowvdd | ss_hot_rclow | ff_cold_rchigh | tt_low_hot | tt_high_cold |
|---|---|---|---|---|---|---|---|
| cutoff_5m | MHz | 5.18221 | 4.82169 | 4.90573 | 5.10879 | 4.72139 | 4.9996 |
| cutoff_2m5 | MHz | 2.63713 | 2.44019 | 2.47589 | 2.58647 | 2.38068 | 2.53786 |
| cutoff_5m_untrimmed | MHz | 6.70037 | 6.22412 | 6.32863 | 3.8757 | 4.72139 | 4.9996 |
| cutoff_2m5_untrimmed | MHz | 3.39093 | 3.1304 | 3.17349 | 1.97281 | 2.38068 | 2.53786 |
| ripple_5m | dB | 0.218999 | 0.199053 | 0.144791 | 0.148628 | 0.134484 | 0.208518 |
| ripple_2m5 | dB | 0.152285 | 0.266514 | 0.249737 | 0.111642 | 0.292439 | 0.173585 |
| atten_5m | dB | 39.267 | 43.4568 | 42.5898 | 40.7107 | 44.8518 | 41.422 |
| atten_2m5 | dB | 38.6625 | 42.8972 | 42.0597 | 40.0492 | 44.347 | 40.8579 |
| atten_5m_stretch | dB | 39.267 | 43.4568 | 42.5898 | 40.7107 | 44.8518 | 41.422 |
| atten_2m5_stretch | dB | 38.6625 | 42.8972 | 42.0597 | 40.0492 | 44.347 | 40.8579 |
| im3 | dBc | -106.887 | -99.723 | -100.444 | -104.313 | -99.6659 | -106.129 |
| im3_tt | dBc | -106.887 | -99.723 | -100.444 | -104.313 | -99.6659 | -106.129 |
| im3_stretch | dBc | -106.887 | -99.723 | -100.444 | -104.313 | -99.6659 | -106.129 |
| noise | uV | 196.455 | 243.045 | 241.475 | 194.31 | 241.225 | 197.398 |
| supply_current | mA | 11.8026 | 11.4645 | 11.6059 | 11.6463 | 11.5329 | 11.7225 |
| phase_margin_diff | deg | 62.58 | 59.57 | 58.01 | 76.4 | 64.17 | 69.49 |
| phase_margin_cm | deg | 46.28 | 51.95 | 48.12 | 61.79 | 55.06 | 55.03 |
| startup | us | 5.03366 | 5.04286 | 5.04103 | 5.07869 | 5.06404 | 5.05358 |
| function_tt | dB | -0.0720024 | 0.0759204 | 0.0485127 | -0.641643 | -0.155867 | -0.288379 |
| function | dB | -0.0720024 | 0.0759204 | 0.0485127 | -0.641643 | -0.155867 | -0.288379 |

Signoff's table of the same run, worst over the places above:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff after trim, 5 MHz range | at least 4.6, at most 5.4 | 4.7214 | MHz | tt_low_hot | 4.7214 | 5.1822 | met on the schematic |
| -3 dB cutoff after trim, 2.5 MHz range | at least 2.3, at most 2.7 | 2.6371 | MHz | ss_cold_rclow | 2.3807 | 2.6371 | met on the schematic |
| -3 dB cutoff at the nominal trim code, 5 MHz range (reported) | no limit | 6.7004 | MHz | ss_cold_rclow | 3.8757 | 6.7004 | measured on the schematic (stretch) |
| -3 dB cutoff at the nominal trim code, 2.5 MHz range (reported) | no limit | 3.3909 | MHz | ss_cold_rclow | 1.9728 | 3.3909 | measured on the schematic (stretch) |
| passband ripple to 4 MHz, 5 MHz range | at most 1.5 | 0.219 | dB | ss_cold_rclow | 0.13448 | 0.219 | met on the schematic |
| passband ripple to 2 MHz, 2.5 MHz range | at most 1.5 | 0.29244 | dB | tt_low_hot | 0.11164 | 0.29244 | met on the schematic |
| attenuation at 10 MHz, 5 MHz range | at least 35 | 39.267 | dB | ss_cold_rclow | 39.267 | 44.852 | met on the schematic |
| attenuation at 5 MHz, 2.5 MHz range | at least 35 | 38.663 | dB | ss_cold_rclow | 38.663 | 44.347 | met on the schematic |
| attenuation at 10 MHz, 5 MHz range, stretch | at least 40 | 39.267 | dB | ss_cold_rclow | 39.267 | 44.852 | missed on the schematic (stretch) |
| attenuation at 5 MHz, 2.5 MHz range, stretch | at least 40 | 38.663 | dB | ss_cold_rclow | 38.663 | 44.347 | missed on the schematic (stretch) |
| IM3, two tones at 1.0 and 1.2 MHz, 600 mVpp differential, 5 MHz range | at most -50 | -99.666 | dBc | tt_low_hot | -106.89 | -99.666 | met on the schematic |
| IM3 at the typical corner | at most -50 | -99.666 | dBc | tt_low_hot | -106.89 | -99.666 | met on the schematic |
| IM3, stretch | at most -60 | -99.666 | dBc | tt_low_hot | -106.89 | -99.666 | met on the schematic (stretch) |
| integrated differential output noise, 10 kHz to 5 MHz, 5 MHz range | at most 250 | 243.04 | uV | ff_hot_lowvdd | 194.31 | 243.04 | met on the schematic |
| supply current at tt, 1.8 V, 27 C | at most 16 | 11.803 | mA | ss_cold_rclow | 11.464 | 11.803 | met on the schematic |
| least differential-loop phase margin of the six op-amps, both ranges | at least 45 | 58.01 | deg | ss_hot_rclow | 58.01 | 76.4 | met on the schematic |
| least CMFB-loop phase margin of the six op-amps, both ranges | at least 45 | 46.28 | deg | ss_cold_rclow | 46.28 | 61.79 | met on the schematic |
| worst time, over fast and slow vdd ramps and a late iref and vcm, from vdd at its final value until every op-amp output common mode is within 10 mV of vcm; a run that never gets there prints 1000 | at most 20 | 5.0787 | us | ff_cold_rchigh | 5.0337 | 5.0787 | met on the schematic |
| gain of a 1 MHz 600 mVpp tone from the DAC to the output, typical corner | at least -1, at most 1 | -0.64164 | dB | ff_cold_rchigh | -0.64164 | 0.07592 | met on the schematic |
| gain of a 1 MHz 600 mVpp tone from the DAC to the output | at least -1, at most 1 | -0.64164 | dB | ff_cold_rchigh | -0.64164 | 0.07592 | met on the schematic |
