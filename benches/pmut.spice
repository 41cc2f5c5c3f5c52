* -----------------------------------------------------------------------------
*  pmut.spice    Two-electrode AlN PMUT bench model
* -----------------------------------------------------------------------------

* Electrodes
* vs is the open-circuit voltage of the inner electrode, behind C_INNER.
.subckt loirx_pmut_electrodes vs inner outer vss
c_inner  vs    inner 262f
c_outer  outer vss   216f
c_couple outer inner 23f
.ends loirx_pmut_electrodes

* Membrane
* A series RLC at 2.4 MHz with Q 2.2, in pascals (1 V for 1 Pa). Its drive is
* the surface pressure p plus each electrode's voltage times its reciprocal
* coupling k_tx = S_rx w Z C_INNER / S (S_rx 6.4 V/MPa, Z 1.35 MRayl, S one
* third of 80 x 80 um2), about 1.6e4 Pa/V.
*
* vs follows the membrane's displacement (the voltage on c_m) scaled by 1/Q,
* so that it reads 6.4 uV/Pa at resonance and S_rx / Q at DC. The inner
* electrode's term is negative: the port then looks like a Butterworth-Van
* Dyke resonator, its capacitance rising by the coupling product
* S_rx k_tx / Q (4.7%) below resonance. The outer electrode's stress has the
* opposite sign.
*
* ngspice's .param knows no pi, so two_pi is written out.
.subckt loirx_pmut_motion p inner outer vs vss
.param two_pi  = 6.283185307
.param f0      = 2.4e6
.param q       = 2.2
.param rm      = 1
.param lm      = {q * rm / (two_pi * f0)}
.param cm      = {1 / ((two_pi * f0) ** 2 * lm)}
.param s_rx    = 6.4e-6
.param area    = {80e-6 * 80e-6 / 3}
.param z_water = 1.35e6
.param k_tx    = {s_rx * two_pi * f0 * z_water * 262e-15 / area}

b_drive drive vss v = v(p, vss) + {k_tx} * v(outer, vss) - {k_tx} * v(inner, vss)
l_m     drive n1  {lm}
c_m     n1    n2  {cm}
r_m     n2    vss {rm} noisy=0
e_vs    vs    vss n1 n2 {s_rx / q}
.ends loirx_pmut_motion

