v {xschem version=3.4.5 file_version=1.2}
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
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 4 -100 -60 -80 -60 {}
T {vdd} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {vss} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inj dir=in}
L 4 -100 -20 -80 -20 {}
T {inj} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sel dir=in}
L 4 -100 0 -80 0 {}
T {sel} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rst dir=out}
L 4 -100 20 -80 20 {}
T {rst} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=gt dir=out}
L 4 -100 40 -80 40 {}
T {gt} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=gd dir=out}
L 4 -100 60 -80 60 {}
T {gd} -75 56 0 0 0.2 0.2 {}
