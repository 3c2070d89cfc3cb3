* a ring deck with its 50 fF loads and a wiring stand-in left on OUTP
xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 50f
cloadn outn 0 50f
cwire3p outp 0 173.9f
.end
