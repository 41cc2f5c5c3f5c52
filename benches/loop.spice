* -----------------------------------------------------------------------------
*  loop.spice    LNA loop gain, receive, reset and burst states
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_rx.spice
.include $ROOT/benches/pmut.spice

* Supplies
vdd   vdd          0 {vdd}
vhv   vddhv        0 {vddhv}
vsh   shunt_on     0 0
vse   series_on    0 {vdd}
vshb  shunt_burst  0 {vdd}
vseb  series_burst 0 0
von   reset_closed 0 {vdd}
voff  reset_open   0 0

* Loop channels
* The loop is cut at lna_out, whose impedance is far below its load's.
* xgain_* have lna_in driven, which gives the LNA's gain A with its real
* load. xreturn_* have lna_out driven, which gives the return path from
* lna_out to lna_in through Cf, the LNA's own Cgd and, when closed, SW2.
* The loop gain is T = -A * return. Each channel has its own PMUT
* electrodes and sampling load. The reset loop is probed in both of its
* states: before SW2 opens (_rs, series switch on) and in the burst (_bu,
* shunt on), where lna_in loses C_INNER.
* With SW2 closed the cut is approximate: a double-injection probe of the
* extracted core read the reset margins from 1.7 degrees below this cut
* (ff_hot, before SW2 opens) to 1.3 above it (ss_hot, burst).
xgain_rx     vdd vddhv 0 inner_grx out_grx shunt_on    series_on    voff_n loirx_rx
xreturn_rx   vdd vddhv 0 inner_rrx out_rrx shunt_on    series_on    voff_n loirx_rx
xgain_rs     vdd vddhv 0 inner_grs out_grs shunt_on    series_on    von_n  loirx_rx
xreturn_rs   vdd vddhv 0 inner_rrs out_rrs shunt_on    series_on    von_n  loirx_rx
xgain_bu     vdd vddhv 0 inner_gbu out_gbu shunt_burst series_burst von_n  loirx_rx
xreturn_bu   vdd vddhv 0 inner_rbu out_rbu shunt_burst series_burst von_n  loirx_rx
rvoff voff_n reset_open   1
rvon  von_n  reset_closed 1

xe_grx 0 inner_grx outer_grx 0 loirx_pmut_electrodes
xe_rrx 0 inner_rrx outer_rrx 0 loirx_pmut_electrodes
xe_grs 0 inner_grs outer_grs 0 loirx_pmut_electrodes
xe_rrs 0 inner_rrs outer_rrs 0 loirx_pmut_electrodes
xe_gbu 0 inner_gbu outer_gbu 0 loirx_pmut_electrodes
xe_rbu 0 inner_rbu outer_rbu 0 loirx_pmut_electrodes
rtx_grx outer_grx 0 200
rtx_rrx outer_rrx 0 200
rtx_grs outer_grs 0 200
rtx_rrs outer_rrs 0 200
rtx_gbu outer_gbu 0 200
rtx_rbu outer_rbu 0 200
cl_grx out_grx 0 1p
cl_rrx out_rrx 0 1p
cl_grs out_grs 0 1p
cl_rrs out_rrs 0 1p
cl_gbu out_gbu 0 1p
cl_rbu out_rbu 0 1p

* Formula copies
* A, Cf and C_INNER + Cp come from runs that share neither the return
* channel's hold nor its drive, and C_INNER and Cp are read on separate
* pieces, so a hold that adds a loop or a path that the probe misses shows as
* an error. Both LNA nodes of xcf_rx and xcp_rx sit on DC sources. Cf is the
* current into xcf_rx's held lna_in, and A is the current into xcp_rx's held
* lna_out over xcf_rx's output admittance, which holds the real load. Cp is
* read in xcp_rx with no electrodes on, and C_INNER on the electrodes alone.
xcf_rx vdd vddhv 0 inner_cf out_cf shunt_on series_on voff_n loirx_rx
xcp_rx vdd vddhv 0 inner_cp out_cp shunt_on series_on voff_n loirx_rx
xe_cf  0 inner_cf outer_cf 0 loirx_pmut_electrodes
xe_pm  0 inner_pm outer_pm 0 loirx_pmut_electrodes
rtx_cf outer_cf 0 200
rtx_pm outer_pm 0 200
cl_cf  out_cf 0 1p
cl_cp  out_cp 0 1p

* DC-held return
* xcin_rx has lna_out held and lna_in driven with the electrodes on, so with
* xcf_rx it gives the return channel's divider with a DC source in place of
* the hold: the current into xcf_rx's held lna_in over xcin_rx's drive current.
xcin_rx vdd vddhv 0 inner_cin out_cin shunt_on series_on voff_n loirx_rx
xe_cin  0 inner_cin outer_cin 0 loirx_pmut_electrodes
rtx_cin outer_cin 0 200
cl_cin  out_cin 0 1p

* Reference LNA bias
* A further channel in reset gives the trip point, which every drive sits on.
xref  vdd vddhv 0 inner_ref out_ref shunt_on series_on von_n loirx_rx
xe_ref 0 inner_ref outer_ref 0 loirx_pmut_electrodes
rtx_ref outer_ref 0 200
cl_ref out_ref 0 1p

* Drives
* Each drive is the trip point plus AC. The receive return channel's lna_in
* is held at the trip point through 1e16 H, which resonates with the input's
* 0.47 pF near 2 mHz. A hold of 1 GH would resonate near 7 Hz, inside the
* sweep that checks the hold.
etrip  trip 0 xref.lna_out 0 1
vg_rx  xgain_rx.lna_in    trip dc 0 ac 1
vr_rx  xreturn_rx.lna_out trip dc 0 ac 1
vg_rs  xgain_rs.lna_in    trip dc 0 ac 1
vr_rs  xreturn_rs.lna_out trip dc 0 ac 1
vg_bu  xgain_bu.lna_in    trip dc 0 ac 1
vr_bu  xreturn_bu.lna_out trip dc 0 ac 1
lhold  xreturn_rx.lna_in  trip 1e16
vcf_in   xcf_rx.lna_in    trip dc 0
vcf_out  xcf_rx.lna_out   trip dc 0 ac 1
vcp_in   xcp_rx.lna_in    trip dc 0 ac 1
vcp_out  xcp_rx.lna_out   trip dc 0
vpm      inner_pm         0    dc 0 ac 1
vcin_in  xcin_rx.lna_in   trip dc 0 ac 1
vcin_out xcin_rx.lna_out  trip dc 0

.control
op
let trip_v = v(trip)
let bias_error_mv = 1e3 * (v(xgain_rx.lna_out) - v(xgain_rx.lna_in))
print trip_v bias_error_mv

ac dec 40 1 10g
let t_rx = -v(xgain_rx.lna_out) * v(xreturn_rx.lna_in)
let t_rs = -v(xgain_rs.lna_out) * v(xreturn_rs.lna_in)
let t_bu = -v(xgain_bu.lna_out) * v(xreturn_bu.lna_in)
let t_rx_db = db(t_rx)
let t_rs_db = db(t_rs)
let t_bu_db = db(t_bu)
let t_rx_deg = 180 / pi * cph(t_rx)
let t_rs_deg = 180 / pi * cph(t_rs)
let t_bu_deg = 180 / pi * cph(t_bu)

* Formula inputs
let w       = 2 * pi * frequency
let a_open  = abs(i(vcp_out) / i(vcf_out))
let c_f     = abs(imag(i(vcf_in))) / w
let c_p     = abs(imag(i(vcp_in))) / w - c_f
let c_inner = abs(imag(i(vpm))) / w

* Hold against a DC source
let return_dc = -i(vcf_in) / i(vcin_in)
let hold_db   = db(v(xreturn_rx.lna_in)) - db(return_dc)

* Receive loop
meas ac a_lna find a_open at=2.4meg
meas ac t0_db find t_rx_db at=2.4meg
meas ac t_peak_db max t_rx_db from=100k to=10g

* Loop gain from its formula, A Cf / (C_INNER + Cp + Cf)
meas ac cf_at find c_f at=2.4meg
meas ac cp_at find c_p at=2.4meg
meas ac cinner_at find c_inner at=2.4meg
let csum_at = cinner_at + cp_at + cf_at
let cf_ff = 1e15 * cf_at
let cin_ff = 1e15 * (csum_at - cf_at)
let t0_formula_db = db(a_lna * cf_at / csum_at)
let formula_error_db = t0_db - t0_formula_db
print csum_at cf_ff cin_ff t0_formula_db formula_error_db

* Hold check, 1 Hz to 100 kHz and at 2.4 MHz
meas ac hold_high find hold_db at=2.4meg
meas ac hold_max max hold_db from=1 to=100k
meas ac hold_min min hold_db from=1 to=100k
let hold_error_db = hold_high
if abs(hold_max) gt abs(hold_error_db)
  let hold_error_db = hold_max
end
if abs(hold_min) gt abs(hold_error_db)
  let hold_error_db = hold_min
end
print hold_error_db

* The row reads t0_error_db only, so the hold's error takes its place where
* larger. A hold that adds a loop leaves 2.4 MHz untouched.
let t0_error_db = formula_error_db
if abs(hold_error_db) gt abs(formula_error_db)
  let t0_error_db = hold_error_db
end
print t0_error_db

* Receive loop margin
* Where the loop gain never reaches one there is no crossing to read, and a
* margin of 180 degrees would hide a loop that misses one by a fraction of a
* decibel. The margin is then read at the gain's peak, with the peak beside it.
if t_peak_db lt 0
  echo "receive loop gain never reaches one, so its margin is read at the peak"
  meas ac f_peak_rx max_at t_rx_db from=100k to=10g
  meas ac phase_peak_rx find t_rx_deg at=f_peak_rx
  let pm_receive_deg = 180 + phase_peak_rx
  let gm_receive_db = -t_peak_db
  let f_peak_mhz = 1e-6 * f_peak_rx
  print pm_receive_deg t_peak_db f_peak_mhz gm_receive_db
else
  meas ac f_rx when t_rx_db=0 fall=last from=100k
  meas ac phase_rx find t_rx_deg at=f_rx
  let pm_receive_deg = 180 + phase_rx
  print pm_receive_deg
end

* Reset loop, before SW2 opens
meas ac t_reset_db find t_rs_db at=1meg
meas ac f_reset when t_rs_db=0 fall=last
meas ac phase_reset find t_rs_deg at=f_reset
let pm_reset_receive_deg = 180 + phase_reset
print pm_reset_receive_deg

* Reset loop, burst
meas ac t_reset_burst_db find t_bu_db at=1meg
meas ac f_reset_burst when t_bu_db=0 fall=last
meas ac phase_reset_burst find t_bu_deg at=f_reset_burst
let pm_reset_burst_deg = 180 + phase_reset_burst
print pm_reset_burst_deg

* Worst reset state
if pm_reset_burst_deg lt pm_reset_receive_deg
  let pm_reset_deg = pm_reset_burst_deg
else
  let pm_reset_deg = pm_reset_receive_deg
end
print pm_reset_deg
.endc
.end
