# Mismatch at tt

A die is trimmed once at test, so every mismatch sample of the ac bench searches its own trim code at 27 C and 1.8 V before its cutoff and ripple are read (design review finding 10). This record holds 30 samples at tt with signoff's fixed seeds, against the 8 that CI runs, and the same bench without mismatch for comparison.

Written by records/mismatch.py from the run `make mismatch` (`signoff sim signoff/rosbiq.toml ac --corner tt --samples 30`) on commit 5250fc0 with uncommitted changes to Makefile, doc/design_review.rst, doc/plots/response.py, doc/plots/response_tt.png. The run simulated schematic rosbiq_bias, rosbiq_opamp_wired and extracted rosbiq_biquad3. Sigma is the sample standard deviation.

30 of 30 samples gave figures.

| Figure | Limit | Least | Greatest | Mean | Sigma | Without mismatch |
|---|---|---|---|---|---|---|
| Cutoff after trim, 5 MHz range (MHz) | 4.6 to 5.4 | 4.8477 | 4.9074 | 4.8719 | 0.01390 | 4.8714 |
| Cutoff after trim, 2.5 MHz range (MHz) | 2.3 to 2.7 | 2.4546 | 2.4825 | 2.4673 | 0.00627 | 2.4672 |
| Ripple to 4 MHz, 5 MHz range (dB) | at most 1.5 | 0.071 | 0.284 | 0.158 | 0.0588 | 0.146 |
| Ripple to 2 MHz, 2.5 MHz range (dB) | at most 1.5 | 0.045 | 0.347 | 0.177 | 0.0783 | 0.189 |

Every sample chose trim code 4, and the run without mismatch chose code 4.

## Failures

None.

## Samples

| Sample | Code | Error at 27 C, 5 MHz (%) | Error at 27 C, 2.5 MHz (%) | Cutoff, 5 MHz (MHz) | Cutoff, 2.5 MHz (MHz) | Ripple, 5 MHz (dB) | Ripple, 2.5 MHz (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 4 | -2.24 | -1.07 | 4.8897 | 2.4739 | 0.144 | 0.177 |
| 2 | 4 | -2.57 | -1.31 | 4.8714 | 2.4682 | 0.071 | 0.065 |
| 3 | 4 | -2.12 | -0.86 | 4.8960 | 2.4787 | 0.112 | 0.084 |
| 4 | 4 | -2.43 | -1.20 | 4.8792 | 2.4707 | 0.103 | 0.120 |
| 5 | 4 | -2.47 | -1.22 | 4.8768 | 2.4703 | 0.159 | 0.121 |
| 6 | 4 | -2.71 | -1.51 | 4.8637 | 2.4637 | 0.176 | 0.218 |
| 7 | 4 | -2.69 | -1.45 | 4.8648 | 2.4649 | 0.103 | 0.130 |
| 8 | 4 | -2.61 | -1.39 | 4.8694 | 2.4664 | 0.162 | 0.201 |
| 9 | 4 | -2.32 | -1.12 | 4.8853 | 2.4726 | 0.152 | 0.135 |
| 10 | 4 | -1.91 | -0.70 | 4.9074 | 2.4825 | 0.094 | 0.082 |
| 11 | 4 | -2.67 | -1.50 | 4.8663 | 2.4638 | 0.142 | 0.191 |
| 12 | 4 | -3.01 | -1.87 | 4.8477 | 2.4546 | 0.284 | 0.338 |
| 13 | 4 | -2.40 | -1.19 | 4.8808 | 2.4709 | 0.082 | 0.045 |
| 14 | 4 | -2.93 | -1.70 | 4.8519 | 2.4592 | 0.163 | 0.186 |
| 15 | 4 | -2.97 | -1.72 | 4.8499 | 2.4585 | 0.241 | 0.252 |
| 16 | 4 | -2.32 | -1.11 | 4.8852 | 2.4730 | 0.075 | 0.087 |
| 17 | 4 | -2.64 | -1.42 | 4.8676 | 2.4656 | 0.156 | 0.164 |
| 18 | 4 | -2.40 | -1.14 | 4.8807 | 2.4721 | 0.151 | 0.185 |
| 19 | 4 | -2.54 | -1.29 | 4.8734 | 2.4688 | 0.180 | 0.204 |
| 20 | 4 | -2.95 | -1.74 | 4.8511 | 2.4582 | 0.165 | 0.196 |
| 21 | 4 | -2.64 | -1.42 | 4.8679 | 2.4656 | 0.159 | 0.205 |
| 22 | 4 | -2.38 | -1.14 | 4.8820 | 2.4722 | 0.200 | 0.240 |
| 23 | 4 | -2.63 | -1.41 | 4.8682 | 2.4660 | 0.212 | 0.247 |
| 24 | 4 | -2.63 | -1.41 | 4.8680 | 2.4659 | 0.110 | 0.131 |
| 25 | 4 | -2.54 | -1.31 | 4.8734 | 2.4684 | 0.179 | 0.219 |
| 26 | 4 | -2.75 | -1.52 | 4.8617 | 2.4634 | 0.178 | 0.207 |
| 27 | 4 | -2.38 | -1.15 | 4.8816 | 2.4718 | 0.078 | 0.051 |
| 28 | 4 | -2.65 | -1.41 | 4.8674 | 2.4659 | 0.279 | 0.308 |
| 29 | 4 | -2.93 | -1.81 | 4.8522 | 2.4562 | 0.280 | 0.347 |
| 30 | 4 | -2.48 | -1.30 | 4.8764 | 2.4685 | 0.154 | 0.189 |
