v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_lshift.sym  vdd to vddhv level shifter symbol
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 -100 0 -80 0 {}
T {in} -75 -4 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=out}
L 4 80 -20 100 -20 {}
T {out} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outb dir=out}
L 4 80 20 100 20 {}
T {outb} 75 16 0 1 0.2 0.2 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
L 4 -20 -80 -20 -60 {}
T {vdd} -16 -55 0 0 0.2 0.2 {}
B 5 17.5 -82.5 22.5 -77.5 {name=vddhv dir=inout}
L 4 20 -80 20 -60 {}
T {vddhv} 24 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 4 45 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
