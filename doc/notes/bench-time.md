# Bench time and memory

## Cause

The first whole `.ci/run` took 28 to 34 minutes on 8 cores and about 178 minutes of CPU, half of it in the start-up bench. A later machine may have 2 cores, and CI has 120 minutes, so the CPU time is what counts. One run of the ac bench at tt took 114 s and peaked at 2.0 GB.

Most of that time was not simulation. A deck of the whole filter took about 44 s to load and 1.75 GB of memory before its first analysis, while an operating point took 4 s and a 48-point AC sweep 4.5 s. A scratch deck of 1,500 lone nfet_01v8 instances took 40 s and 1.5 GB to load, so every MOSFET instance costs about 27 ms and 1 MB in ngspice with the kit's binned models. The filter had about 1,570 of them, 1,440 in the switch units (four devices a unit, 120 units a section).

## Fix

- Each switch is now one transmission gate a branch, as wide as its units together (60, 30 and 15 um of nfet, 240 um for a range switch). The nfet gates take the section's en2..en0 and range, and the pfet gates the trim bits themselves and range_b, so the per-unit inverters are gone. The filter now has about 330 MOSFET instances. The drawn S3 keeps 15 um fingers, which LVS merges.
- The trim search walks from code 4 toward its target (two or three codes instead of eight) and places each -3 dB point on 48 points from half to twice the target, plus one point at 10 kHz for the DC gain. A wide sweep runs only where the cutoff lies outside that span. The corner measurement keeps 100 points a decade.
- The start-up bench runs 21 us after each ramp (the row's limit is 20 us) instead of 30 us, with a largest step of a 400th of the ramp but at least 50 ns. Both ramps, the late iref and vcm case and the settling criterion are unchanged.
- The trim search saves only outp and outn and destroys each plot after reading it.

## Result

One bench at tt, schematic, one core (`signoff sim signoff/rosbiq.toml BENCH --corner tt --samples 0`, timed with /usr/bin/time):

| Bench | CPU before | CPU now | Peak memory now |
|---|---|---|---|
| ac | 114 s | 25 s | 0.28 GB |
| supply | | 6 s | 0.28 GB |
| noise | | 22 s | 0.28 GB |
| im3 | | 37 s | 0.28 GB |
| function | | 37 s | 0.28 GB |
| startup | about 18 minutes | 67 s | 0.28 GB |
| stability | about 8 minutes | 118 s | 0.47 GB |

The ac bench's figures at tt moved by less than 0.02% of cutoff and 0.003 dB of ripple between the unit switches and the merged ones. The start-up bench at tt read 5.03 us, as the first cut did.

## With S3 extracted

The first `.ci/run` with S3 extracted took 37 minutes on 8 cores and 192 minutes of CPU, while other runs shared the machine. The extracted S3 brings 476 MOSFET fingers and about 1,800 parasitic capacitors, but most of the time went elsewhere: every operating point of the extracted filter failed direct Newton and fell back to gmin stepping, and every `ac` command computes its own operating point. The same failures were in the schematic runs too, only cheaper there. One ac run at tt took 88 s of CPU as it was, 61 s with KLU (which breaks .noise) and 29 s with a .nodeset of vcm on the twelve op-amp outputs, with the same figures to every printed digit. The nodesets are in benches/nodeset.inc, included by every deck that solves an operating point with vcm present, and in the stability decks. The start-up bench starts every output at 0 V on purpose and keeps no nodeset.

One run at tt with S3 extracted and the nodesets, timed with /usr/bin/time while other runs shared the machine:

| Bench | CPU | Peak memory |
|---|---|---|
| ac | 22 s | 0.59 GB |
| supply | 16 s | 0.59 GB |
| noise | 23 s | 0.59 GB |
| im3 | 59 s | 0.59 GB |
| function | 43 s | 0.59 GB |
| startup | 400 s | 0.58 GB |
| stability | 65 s | 0.93 GB |

The stability bench took 546 s at tt before the nodesets, with the same margins. The im3 and function benches also moved from a 1 ns to a 2 ns largest step, and the function bench from 6 us to 4 us, which changed no figure by more than 0.003 dB at tt and at tt, 1.98 V, -40 C (the function gain read -0.288299 dB with 1 ns and -0.288379 dB with 2 ns and 4 us). A shorter IM3 run (8 us, measuring from 3 us) was tried and dropped, because the measurement test's slow ideal network (f0 near 1.3 MHz, Q 3) had not settled by 3 us and read 0.2 dB off.

The clean-clone `.ci/run` of commit a212797, with S3 extracted and the nodesets, took 11 minutes on 8 cores and 62 minutes of CPU, with every figure the same as before the nodesets.
