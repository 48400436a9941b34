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
