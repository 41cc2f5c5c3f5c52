* -----------------------------------------------------------------------------
*  col_noise.spice    Column noise from the far pixel's source
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_px.spice
.include $ROOT/spice/loirx_col.spice
.include $ROOT/benches/pmut.spice

* PMUT electrodes and idle pulser of every pixel
* Pixel 0 takes the source, the other pixels' sources are quiet.
.subckt col_electrodes vs inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 vss
xe0 vs  inner0 outer0 vss loirx_pmut_electrodes
xe1 vss inner1 outer1 vss loirx_pmut_electrodes
xe2 vss inner2 outer2 vss loirx_pmut_electrodes
xe3 vss inner3 outer3 vss loirx_pmut_electrodes
xe4 vss inner4 outer4 vss loirx_pmut_electrodes
xe5 vss inner5 outer5 vss loirx_pmut_electrodes
xe6 vss inner6 outer6 vss loirx_pmut_electrodes
xe7 vss inner7 outer7 vss loirx_pmut_electrodes
rtx0 outer0 vss 200
rtx1 outer1 vss 200
rtx2 outer2 vss 200
rtx3 outer3 vss 200
rtx4 outer4 vss 200
rtx5 outer5 vss 200
rtx6 outer6 vss 200
rtx7 outer7 vss 200
.ends col_electrodes

* Supplies, receive state, pixel 0 selected
vdd   vdd       0 {vdd}
vhv   vddhv     0 {vddhv}
vsh   shunt_on  0 0
vse   series_on 0 {vdd}
vre   reset_on  0 0
vrow0 row_sel0  0 {vdd}
vrow  row_off   0 0

* Column, PMUTs and sampling load
* The motional branch is left out, so the source is noiseless.
vsrc  vs 0 dc 0 ac 1
xpmut vs inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 0 col_electrodes
xcol  vdd vddhv 0 0 inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 out
+     row_sel0 row_off row_off row_off row_off row_off row_off row_off
+     shunt_on series_on reset_on loirx_col
cload out 0 1p

* Floating-input hold, as in the channel's noise bench
lhold xcol.xpx0.lna_in hold 1G
ehold hold trip xcol.xpx0.lna_out 0 1
vtrip trip 0 dc 0

* Die temperature, for 4kTR
btemp kelvin 0 v = temper + 273.15

.control
op
let trip_v = v(xcol.xpx0.lna_in)
set trip = $&trip_v
alter @ehold[gain] = 0
alter vtrip dc = $trip
op
let trip_v = v(xcol.xpx0.lna_in)
let bias_error_mv = 1e3 * (v(xcol.xpx0.lna_out) - v(xcol.xpx0.lna_in))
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
