* transient run against .noise on one g5v0d10v5 stage
.lib "{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
vdd vdd 0 3.3
vg g 0 dc 1.0 ac 1
rl vdd d 20k
x1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
cl d 0 1p
.control
tran 0.1n 2u 1u
meas tran vmax max v(d)
meas tran vmin min v(d)
let tran_span = vmax - vmin
print tran_span
noise v(d) vg dec 10 1k 1g 1
setplot noise2
print onoise_total
.endc
.end
