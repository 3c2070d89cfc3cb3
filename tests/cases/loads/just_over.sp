* a ring deck whose OUTP carries 100.2 fF
xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 100.2f
cloadn outn 0 100f
.end
