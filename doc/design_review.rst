Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through it by hand. A second reading of the plan added two cases (rows 12 and 13). Every finding is listed with its failing case, its severity, what was done and the bench or run that covers it. "Pending" in the last column means that the part is not built yet and stands in ``signoff/pending``.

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
     - ripple rows of the ac bench. The section_q row of the model bench is pending.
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
     - function bench at every corner. The model's fits are pending.
   * - 8
     - Fitting a third-order coefficient for every code would take most of CI.
     - minor
     - f0, Q and gain from AC for every code, the third-order term from one transient per section and range.
     - pending with the model bench.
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
     - pending until S3 is drawn.
