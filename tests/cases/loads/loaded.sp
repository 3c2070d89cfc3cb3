* a ring deck with both loads, one of them in two parts and one on a continuation line
xdut vdd 0 en vc vref ibias p n
+ ring_vco
cloadp p 0 100f
cln1 0 n 40fF
cln2 n gnd 60e-15
vdd vdd 0 3.3
.end
