* -----------------------------------------------------------------------------
*  col_echo.spice    Pulse-echo frame on the column's far pixel
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_px.spice
.include $ROOT/spice/loirx_col.spice
.include $ROOT/benches/pmut.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = 52.083333n

* Supplies
* The sequencer's output cells have their own rail, so that the column's
* power counts the column alone.
vdd   vdd       0 {vdd}
vhv   vddhv     0 {vddhv}
vlog  vdd_logic 0 {vdd}

* Bench clock, reset, start and row address
* The start pulse is caught by the 19th clock edge, which selects the row,
* and the burst follows 16 wake cycles later, near 1.82 us.
vclk   clk_a   0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
vrst   rst_a   0 pwl(0 0 0.2u 0 0.201u {vdd})
vstart start_a 0 pwl(0 0 0.95u 0 0.951u {vdd} 1.0u {vdd} 1.001u 0)
rclk   clk_a   clk   50
rrst   rst_a   rst_n 50
rstart start_a start 50
rrow2  0       row2  50
rrow1  0       row1  50
rrow0  0       row0  50

* Sequencer in Icarus
* d_cosim takes a vector port's bits from its most significant one.
abridge_in [clk rst_n start row2 row1 row0]
+ [clk_d rst_d start_d row2_d row1_d row0_d] to_logic
aseq [clk_d rst_d start_d row2_d row1_d row0_d]
+ [tx_d shunt_d series_d reset_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ sequencer
abridge_out
+ [tx_d shunt_d series_d reset_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ [tx_l shunt_l series_l reset_l sel7_l sel6_l sel5_l sel4_l sel3_l sel2_l sel1_l sel0_l]
+ to_analog
* The input bridges have one threshold. With two, a rising clock passes
* through an unknown level, and Verilog sees two posedges on it.
.model to_logic  adc_bridge in_low = {0.5 * vdd} in_high = {0.5 * vdd}
+ rise_delay = 1p fall_delay = 1p
.model to_analog dac_bridge out_low = 0 out_high = {vdd} t_rise = 0.2n t_fall = 0.2n
.model sequencer d_cosim simulation = "ivlng"
+ sim_args = ["$ROOT/build/seq/loirx_col_seq.vvp"]

* Output cells of the synthesised sequencer
xo_tx     tx_l     0 0 vdd_logic vdd_logic tx        sky130_fd_sc_hd__buf_2
xo_shunt  shunt_l  0 0 vdd_logic vdd_logic shunt_on  sky130_fd_sc_hd__buf_2
xo_series series_l 0 0 vdd_logic vdd_logic series_on sky130_fd_sc_hd__buf_2
xo_reset  reset_l  0 0 vdd_logic vdd_logic reset_on  sky130_fd_sc_hd__buf_2
xo_sel0   sel0_l   0 0 vdd_logic vdd_logic row_sel0  sky130_fd_sc_hd__buf_2
xo_sel1   sel1_l   0 0 vdd_logic vdd_logic row_sel1  sky130_fd_sc_hd__buf_2
xo_sel2   sel2_l   0 0 vdd_logic vdd_logic row_sel2  sky130_fd_sc_hd__buf_2
xo_sel3   sel3_l   0 0 vdd_logic vdd_logic row_sel3  sky130_fd_sc_hd__buf_2
xo_sel4   sel4_l   0 0 vdd_logic vdd_logic row_sel4  sky130_fd_sc_hd__buf_2
xo_sel5   sel5_l   0 0 vdd_logic vdd_logic row_sel5  sky130_fd_sc_hd__buf_2
xo_sel6   sel6_l   0 0 vdd_logic vdd_logic row_sel6  sky130_fd_sc_hd__buf_2
xo_sel7   sel7_l   0 0 vdd_logic vdd_logic row_sel7  sky130_fd_sc_hd__buf_2

* 32 V pulser, plane-wave transmit
* Follows tx with 5 ns edges, and drives every outer electrode through its
* own 200 ohm.
bpulse  pulse_in 0 v = 32 * v(tx) / {vdd}
aslew   pulse_in pulse_out edge
.model edge slew rise_slope = 6.4e9 fall_slope = 6.4e9
rpulser0 pulse_out outer0 200
rpulser1 pulse_out outer1 200
rpulser2 pulse_out outer2 200
rpulser3 pulse_out outer3 200
rpulser4 pulse_out outer4 200
rpulser5 pulse_out outer5 200
rpulser6 pulse_out outer6 200
rpulser7 pulse_out outer7 200

* Echo on pixel 0
* 67 Pa peak-to-peak, four cycles at 2.4 MHz, 5.84 us after the burst
* starts. The other pixels see no pressure.
.param echo_start = {35 * period + 1.4n + 5.84u}
bpressure p0 0 v = (time >= echo_start && time < echo_start + 4 / 2.4meg)
+ ? 33.5 * sin(2 * pi * 2.4meg * (time - echo_start)) : 0
vquiet    p_quiet 0 0

* PMUTs
xmotion0    p0      inner0 outer0 vs0 0 loirx_pmut_motion
xmotion1    p_quiet inner1 outer1 vs1 0 loirx_pmut_motion
xmotion2    p_quiet inner2 outer2 vs2 0 loirx_pmut_motion
xmotion3    p_quiet inner3 outer3 vs3 0 loirx_pmut_motion
xmotion4    p_quiet inner4 outer4 vs4 0 loirx_pmut_motion
xmotion5    p_quiet inner5 outer5 vs5 0 loirx_pmut_motion
xmotion6    p_quiet inner6 outer6 vs6 0 loirx_pmut_motion
xmotion7    p_quiet inner7 outer7 vs7 0 loirx_pmut_motion
xelectrode0 vs0 inner0 outer0 0 loirx_pmut_electrodes
xelectrode1 vs1 inner1 outer1 0 loirx_pmut_electrodes
xelectrode2 vs2 inner2 outer2 0 loirx_pmut_electrodes
xelectrode3 vs3 inner3 outer3 0 loirx_pmut_electrodes
xelectrode4 vs4 inner4 outer4 0 loirx_pmut_electrodes
xelectrode5 vs5 inner5 outer5 0 loirx_pmut_electrodes
xelectrode6 vs6 inner6 outer6 0 loirx_pmut_electrodes
xelectrode7 vs7 inner7 outer7 0 loirx_pmut_electrodes

* Column and sampling load
* pcom joins vss at the foot, with every PMUT's common electrode.
xcol vdd vddhv 0 0
+ inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 out
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7
+ shunt_on series_on reset_on loirx_col
cload out 0 1p

.control
save v(vdd) v(tx) v(row_sel0) v(vs0) v(out) v(xcol.xpx0.lna_in) v(xcol.xpx0.lna_out)
tran 0.5n 11.8u 0 2n
rusage trantime
let supply = v(vdd)[0]
let half_supply = supply / 2
set half = $&half_supply

* Frame instants
* The burst ends four whole periods after its first rising edge (cycle 32).
* Its last drive edge, tx falling at cycle 28, is half a period earlier. The
* post script reads recovery 2.5 us after each, and the row judges cycle 32.
meas tran t_burst when v(tx) = $half rise = 1
let period = 52.083333e-9
let burst_end = t_burst + 32 * period
let series_on = t_burst + 40 * period
let ring_stop = burst_end + 8 * period
set burst_start = $&t_burst
set burst_end = $&burst_end
set series_on = $&series_on
set ring_stop = $&ring_stop

* Gate of the selected pixel during the burst, until its series switch closes
meas tran gate_max max v(xcol.xpx0.lna_in) from = $burst_start to = $series_on
meas tran gate_low_v min v(xcol.xpx0.lna_in) from = $burst_start to = $series_on
let gate_high_margin_v = supply - gate_max
print gate_high_margin_v gate_low_v

* PMUT ring of the selected pixel
meas tran ring_max max v(vs0) from = $burst_end to = $ring_stop
meas tran ring_min min v(vs0) from = $burst_end to = $ring_stop
let ring_v = max(abs(ring_max), abs(ring_min))
print ring_v

set wr_singlescale
set wr_vecnames
wrdata col_echo.txt v(tx) v(row_sel0) v(vs0) v(out) v(xcol.xpx0.lna_out)
.endc
.end
