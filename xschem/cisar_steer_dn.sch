v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Steering and reset gates of a pull-down select group} -300 -200 0 0 0.4 0.4 {}
T {gt and gd (AND of inj, inj_d and sel or sel_b) are high while a cell steers to out or dmy} -300 -160 0 0 0.2 0.2 {}
T {rst (NOR of inj and inj_d) resets i_cap and parks t and td between firings} -300 -140 0 0 0.2 0.2 {}
T {gt and gd rise only after rst has fallen and fall before rst rises, so i_cap never meets pk} -300 -120 0 0 0.2 0.2 {}
T {Sized for one cell. A group of n cells instantiates it with m=n, so every cell sees the same edges} -300 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inj}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=sel}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=gt}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=gd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mip0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=inj_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {minimum, drives the inj_d inverter} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Min0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=inj_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mip1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=inj_b}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {minimum, fanout of three} 540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Min1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=inj_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mip2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {minimum, sel is settled before inj rises} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Min2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mnap00 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l25 sig_type=std_logic lab=gt_b}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {minimum, drives the gt inverter} 1340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mnap01 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l29 sig_type=std_logic lab=gt_b}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mnap02 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l33 sig_type=std_logic lab=gt_b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l34 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mnan00 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l37 sig_type=std_logic lab=gt_b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l38 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l39 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Mnan01 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l41 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l42 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l43 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mnan02 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l45 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l46 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=Mnap10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l49 sig_type=std_logic lab=gd_b}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l50 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {minimum, drives the gd inverter} 2540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=Mnap11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l53 sig_type=std_logic lab=gd_b}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l54 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=Mnap12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l57 sig_type=std_logic lab=gd_b}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l58 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=Mnan10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l61 sig_type=std_logic lab=gd_b}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l62 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l63 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=Mnan11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l65 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l66 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l67 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=Mnan12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l69 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l70 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=Mip4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l73 sig_type=std_logic lab=gt}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l74 sig_type=std_logic lab=gt_b}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {0.84 um per cell keeps the PD charge at that of the per-cell gates with 0.6 fF of group wire} 3740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=Min4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l77 sig_type=std_logic lab=gt}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l78 sig_type=std_logic lab=gt_b}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=Mip5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l81 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l82 sig_type=std_logic lab=gd_b}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {0.84 um per cell keeps the PD charge at that of the per-cell gates with 0.6 fF of group wire} 4140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=Min5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l85 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l86 sig_type=std_logic lab=gd_b}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=Mnop1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 30 0 0 {name=l89 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l90 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 4620 -30 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {0.84 um per cell keeps the PD charge at that of the per-cell gates with 0.6 fF of group wire} 4540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=Mnop2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l93 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l94 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l95 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5000 0 0 0 {name=Mnon1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -30 0 0 {name=l97 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 4980 0 0 0 {name=l98 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 5020 30 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5020 0 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=Mnon2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5220 -30 0 0 {name=l101 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 5180 0 0 0 {name=l102 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 5220 30 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5220 0 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5400 0 0 0 {name=CW1 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5400 -30 0 0 {name=l105 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 5400 30 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5600 0 0 0 {name=CW2 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5600 -30 0 0 {name=l107 sig_type=std_logic lab=inj_b}
C {devices/lab_pin.sym} 5600 30 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5800 0 0 0 {name=CW3 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5800 -30 0 0 {name=l109 sig_type=std_logic lab=inj_d}
C {devices/lab_pin.sym} 5800 30 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6000 0 0 0 {name=CW4 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6000 -30 0 0 {name=l111 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 6000 30 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6200 0 0 0 {name=CW5 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6200 -30 0 0 {name=l113 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 6200 30 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6400 0 0 0 {name=CW6 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6400 -30 0 0 {name=l115 sig_type=std_logic lab=gt_b}
C {devices/lab_pin.sym} 6400 30 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6600 0 0 0 {name=CW7 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6600 -30 0 0 {name=l117 sig_type=std_logic lab=gd_b}
C {devices/lab_pin.sym} 6600 30 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6800 0 0 0 {name=CW8 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6800 -30 0 0 {name=l119 sig_type=std_logic lab=gt}
C {devices/lab_pin.sym} 6800 30 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7000 0 0 0 {name=CW9 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7000 -30 0 0 {name=l121 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 7000 30 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7200 0 0 0 {name=CW10 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7200 -30 0 0 {name=l123 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 7200 30 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7400 0 0 0 {name=CW11 m=1 value=0.1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7400 -30 0 0 {name=l125 sig_type=std_logic lab=na0}
C {devices/lab_pin.sym} 7400 30 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7600 0 0 0 {name=CW12 m=1 value=0.1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7600 -30 0 0 {name=l127 sig_type=std_logic lab=nb0}
C {devices/lab_pin.sym} 7600 30 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7800 0 0 0 {name=CW13 m=1 value=0.1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7800 -30 0 0 {name=l129 sig_type=std_logic lab=na1}
C {devices/lab_pin.sym} 7800 30 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/capa.sym} 8000 0 0 0 {name=CW14 m=1 value=0.1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 8000 -30 0 0 {name=l131 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 8000 30 0 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/capa.sym} 8200 0 0 0 {name=CW15 m=1 value=0.1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 8200 -30 0 0 {name=l133 sig_type=std_logic lab=no}
C {devices/lab_pin.sym} 8200 30 0 0 {name=l134 sig_type=std_logic lab=vss}
