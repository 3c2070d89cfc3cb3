* ring VCO power-down bench: EN low, VC at the top of its range
xdut vdd 0 en vc vref ibias outp outn ring_vco
* the ASK switch network's 50 fF on each output
cloadp outp 0 50f
cloadn outn 0 50f
* wiring stand-ins: each stage node's cell wiring and route allowance from vco/sizing.toml, until the
* ring is laid out and extracted
cwire1p xdut.n1p 0 156.4f
cwire1n xdut.n1n 0 156.7f
cwire2p xdut.n2p 0 160.4f
cwire2n xdut.n2n 0 160.7f
cwire3p outp 0 173.9f
cwire3n outn 0 174.1f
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
