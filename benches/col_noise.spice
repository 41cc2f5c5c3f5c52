* -----------------------------------------------------------------------------
*  col_noise.spice    Column noise from the far pixel's source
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

* Supplies, receive state, pixel 0 selected
vdd   vdd       0 {vdd}
vhv   vddhv     0 {vddhv}
vsh   shunt_on  0 0
vse   series_on 0 {vdd}
vre   reset_on  0 0
vrow0 row_sel0  0 {vdd}
vrow  row_off   0 0

* Column, PMUTs and sampling load
* The motional branch is left out, so the source is noiseless.
vsrc  vs 0 dc 0 ac 1
xpmut vs inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 0 col_electrodes
xcol  vdd vddhv 0 inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 out
+     row_sel0 row_off row_off row_off row_off row_off row_off row_off
+     shunt_on series_on reset_on loirx_col
cload out 0 1p

* Floating-input hold, as in the channel's noise bench
lhold xcol.xpx0.lna_in hold 1G
ehold hold trip xcol.xpx0.lna_out 0 1
vtrip trip 0 dc 0

* Die temperature, for 4kTR
btemp kelvin 0 v = temper + 273.15

.control
op
let trip_v = v(xcol.xpx0.lna_in)
set trip = $&trip_v
alter @ehold[gain] = 0
alter vtrip dc = $trip
op
let trip_v = v(xcol.xpx0.lna_in)
let bias_error_mv = 1e3 * (v(xcol.xpx0.lna_out) - v(xcol.xpx0.lna_in))
let error_ok = abs(bias_error_mv) le 20
set held = $&error_ok
print trip_v bias_error_mv

* 5 V devices on at zero drain voltage
* The kit's 5 V models give such a device far too little channel noise, so
* each gets tnoimod 0, named here since the column is a schematic. Each must
* be on with under 5 mV across it, or the list is stale and no figure is
* given.
let vds_max_mv = 0
let overdrive_min = 10
let vds_mv = 1e3 * abs(@m.xcol.xpx0.xsw1.xmseries.msky130_fd_pr__nfet_g5v0d10v5[vds])
let overdrive = abs(@m.xcol.xpx0.xsw1.xmseries.msky130_fd_pr__nfet_g5v0d10v5[vgs]) - abs(@m.xcol.xpx0.xsw1.xmseries.msky130_fd_pr__nfet_g5v0d10v5[vth])
if vds_mv gt vds_max_mv
  let vds_max_mv = vds_mv
end
if overdrive lt overdrive_min
  let overdrive_min = overdrive
end
let vds_mv = 1e3 * abs(@m.xcol.xpx0.xls_series.xmdrive_p.msky130_fd_pr__pfet_g5v0d10v5[vds])
let overdrive = abs(@m.xcol.xpx0.xls_series.xmdrive_p.msky130_fd_pr__pfet_g5v0d10v5[vgs]) - abs(@m.xcol.xpx0.xls_series.xmdrive_p.msky130_fd_pr__pfet_g5v0d10v5[vth])
if vds_mv gt vds_max_mv
  let vds_max_mv = vds_mv
end
if overdrive lt overdrive_min
  let overdrive_min = overdrive
end
let vds_mv = 1e3 * abs(@m.xcol.xpx0.xls_series.xmpullup_out.msky130_fd_pr__pfet_g5v0d10v5[vds])
let overdrive = abs(@m.xcol.xpx0.xls_series.xmpullup_out.msky130_fd_pr__pfet_g5v0d10v5[vgs]) - abs(@m.xcol.xpx0.xls_series.xmpullup_out.msky130_fd_pr__pfet_g5v0d10v5[vth])
if vds_mv gt vds_max_mv
  let vds_max_mv = vds_mv
end
if overdrive lt overdrive_min
  let overdrive_min = overdrive
end
let vds_mv = 1e3 * abs(@m.xcol.xpx0.xls_series.xmpulldown_outb.msky130_fd_pr__nfet_g5v0d10v5[vds])
let overdrive = abs(@m.xcol.xpx0.xls_series.xmpulldown_outb.msky130_fd_pr__nfet_g5v0d10v5[vgs]) - abs(@m.xcol.xpx0.xls_series.xmpulldown_outb.msky130_fd_pr__nfet_g5v0d10v5[vth])
if vds_mv gt vds_max_mv
  let vds_max_mv = vds_mv
end
if overdrive lt overdrive_min
  let overdrive_min = overdrive
end
let vds_mv = 1e3 * abs(@m.xcol.xpx0.xls_shunt.xmdrive_n.msky130_fd_pr__nfet_g5v0d10v5[vds])
let overdrive = abs(@m.xcol.xpx0.xls_shunt.xmdrive_n.msky130_fd_pr__nfet_g5v0d10v5[vgs]) - abs(@m.xcol.xpx0.xls_shunt.xmdrive_n.msky130_fd_pr__nfet_g5v0d10v5[vth])
if vds_mv gt vds_max_mv
  let vds_max_mv = vds_mv
end
if overdrive lt overdrive_min
  let overdrive_min = overdrive
end
let vds_mv = 1e3 * abs(@m.xcol.xpx0.xls_shunt.xmpullup_outb.msky130_fd_pr__pfet_g5v0d10v5[vds])
let overdrive = abs(@m.xcol.xpx0.xls_shunt.xmpullup_outb.msky130_fd_pr__pfet_g5v0d10v5[vgs]) - abs(@m.xcol.xpx0.xls_shunt.xmpullup_outb.msky130_fd_pr__pfet_g5v0d10v5[vth])
if vds_mv gt vds_max_mv
  let vds_max_mv = vds_mv
end
if overdrive lt overdrive_min
  let overdrive_min = overdrive
end
let vds_mv = 1e3 * abs(@m.xcol.xpx0.xls_shunt.xmpulldown_out.msky130_fd_pr__nfet_g5v0d10v5[vds])
let overdrive = abs(@m.xcol.xpx0.xls_shunt.xmpulldown_out.msky130_fd_pr__nfet_g5v0d10v5[vgs]) - abs(@m.xcol.xpx0.xls_shunt.xmpulldown_out.msky130_fd_pr__nfet_g5v0d10v5[vth])
if vds_mv gt vds_max_mv
  let vds_max_mv = vds_mv
end
if overdrive lt overdrive_min
  let overdrive_min = overdrive
end
let devices_ok = vds_max_mv lt 5 & overdrive_min gt 0.3
set quiet = $&devices_ok
print vds_max_mv overdrive_min
let r_sw1_ohm = 1 / @m.xcol.xpx0.xsw1.xmseries.msky130_fd_pr__nfet_g5v0d10v5[gds]
let sw1_4ktr_nv = 1e9 * sqrt(4 * 1.380649e-23 * v(kelvin) * r_sw1_ohm)
let r_select_ohm = 1 / (@m.xcol.xpx0.xsel.xmpass_n.msky130_fd_pr__nfet_01v8[gds] + @m.xcol.xpx0.xsel.xmpass_p.msky130_fd_pr__pfet_01v8[gds])
let r_header_ohm = 1 / @m.xcol.xpx0.xpgate.xmheader.msky130_fd_pr__pfet_01v8_hvt[gds]
print r_sw1_ohm sw1_4ktr_nv r_select_ohm r_header_ohm
altermod m.xcol.xpx0.xsw1.xmseries.msky130_fd_pr__nfet_g5v0d10v5 tnoimod = 0
altermod m.xcol.xpx0.xls_series.xmdrive_p.msky130_fd_pr__pfet_g5v0d10v5 tnoimod = 0
altermod m.xcol.xpx0.xls_series.xmpullup_out.msky130_fd_pr__pfet_g5v0d10v5 tnoimod = 0
altermod m.xcol.xpx0.xls_series.xmpulldown_outb.msky130_fd_pr__nfet_g5v0d10v5 tnoimod = 0
altermod m.xcol.xpx0.xls_shunt.xmdrive_n.msky130_fd_pr__nfet_g5v0d10v5 tnoimod = 0
altermod m.xcol.xpx0.xls_shunt.xmpullup_outb.msky130_fd_pr__pfet_g5v0d10v5 tnoimod = 0
altermod m.xcol.xpx0.xls_shunt.xmpulldown_out.msky130_fd_pr__nfet_g5v0d10v5 tnoimod = 0
altermod m.xcol.xpx0.xsw2.xmgate_n.msky130_fd_pr__nfet_01v8 tnoimod = 0
altermod m.xcol.xpx0.xsw2.xmgate_p.msky130_fd_pr__pfet_01v8_lvt tnoimod = 0

* One summary point gives each device's integrated share.
noise v(out) vsrc lin 201 1.9meg 2.9meg 1
let vn_uvrms = 1e6 * inoise_total
let select_uv2 = 1e12 * ("inoise_total.m.xcol.xpx0.xsel.xmpass_n.msky130_fd_pr__nfet_01v8" ^ 2 + "inoise_total.m.xcol.xpx0.xsel.xmpass_p.msky130_fd_pr__pfet_01v8" ^ 2)
let header_uv2 = 1e12 * "inoise_total.m.xcol.xpx0.xpgate.xmheader.msky130_fd_pr__pfet_01v8_hvt" ^ 2
let additions_uv2 = select_uv2 + header_uv2
let share_select_pct = 100 * select_uv2 / vn_uvrms ^ 2
let share_header_pct = 100 * header_uv2 / vn_uvrms ^ 2
print all > noise_devices.txt
if $held & $quiet
  print vn_uvrms select_uv2 header_uv2 additions_uv2 share_select_pct share_header_pct
else
  echo "bias error over 20 mV or a 5 V device off its state, so no noise figure"
end
.endc
.end
