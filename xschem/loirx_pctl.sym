v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------
* loirx_pctl.sym  Pixel gating symbol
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
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=row_sel dir=in}
L 4 -100 -60 -80 -60 {}
T {row_sel} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=shunt_on dir=in}
L 4 -100 -20 -80 -20 {}
T {shunt_on} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=series_on dir=in}
L 4 -100 20 -80 20 {}
T {series_on} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=reset_on dir=in}
L 4 -100 60 -80 60 {}
T {reset_on} -75 56 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=shunt dir=out}
L 4 80 -100 100 -100 {}
T {shunt} 75 -104 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=series dir=out}
L 4 80 -60 100 -60 {}
T {series} 75 -64 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=reset dir=out}
L 4 80 -20 100 -20 {}
T {reset} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=sleep dir=out}
L 4 80 20 100 20 {}
T {sleep} 75 16 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=sel dir=out}
L 4 80 60 100 60 {}
T {sel} 75 56 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=selb dir=out}
L 4 80 100 100 100 {}
T {selb} 75 96 0 1 0.2 0.2 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 -160 0 -140 {}
T {vdd} 4 -135 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 0 140 0 160 {}
T {vss} 4 125 0 0 0.2 0.2 {}
T {@symname} -40 -160 0 0 0.25 0.25 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
