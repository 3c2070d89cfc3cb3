* a ring deck whose OUTN has no load
xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 100f
.end
