* a ring deck whose load lies between the outputs and not to ground
xdut vdd 0 en vc vref ibias outp outn ring_vco
cload outp outn 200f
.end
