* -----------------------------------------------------------------------------
*  loirx_px.spice    LOIRX column pixel, channel without its buffer
* -----------------------------------------------------------------------------

.subckt loirx_px vdd vddhv vss pcom inner col row_sel shunt_on series_on reset_on

* Frame gating by row select
xctl row_sel shunt_on series_on reset_on shunt series reset sleep sel selb vdd vss
+    loirx_pctl

* Gate drive for SW1
xls_shunt  shunt  shu_g shu_gb vdd vddhv vss loirx_lshift
xls_series series ser_g ser_gb vdd vddhv vss loirx_lshift

* Signal path
* The shunt returns to pcom, the PMUTs' common electrode, so a pixel's echo
* current closes through its own PMUT and never flows in an LNA's ground.
xsw1   inner   lna_in  ser_g  shu_g     vss pcom loirx_sw1

* The header gates the LNA's own supply, its PMOS body included, so lna_in
* sees no device that the channel does not have.
xpgate sleep   vdd_lna vdd                  loirx_pgate
xlna   lna_in  lna_out vdd_lna vss          loirx_lna
xsw2   lna_in  lna_out reset   vdd      vss loirx_sw2
xsel   lna_out sel     selb    col  vdd vss loirx_sel

.ends loirx_px
