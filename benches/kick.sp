* kick bench of the generated stage: the tank's ring after a 1 ns input kick, at design.toml's codes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include stage.spice

* the kick alone, from its own source, behind 50 ohm and the DC block
vkick src 0 dc 0 pulse(0 10m 5n 20p 20p 1n 1)
rsrc src blk 50
cblock blk rfin 10p

.control
set num_threads=1
option numdgt=7
tran 5p 210n 0 5p
meas tran level find v(tank) at=4n
let ring = abs(v(tank) - level)
meas tran peak max ring from=5n to=30n
meas tran late max ring from=201n to=206n
let ring_decay_db = 20 * log10(peak / late)
let points = length(time)
print ring_decay_db points
.endc
.end
