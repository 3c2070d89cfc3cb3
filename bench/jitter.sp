* ring VCO jitter bench: the block at the VC that gives 20 MHz, started from EN rising, for bench/jitter.py
* bench/jitter.py sets vcx, adds the seeded noise sources and the control section of each run, and reads
* ring_vco's nets from this file's xdut line
.param ton=50n
xdut vdd 0 en vc vref ibias outp outn ring_vco
* 100 fF on each output: the ASK switch network with its filter, the loop's limiter and their wiring
cloadp outp 0 100f
cloadn outn 0 100f
vdd vdd 0 {vdd}
* EN is high in the operating point and rises after ton in a transient
ven en 0 dc {vdd} pwl(0 0 {ton} 0 {ton+2n} {vdd})
vvc vc 0 {vcx}
vref vref 0 0.4
* the reference block's 2 uA follows EN and is drawn from VDD
bref vdd ibias i = 2u * v(en) / {vdd}
