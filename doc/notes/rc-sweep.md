# Dies between the corners after one trim

## What the record shows

`make trim-table` moves the RC product of the passives continuously from its low to its high end with the transistors at tt, trims each die once at 27 C and 1.8 V on the model, and reads the die's cutoff at -40 C and 85 C at both supply ends (doc/trim-table.md).

With the restructured op-amp and all three sections drawn, the run `make trim-table JOBS=2` on commit 62308c8 keeps every die inside the cutoff rows' 8%, and the worst trimmed cutoff is 2.679 MHz (+7.14%) in the 2.5 MHz range at -40 C and 1.98 V, on the die with RC product 0.8449 at code 5 (doc/trim-table.md). The figures below are from the run before.

With the seven-branch trim (the note on even trim steps), the run `make trim-table JOBS=2` on commit 0a360f7 keeps every die inside the cutoff rows' 8%. The worst trimmed cutoff is 2.321 MHz (-7.17%) in the 2.5 MHz range at 85 C and 1.62 V, on the die with RC product 1.2203 at code 1. It is the only die beyond 7%, and the next worst are +6.95% and +6.87% (2.5 MHz range, -40 C, 1.98 V).

| Trim | Largest cutoff step at tt | Worst die | Dies beyond 8% |
|---|---|---|---|
| Main leg and three branches (commit 199f577) | 8.8% | +8.24% | 3 |
| Seven branches, levels 0.780 to 1.277 (commit bbb7554) | 8.1% | -7.33% | 0 |
| Seven branches, levels 0.790 to 1.266 (commit 0a360f7) | 7.8% | -7.17% | 0 |

## Cause of the earlier miss

With three parallel branches the levels came in complementary pairs, so the steps in cutoff grew toward the high codes (8.8% between codes 6 and 7 at the low RC end). The two ranges also differed by up to 1.8% at one code, and the one code serves both. A die where the choice of code changes keeps half a step after trim, and the drift from 27 C (about -3.0% to 85 C and +2.9% to -40 C at 1.98 V) comes on top. The worst die of that run read +3.56% and +5.25% at 27 C on code 6 and +8.24% in the 2.5 MHz range at -40 C and 1.98 V.

## What is left

The resistance levels are now even in ratio, but the cutoff steps still run from 7.2% to 7.8% at tt, because the op-amps' shift of the cutoff changes with the code. The largest step is between codes 0 and 1, where the worst die sits. The 2.5 MHz range also drifts more than the 5 MHz range (-3.4% against -3.0% from 27 C to 85 C at 1.62 V), and the offset between the ranges still moves with the code, from -0.3% at code 0 to +0.9% at code 7. Half a step (up to 3.75% at 27 C) and the drift of the 2.5 MHz range give the -7.17%.
