* nfet_01v8 gm/ID sweep for the hand sizing of bpa_1g9_core, tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vd d 0 0.6
vg g 0 0.7
vb b 0 0
xm d g 0 b sky130_fd_pr__nfet_01v8 w=4 l=0.15
xr dr dr 0 0 sky130_fd_pr__nfet_01v8 w=1.35 l=0.15
ir 0 dr 10u
vdd vdd 0 1.8
xp dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
ip dp 0 10u
xb db db 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=3
ib 0 db 10u
.control
option numdgt=4

* reference, pfet and long diodes at 10 uA
op
let gmr = 1e3 * @m.xr.msky130_fd_pr__nfet_01v8[gm]
let gmp = 1e3 * @m.xp.msky130_fd_pr__pfet_01v8[gm]
let gmb = 1e3 * @m.xb.msky130_fd_pr__nfet_01v8[gm]
let vgsp = 1.8 - v(dp)
echo "diode reference vgs $&v(dr) gm_ms $&gmr"
echo "diode pfet vsg $&vgsp gm_ms $&gmp"
echo "diode long vgs $&v(db) gm_ms $&gmb"

* one 4 um finger: input pair at VDS 0.6, tail at VDS 0.95, cell at VDS 0.85 with its source 0.95 V above the body
alter vd dc = 0.6
alter vb dc = 0
foreach vgs 0.70 0.72 0.74 0.76 0.78 0.80 0.82
  alter vg dc = $vgs
  op
  let idw = 1e6 * @m.xm.msky130_fd_pr__nfet_01v8[id] / 4
  let gmid = @m.xm.msky130_fd_pr__nfet_01v8[gm] / @m.xm.msky130_fd_pr__nfet_01v8[id]
  echo "vds 0.6 vbs 0 vgs $vgs id_ua_per_um $&idw gm_over_id $&gmid"
end
alter vd dc = 0.95
alter vb dc = 0
foreach vgs 0.72 0.74 0.76 0.78 0.80
  alter vg dc = $vgs
  op
  let idw = 1e6 * @m.xm.msky130_fd_pr__nfet_01v8[id] / 4
  let gmid = @m.xm.msky130_fd_pr__nfet_01v8[gm] / @m.xm.msky130_fd_pr__nfet_01v8[id]
  echo "vds 0.95 vbs 0 vgs $vgs id_ua_per_um $&idw gm_over_id $&gmid"
end
alter vd dc = 0.85
alter vb dc = -0.95
foreach vgs 0.80 0.82 0.84 0.86 0.88 0.90 0.92
  alter vg dc = $vgs
  op
  let idw = 1e6 * @m.xm.msky130_fd_pr__nfet_01v8[id] / 4
  let gmid = @m.xm.msky130_fd_pr__nfet_01v8[gm] / @m.xm.msky130_fd_pr__nfet_01v8[id]
  echo "vds 0.85 vbs -0.95 vgs $vgs id_ua_per_um $&idw gm_over_id $&gmid"
end
.endc
.end
