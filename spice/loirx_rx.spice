* -----------------------------------------------------------------------------
*  loirx_rx.spice    LOIRX receive channel
* -----------------------------------------------------------------------------

.subckt loirx_rx vdd vddhv vss inner out shunt_on series_on reset_on

* Gate drive for SW1
xls_shunt  shunt_on  shu_g shu_gb vdd vddhv vss loirx_lshift
xls_series series_on ser_g ser_gb vdd vddhv vss loirx_lshift

* Signal path
* The shunt returns to vss, which is the PMUT's common electrode in a single
* channel, so its echo current closes under the core.
xsw1 inner  lna_in ser_g    shu_g vss vss loirx_sw1
xlna lna_in lna_out vdd     vss       loirx_lna
xsw2 lna_in lna_out reset_on vdd vss  loirx_sw2
xbuf lna_out out    vdd     vss       loirx_buf

.ends loirx_rx
