v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_sel.sch  Column select transmission gate
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 40 -360 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 40 -320 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} 40 -280 0 0 {name=p4 lab=selb}
C {devices/iopin.sym} 40 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -200 0 0 {name=p6 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mpass_n
W=1.2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=sel}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Mpass_p
W=2.4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=selb}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 lab=b}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 lab=vdd}
T {NMOS 1.2/0.15, PMOS 2.4/0.15. The gate sits in
the reset loop, where col becomes the second pole at
lna_out, so it is kept at 2 kohm or more at sf_cold
(2/4 um read 1.3 kohm). Its pole with col must stay
above 20 MHz at fs_cold, where both devices sit near
threshold at the trip point.} 60 -580 0 0 0.25 0.25 {}
