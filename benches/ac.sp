* ac bench of the generated stage: gain, centre, bandwidth, s11 and supply at design.toml's codes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include stage.spice

* 50 ohm source through a DC block
vsrc src 0 dc 0 ac 1
rsrc src blk 50
cblock blk rfin 10p

.control
set num_threads=1
option numdgt=7
op
let idd_ma = -1e3 * i(vdd)
print idd_ma

* a coarse sweep finds the peak, and a fine one 6% either side of it measures
ac lin 801 1.5e9 2.3e9
let coarse = db(v(tank) / v(rfin))
meas ac coarse_peak max_at coarse
let low = coarse_peak * 0.94
let high = coarse_peak * 1.06
ac lin 1201 $&low $&high
let gain = db(v(tank) / v(rfin))
meas ac gain_db max gain
meas ac f0 max_at gain
let edge = gain_db - 10 * log10(2)
meas ac lower when gain = edge rise = 1
meas ac upper when gain = edge fall = last
let f0_mhz = f0 / 1e6
let bw_mhz = (upper - lower) / 1e6
print f0_mhz bw_mhz

* reflection at the pin, at the gain peak
ac lin 1 $&f0 $&f0
let zpin = -v(rfin) / i(vsrc)
let s11 = (zpin - 50) / (zpin + 50)
let s11_db = db(s11)
print s11_db
.endc
.end
