Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through it by hand. A second reading of the plan added two cases (rows 12 and 13), a reading of the first transistor cut and the layout plan added rows 14 to 20, and runs of the drawn S3 at corners outside both sets with a reading of the plan for the other sections, the trim and the tuning loop added rows 21 to 30, and the slow start-up ramps and the cold operating points of the restructured CM loop added rows 31 and 32. Every finding is listed with its failing case, its severity, what was done and the bench or run that covers it. "Pending" in the last column means that the part is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With every output at 0 V after power-up, every NMOS input pair is off, the first-stage loads hold the second-stage gates high and the outputs stay at 0 V. An operating point started from zero can land in the same state.
     - serious
     - Each op-amp has a path that pulls its second-stage gates low with its input pair off. The start-up row settles against vcm, not against the circuit's own final level.
     - startup bench at every corner (every output at 0 V, vdd ramps of 1 us and 100 us, iref and vcm 5 us late). Every deck prints the six output common modes at its operating point and fails where one is more than 50 mV from vcm.
   * - 2
     - At ss, 1.62 V, -40 C the op-amp's pfet diode leaves the bias pins at about 0.42 V, where a stacked cascode mirror has no room.
     - serious
     - Wide-swing cascode mirror with about 0.2 V of compliance and its input at one Vgs.
     - supply bench at every corner: each op-amp's bias current, each mirror output's vds - vdsat and the iref pin voltage.
   * - 3
     - S3's output op-amp drives 4.6 to 5.5 pF, and 2.0 mA can't give it both 250 MHz and 55 degrees. The current for it would break the 16 mA row.
     - serious
     - 150 ohm of res_high_po per output isolates the 2 pF load outside S3's loop, and the op-amp targets ft of 200 MHz at tt and 150 MHz at ss_hot.
     - stability bench (each loop broken inside its section with the real load) at every corner, supply bench at tt.
   * - 4
     - The Q-rise formula of the three-op-amp Tow-Thomas over-corrects S3 to Q 2.43 when used to size the lead capacitor.
     - minor
     - Lead capacitors are sized from an AC fit of each section on transistors.
     - ripple rows of the ac bench, and the section_q row of the model bench (every section's Q fitted from the whole filter's AC, both ranges) at every corner.
   * - 5
     - Three parallel trim branches can't give even ratio steps, and one trim setting serves both ranges. Binary weights leave +-6.3 % after the best code.
     - minor
     - Non-binary weights (0.765 main, 0.288, 0.137, 0.066). One code per die, chosen by the worse of the two ranges.
     - ac bench at every corner, printing the chosen code and both ranges' errors. Tests of the code choice with either range the worse one.
   * - 6
     - The noise budget subtracted rms values and so sized the input pairs for 76 uVrms of flicker noise instead of 180 uVrms.
     - minor
     - Noise is budgeted in power.
     - noise bench at every corner, with its 10 kHz to 100 kHz and 100 kHz to 5 MHz parts.
   * - 7
     - The 1 kohm DAC resistance is part of S1's R1 and is not trimmed, so S1's gain moves with the code.
     - minor
     - The gain is no longer claimed constant. The model keeps a gain for each code.
     - function bench at every corner. The model bench fits S1 from the DAC's open-circuit voltage through the 1 kohm, with a gain for every code and range.
   * - 8
     - Fitting a third-order coefficient for every code would take most of CI.
     - minor
     - f0, Q and gain from AC for every code, the third-order term from one transient per section and range.
     - the model bench's CPU time, 79 to 96 s a corner with S3 extracted (one run at tt, ss_hot and ff_cold each), recorded in the README with the CI run's time.
   * - 9
     - The loop gain at 1.4 MHz is about 28 dB at ss_hot, not 40 dB, so IM3 rests on the op-amp's own linearity.
     - minor
     - The op-amp has an open-loop IM3 target of -32 dBc at its output swing.
     - stability bench (loop gain of each op-amp at 1.4 MHz), im3 bench at every corner.
   * - 10
     - The mismatch rows search their own code in each sample, so they can fail only on trim steps.
     - minor
     - None. Each die is trimmed at test, so a sample with its own code is the real case. The ripple row under mismatch still tests the sections' R and C ratios.
     - mismatch rows of the ac bench, which print each sample's code.
   * - 11
     - The input pair's tail has about 0.11 V at ss_cold, and the usable vcm window is narrow.
     - minor
     - The input pair and the CMFB pair may sit in their own p-well tied to their common source.
     - supply bench (tail vds of each op-amp and CMFB amplifier) at every corner. The vcm sweep from 0.80 to 0.90 V at ss_cold is not run yet and is pending.
   * - 12
     - The benches re-trimmed at each temperature, but a die keeps the one code set at test, so the cold and hot rows could pass with two codes that one die can't hold together, and drift had no share of the 8 %.
     - serious
     - Every deck searches its code at 27 C and 1.8 V with the corner's own process and passives, and then holds it at the corner's own supply and temperature.
     - ac, im3, noise and function benches at every corner, printing the code and the errors at both conditions.
   * - 13
     - No run puts the extracted S3 back into the filter, so strays across the crossed feedback wires could take S3's Q to the limit of 3 while every schematic row passes.
     - serious
     - The drawn section gets a run of the whole filter, and of S3 alone for Q, with its extracted netlist and parasitic capacitance at all five corners.
     - every bench of ``signoff/rosbiq.toml`` with S3 extracted at every corner, and the section bench of ``signoff/rosbiq_biquad3.toml`` (section_q_s3 row).
   * - 14
     - The resistor table sat at the passive values while the op-amps pull the cutoff about 3 % low, so ss ran out of trim at code 0 (-3.1 % at 27 C) and ss_hot read -6.2 %. tt fell between code 3 (+2.4 %) and code 4 (-6.0 %).
     - serious
     - Levels chosen again over the corners' spread: main leg 0.7813, branches 0.3047, 0.1484 and 0.0703, levels 0.766 to 1.280 with code 4 on the passive value. Every corner is within +-3.7 % in both ranges on the schematic.
     - ac bench at every corner, printing the code and both ranges' errors at 27 C and at the corner (doc/notes/trim-centre.md).
   * - 15
     - A die whose RC lies between two codes keeps up to half a step after trim at 27 C, and the drift to 85 C or -40 C comes on top, which no corner of CI lands on.
     - serious
     - The die keeps one code set at 27 C. The three-branch steps ran from 5.7 % to 9.2 %, and row 22 replaced them with even steps.
     - the model's trim table over a continuous RC sweep (``make trim-table``). With three branches it found three dies beyond 8 %, worst +8.24 %. With seven branches every die is within 8 %, worst -7.17 % (doc/notes/rc-sweep.md).
   * - 16
     - LVS merges series resistor segments and compares their summed length, but each drawn segment simulates with its own head, so a branch drawn as three segments of a one-segment schematic simulates 5 % high and S3's Q rises.
     - serious
     - Every section's resistors are written as the segments that the array draws (equal segments of at most 60 um a leg, 278 ohm of head each counted), and every capacitor as 3 pF MIM units.
     - LVS of the drawn S3, the section bench on the extracted S3 (section_q_s3), and the whole filter's rows with S3 extracted.
   * - 17
     - CI took 28 to 34 minutes on 8 cores and about 178 minutes of CPU, half of it the start-up bench, and the extracted S3 would add more.
     - serious
     - The switch banks are one transmission gate a branch instead of units with their own inverters (about 330 MOSFET instances in the filter instead of 1,570, which set most of every deck's load time), the trim search walks from code 4 on short sweeps, and the start-up bench runs 21 us after each ramp with a step that scales with the ramp.
     - the CI run's time of each bench, recorded in the README. Every operating point of the extracted filter also fell back to gmin stepping until the op-amp outputs got nodesets at vcm. The clean-clone run of .ci/run with S3 extracted took 11 minutes on 8 cores and 62 minutes of CPU.
   * - 18
     - An ideal capacitor anywhere in S3's schematic hierarchy fails LVS, and most of the op-amp's wire loads sit on inner nets.
     - minor
     - S3 used ``rosbiq_opamp`` with no wire loads while S1 and S2 used a copy with estimated loads. Now that all three sections are drawn, every section uses ``rosbiq_opamp`` and carries its extracted wiring, and the copy is retired.
     - LVS of every drawn section, and tests/test_netlists.py (the drawn cells hold no ideal element).
   * - 19
     - The start-up row counts an op-amp settled within 10 mV of vcm, and a die with +7.7 mV of systematic and a few mV of random CM offset read 1000 at ss_cold.
     - serious
     - The CM diode drains through a cascode (XMcmcas) that holds its drain one pfet Vgs above vss, the CMFB pair is four times wider for a higher gm/Id, and XCcm is 3 pF to keep the CM margin (doc/notes/opamp-cm-offset.md).
     - supply bench at ss_cold and ff_hot with 8 fixed-seed samples, S3 extracted: every op-amp's CM within -1.8 to +6.8 mV of vcm at ss_cold and -6.4 to +1.3 mV at ff_hot.
   * - 20
     - The trim search kept every node of eighteen AC sweeps, about 2 GB a run, so eight runs at once took 16 of the machine's 24 GB.
     - minor
     - The search saves only the outputs and drops each plot after reading it. With the merged switches and S3 extracted a run peaks at 0.59 GB (0.93 GB for the stability bench).
     - each bench's peak memory, recorded in the README.
   * - 21
     - The CM loop has 42.26 deg at 1.98 V, -40 C with res and cap low and process fs, and 44.36 deg at the same crossing with process ss, against 45 deg. Nine capacitor sizes moved it by at most 1.8 deg.
     - serious
     - The op-amp's CM loop has the load mirror out of its fast path: correction through the reference halves, loads from a replica of the input pair, and a slow path for the DC accuracy (doc/notes/opamp-cm-loop.md). With S3 extracted the least CM margin is 67.84 deg at the sign-off corners (ff_hot), 67.18 deg at ss, 1.98 V, -40 C with res and cap low, and 64.62 deg with process fs there.
     - stability bench at every corner and in ``make crossings`` (the runs of the CM loop note).
   * - 22
     - With three parallel branches the conductances of codes c and 7 - c add up to the same sum, so the levels can't be even in ratio, and the best weighting keeps a 9.0 % step.
     - serious
     - Each trimmed resistor is a main leg and seven branches with a transmission gate each, and a static decoder in each section turns the code into a thermometer code. The levels run from 0.790 to 1.266 in even steps of 6.98 %, and the range capacitors are 1.018 C (doc/notes/even-trim.md).
     - ac bench at every corner (within 4.2 % after trim with all three sections extracted, in the CI run of the README) and ``make trim-table`` (worst die +7.14 % on commit 62308c8, pending as rc_sweep_cutoff against the 7 % aimed at).
   * - 23
     - The tuning loop's threshold was half a step above the target output, so the search would end one code low.
     - serious
     - The threshold's RC sits half a step above the target RC, 0.967 of the target output with the 6.98 % steps (doc/notes/tune-replica.md).
     - logic bench (dies on every level and 0.2 % either side of each boundary end on the nearest code, failures = 0), the replica bench (trip at code 3.653 at tt) and the tune bench at every corner (loop code beside the search at the corner's own supply and temperature).
   * - 24
     - With auto high and no completed run the sections would take the reset code (ss_hot -25.6 %, ff_cold +31.8 %).
     - serious
     - A valid flag, set by the first completed run and cleared by reset, gates the loop's code through a plain mux, so the trim pins also act with the clock stopped (doc/notes/tune-logic.md).
     - logic bench: auto high after reset gives the trim pins, the code changes once at done, a reset during a run clears valid, and every output is known one period after reset (reset_unknown = 0).
   * - 25
     - A clock gap inside an integration window latches a wrong code with done high.
     - serious
     - No watchdog. The reference clock must run without gaps from tune to done, as a condition of use.
     - The datasheet's conditions of use. The logic bench keeps a case with a 0.6 us gap in the first window, which ends on code 4 with done high as the finding says.
   * - 26
     - A row on equal codes of the loop and the benches' search would fail at random near a step boundary.
     - serious
     - The loop is judged by the whole filter's cutoff at its own code, and its code is printed beside a search at the corner's own supply and temperature.
     - tune bench at every corner (rows tune_cutoff_5m and tune_cutoff_2m5, with code and code_search printed).
   * - 27
     - The replica's RC and the filter's cutoff can part by 1 % more than planned, and unscaled replica switches take too small a share.
     - minor
     - The replica's resistors are S2's at 16 times, with switches of 1/16 of the sections' width, and its 24 pF give 32 times S2's RC (doc/notes/tune-replica.md).
     - tune bench at every corner, and ``make tune-sweep``, where the filter's uneven cutoff steps put the worst model die at -5.68 % against the 5 % aimed at (pending as tune_sweep_cutoff, doc/notes/tune-sweep.md).
   * - 28
     - The plan's supply sum (11.7 mA) did not add up (6 x 1.94 + 0.3 = 11.94 mA).
     - minor
     - The measured current is quoted.
     - supply bench at tt (CI run in the README).
   * - 29
     - CI on a clean clone took 36 minutes on 8 cores, twice the recorded 16 minutes, because the machine was under load.
     - minor
     - Each record of CI time names the machine's load. The start-up bench runs its four cases as four benches side by side (doc/notes/startup-split.md), and the tests and the four configurations run side by side. With all three sections extracted and their parallel fingers folded (doc/notes/extraction-fingers.md), `.ci/run` on a clean clone of 62308c8 took 24.0 minutes on 8 cores alone and 128 minutes of CPU.
     - the README's CI time, from the clean-clone run.
   * - 30
     - The first S3 was 42 % empty (0.318 mm2), and its one channel put 0.65 to 0.86 pF on each virtual ground and output, with p and n up to 5.5 % apart.
     - minor
     - All three sections are drawn by one script, with the banks at the foot, the op-amps either side of a riser channel and the MIM array on top, and the banks' tracks mirrored between p and n (doc/notes/layout-compact.md). With the op-amp of rows 31 and 32 the sections are 0.2040 to 0.2052 mm2, and every signal pair is within 1.7 % but S3's outputs (2.01 %, 0.1 fF). Every bench simulates all three sections extracted, with identical parallel fingers folded into one instance (doc/notes/extraction-fingers.md).
     - extraction of each drawn section (layout/wiring.py). The area goal of 0.2 mm2 is pending for each section.
   * - 31
     - The first-cut CM loop oscillates just under the supply range. On the 100 us ramp at tt every op-amp's output CM swings by up to 1.25 V at about 8.5 MHz while vdd passes 1.26 to 1.57 V, and ngspice follows it with 6,327 time points.
     - serious
     - The restructured loop of row 21. With S3 extracted, no output CM oscillates once vdd passes 1.5 V on either slow ramp at tt, ss_cold or ff_cold. The largest excursion above 1.5 V is a start-up transient of S3's OA2 at ss_cold (262 mV, over by 1.59 V), and the slow ramp at tt takes 600 time points and 34 s of CPU against 191 s. At 1.5 V and tt the CM margin is 70.49 deg against 22.76 deg.
     - the output CM of both slow ramps at tt, ss_cold and ff_cold in 1 us windows (records/cm_windows.py) and the stability bench at tt and ss_cold at 1.5 V, both recorded in doc/notes/opamp-cm-loop.md.
   * - 32
     - The restructured loop's operating point fell back to ngspice's transient op at ss_cold, ff_cold and at sf and fs, 1.98 V, -40 C with res and cap low, because only the whole loop set cmx and Newton started far from the bias cell's cascode gate.
     - serious
     - A diode on cmx (XMcmdiode) gives it a DC level in the design. benches/nodeset.py writes one list of nodesets (the op-amp nets that sit a fixed voltage above vss or under vcm, and the bias cell's cascode gate) under the schematic's and the extraction's names. With S3 extracted no operating point fell back to the transient op or needed source stepping in 70 logs at the sign-off corners, 128 at the crossings with sf and fs, and 18 in the runs of 8 mismatch samples at ss_cold and ff_hot. With all three sections extracted the same holds for the 84 logs of the CI run, where one mismatch sample at tt needed gmin stepping.
     - the count of every bench log by records/fallbacks.py, recorded in doc/notes/opamp-cm-loop.md.
