# Crossings

Written by doc/record.py from the run `make crossings` on commit 62308c8. The run simulated schematic rosbiq_bias, rosbiq_decoder, rosbiq_opamp and extracted rosbiq_biquad1, rosbiq_biquad2, rosbiq_biquad3, the sections that are not drawn as their own schematics, and signoff's status words below say schematic for any run that holds one. Values are as signoff printed them.

| Row | Unit | ss_cold_rclow | ff_hot_lowvdd | ss_hot_rclow | ff_cold_rchigh | tt_low_hot | tt_high_cold | sf_cold_rclow | fs_cold_rclow |
|---|---|---|---|---|---|---|---|---|---|
| cutoff_5m | MHz | 5.17632 | 4.82944 | 4.91176 | 4.98405 | 4.88767 | 5.15931 | 5.1365 | 5.13696 |
| cutoff_2m5 | MHz | 2.62217 | 2.42851 | 2.46366 | 2.50471 | 2.44713 | 2.60608 | 2.60169 | 2.60162 |
| cutoff_5m_untrimmed | MHz | 6.43542 | 5.98191 | 6.10019 | 3.7176 | 4.54495 | 4.79868 | 6.37187 | 6.37345 |
| cutoff_2m5_untrimmed | MHz | 3.24634 | 2.99269 | 3.04248 | 1.88621 | 2.28097 | 2.42816 | 3.21567 | 3.21551 |
| ripple_5m | dB | 0.50203 | 0.421308 | 0.377674 | 0.313691 | 0.24255 | 0.438332 | 0.50693 | 0.518935 |
| ripple_2m5 | dB | 0.301548 | 0.400689 | 0.396723 | 0.253161 | 0.331321 | 0.283443 | 0.303246 | 0.31057 |
| atten_5m | dB | 38.8269 | 43.0677 | 42.176 | 41.8254 | 42.8061 | 39.3281 | 39.2857 | 39.2476 |
| atten_2m5 | dB | 38.698 | 42.9596 | 42.1136 | 41.6736 | 42.6978 | 39.1782 | 39.1392 | 39.1219 |
| atten_5m_stretch | dB | 38.8269 | 43.0677 | 42.176 | 41.8254 | 42.8061 | 39.3281 | 39.2857 | 39.2476 |
| atten_2m5_stretch | dB | 38.698 | 42.9596 | 42.1136 | 41.6736 | 42.6978 | 39.1782 | 39.1392 | 39.1219 |
| im3 | dBc | -104.682 | -97.3749 | -98.335 | -101.919 | -96.8642 | -103.215 | -104.199 | -104.878 |
| im3_tt | dBc | -104.682 | -97.3749 | -98.335 | -101.919 | -96.8642 | -103.215 | -104.199 | -104.878 |
| im3_stretch | dBc | -104.682 | -97.3749 | -98.335 | -101.919 | -96.8642 | -103.215 | -104.199 | -104.878 |
| noise | uV | 191.086 | 239.675 | 236.764 | 192.75 | 235.271 | 189.592 | 192.553 | 192.435 |
| supply_current | mA | 11.9929 | 11.4117 | 11.5981 | 11.8521 | 11.5124 | 11.9301 | 11.929 | 11.8778 |
| phase_margin_diff | deg | 67.28 | 64.28 | 62.25 | 79.81 | 69.32 | 74.78 | 68.87 | 67.76 |
| phase_margin_cm | deg | 66.88 | 73.75 | 72.76 | 77.9 | 76.24 | 73.93 | 72.25 | 64.25 |
| startup | us | 0.258845 | 0.116319 | 0.179753 | 0.20237 | 0.178256 | 0.229705 | 0.121488 | 0.150923 |
| function_tt | dB | -0.115679 | 0.0347676 | 0.0064956 | -0.605854 | -0.280783 | -0.41802 | -0.100604 | -0.0988239 |
| function | dB | -0.115679 | 0.0347676 | 0.0064956 | -0.605854 | -0.280783 | -0.41802 | -0.100604 | -0.0988239 |
| section_q |  | 2.54768 | 2.58945 | 2.59261 | 2.62918 | 2.64672 | 2.5696 | 2.54971 | 2.54721 |
| model_cutoff_5m | % | 0.0682782 | 0.0606012 | 0.0378093 | 0.0500838 | 0.0418911 | 0.0499796 | 0.0308693 | 0.0309035 |
| model_cutoff_2m5 | % | 0.0404131 | 0.0532878 | 0.025592 | 0.0330976 | 0.0361852 | 0.0541158 | 0.0550719 | 0.0556461 |
| model_bench |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| startup_late | us | 5.21535 | 5.10707 | 5.17299 | 5.18466 | 5.15945 | 5.22333 | 5.10835 | 5.27914 |
| startup_slow | us | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| startup_slow_late | us | 3.2889 | 3.8087 | 3.564 | 3.5535 | 3.7246 | 3.4297 | 3.694 | 2.8923 |

Signoff's table of the same run, worst over the places above:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff after trim, 5 MHz range | at least 4.6, at most 5.4 | 5.1763 | MHz | ss_cold_rclow | 4.8294 | 5.1763 | met on the schematic |
| -3 dB cutoff after trim, 2.5 MHz range | at least 2.3, at most 2.7 | 2.6222 | MHz | ss_cold_rclow | 2.4285 | 2.6222 | met on the schematic |
| -3 dB cutoff at the nominal trim code, 5 MHz range (reported) | no limit | 6.4354 | MHz | ss_cold_rclow | 3.7176 | 6.4354 | measured on the schematic (stretch) |
| -3 dB cutoff at the nominal trim code, 2.5 MHz range (reported) | no limit | 3.2463 | MHz | ss_cold_rclow | 1.8862 | 3.2463 | measured on the schematic (stretch) |
| passband ripple to 4 MHz, 5 MHz range | at most 1.5 | 0.51894 | dB | fs_cold_rclow | 0.24255 | 0.51894 | met on the schematic |
| passband ripple to 2 MHz, 2.5 MHz range | at most 1.5 | 0.40069 | dB | ff_hot_lowvdd | 0.25316 | 0.40069 | met on the schematic |
| attenuation at 10 MHz, 5 MHz range | at least 35 | 38.827 | dB | ss_cold_rclow | 38.827 | 43.068 | met on the schematic |
| attenuation at 5 MHz, 2.5 MHz range | at least 35 | 38.698 | dB | ss_cold_rclow | 38.698 | 42.96 | met on the schematic |
| attenuation at 10 MHz, 5 MHz range, stretch | at least 40 | 38.827 | dB | ss_cold_rclow | 38.827 | 43.068 | missed on the schematic (stretch) |
| attenuation at 5 MHz, 2.5 MHz range, stretch | at least 40 | 38.698 | dB | ss_cold_rclow | 38.698 | 42.96 | missed on the schematic (stretch) |
| IM3, two tones at 1.0 and 1.2 MHz, 600 mVpp differential, 5 MHz range | at most -50 | -96.864 | dBc | tt_low_hot | -104.88 | -96.864 | met on the schematic |
| IM3 at the typical corner | at most -50 | -96.864 | dBc | tt_low_hot | -104.88 | -96.864 | met on the schematic |
| IM3, stretch | at most -60 | -96.864 | dBc | tt_low_hot | -104.88 | -96.864 | met on the schematic (stretch) |
| integrated differential output noise, 10 kHz to 5 MHz, 5 MHz range | at most 250 | 239.68 | uV | ff_hot_lowvdd | 189.59 | 239.68 | met on the schematic |
| supply current at tt, 1.8 V, 27 C | at most 16 | 11.993 | mA | ss_cold_rclow | 11.412 | 11.993 | met on the schematic |
| least differential-loop phase margin of the six op-amps, both ranges | at least 45 | 62.25 | deg | ss_hot_rclow | 62.25 | 79.81 | met on the schematic |
| least CMFB-loop phase margin of the six op-amps, both ranges | at least 45 | 64.25 | deg | fs_cold_rclow | 64.25 | 77.9 | met on the schematic |
| worst time, over fast and slow vdd ramps and a late iref and vcm, from vdd at its final value until every op-amp output common mode is within 10 mV of vcm; a run that never gets there prints 1000 | at most 20 | 0.25884 | us | ss_cold_rclow | 0.11632 | 0.25884 | met on the schematic |
| gain of a 1 MHz 600 mVpp tone from the DAC to the output, typical corner | at least -1, at most 1 | -0.60585 | dB | ff_cold_rchigh | -0.60585 | 0.034768 | met on the schematic |
| gain of a 1 MHz 600 mVpp tone from the DAC to the output | at least -1, at most 1 | -0.60585 | dB | ff_cold_rchigh | -0.60585 | 0.034768 | met on the schematic |
| highest section Q, from the block simulations of the model bench, both ranges | at most 3 | 2.6467 |  | tt_low_hot | 2.5472 | 2.6467 | met on the schematic |
| model -3 dB cutoff against the transistor filter, 5 MHz range | at most 3 | 0.068278 | % | ss_cold_rclow | 0.030869 | 0.068278 | met on the schematic |
| model -3 dB cutoff against the transistor filter, 2.5 MHz range | at most 3 | 0.055646 | % | fs_cold_rclow | 0.025592 | 0.055646 | met on the schematic |
| failed checks of the self-checking Icarus Verilog bench around the model | at most 0 | 0 |  | ss_cold_rclow | 0 | 0 | met on the schematic |
| time from vdd at its final value (1 us ramp, iref and vcm 5 us late) until every op-amp output common mode is within 10 mV of vcm; a run that never gets there prints 1000 | at most 20 | 5.2791 | us | fs_cold_rclow | 5.1071 | 5.2791 | met on the schematic |
| the same from a 100 us vdd ramp with iref and vcm on time | at most 20 | 0 | us | ss_cold_rclow | 0 | 0 | met on the schematic |
| the same from a 100 us vdd ramp with iref and vcm 5 us late | at most 20 | 3.8087 | us | ff_hot_lowvdd | 2.8923 | 3.8087 | met on the schematic |
