* 1.9 GHz tank with an ideal tail just past the edge, steady oscillation against the AC centre at each tail
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/models/spiral_1g9_model.spice

vdd vdd 0 1.8

* negative-conductance cell
* The kit sets scale=1u, so ad and as are in um2 and pd and ps in um, per finger.
xm3 vdd tank s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 tank gate s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
rgate tank gate 100k
cgate gate 0 2p
itail s 0 0.6m

* tank with kick
xl tank vdd 0 spiral_1g9_model
ctank tank 0 0.91p
iac 0 tank dc 0 ac 1
ikick 0 tank dc 0 pulse(0 0.3m 1n 20p 20p 100p)

* bare tank for the edge G0
xlbare bare vdd 0 spiral_1g9_model
cbare bare 0 0.91p
iacbare 0 bare dc 0 ac 1

.control
set num_threads=1
option numdgt=7
save tank bare
let g0edge = 0

* tail for each excess over the edge G0, found by secant on the net tank conductance
foreach excess 0 0.01 0.02 0.03 0.05 0.10 0.20 0.30
  let target = -$excess * g0edge
  let ia = 0.5m
  let ib = 0.7m
  let k = 0
  repeat 7
    let k = k + 1
    if k eq 1
      let inow = ia
    end
    if k eq 2
      let inow = ib
    end
    if k > 2
      let slope = gb - ga
      let inow = ib
      if abs(slope) > 1e-12
        let inow = ib - (gb - target) * (ib - ia) / slope
      end
    end
    alter itail dc = $&inow
    ac lin 401 1.8g 2.0g
    let y = 1 / v(tank)
    let b = imag(y)
    let g = real(y)
    let gbare = real(1 / v(bare))
    meas ac fnow when b=0
    meas ac gnow find g at=fnow
    meas ac lossnow find gbare at=fnow
    set result = $curplot
    setplot const
    let gnet = {$result}.gnow
    let fres = {$result}.fnow
    let loss = {$result}.lossnow
    destroy {$result}
    if k eq 1
      let ga = gnet
    end
    if k eq 2
      let gb = gnet
    end
    if k > 2
      let ia = ib
      let ga = gb
      let ib = inow
      let gb = gnet
    end
  end

* fine grid around the crossing
  let fstart = fres - 2e6
  let fstop = fres + 2e6
  ac lin 401 $&fstart $&fstop
  let b = imag(1 / v(tank))
  meas ac fcross when b=0
  set result = $curplot
  setplot const
  let fac = {$result}.fcross
  destroy {$result}

* edge G0 equals the tank loss there
  let tail = 1e3 * inow
  let facmhz = fac / 1e6
  if $excess eq 0
    let g0edge = loss
    let g0ms = 1e3 * g0edge
    let netms = 1e3 * gnet
    echo "edge tail_ma $&tail f_ac_mhz $&facmhz g0_ms $&g0ms net_ms $&netms"
  end

* kick and settle, at 1 ps and for one case also at 2 ps
* meas keeps seven significant digits, so crossing times come to 0.1 ps and f_osc over 200 cycles to about 1 ppm.
  if $excess ne 0
    foreach step 1e-12 2e-12
      let wanted = ($step lt 1.5e-12) + ($excess eq 0.05)
      if wanted > 0
        tran $step 1u 0 $step
        meas tran level avg v(tank) from=0.78u to=1u
        let swing = v(tank) - level
        meas tran tfirst when swing=0 rise=1 td=0.89u
        meas tran tlast when swing=0 rise=201 td=0.89u
        meas tran tfirstearly when swing=0 rise=1 td=0.78u
        meas tran tlastearly when swing=0 rise=201 td=0.78u
        meas tran top max v(tank) from=0.89u to=1u
        meas tran bottom min v(tank) from=0.89u to=1u
        meas tran topearly max v(tank) from=0.78u to=0.89u
        meas tran bottomearly min v(tank) from=0.78u to=0.89u
        let fosc = 200 / (tlast - tfirst)
        let foscearly = 200 / (tlastearly - tfirstearly)
        let foscmhz = fosc / 1e6
        let pull = 100 * (1 - fosc / fac)
        let below = (fac - fosc) / 1e3
        let amplitude = 1e3 * (top - bottom) / 2
        let peak = 1e3 * (top - level)
        let drift = amplitude - 1e3 * (topearly - bottomearly) / 2
        let fdrift = 1e6 * (fosc / foscearly - 1)
        let excesspct = 100 * $excess
        let stepps = 1e12 * $step
        let trapestimate = 100 * (2 * pi * fosc * $step)^2 / 12
        echo "result tail_ma $&tail f_ac_mhz $&facmhz f_osc_mhz $&foscmhz pull_percent $&pull below_khz $&below amplitude_mv $&amplitude peak_mv $&peak excess_percent $&excesspct step_ps $&stepps"
        echo "settle tail_ma $&tail step_ps $&stepps amplitude_drift_mv $&drift f_osc_drift_ppm $&fdrift trap_estimate_percent $&trapestimate"
        destroy $curplot
      end
    end
  end
end
.endc
.end
