* Flat channel with one device or two of every noise group
.subckt loirx_rx vdd vddhv vss inner out shunt_on series_on reset_on
X1 lna_out lna_in vss vss sky130_fd_pr__nfet_01v8_lvt w=6.1 l=0.35
X2 vss lna_in lna_out vss sky130_fd_pr__nfet_01v8_lvt w=6.1 l=0.35
X3 lna_out lna_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X4 inner ser_g lna_in vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X5 inner shu_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
X6 ser_g net_1 vddhv vddhv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X7 shu_g net_2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X8 vss lna_out out out sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X9 out xbuf_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X10 xbuf_pbias xbuf_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X11 lna_in reset_on lna_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X12 net_1 series_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X13 xbuf_pbias vss vss sky130_fd_pr__res_high_po_0p35 l=35
.ends loirx_rx
