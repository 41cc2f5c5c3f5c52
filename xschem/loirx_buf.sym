v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_buf.sym  Source follower symbol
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
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=inout}
L 4 -100 0 -80 0 {}
T {in} -75 -4 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
L 4 80 0 100 0 {}
T {out} 75 -4 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 4 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 4 45 0 0 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
