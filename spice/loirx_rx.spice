* -----------------------------------------------------------------------------
*  loirx_rx.spice    LOIRX receive channel
* -----------------------------------------------------------------------------

.subckt loirx_rx vdd vddhv vss inner out shunt_on series_on reset_on

* Gate drive for SW1
xls_shunt  shunt_on  shu_g shu_gb vdd vddhv vss loirx_lshift
xls_series series_on ser_g ser_gb vdd vddhv vss loirx_lshift

* Signal path
xsw1 inner  lna_in ser_g    shu_g vss loirx_sw1
xlna lna_in lna_out vdd     vss       loirx_lna
xsw2 lna_in lna_out reset_on vdd vss  loirx_sw2
xbuf lna_out out    vdd     vss       loirx_buf

* Estimated wire loads
* The core sits under the 80 um PMUT, so no wire is longer than about 40 um.
* Metal 1 and 2 over substrate run near 0.1 fF/um with fringe.
cw_inner   inner   vss 6f    $ electrode via stack and 20 um to SW1
cw_lna_in  lna_in  vss 3f    $ 15 um from SW1 to the LNA gates and SW2
cw_lna_out lna_out vss 4f    $ 20 um to the MIM, SW2 and follower gate
cw_out     out     vss 8f    $ 40 um to the pixel output pin
cw_ser_g   ser_g   vss 3f    $ 15 um from its shifter to SW1
cw_shu_g   shu_g   vss 3f    $ 15 um from its shifter to SW1
cw_reset   reset_on vss 2f   $ 10 um from the pin to SW2

.ends loirx_rx
