* -----------------------------------------------------------------------------
*  noise.spice    Source-referred channel noise, receive state
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_rx.spice
.include $ROOT/benches/pmut.spice

* Supplies and receive-state controls
vdd   vdd       0 {vdd}
vhv   vddhv     0 {vddhv}
vsh   shunt_on  0 0
vse   series_on 0 {vdd}
vre   reset_on  0 0

* PMUT source, idle pulser and sampling load
* The motional branch is left out, so the source is noiseless, as the
* specification asks.
vsrc  vs    0 dc 0 ac 1
xpmut vs inner outer 0 loirx_pmut_electrodes
rtx   outer 0 200
xrx   vdd vddhv 0 inner out shunt_on series_on reset_on loirx_rx
cload out 0 1p

* Floating-input hold, as in the ac bench
lhold xrx.lna_in hold 1G
ehold hold trip xrx.lna_out 0 1
vtrip trip 0 dc 0

* Die temperature, for 4kTR
btemp kelvin 0 v = temper + 273.15

.control
op
let trip_v = v(xrx.lna_in)
set trip = $&trip_v
alter @ehold[gain] = 0
alter vtrip dc = $trip
op
let trip_v = v(xrx.lna_in)
let bias_error_mv = 1e3 * (v(xrx.lna_out) - v(xrx.lna_in))
let error_ok = abs(bias_error_mv) le 20
set held = $&error_ok
print trip_v bias_error_mv

* SW1's on resistance and its 4kTR
let r_sw1_ohm = 1 / @m.xrx.xsw1.xmseries.msky130_fd_pr__nfet_g5v0d10v5[gds]
let sw1_4ktr_nv = 1e9 * sqrt(4 * 1.380649e-23 * v(kelvin) * r_sw1_ohm)
print r_sw1_ohm sw1_4ktr_nv

* Switch noise
* The kit's 5 V NMOS model (tnoimod 1) gives an on switch at zero drain
* voltage far too little channel noise. tnoimod 0 restores 4kTR, and SW2's
* devices get the same model so that their off-state noise is not lost.
altermod m.xrx.xsw1.xmseries.msky130_fd_pr__nfet_g5v0d10v5 tnoimod = 0
altermod m.xrx.xsw1.xmshunt.msky130_fd_pr__nfet_g5v0d10v5 tnoimod = 0
altermod m.xrx.xsw2.xmgate_n.msky130_fd_pr__nfet_01v8 tnoimod = 0
altermod m.xrx.xsw2.xmgate_p.msky130_fd_pr__pfet_01v8_lvt tnoimod = 0

noise v(out) vsrc lin 201 1.9meg 2.9meg
let vn_uvrms = 1e6 * inoise_total
if $held
  print vn_uvrms
else
  echo "bias error over 20 mV, so no noise figure"
end
.endc
.end
