* ring VCO power-down bench: EN low, VC at the top of its range
xdut vdd 0 en vc vref ibias outp outn ring_vco
* 100 fF on each output: the ASK switch network with its filter, the loop's limiter and their wiring
cloadp outp 0 100f
cloadn outn 0 100f
vdd vdd 0 {vdd}
ven en 0 0
vvc vc 0 2.5
vref vref 0 0.4
* the reference block's 2 uA follows EN and is drawn from VDD
bref vdd ibias i = 2u * v(en) / {vdd}

.control
op
let idd_off_na = -i(vdd) * 1e9
let ibias_v = v(ibias)
let vdd_v = v(vdd)
print idd_off_na
echo "powerdown: ibias=$&ibias_v vdd=$&vdd_v"
.endc
.end
