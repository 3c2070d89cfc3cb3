* a ring deck whose load is an expression, which the check does not evaluate
.param cl=100f
xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 {cl}
cloadn outn 0 100f
.end
