* ring VCO model bench: the Verilog-A model beside the extracted block, each run started from EN rising at a VC point that the model's fit did not use
xdut vdd 0 en vc vref ibias outp outn ring_vco
* 100 fF on each output: the ASK switch network with its filter, the loop's limiter and their wiring
cloadp outp 0 100f
cloadn outn 0 100f
* the model on a supply and reference of its own, with the same loads and the kit's corner parameters
nmodel vddm 0 en vc vref ibiasm moutp moutn ring_vco_model
cmodelp moutp 0 100f
cmodeln moutn 0 100f
.model ring_vco_model ring_vco_model dvthn={sw_vth0_sky130_fd_pr__nfet_g5v0d10v5} u0n={sw_u0_sky130_fd_pr__nfet_g5v0d10v5}
+ dvthp={sw_vth0_sky130_fd_pr__pfet_g5v0d10v5} u0p={sw_u0_sky130_fd_pr__pfet_g5v0d10v5} cam={sw_cap_mim_ca}
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
ven en 0 pwl(0 0 50n 0 52n {vdd})
vvc vc 0 1.0
vref vref 0 0.4
* the reference block's 2 uA follows EN and is drawn from VDD, once for each
bref vdd ibias i = 2u * v(en) / {vdd}
brefm vddm ibiasm i = 2u * v(en) / {vdd}

.control
set wr_singlescale
set wr_vecnames
setplot const

* the VC points between the fit's, each timed from EN as the tune bench times its first and last in-band runs
let points = vector(4)
let points[0] = 0.75
let points[1] = 1.25
let points[2] = 1.75
let points[3] = 2.25
let k = 0
while k < 4
  let vcx = points[k]
  alter vvc dc = $&vcx
  tran 0.5n 3.2u
  wrdata model_{$&k}.dat v(outp) v(outn) v(moutp) v(moutn) v(en)
  echo "model: run=vc_$&k vc=$&vcx file=model_{$&k}.dat edge=5.0e-08 window=2.2e-06 end=3.2e-06"
  setplot const
  destroy all
  let k = k + 1
end
.endc
.end
