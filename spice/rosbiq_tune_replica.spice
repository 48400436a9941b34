* rosbiq_tune_replica: the tuning loop's integrator, 32 times S2's RC
* Written by spice/replica.py from the sections' value table. Edit it and run it again.

.subckt rosbiq_tune_replica outp outn thp thn vcm ibias run int_reset int_step trial2 trial1 trial0 vdd vss

* complements
XMinv_runn run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv_runp run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv_resetn reset_b int_reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv_resetp reset_b int_reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinv_stepn step_b int_step vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinv_stepp step_b int_step vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch well
* The switch nfets' p-well follows vcm while running, as in the sections, and drops
* to vss when idle, because the idle nodes sit at vss and would forward-bias it.
XMwelln well run vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwellp well run_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwelloff well run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator
XOA sum_p sum_n outp outn vcm ibias_oa vdd vss rosbiq_opamp
XMbias_on ibias run ibias_oa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, for little leakage when off
XMbias_off ibias_oa run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the op-amp off

* thermometer decoder, range low
XDEC trial2 trial1 trial0 vss en0 en1 en2 en3 en4 en5 en6 en0_b en1_b en2_b en3_b en4_b en5_b en6_b range_b vdd vss rosbiq_decoder

* The input resistors are S2's R at 16 times its resistance, each segment
* chain repeated 16 times, and 8 MIM units of 3 pF integrate. The legs are
* shortened by the divider's source resistance (1108 ohm), so that the levels
* keep the sections' 6.98% steps. Code 3 gives 46.57 kohm and RC = 1118 ns.
* step_p high drives sum_p and outn falls.
XRp_1 step_p p_1 vss sky130_fd_pr__res_high_po w=1.41 l=15.05 $ main leg, 16 x 15.05 um for 59888 ohm
XRp_2 p_1 p_2 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_3 p_2 p_3 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_4 p_3 p_4 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_5 p_4 p_5 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_6 p_5 p_6 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_7 p_6 p_7 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_8 p_7 p_8 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_9 p_8 p_9 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_10 p_9 p_10 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_11 p_10 p_11 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_12 p_11 p_12 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_13 p_12 p_13 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_14 p_13 p_14 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_15 p_14 p_15 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp_16 p_15 sum_p vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRp0_1 step_p p0_1 vss sky130_fd_pr__res_high_po_0p69 l=68.94 $ branch 0, 16 x 68.94 um for 548493 ohm
XRp0_2 p0_1 p0_2 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_3 p0_2 p0_3 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_4 p0_3 p0_4 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_5 p0_4 p0_5 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_6 p0_5 p0_6 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_7 p0_6 p0_7 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_8 p0_7 p0_8 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_9 p0_8 p0_9 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_10 p0_9 p0_10 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_11 p0_10 p0_11 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_12 p0_11 p0_12 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_13 p0_12 p0_13 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_14 p0_13 p0_14 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_15 p0_14 p0_15 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRp0_16 p0_15 rp0 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XMsp0n rp0 en0 sum_p well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsp0p rp0 en0_b sum_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRp1_1 step_p p1_1 vss sky130_fd_pr__res_high_po_0p69 l=36.65 $ branch 1, 32 x 36.65 um for 589149 ohm
XRp1_2 p1_1 p1_2 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_3 p1_2 p1_3 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_4 p1_3 p1_4 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_5 p1_4 p1_5 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_6 p1_5 p1_6 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_7 p1_6 p1_7 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_8 p1_7 p1_8 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_9 p1_8 p1_9 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_10 p1_9 p1_10 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_11 p1_10 p1_11 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_12 p1_11 p1_12 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_13 p1_12 p1_13 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_14 p1_13 p1_14 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_15 p1_14 p1_15 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_16 p1_15 p1_16 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_17 p1_16 p1_17 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_18 p1_17 p1_18 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_19 p1_18 p1_19 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_20 p1_19 p1_20 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_21 p1_20 p1_21 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_22 p1_21 p1_22 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_23 p1_22 p1_23 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_24 p1_23 p1_24 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_25 p1_24 p1_25 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_26 p1_25 p1_26 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_27 p1_26 p1_27 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_28 p1_27 p1_28 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_29 p1_28 p1_29 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_30 p1_29 p1_30 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_31 p1_30 p1_31 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRp1_32 p1_31 rp1 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XMsp1n rp1 en1 sum_p well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsp1p rp1 en1_b sum_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRp2_1 step_p p2_1 vss sky130_fd_pr__res_high_po_0p69 l=39.42 $ branch 2, 32 x 39.42 um for 632647 ohm
XRp2_2 p2_1 p2_2 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_3 p2_2 p2_3 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_4 p2_3 p2_4 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_5 p2_4 p2_5 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_6 p2_5 p2_6 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_7 p2_6 p2_7 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_8 p2_7 p2_8 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_9 p2_8 p2_9 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_10 p2_9 p2_10 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_11 p2_10 p2_11 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_12 p2_11 p2_12 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_13 p2_12 p2_13 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_14 p2_13 p2_14 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_15 p2_14 p2_15 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_16 p2_15 p2_16 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_17 p2_16 p2_17 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_18 p2_17 p2_18 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_19 p2_18 p2_19 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_20 p2_19 p2_20 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_21 p2_20 p2_21 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_22 p2_21 p2_22 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_23 p2_22 p2_23 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_24 p2_23 p2_24 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_25 p2_24 p2_25 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_26 p2_25 p2_26 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_27 p2_26 p2_27 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_28 p2_27 p2_28 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_29 p2_28 p2_29 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_30 p2_29 p2_30 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_31 p2_30 p2_31 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRp2_32 p2_31 rp2 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XMsp2n rp2 en2 sum_p well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsp2p rp2 en2_b sum_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRp3_1 step_p p3_1 vss sky130_fd_pr__res_high_po_0p69 l=42.38 $ branch 3, 32 x 42.38 um for 679187 ohm
XRp3_2 p3_1 p3_2 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_3 p3_2 p3_3 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_4 p3_3 p3_4 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_5 p3_4 p3_5 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_6 p3_5 p3_6 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_7 p3_6 p3_7 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_8 p3_7 p3_8 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_9 p3_8 p3_9 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_10 p3_9 p3_10 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_11 p3_10 p3_11 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_12 p3_11 p3_12 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_13 p3_12 p3_13 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_14 p3_13 p3_14 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_15 p3_14 p3_15 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_16 p3_15 p3_16 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_17 p3_16 p3_17 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_18 p3_17 p3_18 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_19 p3_18 p3_19 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_20 p3_19 p3_20 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_21 p3_20 p3_21 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_22 p3_21 p3_22 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_23 p3_22 p3_23 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_24 p3_23 p3_24 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_25 p3_24 p3_25 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_26 p3_25 p3_26 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_27 p3_26 p3_27 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_28 p3_27 p3_28 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_29 p3_28 p3_29 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_30 p3_29 p3_30 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_31 p3_30 p3_31 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRp3_32 p3_31 rp3 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XMsp3n rp3 en3 sum_p well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsp3p rp3 en3_b sum_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRp4_1 step_p p4_1 vss sky130_fd_pr__res_high_po_0p69 l=45.54 $ branch 4, 32 x 45.54 um for 728979 ohm
XRp4_2 p4_1 p4_2 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_3 p4_2 p4_3 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_4 p4_3 p4_4 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_5 p4_4 p4_5 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_6 p4_5 p4_6 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_7 p4_6 p4_7 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_8 p4_7 p4_8 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_9 p4_8 p4_9 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_10 p4_9 p4_10 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_11 p4_10 p4_11 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_12 p4_11 p4_12 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_13 p4_12 p4_13 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_14 p4_13 p4_14 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_15 p4_14 p4_15 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_16 p4_15 p4_16 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_17 p4_16 p4_17 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_18 p4_17 p4_18 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_19 p4_18 p4_19 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_20 p4_19 p4_20 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_21 p4_20 p4_21 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_22 p4_21 p4_22 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_23 p4_22 p4_23 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_24 p4_23 p4_24 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_25 p4_24 p4_25 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_26 p4_25 p4_26 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_27 p4_26 p4_27 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_28 p4_27 p4_28 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_29 p4_28 p4_29 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_30 p4_29 p4_30 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_31 p4_30 p4_31 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRp4_32 p4_31 rp4 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XMsp4n rp4 en4 sum_p well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsp4p rp4 en4_b sum_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRp5_1 step_p p5_1 vss sky130_fd_pr__res_high_po_0p69 l=48.93 $ branch 5, 32 x 48.93 um for 782250 ohm
XRp5_2 p5_1 p5_2 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_3 p5_2 p5_3 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_4 p5_3 p5_4 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_5 p5_4 p5_5 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_6 p5_5 p5_6 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_7 p5_6 p5_7 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_8 p5_7 p5_8 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_9 p5_8 p5_9 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_10 p5_9 p5_10 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_11 p5_10 p5_11 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_12 p5_11 p5_12 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_13 p5_12 p5_13 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_14 p5_13 p5_14 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_15 p5_14 p5_15 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_16 p5_15 p5_16 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_17 p5_16 p5_17 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_18 p5_17 p5_18 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_19 p5_18 p5_19 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_20 p5_19 p5_20 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_21 p5_20 p5_21 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_22 p5_21 p5_22 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_23 p5_22 p5_23 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_24 p5_23 p5_24 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_25 p5_24 p5_25 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_26 p5_25 p5_26 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_27 p5_26 p5_27 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_28 p5_27 p5_28 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_29 p5_28 p5_29 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_30 p5_29 p5_30 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_31 p5_30 p5_31 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRp5_32 p5_31 rp5 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XMsp5n rp5 en5 sum_p well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsp5p rp5 en5_b sum_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRp6_1 step_p p6_1 vss sky130_fd_pr__res_high_po_0p69 l=52.55 $ branch 6, 32 x 52.55 um for 839244 ohm
XRp6_2 p6_1 p6_2 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_3 p6_2 p6_3 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_4 p6_3 p6_4 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_5 p6_4 p6_5 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_6 p6_5 p6_6 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_7 p6_6 p6_7 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_8 p6_7 p6_8 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_9 p6_8 p6_9 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_10 p6_9 p6_10 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_11 p6_10 p6_11 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_12 p6_11 p6_12 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_13 p6_12 p6_13 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_14 p6_13 p6_14 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_15 p6_14 p6_15 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_16 p6_15 p6_16 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_17 p6_16 p6_17 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_18 p6_17 p6_18 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_19 p6_18 p6_19 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_20 p6_19 p6_20 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_21 p6_20 p6_21 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_22 p6_21 p6_22 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_23 p6_22 p6_23 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_24 p6_23 p6_24 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_25 p6_24 p6_25 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_26 p6_25 p6_26 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_27 p6_26 p6_27 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_28 p6_27 p6_28 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_29 p6_28 p6_29 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_30 p6_29 p6_30 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_31 p6_30 p6_31 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRp6_32 p6_31 rp6 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XMsp6n rp6 en6 sum_p well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsp6p rp6 en6_b sum_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRn_1 step_n n_1 vss sky130_fd_pr__res_high_po w=1.41 l=15.05 $ main leg, 16 x 15.05 um for 59888 ohm
XRn_2 n_1 n_2 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_3 n_2 n_3 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_4 n_3 n_4 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_5 n_4 n_5 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_6 n_5 n_6 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_7 n_6 n_7 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_8 n_7 n_8 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_9 n_8 n_9 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_10 n_9 n_10 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_11 n_10 n_11 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_12 n_11 n_12 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_13 n_12 n_13 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_14 n_13 n_14 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_15 n_14 n_15 vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn_16 n_15 sum_n vss sky130_fd_pr__res_high_po w=1.41 l=15.05
XRn0_1 step_n n0_1 vss sky130_fd_pr__res_high_po_0p69 l=68.94 $ branch 0, 16 x 68.94 um for 548493 ohm
XRn0_2 n0_1 n0_2 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_3 n0_2 n0_3 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_4 n0_3 n0_4 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_5 n0_4 n0_5 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_6 n0_5 n0_6 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_7 n0_6 n0_7 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_8 n0_7 n0_8 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_9 n0_8 n0_9 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_10 n0_9 n0_10 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_11 n0_10 n0_11 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_12 n0_11 n0_12 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_13 n0_12 n0_13 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_14 n0_13 n0_14 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_15 n0_14 n0_15 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XRn0_16 n0_15 rn0 vss sky130_fd_pr__res_high_po_0p69 l=68.94
XMsn0n rn0 en0 sum_n well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsn0p rn0 en0_b sum_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRn1_1 step_n n1_1 vss sky130_fd_pr__res_high_po_0p69 l=36.65 $ branch 1, 32 x 36.65 um for 589149 ohm
XRn1_2 n1_1 n1_2 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_3 n1_2 n1_3 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_4 n1_3 n1_4 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_5 n1_4 n1_5 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_6 n1_5 n1_6 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_7 n1_6 n1_7 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_8 n1_7 n1_8 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_9 n1_8 n1_9 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_10 n1_9 n1_10 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_11 n1_10 n1_11 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_12 n1_11 n1_12 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_13 n1_12 n1_13 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_14 n1_13 n1_14 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_15 n1_14 n1_15 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_16 n1_15 n1_16 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_17 n1_16 n1_17 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_18 n1_17 n1_18 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_19 n1_18 n1_19 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_20 n1_19 n1_20 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_21 n1_20 n1_21 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_22 n1_21 n1_22 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_23 n1_22 n1_23 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_24 n1_23 n1_24 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_25 n1_24 n1_25 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_26 n1_25 n1_26 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_27 n1_26 n1_27 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_28 n1_27 n1_28 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_29 n1_28 n1_29 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_30 n1_29 n1_30 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_31 n1_30 n1_31 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XRn1_32 n1_31 rn1 vss sky130_fd_pr__res_high_po_0p69 l=36.65
XMsn1n rn1 en1 sum_n well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsn1p rn1 en1_b sum_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRn2_1 step_n n2_1 vss sky130_fd_pr__res_high_po_0p69 l=39.42 $ branch 2, 32 x 39.42 um for 632647 ohm
XRn2_2 n2_1 n2_2 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_3 n2_2 n2_3 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_4 n2_3 n2_4 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_5 n2_4 n2_5 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_6 n2_5 n2_6 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_7 n2_6 n2_7 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_8 n2_7 n2_8 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_9 n2_8 n2_9 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_10 n2_9 n2_10 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_11 n2_10 n2_11 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_12 n2_11 n2_12 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_13 n2_12 n2_13 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_14 n2_13 n2_14 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_15 n2_14 n2_15 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_16 n2_15 n2_16 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_17 n2_16 n2_17 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_18 n2_17 n2_18 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_19 n2_18 n2_19 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_20 n2_19 n2_20 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_21 n2_20 n2_21 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_22 n2_21 n2_22 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_23 n2_22 n2_23 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_24 n2_23 n2_24 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_25 n2_24 n2_25 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_26 n2_25 n2_26 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_27 n2_26 n2_27 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_28 n2_27 n2_28 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_29 n2_28 n2_29 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_30 n2_29 n2_30 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_31 n2_30 n2_31 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XRn2_32 n2_31 rn2 vss sky130_fd_pr__res_high_po_0p69 l=39.42
XMsn2n rn2 en2 sum_n well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsn2p rn2 en2_b sum_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRn3_1 step_n n3_1 vss sky130_fd_pr__res_high_po_0p69 l=42.38 $ branch 3, 32 x 42.38 um for 679187 ohm
XRn3_2 n3_1 n3_2 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_3 n3_2 n3_3 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_4 n3_3 n3_4 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_5 n3_4 n3_5 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_6 n3_5 n3_6 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_7 n3_6 n3_7 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_8 n3_7 n3_8 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_9 n3_8 n3_9 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_10 n3_9 n3_10 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_11 n3_10 n3_11 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_12 n3_11 n3_12 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_13 n3_12 n3_13 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_14 n3_13 n3_14 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_15 n3_14 n3_15 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_16 n3_15 n3_16 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_17 n3_16 n3_17 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_18 n3_17 n3_18 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_19 n3_18 n3_19 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_20 n3_19 n3_20 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_21 n3_20 n3_21 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_22 n3_21 n3_22 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_23 n3_22 n3_23 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_24 n3_23 n3_24 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_25 n3_24 n3_25 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_26 n3_25 n3_26 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_27 n3_26 n3_27 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_28 n3_27 n3_28 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_29 n3_28 n3_29 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_30 n3_29 n3_30 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_31 n3_30 n3_31 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XRn3_32 n3_31 rn3 vss sky130_fd_pr__res_high_po_0p69 l=42.38
XMsn3n rn3 en3 sum_n well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsn3p rn3 en3_b sum_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRn4_1 step_n n4_1 vss sky130_fd_pr__res_high_po_0p69 l=45.54 $ branch 4, 32 x 45.54 um for 728979 ohm
XRn4_2 n4_1 n4_2 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_3 n4_2 n4_3 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_4 n4_3 n4_4 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_5 n4_4 n4_5 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_6 n4_5 n4_6 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_7 n4_6 n4_7 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_8 n4_7 n4_8 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_9 n4_8 n4_9 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_10 n4_9 n4_10 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_11 n4_10 n4_11 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_12 n4_11 n4_12 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_13 n4_12 n4_13 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_14 n4_13 n4_14 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_15 n4_14 n4_15 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_16 n4_15 n4_16 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_17 n4_16 n4_17 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_18 n4_17 n4_18 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_19 n4_18 n4_19 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_20 n4_19 n4_20 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_21 n4_20 n4_21 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_22 n4_21 n4_22 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_23 n4_22 n4_23 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_24 n4_23 n4_24 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_25 n4_24 n4_25 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_26 n4_25 n4_26 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_27 n4_26 n4_27 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_28 n4_27 n4_28 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_29 n4_28 n4_29 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_30 n4_29 n4_30 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_31 n4_30 n4_31 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XRn4_32 n4_31 rn4 vss sky130_fd_pr__res_high_po_0p69 l=45.54
XMsn4n rn4 en4 sum_n well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsn4p rn4 en4_b sum_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRn5_1 step_n n5_1 vss sky130_fd_pr__res_high_po_0p69 l=48.93 $ branch 5, 32 x 48.93 um for 782250 ohm
XRn5_2 n5_1 n5_2 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_3 n5_2 n5_3 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_4 n5_3 n5_4 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_5 n5_4 n5_5 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_6 n5_5 n5_6 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_7 n5_6 n5_7 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_8 n5_7 n5_8 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_9 n5_8 n5_9 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_10 n5_9 n5_10 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_11 n5_10 n5_11 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_12 n5_11 n5_12 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_13 n5_12 n5_13 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_14 n5_13 n5_14 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_15 n5_14 n5_15 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_16 n5_15 n5_16 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_17 n5_16 n5_17 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_18 n5_17 n5_18 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_19 n5_18 n5_19 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_20 n5_19 n5_20 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_21 n5_20 n5_21 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_22 n5_21 n5_22 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_23 n5_22 n5_23 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_24 n5_23 n5_24 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_25 n5_24 n5_25 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_26 n5_25 n5_26 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_27 n5_26 n5_27 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_28 n5_27 n5_28 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_29 n5_28 n5_29 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_30 n5_29 n5_30 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_31 n5_30 n5_31 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XRn5_32 n5_31 rn5 vss sky130_fd_pr__res_high_po_0p69 l=48.93
XMsn5n rn5 en5 sum_n well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsn5p rn5 en5_b sum_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L
XRn6_1 step_n n6_1 vss sky130_fd_pr__res_high_po_0p69 l=52.55 $ branch 6, 32 x 52.55 um for 839244 ohm
XRn6_2 n6_1 n6_2 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_3 n6_2 n6_3 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_4 n6_3 n6_4 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_5 n6_4 n6_5 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_6 n6_5 n6_6 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_7 n6_6 n6_7 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_8 n6_7 n6_8 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_9 n6_8 n6_9 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_10 n6_9 n6_10 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_11 n6_10 n6_11 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_12 n6_11 n6_12 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_13 n6_12 n6_13 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_14 n6_13 n6_14 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_15 n6_14 n6_15 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_16 n6_15 n6_16 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_17 n6_16 n6_17 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_18 n6_17 n6_18 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_19 n6_18 n6_19 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_20 n6_19 n6_20 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_21 n6_20 n6_21 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_22 n6_21 n6_22 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_23 n6_22 n6_23 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_24 n6_23 n6_24 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_25 n6_24 n6_25 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_26 n6_25 n6_26 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_27 n6_26 n6_27 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_28 n6_27 n6_28 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_29 n6_28 n6_29 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_30 n6_29 n6_30 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_31 n6_30 n6_31 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XRn6_32 n6_31 rn6 vss sky130_fd_pr__res_high_po_0p69 l=52.55
XMsn6n rn6 en6 sum_n well sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1/16 of the sections' switch
XMsn6p rn6 en6_b sum_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrowest pfet, lengthened to 1/16 of W/L

* integrating capacitors
XCp_1 outn sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ 24 pF, the sections' unit
XCp_2 outn sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCp_3 outn sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCp_4 outn sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCp_5 outn sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCp_6 outn sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCp_7 outn sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCp_8 outn sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCn_1 outp sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ 24 pF, the sections' unit
XCn_2 outp sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCn_3 outp sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCn_4 outp sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCn_5 outp sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCn_6 outp sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCn_7 outp sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCn_8 outp sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57

* reset switches across the capacitors, two sections' units each, to clear 24 pF in the 8 reset periods
XMresetpn outn int_reset sum_p well sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMresetpp outn reset_b sum_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMresetnn outp int_reset sum_n well sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMresetnp outp reset_b sum_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* step and threshold divider
* Vs and the threshold are both fractions of vdd from res_high_po strings, so the
* decision rests on RC against the clock alone. The hold switch shorts the step
* taps, so both resistor inputs sit at one level. It is wide because what is left
* across it integrates for the hold periods on either side of every step. The
* loads of both strings return to vcm, not to the strings, so the strings' supply
* switch does move the ratio. At 40/0.15 um it leaked 1.6 uA at ff_hot while idle,
* and at 40/0.5 um the trip at ff_hot moved by 0.07 of a step, so it is wide and long.
XMdiv_on div_top run_b vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6 $ wide for a small drop
XRstep_top_1 div_top step_p vss sky130_fd_pr__res_high_po w=1.41 l=18.48 $ step string, 1 x 18.48 um for 4533 ohm
XRstep_mid_1 step_p step_n vss sky130_fd_pr__res_high_po w=1.41 l=11.53 $ 2 Vs, 1 x 11.53 um for 2934 ohm
XRstep_bottom_1 step_n vss vss sky130_fd_pr__res_high_po w=1.41 l=18.48 $ step string, 1 x 18.48 um for 4533 ohm
XRth_top_1 div_top thp vss sky130_fd_pr__res_high_po w=1.41 l=19.35 $ threshold string, 1 x 19.35 um for 4734 ohm
XRth_mid_1 thp thn vss sky130_fd_pr__res_high_po w=1.41 l=44.52 $ threshold, 1 x 44.52 um for 10532 ohm
XRth_bottom_1 thn vss vss sky130_fd_pr__res_high_po w=1.41 l=19.35 $ threshold string, 1 x 19.35 um for 4734 ohm
XMholdn step_p step_b step_n well sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ five of the sections' switch units
XMholdp step_p int_step step_n vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6

* idle levels, every node to vss while run is low
XMidle_outp outp run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMidle_outn outn run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMidle_stepp step_p run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMidle_stepn step_n run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
Cwire_outp outp vss 40f
Cwire_outn outn vss 40f
Cwire_sum_p sum_p vss 30f
Cwire_sum_n sum_n vss 30f

.ends rosbiq_tune_replica
