v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_sw1.sym  PMUT input switch symbol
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
B 5 -102.5 -42.5 -97.5 -37.5 {name=pmut dir=inout}
L 4 -100 -40 -80 -40 {}
T {pmut} -75 -44 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=lna_in dir=inout}
L 4 80 -40 100 -40 {}
T {lna_in} 75 -44 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ser_g dir=in}
L 4 -100 0 -80 0 {}
T {ser_g} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=shu_g dir=in}
L 4 -100 20 -80 20 {}
T {shu_g} -75 16 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 4 45 0 0 0.2 0.2 {}
B 5 37.5 77.5 42.5 82.5 {name=pcom dir=inout}
L 4 40 60 40 80 {}
T {pcom} 44 45 0 0 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
