* -----------------------------------------------------------------------------
*  ac.spice    Channel gain at 2.4 MHz, receive state
* -----------------------------------------------------------------------------

.include $ROOT/spice/loirx_rx.spice
.include $ROOT/benches/pmut.spice

* Supplies and receive-state controls
vdd   vdd   0 {vdd}
vhv   vddhv 0 {vddhv}
vsh   shunt_on  0 0
vse   series_on 0 {vdd}
vre   reset_on  0 0

* PMUT source, idle pulser and sampling load
vsrc  vs    0 dc 0 ac 1
xpmut vs inner outer 0 loirx_pmut_electrodes
rtx   outer 0 200
xrx   vdd vddhv 0 inner out shunt_on series_on reset_on loirx_rx
cload out 0 1p

* Floating-gate hold
* A noiseless DC short that stands for the charge the reset leaves on lna_in.
lhold xrx.lna_out xrx.lna_in 1G

.control
op
let bias_error = v(xrx.lna_out) - v(xrx.lna_in)
print bias_error
ac dec 20 100k 100meg
meas ac gain_db find vdb(out) at=2.4meg
if abs(bias_error) > 0.02
  echo "bias error over 20 mV: no gain figure"
else
  print gain_db
end
.endc
.end
