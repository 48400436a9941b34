# Trim code searched at each corner's own temperature

## Cause

The verification plan had each bench search the trim code at its corner's own supply and temperature. A die is trimmed once, at test, and keeps that code at every temperature, so the hot and cold rows could pass with two codes that one die can't hold together, and the resistors' drift between 27 C and the corner never counted against the 8% limit.

The ac bench at ff_hot shows it (`signoff sim signoff/rosbiq.toml ac --corner ff_hot` on the first transistor cut, once as committed and once on a scratch copy whose search stays at the corner). With the search at ff_hot's own 1.98 V and 85 C the bench picks code 6 and reads 5.120 MHz (+2.4%) and 2.587 MHz (+3.5%). With the search at 27 C and 1.8 V the die keeps code 7 and reads 4.703 MHz (-5.9%) and 2.379 MHz (-4.8%) at ff_hot. At ss_hot both searches end at code 0, which leaves 4.688 MHz (-6.2%) because the trim has run out there.

## Fix

The shared trim search (benches/trim_search.ctl) searches the eight codes at 27 C and 1.8 V with the corner's own process and passives, then returns to the corner's supply and temperature and holds that code in every measurement. It prints the code and both ranges' errors at both conditions. The drift from 27 C to 85 C costs about 3% of cutoff at the hot corners, so they are the thinnest cutoff rows (ss_hot at -6.2% and ff_hot at -5.9% of the 8% allowed).
