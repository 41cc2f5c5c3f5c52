.subckt loirx_rx vdd vddhv vss inner out shunt_on series_on reset_on
X0 lna_out lna_in vss vss sky130_fd_pr__nfet_01v8_lvt w=6.1 l=0.5
X1 vss lna_in lna_out vss sky130_fd_pr__nfet_01v8_lvt w=6.1 l=0.5
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6.1 l=0.5
X3 lna_out lna_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
X4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X5 out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
X6 inb shunt_on vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
X7 lna_in lna_out sky130_fd_pr__cap_mim_m3_1 l=1 w=1
.ends
