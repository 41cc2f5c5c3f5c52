* Flat channel with SW1, both shifters and the LNA, as an extracted core
.subckt loirx_rx vdd vddhv vss inner out shunt_on series_on reset_on
X0 lna_in ser_g inner vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X1 inner shu_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1
X2 ser_g net_1 vddhv vddhv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X3 ser_g net_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X4 shu_g net_2 vddhv vddhv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X5 shu_g net_2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X6 net_3 net_1 vddhv vddhv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X7 net_1 series_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X8 net_4 net_2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X9 net_2 net_4 vddhv vddhv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X10 lna_out lna_in vss vss sky130_fd_pr__nfet_01v8_lvt w=6.1 l=0.5
X11 lna_in reset_on lna_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends loirx_rx
