# The vcm window at ss_cold

Written by doc/record.py from the run `make vcm-window` on commit fd99ff2. The run simulated schematic rosbiq_bias, rosbiq_opamp_wired and extracted rosbiq_biquad3, the sections that are not drawn as their own schematics, and signoff's status words below say schematic for any run that holds one. Values are as signoff printed them.

| Row | Unit | ss_cold vcm_level=0.8 | ss_cold vcm_level=0.9 |
|---|---|---|---|
| cutoff_5m | MHz | 5.18487 | 5.00316 |
| cutoff_2m5 | MHz | 2.60177 | 2.36545 |
| cutoff_5m_untrimmed | MHz | 3.93956 | 3.86445 |
| cutoff_2m5_untrimmed | MHz | 1.99105 | 1.86049 |
| ripple_5m | dB | 0.120121 | 0.231141 |
| ripple_2m5 | dB | 0.106411 | 0.96738 |
| atten_5m | dB | 40.1553 | 41.8615 |
| atten_2m5 | dB | 39.5702 | 41.8768 |
| atten_5m_stretch | dB | 40.1553 | 41.8615 |
| atten_2m5_stretch | dB | 39.5702 | 41.8768 |
| function_tt | dB | -0.667846 | -0.606198 |
| function | dB | -0.667846 | -0.606198 |

Signoff's table of the same run, worst over the places above:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff after trim, 5 MHz range | at least 4.6, at most 5.4 | 5.1849 | MHz | ss_cold vcm_level=0.8 | 5.0032 | 5.1849 | met on the schematic |
| -3 dB cutoff after trim, 2.5 MHz range | at least 2.3, at most 2.7 | 2.3655 | MHz | ss_cold vcm_level=0.9 | 2.3655 | 2.6018 | met on the schematic |
| -3 dB cutoff at the nominal trim code, 5 MHz range (reported) | no limit | 3.9396 | MHz | ss_cold vcm_level=0.8 | 3.8645 | 3.9396 | measured on the schematic (stretch) |
| -3 dB cutoff at the nominal trim code, 2.5 MHz range (reported) | no limit | 1.991 | MHz | ss_cold vcm_level=0.8 | 1.8605 | 1.991 | measured on the schematic (stretch) |
| passband ripple to 4 MHz, 5 MHz range | at most 1.5 | 0.23114 | dB | ss_cold vcm_level=0.9 | 0.12012 | 0.23114 | met on the schematic |
| passband ripple to 2 MHz, 2.5 MHz range | at most 1.5 | 0.96738 | dB | ss_cold vcm_level=0.9 | 0.10641 | 0.96738 | met on the schematic |
| attenuation at 10 MHz, 5 MHz range | at least 35 | 40.155 | dB | ss_cold vcm_level=0.8 | 40.155 | 41.861 | met on the schematic |
| attenuation at 5 MHz, 2.5 MHz range | at least 35 | 39.57 | dB | ss_cold vcm_level=0.8 | 39.57 | 41.877 | met on the schematic |
| attenuation at 10 MHz, 5 MHz range, stretch | at least 40 | 40.155 | dB | ss_cold vcm_level=0.8 | 40.155 | 41.861 | met on the schematic (stretch) |
| attenuation at 5 MHz, 2.5 MHz range, stretch | at least 40 | 39.57 | dB | ss_cold vcm_level=0.8 | 39.57 | 41.877 | missed on the schematic (stretch) |
| gain of a 1 MHz 600 mVpp tone from the DAC to the output, typical corner | at least -1, at most 1 | -0.66785 | dB | ss_cold vcm_level=0.8 | -0.66785 | -0.6062 | met on the schematic |
| gain of a 1 MHz 600 mVpp tone from the DAC to the output | at least -1, at most 1 | -0.66785 | dB | ss_cold vcm_level=0.8 | -0.66785 | -0.6062 | met on the schematic |
