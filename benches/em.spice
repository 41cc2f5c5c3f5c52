* -----------------------------------------------------------------------------
*  em.spice    Supply and branch currents, receive state
* -----------------------------------------------------------------------------

.include $ROOT/benches/pmut.spice

* Supplies and receive-state controls
* The core's ground returns through vgnd so that its current is read. SW2
* closes for the first microsecond and sets the LNA at its trip point.
vdd   vdd       0   {vdd}
vhv   vddhv     0   {vddhv}
vgnd  vss_core  0   0
vsh   shunt_on  0   0
vse   series_on 0   {vdd}
vre   reset_on  0   pwl(0 {vdd} 1u {vdd} 1.02u 0)

* PMUT with idle pulser and sampling load
xpmut 0 inner outer 0 loirx_pmut_electrodes
rtx   outer 0 200
xrx   vdd vddhv vss_core inner out shunt_on series_on reset_on loirx_rx
cload out 0 1p

.control
* Saved currents
tran 2n 4u
set wr_singlescale
set wr_vecnames
* Written currents
.endc
.end
