* a ring deck whose loads are printed as 49.96 and 50.04 fF, inside the check's 0.1%
xdut vdd vss en vc vref ibias outp outn ring_vco
cloadp outp vss 0.04996p
cloadn outn 0 50.04f
.end
