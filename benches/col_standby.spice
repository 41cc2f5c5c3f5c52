* -----------------------------------------------------------------------------
*  col_standby.spice    Standby power of one tile, by rail
* -----------------------------------------------------------------------------

* Every pixel is off and the frame signals are in the safe state. loirx.rails
* puts the split column below, where each tile reaches each rail through a
* 0 V meter, so tile 3's own supply currents are read in one transient.

.include $ROOT/benches/pmut.spice

* Split column

* Supplies and safe state
vdd   vdd       0 {vdd}
vhv   vddhv     0 {vddhv}
vsh   shunt_on  0 {vdd}
vse   series_on 0 0
vre   reset_on  0 {vdd}
vrow  row_off   0 0

* Column, quiet PMUTs on their tiles' pcom, idle pulsers and sampling load
xs vdd vddhv 0 0
+ inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 out
+ row_off row_off row_off row_off row_off row_off row_off row_off
+ shunt_on series_on reset_on
+ vdd_t0 vdd_t1 vdd_t2 vdd_t3 vdd_t4 vdd_t5 vdd_t6 vdd_t7
+ vss_t0 vss_t1 vss_t2 vss_t3 vss_t4 vss_t5 vss_t6 vss_t7
+ vddhv_t0 vddhv_t1 vddhv_t2 vddhv_t3 vddhv_t4 vddhv_t5 vddhv_t6 vddhv_t7
+ pcom_t0 pcom_t1 pcom_t2 pcom_t3 pcom_t4 pcom_t5 pcom_t6 pcom_t7
+ loirx_col_rails
xe0 pcom_t0 inner0 outer0 pcom_t0 loirx_pmut_electrodes
rtx0 outer0 0 200
xe1 pcom_t1 inner1 outer1 pcom_t1 loirx_pmut_electrodes
rtx1 outer1 0 200
xe2 pcom_t2 inner2 outer2 pcom_t2 loirx_pmut_electrodes
rtx2 outer2 0 200
xe3 pcom_t3 inner3 outer3 pcom_t3 loirx_pmut_electrodes
rtx3 outer3 0 200
xe4 pcom_t4 inner4 outer4 pcom_t4 loirx_pmut_electrodes
rtx4 outer4 0 200
xe5 pcom_t5 inner5 outer5 pcom_t5 loirx_pmut_electrodes
rtx5 outer5 0 200
xe6 pcom_t6 inner6 outer6 pcom_t6 loirx_pmut_electrodes
rtx6 outer6 0 200
xe7 pcom_t7 inner7 outer7 pcom_t7 loirx_pmut_electrodes
rtx7 outer7 0 200
cload out 0 1p

.control
tran 1n 2u
let p_vdd = v(vdd_t3) * i(v.xs.vmeter_vdd_3)
let p_vddhv = v(vddhv_t3) * i(v.xs.vmeter_vddhv_3)

* Settled end
meas tran standby_vdd_w avg p_vdd from=1.5u to=2u
meas tran standby_vddhv_w avg p_vddhv from=1.5u to=2u
print standby_vdd_w standby_vddhv_w
.endc
.end
