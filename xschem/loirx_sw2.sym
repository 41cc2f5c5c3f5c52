v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_sw2.sym  LNA reset switch symbol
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
B 5 -102.5 -22.5 -97.5 -17.5 {name=a dir=inout}
L 4 -100 -20 -80 -20 {}
T {a} -75 -24 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=b dir=inout}
L 4 80 -20 100 -20 {}
T {b} 75 -24 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rst dir=in}
L 4 -100 20 -80 20 {}
T {rst} -75 16 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 4 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 4 45 0 0 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
