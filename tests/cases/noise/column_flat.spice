* Flat column of two pixels in the form of an extracted column
.subckt loirx_col vdd vddhv vss inner0 inner1 out row_sel0 row_sel1 shunt_on series_on reset_on
X0 xpx0_lna_in xpx0_ser_g inner0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X1 inner0 xpx0_shu_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4
X2 xpx1_lna_in xpx1_ser_g inner1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X3 xpx0_lna_in reset_on xpx0_lna_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X4 xpx0_lna_out xpx0_rstb xpx0_lna_in vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
X5 xpx0_lna_out xpx0_lna_in vss vss sky130_fd_pr__nfet_01v8_lvt w=6.1 l=0.5
X6 xpx0_lna_out xpx0_sel col vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15
X7 xpx0_vdd_lna xpx0_sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15
X8 xpx1_lna_in reset_on xpx1_lna_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends loirx_col
