v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_lna.sch  Self-biased inverter LNA with MIM feedback
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 40 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 40 -320 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 -280 0 0 {name=p4 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=Mp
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 lab=vdd}
T {PMOS 16/0.5, four 4 um fingers.
Two thirds of the NMOS width, so the trip point sits
near 0.73 V at tt with 424 uA. At 21.4 um the
first channel took 0.95 mW at tt. It keeps L 0.5 um
because it sets most of the output resistance. With
both devices short the gain at ff_hot falls to 17.2 dB.
The even finger count leaves sources at both ends,
next to the dummy gates.} 380 -360 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -180 0 0 {name=Mn
W=24.4
L=0.35
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l8 lab=vss}
T {NMOS 24.4/0.35, four 6.1 um fingers.
Its channel noise is most of the total at ss_hot.
At L 0.35 um it gives more gm there for less gate
capacitance than at 0.5 um. The extracted core reads
6.48 uVrms at ss_hot, 19.31 dB at ff_hot and 0.854 mW
at tt, against 7.11, 18.99 and 0.808 at 0.5 um.
A shorter channel buys little more (6.26 uVrms at
0.3 um) for more current at tt.} 380 -220 0 0 0.3 0.3 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -300 0 0 {name=Cf
W=1
L=1
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l9 lab=in}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l10 lab=out}
T {Feedback MIM, 1 x 1 um, the DRC minimum
(2.65 fF at tt). With the inverter's own Cgd
the feedback is 6.6 fF. Bottom plate on out,
so its parasitic loads the driven node.} 1000 -340 0 0 0.3 0.3 {}
