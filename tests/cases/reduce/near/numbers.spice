* numbers in exponent and scale forms
.subckt cell D G S B
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 ad=.14e1 pd=10280m as=+1.4 ps=1.028e+1 w=1e1 l=500m
.ends cell
