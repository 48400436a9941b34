* rosbiq_biquad1: first Tow-Thomas section, f0 3.724 MHz and Q 0.5332 in the 5 MHz range
* Written by spice/sections.py from its value table. Edit the table and run it again.

.subckt rosbiq_biquad1 inp inn outp outn vcm range trim2 trim1 trim0 ibias1 ibias2 vdd vss

* integrators
XOA1 sum_p sum_n band_p band_n vcm ibias1 vdd vss rosbiq_opamp_wired
XOA2 int_p int_n outp outn vcm ibias2 vdd vss rosbiq_opamp_wired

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

* R1, 2526 ohm nominal, with the 1 kohm source it makes R
XR1p_1 inp sum_n vss sky130_fd_pr__res_high_po w=1.41 l=12.83 $ main leg, 1 x 12.83 um for 3233 ohm
XR1p2_1 inp r1p2 vss sky130_fd_pr__res_high_po w=1.41 l=34.61 $ bit 2 branch, 1 x 34.61 um for 8249 ohm
XMs1p2n r1p2 en2 sum_n vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs1p2p r1p2 trim2 sum_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR1p1_1 inp r1p1_1 vss sky130_fd_pr__res_high_po w=1.41 l=35.57 $ bit 1 branch, 2 x 35.57 um for 16940 ohm
XR1p1_2 r1p1_1 r1p1 vss sky130_fd_pr__res_high_po w=1.41 l=35.57
XMs1p1n r1p1 en1 sum_n vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs1p1p r1p1 trim1 sum_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR1p0_1 inp r1p0_1 vss sky130_fd_pr__res_high_po w=1.41 l=50.56 $ bit 0 branch, 3 x 50.56 um for 35769 ohm
XR1p0_2 r1p0_1 r1p0_2 vss sky130_fd_pr__res_high_po w=1.41 l=50.56
XR1p0_3 r1p0_2 r1p0 vss sky130_fd_pr__res_high_po w=1.41 l=50.56
XMs1p0n r1p0 en0 sum_n vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs1p0p r1p0 trim0 sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
XR1n_1 inn sum_p vss sky130_fd_pr__res_high_po w=1.41 l=12.83 $ main leg, 1 x 12.83 um for 3233 ohm
XR1n2_1 inn r1n2 vss sky130_fd_pr__res_high_po w=1.41 l=34.61 $ bit 2 branch, 1 x 34.61 um for 8249 ohm
XMs1n2n r1n2 en2 sum_p vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs1n2p r1n2 trim2 sum_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR1n1_1 inn r1n1_1 vss sky130_fd_pr__res_high_po w=1.41 l=35.57 $ bit 1 branch, 2 x 35.57 um for 16940 ohm
XR1n1_2 r1n1_1 r1n1 vss sky130_fd_pr__res_high_po w=1.41 l=35.57
XMs1n1n r1n1 en1 sum_p vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs1n1p r1n1 trim1 sum_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR1n0_1 inn r1n0_1 vss sky130_fd_pr__res_high_po w=1.41 l=50.56 $ bit 0 branch, 3 x 50.56 um for 35769 ohm
XR1n0_2 r1n0_1 r1n0_2 vss sky130_fd_pr__res_high_po w=1.41 l=50.56
XR1n0_3 r1n0_2 r1n0 vss sky130_fd_pr__res_high_po w=1.41 l=50.56
XMs1n0n r1n0 en0 sum_p vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs1n0p r1n0 trim0 sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit

* RQ, 1880 ohm nominal, sets Q
XRQp_1 band_p sum_n vss sky130_fd_pr__res_high_po w=1.41 l=9.24 $ main leg, 1 x 9.24 um for 2406 ohm
XRQp2_1 band_p rqp2 vss sky130_fd_pr__res_high_po w=1.41 l=25.41 $ bit 2 branch, 1 x 25.41 um for 6130 ohm
XMsQp2n rqp2 en2 sum_n vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMsQp2p rqp2 trim2 sum_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XRQp1_1 band_p rqp1 vss sky130_fd_pr__res_high_po w=1.41 l=53.45 $ bit 1 branch, 1 x 53.45 um for 12588 ohm
XMsQp1n rqp1 en1 sum_n vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMsQp1p rqp1 trim1 sum_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XRQp0_1 band_p rqp0_1 vss sky130_fd_pr__res_high_po w=1.41 l=56.5 $ bit 0 branch, 2 x 56.50 um for 26581 ohm
XRQp0_2 rqp0_1 rqp0 vss sky130_fd_pr__res_high_po w=1.41 l=56.5
XMsQp0n rqp0 en0 sum_n vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMsQp0p rqp0 trim0 sum_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
XRQn_1 band_n sum_p vss sky130_fd_pr__res_high_po w=1.41 l=9.24 $ main leg, 1 x 9.24 um for 2406 ohm
XRQn2_1 band_n rqn2 vss sky130_fd_pr__res_high_po w=1.41 l=25.41 $ bit 2 branch, 1 x 25.41 um for 6130 ohm
XMsQn2n rqn2 en2 sum_p vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMsQn2p rqn2 trim2 sum_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XRQn1_1 band_n rqn1 vss sky130_fd_pr__res_high_po w=1.41 l=53.45 $ bit 1 branch, 1 x 53.45 um for 12588 ohm
XMsQn1n rqn1 en1 sum_p vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMsQn1p rqn1 trim1 sum_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XRQn0_1 band_n rqn0_1 vss sky130_fd_pr__res_high_po w=1.41 l=56.5 $ bit 0 branch, 2 x 56.50 um for 26581 ohm
XRQn0_2 rqn0_1 rqn0 vss sky130_fd_pr__res_high_po w=1.41 l=56.5
XMsQn0n rqn0 en0 sum_p vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMsQn0p rqn0 trim0 sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit

* R2, 3526 ohm nominal, sets f0 with C
XR2p_1 band_p int_n vss sky130_fd_pr__res_high_po w=1.41 l=18.39 $ main leg, 1 x 18.39 um for 4513 ohm
XR2p2_1 band_p r2p2 vss sky130_fd_pr__res_high_po w=1.41 l=48.86 $ bit 2 branch, 1 x 48.86 um for 11531 ohm
XMs2p2n r2p2 en2 int_n vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs2p2p r2p2 trim2 int_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR2p1_1 band_p r2p1_1 vss sky130_fd_pr__res_high_po w=1.41 l=50.2 $ bit 1 branch, 2 x 50.20 um for 23679 ohm
XR2p1_2 r2p1_1 r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=50.2
XMs2p1n r2p1 en1 int_n vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs2p1p r2p1 trim1 int_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR2p0_1 band_p r2p0_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.06 $ bit 0 branch, 4 x 53.06 um for 49993 ohm
XR2p0_2 r2p0_1 r2p0_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XR2p0_3 r2p0_2 r2p0_3 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XR2p0_4 r2p0_3 r2p0 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XMs2p0n r2p0 en0 int_n vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs2p0p r2p0 trim0 int_n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
XR2n_1 band_n int_p vss sky130_fd_pr__res_high_po w=1.41 l=18.39 $ main leg, 1 x 18.39 um for 4513 ohm
XR2n2_1 band_n r2n2 vss sky130_fd_pr__res_high_po w=1.41 l=48.86 $ bit 2 branch, 1 x 48.86 um for 11531 ohm
XMs2n2n r2n2 en2 int_p vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs2n2p r2n2 trim2 int_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR2n1_1 band_n r2n1_1 vss sky130_fd_pr__res_high_po w=1.41 l=50.2 $ bit 1 branch, 2 x 50.20 um for 23679 ohm
XR2n1_2 r2n1_1 r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=50.2
XMs2n1n r2n1 en1 int_p vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs2n1p r2n1 trim1 int_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR2n0_1 band_n r2n0_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.06 $ bit 0 branch, 4 x 53.06 um for 49993 ohm
XR2n0_2 r2n0_1 r2n0_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XR2n0_3 r2n0_2 r2n0_3 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XR2n0_4 r2n0_3 r2n0 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XMs2n0n r2n0 en0 int_p vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs2n0p r2n0 trim0 int_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit

* R3, 3526 ohm nominal, crossed so that the loop inverts without a third op-amp
XR3p_1 outp sum_p vss sky130_fd_pr__res_high_po w=1.41 l=18.39 $ main leg, 1 x 18.39 um for 4513 ohm
XR3p2_1 outp r3p2 vss sky130_fd_pr__res_high_po w=1.41 l=48.86 $ bit 2 branch, 1 x 48.86 um for 11531 ohm
XMs3p2n r3p2 en2 sum_p vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs3p2p r3p2 trim2 sum_p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR3p1_1 outp r3p1_1 vss sky130_fd_pr__res_high_po w=1.41 l=50.2 $ bit 1 branch, 2 x 50.20 um for 23679 ohm
XR3p1_2 r3p1_1 r3p1 vss sky130_fd_pr__res_high_po w=1.41 l=50.2
XMs3p1n r3p1 en1 sum_p vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs3p1p r3p1 trim1 sum_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR3p0_1 outp r3p0_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.06 $ bit 0 branch, 4 x 53.06 um for 49993 ohm
XR3p0_2 r3p0_1 r3p0_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XR3p0_3 r3p0_2 r3p0_3 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XR3p0_4 r3p0_3 r3p0 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XMs3p0n r3p0 en0 sum_p vcm sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1 unit, at most 5.1% of a branch at ss -40 C
XMs3p0p r3p0 trim0 sum_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 unit
XR3n_1 outn sum_n vss sky130_fd_pr__res_high_po w=1.41 l=18.39 $ main leg, 1 x 18.39 um for 4513 ohm
XR3n2_1 outn r3n2 vss sky130_fd_pr__res_high_po w=1.41 l=48.86 $ bit 2 branch, 1 x 48.86 um for 11531 ohm
XMs3n2n r3n2 en2 sum_n vcm sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 4 units, at most 5.1% of a branch at ss -40 C
XMs3n2p r3n2 trim2 sum_n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units
XR3n1_1 outn r3n1_1 vss sky130_fd_pr__res_high_po w=1.41 l=50.2 $ bit 1 branch, 2 x 50.20 um for 23679 ohm
XR3n1_2 r3n1_1 r3n1 vss sky130_fd_pr__res_high_po w=1.41 l=50.2
XMs3n1n r3n1 en1 sum_n vcm sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 units, at most 5.1% of a branch at ss -40 C
XMs3n1p r3n1 trim1 sum_n vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 units
XR3n0_1 outn r3n0_1 vss sky130_fd_pr__res_high_po w=1.41 l=53.06 $ bit 0 branch, 4 x 53.06 um for 49993 ohm
XR3n0_2 r3n0_1 r3n0_2 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XR3n0_3 r3n0_2 r3n0_3 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
XR3n0_4 r3n0_3 r3n0 vss sky130_fd_pr__res_high_po w=1.41 l=53.06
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
XC2p_1 outp int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ C2
XC2p_2 outp int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2p_3 outp int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2p_4 outp int_n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2n_1 outn int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ C2
XC2n_2 outn int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2n_3 outn int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XC2n_4 outn int_p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57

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
XCR2p_1 outp cr2p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ 12 pF, doubles C
XCR2p_2 outp cr2p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR2p_3 outp cr2p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR2p_4 outp cr2p sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XMsr2pn cr2p range int_n vcm sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 16 units, under 100 ohm at ss, 1.62 V, -40 C
XMsr2pp cr2p range_b int_n vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 16 units
XCR2n_1 outn cr2n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57 $ 12 pF, doubles C
XCR2n_2 outn cr2n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR2n_3 outn cr2n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XCR2n_4 outn cr2n sky130_fd_pr__cap_mim_m3_1 w=38.57 l=38.57
XMsr2nn cr2n range int_p vcm sky130_fd_pr__nfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6 $ 16 units, under 100 ohm at ss, 1.62 V, -40 C
XMsr2np cr2n range_b int_p vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 16 units

* phase lead across R3
XCLp outp sum_p sky130_fd_pr__cap_mim_m3_1 w=23.29 l=23.29 $ 1.1 pF, AC fit of Q at tt
XCLn outn sum_n sky130_fd_pr__cap_mim_m3_1 w=23.29 l=23.29 $ 1.1 pF

* wire loads
Cwire_sum_p sum_p vss 834f
Cwire_sum_n sum_n vss 865f
Cwire_int_p int_p vss 678f
Cwire_int_n int_n vss 648f
Cwire_band_p band_p vss 648f
Cwire_band_n band_n vss 623f
Cwire_low_p outp vss 672f
Cwire_low_n outn vss 703f
Cwire_en2 en2 vss 183f
Cwire_en1 en1 vss 148f
Cwire_en0 en0 vss 121f
Cwire_range range vss 326f
Cwire_range_b range_b vss 266f

.ends rosbiq_biquad1
