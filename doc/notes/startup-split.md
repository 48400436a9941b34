# Start-up bench split into its four cases

The start-up bench ran its four cases (1 us and 100 us vdd ramps, each with iref and vcm on time and 5 us late) one after another in one deck, which made it the longest single run of CI at about 400 s of CPU a corner with S3 extracted. Each case is now a deck of its own (benches/startup.sp, startup_late.sp, startup_slow.sp and startup_slow_late.sp) around one shared body, benches/startup.inc, so signoff runs the four side by side. The ramps, the dead-output start, the 10 mV settling criterion against the final vcm and the 1000 us figure of a run that never settles are unchanged.

The locked start-up row reads the first case. The other three are held to the same 20 us in signoff/rosbiq.toml as rows of their own (startup_late, startup_slow, startup_slow_late), so no case goes unjudged.

At tt with S3 extracted (`signoff sim signoff/rosbiq.toml BENCH --corner tt --samples 0`, two runs at a time while other simulations shared the machine) the cases took:

| Bench | settle_us | CPU (s) |
|---|---|---|
| startup | 0.06 | 13.6 |
| startup_late | 5.06 | 14.3 |
| startup_slow | 0 | 131 |
| startup_slow_late | 3.86 | 154 |

The 100 us ramps are the long ones. ngspice takes about 6,300 time points over their 121 us, so the bench's wall time in CI is now that of one slow case.

## With all three sections extracted

A clean-clone run of .ci/run on commit 675e95e, where all three sections were drawn and extracted with the seven-branch banks, and two other simulations shared the machine, showed the slow cases growing far more than the rest. startup_slow at tt needed more than 12.7 minutes of CPU, and at ff_cold it reached 20.9 minutes of CPU in 26.6 minutes and was stopped at the bench's 30-minute limit without a figure. The fast cases settled at every corner (0.04 to 0.15 us, and 5.04 to 5.09 us with iref and vcm late). The limit is back at 60 minutes, as the single bench had, and the drawn S1 and S2 wait until the slow ramps are cheaper, for example by finding which nodes hold ngspice's step during the ramp.
