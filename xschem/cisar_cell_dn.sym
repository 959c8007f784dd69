v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
T {@symname} -60 105 0 0 0.3 0.3 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
L 4 -100 -80 -80 -80 {}
T {vdd} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {vss} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=out dir=inout}
L 4 -100 -40 -80 -40 {}
T {out} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=dmy dir=inout}
L 4 -100 -20 -80 -20 {}
T {dmy} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rst dir=in}
L 4 -100 0 -80 0 {}
T {rst} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gt dir=in}
L 4 -100 20 -80 20 {}
T {gt} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=gd dir=in}
L 4 -100 40 -80 40 {}
T {gd} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vb dir=in}
L 4 -100 60 -80 60 {}
T {vb} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pk dir=in}
L 4 -100 80 -80 80 {}
T {pk} -75 76 0 0 0.2 0.2 {}
