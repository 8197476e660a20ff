* tail bench of the generated stage: G0, Q, f0 and gain against gcode at design.toml's ccode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include stage.spice
.include cell.spice

* 50 ohm source through a DC block, and a test current into the tank
vsrc src 0 dc 0 ac 1
rsrc src blk 50
cblock blk rfin 10p
itest 0 tank dc 0 ac 0

.control
set num_threads=1
option numdgt=7
* benches/stage.py writes its runs here
.endc

* each code, which benches/stage.py repeats without the leading '*> ' after setting the code's bits and the variable code
* each code begins
*> op
*> let level = v(tank)
*> alter @vcell_tank[dc] = $&level
*> alter @itest[acmag] = 0
*> alter @vsrc[acmag] = 1
*> ac lin 301 1.7e9 2.1e9
*> let gain = db(v(tank) / v(rfin))
*> meas ac gain_db max gain
*> meas ac f0 max_at gain
*> let f0_mhz = f0 / 1e6
*> set f0_text = $&f0_mhz
*> set gain_text = $&gain_db
*> let low = f0 * 0.999
*> let high = f0 * 1.001
*> alter @itest[acmag] = 1
*> alter @vsrc[acmag] = 0
*> ac lin 3 $&low $&high
*> let y = 1 / v(tank)
*> let net_ms = 1e3 * real(y[1])
*> let c_bw = (imag(y[2]) - imag(y[0])) / (2 * pi * (frequency[2] - frequency[0])) / 2
*> let q = 2 * pi * frequency[1] * c_bw / real(y[1])
*> let cell = -i(vcell_tank) / v(cell_tank)
*> let g0_ms = -1e3 * real(cell[1])
*> echo "tail_row $code $&g0_ms $&net_ms $&q $f0_text $gain_text"
* each code ends
.end
