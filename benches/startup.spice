* -----------------------------------------------------------------------------
*  startup.spice    Power-up in both rail orders, sequencer in reset
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_rx.spice
.include $ROOT/benches/pmut.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Rails
* Each rail ramps in 1 us. The core rail leads in one channel and the
* switch-drive rail in the other, and both are up at 2 us.
vdd_a  vdd_a 0 pwl(0 0 1u {vdd} 5u {vdd})
vhv_a  vhv_a 0 pwl(0 0 1u 0 2u {vddhv} 5u {vddhv})
vdd_b  vdd_b 0 pwl(0 0 1u 0 2u {vdd} 5u {vdd})
vhv_b  vhv_b 0 pwl(0 0 1u {vddhv} 5u {vddhv})

* Sequencer held in reset
* Its output cells are tied to the safe state (shunt on, series off, SW2
* closed) and ramp with the core rail.
xa_shunt  vdd_a 0 0 vdd_a vdd_a shunt_a  sky130_fd_sc_hd__buf_2
xa_series 0     0 0 vdd_a vdd_a series_a sky130_fd_sc_hd__buf_2
xa_reset  vdd_a 0 0 vdd_a vdd_a reset_a  sky130_fd_sc_hd__buf_2
xb_shunt  vdd_b 0 0 vdd_b vdd_b shunt_b  sky130_fd_sc_hd__buf_2
xb_series 0     0 0 vdd_b vdd_b series_b sky130_fd_sc_hd__buf_2
xb_reset  vdd_b 0 0 vdd_b vdd_b reset_b  sky130_fd_sc_hd__buf_2

* Channels with their PMUTs, idle pulsers and sampling loads
xcore_first vdd_a vhv_a 0 inner_a core_first_out shunt_a series_a reset_a loirx_rx
xhv_first   vdd_b vhv_b 0 inner_b hv_first_out shunt_b series_b reset_b loirx_rx
xe_a 0 inner_a outer_a 0 loirx_pmut_electrodes
xe_b 0 inner_b outer_b 0 loirx_pmut_electrodes
rtx_a outer_a 0 200
rtx_b outer_b 0 200
cl_a core_first_out 0 1p
cl_b hv_first_out 0 1p

.control
save v(vhv_a) v(vhv_b)
+ v(xcore_first.lna_in) v(xcore_first.lna_out) v(core_first_out)
+ v(xcore_first.shu_g) v(xcore_first.ser_g)
+ v(xhv_first.lna_in) v(xhv_first.lna_out) v(hv_first_out)
+ v(xhv_first.shu_g) v(xhv_first.ser_g)
tran 1n 5u uic

set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vhv_a) v(vhv_b)
+ v(xcore_first.lna_in) v(xcore_first.lna_out) v(core_first_out)
+ v(xcore_first.shu_g) v(xcore_first.ser_g)
+ v(xhv_first.lna_in) v(xhv_first.lna_out) v(hv_first_out)
+ v(xhv_first.shu_g) v(xhv_first.ser_g)
.endc
.end
