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
B 5 -102.5 -52.5 -97.5 -47.5 {name=vs dir=inout}
L 4 -100 -50 -80 -50 {}
T {vs} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pix dir=inout}
L 4 -100 -30 -80 -30 {}
T {pix} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=puc dir=inout}
L 4 -100 -10 -80 -10 {}
T {puc} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=puf dir=inout}
L 4 -100 10 -80 10 {}
T {puf} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pdf dir=inout}
L 4 -100 30 -80 30 {}
T {pdf} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
L 4 -100 50 -80 50 {}
T {vss} -75 46 0 0 0.2 0.2 {}
