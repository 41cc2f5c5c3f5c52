* -----------------------------------------------------------------------------
*  pmut.spice    Two-electrode AlN PMUT bench model
* -----------------------------------------------------------------------------

* Electrodes
* The inner electrode is a Thevenin source vs behind C_INNER. The outer
* electrode is driven by the pulser and couples to the inner one.
.subckt loirx_pmut_electrodes vs inner outer vss
c_inner  vs    inner 262f
c_outer  outer vss   216f
c_couple outer inner 23f
.ends loirx_pmut_electrodes

* Motional branch
* Series RLC at 2.4 MHz with Q 2.2, driven by the surface pressure p (1 V for
* 1 Pa). At resonance the resistor carries the drive, so vs is 6.4 uV/Pa
* times the resistor voltage. The resistor is noiseless.
*
* Transmit by reciprocity, with both electrodes equally coupled: the outer
* electrode's voltage acts as an equivalent pressure k_tx = S_rx w Z C_INNER / S
* (S_rx 6.4 V/MPa, w at 2.4 MHz, Z 1.35 MRayl, S one third of 80 x 80 um2),
* about 1.6e4 Pa/V. A 32 V burst then rings vs near 2 V, which the reset has
* to outlast.
.subckt loirx_pmut_motion p outer vs vss
.param f0      = 2.4e6
.param q       = 2.2
.param rm      = 1
.param lm      = {q * rm / (2 * pi * f0)}
.param cm      = {1 / ((2 * pi * f0) ** 2 * lm)}
.param s_rx    = 6.4e-6
.param area    = {80e-6 * 80e-6 / 3}
.param z_water = 1.35e6
.param k_tx    = {s_rx * 2 * pi * f0 * z_water * 262e-15 / area}

b_drive drive vss v = v(p, vss) + k_tx * v(outer, vss)
l_m     drive n1    {lm}
c_m     n1    n2    {cm}
r_m     n2    vss   {rm} noisy=0
e_vs    vs    vss   n2 vss {s_rx}
.ends loirx_pmut_motion
