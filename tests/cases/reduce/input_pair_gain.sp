* input_pair extracted, differential gain
.include kit.spice
.include input_pair.spice
vdd vdd 0 {vdd}
itail vdd tail 25.5u
vinp inp 0 dc 1.2 ac 0.5
vinn inn 0 dc 1.2 ac 0.5 180
rp outp 0 40k
rn outn 0 40k
cp outp 0 50f
cn outn 0 50f
x1 outn outp inp inn tail vdd input_pair
* the operating point is solved tighter than ngspice's default, which leaves the two netlists' gains 0.04% apart
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
ac dec 10 1k 10g
let gain = mag(v(outp) - v(outn))
let phase = 180 / pi * cph(v(outp) - v(outn))
meas ac gain_1k find gain at=1k
meas ac gain_10meg find gain at=10meg
meas ac gain_100meg find gain at=100meg
meas ac gain_1g find gain at=1g
meas ac phase_100meg find phase at=100meg
meas ac phase_1g find phase at=1g
.endc
.end
