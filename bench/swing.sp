* ring VCO swing bench: in one mismatch sample, a short coarse pass over the typical corner's band, then the band's edges and middle found by interpolation, each run from EN rising
.param ton=50n
xdut vdd 0 en vc vref ibias outp outn ring_vco
* 100 fF on each output: the ASK switch network with its filter, the loop's limiter and their wiring
cloadp outp 0 100f
cloadn outn 0 100f
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ton} 0 {ton+2n} {vdd})
vvc vc 0 1.3
vref vref 0 0.4
* the reference block's 2 uA follows EN and is drawn from VDD
bref vdd ibias i = 2u * v(en) / {vdd}

.control
set wr_singlescale
set wr_vecnames
setplot const

* coarse pass: four VC points that bracket 16 to 24 MHz at tt (about 14 to 27 MHz on the schematic),
* with room for the frequency that mismatch moves
let coarse_vc = vector(4)
let coarse_vc[0] = 1.1
let coarse_vc[1] = 1.3
let coarse_vc[2] = 1.5
let coarse_vc[3] = 1.7
let coarse_f = 0 * vector(4)
let k = 0
while k < 4
  let vcx = coarse_vc[k]
  alter vvc dc = $&vcx
  tran 0.5n 1.6u
  let d = v(outp) - v(outn)
  let t_first = 0
  let t_sixth = 0
  let dmax = 0
  let dmin = 0
  meas tran t_first when d=0 rise=1 from=1.0u
  meas tran t_sixth when d=0 rise=6 from=1.0u
  meas tran dmax max d from=1.0u
  meas tran dmin min d from=1.0u
  meas tran ibias_low min v(ibias) from=0 to=45n
  meas tran ibias_high max v(ibias) from=0 to=45n
  meas tran vdd_level avg v(vdd) from=0 to=45n
  let fx = 0
  if t_sixth > t_first
    if dmax - dmin > 0.05
      let fx = 5 / (t_sixth - t_first)
    end
  end
  let const.coarse_f[k] = fx
  wrdata coarse_{$&k}.dat v(outp) v(outn) i(vdd) v(en) v(xdut.vbn)
  echo "swing: run=coarse_$&k vc=$&vcx file=coarse_{$&k}.dat window=1.0e-06 end=1.6e-06 edge=none start=0 meas_f=$&fx ibias_low=$&ibias_low ibias_high=$&ibias_high vdd=$&vdd_level"
  setplot const
  destroy all
  let k = k + 1
end

* the band's low edge, middle and high edge; the edges are aimed 0.5% inside the band, because a
* straight line between coarse points lands low on the curved low end of f(VC) (the tune bench's
* point for 16.57 MHz at tt came out at 16.53 MHz)
let targets = vector(3)
let targets[0] = 16.08e6
let targets[1] = 20e6
let targets[2] = 23.88e6
let names = vector(3)
let names[0] = 16
let names[1] = 20
let names[2] = 24

let j = 0
while j < 3
  let ft = targets[j]
  let found = 0
  let vcx = 0
  let k = 0
  while k < 3
    let fa = coarse_f[k]
    let fb = coarse_f[k + 1]
    if found = 0
      if fa > 0
        if fb > fa
          if ft >= fa
            if ft <= fb
              let vcx = coarse_vc[k] + (ft - fa) * (coarse_vc[k + 1] - coarse_vc[k]) / (fb - fa)
              let found = 1
            end
          end
        end
      end
    end
    let k = k + 1
  end
  let name = names[j]
  if found = 0
    echo "swing note: target $&ft Hz lies outside the coarse pass, so point_$&name is not run"
  end

  if found = 1
    alter vvc dc = $&vcx
    tran 0.5n 1.8u
    let d = v(outp) - v(outn)
    let t_first = 0
    let t_sixth = 0
    meas tran t_first when d=0 rise=1 from=1.2u
    meas tran t_sixth when d=0 rise=6 from=1.2u
    meas tran ibias_low min v(ibias) from=0 to=45n
    meas tran ibias_high max v(ibias) from=0 to=45n
    meas tran vdd_level avg v(vdd) from=0 to=45n
    let fx = 0
    if t_sixth > t_first
      let fx = 5 / (t_sixth - t_first)
    end
    wrdata point_{$&name}.dat v(outp) v(outn) i(vdd) v(en) v(xdut.vbn)
    echo "swing: run=point_$&name vc=$&vcx file=point_{$&name}.dat window=1.2e-06 end=1.8e-06 edge=none start=0 meas_f=$&fx ibias_low=$&ibias_low ibias_high=$&ibias_high vdd=$&vdd_level"
    setplot const
    destroy all
  end
  let j = j + 1
end
.endc
.end
