* rosbiq_biquad2: second Tow-Thomas section, f0 4.362 MHz and Q 0.8534 in the 5 MHz range
* Written by spice/sections.py from its value table. Edit the table and run it again.

.subckt rosbiq_biquad2 inp inn outp outn vcm range trim2 trim1 trim0 ibias1 ibias2 vdd vss

* integrators
XOA1 sum_p sum_n band_p band_n vcm ibias1 vdd vss rosbiq_opamp
XOA2 int_p int_n outp outn vcm ibias2 vdd vss rosbiq_opamp

* thermometer decoder and range inverter
XDEC trim2 trim1 trim0 range en0 en1 en2 en3 en4 en5 en6 en0_b en1_b en2_b en3_b en4_b en5_b en6_b range_b vdd vss rosbiq_decoder

* Each trimmed resistor is a main leg of 0.7896 of the nominal conductance and
* branches 0 to 6 of 0.0826, 0.0773, 0.0722, 0.0675, 0.0631, 0.0590, 0.0551, each switched by one
* transmission gate (20 um nfet on en, 5 um pfet on en_b). Code c turns
* branches 0 to c - 1 off, so the levels step by 6.98% of resistance. Each branch is
* shortened by its switch's tt on-resistance.
* Segments are at most 75 um, as the array draws them, and each one's
* head (278 ohm at 1.41 um, 392 ohm at 0.69 um) is counted, since LVS
* compares only the summed length.

* R1, 3010 ohm nominal, equal to R for unity gain
XR1p_1 inp sum_n vss sky130_fd_pr__res_high_po w=1.41 l=15.35 $ main leg, 1 x 15.35 um for 3812 ohm
XR1p0_1 inp r1p0 vss sky130_fd_pr__res_high_po_0p69 l=73.05 $ branch 0, 1 x 73.05 um for 36306 ohm
XMs1p0n r1p0 en0 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.2% of the branch at ss, 1.62 V, -40 C
XMs1p0p r1p0 en0_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1p1_1 inp r1p1_1 vss sky130_fd_pr__res_high_po_0p69 l=38.72 $ branch 1, 2 x 38.72 um for 38849 ohm
XR1p1_2 r1p1_1 r1p1 vss sky130_fd_pr__res_high_po_0p69 l=38.72
XMs1p1n r1p1 en1 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.0% of the branch at ss, 1.62 V, -40 C
XMs1p1p r1p1 en1_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1p2_1 inp r1p2_1 vss sky130_fd_pr__res_high_po_0p69 l=41.48 $ branch 2, 2 x 41.48 um for 41569 ohm
XR1p2_2 r1p2_1 r1p2 vss sky130_fd_pr__res_high_po_0p69 l=41.48
XMs1p2n r1p2 en2 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8% of the branch at ss, 1.62 V, -40 C
XMs1p2p r1p2 en2_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1p3_1 inp r1p3_1 vss sky130_fd_pr__res_high_po_0p69 l=44.44 $ branch 3, 2 x 44.44 um for 44479 ohm
XR1p3_2 r1p3_1 r1p3 vss sky130_fd_pr__res_high_po_0p69 l=44.44
XMs1p3n r1p3 en3 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.6% of the branch at ss, 1.62 V, -40 C
XMs1p3p r1p3 en3_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1p4_1 inp r1p4_1 vss sky130_fd_pr__res_high_po_0p69 l=47.61 $ branch 4, 2 x 47.61 um for 47593 ohm
XR1p4_2 r1p4_1 r1p4 vss sky130_fd_pr__res_high_po_0p69 l=47.61
XMs1p4n r1p4 en4 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5% of the branch at ss, 1.62 V, -40 C
XMs1p4p r1p4 en4_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1p5_1 inp r1p5_1 vss sky130_fd_pr__res_high_po_0p69 l=51 $ branch 5, 2 x 51.00 um for 50924 ohm
XR1p5_2 r1p5_1 r1p5 vss sky130_fd_pr__res_high_po_0p69 l=51
XMs1p5n r1p5 en5 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.3% of the branch at ss, 1.62 V, -40 C
XMs1p5p r1p5 en5_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1p6_1 inp r1p6_1 vss sky130_fd_pr__res_high_po_0p69 l=54.62 $ branch 6, 2 x 54.62 um for 54487 ohm
XR1p6_2 r1p6_1 r1p6 vss sky130_fd_pr__res_high_po_0p69 l=54.62
XMs1p6n r1p6 en6 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.1% of the branch at ss, 1.62 V, -40 C
XMs1p6p r1p6 en6_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1n_1 inn sum_p vss sky130_fd_pr__res_high_po w=1.41 l=15.35 $ main leg, 1 x 15.35 um for 3812 ohm
XR1n0_1 inn r1n0 vss sky130_fd_pr__res_high_po_0p69 l=73.05 $ branch 0, 1 x 73.05 um for 36306 ohm
XMs1n0n r1n0 en0 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.2% of the branch at ss, 1.62 V, -40 C
XMs1n0p r1n0 en0_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1n1_1 inn r1n1_1 vss sky130_fd_pr__res_high_po_0p69 l=38.72 $ branch 1, 2 x 38.72 um for 38849 ohm
XR1n1_2 r1n1_1 r1n1 vss sky130_fd_pr__res_high_po_0p69 l=38.72
XMs1n1n r1n1 en1 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.0% of the branch at ss, 1.62 V, -40 C
XMs1n1p r1n1 en1_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1n2_1 inn r1n2_1 vss sky130_fd_pr__res_high_po_0p69 l=41.48 $ branch 2, 2 x 41.48 um for 41569 ohm
XR1n2_2 r1n2_1 r1n2 vss sky130_fd_pr__res_high_po_0p69 l=41.48
XMs1n2n r1n2 en2 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8% of the branch at ss, 1.62 V, -40 C
XMs1n2p r1n2 en2_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1n3_1 inn r1n3_1 vss sky130_fd_pr__res_high_po_0p69 l=44.44 $ branch 3, 2 x 44.44 um for 44479 ohm
XR1n3_2 r1n3_1 r1n3 vss sky130_fd_pr__res_high_po_0p69 l=44.44
XMs1n3n r1n3 en3 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.6% of the branch at ss, 1.62 V, -40 C
XMs1n3p r1n3 en3_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1n4_1 inn r1n4_1 vss sky130_fd_pr__res_high_po_0p69 l=47.61 $ branch 4, 2 x 47.61 um for 47593 ohm
XR1n4_2 r1n4_1 r1n4 vss sky130_fd_pr__res_high_po_0p69 l=47.61
XMs1n4n r1n4 en4 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5% of the branch at ss, 1.62 V, -40 C
XMs1n4p r1n4 en4_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1n5_1 inn r1n5_1 vss sky130_fd_pr__res_high_po_0p69 l=51 $ branch 5, 2 x 51.00 um for 50924 ohm
XR1n5_2 r1n5_1 r1n5 vss sky130_fd_pr__res_high_po_0p69 l=51
XMs1n5n r1n5 en5 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.3% of the branch at ss, 1.62 V, -40 C
XMs1n5p r1n5 en5_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1n6_1 inn r1n6_1 vss sky130_fd_pr__res_high_po_0p69 l=54.62 $ branch 6, 2 x 54.62 um for 54487 ohm
XR1n6_2 r1n6_1 r1n6 vss sky130_fd_pr__res_high_po_0p69 l=54.62
XMs1n6n r1n6 en6 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.1% of the branch at ss, 1.62 V, -40 C
XMs1n6p r1n6 en6_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* RQ, 2569 ohm nominal, sets Q
XRQp_1 band_p sum_n vss sky130_fd_pr__res_high_po w=1.41 l=12.92 $ main leg, 1 x 12.92 um for 3253 ohm
XRQp0_1 band_p rqp0 vss sky130_fd_pr__res_high_po_0p69 l=62.19 $ branch 0, 1 x 62.19 um for 30966 ohm
XMsQp0n rqp0 en0 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.8% of the branch at ss, 1.62 V, -40 C
XMsQp0p rqp0 en0_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQp1_1 band_p rqp1 vss sky130_fd_pr__res_high_po_0p69 l=66.61 $ branch 1, 1 x 66.61 um for 33136 ohm
XMsQp1n rqp1 en1 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.5% of the branch at ss, 1.62 V, -40 C
XMsQp1p rqp1 en1_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQp2_1 band_p rqp2 vss sky130_fd_pr__res_high_po_0p69 l=71.33 $ branch 2, 1 x 71.33 um for 35458 ohm
XMsQp2n rqp2 en2 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.3% of the branch at ss, 1.62 V, -40 C
XMsQp2p rqp2 en2_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQp3_1 band_p rqp3_1 vss sky130_fd_pr__res_high_po_0p69 l=37.79 $ branch 3, 2 x 37.79 um for 37941 ohm
XRQp3_2 rqp3_1 rqp3 vss sky130_fd_pr__res_high_po_0p69 l=37.79
XMsQp3n rqp3 en3 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.1% of the branch at ss, 1.62 V, -40 C
XMsQp3p rqp3 en3_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQp4_1 band_p rqp4_1 vss sky130_fd_pr__res_high_po_0p69 l=40.5 $ branch 4, 2 x 40.50 um for 40599 ohm
XRQp4_2 rqp4_1 rqp4 vss sky130_fd_pr__res_high_po_0p69 l=40.5
XMsQp4n rqp4 en4 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9% of the branch at ss, 1.62 V, -40 C
XMsQp4p rqp4 en4_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQp5_1 band_p rqp5_1 vss sky130_fd_pr__res_high_po_0p69 l=43.39 $ branch 5, 2 x 43.39 um for 43441 ohm
XRQp5_2 rqp5_1 rqp5 vss sky130_fd_pr__res_high_po_0p69 l=43.39
XMsQp5n rqp5 en5 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.7% of the branch at ss, 1.62 V, -40 C
XMsQp5p rqp5 en5_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQp6_1 band_p rqp6_1 vss sky130_fd_pr__res_high_po_0p69 l=46.48 $ branch 6, 2 x 46.48 um for 46482 ohm
XRQp6_2 rqp6_1 rqp6 vss sky130_fd_pr__res_high_po_0p69 l=46.48
XMsQp6n rqp6 en6 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5% of the branch at ss, 1.62 V, -40 C
XMsQp6p rqp6 en6_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQn_1 band_n sum_p vss sky130_fd_pr__res_high_po w=1.41 l=12.92 $ main leg, 1 x 12.92 um for 3253 ohm
XRQn0_1 band_n rqn0 vss sky130_fd_pr__res_high_po_0p69 l=62.19 $ branch 0, 1 x 62.19 um for 30966 ohm
XMsQn0n rqn0 en0 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.8% of the branch at ss, 1.62 V, -40 C
XMsQn0p rqn0 en0_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQn1_1 band_n rqn1 vss sky130_fd_pr__res_high_po_0p69 l=66.61 $ branch 1, 1 x 66.61 um for 33136 ohm
XMsQn1n rqn1 en1 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.5% of the branch at ss, 1.62 V, -40 C
XMsQn1p rqn1 en1_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQn2_1 band_n rqn2 vss sky130_fd_pr__res_high_po_0p69 l=71.33 $ branch 2, 1 x 71.33 um for 35458 ohm
XMsQn2n rqn2 en2 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.3% of the branch at ss, 1.62 V, -40 C
XMsQn2p rqn2 en2_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQn3_1 band_n rqn3_1 vss sky130_fd_pr__res_high_po_0p69 l=37.79 $ branch 3, 2 x 37.79 um for 37941 ohm
XRQn3_2 rqn3_1 rqn3 vss sky130_fd_pr__res_high_po_0p69 l=37.79
XMsQn3n rqn3 en3 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.1% of the branch at ss, 1.62 V, -40 C
XMsQn3p rqn3 en3_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQn4_1 band_n rqn4_1 vss sky130_fd_pr__res_high_po_0p69 l=40.5 $ branch 4, 2 x 40.50 um for 40599 ohm
XRQn4_2 rqn4_1 rqn4 vss sky130_fd_pr__res_high_po_0p69 l=40.5
XMsQn4n rqn4 en4 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.9% of the branch at ss, 1.62 V, -40 C
XMsQn4p rqn4 en4_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQn5_1 band_n rqn5_1 vss sky130_fd_pr__res_high_po_0p69 l=43.39 $ branch 5, 2 x 43.39 um for 43441 ohm
XRQn5_2 rqn5_1 rqn5 vss sky130_fd_pr__res_high_po_0p69 l=43.39
XMsQn5n rqn5 en5 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.7% of the branch at ss, 1.62 V, -40 C
XMsQn5p rqn5 en5_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRQn6_1 band_n rqn6_1 vss sky130_fd_pr__res_high_po_0p69 l=46.48 $ branch 6, 2 x 46.48 um for 46482 ohm
XRQn6_2 rqn6_1 rqn6 vss sky130_fd_pr__res_high_po_0p69 l=46.48
XMsQn6n rqn6 en6 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5% of the branch at ss, 1.62 V, -40 C
XMsQn6p rqn6 en6_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* R2, 3010 ohm nominal, sets f0 with C
XR2p_1 band_p int_n vss sky130_fd_pr__res_high_po w=1.41 l=15.35 $ main leg, 1 x 15.35 um for 3812 ohm
XR2p0_1 band_p r2p0 vss sky130_fd_pr__res_high_po_0p69 l=73.05 $ branch 0, 1 x 73.05 um for 36306 ohm
XMs2p0n r2p0 en0 int_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.2% of the branch at ss, 1.62 V, -40 C
XMs2p0p r2p0 en0_b int_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2p1_1 band_p r2p1_1 vss sky130_fd_pr__res_high_po_0p69 l=38.72 $ branch 1, 2 x 38.72 um for 38849 ohm
XR2p1_2 r2p1_1 r2p1 vss sky130_fd_pr__res_high_po_0p69 l=38.72
XMs2p1n r2p1 en1 int_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.0% of the branch at ss, 1.62 V, -40 C
XMs2p1p r2p1 en1_b int_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2p2_1 band_p r2p2_1 vss sky130_fd_pr__res_high_po_0p69 l=41.48 $ branch 2, 2 x 41.48 um for 41569 ohm
XR2p2_2 r2p2_1 r2p2 vss sky130_fd_pr__res_high_po_0p69 l=41.48
XMs2p2n r2p2 en2 int_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8% of the branch at ss, 1.62 V, -40 C
XMs2p2p r2p2 en2_b int_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2p3_1 band_p r2p3_1 vss sky130_fd_pr__res_high_po_0p69 l=44.44 $ branch 3, 2 x 44.44 um for 44479 ohm
XR2p3_2 r2p3_1 r2p3 vss sky130_fd_pr__res_high_po_0p69 l=44.44
XMs2p3n r2p3 en3 int_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.6% of the branch at ss, 1.62 V, -40 C
XMs2p3p r2p3 en3_b int_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2p4_1 band_p r2p4_1 vss sky130_fd_pr__res_high_po_0p69 l=47.61 $ branch 4, 2 x 47.61 um for 47593 ohm
XR2p4_2 r2p4_1 r2p4 vss sky130_fd_pr__res_high_po_0p69 l=47.61
XMs2p4n r2p4 en4 int_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5% of the branch at ss, 1.62 V, -40 C
XMs2p4p r2p4 en4_b int_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2p5_1 band_p r2p5_1 vss sky130_fd_pr__res_high_po_0p69 l=51 $ branch 5, 2 x 51.00 um for 50924 ohm
XR2p5_2 r2p5_1 r2p5 vss sky130_fd_pr__res_high_po_0p69 l=51
XMs2p5n r2p5 en5 int_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.3% of the branch at ss, 1.62 V, -40 C
XMs2p5p r2p5 en5_b int_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2p6_1 band_p r2p6_1 vss sky130_fd_pr__res_high_po_0p69 l=54.62 $ branch 6, 2 x 54.62 um for 54487 ohm
XR2p6_2 r2p6_1 r2p6 vss sky130_fd_pr__res_high_po_0p69 l=54.62
XMs2p6n r2p6 en6 int_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.1% of the branch at ss, 1.62 V, -40 C
XMs2p6p r2p6 en6_b int_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2n_1 band_n int_p vss sky130_fd_pr__res_high_po w=1.41 l=15.35 $ main leg, 1 x 15.35 um for 3812 ohm
XR2n0_1 band_n r2n0 vss sky130_fd_pr__res_high_po_0p69 l=73.05 $ branch 0, 1 x 73.05 um for 36306 ohm
XMs2n0n r2n0 en0 int_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.2% of the branch at ss, 1.62 V, -40 C
XMs2n0p r2n0 en0_b int_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2n1_1 band_n r2n1_1 vss sky130_fd_pr__res_high_po_0p69 l=38.72 $ branch 1, 2 x 38.72 um for 38849 ohm
XR2n1_2 r2n1_1 r2n1 vss sky130_fd_pr__res_high_po_0p69 l=38.72
XMs2n1n r2n1 en1 int_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.0% of the branch at ss, 1.62 V, -40 C
XMs2n1p r2n1 en1_b int_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2n2_1 band_n r2n2_1 vss sky130_fd_pr__res_high_po_0p69 l=41.48 $ branch 2, 2 x 41.48 um for 41569 ohm
XR2n2_2 r2n2_1 r2n2 vss sky130_fd_pr__res_high_po_0p69 l=41.48
XMs2n2n r2n2 en2 int_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8% of the branch at ss, 1.62 V, -40 C
XMs2n2p r2n2 en2_b int_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2n3_1 band_n r2n3_1 vss sky130_fd_pr__res_high_po_0p69 l=44.44 $ branch 3, 2 x 44.44 um for 44479 ohm
XR2n3_2 r2n3_1 r2n3 vss sky130_fd_pr__res_high_po_0p69 l=44.44
XMs2n3n r2n3 en3 int_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.6% of the branch at ss, 1.62 V, -40 C
XMs2n3p r2n3 en3_b int_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2n4_1 band_n r2n4_1 vss sky130_fd_pr__res_high_po_0p69 l=47.61 $ branch 4, 2 x 47.61 um for 47593 ohm
XR2n4_2 r2n4_1 r2n4 vss sky130_fd_pr__res_high_po_0p69 l=47.61
XMs2n4n r2n4 en4 int_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5% of the branch at ss, 1.62 V, -40 C
XMs2n4p r2n4 en4_b int_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2n5_1 band_n r2n5_1 vss sky130_fd_pr__res_high_po_0p69 l=51 $ branch 5, 2 x 51.00 um for 50924 ohm
XR2n5_2 r2n5_1 r2n5 vss sky130_fd_pr__res_high_po_0p69 l=51
XMs2n5n r2n5 en5 int_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.3% of the branch at ss, 1.62 V, -40 C
XMs2n5p r2n5 en5_b int_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2n6_1 band_n r2n6_1 vss sky130_fd_pr__res_high_po_0p69 l=54.62 $ branch 6, 2 x 54.62 um for 54487 ohm
XR2n6_2 r2n6_1 r2n6 vss sky130_fd_pr__res_high_po_0p69 l=54.62
XMs2n6n r2n6 en6 int_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.1% of the branch at ss, 1.62 V, -40 C
XMs2n6p r2n6 en6_b int_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* R3, 3010 ohm nominal, crossed so that the loop inverts without a third op-amp
XR3p_1 outp sum_p vss sky130_fd_pr__res_high_po w=1.41 l=15.35 $ main leg, 1 x 15.35 um for 3812 ohm
XR3p0_1 outp r3p0 vss sky130_fd_pr__res_high_po_0p69 l=73.05 $ branch 0, 1 x 73.05 um for 36306 ohm
XMs3p0n r3p0 en0 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.2% of the branch at ss, 1.62 V, -40 C
XMs3p0p r3p0 en0_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3p1_1 outp r3p1_1 vss sky130_fd_pr__res_high_po_0p69 l=38.72 $ branch 1, 2 x 38.72 um for 38849 ohm
XR3p1_2 r3p1_1 r3p1 vss sky130_fd_pr__res_high_po_0p69 l=38.72
XMs3p1n r3p1 en1 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.0% of the branch at ss, 1.62 V, -40 C
XMs3p1p r3p1 en1_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3p2_1 outp r3p2_1 vss sky130_fd_pr__res_high_po_0p69 l=41.48 $ branch 2, 2 x 41.48 um for 41569 ohm
XR3p2_2 r3p2_1 r3p2 vss sky130_fd_pr__res_high_po_0p69 l=41.48
XMs3p2n r3p2 en2 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8% of the branch at ss, 1.62 V, -40 C
XMs3p2p r3p2 en2_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3p3_1 outp r3p3_1 vss sky130_fd_pr__res_high_po_0p69 l=44.44 $ branch 3, 2 x 44.44 um for 44479 ohm
XR3p3_2 r3p3_1 r3p3 vss sky130_fd_pr__res_high_po_0p69 l=44.44
XMs3p3n r3p3 en3 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.6% of the branch at ss, 1.62 V, -40 C
XMs3p3p r3p3 en3_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3p4_1 outp r3p4_1 vss sky130_fd_pr__res_high_po_0p69 l=47.61 $ branch 4, 2 x 47.61 um for 47593 ohm
XR3p4_2 r3p4_1 r3p4 vss sky130_fd_pr__res_high_po_0p69 l=47.61
XMs3p4n r3p4 en4 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5% of the branch at ss, 1.62 V, -40 C
XMs3p4p r3p4 en4_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3p5_1 outp r3p5_1 vss sky130_fd_pr__res_high_po_0p69 l=51 $ branch 5, 2 x 51.00 um for 50924 ohm
XR3p5_2 r3p5_1 r3p5 vss sky130_fd_pr__res_high_po_0p69 l=51
XMs3p5n r3p5 en5 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.3% of the branch at ss, 1.62 V, -40 C
XMs3p5p r3p5 en5_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3p6_1 outp r3p6_1 vss sky130_fd_pr__res_high_po_0p69 l=54.62 $ branch 6, 2 x 54.62 um for 54487 ohm
XR3p6_2 r3p6_1 r3p6 vss sky130_fd_pr__res_high_po_0p69 l=54.62
XMs3p6n r3p6 en6 sum_p vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.1% of the branch at ss, 1.62 V, -40 C
XMs3p6p r3p6 en6_b sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3n_1 outn sum_n vss sky130_fd_pr__res_high_po w=1.41 l=15.35 $ main leg, 1 x 15.35 um for 3812 ohm
XR3n0_1 outn r3n0 vss sky130_fd_pr__res_high_po_0p69 l=73.05 $ branch 0, 1 x 73.05 um for 36306 ohm
XMs3n0n r3n0 en0 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.2% of the branch at ss, 1.62 V, -40 C
XMs3n0p r3n0 en0_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3n1_1 outn r3n1_1 vss sky130_fd_pr__res_high_po_0p69 l=38.72 $ branch 1, 2 x 38.72 um for 38849 ohm
XR3n1_2 r3n1_1 r3n1 vss sky130_fd_pr__res_high_po_0p69 l=38.72
XMs3n1n r3n1 en1 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.0% of the branch at ss, 1.62 V, -40 C
XMs3n1p r3n1 en1_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3n2_1 outn r3n2_1 vss sky130_fd_pr__res_high_po_0p69 l=41.48 $ branch 2, 2 x 41.48 um for 41569 ohm
XR3n2_2 r3n2_1 r3n2 vss sky130_fd_pr__res_high_po_0p69 l=41.48
XMs3n2n r3n2 en2 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8% of the branch at ss, 1.62 V, -40 C
XMs3n2p r3n2 en2_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3n3_1 outn r3n3_1 vss sky130_fd_pr__res_high_po_0p69 l=44.44 $ branch 3, 2 x 44.44 um for 44479 ohm
XR3n3_2 r3n3_1 r3n3 vss sky130_fd_pr__res_high_po_0p69 l=44.44
XMs3n3n r3n3 en3 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.6% of the branch at ss, 1.62 V, -40 C
XMs3n3p r3n3 en3_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3n4_1 outn r3n4_1 vss sky130_fd_pr__res_high_po_0p69 l=47.61 $ branch 4, 2 x 47.61 um for 47593 ohm
XR3n4_2 r3n4_1 r3n4 vss sky130_fd_pr__res_high_po_0p69 l=47.61
XMs3n4n r3n4 en4 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5% of the branch at ss, 1.62 V, -40 C
XMs3n4p r3n4 en4_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3n5_1 outn r3n5_1 vss sky130_fd_pr__res_high_po_0p69 l=51 $ branch 5, 2 x 51.00 um for 50924 ohm
XR3n5_2 r3n5_1 r3n5 vss sky130_fd_pr__res_high_po_0p69 l=51
XMs3n5n r3n5 en5 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.3% of the branch at ss, 1.62 V, -40 C
XMs3n5p r3n5 en5_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3n6_1 outn r3n6_1 vss sky130_fd_pr__res_high_po_0p69 l=54.62 $ branch 6, 2 x 54.62 um for 54487 ohm
XR3n6_2 r3n6_1 r3n6 vss sky130_fd_pr__res_high_po_0p69 l=54.62
XMs3n6n r3n6 en6 sum_n vcm sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.1% of the branch at ss, 1.62 V, -40 C
XMs3n6p r3n6 en6_b sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* integrating capacitors, 4 MIM units of 3 pF each
XC1p_1 band_p sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ C1, 12 pF for the 5 MHz range
XC1p_2 band_p sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC1p_3 band_p sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC1p_4 band_p sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC1n_1 band_n sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ C1
XC1n_2 band_n sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC1n_3 band_n sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC1n_4 band_n sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2p_1 outp int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ C2
XC2p_2 outp int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2p_3 outp int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2p_4 outp int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2n_1 outn int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ C2
XC2n_2 outn int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2n_3 outn int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2n_4 outn int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57

* range capacitors, 1.018 C in units 39.26 um wide, switched at the virtual-ground end
XCR1p_1 band_p cr1p sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57 $ 12.22 pF, about doubles C
XCR1p_2 band_p cr1p sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XCR1p_3 band_p cr1p sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XCR1p_4 band_p cr1p sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XMsr1pn cr1p range sum_n vcm sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 12 units, 98 ohm at ss, 1.62 V, -40 C
XMsr1pp cr1p range_b sum_n vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 12 units
XCR1n_1 band_n cr1n sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57 $ 12.22 pF, about doubles C
XCR1n_2 band_n cr1n sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XCR1n_3 band_n cr1n sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XCR1n_4 band_n cr1n sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XMsr1nn cr1n range sum_p vcm sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 12 units, 98 ohm at ss, 1.62 V, -40 C
XMsr1np cr1n range_b sum_p vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 12 units
XCR2p_1 outp cr2p sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57 $ 12.22 pF, about doubles C
XCR2p_2 outp cr2p sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XCR2p_3 outp cr2p sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XCR2p_4 outp cr2p sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XMsr2pn cr2p range int_n vcm sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 12 units, 98 ohm at ss, 1.62 V, -40 C
XMsr2pp cr2p range_b int_n vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 12 units
XCR2n_1 outn cr2n sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57 $ 12.22 pF, about doubles C
XCR2n_2 outn cr2n sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XCR2n_3 outn cr2n sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XCR2n_4 outn cr2n sky130_fd_pr__cap_mim_m3_1 w=39.26 l=38.57
XMsr2nn cr2n range int_p vcm sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 12 units, 98 ohm at ss, 1.62 V, -40 C
XMsr2np cr2n range_b int_p vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 12 units

* phase lead across R3
XCLp outp sum_p sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ 0.75 pF, AC fit of Q at tt
XCLn outn sum_n sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 $ 0.75 pF

.ends rosbiq_biquad2
