* rosbiq_biquad3: third Tow-Thomas section, f0 4.920 MHz and Q 2.629 in the 5 MHz range
* Written by spice/sections.py from its value table. Edit the table and run it again.

.subckt rosbiq_biquad3 inp inn outp outn vcm range trim2 trim1 trim0 ibias1 ibias2 vdd vss

* integrators
XOA1 sum_p sum_n band_p band_n vcm ibias1 vdd vss rosbiq_opamp
XOA2 int_p int_n low_p low_n vcm ibias2 vdd vss rosbiq_opamp

* trim bit inverters
* A branch conducts while its bit is low, and rosbiq_switch conducts on a high gate.
XMen2n en2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMen2p en2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load
XMen1n en1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMen1p en1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load
XMen0n en0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XMen0p en0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static load

* Each trimmed resistor is a main leg of 0.765 of the nominal conductance and
* branches of 0.288, 0.137, 0.066 switched by trim2, trim1 and trim0. The branch
* switches are 4, 2 and 1 units, each under 5% of its branch at ss, 1.62 V,
* -40 C, and the branches are shortened by the switches' tt on-resistance.
* Resistors are 1.41 um wide, where the head adds 221 ohm to the body.

* R1, 2696 ohm nominal, equal to R for unity gain
XR1p inp sum_n vss sky130_fd_pr__res_high_po w=1.41 l=14.09 $ main leg, 3524 ohm
XR1p2 inp r1p2 vss sky130_fd_pr__res_high_po w=1.41 l=39.26 $ 0.288 branch, 9320 ohm
XS1p2_1 r1p2 sum_n en2 vcm vdd vss rosbiq_switch
XS1p2_2 r1p2 sum_n en2 vcm vdd vss rosbiq_switch
XS1p2_3 r1p2 sum_n en2 vcm vdd vss rosbiq_switch
XS1p2_4 r1p2 sum_n en2 vcm vdd vss rosbiq_switch
XR1p1 inp r1p1 vss sky130_fd_pr__res_high_po w=1.41 l=83.88 $ 0.137 branch, 19596 ohm
XS1p1_1 r1p1 sum_n en1 vcm vdd vss rosbiq_switch
XS1p1_2 r1p1 sum_n en1 vcm vdd vss rosbiq_switch
XR1p0 inp r1p0 vss sky130_fd_pr__res_high_po w=1.41 l=175.44 $ 0.066 branch, 40683 ohm
XS1p0_1 r1p0 sum_n en0 vcm vdd vss rosbiq_switch
XR1n inn sum_p vss sky130_fd_pr__res_high_po w=1.41 l=14.09 $ main leg, 3524 ohm
XR1n2 inn r1n2 vss sky130_fd_pr__res_high_po w=1.41 l=39.26 $ 0.288 branch, 9320 ohm
XS1n2_1 r1n2 sum_p en2 vcm vdd vss rosbiq_switch
XS1n2_2 r1n2 sum_p en2 vcm vdd vss rosbiq_switch
XS1n2_3 r1n2 sum_p en2 vcm vdd vss rosbiq_switch
XS1n2_4 r1n2 sum_p en2 vcm vdd vss rosbiq_switch
XR1n1 inn r1n1 vss sky130_fd_pr__res_high_po w=1.41 l=83.88 $ 0.137 branch, 19596 ohm
XS1n1_1 r1n1 sum_p en1 vcm vdd vss rosbiq_switch
XS1n1_2 r1n1 sum_p en1 vcm vdd vss rosbiq_switch
XR1n0 inn r1n0 vss sky130_fd_pr__res_high_po w=1.41 l=175.44 $ 0.066 branch, 40683 ohm
XS1n0_1 r1n0 sum_p en0 vcm vdd vss rosbiq_switch

* RQ, 7087 ohm nominal, sets Q
XRQp band_p sum_n vss sky130_fd_pr__res_high_po w=1.41 l=39.02 $ main leg, 9264 ohm
XRQp2 band_p rqp2 vss sky130_fd_pr__res_high_po w=1.41 l=105.47 $ 0.288 branch, 24567 ohm
XSQp2_1 rqp2 sum_n en2 vcm vdd vss rosbiq_switch
XSQp2_2 rqp2 sum_n en2 vcm vdd vss rosbiq_switch
XSQp2_3 rqp2 sum_n en2 vcm vdd vss rosbiq_switch
XSQp2_4 rqp2 sum_n en2 vcm vdd vss rosbiq_switch
XRQp1 band_p rqp1 vss sky130_fd_pr__res_high_po w=1.41 l=223.06 $ 0.137 branch, 51650 ohm
XSQp1_1 rqp1 sum_n en1 vcm vdd vss rosbiq_switch
XSQp1_2 rqp1 sum_n en1 vcm vdd vss rosbiq_switch
XRQp0 band_p rqp0 vss sky130_fd_pr__res_high_po w=1.41 l=464.34 $ 0.066 branch, 107218 ohm
XSQp0_1 rqp0 sum_n en0 vcm vdd vss rosbiq_switch
XRQn band_n sum_p vss sky130_fd_pr__res_high_po w=1.41 l=39.02 $ main leg, 9264 ohm
XRQn2 band_n rqn2 vss sky130_fd_pr__res_high_po w=1.41 l=105.47 $ 0.288 branch, 24567 ohm
XSQn2_1 rqn2 sum_p en2 vcm vdd vss rosbiq_switch
XSQn2_2 rqn2 sum_p en2 vcm vdd vss rosbiq_switch
XSQn2_3 rqn2 sum_p en2 vcm vdd vss rosbiq_switch
XSQn2_4 rqn2 sum_p en2 vcm vdd vss rosbiq_switch
XRQn1 band_n rqn1 vss sky130_fd_pr__res_high_po w=1.41 l=223.06 $ 0.137 branch, 51650 ohm
XSQn1_1 rqn1 sum_p en1 vcm vdd vss rosbiq_switch
XSQn1_2 rqn1 sum_p en1 vcm vdd vss rosbiq_switch
XRQn0 band_n rqn0 vss sky130_fd_pr__res_high_po w=1.41 l=464.34 $ 0.066 branch, 107218 ohm
XSQn0_1 rqn0 sum_p en0 vcm vdd vss rosbiq_switch

* R2, 2696 ohm nominal, sets f0 with C
XR2p band_p int_n vss sky130_fd_pr__res_high_po w=1.41 l=14.09 $ main leg, 3524 ohm
XR2p2 band_p r2p2 vss sky130_fd_pr__res_high_po w=1.41 l=39.26 $ 0.288 branch, 9320 ohm
XS2p2_1 r2p2 int_n en2 vcm vdd vss rosbiq_switch
XS2p2_2 r2p2 int_n en2 vcm vdd vss rosbiq_switch
XS2p2_3 r2p2 int_n en2 vcm vdd vss rosbiq_switch
XS2p2_4 r2p2 int_n en2 vcm vdd vss rosbiq_switch
XR2p1 band_p r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=83.88 $ 0.137 branch, 19596 ohm
XS2p1_1 r2p1 int_n en1 vcm vdd vss rosbiq_switch
XS2p1_2 r2p1 int_n en1 vcm vdd vss rosbiq_switch
XR2p0 band_p r2p0 vss sky130_fd_pr__res_high_po w=1.41 l=175.44 $ 0.066 branch, 40683 ohm
XS2p0_1 r2p0 int_n en0 vcm vdd vss rosbiq_switch
XR2n band_n int_p vss sky130_fd_pr__res_high_po w=1.41 l=14.09 $ main leg, 3524 ohm
XR2n2 band_n r2n2 vss sky130_fd_pr__res_high_po w=1.41 l=39.26 $ 0.288 branch, 9320 ohm
XS2n2_1 r2n2 int_p en2 vcm vdd vss rosbiq_switch
XS2n2_2 r2n2 int_p en2 vcm vdd vss rosbiq_switch
XS2n2_3 r2n2 int_p en2 vcm vdd vss rosbiq_switch
XS2n2_4 r2n2 int_p en2 vcm vdd vss rosbiq_switch
XR2n1 band_n r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=83.88 $ 0.137 branch, 19596 ohm
XS2n1_1 r2n1 int_p en1 vcm vdd vss rosbiq_switch
XS2n1_2 r2n1 int_p en1 vcm vdd vss rosbiq_switch
XR2n0 band_n r2n0 vss sky130_fd_pr__res_high_po w=1.41 l=175.44 $ 0.066 branch, 40683 ohm
XS2n0_1 r2n0 int_p en0 vcm vdd vss rosbiq_switch

* R3, 2696 ohm nominal, crossed so that the loop inverts without a third op-amp
XR3p low_p sum_p vss sky130_fd_pr__res_high_po w=1.41 l=14.09 $ main leg, 3524 ohm
XR3p2 low_p r3p2 vss sky130_fd_pr__res_high_po w=1.41 l=39.26 $ 0.288 branch, 9320 ohm
XS3p2_1 r3p2 sum_p en2 vcm vdd vss rosbiq_switch
XS3p2_2 r3p2 sum_p en2 vcm vdd vss rosbiq_switch
XS3p2_3 r3p2 sum_p en2 vcm vdd vss rosbiq_switch
XS3p2_4 r3p2 sum_p en2 vcm vdd vss rosbiq_switch
XR3p1 low_p r3p1 vss sky130_fd_pr__res_high_po w=1.41 l=83.88 $ 0.137 branch, 19596 ohm
XS3p1_1 r3p1 sum_p en1 vcm vdd vss rosbiq_switch
XS3p1_2 r3p1 sum_p en1 vcm vdd vss rosbiq_switch
XR3p0 low_p r3p0 vss sky130_fd_pr__res_high_po w=1.41 l=175.44 $ 0.066 branch, 40683 ohm
XS3p0_1 r3p0 sum_p en0 vcm vdd vss rosbiq_switch
XR3n low_n sum_n vss sky130_fd_pr__res_high_po w=1.41 l=14.09 $ main leg, 3524 ohm
XR3n2 low_n r3n2 vss sky130_fd_pr__res_high_po w=1.41 l=39.26 $ 0.288 branch, 9320 ohm
XS3n2_1 r3n2 sum_n en2 vcm vdd vss rosbiq_switch
XS3n2_2 r3n2 sum_n en2 vcm vdd vss rosbiq_switch
XS3n2_3 r3n2 sum_n en2 vcm vdd vss rosbiq_switch
XS3n2_4 r3n2 sum_n en2 vcm vdd vss rosbiq_switch
XR3n1 low_n r3n1 vss sky130_fd_pr__res_high_po w=1.41 l=83.88 $ 0.137 branch, 19596 ohm
XS3n1_1 r3n1 sum_n en1 vcm vdd vss rosbiq_switch
XS3n1_2 r3n1 sum_n en1 vcm vdd vss rosbiq_switch
XR3n0 low_n r3n0 vss sky130_fd_pr__res_high_po w=1.41 l=175.44 $ 0.066 branch, 40683 ohm
XS3n0_1 r3n0 sum_n en0 vcm vdd vss rosbiq_switch

* integrating capacitors
XC1p band_p sum_n sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31 $ 12 pF, 5 MHz range
XC1n band_n sum_p sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31 $ 12 pF
XC2p low_p int_n sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31 $ 12 pF
XC2n low_n int_p sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31 $ 12 pF

* range capacitors, switched at the virtual-ground end
* 16 units keep each range switch under 100 ohm at ss, 1.62 V, -40 C.
XCR1p band_p cr1p sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31 $ 12 pF, doubles C
XSR1p_1 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_2 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_3 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_4 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_5 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_6 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_7 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_8 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_9 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_10 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_11 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_12 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_13 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_14 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_15 cr1p sum_n range vcm vdd vss rosbiq_switch
XSR1p_16 cr1p sum_n range vcm vdd vss rosbiq_switch
XCR1n band_n cr1n sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31 $ 12 pF, doubles C
XSR1n_1 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_2 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_3 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_4 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_5 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_6 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_7 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_8 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_9 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_10 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_11 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_12 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_13 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_14 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_15 cr1n sum_p range vcm vdd vss rosbiq_switch
XSR1n_16 cr1n sum_p range vcm vdd vss rosbiq_switch
XCR2p low_p cr2p sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31 $ 12 pF, doubles C
XSR2p_1 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_2 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_3 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_4 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_5 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_6 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_7 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_8 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_9 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_10 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_11 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_12 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_13 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_14 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_15 cr2p int_n range vcm vdd vss rosbiq_switch
XSR2p_16 cr2p int_n range vcm vdd vss rosbiq_switch
XCR2n low_n cr2n sky130_fd_pr__cap_mim_m3_1 w=77.31 l=77.31 $ 12 pF, doubles C
XSR2n_1 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_2 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_3 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_4 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_5 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_6 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_7 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_8 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_9 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_10 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_11 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_12 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_13 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_14 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_15 cr2n int_p range vcm vdd vss rosbiq_switch
XSR2n_16 cr2n int_p range vcm vdd vss rosbiq_switch

* phase lead across R3
XCLp low_p sum_p sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68 $ 0.44 pF, AC fit of Q at tt
XCLn low_n sum_n sky130_fd_pr__cap_mim_m3_1 w=14.68 l=14.68 $ 0.44 pF

* output isolation, keeps the 2 pF load out of OA2's loop
XRop low_p outp vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 ohm, wide since the head alone is 221 ohm at 1.41 um
XRon low_n outn vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 ohm

* wire loads
Cwire_sum_p sum_p vss 40f
Cwire_sum_n sum_n vss 40f
Cwire_int_p int_p vss 30f
Cwire_int_n int_n vss 30f
Cwire_band_p band_p vss 20f
Cwire_band_n band_n vss 20f
Cwire_low_p low_p vss 20f
Cwire_low_n low_n vss 20f
Cwire_en2 en2 vss 60f
Cwire_en1 en1 vss 40f
Cwire_en0 en0 vss 30f
Cwire_range range vss 80f

.ends rosbiq_biquad3
