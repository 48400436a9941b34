# Even trim steps: seven branches and a thermometer decoder

## Design

Every trimmed resistor (R1, RQ, R2 and R3 of each section, p and n) is a main leg in parallel with seven branches, and each branch has its own transmission gate at the virtual-ground end. Code c switches branches 0 to c − 1 off, so each code step removes one more branch. With a main conductance G7 and a top conductance G0, branch k is G7·s^(6−k)·(s − 1) with s = (G0/G7)^(1/7), and the eight levels are then exactly even in ratio. The value table (`spice/sections.py`) gives G7 = 0.7896 and G0 = 1.2664 of the passive conductance:

| Code | Resistance / passive value | Branches on |
|---|---|---|
| 0 | 0.790 | 0 to 6 |
| 1 | 0.845 | 1 to 6 |
| 2 | 0.904 | 2 to 6 |
| 3 | 0.967 | 3 to 6 |
| 4 | 1.035 | 4 to 6 |
| 5 | 1.107 | 5, 6 |
| 6 | 1.184 | 6 |
| 7 | 1.266 | none |

The step is 6.98% of resistance. The branches are 0.0826 (branch 0) down to 0.0551 (branch 6) of the passive conductance, 12 to 18 times R. A DC run of S3's R2p network (schematic, tt, 27 °C, every code set through the decoder) gave levels of 0.779 to 1.239 of the passive value in steps of 6.83% to 6.88%. The main legs come out about 2% below the table there, because the generic res_high_po model at 1.41 µm reads 224.9 Ω/µm against the table's 230.31, while the branches, written with the kit's fixed-width model, land on their values.

A static decoder in each section (`spice/rosbiq_decoder.spice`, 25 nfets and 25 pfets, all minimum size) turns trim2..trim0 into en0..en6, where en k is high while the code is k or less. The gates are a NOR3, a NOR2, an AOI21, an inverter, an OAI21, a NAND2 and a NAND3, and an inverter after each one gives en k_b for the pfets. The same cell holds the range inverter. A DC run of the decoder alone at tt gave the thermometer code at all eight codes. The trim pins stay three bits, and a higher code still means a lower cutoff.

Each branch switch is one unit of a 20/0.15 µm nfet in the vcm tub and a 5/0.15 µm pfet: 117 Ω at tt, 1.8 V, 27 °C and 1171 Ω at ss, 1.62 V, −40 °C, with both ends at 0.85 V. The largest branch, branch 0 of S1's RQ (23 kΩ), gives its switch 5.1% at ss, 1.62 V, −40 °C, as the earlier 4-unit switch of the largest branch did, and the netlist prints the share beside every switch. The range switches stay at 240 µm of nfet (12 units).

The range capacitors are 1.018 C. Each of their four MIM units is drawn 39.26 µm wide and 38.57 µm high, against 38.57 µm square for the integrating capacitors, so the array keeps its rows and only the range capacitors' columns are wider. Before this, the 2.5 MHz range sat 0.6% (code 0) to 1.8% (code 7) above half of the 5 MHz range at tt. With the larger range capacitors the offset runs from −0.3% to +0.9%.

## Layout

The drawn S3 has the decoder at the foot of the switch banks (33 by 6.5 µm, one row of gates with shared poly, inputs on met1 lines between the nfet and pfet rows). It is also written alone to build/gds/rosbiq_decoder.gds, which the section's configuration checks for DRC and LVS as its own cell. Each side now has 28 branch switch units and 24 range units (52 a row, 60 before).

Branch strips are res_high_po 0.69 µm wide, against 1.41 µm for the main legs. At 0.69 µm a branch is about half as long, and a branch carries at most 7% of the resistor's conductance (all seven 38%, at code 0), so the larger CD spread and mismatch of a narrow strip move a level by a few tenths of a percent at most. With 1.41 µm strips the 112 branches of S3 would take 254 strips and about 500 µm of array. Segments may now be 75 µm long (60 before), since the banks grew taller for the switches and the routing tracks anyway. The array holds 128 strips and the banks block is 404 by 84 µm. S3 is 1120.5 by 290.1 µm (0.325 mm², 1096 µm wide before).

`signoff run signoff/rosbiq_biquad3.toml -j 2` on commit 73fe530 gave SIGNOFF PASS: zero DRC errors in both decks, an LVS match for S3, the op-amp and the decoder, the planted layout fault caught, and S3's largest fitted Q 2.787 over both ranges and five corners. The extraction gives S3 14.2 pF of wiring (12.2 pF before).

`banks.draw` takes the section number. S1's and S2's banks drawn from the value table (364 by 84 µm and 374 by 84 µm) passed DRC in both decks through a scratch configuration that listed them alone, and their LVS was not run, because the banks have no schematic of their own.

The first DRC of the decoder found 12 mcon spacings of 0.185 µm and 8 met1 pieces under the minimum area. Each cut of a row was rounded to the grid on its own, so neighbouring cuts could land 5 nm closer than their pitch, and a net with a single column got a join of its own. Rows of cuts now start on the grid, and a net is joined only where it has two places to join.

## Attempts

1. Levels with the old ends, 0.766 to 1.280 (G7 = 0.7813, G0 = 1.3047, steps of 7.60%). The ac bench with S3 as its schematic (`signoff sim signoff/rosbiq.toml ac --corner ss_cold,ss_hot,ff_cold,ff_hot --samples 0 --schematic -j 2`) put ss at code 0 +3.05% (5 MHz) and +2.96% (2.5 MHz) at 27 °C, and ss_cold at +5.01%, outside the ±4.5% aimed at. At one resistance level the cutoff now reads about 1.5% higher than the earlier table predicted, and we have not isolated why. So the low-cutoff end had to move up.
2. Levels 0.780 to 1.277 (G7 = 0.7833, G0 = 1.2816, steps of 7.29%), S3 extracted. The ac bench at the five corners on commit 4f51acd (`signoff sim signoff/rosbiq.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`) gave every corner within 3.5%. `make trim-table JOBS=2` on commit bbb7554 then found a worst die at −7.33% (2.5 MHz range, 85 °C, 1.62 V, RC product 1.2336, code 1) and two more beyond 7% (+7.12% and +7.02%). The cutoff steps of that run were 7.5% to 8.1% in the 5 MHz range and 7.5% to 7.8% in the 2.5 MHz range, larger than the resistance steps, so half a step was up to 3.9%.
3. Levels 0.790 to 1.266 (G7 = 0.7896, G0 = 1.2664, steps of 6.98%), which narrows the span by 2% and uses the margin that attempt 2 left at ss and ff. The figures are below.

## Results

The ac bench at the five corners with S3 extracted (`signoff sim signoff/rosbiq.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/trim/ac2` on commit ba0c0b3):

| Corner | Code | Error at 27 °C, 5 / 2.5 MHz | Cutoff at the corner, 5 MHz | Cutoff at the corner, 2.5 MHz |
|---|---|---|---|---|
| tt | 3 | +1.56 / +1.93% | 5.079 MHz (+1.58%) | 2.549 MHz (+1.94%) |
| ss_cold | 0 | −0.03 / −0.13% | 5.098 MHz (+1.96%) | 2.511 MHz (+0.45%) |
| ss_hot | 0 | −0.03 / −0.13% | 4.839 MHz (−3.21%) | 2.404 MHz (−3.85%) |
| ff_cold | 7 | +0.36 / +1.05% | 5.149 MHz (+2.97%) | 2.598 MHz (+3.92%) |
| ff_hot | 7 | +0.36 / +1.05% | 4.869 MHz (−2.62%) | 2.451 MHz (−1.94%) |

Every corner is within 3.92% of nominal in both ranges, and the ripple and attenuation rows are met (ripple at most 0.31 dB, attenuation at least 39.4 dB). The 40 dB stretch is missed at ff_cold in both ranges (39.55 and 39.44 dB), where the trimmed cutoff sits 3 to 4% high.

`make trim-table JOBS=2` on commit 0a360f7 ran the model bench at its nine corners on the netlists of commit ba0c0b3 (the same circuit), and every row of the model bench was met: the largest section Q 2.758 (ss_hot), the model's cutoff within 0.071% of the transistors' in the 5 MHz range and 0.054% in the 2.5 MHz range, and no failed check in the Icarus testbench. Its RC sweep keeps every die within 8%. The worst die reads -7.17% (2.321 MHz, 2.5 MHz range, 85 °C, 1.62 V, RC product 1.2203, code 1), the only one beyond the 7% aimed at. The note on dies between the corners compares the sweeps and says what is left.

The other benches ran once at tt with S3 extracted (`signoff sim signoff/rosbiq.toml function im3 noise supply stability startup --corner tt --samples 0 -j 2` on commit 73fe530), and every row was met: IM3 −102.7 dBc, noise 216.0 µVrms, supply current 11.69 mA, phase margins 65.8° differential and 54.4° common mode, start-up 5.06 µs and the 1 MHz tone's gain −0.33 dB.
