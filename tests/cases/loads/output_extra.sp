* a ring deck with its 100 fF loads and a wiring capacitor added on OUTP
xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 100f
cloadn outn 0 100f
cwire3p outp 0 173.9f
.end
