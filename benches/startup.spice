* -----------------------------------------------------------------------------
*  startup.spice    Power-up in both rail orders and a slow vdd
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_rx.spice
.include $ROOT/benches/pmut.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = 52.083333n

* Rails
* Channel a gets vdd first and channel b vddhv first, each rail stepped in
* 10 ns with 1 us between them and vdd stepped at the same instant in both.
* Channel c gets vddhv first and vdd last over 100 us, and is judged on its
* final state alone.
vdd_a  vdd_a 0 pwl(0 0 1.2u 0 1.21u   {vdd}   104u {vdd})
vhv_a  vhv_a 0 pwl(0 0 2.2u 0 2.21u   {vddhv} 104u {vddhv})
vdd_b  vdd_b 0 pwl(0 0 1.2u 0 1.21u   {vdd}   104u {vdd})
vhv_b  vhv_b 0 pwl(0 0 0.2u 0 0.21u   {vddhv} 104u {vddhv})
vdd_c  vdd_c 0 pwl(0 0 1.2u 0 101.2u  {vdd}   104u {vdd})
vhv_c  vhv_c 0 pwl(0 0 0.2u 0 0.21u   {vddhv} 104u {vddhv})

* Bench clock, reset and start
* rst_n is low for the whole run and the clock runs from the start. The
* sequencer's reset closes the shunt and SW2 only on the sixth clock edge
* with rst_n low, so the clock passes a cell on vdd_b and those edges count
* from the moment that vdd can switch the logic. The clock stops at 4 us,
* about 50 periods after vdd, to keep the slow ramp's run short. A stopped
* clock leaves every output of the sequencer as it is.
vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period} 76)
rclk   clk_src clk_in 50
rrst   0       rst_n  50
rstart 0       start  50
xclk   clk_in 0 0 vdd_b vdd_b clk sky130_fd_sc_hd__buf_2

* Sequencer in Icarus
* ngspice runs one Icarus simulation a deck, so one sequencer drives the
* output cells of all three channels. An unknown output drives its cells
* low, the worst power-up state, with the shunt off and SW2 open until the
* reset has run.
abridge_in [clk rst_n start] [clk_d rst_d start_d] to_logic
aseq [clk_d rst_d start_d] [tx_d shunt_d series_d reset_d] sequencer
abridge_out [tx_d shunt_d series_d reset_d] [tx_l shunt_l series_l reset_l] to_analog
* The input bridges have one threshold. With two, a rising clock passes
* through an unknown level, and Verilog sees two posedges on it.
.model to_logic  adc_bridge in_low = {0.5 * vdd} in_high = {0.5 * vdd}
+ rise_delay = 1p fall_delay = 1p
.model to_analog dac_bridge out_low = 0 out_high = {vdd} out_undef = 0
+ t_rise = 0.2n t_fall = 0.2n
.model sequencer d_cosim simulation = "ivlng"
+ sim_args = ["$ROOT/build/seq/loirx_seq.vvp"]

* Output cells of the synthesised sequencer, on each channel's vdd
xa_shunt  shunt_l   0 0 vdd_a vdd_a shunt_a  sky130_fd_sc_hd__buf_2
xa_series series_l  0 0 vdd_a vdd_a series_a sky130_fd_sc_hd__buf_2
xa_reset  reset_l   0 0 vdd_a vdd_a reset_a  sky130_fd_sc_hd__buf_2
xb_shunt  shunt_l   0 0 vdd_b vdd_b shunt_b  sky130_fd_sc_hd__buf_2
xb_series series_l  0 0 vdd_b vdd_b series_b sky130_fd_sc_hd__buf_2
xb_reset  reset_l   0 0 vdd_b vdd_b reset_b  sky130_fd_sc_hd__buf_2
xc_shunt  shunt_l   0 0 vdd_c vdd_c shunt_c  sky130_fd_sc_hd__buf_2
xc_series series_l  0 0 vdd_c vdd_c series_c sky130_fd_sc_hd__buf_2
xc_reset  reset_l   0 0 vdd_c vdd_c reset_c  sky130_fd_sc_hd__buf_2

* Channels with their PMUTs, idle pulsers and sampling loads
xvdd_first   vdd_a vhv_a 0 inner_a vdd_first_out   shunt_a series_a reset_a loirx_rx
xvddhv_first vdd_b vhv_b 0 inner_b vddhv_first_out shunt_b series_b reset_b loirx_rx
xvdd_slow    vdd_c vhv_c 0 inner_c vdd_slow_out    shunt_c series_c reset_c loirx_rx
xe_a 0 inner_a outer_a 0 loirx_pmut_electrodes
xe_b 0 inner_b outer_b 0 loirx_pmut_electrodes
xe_c 0 inner_c outer_c 0 loirx_pmut_electrodes
rtx_a outer_a 0 200
rtx_b outer_b 0 200
rtx_c outer_c 0 200
cl_a vdd_first_out   0 1p
cl_b vddhv_first_out 0 1p
cl_c vdd_slow_out    0 1p

.control
save v(vdd_a) v(vhv_a) v(vdd_b) v(vhv_b) v(vdd_c) v(vhv_c)
+ v(xvdd_first.lna_in) v(xvdd_first.lna_out) v(vdd_first_out)
+ v(xvdd_first.shu_g) v(xvdd_first.ser_g)
+ v(xvddhv_first.lna_in) v(xvddhv_first.lna_out) v(vddhv_first_out)
+ v(xvddhv_first.shu_g) v(xvddhv_first.ser_g)
+ v(xvdd_slow.lna_in) v(xvdd_slow.lna_out) v(vdd_slow_out)
+ v(xvdd_slow.shu_g) v(xvdd_slow.ser_g)
tran 2n 104u 0 20n uic

set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd_a) v(vhv_a) v(vdd_b) v(vhv_b) v(vdd_c) v(vhv_c)
+ v(xvdd_first.lna_in) v(xvdd_first.lna_out) v(vdd_first_out)
+ v(xvdd_first.shu_g) v(xvdd_first.ser_g)
+ v(xvddhv_first.lna_in) v(xvddhv_first.lna_out) v(vddhv_first_out)
+ v(xvddhv_first.shu_g) v(xvddhv_first.ser_g)
+ v(xvdd_slow.lna_in) v(xvdd_slow.lna_out) v(vdd_slow_out)
+ v(xvdd_slow.shu_g) v(xvdd_slow.ser_g)
.endc
.end
