* rosbiq_biquad3: third Tow-Thomas section, f0 4.920 MHz and Q 2.629 in the 5 MHz range
* Written by spice/sections.py from its value table. Edit the table and run it again.

.subckt rosbiq_biquad3 inp inn outp outn vcm range trim2 trim1 trim0 ibias1 ibias2 vdd vss

* integrators
XOA1 sum_p sum_n band_p band_n vcm ibias1 vdd vss rosbiq_opamp
XOA2 int_p int_n low_p low_n vcm ibias2 vdd vss rosbiq_opamp

* trim and range inverters
* A branch conducts while its bit is low, so its nfet takes en and its pfet the bit itself.
XMen2n en2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMen2p en2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load
XMen1n en1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMen1p en1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load
XMen0n en0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMen0p en0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load
XMrangen range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMrangep range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load

* Each trimmed resistor is a main leg of 0.7813 of the nominal conductance and
* branches of 0.3047, 0.1484, 0.0703 switched by trim2, trim1 and trim0 through
* transmission gates of 4, 2 and 1 units (15 um nfet, 5 um pfet each). Each
* branch is shortened by its switch's tt on-resistance.
* Segments are at most 60 um, as the array draws them, and each one's
* 278 ohm head is counted, since LVS compares only the summed length.

* R1, 2669 ohm nominal, equal to R for unity gain
XR1p_1 inp sum_n vss sky130_fd_pr__res_high_po w=1.41 l=13.62 $ main leg, 1 x 13.62 um for 3416 ohm
XR1p2_1 inp r1p2 vss sky130_fd_pr__res_high_po w=1.41 l=36.65 $ bit 2 branch, 1 x 36.65 um for 8718 ohm
XMs1p2n r1p2 en2 sum_n vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs1p2p r1p2 trim2 sum_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR1p1_1 inp r1p1_1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66 $ bit 1 branch, 2 x 37.66 um for 17903 ohm
XR1p1_2 r1p1_1 r1p1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66
XMs1p1n r1p1 en1 sum_n vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs1p1p r1p1 trim1 sum_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR1p0_1 inp r1p0_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.5 $ bit 0 branch, 3 x 53.50 um for 37801 ohm
XR1p0_2 r1p0_1 r1p0_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XR1p0_3 r1p0_2 r1p0 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XMs1p0n r1p0 en0 sum_n vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs1p0p r1p0 trim0 sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
XR1n_1 inn sum_p vss sky130_fd_pr__res_high_po w=1.41 l=13.62 $ main leg, 1 x 13.62 um for 3416 ohm
XR1n2_1 inn r1n2 vss sky130_fd_pr__res_high_po w=1.41 l=36.65 $ bit 2 branch, 1 x 36.65 um for 8718 ohm
XMs1n2n r1n2 en2 sum_p vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs1n2p r1n2 trim2 sum_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR1n1_1 inn r1n1_1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66 $ bit 1 branch, 2 x 37.66 um for 17903 ohm
XR1n1_2 r1n1_1 r1n1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66
XMs1n1n r1n1 en1 sum_p vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs1n1p r1n1 trim1 sum_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR1n0_1 inn r1n0_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.5 $ bit 0 branch, 3 x 53.50 um for 37801 ohm
XR1n0_2 r1n0_1 r1n0_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XR1n0_3 r1n0_2 r1n0 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XMs1n0n r1n0 en0 sum_p vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs1n0p r1n0 trim0 sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit

* RQ, 7016 ohm nominal, sets Q
XRQp_1 band_p sum_n vss sky130_fd_pr__res_high_po w=1.41 l=37.78 $ main leg, 1 x 37.78 um for 8980 ohm
XRQp2_1 band_p rqp2_1 vss sky130_fd_pr__res_high_po w=1.41 l=48.7 $ bit 2 branch, 2 x 48.70 um for 22986 ohm
XRQp2_2 rqp2_1 rqp2 vss sky130_fd_pr__res_high_po w=1.41 l=48.7
XMsQp2n rqp2 en2 sum_n vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMsQp2p rqp2 trim2 sum_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XRQp1_1 band_p rqp1_1 vss sky130_fd_pr__res_high_po w=1.41 l=50.03 $ bit 1 branch, 4 x 50.03 um for 47198 ohm
XRQp1_2 rqp1_1 rqp1_2 vss sky130_fd_pr__res_high_po w=1.41 l=50.03
XRQp1_3 rqp1_2 rqp1_3 vss sky130_fd_pr__res_high_po w=1.41 l=50.03
XRQp1_4 rqp1_3 rqp1 vss sky130_fd_pr__res_high_po w=1.41 l=50.03
XMsQp1n rqp1 en1 sum_n vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMsQp1p rqp1 trim1 sum_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XRQp0_1 band_p rqp0_1 vss sky130_fd_pr__res_high_po w=1.41 l=52.87 $ bit 0 branch, 8 x 52.87 um for 99642 ohm
XRQp0_2 rqp0_1 rqp0_2 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQp0_3 rqp0_2 rqp0_3 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQp0_4 rqp0_3 rqp0_4 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQp0_5 rqp0_4 rqp0_5 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQp0_6 rqp0_5 rqp0_6 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQp0_7 rqp0_6 rqp0_7 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQp0_8 rqp0_7 rqp0 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XMsQp0n rqp0 en0 sum_n vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMsQp0p rqp0 trim0 sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
XRQn_1 band_n sum_p vss sky130_fd_pr__res_high_po w=1.41 l=37.78 $ main leg, 1 x 37.78 um for 8980 ohm
XRQn2_1 band_n rqn2_1 vss sky130_fd_pr__res_high_po w=1.41 l=48.7 $ bit 2 branch, 2 x 48.70 um for 22986 ohm
XRQn2_2 rqn2_1 rqn2 vss sky130_fd_pr__res_high_po w=1.41 l=48.7
XMsQn2n rqn2 en2 sum_p vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMsQn2p rqn2 trim2 sum_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XRQn1_1 band_n rqn1_1 vss sky130_fd_pr__res_high_po w=1.41 l=50.03 $ bit 1 branch, 4 x 50.03 um for 47198 ohm
XRQn1_2 rqn1_1 rqn1_2 vss sky130_fd_pr__res_high_po w=1.41 l=50.03
XRQn1_3 rqn1_2 rqn1_3 vss sky130_fd_pr__res_high_po w=1.41 l=50.03
XRQn1_4 rqn1_3 rqn1 vss sky130_fd_pr__res_high_po w=1.41 l=50.03
XMsQn1n rqn1 en1 sum_p vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMsQn1p rqn1 trim1 sum_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XRQn0_1 band_n rqn0_1 vss sky130_fd_pr__res_high_po w=1.41 l=52.87 $ bit 0 branch, 8 x 52.87 um for 99642 ohm
XRQn0_2 rqn0_1 rqn0_2 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQn0_3 rqn0_2 rqn0_3 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQn0_4 rqn0_3 rqn0_4 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQn0_5 rqn0_4 rqn0_5 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQn0_6 rqn0_5 rqn0_6 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQn0_7 rqn0_6 rqn0_7 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XRQn0_8 rqn0_7 rqn0 vss sky130_fd_pr__res_high_po w=1.41 l=52.87
XMsQn0n rqn0 en0 sum_p vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMsQn0p rqn0 trim0 sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit

* R2, 2669 ohm nominal, sets f0 with C
XR2p_1 band_p int_n vss sky130_fd_pr__res_high_po w=1.41 l=13.62 $ main leg, 1 x 13.62 um for 3416 ohm
XR2p2_1 band_p r2p2 vss sky130_fd_pr__res_high_po w=1.41 l=36.65 $ bit 2 branch, 1 x 36.65 um for 8718 ohm
XMs2p2n r2p2 en2 int_n vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs2p2p r2p2 trim2 int_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR2p1_1 band_p r2p1_1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66 $ bit 1 branch, 2 x 37.66 um for 17903 ohm
XR2p1_2 r2p1_1 r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66
XMs2p1n r2p1 en1 int_n vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs2p1p r2p1 trim1 int_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR2p0_1 band_p r2p0_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.5 $ bit 0 branch, 3 x 53.50 um for 37801 ohm
XR2p0_2 r2p0_1 r2p0_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XR2p0_3 r2p0_2 r2p0 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XMs2p0n r2p0 en0 int_n vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs2p0p r2p0 trim0 int_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
XR2n_1 band_n int_p vss sky130_fd_pr__res_high_po w=1.41 l=13.62 $ main leg, 1 x 13.62 um for 3416 ohm
XR2n2_1 band_n r2n2 vss sky130_fd_pr__res_high_po w=1.41 l=36.65 $ bit 2 branch, 1 x 36.65 um for 8718 ohm
XMs2n2n r2n2 en2 int_p vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs2n2p r2n2 trim2 int_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR2n1_1 band_n r2n1_1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66 $ bit 1 branch, 2 x 37.66 um for 17903 ohm
XR2n1_2 r2n1_1 r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66
XMs2n1n r2n1 en1 int_p vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs2n1p r2n1 trim1 int_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR2n0_1 band_n r2n0_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.5 $ bit 0 branch, 3 x 53.50 um for 37801 ohm
XR2n0_2 r2n0_1 r2n0_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XR2n0_3 r2n0_2 r2n0 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XMs2n0n r2n0 en0 int_p vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs2n0p r2n0 trim0 int_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit

* R3, 2669 ohm nominal, crossed so that the loop inverts without a third op-amp
XR3p_1 low_p sum_p vss sky130_fd_pr__res_high_po w=1.41 l=13.62 $ main leg, 1 x 13.62 um for 3416 ohm
XR3p2_1 low_p r3p2 vss sky130_fd_pr__res_high_po w=1.41 l=36.65 $ bit 2 branch, 1 x 36.65 um for 8718 ohm
XMs3p2n r3p2 en2 sum_p vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs3p2p r3p2 trim2 sum_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR3p1_1 low_p r3p1_1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66 $ bit 1 branch, 2 x 37.66 um for 17903 ohm
XR3p1_2 r3p1_1 r3p1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66
XMs3p1n r3p1 en1 sum_p vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs3p1p r3p1 trim1 sum_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR3p0_1 low_p r3p0_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.5 $ bit 0 branch, 3 x 53.50 um for 37801 ohm
XR3p0_2 r3p0_1 r3p0_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XR3p0_3 r3p0_2 r3p0 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XMs3p0n r3p0 en0 sum_p vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs3p0p r3p0 trim0 sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
XR3n_1 low_n sum_n vss sky130_fd_pr__res_high_po w=1.41 l=13.62 $ main leg, 1 x 13.62 um for 3416 ohm
XR3n2_1 low_n r3n2 vss sky130_fd_pr__res_high_po w=1.41 l=36.65 $ bit 2 branch, 1 x 36.65 um for 8718 ohm
XMs3n2n r3n2 en2 sum_n vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs3n2p r3n2 trim2 sum_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR3n1_1 low_n r3n1_1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66 $ bit 1 branch, 2 x 37.66 um for 17903 ohm
XR3n1_2 r3n1_1 r3n1 vss sky130_fd_pr__res_high_po w=1.41 l=37.66
XMs3n1n r3n1 en1 sum_n vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs3n1p r3n1 trim1 sum_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR3n0_1 low_n r3n0_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.5 $ bit 0 branch, 3 x 53.50 um for 37801 ohm
XR3n0_2 r3n0_1 r3n0_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XR3n0_3 r3n0_2 r3n0 vss sky130_fd_pr__res_high_po w=1.41 l=53.5
XMs3n0n r3n0 en0 sum_n vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs3n0p r3n0 trim0 sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit

* integrating capacitors, 4 MIM units of 3 pF each
XC1p_1 band_p sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ C1, 12 pF for the 5 MHz range
XC1p_2 band_p sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC1p_3 band_p sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC1p_4 band_p sum_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC1n_1 band_n sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ C1
XC1n_2 band_n sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC1n_3 band_n sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC1n_4 band_n sum_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2p_1 low_p int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ C2
XC2p_2 low_p int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2p_3 low_p int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2p_4 low_p int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2n_1 low_n int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ C2
XC2n_2 low_n int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2n_3 low_n int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2n_4 low_n int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57

* range capacitors, switched at the virtual-ground end
XCR1p_1 band_p cr1p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ 12 pF, doubles C
XCR1p_2 band_p cr1p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR1p_3 band_p cr1p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR1p_4 band_p cr1p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XMsr1pn cr1p range sum_n vcm sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 16 units, under 100 ohm at ss, 1.62 V, -40 C
XMsr1pp cr1p range_b sum_n vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 16 units
XCR1n_1 band_n cr1n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ 12 pF, doubles C
XCR1n_2 band_n cr1n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR1n_3 band_n cr1n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR1n_4 band_n cr1n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XMsr1nn cr1n range sum_p vcm sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 16 units, under 100 ohm at ss, 1.62 V, -40 C
XMsr1np cr1n range_b sum_p vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 16 units
XCR2p_1 low_p cr2p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ 12 pF, doubles C
XCR2p_2 low_p cr2p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR2p_3 low_p cr2p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR2p_4 low_p cr2p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XMsr2pn cr2p range int_n vcm sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 16 units, under 100 ohm at ss, 1.62 V, -40 C
XMsr2pp cr2p range_b int_n vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 16 units
XCR2n_1 low_n cr2n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ 12 pF, doubles C
XCR2n_2 low_n cr2n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR2n_3 low_n cr2n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR2n_4 low_n cr2n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XMsr2nn cr2n range int_p vcm sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 16 units, under 100 ohm at ss, 1.62 V, -40 C
XMsr2np cr2n range_b int_p vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 16 units

* phase lead across R3
XCLp low_p sum_p sky130_fd_pr__cap_mim_m3_1 w=16.57 l=16.57 $ 0.56 pF, AC fit of Q at tt
XCLn low_n sum_n sky130_fd_pr__cap_mim_m3_1 w=16.57 l=16.57 $ 0.56 pF

* output isolation, keeps the 2 pF load out of OA2's loop
XRop low_p outp vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 ohm, wide since the head alone is 221 ohm at 1.41 um
XRon low_n outn vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 ohm

.ends rosbiq_biquad3
