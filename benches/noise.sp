* noise bench of the generated stage: noise figure at the gain peak from 50 ohm at 290 K
.include $SIGNOFF_HEADER
.include netlist_noise.spice
.include stage.spice

* the source is noiseless here; its 4kT0R at 290 K is added by hand
vsrc src 0 dc 0 ac 1
rsrc src blk 50 noisy=0
cblock blk rfin 10p

.control
set num_threads=1
option numdgt=7
op
* a coarse sweep finds the peak, and a fine one 6% either side of it places it
ac lin 801 1.5e9 2.3e9
let coarse = db(v(tank) / v(rfin))
meas ac coarse_peak max_at coarse
let low = coarse_peak * 0.94
let high = coarse_peak * 1.06
ac lin 1201 $&low $&high
let gain = db(v(tank) / v(rfin))
meas ac f0 max_at gain
set f0_hz = $&f0
let f0_mhz = f0 / 1e6
print f0_mhz

ac lin 1 $f0_hz $f0_hz
let source_noise = 4 * boltz * 290 * 50 * mag(v(tank)) ^ 2
set source = $&source_noise

noise v(tank) vsrc lin 1 $f0_hz $f0_hz
let circuit_noise = onoise_spectrum ^ 2
set circuit = $&circuit_noise

* each of the kit's poly resistors injects its 4kT/R alone
* benches/stage.py writes its runs here
.endc
.end
