# Noise margin

The noise row had 2.2% of margin at ff_hot in the first cut (244.4 uVrms against 250). The plan was to give the input pair more gate area, with the stability rows run again, wherever the extracted S3 or a crossing took the noise over 250 uVrms. Neither did, so the input pair was not changed.

| Run | Worst noise | Where |
|---|---|---|
| first cut, schematic, CI run of the first transistor cut | 244.4 uVrms | ff_hot |
| re-centred trim and merged switches, schematic (`signoff sim signoff/rosbiq.toml noise --corner ff_hot`) | 242.5 uVrms | ff_hot |
| repaired op-amp, schematic, same command | 241.8 uVrms | ff_hot |
| S3 extracted, the CI run named in the README | 242.1 uVrms | ff_hot |
| S3 extracted, `make crossings` (doc/crossings.md) | 243.0 uVrms | ff at 1.62 V and 85 C |

The margin stays near 3%. Most of the noise above 100 kHz is resistor noise and the input pairs' flicker noise, whose corner sits near 2.4 MHz, so more gate area on the input pair is still the first step if a later change takes the row over.
