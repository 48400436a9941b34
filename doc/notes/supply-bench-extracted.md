# Supply bench stopped on the extracted S3

## Cause

The first `make crossings` with S3 extracted stopped the supply bench at all six crossings with `Error: RHS "1e3*v(xdut.xs3.xoa1.tail)" invalid`. The bench read every op-amp's tail voltage through the hierarchical name of the schematic. The extracted S3 is one flat subcircuit, where the op-amps' inner nets are named xoa1_tail and so on, and signoff does not rename a probe that the deck builds from variables. An earlier version read the tails through device names (@m...[vds]), which the extraction renumbers.

## Fix

The bench reads S3's tails as v(xdut.xs3.xoa1_tail) and the other sections' as before, and says in a comment that it needs S3's layout. `signoff sim signoff/rosbiq.toml supply --corner tt --samples 0` then printed every tail (175 mV at tt for every op-amp, S3's within 1 mV of the others), and the supply bench ran at every corner and crossing after it.
