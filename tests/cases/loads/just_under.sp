* a ring deck whose OUTN carries 99.8 fF
xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 100f
cloadn outn 0 99.8f
.end
