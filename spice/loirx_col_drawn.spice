* -----------------------------------------------------------------------------
*  loirx_col_drawn.spice    LOIRX column as drawn, for LVS
* -----------------------------------------------------------------------------

.subckt loirx_col vdd vddhv vss pcom
+ inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 out
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ shunt_on series_on reset_on

* Pixels, 0 at the far end of col
xpx0 vdd vddhv vss pcom inner0 col row_sel0 shunt_on series_on reset_on loirx_px
xpx1 vdd vddhv vss pcom inner1 col row_sel1 shunt_on series_on reset_on loirx_px
xpx2 vdd vddhv vss pcom inner2 col row_sel2 shunt_on series_on reset_on loirx_px
xpx3 vdd vddhv vss pcom inner3 col row_sel3 shunt_on series_on reset_on loirx_px
xpx4 vdd vddhv vss pcom inner4 col row_sel4 shunt_on series_on reset_on loirx_px
xpx5 vdd vddhv vss pcom inner5 col row_sel5 shunt_on series_on reset_on loirx_px
xpx6 vdd vddhv vss pcom inner6 col row_sel6 shunt_on series_on reset_on loirx_px
xpx7 vdd vddhv vss pcom inner7 col row_sel7 shunt_on series_on reset_on loirx_px

* Shared follower
xbuf col out vdd vss loirx_buf

.ends loirx_col
