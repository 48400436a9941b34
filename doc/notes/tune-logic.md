# Tuning loop logic

The tuning loop's logic (rtl/rosbiq_tune_ctrl.sv) runs on the 32 MHz reference clock. A rising edge on tune powers the replica, waits for it to start, and then finds the 3-bit code by successive approximation, MSB first. Each trial integrates a step for exactly 64 clock periods and asks the comparator whether the replica's output is above its threshold. The bit is kept while it is, so the search ends on the largest code whose RC lies below the threshold's RC, which sits half a trim step above the target, and that is the nearest code.

Every output comes straight from a flip-flop. rst_n clears every register at once and is released through a two-stage synchroniser, so the outputs are known while rst_n is low and the release never lands close to a clock edge.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 32 MHz reference clock, which must run without gaps from the tune edge to done |
| rst_n | in | asynchronous reset, active low, clears the valid flag |
| tune | in | a rising edge starts a run, through a two-stage synchroniser, and is ignored during a run |
| auto | in | high: code2..0 carry the loop's code once a run has completed |
| cmp | in | comparator output, read at the clock edge that ends the strobe period |
| trim2..0 | in | trim pins, used while auto or valid is low |
| run | out | powers the replica, its divider and the comparator during a run |
| int_reset | out | closes the integrator's reset switches, high while idle |
| int_step | out | applies the step, high for exactly M periods a trial |
| strobe | out | comparator clock, high for one period a trial |
| trial2..0 | out | the replica's trim code, 0 while idle |
| done | out | high once a run has completed and no run is in progress |
| code2..0 | out | the code to the sections and the read-back |

## Run

The run below is the default, with WAIT = 256, RESET = 8 and M = 64 (module parameters). It lasts 481 periods of run high, 15.0 us at 32 MHz.

| Phase | Periods | run | int_reset | int_step | strobe |
|---|---|---|---|---|---|
| idle | | 0 | 1 | 0 | 0 |
| power-up wait | WAIT | 1 | 1 | 0 | 0 |
| reset, trial code set | RESET | 1 | 1 | 0 | 0 |
| hold | 1 | 1 | 0 | 0 | 0 |
| step | M | 1 | 0 | 1 | 0 |
| settle | 1 | 1 | 0 | 0 | 0 |
| strobe | 1 | 1 | 0 | 0 | 1 |

The last five phases repeat for each of the three bits. The trial code is the kept bits with the present bit set (4 for the MSB). At the edge that ends the strobe period, the bit is cleared if cmp is low. After bit 0 the same edge loads the code register, sets valid, raises done, drops run and closes the reset switches.

code2..0 come from a plain mux, the code register while auto and valid are both high and the trim pins otherwise. The mux is not registered, so that the trim pins reach the sections with the clock stopped and during reset. A registered mux would hold the sections on its reset code in every static bench of the filter, since those run with no clock. A filter that has not completed a run since reset therefore uses the trim pins even with auto high. During a re-run the previous code stays, and it changes once, on the edge that raises done. A reset during a run ends it with done and valid low. All three stages of the tune synchroniser reset high, so a tune pin that is already high when reset is released starts no run, and a run needs tune to go low and high again.

## Testbench

benches/logic.py writes a parameter file of ideal sections (the f0 and Q of the value table in spice/sections.py, divided by each code's level of 0.7896 times 1.0698 to the code), then compiles and runs two Icarus testbenches and prints `failures` and `reset_unknown`.

The main testbench (rtl/rosbiq_tune_ctrl_tb.sv) runs 45 dies side by side, each with its own copy of the logic, a model of the replica and comparator (model/rosbiq_tune_replica_model.sv) and the filter model at the die's RC product. The replica model integrates the time that int_step is actually high, so a gap in the clock lengthens a window, and its comparator decides at the rising edge of strobe and holds its output until the next one. Its output is unknown while run is low. The target RC product is 0.9737 of the passive value, which is code 3's level scaled by the 5.036 MHz that the ac bench read at tt on commit 62308c8.

| Dies | RC product over the passive value |
|---|---|
| 8 | exactly on each code's level |
| 14 | 0.2% either side of each of the 7 boundaries between levels |
| 23 | 0.75 to 1.30 in steps of 0.025 |

Each die must end on the nearest code, with done high and the replica idle, after three decisions on windows of exactly 64 periods and 481 periods of run. Every die whose nearest level lies within half a step of the target must also reach its filter model: after the run a 5 MHz tone is read at every filter output, and its gain must lie between those of three reference filters whose cutoffs sit half a step below, on and half a step above 5 MHz (-4.395, -3.028 and -1.962 dB in the run below). A die on a level must match the middle one within 0.005 dB. The die at 1.30 lies beyond the end of the trim range (5.1% low on code 0), so it is checked on its code alone.

One more copy of the logic runs these sequences:

- after reset with auto high, code2..0 follow the trim pins and a change on them
- the first run, with done low and the trim pins in use until done, and the code changing once, at done
- auto low and high again after a run
- a re-run that keeps the old code until done, with a tune edge in its middle that starts no other run
- a reset 200 periods into a run, which drops run and done at once and leaves valid cleared, and a run after it
- a tune pin held high through a reset, which starts no run
- a 0.6 us clock gap inside the MSB window for a die on level 0, which ends on code 4 with done high, as the design review found for a gap of 0.29 us at ss_hot

The reset test (rtl/rosbiq_tune_ctrl_reset_tb.sv) holds cmp unknown throughout and counts every output that is unknown one period after reset falls at power-up, one period after its release, one period into a reset during a run and after its release, and one period into a reset with the clock stopped.

`signoff sim signoff/rosbiq.toml logic --corner tt --samples 0` on commit c5b70d8 printed failures = 0 and reset_unknown = 0, and took 15 s. The planted fault (tests/faults/logic_cmp_sense.patch, the comparator's sense inverted) applied to a copy of the same commit gave failures = 103 from `python3 benches/logic.py`, every die on a wrong code.

## Flow

flow/flow.py runs the stock OpenROAD flow of the PDK (ORFS, sky130hd) on the RTL with flow/config.mk and flow/rosbiq_tune_ctrl.sdc, all in the folder given with `--out` (build/flow by default), and leaves the routed netlist at `DIR/rosbiq_tune_ctrl.v`. The flow repairs at two Liberty corners, ss_n40C_1v60 and ff_n40C_1v95, with 0.5 ns of setup and 0.1 ns of hold margin, and the timing is repaired once the clock tree is built, with the port budgets counted from the tree's mean arrival. The SDC sets 5% early and late derates. cmp has half a period of input delay, because the comparator decides within half a period of strobe. rst_n, tune, auto and the trim pins are asynchronous, so they keep a one-period bound and no hold check.

After the flow, one OpenROAD session reads the routed design with the flow's own extraction and times it at all four Liberty files. slack_slow_ns is the worst setup or hold slack of the two ss files, and slack_fast_ns that of the two ff files. route_violations is the DRC count after detailed routing, which the DRC report and the route step's metrics must agree on. Any line of the report that the script does not expect stops the bench.

| Figure | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|
| Setup slack (ns) | 12.823 | 13.240 | 14.715 | 14.733 |
| Hold slack (ns) | 0.339 | 0.436 | 0.141 | 0.162 |

| Figure | Value |
|---|---|
| Route violations | 0 |
| Cells, without fill, taps and decaps | 175 (42 flip-flops) |
| Their area | 2146 um2 |
| Die | 78.5 by 78.5 um |
| CPU time | 106 s |
| Wall time | 82 s |

These are from `signoff sim signoff/rosbiq.toml flow --corner tt --samples 0` on commit c5b70d8, with 2 threads, while other jobs shared the 8-core machine. Global and detailed routing take 38 s of the wall time.
