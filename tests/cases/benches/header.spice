* stand-in header for tests/test_benches.py: ideal parts under the kit's names
.temp 27

* poly resistor of 200 ohm a micron, noiseless like the kit's
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1
rbody r0 r1 {200 * l} noisy=0
.ends sky130_fd_pr__res_xhigh_po_0p35

* square-law nfet of W/L = 1, 100 uA at VGS = 1.8 V; gzero reads the current of the device inside
.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin_nfet w=1u l=1u
.ends sky130_fd_pr__nfet_01v8
.model standin_nfet nmos level=1 vto=0.8 kp=200u

* spiral left open, the tank's inductor being in the stage
.subckt standin_spiral p1 p2 sub cap_side=0
ropen p1 p2 1e12 noisy=0
.ends standin_spiral
