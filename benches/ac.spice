* -----------------------------------------------------------------------------
*  ac.spice    Channel gain at 2.4 MHz, receive state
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
vsrc  vs    0 dc 0 ac 1
xpmut vs inner outer 0 loirx_pmut_electrodes
rtx   outer 0 200
xrx   vdd vddhv 0 inner out shunt_on series_on reset_on loirx_rx
cload out 0 1p

* Floating-input hold
* The first operating point takes lna_in from lna_out through the inductor,
* which finds the charge that the reset leaves. The second holds lna_in at
* that voltage from a DC source, so the hold adds no loop in the band.
lhold xrx.lna_in hold 1G
ehold hold trip xrx.lna_out 0 1
vtrip trip 0 dc 0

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

ac dec 20 100k 100meg
meas ac gain_db find vdb(out) at=2.4meg
if $held
  print gain_db
else
  echo "bias error over 20 mV, so no gain figure"
end
.endc
.end
