# Model fit: the complex fit put the model's cutoff 1.5% low

## Cause

The model bench first fitted each section with the section bench's complex least-squares fit, 1/H = a0 + a1 s + a2 s^2 up to 1.3 f0. On the transistor sections this put the model's -3 dB cutoff about 1.5% under the transistor filter's at tt. Each section's response carries the op-amps' excess phase on top of its second-order shape. A complex fit spends its freedom on that phase, and it moves f0 and Q away from the magnitude curve, while the cutoff depends on the magnitude alone.

## Fix

The complex fit still gives each section's sign and a first f0. f0, Q and DC gain then come from a least-squares fit of 1/|H|^2 = c0 + c1 w^2 + c2 w^4 up to 1.3 f0, weighted by |H|^2, so that every point counts by its relative error of |H|. A test checks that a pure delay, which leaves the magnitude alone, does not move this fit.

## Figures

Model bench (`signoff sim signoff/rosbiq.toml model --corner C --samples 0`), S3 extracted, on the working tree that became commit ba7bd9d. The first row is an earlier version of the same bench with the complex fit, run once at tt:

| Corner | Code | q_max | Cutoff error, 5 MHz range (%) | Cutoff error, 2.5 MHz range (%) | Largest fit error in band (dB) |
|---|---|---|---|---|---|
| tt, complex fit | 4 | | about 1.5 | | |
| tt | 4 | 2.634 | 0.074 | 0.040 | 0.037 |
| ss_cold | 0 | 2.674 | 0.029 | 0.044 | |
| ss_hot | 0 | 2.755 | 0.031 | 0.019 | |
| ff_cold | 7 | 2.569 | 0.069 | 0.051 | |
| ff_hot | 7 | 2.598 | 0.059 | 0.039 | |

The bench fails a fit whose magnitude misses its own band by more than 0.25 dB.

## Third-order term

a3 comes from one two-tone run (1.0 and 1.2 MHz, 0.15 V a tone, 2 ns step, the last 5 us of 10 us) a range at the searched code, read at the three section outputs. A section's a3 is its own IM3 phasor, after the previous section's products are carried through its fitted response, over (3/4) X1^2 conj(X2) of its tone phasors, with both products in one least-squares real a3. Being real, a3 drops the out-of-phase part of each section's products, so at tt the model reads about -105 dBc where the transistors read -103.2 dBc. S3's a3 is about 1e-5 /V^2 and changes sign between the ranges, which is close to what the transient resolves.
