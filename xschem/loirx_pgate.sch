v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_pgate.sch  LNA power gate header
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -360 0 0 {name=p2 lab=vdd_lna}
C {devices/ipin.sym} 40 -320 0 0 {name=p3 lab=sleep}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -300 0 0 {name=Mheader
W=400
L=0.15
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=sleep}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l3 lab=vdd_lna}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 lab=vdd}
T {PMOS hvt 400/0.15, 40 fingers. In triode its
flicker noise, not its 4kTR, sets its share at
ss_hot, so the width comes from .noise. The high
threshold keeps the off pixel's leakage in nW
at ff_hot.} 360 -380 0 0 0.25 0.25 {}
