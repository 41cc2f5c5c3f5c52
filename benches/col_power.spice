* -----------------------------------------------------------------------------
*  col_power.spice    Column power with one pixel selected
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

* Selected column
* Pixel 0 is selected and SW2 opens at 0.5 us, so the column ends in the
* receive state with its LNA at the trip point.
vdd   vdd       0 {vdd}
vhv   vddhv     0 {vddhv}
vsh   shunt_on  0 0
vse   series_on 0 {vdd}
vre   reset_on  0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
vrow0 row_sel0  0 {vdd}
vrow  row_off   0 0
xcol  vdd vddhv 0 0 inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 out
+     row_sel0 row_off row_off row_off row_off row_off row_off row_off
+     shunt_on series_on reset_on loirx_col
xpmut 0 inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 0 col_electrodes
cload out 0 1p

.control
tran 1n 2u
let p_selected = -(v(vdd) * i(vdd) + v(vddhv) * i(vhv))
let header_drop = v(vdd) - v(xcol.xpx0.vdd_lna)

* Settled end
meas tran power_w avg p_selected from=1.5u to=2u
meas tran drop_v avg header_drop from=1.5u to=2u
let power_mw = 1e3 * power_w
let header_drop_mv = 1e3 * drop_v
print header_drop_mv
print power_mw
.endc
.end
