v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_sw2.sch  LNA reset transmission gate
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 40 -360 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 40 -320 0 0 {name=p3 lab=rst}
C {devices/iopin.sym} 40 -280 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -240 0 0 {name=p5 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=Mgate_n
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=Mgate_p
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l6 lab=rstb}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l8 lab=vdd}
T {NMOS 0.42/0.5. Its channel charge sets the pedestal
at sf_cold (the 0.70 V trip point), 21 mV against 30.
With the gate at 0 and both ends near 1 V it sits 1 V
below cut-off, and the off channel stays far below
0.1 nS at any length.} 60 -560 0 0 0.25 0.25 {}
T {PMOS lvt 0.42/0.5. A standard PMOS stays below
threshold at fs_cold and leaves over 1 Mohm. The low
threshold carries the on state there. Its holes
cancel the NMOS charge at the fast-P corners.} 660 -380 0 0 0.25 0.25 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=Minv_p
W=0.84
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
C {devices/lab_pin.sym} 320 -150 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l10 lab=rst}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l11 lab=rstb}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l12 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Minv_n
W=0.42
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=rstb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {Local complement. Both gate edges cross within
one inverter delay, and their charges cancel.} 380 -60 0 0 0.3 0.3 {}
