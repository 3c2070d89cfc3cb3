* equal fingers, the second continued over three lines
.subckt pair D G S B E H
XA D G S B sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=2.85 ps=20.57 w=10 l=0.5
XB D G S B sky130_fd_pr__pfet_g5v0d10v5
+ ad=1.4 pd=10.28 as=2.85 ps=20.57
+ w=10 l=0.5
.ends pair
