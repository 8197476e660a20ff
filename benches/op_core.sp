* bpa_1g9_core schematic operating point at tt, for the hand-sizing table
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/bpa_1g9/bpa_1g9_core.spice

vdd vdd 0 1.8
iref vdd iref 10u
vspiral vdd tank 0
xdut vdd 0 rfin tank iref bpa_1g9_core

* 50 ohm source through a DC block
rsrc src 0 50
cblock src rfin 10p

.control
set num_threads=1
option numdgt=6
op
let id = 1e6 * abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id])
let gm = 1e3 * @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]
let vds = v(xdut.n1)
echo "op m1 id_ua $&id gm_ms $&gm vds_v $&vds vsb_v 0"
let id = 1e6 * abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[id])
let gm = 1e3 * @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm]
echo "op m2 id_ua $&id gm_ms $&gm"
let id = 1e6 * abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8[id])
let gm = 1e3 * @m.xdut.xm3.msky130_fd_pr__nfet_01v8[gm]
let vds = v(vdd) - v(xdut.s)
let vsb = v(xdut.s)
echo "op m3 id_ua $&id gm_ms $&gm vds_v $&vds vsb_v $&vsb"
let id = 1e6 * abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8[id])
let gm = 1e3 * @m.xdut.xm4.msky130_fd_pr__nfet_01v8[gm]
echo "op m4 id_ua $&id gm_ms $&gm"
let id = 1e6 * abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id])
let gm = 1e3 * @m.xdut.xm5.msky130_fd_pr__nfet_01v8[gm]
echo "op m5 id_ua $&id gm_ms $&gm"
let id = 1e6 * abs(@m.xdut.xmr.msky130_fd_pr__nfet_01v8[id])
let gm = 1e3 * @m.xdut.xmr.msky130_fd_pr__nfet_01v8[gm]
echo "op mr id_ua $&id gm_ms $&gm"
let id = 1e6 * abs(@m.xdut.xmn.msky130_fd_pr__nfet_01v8[id])
let gm = 1e3 * @m.xdut.xmn.msky130_fd_pr__nfet_01v8[gm]
echo "op mn id_ua $&id gm_ms $&gm"
let id = 1e6 * abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[id])
let gm = 1e3 * @m.xdut.xmb2.msky130_fd_pr__nfet_01v8[gm]
echo "op mb2 id_ua $&id gm_ms $&gm"
let id = 1e6 * abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8[id])
let gm = 1e3 * @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gm]
echo "op mp id_ua $&id gm_ms $&gm"
let id = 1e6 * abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[id])
let gm = 1e3 * @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gm]
echo "op mp2 id_ua $&id gm_ms $&gm"
* iref's source hangs from vdd, so the vdd source carries it too
let idd = -1e3 * i(vdd)
echo "op supply idd_ma $&idd"
.endc
.end
