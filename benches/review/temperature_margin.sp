* negative-conductance cell at a fixed ideal tail current, G0 and spiral loss versus temperature
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.8
vt tank 0 dc 1.8 ac 1
xm3 vdd tank s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=20 mult=20
xm4 tank vdd s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=20 mult=20
itail s 0 1.14m

.control
set num_threads=1
option numdgt=5

* met5 temperature coefficients from models_resistors.spice, tref 30 C
let tc1 = 3.5e-3
let tc2 = -7.5e-7
let xl = 2 * pi * 1.9e9 * 5n
let rs27 = xl / 5.5
let norm27 = 1 + tc1 * (27 - 30) + tc2 * (27 - 30)^2

* nominal tail and the tail giving 3 mS at 27 C
foreach current 1.14m 0.725m
  alter itail dc = $current
  foreach celsius 85 27 -40
    option temp = $celsius
    ac lin 1 1.9g 1.9g
    let g0 = 1e3 * real(i(vt))
    let gm3 = 1e3 * @m.xm3.msky130_fd_pr__nfet_01v8[gm]
    let gm4 = 1e3 * @m.xm4.msky130_fd_pr__nfet_01v8[gm]
    let dt = $celsius - 30
    let rs = rs27 * (1 + tc1 * dt + tc2 * dt^2) / norm27
    let gp = 1e3 * rs / xl^2
    let margin = g0 - gp
    echo "result tail $current temp $celsius g0_ms $&g0 gm3_ms $&gm3 gm4_ms $&gm4 rs_ohm $&rs gp_ms $&gp g0_minus_gp_ms $&margin"
    destroy $curplot
  end
end
.endc
.end
