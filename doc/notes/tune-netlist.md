# The tuning logic on transistors

The logic enters every whole-filter bench as the kit's own standard cells. `make logic` runs the flow script into build/flow and then `spice/stdcells.py`, which reads the routed netlist (build/flow/rosbiq_tune_ctrl.v) with Yosys against the tt Liberty and writes build/logic/rosbiq_tune_ctrl.spice. Each instance line is written from the netlist's named connections in the order of that cell's `.subckt` line in the kit's cell netlists, with VPWR and VPB on vdd and VGND and VNB on vss. The file holds the subcircuits of the cells that are used, copied from the kit, and then `.subckt rosbiq_tune_ctrl` with the RTL's ports in the interface order and vdd vss. Taps, fill and decaps carry only supply pins and are dropped. A pin left open on an output (the clock tree's load cells) gets a net of its own, and an open input, an unknown cell or an unreadable netlist stops the writer.

On the first routed netlist of the logic (175 cells, 42 flip-flops) the writer gives 2,425 transistors, against about 890 in the three extracted sections and the bias together.

## Cell delay against Liberty

The kit's cell netlists size devices as `w=650000u`, which reads as 0.65 um only under the `scale=1.0u` option of the kit's models. One inv_1 was checked at a point of its tt table, 0.1225 ns input slew (20 to 80%) and 9.52 fF load (`signoff sim signoff/rosbiq.toml inverter --corner tt --samples 0`).

| Edge | ngspice | Liberty tt | Difference |
|---|---|---|---|
| Output falling | 0.0805 ns | 0.0873 ns | -7.8% |
| Output rising | 0.1366 ns | 0.1211 ns | +12.8% |

A wrong scale would be off by orders of magnitude, so the netlists read right here.

## Simulation cost

The cells are expensive in ngspice. An operating point of the whole filter with the logic in reset and the replica and comparator idle had 20,190 equations and took 77 iterations and 32 s at tt, where the filter alone had 5,460 equations and took 33 iterations and 1.5 s. The ac bench at tt took 175 s of CPU with a trial netlist of the logic (133 cells), against 60 s without the loop.

So the static benches hold the core (spice/rosbiq_core.spice, the bias and the three sections) with the trim pins on the sections' code lines, which is what the idle loop's mux gives them. The supply bench holds the idle loop beside the core, so the supply row counts its current, and the tune bench holds the loop on transistors. The ac bench at tt on the core took 60.6 s of CPU again, with the same cutoffs as before (5.036 and 2.534 MHz).

In the tune bench's transient of the loop alone (14,873 equations), with 0.2 ns clock edges and the largest step at 0.1 ns, 1 us took 10,515 time points, 34,194 iterations and 644 s. With 1 ns edges and a 5 ns largest step, 0.5 us took 469 points and 30 s. With KLU in place of Sparse the first 0.8 us took 34 s against 56 s, on the same 770 time points. The replica settles in 0.25 to 0.30 us after run rises (replica bench at tt, ss_cold and ff_hot), so the logic's power-up wait is 64 periods (2 us) rather than 256, which shortens a run from 15.2 to 9.1 us.

## A largest step of 5 ns broke the logic

The first tune run at tt latched code 1 in 4.5 us with done high. A gate-level run of the same routed netlist in Icarus, with the kit's functional cell models, gave the 289 periods and the sequence of the RTL, and a check of every instance line against the netlist's named connections found no pin out of place. The transistor run with its largest step at 5 ns let the one-hot phase register leave its power-up phase one period after run rose (int_reset fell at 0.595 us). The same deck with 0.5, 1 or 2 ns as the largest step kept int_reset high through the wait (runs in the first microsecond at tt). So the tune bench takes 2 ns, where the first microsecond cost 57 s of CPU on 1,136 time points.

## The run at ff_hot

At ff_hot the tune bench printed no code, since done never rose. The waveforms of the same deck (2 ns largest step) show the sequence right through the power-up wait and the first 64-period window: run rose at 0.595 us, the reset switches opened at 2.845 us and the step ran from 2.876 to 4.876 us. At the edge that ends the window, the step phase's flip-flop cleared and no other phase bit was set, so the one-hot register held all zeros, which no state of the logic decodes, and run fell with done low. The routed netlist runs the whole sequence in Icarus with the kit's functional models, and the flow reports 0.12 ns of hold slack at ff_100C_1v95. Whether the cells on transistors miss hold there or the 2 ns step misses an edge is not settled yet. The other four corners latched the searched code, and ff_cold took 2,003 s of CPU against 592 s at tt.

## The running replica in the supply bench

A second replica and comparator held running beside the idle filter, to give the supply current during a run, made the supply bench's operating point fail gmin and source stepping and fall back to the transient op at tt, also with run brought up by a source after the operating point. The supply bench now holds the idle loop only, and the tune bench gives the loop's current during a run.
