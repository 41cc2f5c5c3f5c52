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

* Switch noise models
* The command that runs this deck puts SW1's on resistance and its 4kTR here,
* and gives SW2 and every 5 V device on at zero drain voltage tnoimod 0,
* since the kit's 5 V models give such a device far too little channel noise.

* One summary point gives each device's integrated share.
noise v(out) vsrc lin 201 1.9meg 2.9meg 1
let vn_uvrms = 1e6 * inoise_total
print all > noise_devices.txt
if $held
  print vn_uvrms
else
  echo "bias error over 20 mV, so no noise figure"
end
.endc
.end
