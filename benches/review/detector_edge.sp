* cell with an ideal tail in the 5 nH Q 5.5 tank, oscillation edge and amplitude above it
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.8
xm3 vdd tank s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=20 mult=20
xm4 tank vdd s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=20 mult=20
itail s 0 0.8m

* tank with kick
l1 vdd coil 5n
rs coil tank 10.85
c1 tank vdd 1.192p
ikick vdd tank dc 0 ac 1 pulse(0 0.5m 1n 20p 20p 100p)

.control
set num_threads=1
option numdgt=6
let g0edge = 0
save tank vdd

* tail for each excess over the edge G0, found by secant on the net tank conductance
foreach excess 0 -0.01 0.01 0.02 0.05 0.10 0.15 0.20
  let target = -$excess * g0edge
  let ia = 0.7m
  let ib = 0.9m
  let k = 0
  repeat 6
    let k = k + 1
    if k eq 1
      let inow = ia
    end
    if k eq 2
      let inow = ib
    end
    if k > 2
      let inow = ib - (gb - target) * (ib - ia) / (gb - ga)
    end
    alter itail dc = $&inow
    ac lin 401 1.7g 2.1g
    let y = 1 / v(tank,vdd)
    let b = imag(y)
    let g = real(y)
    meas ac fnow when b=0
    meas ac gnow find g at=fnow
    set result = $curplot
    setplot const
    let gnet = {$result}.gnow
    let fres = {$result}.fnow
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
  let w = 2 * pi * fres

* edge G0 equals tank loss
  if $excess eq 0
    let g0edge = 10.85 / (10.85^2 + (w * 5n)^2)
  end
  let tail = 1e3 * inow
  let excessms = -1e3 * gnet
  let edgems = 1e3 * g0edge
  let fmhz = fres / 1e6
  echo "result tail_ma $&tail f_mhz $&fmhz excess $excess excess_ms $&excessms g0edge_ms $&edgems"

* kick and settle
  if $excess ne 0
    tran 25p 2u 0 25p
    meas tran top max v(tank) from=1.8u to=2u
    meas tran bottom min v(tank) from=1.8u to=2u
    meas tran topearly max v(tank) from=1.6u to=1.8u
    meas tran bottomearly min v(tank) from=1.6u to=1.8u
    let peak = 1e3 * (top - 1.8)
    let amplitude = 1e3 * (top - bottom) / 2
    let drift = amplitude - 1e3 * (topearly - bottomearly) / 2
    echo "result excess $excess peak_mv $&peak amplitude_mv $&amplitude drift_mv $&drift"
    destroy $curplot
  end
end
.endc
.end
