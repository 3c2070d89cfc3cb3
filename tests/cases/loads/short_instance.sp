* a ring instance with seven nodes
xdut vdd 0 en vc vref outp outn ring_vco
cloadp outp 0 100f
cloadn outn 0 100f
.end
