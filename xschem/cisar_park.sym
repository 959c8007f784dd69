v {xschem version=3.4.5 file_version=1.2}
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
T {@symname} -60 45 0 0 0.3 0.3 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
L 4 -100 -20 -80 -20 {}
T {vdd} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {vss} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vpc dir=inout}
L 4 -100 20 -80 20 {}
T {vpc} -75 16 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vpk dir=out}
L 4 80 -20 100 -20 {}
T {vpk} 75 -24 0 1 0.2 0.2 {}
