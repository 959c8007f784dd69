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
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout}
L 4 -100 -30 -80 -30 {}
T {vdd} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout}
L 4 -100 -10 -80 -10 {}
T {vss} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbp dir=in}
L 4 -100 10 -80 10 {}
T {vbp} -75 6 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vpku dir=out}
L 4 80 -20 100 -20 {}
T {vpku} 75 -24 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vpkd dir=out}
L 4 80 0 100 0 {}
T {vpkd} 75 -4 0 1 0.2 0.2 {}
