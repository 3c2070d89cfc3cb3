* reduced by wurlay.reduce from mixed.spice: 11 devices before, 7 after
* mixed, as Magic writes it with a few additions
.subckt mixed OUTN OUTP INP INN TAIL VDD TOP BOT
X0 TAIL VDD TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.85 pd=20.57 as=50.6 ps=370.12 w=10 l=0.5
X1 TAIL INP OUTN VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5 m=3 mult=3
X2 TAIL INN OUTP VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5 m=2 mult=2
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* a comment between fingers
* a comment inside a continued finger
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X6 OUTN INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.6
X7 TAIL VDD TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.85 pd=20.57 as=0 ps=0 w=10 l=0.5 m=2 mult=2

Cw0 INN INP 6.42456e-15
Cw1 OUTN OUTP
+ 5.35783e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mixed
