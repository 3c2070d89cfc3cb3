* a .subckt closed by a bare .ends
.subckt cell D G S B
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
.ends
