# Start-up bench over its time limit at ff_cold

## Cause

The first whole `signoff run` (eight benches in parallel on eight cores) stopped the start-up bench at ff_cold after its 20 minutes, with three of its four cases done (1 us ramp on time 0.015 us, 1 us ramp with late iref and vcm 5.02 us, 100 us ramp on time 0 us). The 100 us ramps are the long cases, and ff_cold is the slowest corner for them. One bench at one corner on a quiet machine had taken about 18 minutes there. The deck also kept every node and device current of the 130 us runs.

## Fix

The deck now saves only vdd, vcm and the twelve op-amp outputs that the settling measure reads. The im3 and function decks save only the outputs for their transients. The bench's time limit in signoff/rosbiq.toml is 60 minutes, and the stability bench's 40, so that a loaded machine can finish them. The ramps, the cases and the settling criterion are unchanged.
