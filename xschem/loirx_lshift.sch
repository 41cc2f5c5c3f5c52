v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_lshift.sch  vdd to vddhv level shifter for SW1 gates
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} 40 -560 0 0 {name=p2 lab=out}
C {devices/opin.sym} 40 -520 0 0 {name=p3 lab=outb}
C {devices/iopin.sym} 40 -480 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -440 0 0 {name=p5 lab=vddhv}
C {devices/iopin.sym} 40 -400 0 0 {name=p6 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Minverter_p
W=1.3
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 lab=inb}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -180 0 0 {name=Minverter_n
W=0.65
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
C {devices/lab_pin.sym} 220 -210 0 1 {name=l5 lab=inb}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l8 lab=vss}
T {Input inverter: 1.3/0.15 over 0.65/0.15.\nOnly drives one 4/0.5 pull-down gate.} 60 -120 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=Mpullup_out
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 lab=vddhv}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 lab=outb}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 lab=mid}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 lab=vddhv}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=Mpullup_outb
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l13 lab=vddhv}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l15 lab=outb}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l16 lab=vddhv}
T {Pull-ups: 1/1, kept weak with long L so the\npull-downs win at fs, -20 C, 1.62 V against 3.6 V.\nThey now drive only the output driver's gates.} 1000 -360 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -180 0 0 {name=Mpulldown_out
W=4
L=0.5
nf=1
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
C {devices/lab_pin.sym} 620 -210 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l18 lab=inb}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -180 0 0 {name=Mpulldown_outb
W=4
L=0.5
nf=1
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
C {devices/lab_pin.sym} 920 -210 0 1 {name=l21 lab=outb}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l24 lab=vss}
T {Pull-downs: 4/0.5 with only a 1.62 V gate drive.\nAt 1/0.5 the latch took 54 ns to flip at fs_cold and at\n2/0.5 it took 1.4 ns, so 4 um leaves a 2x margin past that knee.} 1000 -160 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=Mdrive_p
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l25 lab=vddhv}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l26 lab=outb}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l28 lab=vddhv}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -180 0 0 {name=Mdrive_n
W=2
L=0.5
nf=1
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
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l30 lab=outb}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l32 lab=vss}
T {Output driver: 4/0.5 over 2/0.5, from outb.\nIn the receive state its on device holds the SW1 gate\nwith an eighth of a 1/1 pull-up's resistance, so the\ngate's own noise reaching the input falls about eightfold.\nThe latch now sees only the driver's gates.} 1400 -360 0 0 0.3 0.3 {}
