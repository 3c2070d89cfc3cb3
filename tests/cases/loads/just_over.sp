* a ring deck whose OUTP carries 50.1 fF
xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 50.1f
cloadn outn 0 50f
.end
