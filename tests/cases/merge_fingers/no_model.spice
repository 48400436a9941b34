.subckt cell a g vss
X0 a g vss vss w=2 l=0.5 sky130_fd_pr__nfet_01v8
.ends
