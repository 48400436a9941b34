.subckt cell a b vss
X0 a b vss sky130_fd_pr__res_high_po_1p41 l=10
C0 a vss 1.5f
.ends
