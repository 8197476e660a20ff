* gzero bench: the negative-conductance cell and its DAC alone, the tank pin held at the stage's operating point
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include stage.spice
.include cell.spice

.control
set num_threads=1
option numdgt=7

* the tank's DC level from the whole stage, at the same codes
op
let level = v(tank)
let m3_ua = 1e6 * @m.xdut.xcell.xm3.msky130_fd_pr__nfet_01v8[id]
let m4_ua = 1e6 * @m.xdut.xcell.xm4.msky130_fd_pr__nfet_01v8[id]
print level m3_ua m4_ua
alterparam tank_dc = $&level
reset

op
let tail_ua = 1e6 * (@m.xcell_alone.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xcell_alone.xm4.msky130_fd_pr__nfet_01v8[id])
let vs_v = v(xcell_alone.s)
print tail_ua vs_v
ac lin 1 $&centre_hz $&centre_hz
let admittance = -i(vcell_tank) / v(cell_tank)
let g0_ms = -1e3 * real(admittance)
let c_ff = 1e15 * imag(admittance) / (2 * pi * frequency)
let ratio = v(xcell_alone.s) / v(cell_tank)
let vs_ratio = mag(ratio)
let vs_phase_deg = 180 / pi * cph(ratio)
print g0_ms c_ff vs_ratio vs_phase_deg
.endc
.end
