* a ring deck with its 100 fF loads and a capacitor left on a stage node inside the ring
xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 100f
cloadn outn 0 100f
cwire1p xdut.n1p 0 156.4f
.end
