* a ring deck whose loads are printed as 99.92 and 100.08 fF, inside the check's 0.1%
xdut vdd vss en vc vref ibias outp outn ring_vco
cloadp outp vss 0.09992p
cloadn outn 0 100.08f
.end
