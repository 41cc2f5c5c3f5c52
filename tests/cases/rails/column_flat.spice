* Flat column in the form that the extraction writes, two pixels' parts only
.subckt loirx_col vdd vddhv vss pcom inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 out
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 shunt_on series_on reset_on
X1 inner1 xpx1_shu_g pcom vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=4
X2 xpx0_out xpx0_in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.88 pd=6.39 as=0.88 ps=6.39 w=6.1 l=0.5
X3 out col vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X4 xpx1_sel row_sel1 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
C1 vdd col 0.21f
C2 xpx0_in vss 1.5f
.ends
