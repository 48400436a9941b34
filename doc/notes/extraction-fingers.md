# Folded fingers in the extracted sections

Magic extracts every finger of a drawn device as a MOSFET of its own. A drawn section holds 698 of them against 182 in its schematic (XMtail alone is 24 fingers), and with all three sections extracted every bench spent most of its time loading and solving those instances. With the restructured CM loop and all three sections extracted, one run at tt took 131 s of CPU for the ac bench, 343 s for im3, 611 s for the model bench and 539 s for stability, measured while twelve other runs shared the machine.

Fingers that share their four nets, their model and their geometry behave as one device of m fingers, so spice/merge_fingers.py folds each such group of signoff's extraction into one instance with m (the multiplier ngspice applies to every element of the kit's subcircuit) and mult (the kit's own parameter, which scales its mismatch as that of m separate fingers). Drain and source are put in a fixed order first, since the extraction's choice is arbitrary for a symmetric finger, and an end finger with other diffusion stays a group of its own. Every capacitor and resistor is kept as extracted. A section then holds 282 MOSFET instances.

`make layout` runs `signoff extract` on each section's configuration and folds the result into build/merged/, and signoff/rosbiq.toml names those netlists as the sections' extraction. signoff runs its own Magic extraction and netgen beside them in every bench, and the folded netlists match the schematics uniquely. The section configurations keep signoff's unfolded extraction for their own bench.

| Run at tt, every section extracted | Unfolded | Folded |
|---|---|---|
| `signoff sim signoff/rosbiq.toml ac --corner tt --samples 0`, CPU | 131 s | 72 s |
| cutoff after trim (MHz) | 5.03639 and 2.53447 | 5.03639 and 2.53447 |
| ripple (dB) | 0.325274 and 0.27128 | 0.325274 and 0.27128 |
| attenuation (dB) | 40.9559 and 40.8059 | 40.9559 and 40.8059 |
| every op-amp's output CM (V) | 0.85216 to 0.85217 | 0.85216 to 0.85217 |

Both runs shared the machine with other simulations, so the CPU times only compare. Every figure agrees to all the digits that the bench prints. A mismatch sample draws one offset for the folded group instead of one a finger, so a sample of the folded netlist is a different draw with the same statistics.

The folded instances carry m= and mult= on the kit's devices inside our own extracted subcircuits, which the project's rule for netlists does not allow, so this stands open in signoff/pending until the layout draws fewer, wider fingers or the folding uses the kit's nf.

The first clean-clone CI run with the folded netlists failed in the planted layout fault of S3 (one MIM unit without via3). Its build ran `make -B layout`, which now also extracts and folds every section, and the extraction of the broken layout stopped on its mismatch, so signoff counted a failed build and no catch. The fault's build is now `make -B gds`, which redraws the GDS alone and leaves the mismatch to signoff's LVS.
