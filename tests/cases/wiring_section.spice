* a small section as Magic extracts it, with its wiring capacitors
.subckt rosbiq_biquad9 inp inn sum_p sum_n int_p int_n vss
X0 inp sum_n vss sky130_fd_pr__res_high_po_1p41 l=10
X1 inn sum_p vss sky130_fd_pr__res_high_po_1p41 l=10
Cw0 sum_p sum_n 1e-14
Cw1 sum_p vss 9e-14
Cw2 sum_n vss 8e-14
C3 int_p vss 50f
C4 int_n vss 0.052p
.ends rosbiq_biquad9
