v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {7-bit trim capacitor of the PDF node} -300 -280 0 0 0.4 0.4 {}
T {One 1 um x 1 um MIM unit per LSB, bit k has 2^k units, so the weights are exactly binary} -300 -240 0 0 0.2 0.2 {}
T {A bit switches its bottom plate to vdd. PDF only falls from vdd, so an open bottom plate only goes below vdd} -300 -220 0 0 0.2 0.2 {}
T {and its PMOS stays off. An NMOS to vss turned on as the plate went below vss and let PDF creep up after deep firings} -300 -200 0 0 0.2 0.2 {}
T {Switches hvt and 0.5 um long, so an open plate below vdd leaks little into its node at ff and 125 C, and bit 6 still settles in about 5 ns. Inverters minimum size, as the bits are static} -300 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=cal_0}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=cal_1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=cal_2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=cal_3}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=cal_4}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=cal_5}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=cal_6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cc0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=b0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=Ms0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=Mip0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l8 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=Min0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 380 60 0 0 {name=l12 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 420 90 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cc1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 600 30 0 1 {name=l16 sig_type=std_logic lab=b1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=Ms1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=Mip1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l22 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=Min1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l25 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 980 60 0 0 {name=l26 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cc2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l29 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l30 sig_type=std_logic lab=b2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 0 0 0 {name=Ms2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l32 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l33 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=Mip2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l36 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l37 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=Min2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l39 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l40 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=Cc3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l43 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l44 sig_type=std_logic lab=b3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=Ms3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l46 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l47 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -60 0 0 {name=Mip3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -90 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -60 0 0 {name=l50 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l51 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=Min3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l53 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l54 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 60 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cc4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l57 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 330 0 1 {name=l58 sig_type=std_logic lab=b4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 300 0 0 {name=Ms4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l60 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 220 330 0 1 {name=l61 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 220 300 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=Mip4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 240 0 0 {name=l64 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 420 270 0 1 {name=l65 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 420 240 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=Min4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l67 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 380 360 0 0 {name=l68 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 420 390 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 360 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=Cc5 model=cap_mim_m3_1 W=1 L=1 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 1 {name=l71 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 600 330 0 1 {name=l72 sig_type=std_logic lab=b5}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 300 0 0 {name=Ms5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l74 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 820 330 0 1 {name=l75 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 820 300 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 240 0 0 {name=Mip5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 240 0 0 {name=l78 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l79 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=Min5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l81 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 980 360 0 0 {name=l82 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=Cc6 model=cap_mim_m3_1 W=1 L=1 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l85 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l86 sig_type=std_logic lab=b6}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 300 0 0 {name=Ms6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l88 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l89 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=Mip6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l92 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l93 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=Min6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l95 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 1580 360 0 0 {name=l96 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 360 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} -200 700 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -200 670 0 1 {name=l99 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -200 730 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 900 0 0 {name=CW2 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 870 0 1 {name=l101 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 0 930 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1100 0 0 {name=CW3 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l103 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 1300 0 0 {name=CW4 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l105 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 900 0 0 {name=CW5 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 100 870 0 1 {name=l107 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 100 930 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 1100 0 0 {name=CW6 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 100 1070 0 1 {name=l109 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 100 1130 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} 100 1300 0 0 {name=CW7 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 100 1270 0 1 {name=l111 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 100 1330 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 900 0 0 {name=CW8 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 870 0 1 {name=l113 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 200 930 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 1100 0 0 {name=CW9 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 1070 0 1 {name=l115 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 200 1130 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 1300 0 0 {name=CW10 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 1270 0 1 {name=l117 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 200 1330 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 900 0 0 {name=CW11 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 870 0 1 {name=l119 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 300 930 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1100 0 0 {name=CW12 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l121 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1300 0 0 {name=CW13 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l123 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 900 0 0 {name=CW14 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 870 0 1 {name=l125 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 400 930 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1100 0 0 {name=CW15 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 1070 0 1 {name=l127 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 400 1130 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1300 0 0 {name=CW16 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 1270 0 1 {name=l129 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 400 1330 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 900 0 0 {name=CW17 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 500 870 0 1 {name=l131 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 500 930 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 1100 0 0 {name=CW18 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 500 1070 0 1 {name=l133 sig_type=std_logic lab=g5}
C {devices/lab_pin.sym} 500 1130 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 1300 0 0 {name=CW19 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l135 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 900 0 0 {name=CW20 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 870 0 1 {name=l137 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 600 930 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1100 0 0 {name=CW21 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l139 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 1300 0 0 {name=CW22 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l141 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l142 sig_type=std_logic lab=vss}
