* -----------------------------------------------------------------------------
*  col_ac.spice    Column gain from the far pixel's source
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
vsrc  vs 0 dc 0 ac 1
xpmut vs inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 0 col_electrodes
xcol  vdd vddhv 0 0 inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 out
+     row_sel0 row_off row_off row_off row_off row_off row_off row_off
+     shunt_on series_on reset_on loirx_col
cload out 0 1p

* Floating-input hold, as in the channel's ac bench
lhold xcol.xpx0.lna_in hold 1G
ehold hold trip xcol.xpx0.lna_out 0 1
vtrip trip 0 dc 0

* Test current for the select's resistance, zero but in one operating point
itest 0 xcol.col dc 0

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
let header_drop_mv = 1e3 * (v(vdd) - v(xcol.xpx0.vdd_lna))
let select_drop = v(xcol.col) - v(xcol.xpx0.lna_out)
set select_drop = $&select_drop
print trip_v bias_error_mv header_drop_mv

* Select resistance
* A 10 nA test current into col crosses the select alone, since the
* follower's gate takes none. Reading it from the drop, not from the
* devices, keeps the deck free of device names, which the extracted column
* numbers afresh.
alter itest dc = 10n
op
let r_select_kohm = 1e-3 * (v(xcol.col) - v(xcol.xpx0.lna_out) - $select_drop) / 10n
print r_select_kohm
alter itest dc = 0
op

* The select's pole is read from lna_out to the buffer's gate, so it holds
* every pixel's open select and the wire.
ac dec 40 100k 1g
let select_db = vdb(xcol.col) - vdb(xcol.xpx0.lna_out)
meas ac gain_db find vdb(out) at=2.4meg
meas ac select_loss_db find select_db at=2.4meg
meas ac select_pole_hz when select_db=-3
let select_pole_mhz = 1e-6 * select_pole_hz
if $held
  print gain_db select_loss_db select_pole_mhz
else
  echo "bias error over 20 mV, so no gain figure"
end
.endc
.end
