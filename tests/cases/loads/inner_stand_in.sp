* a ring deck with its 50 fF loads and a wiring stand-in left on a stage node inside the ring
xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 50f
cloadn outn 0 50f
cwire1p xdut.n1p 0 156.4f
.end
