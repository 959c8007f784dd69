v {xschem version=3.4.5 file_version=1.2}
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
T {@symname} -60 145 0 0 0.3 0.3 {}
T {@name} 85 -160 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=top dir=inout}
L 4 -100 -120 -80 -120 {}
T {top} -75 -124 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vss dir=inout}
L 4 -100 -100 -80 -100 {}
T {vss} -75 -104 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
L 4 -100 -80 -80 -80 {}
T {vdd} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pset dir=in}
L 4 -100 -60 -80 -60 {}
T {pset} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pre dir=in}
L 4 -100 -40 -80 -40 {}
T {pre} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=cal_0 dir=in}
L 4 -100 -20 -80 -20 {}
T {cal_0} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=cal_1 dir=in}
L 4 -100 0 -80 0 {}
T {cal_1} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=cal_2 dir=in}
L 4 -100 20 -80 20 {}
T {cal_2} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cal_3 dir=in}
L 4 -100 40 -80 40 {}
T {cal_3} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=cal_4 dir=in}
L 4 -100 60 -80 60 {}
T {cal_4} -75 56 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=cal_5 dir=in}
L 4 -100 80 -80 80 {}
T {cal_5} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=cal_6 dir=in}
L 4 -100 100 -80 100 {}
T {cal_6} -75 96 0 0 0.2 0.2 {}
