# Cascode bias of rosbiq_bias

## Cause

The first cut biased the cascodes from a diode at a fifth of the mirror's W/L. Body effect on the cascodes, whose sources sit at about 0.1 V, ate most of the expected margin, and the bias deck (six outputs into 20/0.5 pfet diodes) showed XMout1..6 only 15 mV (ff_hot) to 21 mV (ss_cold) above vdsat.

## Fix

XMcasbias is now 1/1 um, a tenth of the mirror's W/L. The same deck gives 96 to 99 mV of vds - vdsat on the bottom devices and at least 164 mV on the cascodes at ss_cold, where the output pins sit at 0.42 V.
