# Dies between the corners leave the 8% after one trim

## What the record shows

`make trim-table` moves the RC product of the passives continuously from its low to its high end with the transistors at tt, trims each die once at 27 C and 1.8 V on the model, and reads the die's cutoff at -40 C and 85 C at both supply ends (doc/trim-table.md). Four cutoffs of three dies fall outside the cutoff rows' limits:

| RC product | Code | Range | Condition | Cutoff | Error |
|---|---|---|---|---|---|
| 0.7967 | 7 | 5 MHz | 85 C, 1.62 V | 4.597 MHz | -8.07% |
| 0.7967 | 7 | 5 MHz | 85 C, 1.98 V | 4.596 MHz | -8.08% |
| 0.7969 | 6 | 2.5 MHz | -40 C, 1.98 V | 2.706 MHz | +8.24% |
| 0.8699 | 5 | 2.5 MHz | -40 C, 1.98 V | 2.703 MHz | +8.12% |

These are the failing case of design review finding 15, now with figures. None of the five sign-off corners lands on such a die, which is why CI passes.

## Cause

Three parts add up on a die that sits where the choice of code changes:

- Half a trim step. The branches are in parallel, so the steps in conductance are nearly equal and the steps in cutoff grow toward the low-conductance codes: 8.8% between codes 6 and 7 at the low RC end, 6.4% between codes 2 and 3.
- The two ranges differ. At one code the 2.5 MHz range sits 0.2 to 1.8% above half of the 5 MHz range (1.8% at the low RC end), and the one code serves both, so the trim can centre only the pair.
- The drift after trim. From 27 C to 85 C the cutoff falls by about 3.0%, and from 27 C to -40 C at 1.98 V the 2.5 MHz range rises by about 2.9%.

At an RC product of 0.7967 the die reads -5.25% and -3.53% at 27 C on code 7, and the drift to 85 C takes the 5 MHz range to -8.07%. One step up in RC product it takes code 6 and reads +3.56% and +5.25%, and -40 C at 1.98 V takes the 2.5 MHz range to +8.24%.

## What would fix it

Two changes look able to bring the worst die inside the 8%, and neither has been tried:

- Even the steps at the high-code end, where the 8.8% step sits. With three parallel branches the levels come in complementary pairs (design review finding 5), so this needs branch weights that trade the even steps near code 0 for smaller ones near code 7, or a series branch for the last bit.
- Move the 2.5 MHz range down by about 0.9% (range capacitors about 1.8% larger), so that the two ranges coincide and the trim centres each of them. This takes up to 0.85% off the worst die.

The cutoff rows of the specification hold at every sign-off corner and crossing. The miss stands in the pending list as rc_sweep_cutoff, with the worst figure of +8.24%.
