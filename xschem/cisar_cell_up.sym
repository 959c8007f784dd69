v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
T {@symname} -60 115 0 0 0.3 0.3 {}
T {@name} 85 -130 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
L 4 -100 -90 -80 -90 {}
T {vdd} -75 -94 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout}
L 4 -100 -70 -80 -70 {}
T {vss} -75 -74 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=out dir=inout}
L 4 -100 -50 -80 -50 {}
T {out} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=dmy dir=inout}
L 4 -100 -30 -80 -30 {}
T {dmy} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rst dir=in}
L 4 -100 -10 -80 -10 {}
T {rst} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rst_b dir=in}
L 4 -100 10 -80 10 {}
T {rst_b} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=gt dir=in}
L 4 -100 30 -80 30 {}
T {gt} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=gd dir=in}
L 4 -100 50 -80 50 {}
T {gd} -75 46 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vb dir=in}
L 4 -100 70 -80 70 {}
T {vb} -75 66 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=pk dir=in}
L 4 -100 90 -80 90 {}
T {pk} -75 86 0 0 0.2 0.2 {}
