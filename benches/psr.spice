* -----------------------------------------------------------------------------
*  psr.spice    Supply rejection of vdd and vddhv, receive state
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_rx.spice
.include $ROOT/benches/pmut.spice

* Supplies and receive-state controls
* The controls have their own sources, so a rail's AC drive reaches the
* channel through its supply pins alone.
vdd   vdd       0 dc {vdd}   ac 0
vhv   vddhv     0 dc {vddhv} ac 0
vsh   shunt_on  0 0
vse   series_on 0 {vdd}
vre   reset_on  0 0

* PMUT source, idle pulser and sampling load
vsrc  vs    0 dc 0 ac 0
xpmut vs inner outer 0 loirx_pmut_electrodes
rtx   outer 0 200
xrx   vdd vddhv 0 inner out shunt_on series_on reset_on loirx_rx
cload out 0 1p

* Floating-input hold, as in the ac bench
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

* One source at a time, over the band
* The three sweeps share one grid, so their ratios are taken point by point.
alter @vsrc[acmag] = 1
ac lin 101 1.9meg 2.9meg
set signal = $curplot
alter @vsrc[acmag] = 0
alter @vdd[acmag] = 1
ac lin 101 1.9meg 2.9meg
set core = $curplot
alter @vdd[acmag] = 0
alter @vhv[acmag] = 1
ac lin 101 1.9meg 2.9meg
set high = $curplot

* Rail to output over source to output
let vdd_ratio   = mag({$core}.v(out) / {$signal}.v(out))
let vddhv_ratio = mag({$high}.v(out) / {$signal}.v(out))
meas ac psr_vdd_ratio   find vdd_ratio   at=2.4meg
meas ac psr_vddhv_ratio find vddhv_ratio at=2.4meg
let psr_vdd_db   = 20 * log10(psr_vdd_ratio)
let psr_vddhv_db = 20 * log10(psr_vddhv_ratio)

* White rail noise for 2 uVrms at the source
* Trapezoid over the even grid, each rail referred to the source point by
* point, as .noise refers the output noise.
let step = 1e4
let vdd_power   = vdd_ratio * vdd_ratio
let vddhv_power = vddhv_ratio * vddhv_ratio
let vdd_band    = step * (mean(vdd_power) * length(vdd_power) - 0.5 * (vdd_power[0] + vdd_power[100]))
let vddhv_band  = step * (mean(vddhv_power) * length(vddhv_power) - 0.5 * (vddhv_power[0] + vddhv_power[100]))
let vdd_noise_limit_nv   = 1e9 * 2e-6 / sqrt(vdd_band)
let vddhv_noise_limit_nv = 1e9 * 2e-6 / sqrt(vddhv_band)

if $held
  print psr_vdd_ratio psr_vddhv_ratio psr_vdd_db psr_vddhv_db
  print vdd_noise_limit_nv vddhv_noise_limit_nv
else
  echo "bias error over 20 mV, so no rejection figure"
end
.endc
.end
