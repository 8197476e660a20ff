* bpa_1g9_core oscillating in a 5 nH Q 5.5 tank, frequency versus tran step and method
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/bpa_1g9/bpa_1g9_core.spice

vdd vdd 0 1.8
iref vdd iref 10u
cblock rfin 0 10p
xcore vdd 0 rfin tank iref bpa_1g9_core

* tank with kick
* C is trimmed so the small-signal centre with the core attached is 1.9 GHz.
l1 vdd coil 5n
rs coil tank 10.85
c1 tank vdd 1.192p
ikick vdd tank dc 0 ac 1 pulse(0 1m 1n 20p 20p 200p)

* bare tank for reference
l2 vdd coilbare 5n
rs2 coilbare bare 10.85
c2 bare vdd 1.192p
iac vdd bare dc 0 ac 1

.control
set num_threads=1
option numdgt=7

* small-signal centres
ac lin 4001 1.5g 2.3g
let ycell = 1/v(tank,vdd)
let ybare = 1/v(bare,vdd)
let bcell = imag(ycell)
let bbare = imag(ybare)
let gcell = real(ycell)
meas ac f_ac_cell when bcell=0
meas ac g_ac_cell find gcell at=f_ac_cell
meas ac f_ac_bare when bbare=0
let fcell = f_ac_cell / 1e6
let fbare = f_ac_bare / 1e6
let gnet = g_ac_cell * 1e3
echo "result ac_cell f_mhz $&fcell gnet_ms $&gnet"
echo "result ac_bare f_mhz $&fbare"
destroy all

* trap at three steps then gear
save tank vdd
let run = 0
foreach step 25p 5p 1p 25p
  let run = run + 1
  if run eq 4
    option method=gear
  end
  tran $step 1u 0 $step

* count rising crossings from 0.5 to 1 us
  let d = v(tank,vdd)
  meas tran dmean avg d from=0.5u to=1u
  meas tran dmax max d from=0.5u to=1u
  meas tran dmin min d from=0.5u to=1u
  let e = d - dmean
  meas tran tfirst when e=0 rise=1 td=0.5u
  meas tran thundred when e=0 rise=101 td=0.5u
  meas tran tlast when e=0 rise=last
  let cycles = nint((tlast - tfirst) * 100 / (thundred - tfirst))
  let f = cycles / (tlast - tfirst) / 1e6
  let points = mean(time ge 0.5u) * length(time)
  let hmean = 0.5e6 / points
  let h = $step
  let predicted = 100 * (2 * pi * f * 1e6 * h)^2 / 12
  let amplitude = (dmax - dmin) / 2
  echo "result run $&run step $step f_mhz $&f cycles $&cycles mean_step_ps $&hmean trap_estimate_pct $&predicted amplitude_v $&amplitude"
  destroy $curplot
end
.endc
.end
