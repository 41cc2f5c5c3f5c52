* -----------------------------------------------------------------------------
*  range.spice    Follower output range and echo compression
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_rx.spice
.include $ROOT/benches/pmut.spice

* Echo schedule
* Each slot closes SW2, opens it and then receives one echo of four cycles
* at 2.4 MHz. The first slot's echo is 67 Pa peak-to-peak, for the
* small-signal gain, and the rest rise by step_db a slot from p_low.
.param slots     = 19
.param slot      = 4u
.param reset_end = 0.3u
.param echo_at   = 1.5u
.param p_first   = 67
.param p_low     = 1000
.param step_db   = 2
.csparam echo_at = {echo_at}

* Supplies and receive-state controls
* SW1 stays in the receive state from the start, and only SW2 is pulsed.
vdd   vdd       0 {vdd}
vhv   vddhv     0 {vddhv}
vsh   shunt_a   0 0
vse   series_a  0 {vdd}
vre   reset_a   0 pulse({vdd} 0 {reset_end} 0.5n 0.5n {slot - reset_end - 0.5n} {slot})
rsh   shunt_a   shunt_on  50
rse   series_a  series_on 50
rre   reset_a   reset_on  50

* Echo
bslot     k 0 v = floor(time / {slot})
bpressure p 0 v = (time - v(k) * {slot} >= {echo_at} && time - v(k) * {slot} < {echo_at} + 4 / 2.4meg)
+ ? 0.5 * (v(k) < 0.5 ? {p_first} : {p_low} * pow(10, (v(k) - 1) * {step_db} / 20))
+   * sin(2 * pi * 2.4meg * (time - v(k) * {slot} - {echo_at})) : 0

* PMUT, idle pulser, channel and sampling load
xmotion    p  inner outer vs 0 loirx_pmut_motion
xelectrode vs inner outer 0    loirx_pmut_electrodes
rtx        outer 0 200
xrx vdd vddhv 0 inner out shunt_on series_on reset_on loirx_rx
cload out 0 1p

.tran 1n {slots * slot} 0 4n

.control
save v(vdd) v(p) v(vs) v(out) v(xrx.lna_out)
run

* Output level after the pedestal, before the first echo
* SW1 never steps here, so the level leaves out the PMUT ring that the
* series switch's step leaves at vs when SW2 opens in a frame.
let window_start = echo_at - 0.3e-6
set window_start = $&window_start
set window_stop = $&echo_at
meas tran supply_v     avg v(vdd)         from = $window_start to = $window_stop
meas tran out_dc_v     avg v(out)         from = $window_start to = $window_stop
meas tran lna_out_dc_v avg v(xrx.lna_out) from = $window_start to = $window_stop
let headroom_v = supply_v - out_dc_v
print headroom_v

set wr_singlescale
set wr_vecnames
wrdata range.txt v(p) v(vs) v(out)
.endc
.end
