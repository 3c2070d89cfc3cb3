* a ring deck whose OUTN carries 49.9 fF
xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 50f
cloadn outn 0 49.9f
.end
