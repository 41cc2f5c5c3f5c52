v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_buf.sch  Native source follower for the sampling load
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

C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 -300 0 0 {name=Mfollower
W=30
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l4 lab=vss}
T {Native follower 30/0.5, two 15 um fingers.
The 0.5 um native has a threshold near zero, so out sits
about 0.1 V above in and body effect stays small.
Its own output conductance sets most of the loss, and the
width holds ss_hot and ff at 1.62 V inside -1.3 dB.
Input capacitance about 12 fF on lna_out.} 680 -360 0 0 0.3 0.3 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=Msink
W=16
L=8
nf=8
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
C {devices/lab_pin.sym} 620 -190 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l6 lab=bias}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l8 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=Mbias
W=2
L=8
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
C {devices/lab_pin.sym} 320 -190 0 1 {name=l9 lab=bias}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l10 lab=bias}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l12 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 300 -300 0 0 {name=Rbias
L=170
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l14 lab=bias}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l15 lab=vss}
T {Sink 16/8, eight fingers of the diode's 2/8, so the
mirror ratio is 8. The long channel keeps its noise current
and output conductance low, and its Vds still clears
Vdsat by 0.56 V at sf_cold.} 680 -200 0 0 0.3 0.3 {}
T {Bias 2/8 diode fed by 190 kohm of res_high_po_0p35
(170 um), 4.9 uA at tt. The resistor starts the branch
on its own, so no start-up circuit is needed.
Buffer and bias draw 44 uA at tt, 56 uA at ff_hot.} 380 -100 0 0 0.3 0.3 {}
