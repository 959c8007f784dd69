v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {7-bit trim capacitor} -300 -260 0 0 0.4 0.4 {}
T {One 1 um x 1 um MIM unit per LSB, bit k has 2^k units, so the weights are exactly binary} -300 -220 0 0 0.2 0.2 {}
T {A bit at 1 ties its bottom plate to vss through the stack Ms, Mt, Mv. A bit at 0 leaves the plate floating, preset to pset (vcm) during pre} -300 -200 0 0 0.2 0.2 {}
T {through Mq and Mr, so the plate follows the node from well above vss, where Mr stays off and no junction on the plate turns on} -300 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=pset}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=pre}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=cal_0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=cal_1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=cal_2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=cal_3}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=cal_4}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=cal_5}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=cal_6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cc0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Ms0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 220 30 0 0 {name=l4 sig_type=std_logic lab=sa0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {first of a stack of three, L=1 against the off leakage at ff_hot} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mip0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l8 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {minimum inverter, static} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Min0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mq0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 820 30 0 0 {name=l16 sig_type=std_logic lab=pset}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {minimum, passes pset for a bit at 0} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mr0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l20 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {L=0.5, off on the floating plate} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cc1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l23 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 330 0 0 {name=l24 sig_type=std_logic lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Ms1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l25 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l26 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l27 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Mip1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 330 0 0 {name=l30 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l31 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Min1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 620 330 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l35 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mq1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l37 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l38 sig_type=std_logic lab=pset}
C {devices/lab_pin.sym} 780 300 0 0 {name=l39 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 820 300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mr1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l41 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l42 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 980 300 0 0 {name=l43 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Cc2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l45 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 630 0 0 {name=l46 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Ms2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l47 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 220 630 0 0 {name=l48 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l49 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 220 600 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Mip2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 630 0 0 {name=l52 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l53 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 420 600 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Min2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l55 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 620 630 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 600 0 0 {name=l57 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 620 600 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mq2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l59 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 820 630 0 0 {name=l60 sig_type=std_logic lab=pset}
C {devices/lab_pin.sym} 780 600 0 0 {name=l61 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=Mr2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l63 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l64 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l65 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=Cc3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l67 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 930 0 0 {name=l68 sig_type=std_logic lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=Ms3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l69 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 220 930 0 0 {name=l70 sig_type=std_logic lab=sa3}
C {devices/lab_pin.sym} 180 900 0 0 {name=l71 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 220 900 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mip3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 930 0 0 {name=l74 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 380 900 0 0 {name=l75 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 420 900 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=Min3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l77 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 620 930 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 900 0 0 {name=l79 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 620 900 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mq3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l81 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 820 930 0 0 {name=l82 sig_type=std_logic lab=pset}
C {devices/lab_pin.sym} 780 900 0 0 {name=l83 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=Mr3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l85 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l86 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 980 900 0 0 {name=l87 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=Cc4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l89 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l90 sig_type=std_logic lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=Ms4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l91 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l92 sig_type=std_logic lab=sa4}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l93 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mip4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l96 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l97 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=Min4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l99 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l101 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=Mq4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l103 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l104 sig_type=std_logic lab=pset}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l105 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=Mr4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l107 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l108 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l109 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=Cc5 model=cap_mim_m3_1 W=1 L=1 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l111 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l112 sig_type=std_logic lab=b5}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=Ms5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l113 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l114 sig_type=std_logic lab=sa5}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l115 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Mip5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l118 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l119 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=Min5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l121 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l123 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Mq5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l125 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l126 sig_type=std_logic lab=pset}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l127 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=Mr5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l129 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l130 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l131 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=Cc6 model=cap_mim_m3_1 W=1 L=1 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l133 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l134 sig_type=std_logic lab=b6}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=Ms6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l135 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l136 sig_type=std_logic lab=sa6}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l137 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=Mip6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l140 sig_type=std_logic lab=cb6}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l141 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=Min6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l143 sig_type=std_logic lab=cb6}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l145 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=Mq6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l147 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l148 sig_type=std_logic lab=pset}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l149 sig_type=std_logic lab=cb6}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=Mr6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l151 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l152 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l153 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 0 0 0 {name=CW1 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l155 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 0 0 0 {name=CW2 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l157 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 0 0 0 {name=CW3 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l159 sig_type=std_logic lab=cb0}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=CW4 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l161 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 300 0 0 {name=CW5 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l163 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 300 0 0 {name=CW6 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l165 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 300 0 0 {name=CW7 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l167 sig_type=std_logic lab=cb1}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 300 0 0 {name=CW8 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l169 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 600 0 0 {name=CW9 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l171 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 600 0 0 {name=CW10 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l173 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 600 0 0 {name=CW11 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l175 sig_type=std_logic lab=cb2}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 600 0 0 {name=CW12 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l177 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 900 0 0 {name=CW13 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l179 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 900 0 0 {name=CW14 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l181 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1400 930 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 900 0 0 {name=CW15 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l183 sig_type=std_logic lab=cb3}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l184 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 900 0 0 {name=CW16 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l185 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1200 0 0 {name=CW17 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l187 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l188 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 1200 0 0 {name=CW18 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l189 sig_type=std_logic lab=q4}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1200 0 0 {name=CW19 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l191 sig_type=std_logic lab=cb4}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l192 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1200 0 0 {name=CW20 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l193 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l194 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1500 0 0 {name=CW21 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l195 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l196 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 1500 0 0 {name=CW22 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l197 sig_type=std_logic lab=q5}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1500 0 0 {name=CW23 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l199 sig_type=std_logic lab=cb5}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1500 0 0 {name=CW24 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l201 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1800 0 0 {name=CW25 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l203 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l204 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 1800 0 0 {name=CW26 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l205 sig_type=std_logic lab=q6}
C {devices/lab_pin.sym} 1400 1830 0 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 1800 0 0 {name=CW27 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l207 sig_type=std_logic lab=cb6}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 1800 0 0 {name=CW28 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1800 1770 0 0 {name=l209 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 1800 1830 0 0 {name=l210 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 2100 0 0 {name=CW29 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l211 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 2100 0 0 {name=CW30 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 2070 0 0 {name=l213 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 1400 2130 0 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 2100 0 0 {name=CW31 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l215 sig_type=std_logic lab=pset}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mt0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l400 sig_type=std_logic lab=sa0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l401 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l402 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l403 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=Mv0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l404 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l405 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l406 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l407 sig_type=std_logic lab=vss}
T {stack of three with Ms, so a bit at 0 leaks little at ff_hot} 1940 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 0 0 0 {name=CW32 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l408 sig_type=std_logic lab=sa0}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l409 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=CW33 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l410 sig_type=std_logic lab=sb0}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l411 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Mt1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l412 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l413 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l414 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l415 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=Mv1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l416 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l417 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l418 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l419 sig_type=std_logic lab=vss}
T {stack of three with Ms, so a bit at 0 leaks little at ff_hot} 1940 350 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 300 0 0 {name=CW34 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l420 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l421 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 300 0 0 {name=CW35 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l422 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l423 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=Mt2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l424 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l425 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l426 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l427 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=Mv2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l428 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l429 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l430 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l431 sig_type=std_logic lab=vss}
T {stack of three with Ms, so a bit at 0 leaks little at ff_hot} 1940 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 600 0 0 {name=CW36 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l432 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l433 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 600 0 0 {name=CW37 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 570 0 0 {name=l434 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 2600 630 0 0 {name=l435 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=Mt3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l436 sig_type=std_logic lab=sa3}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l437 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l438 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l439 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=Mv3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l440 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l441 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l442 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l443 sig_type=std_logic lab=vss}
T {stack of three with Ms, so a bit at 0 leaks little at ff_hot} 1940 950 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 900 0 0 {name=CW38 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2400 870 0 0 {name=l444 sig_type=std_logic lab=sa3}
C {devices/lab_pin.sym} 2400 930 0 0 {name=l445 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 900 0 0 {name=CW39 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 870 0 0 {name=l446 sig_type=std_logic lab=sb3}
C {devices/lab_pin.sym} 2600 930 0 0 {name=l447 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=Mt4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l448 sig_type=std_logic lab=sa4}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l449 sig_type=std_logic lab=sb4}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l450 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l451 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=Mv4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l452 sig_type=std_logic lab=sb4}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l453 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l454 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l455 sig_type=std_logic lab=vss}
T {stack of three with Ms, so a bit at 0 leaks little at ff_hot} 1940 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 1200 0 0 {name=CW40 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=l456 sig_type=std_logic lab=sa4}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=l457 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 1200 0 0 {name=CW41 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 1170 0 0 {name=l458 sig_type=std_logic lab=sb4}
C {devices/lab_pin.sym} 2600 1230 0 0 {name=l459 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=Mt5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l460 sig_type=std_logic lab=sa5}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l461 sig_type=std_logic lab=sb5}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l462 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l463 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=Mv5 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l464 sig_type=std_logic lab=sb5}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l465 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l466 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l467 sig_type=std_logic lab=vss}
T {stack of three with Ms, so a bit at 0 leaks little at ff_hot} 1940 1550 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 1500 0 0 {name=CW42 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2400 1470 0 0 {name=l468 sig_type=std_logic lab=sa5}
C {devices/lab_pin.sym} 2400 1530 0 0 {name=l469 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 1500 0 0 {name=CW43 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 1470 0 0 {name=l470 sig_type=std_logic lab=sb5}
C {devices/lab_pin.sym} 2600 1530 0 0 {name=l471 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=Mt6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l472 sig_type=std_logic lab=sa6}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l473 sig_type=std_logic lab=sb6}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l474 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l475 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1800 0 0 {name=Mv6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l476 sig_type=std_logic lab=sb6}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l477 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l478 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l479 sig_type=std_logic lab=vss}
T {stack of three with Ms, so a bit at 0 leaks little at ff_hot} 1940 1850 0 0 0.15 0.15 {}
C {devices/capa.sym} 2400 1800 0 0 {name=CW44 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2400 1770 0 0 {name=l480 sig_type=std_logic lab=sa6}
C {devices/lab_pin.sym} 2400 1830 0 0 {name=l481 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 1800 0 0 {name=CW45 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 1770 0 0 {name=l482 sig_type=std_logic lab=sb6}
C {devices/lab_pin.sym} 2600 1830 0 0 {name=l483 sig_type=std_logic lab=vss}
