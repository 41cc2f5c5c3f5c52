* -----------------------------------------------------------------------------
*  loirx_col.spice    LOIRX column of eight pixels and one buffer
* -----------------------------------------------------------------------------

.subckt loirx_col vdd vddhv vss pcom
+ inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 out
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ shunt_on series_on reset_on

* Pixels, 0 at the far end of col
xpx0 vdd vddhv vss pcom inner0 col0 row_sel0 shunt_on series_on reset_on loirx_px
xpx1 vdd vddhv vss pcom inner1 col1 row_sel1 shunt_on series_on reset_on loirx_px
xpx2 vdd vddhv vss pcom inner2 col2 row_sel2 shunt_on series_on reset_on loirx_px
xpx3 vdd vddhv vss pcom inner3 col3 row_sel3 shunt_on series_on reset_on loirx_px
xpx4 vdd vddhv vss pcom inner4 col4 row_sel4 shunt_on series_on reset_on loirx_px
xpx5 vdd vddhv vss pcom inner5 col5 row_sel5 shunt_on series_on reset_on loirx_px
xpx6 vdd vddhv vss pcom inner6 col6 row_sel6 shunt_on series_on reset_on loirx_px
xpx7 vdd vddhv vss pcom inner7 col7 row_sel7 shunt_on series_on reset_on loirx_px

* Estimated wire loads on col
* One 80 um segment of metal2 a pixel, from each pixel to the next one down
* and from pixel 7 to the buffer: 0.08 fF/um to ground and 0.14 um at
* 0.125 ohm/sq. These stand in for the drawn column.
rcol0 col0 col1 71
ccol0 col0 vss  6.4f
rcol1 col1 col2 71
ccol1 col1 vss  6.4f
rcol2 col2 col3 71
ccol2 col2 vss  6.4f
rcol3 col3 col4 71
ccol3 col3 vss  6.4f
rcol4 col4 col5 71
ccol4 col4 vss  6.4f
rcol5 col5 col6 71
ccol5 col5 vss  6.4f
rcol6 col6 col7 71
ccol6 col6 vss  6.4f
rcol7 col7 col  71
ccol7 col7 vss  6.4f

* Shared follower
xbuf col out vdd vss loirx_buf

.ends loirx_col
