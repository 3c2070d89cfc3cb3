* ring VCO tune bench: coarse VC pass, in-band points placed by frequency, start-up and restart
.param ton=50n toff=1 tre=2
xdut vdd 0 en vc vref ibias outp outn ring_vco
* 100 fF on each output: the ASK switch network with its filter, the loop's limiter and their wiring
cloadp outp 0 100f
cloadn outn 0 100f
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ton} 0 {ton+2n} {vdd} {toff} {vdd} {toff+2n} 0 {tre} 0 {tre+2n} {vdd})
vvc vc 0 1.5
vref vref 0 0.4
* the reference block's 2 uA follows EN and is drawn from VDD
bref vdd ibias i = 2u * v(en) / {vdd}

.control
set wr_singlescale
set wr_vecnames
setplot const

* coarse pass over the whole VC range, measured after the start-up as the in-band runs are; its two
* ends must start from EN
let coarse_vc = 0.5 + 0.25 * vector(9)
let coarse_f = 0 * vector(9)
let k = 0
while k < 9
  let vcx = coarse_vc[k]
  alter vvc dc = $&vcx
  tran 0.5n 2.8u
  let d = v(outp) - v(outn)
  let t_first = 0
  let t_sixth = 0
  let dmax = 0
  let dmin = 0
  meas tran t_first when d=0 rise=1 from=1.8u
  meas tran t_sixth when d=0 rise=6 from=1.8u
  meas tran dmax max d from=1.8u
  meas tran dmin min d from=1.8u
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
  let start = 0
  if k = 0
    let start = 1
  end
  if k = 8
    let start = 1
  end
  wrdata coarse_{$&k}.dat v(outp) v(outn) i(vdd) v(en) v(xdut.vbn)
  echo "tune: run=coarse_$&k vc=$&vcx file=coarse_{$&k}.dat window=1.8e-06 end=2.8e-06 edge=none start=$&start meas_f=$&fx ibias_low=$&ibias_low ibias_high=$&ibias_high vdd=$&vdd_level"
  setplot const
  destroy all
  let k = k + 1
end

* targets: one below the band, seven in it, one above, then 20 MHz again for the restart
let targets = vector(10)
let targets[0] = 15e6
let j = 0
while j < 7
  let targets[j + 1] = 1e6 * (16 + 8 * (j + 0.5) / 7)
  let j = j + 1
end
let targets[8] = 25e6
let targets[9] = 20e6

let j = 0
while j < 10
  let ft = targets[j]
  let found = 0
  let vcx = 0
  let k = 0
  while k < 8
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
  if found = 0
    echo "tune note: target $&ft Hz lies outside the coarse pass"
  end

  if found = 1
    * the lowest and highest in-band runs are timed from EN, the restart from its second EN edge; the
    * others are measured from 1.8 us, after the start-up at the slowest corner (1.5 us at ss_hot_low)
    let tend = 2.4e-6
    let window = 1.8e-6
    let edge = 0
    if j = 1
      let tend = 4.65e-6
      let window = 4.05e-6
      let edge = 50e-9
    end
    if j = 7
      let tend = 4.65e-6
      let window = 4.05e-6
      let edge = 50e-9
    end
    if j = 9
      alterparam toff=1.05u
      alterparam tre=2.05u
      reset
      let tend = 6.65e-6
      let window = 6.05e-6
      let edge = 2.05e-6
    end
    alter vvc dc = $&vcx
    tran 0.5n $&tend
    let d = v(outp) - v(outn)
    let t_first = 0
    let t_sixth = 0
    meas tran t_first when d=0 rise=1 from=$&window
    meas tran t_sixth when d=0 rise=6 from=$&window
    meas tran ibias_low min v(ibias) from=0 to=45n
    meas tran ibias_high max v(ibias) from=0 to=45n
    meas tran vdd_level avg v(vdd) from=0 to=45n
    if j = 9
      meas tran off_low min v(ibias) from=1.06u to=2.04u
      meas tran off_high max v(ibias) from=1.06u to=2.04u
      if off_low < ibias_low
        let ibias_low = off_low
      end
      if off_high > ibias_high
        let ibias_high = off_high
      end
    end
    let fx = 0
    if t_sixth > t_first
      let fx = 5 / (t_sixth - t_first)
    end
    set run = band_$&j
    if j = 9
      set run = restart
    end
    wrdata {$run}.dat v(outp) v(outn) i(vdd) v(en) v(xdut.vbn)
    if edge > 0
      echo "tune: run=$run vc=$&vcx file={$run}.dat window=$&window end=$&tend edge=$&edge start=0 meas_f=$&fx ibias_low=$&ibias_low ibias_high=$&ibias_high vdd=$&vdd_level"
    else
      echo "tune: run=$run vc=$&vcx file={$run}.dat window=$&window end=$&tend edge=none start=0 meas_f=$&fx ibias_low=$&ibias_low ibias_high=$&ibias_high vdd=$&vdd_level"
    end
    setplot const
    destroy all
  end
  let j = j + 1
end
.endc
.end
