v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {7-bit trim capacitor} -300 -260 0 0 0.4 0.4 {}
T {One 1 um x 1 um MIM unit per LSB, bit k has 2^k units, so the weights are exactly binary} -300 -220 0 0 0.2 0.2 {}
T {Switches minimum size, off when a bit is 0; the bottom plate then floats} -300 -200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=cal_0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=cal_1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=cal_2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=cal_3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=cal_4}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=cal_5}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=cal_6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cc0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Ms0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cc1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 400 30 0 1 {name=l8 sig_type=std_logic lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Ms1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cc2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Ms2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l15 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cc3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l19 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l20 sig_type=std_logic lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Ms3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l21 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Cc4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l25 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 230 0 1 {name=l26 sig_type=std_logic lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Ms4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l27 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 180 200 0 0 {name=l28 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 220 230 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=Cc5 model=cap_mim_m3_1 W=1 L=1 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l31 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 400 230 0 1 {name=l32 sig_type=std_logic lab=b5}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Ms5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l33 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 620 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=Cc6 model=cap_mim_m3_1 W=1 L=1 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 800 230 0 1 {name=l38 sig_type=std_logic lab=b6}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Ms6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l39 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 980 200 0 0 {name=l40 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 500 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 470 0 1 {name=l43 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 530 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 500 0 0 {name=CW2 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 470 0 1 {name=l45 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 200 530 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 500 0 0 {name=CW3 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 470 0 1 {name=l47 sig_type=std_logic lab=cal_0}
C {devices/lab_pin.sym} 400 530 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 500 0 0 {name=CW4 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 470 0 1 {name=l49 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 600 530 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 500 0 0 {name=CW5 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 800 470 0 1 {name=l51 sig_type=std_logic lab=cal_1}
C {devices/lab_pin.sym} 800 530 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 500 0 0 {name=CW6 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l53 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 500 0 0 {name=CW7 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l55 sig_type=std_logic lab=cal_2}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 500 0 0 {name=CW8 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l57 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1400 530 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 700 0 0 {name=CW9 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 670 0 1 {name=l59 sig_type=std_logic lab=cal_3}
C {devices/lab_pin.sym} 0 730 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 700 0 0 {name=CW10 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 670 0 1 {name=l61 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 200 730 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 700 0 0 {name=CW11 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 670 0 1 {name=l63 sig_type=std_logic lab=cal_4}
C {devices/lab_pin.sym} 400 730 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 700 0 0 {name=CW12 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 670 0 1 {name=l65 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 600 730 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 700 0 0 {name=CW13 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 800 670 0 1 {name=l67 sig_type=std_logic lab=cal_5}
C {devices/lab_pin.sym} 800 730 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 700 0 0 {name=CW14 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l69 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 700 0 0 {name=CW15 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 670 0 1 {name=l71 sig_type=std_logic lab=cal_6}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l72 sig_type=std_logic lab=vss}
