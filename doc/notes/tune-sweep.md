# The tuning loop in the RC sweep

`make tune-sweep` gives each die of the model's RC sweep the code that the loop picks at the die's own supply and temperature, and reads the model's cutoff there (doc/tune-sweep.md). We aimed at ±5% for the worst die. The run on the model files of commit 62308c8 gives -5.68% (4.716 MHz, 5 MHz range, tuned and held at -40 C and 1.98 V, RC product 0.8210, code 7) and +5.61% at 85 C, 1.98 V, code 0. The pin trim's worst die on the same files reads +7.14%.

## Why the loop misses 5%

The loop measures the replica's passive RC, whose levels step by exactly 6.98%. The whole filter's cutoff does not. At tt the product of the cutoff and 1.0698^code falls from 1.2607 at code 0 to 1.2118 at code 7 in the 5 MHz range (1.2576 to 1.2274 in the 2.5 MHz range), so the filter steps by 8.1% between codes 0 and 1 and by 7.1% between codes 6 and 7. Calibrated at code 3, the loop's boundaries sit about 2% off at either end of the code range, which comes on top of half a step (3.4%).

Runs with the sections as schematics at tt (ad hoc decks, not committed) place most of it in S1. The product of the whole filter's cutoff and the level falls by 2.9% from code 0 to 7, S1's own -3 dB point by 2.0%, and S3's f0 rises by 0.4%. S1's input resistor holds the DAC's fixed 1 kohm beside its trimmed part, which is the one resistor of the filter that does not scale with the code.

## Attempts

| # | Change | Worst die |
|---|---|---|
| 1 | An untrimmed part F of the replica's input resistor, so that its levels step less at high codes (model sweep of the same files, evaluated from the code tables) | F = 0.04: -6.49%, F = 0.08: -7.29%, worse, because the filter's steps are larger than the passive ones at low codes, not smaller |

A remedy has to make the replica's steps follow the filter's, which a fixed series part can't, or make the filter's own steps even, which would move S1's trim.
