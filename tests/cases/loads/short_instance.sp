* a ring instance with seven nodes
xdut vdd 0 en vc vref outp outn ring_vco
cloadp outp 0 50f
cloadn outn 0 50f
.end
