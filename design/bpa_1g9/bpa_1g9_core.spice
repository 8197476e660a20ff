* bpa_1g9_core, first form: cascode input pair, negative-conductance cell, bias
* The spiral is not part of this cell; it sits between the pins tank and vdd.

.subckt bpa_1g9_core vdd vss rfin tank iref

* reference diode and bias mirrors
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
xmn vp iref vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
xmp vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
xmp2 vb2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
xmb2 vb2 vb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3

* gate feeds and decoupling
xr1 iref rfin vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xr5 iref vb5 vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xc2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc5 vb5 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cascode input pair
xm1 n1 rfin vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=34
xm2 tank vb2 n1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=34

* negative-conductance cell with its fixed tail
xm3 vdd tank s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=20
xm4 tank vdd s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=20
xm5 s vb5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=26

.ends bpa_1g9_core
