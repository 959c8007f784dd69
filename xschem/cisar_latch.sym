v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
T {@symname} -60 75 0 0 0.3 0.3 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
L 4 -100 -50 -80 -50 {}
T {vdd} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {vss} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inp dir=inout}
L 4 -100 -10 -80 -10 {}
T {inp} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=inn dir=inout}
L 4 -100 10 -80 10 {}
T {inn} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=clk_b dir=inout}
L 4 -100 30 -80 30 {}
T {clk_b} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=q dir=inout}
L 4 -100 50 -80 50 {}
T {q} -75 46 0 0 0.2 0.2 {}
