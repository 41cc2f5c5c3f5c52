* -----------------------------------------------------------------------------
*  col_loop.spice    Reset loop margin of the selected pixel with col
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_px.spice
.include $ROOT/spice/loirx_col.spice
.include $ROOT/benches/pmut.spice

* PMUT electrodes and idle pulser of every pixel
* Pixel 0 takes the source, the other pixels' sources are quiet.
.subckt col_electrodes vs inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 vss
xe0 vs  inner0 outer0 vss loirx_pmut_electrodes
xe1 vss inner1 outer1 vss loirx_pmut_electrodes
xe2 vss inner2 outer2 vss loirx_pmut_electrodes
xe3 vss inner3 outer3 vss loirx_pmut_electrodes
xe4 vss inner4 outer4 vss loirx_pmut_electrodes
xe5 vss inner5 outer5 vss loirx_pmut_electrodes
xe6 vss inner6 outer6 vss loirx_pmut_electrodes
xe7 vss inner7 outer7 vss loirx_pmut_electrodes
rtx0 outer0 vss 200
rtx1 outer1 vss 200
rtx2 outer2 vss 200
rtx3 outer3 vss 200
rtx4 outer4 vss 200
rtx5 outer5 vss 200
rtx6 outer6 vss 200
rtx7 outer7 vss 200
.ends col_electrodes

* Supplies and reset states, pixel 0 selected
vdd   vdd          0 {vdd}
vhv   vddhv        0 {vddhv}
vrow0 row_sel0     0 {vdd}
vrow  row_off      0 0
vsh   shunt_on     0 0
vse   series_on    0 {vdd}
vshb  shunt_burst  0 {vdd}
vseb  series_burst 0 0
vre   reset_closed 0 {vdd}

* Loop channels
* The loop is cut at lna_out of pixel 0, as in the channel's loop bench.
* xgain_* have lna_in driven, which gives the LNA's gain with col and the
* rest of its real load. xreturn_* have lna_out driven, which gives the
* return path to lna_in through Cf, Cgd and SW2. T = -A * return. The reset
* loop is probed before SW2 opens (_rs, series switch on) and in the burst
* (_bu, shunt on). Each channel is a whole column with its own PMUTs and
* sampling load.
xgain_rs   vdd vddhv 0 0 in_grs0 in_grs1 in_grs2 in_grs3 in_grs4 in_grs5 in_grs6 in_grs7 out_grs
+          row_sel0 row_off row_off row_off row_off row_off row_off row_off
+          shunt_on series_on reset_closed loirx_col
xreturn_rs vdd vddhv 0 0 in_rrs0 in_rrs1 in_rrs2 in_rrs3 in_rrs4 in_rrs5 in_rrs6 in_rrs7 out_rrs
+          row_sel0 row_off row_off row_off row_off row_off row_off row_off
+          shunt_on series_on reset_closed loirx_col
xgain_bu   vdd vddhv 0 0 in_gbu0 in_gbu1 in_gbu2 in_gbu3 in_gbu4 in_gbu5 in_gbu6 in_gbu7 out_gbu
+          row_sel0 row_off row_off row_off row_off row_off row_off row_off
+          shunt_burst series_burst reset_closed loirx_col
xreturn_bu vdd vddhv 0 0 in_rbu0 in_rbu1 in_rbu2 in_rbu3 in_rbu4 in_rbu5 in_rbu6 in_rbu7 out_rbu
+          row_sel0 row_off row_off row_off row_off row_off row_off row_off
+          shunt_burst series_burst reset_closed loirx_col

xe_grs 0 in_grs0 in_grs1 in_grs2 in_grs3 in_grs4 in_grs5 in_grs6 in_grs7 0 col_electrodes
xe_rrs 0 in_rrs0 in_rrs1 in_rrs2 in_rrs3 in_rrs4 in_rrs5 in_rrs6 in_rrs7 0 col_electrodes
xe_gbu 0 in_gbu0 in_gbu1 in_gbu2 in_gbu3 in_gbu4 in_gbu5 in_gbu6 in_gbu7 0 col_electrodes
xe_rbu 0 in_rbu0 in_rbu1 in_rbu2 in_rbu3 in_rbu4 in_rbu5 in_rbu6 in_rbu7 0 col_electrodes
cl_grs out_grs 0 1p
cl_rrs out_rrs 0 1p
cl_gbu out_gbu 0 1p
cl_rbu out_rbu 0 1p

* Reference bias
* A further column in reset gives the trip point, which every drive sits on.
xref   vdd vddhv 0 0 in_ref0 in_ref1 in_ref2 in_ref3 in_ref4 in_ref5 in_ref6 in_ref7 out_ref
+      row_sel0 row_off row_off row_off row_off row_off row_off row_off
+      shunt_on series_on reset_closed loirx_col
xe_ref 0 in_ref0 in_ref1 in_ref2 in_ref3 in_ref4 in_ref5 in_ref6 in_ref7 0 col_electrodes
cl_ref out_ref 0 1p

* Drives
etrip trip 0 xref.xpx0.lna_out 0 1
vg_rs xgain_rs.xpx0.lna_in    trip dc 0 ac 1
vr_rs xreturn_rs.xpx0.lna_out trip dc 0 ac 1
vg_bu xgain_bu.xpx0.lna_in    trip dc 0 ac 1
vr_bu xreturn_bu.xpx0.lna_out trip dc 0 ac 1

.control
op
let trip_v = v(trip)
let bias_error_mv = 1e3 * (v(xgain_rs.xpx0.lna_out) - v(xgain_rs.xpx0.lna_in))
let error_ok = abs(bias_error_mv) le 20
set held = $&error_ok
print trip_v bias_error_mv

ac dec 40 100k 10g
let t_rs = -v(xgain_rs.xpx0.lna_out) * v(xreturn_rs.xpx0.lna_in)
let t_bu = -v(xgain_bu.xpx0.lna_out) * v(xreturn_bu.xpx0.lna_in)
let t_rs_db = db(t_rs)
let t_bu_db = db(t_bu)
let t_rs_deg = 180 / pi * cph(t_rs)
let t_bu_deg = 180 / pi * cph(t_bu)

* Reset loop, before SW2 opens
meas ac t_reset_db find t_rs_db at=1meg
meas ac f_reset when t_rs_db=0 fall=last
meas ac phase_reset find t_rs_deg at=f_reset
let pm_reset_receive_deg = 180 + phase_reset
let f_reset_mhz = 1e-6 * f_reset

* Reset loop, burst
meas ac t_reset_burst_db find t_bu_db at=1meg
meas ac f_reset_burst when t_bu_db=0 fall=last
meas ac phase_reset_burst find t_bu_deg at=f_reset_burst
let pm_reset_burst_deg = 180 + phase_reset_burst
let f_reset_burst_mhz = 1e-6 * f_reset_burst

* Worse state
if pm_reset_burst_deg lt pm_reset_receive_deg
  let pm_reset_deg = pm_reset_burst_deg
else
  let pm_reset_deg = pm_reset_receive_deg
end
if $held
  print f_reset_mhz pm_reset_receive_deg f_reset_burst_mhz pm_reset_burst_deg pm_reset_deg
else
  echo "bias error over 20 mV, so no margin"
end
.endc
.end
