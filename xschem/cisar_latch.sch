v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with PMOS input pair and SR output} -300 -200 0 0 0.4 0.4 {}
T {MCK: tail switch, wide so that the tail reaches vdd in about 0.1 ns} -40 60 0 0 0.2 0.2 {}
T {MI1: lvt PMOS pair, V_SG follows the preamp mirror at every corner; 6 um2 for offset} 360 60 0 0 0.2 0.2 {}
T {MP1, MN1: lvt cross pair regenerates at 1.62 V and -40 C} 960 60 0 0 0.2 0.2 {}
T {MR1: reset devices to vss, minimum for low clock power} 1760 60 0 0 0.2 0.2 {}
T {MBP1: buffers keep the SR state off o1 and o2} 2560 60 0 0 0.2 0.2 {}
T {MSN1: SR latch of two NAND2} 3360 60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=clk_b}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MCK L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MI1 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MI2 L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN1 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN2 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l25 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l29 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MR2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l33 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l34 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l37 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l38 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l41 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l42 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l46 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l47 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l49 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l50 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l54 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l55 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l57 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l58 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MSN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l61 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l62 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MSN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l66 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l67 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MSP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l70 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l71 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=MSP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l74 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l75 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MSN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l77 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l78 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MSN4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l83 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MSP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l86 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l87 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=MSP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -30 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l90 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 4620 30 0 0 {name=l91 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 5000 0 0 0 {name=C1 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5000 -30 0 0 {name=l93 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 5000 30 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5200 0 0 0 {name=C2 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5200 -30 0 0 {name=l95 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 5200 30 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5400 0 0 0 {name=C3 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5400 -30 0 0 {name=l97 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 5400 30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5600 0 0 0 {name=C4 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5600 -30 0 0 {name=l99 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 5600 30 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5800 0 0 0 {name=C5 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5800 -30 0 0 {name=l101 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 5800 30 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6000 0 0 0 {name=C6 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6000 -30 0 0 {name=l103 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 6000 30 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6200 0 0 0 {name=C7 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6200 -30 0 0 {name=l105 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 6200 30 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6400 0 0 0 {name=C8 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6400 -30 0 0 {name=l107 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 6400 30 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6600 0 0 0 {name=C9 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6600 -30 0 0 {name=l109 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 6600 30 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6800 0 0 0 {name=C10 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6800 -30 0 0 {name=l111 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 6800 30 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7000 0 0 0 {name=C11 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7000 -30 0 0 {name=l113 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 7000 30 0 0 {name=l114 sig_type=std_logic lab=vss}
