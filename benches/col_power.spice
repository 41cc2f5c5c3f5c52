* -----------------------------------------------------------------------------
*  col_power.spice    Column power, one pixel selected and all in standby
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_px.spice
.include $ROOT/spice/loirx_col.spice
.include $ROOT/benches/pmut.spice

* Leaf schematic of the stand-alone buffer, since only the column is listed
.include $ROOT/build/xschem/loirx_buf.spice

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

* Standby column
* Every pixel is off and the frame signals are in the safe state. The column
* has rails of its own, and so has a copy of its buffer whose gate follows
* the column's col, so the difference of the two is the eight pixels alone.
vdd_s   vdd_s       0 {vdd}
vhv_s   vddhv_s     0 {vddhv}
vsh_s   shunt_safe  0 {vdd}
vse_s   series_safe 0 0
vre_s   reset_safe  0 {vdd}
xstby   vdd_s vddhv_s 0 0 in_s0 in_s1 in_s2 in_s3 in_s4 in_s5 in_s6 in_s7 out_s
+       row_off row_off row_off row_off row_off row_off row_off row_off
+       shunt_safe series_safe reset_safe loirx_col
xpmut_s 0 in_s0 in_s1 in_s2 in_s3 in_s4 in_s5 in_s6 in_s7 0 col_electrodes
cload_s out_s 0 1p

vdd_b  vdd_b 0 {vdd}
ecopy  col_copy 0 xstby.col 0 1
xbuf_b col_copy out_b vdd_b 0 loirx_buf
cload_b out_b 0 1p

.control
tran 1n 2u
let p_selected = -(v(vdd) * i(vdd) + v(vddhv) * i(vhv))
let p_column = -(v(vdd_s) * i(vdd_s) + v(vddhv_s) * i(vhv_s))
let p_buffer = -v(vdd_b) * i(vdd_b)
let p_standby = (p_column - p_buffer) / 8
let header_drop = v(vdd) - v(xcol.xpx0.vdd_lna)

* Settled end
meas tran power_w avg p_selected from=1.5u to=2u
meas tran column_w avg p_column from=1.5u to=2u
meas tran buffer_w avg p_buffer from=1.5u to=2u
meas tran standby_w avg p_standby from=1.5u to=2u
meas tran drop_v avg header_drop from=1.5u to=2u
let power_mw = 1e3 * power_w
let buffer_uw = 1e6 * buffer_w
let standby_uw = 1e6 * standby_w
let header_drop_mv = 1e3 * drop_v
print header_drop_mv buffer_uw
print power_mw standby_uw
.endc
.end
