* -----------------------------------------------------------------------------
*  col_isolation.spice    Output from ringing pixels that are not selected
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_px.spice
.include $ROOT/spice/loirx_col.spice
.include $ROOT/benches/pmut.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Two equal columns, pixel 0 selected in both
* Only the first has ringing neighbours, so the difference of the two
* outputs is their part alone, free of the drift and of the ring that SW2's
* release starts on the selected PMUT.

* Supplies
vdd   vdd       0 {vdd}
vhv   vddhv     0 {vddhv}
vlog  vdd_logic 0 {vdd}

* Receive state
* Static controls through kit output cells, one set a column so that no
* control line is shared. SW2 opens at 0.3 us.
vlow   low   0 0
vhigh  high  0 {vdd}
vreset reset 0 pwl(0 {vdd} 0.3u {vdd} 0.302u 0)

.subckt col_controls low high reset vdd_logic
+ shunt_on series_on reset_on row_sel0 row_sel1 row_sel2 row_sel3 row_sel4
+ row_sel5 row_sel6 row_sel7
xo_shunt  low   0 0 vdd_logic vdd_logic shunt_on  sky130_fd_sc_hd__buf_2
xo_series high  0 0 vdd_logic vdd_logic series_on sky130_fd_sc_hd__buf_2
xo_reset  reset 0 0 vdd_logic vdd_logic reset_on  sky130_fd_sc_hd__buf_2
xo_sel0   high  0 0 vdd_logic vdd_logic row_sel0  sky130_fd_sc_hd__buf_2
xo_sel1   low   0 0 vdd_logic vdd_logic row_sel1  sky130_fd_sc_hd__buf_2
xo_sel2   low   0 0 vdd_logic vdd_logic row_sel2  sky130_fd_sc_hd__buf_2
xo_sel3   low   0 0 vdd_logic vdd_logic row_sel3  sky130_fd_sc_hd__buf_2
xo_sel4   low   0 0 vdd_logic vdd_logic row_sel4  sky130_fd_sc_hd__buf_2
xo_sel5   low   0 0 vdd_logic vdd_logic row_sel5  sky130_fd_sc_hd__buf_2
xo_sel6   low   0 0 vdd_logic vdd_logic row_sel6  sky130_fd_sc_hd__buf_2
xo_sel7   low   0 0 vdd_logic vdd_logic row_sel7  sky130_fd_sc_hd__buf_2
.ends col_controls

* Echoes
* 67 Pa peak-to-peak, four cycles at 2.4 MHz: on the neighbours from 1.0 us,
* on the selected pixel from 3.5 us, when the neighbours' ring has died.
bneighbour p_neighbour 0 v = (time >= 1.0u && time < 1.0u + 4 / 2.4meg)
+ ? 33.5 * sin(2 * pi * 2.4meg * (time - 1.0u)) : 0
bselected  p_selected  0 v = (time >= 3.5u && time < 3.5u + 4 / 2.4meg)
+ ? 33.5 * sin(2 * pi * 2.4meg * (time - 3.5u)) : 0
vquiet     p_quiet     0 0

* PMUT with an idle pulser
.subckt col_pmut p inner vs
xmotion    p  inner outer vs 0 loirx_pmut_motion
xelectrode vs inner outer 0    loirx_pmut_electrodes
rpulser    outer 0 200
.ends col_pmut

* Column with ringing neighbours
xc_ring low high reset vdd_logic
+ shunt_ring series_ring reset_ring sel0_ring sel1_ring sel2_ring sel3_ring
+ sel4_ring sel5_ring sel6_ring sel7_ring col_controls
xp0_ring p_selected  inner0_ring vs0 col_pmut
xp1_ring p_neighbour inner1_ring vs1 col_pmut
xp2_ring p_neighbour inner2_ring vs2 col_pmut
xp3_ring p_neighbour inner3_ring vs3 col_pmut
xp4_ring p_neighbour inner4_ring vs4 col_pmut
xp5_ring p_neighbour inner5_ring vs5 col_pmut
xp6_ring p_neighbour inner6_ring vs6 col_pmut
xp7_ring p_neighbour inner7_ring vs7 col_pmut
xring vdd vddhv 0 0
+ inner0_ring inner1_ring inner2_ring inner3_ring inner4_ring inner5_ring
+ inner6_ring inner7_ring out_ring
+ sel0_ring sel1_ring sel2_ring sel3_ring sel4_ring sel5_ring sel6_ring sel7_ring
+ shunt_ring series_ring reset_ring loirx_col
cload_ring out_ring 0 1p

* Column with quiet neighbours
xc_quiet low high reset vdd_logic
+ shunt_quiet series_quiet reset_quiet sel0_quiet sel1_quiet sel2_quiet
+ sel3_quiet sel4_quiet sel5_quiet sel6_quiet sel7_quiet col_controls
xp0_quiet p_selected inner0_quiet vs0_quiet col_pmut
xp1_quiet p_quiet    inner1_quiet vs1_quiet col_pmut
xp2_quiet p_quiet    inner2_quiet vs2_quiet col_pmut
xp3_quiet p_quiet    inner3_quiet vs3_quiet col_pmut
xp4_quiet p_quiet    inner4_quiet vs4_quiet col_pmut
xp5_quiet p_quiet    inner5_quiet vs5_quiet col_pmut
xp6_quiet p_quiet    inner6_quiet vs6_quiet col_pmut
xp7_quiet p_quiet    inner7_quiet vs7_quiet col_pmut
xquiet vdd vddhv 0 0
+ inner0_quiet inner1_quiet inner2_quiet inner3_quiet inner4_quiet
+ inner5_quiet inner6_quiet inner7_quiet out_quiet
+ sel0_quiet sel1_quiet sel2_quiet sel3_quiet sel4_quiet sel5_quiet sel6_quiet
+ sel7_quiet shunt_quiet series_quiet reset_quiet loirx_col
cload_quiet out_quiet 0 1p

.control
save v(vs0) v(vs1) v(vs2) v(vs3) v(vs4) v(vs5) v(vs6) v(vs7) v(out_ring) v(out_quiet)
tran 0.5n 5.5u 0 2n
rusage trantime

set wr_singlescale
set wr_vecnames
wrdata col_isolation.txt v(vs0) v(vs1) v(vs2) v(vs3) v(vs4) v(vs5) v(vs6) v(vs7) v(out_ring) v(out_quiet)
.endc
.end
