# Trim off centre at the slow corner

## Cause

The first resistor table sat at the passive values, with levels from 0.796 to 1.307 of nominal. The op-amps pull the cascade's cutoff about 3% low, so the slow corner (ss, res and cap high) ran out of trim: code 0 still left the 5 MHz range 3.1% low at 27 °C, and ss_hot read 4.688 MHz (−6.2%). The typical corner fell between code 3 (+2.4%) and code 4 (−6.0%).

## Fix

The levels were chosen again by a search over the main leg and the three branch weights. It takes each process's cutoff factor at 27 °C and 1.8 V, and at the four outer corners, from the code 4 figures of the first cut. For each set of weights it picks each process's code by the worse range at 27 °C and keeps the set whose worst error over the five corners and both ranges is least. The steps then come out as even in ratio as the complementary branch sums allow.

| | Main leg | Bit 2 | Bit 1 | Bit 0 | Levels |
|---|---|---|---|---|---|
| First cut | 0.765 | 0.288 | 0.137 | 0.066 | 0.796 to 1.307 |
| Now | 0.7813 | 0.3047 | 0.1484 | 0.0703 | 0.766 to 1.280 |

Weights are conductances over the passive value. Code 4 now lands exactly on the passive value, and the whole table sits 2 to 4% lower than before, which is the op-amps' shift. The steps between codes are 5.7% to 9.2%.

The ac bench at the five corners (`signoff sim signoff/rosbiq.toml ac --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, schematic, with the new levels and the resistors in segments) gave:

| Corner | Code | Error at 27 °C, 5 / 2.5 MHz | Cutoff at the corner, 5 MHz | Cutoff at the corner, 2.5 MHz |
|---|---|---|---|---|
| tt | 4 | −2.8 / −1.9% | 4.861 MHz (−2.8%) | 2.454 MHz (−1.8%) |
| ss_cold | 0 | +0.6 / +1.3% | 5.113 MHz (+2.3%) | 2.533 MHz (+1.3%) |
| ss_hot | 0 | +0.6 / +1.3% | 4.866 MHz (−2.7%) | 2.436 MHz (−2.6%) |
| ff_cold | 7 | −0.6 / +0.5% | 5.098 MHz (+2.0%) | 2.585 MHz (+3.4%) |
| ff_hot | 7 | −0.6 / +0.5% | 4.819 MHz (−3.6%) | 2.437 MHz (−2.5%) |

Every corner is within ±3.7% in both ranges, against the ±5% target, and the hot corners have 4.4% or more of the 8% left. The same run before the change had ss_hot at −6.2%.

## With S3 extracted

The extracted S3 and the wire loads of S1 and S2 (now taken from S3's extraction, about 0.85 pF on each virtual ground) pulled every cutoff about 1% lower: the ac bench at the five corners on that netlist gave -3.6% at tt and -4.6% at ff_hot in the 5 MHz range. The whole resistor table was therefore scaled to 0.99 of the passive values (`SCALE` in spice/sections.py). The CI run named in the README then gave:

| Corner | Code | Cutoff, 5 MHz range | Cutoff, 2.5 MHz range |
|---|---|---|---|
| tt | 4 | 4.871 MHz (−2.6%) | 2.467 MHz (−1.3%) |
| ss_cold | 0 | 5.149 MHz (+3.0%) | 2.559 MHz (+2.4%) |
| ss_hot | 0 | 4.896 MHz (−2.1%) | 2.455 MHz (−1.8%) |
| ff_cold | 7 | 5.096 MHz (+1.9%) | 2.595 MHz (+3.8%) |
| ff_hot | 7 | 4.820 MHz (−3.6%) | 2.448 MHz (−2.1%) |

The slow and fast corners now use the end codes, so a die beyond the corners' RC spread has no trim left. Dies between the corners are the subject of design review finding 15, which the model's trim table will sweep.

## With seven branches

The trim is now a main leg and seven branches in even steps (the note on even trim steps). The same reasoning places its ends: code 0 and code 7 sit where the ss and ff corners need them, with the op-amps' shift counted, and the steps between them are equal in ratio.
