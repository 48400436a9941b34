.subckt cell a g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
.ends
