v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_sel.sym  Column select symbol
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
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=a dir=inout}
L 4 -100 -40 -80 -40 {}
T {a} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sel dir=in}
L 4 -100 0 -80 0 {}
T {sel} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=selb dir=in}
L 4 -100 40 -80 40 {}
T {selb} -75 36 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=b dir=inout}
L 4 80 0 100 0 {}
T {b} 75 -4 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 4 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 4 65 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
