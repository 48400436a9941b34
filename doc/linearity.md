# Linearity

The linearity figure is the two-tone IM3 of the 5 MHz range: equal tones at 1.0 and 1.2 MHz from the DAC, the worse of the products at 0.8 and 1.4 MHz against the smaller tone at the output. The IM3 row holds it to at most -50 dBc at 600 mVpp differential in all (150 mV peak a tone), which the transistor im3 bench reads at every corner's searched code.

The model carries each section's third-order coefficient, fitted by the model bench at the searched code, so it gives the same figure over a range of amplitudes in seconds. model/records_tb.sv drives the model with the two tones at twelve total amplitudes from 100 to 1200 mVpp differential, lets them settle for 5 us and reads one 5 us window, in which both tones and both products fall on whole periods.

Written by records/linearity.py from the run `make linearity` (`signoff sim signoff/rosbiq.toml im3 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`) on commit 199f577 with uncommitted changes to doc/design_review.rst, tests/test_records.py, which simulated schematic rosbiq_bias, rosbiq_opamp_wired and extracted rosbiq_biquad3. The parameter files came from `signoff sim records/rosbiq_records.toml model` on commit 5250fc0 with uncommitted changes to Makefile, doc/design_review.rst, doc/plots/response.py, doc/plots/response_tt.png.

## Model IM3 against amplitude

IM3 in dBc by total amplitude in mVpp differential.

| Amplitude (mVpp) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 100 | -136.2 | -138.8 | -132.0 | -139.5 | -135.6 |
| 200 | -124.2 | -126.8 | -120.0 | -127.5 | -123.6 |
| 300 | -117.1 | -119.8 | -112.9 | -120.4 | -116.6 |
| 400 | -112.1 | -114.8 | -107.9 | -115.4 | -111.6 |
| 500 | -108.3 | -110.9 | -104.0 | -111.5 | -107.7 |
| 600 | -105.1 | -107.7 | -100.9 | -108.4 | -104.5 |
| 700 | -102.4 | -105.0 | -98.2 | -105.7 | -101.8 |
| 800 | -100.1 | -102.7 | -95.9 | -103.4 | -99.5 |
| 900 | -98.1 | -100.7 | -93.8 | -101.3 | -97.5 |
| 1000 | -96.2 | -98.8 | -92.0 | -99.5 | -95.6 |
| 1100 | -94.6 | -97.2 | -90.3 | -97.8 | -94.0 |
| 1200 | -93.1 | -95.7 | -88.8 | -96.3 | -92.5 |

## Model against transistors

|  | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Trim code | 4 | 0 | 0 | 7 | 7 |
| Model at 600 mVpp (dBc) | -105.1 | -107.7 | -100.9 | -108.4 | -104.5 |
| im3 bench at 600 mVpp (dBc) | -103.2 | -99.8 | -99.1 | -106.7 | -103.0 |
| Model slope (dB a decade) | 40.0 | 40.0 | 40.0 | 40.0 | 40.0 |

At 600 mVpp the model reads -7.9 to -1.5 dB against the im3 bench, the most at ss_cold. The model's worst IM3 over the sweep is -88.8 dBc, at 1200 mVpp at ss_hot.

## Failures

None.

![IM3 against amplitude](plots/linearity.png)
