v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
T {@symname} -60 95 0 0 0.3 0.3 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vdd dir=inout}
L 4 -100 -70 -80 -70 {}
T {vdd} -75 -74 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
L 4 -100 -50 -80 -50 {}
T {vss} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inj dir=in}
L 4 -100 -30 -80 -30 {}
T {inj} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=sel dir=in}
L 4 -100 -10 -80 -10 {}
T {sel} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rst dir=out}
L 4 -100 10 -80 10 {}
T {rst} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rst_b dir=out}
L 4 -100 30 -80 30 {}
T {rst_b} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=gt dir=out}
L 4 -100 50 -80 50 {}
T {gt} -75 46 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=gd dir=out}
L 4 -100 70 -80 70 {}
T {gd} -75 66 0 0 0.2 0.2 {}
