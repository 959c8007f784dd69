v {xschem version=3.4.5 file_version=1.2}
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
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
L 4 -100 -40 -80 -40 {}
T {vdd} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20 {}
T {vss} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=inout}
L 4 -100 0 -80 0 {}
T {iref} -75 -4 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ntail dir=out}
L 4 80 -40 100 -40 {}
T {ntail} 75 -44 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=out}
L 4 80 -20 100 -20 {}
T {vbn} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=out}
L 4 80 0 100 0 {}
T {vbp} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vcm dir=out}
L 4 80 20 100 20 {}
T {vcm} 75 16 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vpc dir=out}
L 4 80 40 100 40 {}
T {vpc} 75 36 0 1 0.2 0.2 {}
