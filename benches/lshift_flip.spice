* -----------------------------------------------------------------------------
*  lshift_flip.spice    Level-shifter delay into the SW1 gates
* -----------------------------------------------------------------------------

* Leaf schematics, since only the core is listed
.include $ROOT/build/xschem/loirx_lshift.spice
.include $ROOT/build/xschem/loirx_sw1.spice
.include $ROOT/benches/pmut.spice

* Supplies
vdd vdd   0 {vdd}
vhv vddhv 0 {vddhv}

* Input from a 1.8 V cell, 200 ps edges through 1 kohm
vin   in_src 0 pulse(0 {vdd} 20n 0.2n 0.2n 100n 200n)
rin   in_src in 1k

* Both shifters drive SW1, as in the channel
xls_series in ser_g ser_gb vdd vddhv 0 loirx_lshift
xls_shunt  in shu_g shu_gb vdd vddhv 0 loirx_lshift
xsw1 inner lna_in ser_g shu_g 0 0 loirx_sw1
xe   0 inner outer 0 loirx_pmut_electrodes
rtx  outer 0 200
clna lna_in 0 150f

.control
tran 0.05n 220n
let hv = v(vddhv)[0]
let half_hv = hv / 2
let half_core = v(vdd)[0] / 2
set half_hv = $&half_hv
set half_core = $&half_core

* Rising and falling delays, 50% to 50%
meas tran delay_rise trig v(in) val = $half_core rise = 1 targ v(ser_g) val = $half_hv rise = 1
meas tran delay_fall trig v(in) val = $half_core fall = 1 targ v(ser_g) val = $half_hv fall = 1
let delay_rise_ns = 1e9 * delay_rise
let delay_fall_ns = 1e9 * delay_fall

* Levels reached, against the switch-drive rail
meas tran gate_high_v max v(ser_g) from = 60n to = 120n
meas tran gate_low_v min v(ser_g) from = 160n to = 220n
print delay_rise_ns delay_fall_ns gate_high_v gate_low_v
.endc
.end
