* rosbiq_comparator: clocked comparator of the replica's output against the threshold taps

.subckt rosbiq_comparator inp inn thp thn strobe run cmp vcm vdd vss

* run complement
XMrunn run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrunp run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold subtraction
* sum_a is the mean of inp and thn, sum_b that of inn and thp, so sum_a - sum_b is half
* of (inp - inn) - (thp - thn). Each input pair then sees only the small difference,
* and the subtraction rests on the match of four resistors, not of two transconductors.
XRsum_ap_1 inp sum_ap_1 vss sky130_fd_pr__res_high_po w=5.73 l=57.55 $ 10 kohm in 3 strips, wide and short, so that it matches and keeps sum_a and sum_b quick
XRsum_ap_2 sum_ap_1 sum_ap_2 vss sky130_fd_pr__res_high_po w=5.73 l=57.55
XRsum_ap_3 sum_ap_2 sum_a vss sky130_fd_pr__res_high_po w=5.73 l=57.55
XRsum_an_1 thn sum_an_1 vss sky130_fd_pr__res_high_po w=5.73 l=57.55 $ 10 kohm in 3 strips
XRsum_an_2 sum_an_1 sum_an_2 vss sky130_fd_pr__res_high_po w=5.73 l=57.55
XRsum_an_3 sum_an_2 sum_a vss sky130_fd_pr__res_high_po w=5.73 l=57.55
XRsum_bn_1 inn sum_bn_1 vss sky130_fd_pr__res_high_po w=5.73 l=57.55 $ 10 kohm in 3 strips
XRsum_bn_2 sum_bn_1 sum_bn_2 vss sky130_fd_pr__res_high_po w=5.73 l=57.55
XRsum_bn_3 sum_bn_2 sum_b vss sky130_fd_pr__res_high_po w=5.73 l=57.55
XRsum_bp_1 thp sum_bp_1 vss sky130_fd_pr__res_high_po w=5.73 l=57.55 $ 10 kohm in 3 strips
XRsum_bp_2 sum_bp_1 sum_bp_2 vss sky130_fd_pr__res_high_po w=5.73 l=57.55
XRsum_bp_3 sum_bp_2 sum_b vss sky130_fd_pr__res_high_po w=5.73 l=57.55

* preamplifier bias while run is high
XMbias_on bias_top run_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for little leakage when off
XRbias_1 bias_top bias_1 vss sky130_fd_pr__res_high_po w=1.41 l=60.67 $ 57 kohm, 20 uA at tt
XRbias_2 bias_1 bias_2 vss sky130_fd_pr__res_high_po w=1.41 l=60.67
XRbias_3 bias_2 bias_3 vss sky130_fd_pr__res_high_po w=1.41 l=60.67
XRbias_4 bias_3 nbias vss sky130_fd_pr__res_high_po w=1.41 l=60.67
XMbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, for a steady copy
XMbias_off nbias run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamplifier, input pair with its body on its source
XMtail ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the diode
XMpre_a pre_a sum_a ptail ptail sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 240 um2 each, their match sets the other half
XMpre_b pre_b sum_b ptail ptail sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ matches XMpre_a
XRload_a_1 vdd load_a_1 vss sky130_fd_pr__res_high_po w=1.41 l=63.92 $ 30 kohm, gain about 10
XRload_a_2 load_a_1 pre_a vss sky130_fd_pr__res_high_po w=1.41 l=63.92
XRload_b_1 vdd load_b_1 vss sky130_fd_pr__res_high_po w=1.41 l=63.92 $ 30 kohm
XRload_b_2 load_b_1 pre_b vss sky130_fd_pr__res_high_po w=1.41 l=63.92

* StrongARM latch, sum_a above sum_b pulls pre_a down and latch_b low
XMsa_tail sa_tail strobe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsa_a sa_da pre_a sa_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its offset divides by the preamp's gain
XMsa_b sa_db pre_b sa_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMsa_na latch_a latch_b sa_da vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsa_nb latch_b latch_a sa_db vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsa_pa latch_a latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsa_pb latch_b latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsa_ra latch_a strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa_rb latch_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa_rda sa_da strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa_rdb sa_db strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch outputs buffered alike
* Each latch side drives one inverter and nothing else. With the output latch's
* gates on the latch sides, their load followed cmp and gave about 9 mV of
* hysteresis at the latch's input at tt.
XMset_n set latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMset_p set latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclr_n clear latch_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclr_p clear latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch, holds cmp between strobes and is cleared while run is low
XMqb_n1 q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqb_n2 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqb_p1 qb_x set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqb_p2 q_b q qb_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq_n1 q clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq_n2 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq_n3 q run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq_p1 q_x clear vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMq_p2 q_y q_b q_x vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMq_p3 q run_b q_y vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output buffer
XMbuf1n q_buf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbuf1p q_buf q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbuf2n cmp q_buf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMbuf2p cmp q_buf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring
Cwire_sum_a sum_a vss 20f
Cwire_sum_b sum_b vss 20f
Cwire_cmp cmp vss 10f

.ends rosbiq_comparator
