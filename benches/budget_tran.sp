* bpa_1g9_core extracted, 1 us calibration-like transient at 25 ps, for the cal-run budget
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/signoff/bpa_1g9/netlists/bpa_1g9_core.spice
.include benches/models/spiral_1g9_model.spice

vdd vdd 0 1.8
iref vdd iref 10u
xdut vdd 0 rfin tank iref bpa_1g9_core
xspiral tank vdd 0 spiral_1g9_model

* stand-ins for the fixed MIM and the cap bank, and the detector's input
cbank tank 0 1.1p
cload tank 0 50f

* 50 ohm source through a DC block, a small in-band tone and a 1 ns kick
vsrc src 0 dc 0 sin(0 5m 1.9g) pulse(0 50m 100n 50p 50p 1n 2u)
rsrc src in 50
cblock in rfin 10p

.control
set num_threads=1
tran 25p 1u
let points = length(time)
print points
meas tran swing pp v(tank) from=0.5u to=1u
rusage trantime tranpoints traniter
.endc
.end
