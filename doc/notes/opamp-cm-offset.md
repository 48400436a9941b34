# Output CM offset of the op-amp over supply

## Cause

The CMFB sets the first-stage loads through the diode XMcmload. The loads' drains sit at the second-stage Vgs, about 0.8 V, while the diode's drain is one pfet Vgs below vdd. At ss, 1.62 V, -40 C the diode has 1.2 V across it and the loads only 0.78 V, so the loads carried 8.7% less than the 3:1 ratio. The CMFB pair made up the difference with an input offset. In the integrator operating-point deck an early version (L = 0.35 um loads, no degeneration) settled with the output CM 13.3 mV above vcm at ss_cold and 4.8 mV below at ff_hot, which would fail the 10 mV start-up window.

## Fix

Each first-stage load and the diode now have source degeneration in the same ratio (0.3 kohm and 1.05 kohm), and the reference halves of the CMFB pair are 11 um against 24 um for the sense device, which centres the offset. The same deck now gives +0.8 mV at tt, +7.8 mV at ss_cold and -5.9 mV at ff_hot.

Longer loads (L = 0.5 um) also cut the spread but dropped the CM phase margin at tt from 62 deg to 47 deg, and stronger degeneration (0.6 kohm) cost 10 deg of CM phase margin. Both were dropped.
