* ring VCO pushing bench: the VC for 20 MHz at the corner's supply, then the frequency at that VC with VDD 0.1 V above and below it, each run from EN rising
* vsup is the supply of a run; it starts at the corner's and is stepped with alterparam
.param ton=50n
.param vsup={vdd}
xdut vdd 0 en vc vref ibias outp outn ring_vco
* 100 fF on each output: the ASK switch network with its filter, the loop's limiter and their wiring
cloadp outp 0 100f
cloadn outn 0 100f
vdd vdd 0 {vsup}
ven en 0 pwl(0 0 {ton} 0 {ton+2n} {vsup})
vvc vc 0 1.5
vref vref 0 0.4
* the reference block's 2 uA follows EN and is drawn from VDD
bref vdd ibias i = 2u * v(en) / {vsup}

.control
set wr_singlescale
set wr_vecnames
setplot const

* coarse pass at the corner's supply over the VC that gives 20 MHz at the five corners (1.21 to
* 1.75 V on the extracted block); every window starts after the start-up at the slowest corner
let coarse_vc = vector(5)
let coarse_vc[0] = 1.0
let coarse_vc[1] = 1.3
let coarse_vc[2] = 1.6
let coarse_vc[3] = 1.9
let coarse_vc[4] = 2.2
let coarse_f = 0 * vector(5)
let nominal = 0
let fseek = 0
let k = 0
while k < 5
  let vcx = coarse_vc[k]
  alter vvc dc = $&vcx
  tran 0.5n 2.2u
  let d = v(outp) - v(outn)
  let t_first = 0
  let t_sixth = 0
  let dmax = 0
  let dmin = 0
  meas tran t_first when d=0 rise=1 from=1.6u
  meas tran t_sixth when d=0 rise=6 from=1.6u
  meas tran dmax max d from=1.6u
  meas tran dmin min d from=1.6u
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
  let const.nominal = vdd_level
  wrdata coarse_{$&k}.dat v(outp) v(outn) i(vdd) v(en) v(xdut.vbn)
  echo "pushing: run=coarse_$&k vc=$&vcx file=coarse_{$&k}.dat window=1.6e-06 end=2.2e-06 edge=none start=0 meas_f=$&fx ibias_low=$&ibias_low ibias_high=$&ibias_high vdd=$&vdd_level"
  setplot const
  destroy all
  let k = k + 1
end

* 20 MHz between two coarse points, then once more between the run there and the coarse point on
* the other side of 20 MHz
let ft = 20e6
let found = 0
let vcx = 0
let va = 0
let vb = 0
let fa = 0
let fb = 0
let k = 0
while k < 4
  if found = 0
    if coarse_f[k] > 0
      if coarse_f[k + 1] > coarse_f[k]
        if ft >= coarse_f[k]
          if ft <= coarse_f[k + 1]
            let va = coarse_vc[k]
            let vb = coarse_vc[k + 1]
            let fa = coarse_f[k]
            let fb = coarse_f[k + 1]
            let vcx = va + (ft - fa) * (vb - va) / (fb - fa)
            let found = 1
          end
        end
      end
    end
  end
  let k = k + 1
end
if found = 0
  echo "pushing note: 20 MHz lies outside the coarse pass, so the supplies are not stepped"
end

if found = 1
  alter vvc dc = $&vcx
  tran 0.5n 2.2u
  let d = v(outp) - v(outn)
  let t_first = 0
  let t_sixth = 0
  meas tran t_first when d=0 rise=1 from=1.6u
  meas tran t_sixth when d=0 rise=6 from=1.6u
  meas tran ibias_low min v(ibias) from=0 to=45n
  meas tran ibias_high max v(ibias) from=0 to=45n
  meas tran vdd_level avg v(vdd) from=0 to=45n
  let fx = 0
  if t_sixth > t_first
    let fx = 5 / (t_sixth - t_first)
  end
  let const.fseek = fx
  wrdata seek.dat v(outp) v(outn) i(vdd) v(en) v(xdut.vbn)
  echo "pushing: run=seek vc=$&vcx file=seek.dat window=1.6e-06 end=2.2e-06 edge=none start=0 meas_f=$&fx ibias_low=$&ibias_low ibias_high=$&ibias_high vdd=$&vdd_level"
  setplot const
  destroy all
  if fseek > 0
    if fseek < ft
      let va = vcx
      let fa = fseek
    else
      let vb = vcx
      let fb = fseek
    end
    let vcx = va + (ft - fa) * (vb - va) / (fb - fa)
  end

  * the three supplies, 0.1 V below and above the corner's, clipped to 2.8 and 3.6 V
  let supplies = vector(3)
  let supplies[0] = nominal - 0.1
  let supplies[1] = nominal
  let supplies[2] = nominal + 0.1
  if supplies[0] < 2.8
    let supplies[0] = 2.8
  end
  if supplies[2] > 3.6
    let supplies[2] = 3.6
  end
  let j = 0
  while j < 3
    let vs = supplies[j]
    alterparam vsup = $&vs
    reset
    alter vvc dc = $&vcx
    tran 0.5n 3.3u
    let d = v(outp) - v(outn)
    let t_first = 0
    let t_last = 0
    meas tran t_first when d=0 rise=1 from=1.8u
    meas tran t_last when d=0 rise=21 from=1.8u
    meas tran ibias_low min v(ibias) from=0 to=45n
    meas tran ibias_high max v(ibias) from=0 to=45n
    meas tran vdd_level avg v(vdd) from=0 to=45n
    let fx = 0
    if t_last > t_first
      let fx = 20 / (t_last - t_first)
    end
    set run = supply_low
    if j = 1
      set run = supply_nominal
    end
    if j = 2
      set run = supply_high
    end
    wrdata {$run}.dat v(outp) v(outn) i(vdd) v(en) v(xdut.vbn)
    echo "pushing: run=$run vc=$&vcx file={$run}.dat window=1.8e-06 end=3.3e-06 edge=none start=0 meas_f=$&fx ibias_low=$&ibias_low ibias_high=$&ibias_high vdd=$&vdd_level"
    setplot const
    destroy all
    let j = j + 1
  end
end
.endc
.end
