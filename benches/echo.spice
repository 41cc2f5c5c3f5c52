* -----------------------------------------------------------------------------
*  echo.spice    Pulse-echo frame, whole channel with its sequencer
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_rx.spice
.include $ROOT/benches/pmut.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = 52.083333n

* Supplies
* The sequencer's output cells have their own rail, so that the channel's
* power counts the channel alone.
vdd   vdd       0 {vdd}
vhv   vddhv     0 {vddhv}
vlog  vdd_logic 0 {vdd}

* Bench clock, reset and start
* The start pulse is caught by the 19th clock edge, so the burst begins
* near 0.99 us.
vclk   clk_a   0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
vrst   rst_a   0 pwl(0 0 0.2u 0 0.201u {vdd})
vstart start_a 0 pwl(0 0 0.95u 0 0.951u {vdd} 1.0u {vdd} 1.001u 0)
rclk   clk_a   clk   50
rrst   rst_a   rst_n 50
rstart start_a start 50

* Sequencer in Icarus
abridge_in [clk rst_n start] [clk_d rst_d start_d] to_logic
aseq [clk_d rst_d start_d] [tx_d shunt_d series_d reset_d] sequencer
abridge_out [tx_d shunt_d series_d reset_d] [tx_l shunt_l series_l reset_l] to_analog
* The input bridges have one threshold. With two, a rising clock passes
* through an unknown level, and Verilog sees two posedges on it.
.model to_logic  adc_bridge in_low = {0.5 * vdd} in_high = {0.5 * vdd}
+ rise_delay = 1p fall_delay = 1p
.model to_analog dac_bridge out_low = 0 out_high = {vdd} t_rise = 0.2n t_fall = 0.2n
.model sequencer d_cosim simulation = "ivlng"
+ sim_args = ["$ROOT/build/seq/loirx_seq.vvp"]

* Output cells of the synthesised sequencer
xo_tx     tx_l     0 0 vdd_logic vdd_logic tx        sky130_fd_sc_hd__buf_2
xo_shunt  shunt_l  0 0 vdd_logic vdd_logic shunt_on  sky130_fd_sc_hd__buf_2
xo_series series_l 0 0 vdd_logic vdd_logic series_on sky130_fd_sc_hd__buf_2
xo_reset  reset_l  0 0 vdd_logic vdd_logic reset_on  sky130_fd_sc_hd__buf_2

* 32 V pulser
* Follows tx with 5 ns edges through 200 ohm.
bpulse  pulse_in 0 v = 32 * v(tx) / {vdd}
aslew   pulse_in pulse_out edge
.model edge slew rise_slope = 6.4e9 fall_slope = 6.4e9
rpulser pulse_out outer 200

* Echo
* 67 Pa peak-to-peak, four cycles at 2.4 MHz, 5.84 us after the burst
* starts.
.param echo_start = {19 * period + 1.4n + 5.84u}
bpressure p 0 v = (time >= echo_start && time < echo_start + 4 / 2.4meg)
+ ? 33.5 * sin(2 * pi * 2.4meg * (time - echo_start)) : 0

* PMUT, channel and sampling load
xmotion    p  inner outer vs 0 loirx_pmut_motion
xelectrode vs inner outer 0    loirx_pmut_electrodes
xrx vdd vddhv 0 inner out shunt_on series_on reset_on loirx_rx
cload out 0 1p

.control
save v(vdd) v(vddhv) v(tx) v(vs) v(out) v(inner) v(xrx.lna_in) i(vdd) i(vhv)
tran 0.5n 10.5u 0 2n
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
let shunt_off = t_burst + 38 * period
let series_on = t_burst + 40 * period
let ring_stop = burst_end + 8 * period
let frame_end = t_burst + 9.5e-6
set burst_start = $&t_burst
set burst_end = $&burst_end
set shunt_off = $&shunt_off
set series_on = $&series_on
set ring_stop = $&ring_stop
set frame_end = $&frame_end

* Gate during the burst, until the series switch closes
meas tran gate_max max v(xrx.lna_in) from = $burst_start to = $series_on
meas tran gate_low_v min v(xrx.lna_in) from = $burst_start to = $series_on
let gate_high_margin_v = supply - gate_max
print gate_high_margin_v gate_low_v

* PMUT ring and the floating inner electrode
meas tran ring_max max v(vs) from = $burst_end to = $ring_stop
meas tran ring_min min v(vs) from = $burst_end to = $ring_stop
let ring_v = max(abs(ring_max), abs(ring_min))
meas tran inner_float_min_v min v(inner) from = $shunt_off to = $series_on
print ring_v inner_float_min_v

* Power from both rails over the frame
let rail_power = -v(vdd) * i(vdd) - v(vddhv) * i(vhv)
meas tran rail_mean avg rail_power from = $burst_start to = $frame_end
let power_mw = 1e3 * rail_mean
print power_mw

set wr_singlescale
set wr_vecnames
wrdata echo.txt v(tx) v(vs) v(out)
.endc
.end
