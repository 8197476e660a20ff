* stand-in stage for tests/test_benches.py: ideal parts whose figures can be worked by hand

.subckt standin_cell vdd vss tank iref gcode0 gcode1 gcode2 gcode3 gcode4 gcode5 gcode6

* negative conductance of 20 uS a code step
bneg tank vss i = -20u * (v(gcode0) + 2 * v(gcode1) + 4 * v(gcode2) + 8 * v(gcode3) + 16 * v(gcode4)
+ + 32 * v(gcode5) + 64 * v(gcode6)) / v(vdd) * v(tank)

* 20 kohm poly loss and 100 fF on the tank
xrcell tank vss vss sky130_fd_pr__res_xhigh_po_0p35 l=100
ccell tank vss 100f

* source node at 0.4 of the tank
es s vss tank vss 0.4

* 100 uA in each of M3 and M4, off the signal path
xm3 vdd vdd vss vss sky130_fd_pr__nfet_01v8
xm4 vdd vdd vss vss sky130_fd_pr__nfet_01v8

riref iref vss 10k
.ends standin_cell

.subckt standin vdd vss rfin tank iref gcode0 gcode1 gcode2 gcode3 gcode4 gcode5 gcode6 ccode0 ccode1 ccode2
+ ccode3 ccode4 ccode5 det_en

* 100 ohm poly termination and a 10 mS transconductor
xrin rfin vss vss sky130_fd_pr__res_xhigh_po_0p35 l=0.5
gm tank vss rfin vss 10m

* tank of 5 nH and 1.25 pF, lossy by 625 ohm
ltank tank vss 5n
ctank tank vss 1.25p
rtank tank vss 625

* 0.8 mA from vdd
rsupply vdd vss 2.25k

xcell vdd vss tank iref gcode0 gcode1 gcode2 gcode3 gcode4 gcode5 gcode6 standin_cell
.ends standin
