* Flat column cut short: no .ends
.subckt loirx_col vdd vddhv vss pcom inner0 inner1 inner2 inner3 inner4 inner5 inner6 inner7 out
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 shunt_on series_on reset_on
X1 inner1 xpx1_shu_g pcom vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=4
