v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_sw1.sch  PMUT input switch, series and shunt
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=pmut}
C {devices/iopin.sym} 40 -360 0 0 {name=p2 lab=lna_in}
C {devices/ipin.sym} 40 -320 0 0 {name=p3 lab=ser_g}
C {devices/ipin.sym} 40 -280 0 0 {name=p4 lab=shu_g}
C {devices/iopin.sym} 40 -240 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} 40 -200 0 0 {name=p6 lab=pcom}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -300 0 0 {name=Mseries
W=16
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l1 lab=pmut}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=ser_g}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l3 lab=lna_in}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 lab=vss}
T {Series 16/0.5, four 4 um fingers.
343 ohm worst, at fs 85 C with a 3.0 V gate and the
channel at 1.0 V, against the 400 ohm noise limit.
Every extra micron adds about 2.4 fF at the LNA input.} 380 -340 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -100 0 0 {name=Mshunt
W=6
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l5 lab=pmut}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 lab=shu_g}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l7 lab=pcom}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l8 lab=vss}
T {Shunt 6/4 in two fingers, about 4 kohm with a 3.0 V gate.
Its subthreshold current was the floating input's main leak:
39 pA of 44 pA at ff_hot with 6/1 and pmut at the 0.81 V trip
point, a drift of about 1.7 mV/us at out. At 6/4 it leaks 0.7 pA.
The burst's 32 V edges through 23 fF still leave the inner
electrode above -0.6 V. The shared middle drain halves the
junction on pmut. Its source is pcom, the PMUT's
common electrode, so the echo current that it carries
returns to the PMUT and not along vss. The body stays on vss.} 380 -140 0 0 0.3 0.3 {}
