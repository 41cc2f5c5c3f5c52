v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_pgate.sym  LNA power gate symbol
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
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sleep dir=in}
L 4 -100 0 -80 0 {}
T {sleep} -75 -4 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd_lna dir=inout}
L 4 80 0 100 0 {}
T {vdd_lna} 75 -4 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 4 -35 0 0 0.2 0.2 {}
T {@symname} -40 -60 0 0 0.25 0.25 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
