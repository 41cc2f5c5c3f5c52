* -----------------------------------------------------------------------------
*  model.spice    Block runs for the channel model
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_rx.spice
.include $ROOT/benches/pmut.spice

* Supplies and receive-state controls
vdd   vdd          0 {vdd}
vhv   vddhv        0 {vddhv}
vsh   shunt_on     0 0
vse   series_on    0 {vdd}
von   reset_closed 0 {vdd}
voff  reset_open   0 0

* Reference bias
* A channel in reset gives the trip point, which every hold sits on. Once
* found, it is moved to a plain DC source, so that no hold carries the
* reference channel's noise.
xref   vdd vddhv 0 inner_ref out_ref shunt_on series_on reset_closed loirx_rx
xe_ref 0 inner_ref outer_ref 0 loirx_pmut_electrodes
rt_ref outer_ref 0 200
cl_ref out_ref 0 1p
etrip  trip trip_dc xref.lna_out 0 1
vtrip  trip_dc 0 dc 0

* Transistor channel
* The whole channel from the PMUT source, as the ac and noise benches run
* it, with lna_in held at the trip point through 1 GH.
vs_t   vs_t 0 dc 0 ac 1
xt     vdd vddhv 0 inner_t out_t shunt_on series_on reset_open loirx_rx
xe_t   vs_t inner_t outer_t 0 loirx_pmut_electrodes
rt_t   outer_t 0 200
cl_t   out_t 0 1p
lhold  xt.lna_in trip 1G

* LNA and follower gain
* lna_in driven, so A = lna_out / lna_in and the follower's gain is
* out / lna_out, each with its real load.
xa     vdd vddhv 0 inner_a out_a shunt_on series_on reset_open loirx_rx
xe_a   0 inner_a outer_a 0 loirx_pmut_electrodes
rt_a   outer_a 0 200
cl_a   out_a 0 1p
va_in  xa.lna_in trip dc 0 ac 1

* Feedback capacitance
* lna_in held and lna_out driven, so the hold's current is Cf's.
xf     vdd vddhv 0 inner_f out_f shunt_on series_on reset_open loirx_rx
xe_f   0 inner_f outer_f 0 loirx_pmut_electrodes
rt_f   outer_f 0 200
cl_f   out_f 0 1p
vf_in  xf.lna_in  trip dc 0
vf_out xf.lna_out trip dc 0 ac 1

* Total capacitance at the input
* lna_out held and lna_in driven, so the drive's current is that of
* C_INNER, Cp and Cf together.
xs     vdd vddhv 0 inner_s out_s shunt_on series_on reset_open loirx_rx
xe_s   0 inner_s outer_s 0 loirx_pmut_electrodes
rt_s   outer_s 0 200
cl_s   out_s 0 1p
vs_in  xs.lna_in  trip dc 0 ac 1
vs_out xs.lna_out trip dc 0

* Inner electrode and SW1
* Both LNA nodes held and the electrode driven, so the drive sees SW1's
* conductance into the held lna_in and the electrode's own capacitance.
xi     vdd vddhv 0 inner_i out_i shunt_on series_on reset_open loirx_rx
xe_i   0 inner_i outer_i 0 loirx_pmut_electrodes
rt_i   outer_i 0 200
cl_i   out_i 0 1p
vi_in  xi.lna_in  trip dc 0
vi_out xi.lna_out trip dc 0
vi_drv inner_i    trip dc 0 ac 1

* LNA and follower noise
* lna_in held, so lna_out carries the LNA's own noise and out adds the
* follower's.
xn     vdd vddhv 0 inner_n out_n shunt_on series_on reset_open loirx_rx
xe_n   0 inner_n outer_n 0 loirx_pmut_electrodes
rt_n   outer_n 0 200
cl_n   out_n 0 1p
vn_in  xn.lna_in trip dc 0

* Recovery after SW2 opens
* SW2 opens at 100 ns with a 1 ns edge, and the PMUT source is quiet.
vrec   reset_r 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xr     vdd vddhv 0 inner_r out_r shunt_on series_on reset_r loirx_rx
xe_r   0 inner_r outer_r 0 loirx_pmut_electrodes
rt_r   outer_r 0 200
cl_r   out_r 0 1p

.control
op
let trip_v = v(trip)
set trip = $&trip_v
alter @etrip[gain] = 0
alter vtrip dc = $trip
op
let trip_v = v(trip)
let bias_error_mv = 1e3 * (v(xt.lna_out) - v(xt.lna_in))
print trip_v bias_error_mv

* Block runs
ac lin 401 1meg 5meg
let a_re   = real(v(xa.lna_out) / v(xa.lna_in))
let a_im   = imag(v(xa.lna_out) / v(xa.lna_in))
let gf_re  = real(v(out_a) / v(xa.lna_out))
let gf_im  = imag(v(out_a) / v(xa.lna_out))
let cf_f   = abs(imag(i(vf_in))) / (2 * pi * real(frequency))
let csum_f = abs(imag(i(vs_in))) / (2 * pi * real(frequency))
let yi_re  = abs(real(i(vi_drv)))
let ci_f   = abs(imag(i(vi_drv))) / (2 * pi * real(frequency))
let h_re   = real(v(out_t))
let h_im   = imag(v(out_t))
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt a_re a_im gf_re gf_im cf_f csum_f yi_re ci_f h_re h_im

* Switch noise models
* The command that runs this deck puts the switches' tnoimod lines here, for
* the transistor channel's source-referred noise.

* Each noise run leaves its spectrum in the plot before its totals.
noise v(xn.lna_out) vs_t lin 401 1meg 5meg
setplot previous
let lna_out_nv = 1e9 * onoise_spectrum
wrdata model_lna_noise.txt lna_out_nv
noise v(out_n) vs_t lin 401 1meg 5meg
setplot previous
let out_nv = 1e9 * onoise_spectrum
wrdata model_out_noise.txt out_nv

noise v(out_t) vs_t lin 201 1.9meg 2.9meg
let vn_uvrms = 1e6 * inoise_total
print vn_uvrms
setplot previous
let source_nv = 1e9 * inoise_spectrum
wrdata model_source_noise.txt source_nv

* Output noise for the SNR
* The same channel over the block runs' grid, since the band-pass passes
* some noise from outside 1.9 to 2.9 MHz.
noise v(out_t) vs_t lin 401 1meg 5meg
setplot previous
let channel_nv = 1e9 * onoise_spectrum
wrdata model_channel_noise.txt channel_nv

* Recovery
tran 1n 3u
wrdata model_tran.txt v(out_r)
.endc
.end
