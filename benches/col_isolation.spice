* -----------------------------------------------------------------------------
*  col_isolation.spice    Far pixel's isolation with the rails' resistance
* -----------------------------------------------------------------------------

* Two columns, pixel 0 selected in both: the first returns every shunt and
* PMUT to its tile's pcom, the second to its tile's vss. loirx.rails puts the
* split columns below, with each rail's resistance between the tiles from
* the drawn widths. The first run drives the selected source, the second
* the seven others together and in phase, each at 1 V.

* Split column

* PMUT electrodes
* The outer electrode's echo is taken equal and opposite to the inner's,
* behind C_OUTER, because the bench model gives it no source of its own and
* its current through the pulser is what flows along pcom. The pulser's
* 200 ohm returns to its ground at the foot.
.subckt rail_pmut source inner common
c_inner  source       inner  262f
e_outer  outer_source common source common -1
c_outer  outer        outer_source 216f
c_couple outer        inner  23f
r_pulser outer        0      200
.ends rail_pmut

* Supplies and receive state
* vss and pcom join at the foot, node 0.
vdd   vdd       0 {vdd}
vhv   vddhv     0 {vddhv}
vsh   shunt_on  0 0
vse   series_on 0 {vdd}
vre   reset_on  0 0
vrow0 row_sel0  0 {vdd}
vrow  row_off   0 0

* Column with the common return
xp vdd vddhv 0 0
+ inner_p0 inner_p1 inner_p2 inner_p3 inner_p4 inner_p5 inner_p6 inner_p7 out_p
+ row_sel0 row_off row_off row_off row_off row_off row_off row_off
+ shunt_on series_on reset_on
+ vdd_p0 vdd_p1 vdd_p2 vdd_p3 vdd_p4 vdd_p5 vdd_p6 vdd_p7
+ vss_p0 vss_p1 vss_p2 vss_p3 vss_p4 vss_p5 vss_p6 vss_p7
+ vddhv_p0 vddhv_p1 vddhv_p2 vddhv_p3 vddhv_p4 vddhv_p5 vddhv_p6 vddhv_p7
+ pcom_p0 pcom_p1 pcom_p2 pcom_p3 pcom_p4 pcom_p5 pcom_p6 pcom_p7
+ loirx_col_rails
cload_p out_p 0 1p
vs_p0 source_p0 pcom_p0 dc 0 ac 1
vs_p1 source_p1 pcom_p1 dc 0 ac 0
vs_p2 source_p2 pcom_p2 dc 0 ac 0
vs_p3 source_p3 pcom_p3 dc 0 ac 0
vs_p4 source_p4 pcom_p4 dc 0 ac 0
vs_p5 source_p5 pcom_p5 dc 0 ac 0
vs_p6 source_p6 pcom_p6 dc 0 ac 0
vs_p7 source_p7 pcom_p7 dc 0 ac 0
xe_p0 source_p0 inner_p0 pcom_p0 rail_pmut
xe_p1 source_p1 inner_p1 pcom_p1 rail_pmut
xe_p2 source_p2 inner_p2 pcom_p2 rail_pmut
xe_p3 source_p3 inner_p3 pcom_p3 rail_pmut
xe_p4 source_p4 inner_p4 pcom_p4 rail_pmut
xe_p5 source_p5 inner_p5 pcom_p5 rail_pmut
xe_p6 source_p6 inner_p6 pcom_p6 rail_pmut
xe_p7 source_p7 inner_p7 pcom_p7 rail_pmut

* Column with each tile's shunt and PMUT on its vss
xv vdd vddhv 0 0
+ inner_v0 inner_v1 inner_v2 inner_v3 inner_v4 inner_v5 inner_v6 inner_v7 out_v
+ row_sel0 row_off row_off row_off row_off row_off row_off row_off
+ shunt_on series_on reset_on
+ vdd_v0 vdd_v1 vdd_v2 vdd_v3 vdd_v4 vdd_v5 vdd_v6 vdd_v7
+ vss_v0 vss_v1 vss_v2 vss_v3 vss_v4 vss_v5 vss_v6 vss_v7
+ vddhv_v0 vddhv_v1 vddhv_v2 vddhv_v3 vddhv_v4 vddhv_v5 vddhv_v6 vddhv_v7
+ pcom_v0 pcom_v1 pcom_v2 pcom_v3 pcom_v4 pcom_v5 pcom_v6 pcom_v7
+ loirx_col_vss
cload_v out_v 0 1p
vs_v0 source_v0 vss_v0 dc 0 ac 1
vs_v1 source_v1 vss_v1 dc 0 ac 0
vs_v2 source_v2 vss_v2 dc 0 ac 0
vs_v3 source_v3 vss_v3 dc 0 ac 0
vs_v4 source_v4 vss_v4 dc 0 ac 0
vs_v5 source_v5 vss_v5 dc 0 ac 0
vs_v6 source_v6 vss_v6 dc 0 ac 0
vs_v7 source_v7 vss_v7 dc 0 ac 0
xe_v0 source_v0 inner_v0 vss_v0 rail_pmut
xe_v1 source_v1 inner_v1 vss_v1 rail_pmut
xe_v2 source_v2 inner_v2 vss_v2 rail_pmut
xe_v3 source_v3 inner_v3 vss_v3 rail_pmut
xe_v4 source_v4 inner_v4 vss_v4 rail_pmut
xe_v5 source_v5 inner_v5 vss_v5 rail_pmut
xe_v6 source_v6 inner_v6 vss_v6 rail_pmut
xe_v7 source_v7 inner_v7 vss_v7 rail_pmut

* Floating-input holds, as in the column's ac bench
lhold_p xp.xpx0_lna_in hold_p 1G
ehold_p hold_p trip_p xp.xpx0_lna_out 0 1
vtrip_p trip_p 0 dc 0
lhold_v xv.xpx0_lna_in hold_v 1G
ehold_v hold_v trip_v xv.xpx0_lna_out 0 1
vtrip_v trip_v 0 dc 0

.control
op
let trip_p = v(xp.xpx0_lna_in)
let trip_v = v(xv.xpx0_lna_in)
set trip_p = $&trip_p
set trip_v = $&trip_v
alter @ehold_p[gain] = 0
alter @ehold_v[gain] = 0
alter vtrip_p dc = $trip_p
alter vtrip_v dc = $trip_v
op
let bias_error_mv = 1e3 * max(abs(v(xp.xpx0_lna_out) - v(xp.xpx0_lna_in)), abs(v(xv.xpx0_lna_out) - v(xv.xpx0_lna_in)))
let vdd_drop_mv = 1e3 * (v(vdd) - v(vdd_p0))
let vss_rise_mv = 1e3 * v(vss_p0)
let pcom_rise_uv = 1e6 * v(pcom_p0)
print bias_error_mv vdd_drop_mv vss_rise_mv pcom_rise_uv

* Selected source
ac lin 3 2.3meg 2.5meg
meas ac gain_pcom_db find vdb(out_p) at=2.4meg
meas ac gain_vss_db find vdb(out_v) at=2.4meg

* The seven other sources
alter @vs_p0[acmag] = 0
alter @vs_v0[acmag] = 0
alter @vs_p1[acmag] = 1
alter @vs_p2[acmag] = 1
alter @vs_p3[acmag] = 1
alter @vs_p4[acmag] = 1
alter @vs_p5[acmag] = 1
alter @vs_p6[acmag] = 1
alter @vs_p7[acmag] = 1
alter @vs_v1[acmag] = 1
alter @vs_v2[acmag] = 1
alter @vs_v3[acmag] = 1
alter @vs_v4[acmag] = 1
alter @vs_v5[acmag] = 1
alter @vs_v6[acmag] = 1
alter @vs_v7[acmag] = 1
ac lin 3 2.3meg 2.5meg
meas ac leak_pcom_db find vdb(out_p) at=2.4meg
meas ac leak_vss_db find vdb(out_v) at=2.4meg
meas ac pcom_far_db find vdb(pcom_p0) at=2.4meg
meas ac vss_far_db find vdb(vss_v0) at=2.4meg
meas ac lna_ground_far_db find vdb(vss_p0) at=2.4meg
print gain_pcom_db gain_vss_db leak_pcom_db leak_vss_db pcom_far_db vss_far_db lna_ground_far_db
.endc
.end
