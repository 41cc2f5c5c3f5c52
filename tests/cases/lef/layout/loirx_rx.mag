magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 2000 2000 2800 2060
rect 2000 2060 2060 3000
rect 6000 4000 6200 4200
<< labels >>
rlabel metal2 2300 2000 2420 2060 0 lna_in
rlabel metal2 6000 4000 6200 4200 0 lna_out
<< end >>
