v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_pctl.sch  Pixel frame gating by row select
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -400 0 0 {name=p1 lab=row_sel}
C {devices/ipin.sym} 40 -360 0 0 {name=p2 lab=shunt_on}
C {devices/ipin.sym} 40 -320 0 0 {name=p3 lab=series_on}
C {devices/ipin.sym} 40 -280 0 0 {name=p4 lab=reset_on}
C {devices/opin.sym} 40 -240 0 0 {name=p5 lab=shunt}
C {devices/opin.sym} 40 -200 0 0 {name=p6 lab=series}
C {devices/opin.sym} 40 -160 0 0 {name=p7 lab=reset}
C {devices/opin.sym} 40 -120 0 0 {name=p8 lab=sleep}
C {devices/opin.sym} 40 -80 0 0 {name=p9 lab=sel}
C {devices/opin.sym} 40 -40 0 0 {name=p10 lab=selb}
C {devices/iopin.sym} 40 0 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 40 40 0 0 {name=p12 lab=vss}


T {Select and power gate} 260 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Msleep_p
W=2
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=row_sel}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 lab=sleep}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=Msleep_n
W=1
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
C {devices/lab_pin.sym} 320 -210 0 1 {name=l17 lab=sleep}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l18 lab=row_sel}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=Mselb_p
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
C {devices/lab_pin.sym} 520 -330 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l22 lab=row_sel}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l23 lab=selb}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -180 0 0 {name=Mselb_n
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
C {devices/lab_pin.sym} 520 -210 0 1 {name=l25 lab=selb}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l26 lab=row_sel}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=Msel_p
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
C {devices/lab_pin.sym} 720 -330 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l30 lab=selb}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l31 lab=sel}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -180 0 0 {name=Msel_n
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
C {devices/lab_pin.sym} 720 -210 0 1 {name=l33 lab=sel}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l34 lab=selb}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l36 lab=vss}
T {Sleep inverter 2/1. It drives the header's
gate, about 0.6 pF, and only moves in the
safe state, so its edge may be slow.} 260 -100 0 0 0.25 0.25 {}

T {Shunt: shunt_on or not row_sel} 260 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=Mshunt_inv_p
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
C {devices/lab_pin.sym} 320 70 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 280 100 0 0 {name=l38 lab=shunt_on}
C {devices/lab_pin.sym} 320 130 0 1 {name=l39 lab=shunt_onb}
C {devices/lab_pin.sym} 320 100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=Mshunt_inv_n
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
C {devices/lab_pin.sym} 320 190 0 1 {name=l41 lab=shunt_onb}
C {devices/lab_pin.sym} 280 220 0 0 {name=l42 lab=shunt_on}
C {devices/lab_pin.sym} 320 250 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 320 220 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=Mshunt_pa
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
C {devices/lab_pin.sym} 520 70 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 480 100 0 0 {name=l46 lab=shunt_onb}
C {devices/lab_pin.sym} 520 130 0 1 {name=l47 lab=shunt}
C {devices/lab_pin.sym} 520 100 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 100 0 0 {name=Mshunt_pb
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
C {devices/lab_pin.sym} 680 70 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 640 100 0 0 {name=l50 lab=row_sel}
C {devices/lab_pin.sym} 680 130 0 1 {name=l51 lab=shunt}
C {devices/lab_pin.sym} 680 100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=Mshunt_na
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 190 0 1 {name=l53 lab=shunt}
C {devices/lab_pin.sym} 480 220 0 0 {name=l54 lab=shunt_onb}
C {devices/lab_pin.sym} 520 250 0 1 {name=l55 lab=shunt_mid}
C {devices/lab_pin.sym} 520 220 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 340 0 0 {name=Mshunt_nb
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 310 0 1 {name=l57 lab=shunt_mid}
C {devices/lab_pin.sym} 480 340 0 0 {name=l58 lab=row_sel}
C {devices/lab_pin.sym} 520 370 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 520 340 0 1 {name=l60 lab=vss}

T {Series: series_on and row_sel} 260 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=Mseries_pa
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
C {devices/lab_pin.sym} 320 470 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 280 500 0 0 {name=l62 lab=series_on}
C {devices/lab_pin.sym} 320 530 0 1 {name=l63 lab=seriesb}
C {devices/lab_pin.sym} 320 500 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 500 0 0 {name=Mseries_pb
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
C {devices/lab_pin.sym} 480 470 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 440 500 0 0 {name=l66 lab=row_sel}
C {devices/lab_pin.sym} 480 530 0 1 {name=l67 lab=seriesb}
C {devices/lab_pin.sym} 480 500 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 620 0 0 {name=Mseries_na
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 590 0 1 {name=l69 lab=seriesb}
C {devices/lab_pin.sym} 280 620 0 0 {name=l70 lab=series_on}
C {devices/lab_pin.sym} 320 650 0 1 {name=l71 lab=series_mid}
C {devices/lab_pin.sym} 320 620 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 740 0 0 {name=Mseries_nb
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 710 0 1 {name=l73 lab=series_mid}
C {devices/lab_pin.sym} 280 740 0 0 {name=l74 lab=row_sel}
C {devices/lab_pin.sym} 320 770 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 740 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=Mseries_inv_p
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
C {devices/lab_pin.sym} 720 470 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 680 500 0 0 {name=l78 lab=seriesb}
C {devices/lab_pin.sym} 720 530 0 1 {name=l79 lab=series}
C {devices/lab_pin.sym} 720 500 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=Mseries_inv_n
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
C {devices/lab_pin.sym} 720 590 0 1 {name=l81 lab=series}
C {devices/lab_pin.sym} 680 620 0 0 {name=l82 lab=seriesb}
C {devices/lab_pin.sym} 720 650 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 720 620 0 1 {name=l84 lab=vss}

T {SW2: reset_on or not row_sel} 260 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=Mreset_inv_p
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
C {devices/lab_pin.sym} 320 870 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 280 900 0 0 {name=l86 lab=reset_on}
C {devices/lab_pin.sym} 320 930 0 1 {name=l87 lab=reset_onb}
C {devices/lab_pin.sym} 320 900 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1020 0 0 {name=Mreset_inv_n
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
C {devices/lab_pin.sym} 320 990 0 1 {name=l89 lab=reset_onb}
C {devices/lab_pin.sym} 280 1020 0 0 {name=l90 lab=reset_on}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=Mreset_pa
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
C {devices/lab_pin.sym} 520 870 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 480 900 0 0 {name=l94 lab=reset_onb}
C {devices/lab_pin.sym} 520 930 0 1 {name=l95 lab=reset}
C {devices/lab_pin.sym} 520 900 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 900 0 0 {name=Mreset_pb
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
C {devices/lab_pin.sym} 680 870 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 640 900 0 0 {name=l98 lab=row_sel}
C {devices/lab_pin.sym} 680 930 0 1 {name=l99 lab=reset}
C {devices/lab_pin.sym} 680 900 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1020 0 0 {name=Mreset_na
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 990 0 1 {name=l101 lab=reset}
C {devices/lab_pin.sym} 480 1020 0 0 {name=l102 lab=reset_onb}
C {devices/lab_pin.sym} 520 1050 0 1 {name=l103 lab=reset_mid}
C {devices/lab_pin.sym} 520 1020 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1140 0 0 {name=Mreset_nb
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1110 0 1 {name=l105 lab=reset_mid}
C {devices/lab_pin.sym} 480 1140 0 0 {name=l106 lab=row_sel}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 520 1140 0 1 {name=l108 lab=vss}
T {NAND pull-downs at twice the width, so both
edges match a minimum inverter. row_sel moves
only in the safe state, where every output is
already held by its frame input.} 900 900 0 0 0.25 0.25 {}
