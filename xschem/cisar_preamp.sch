v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preamp, 5T OTA, 3 uA tail} -300 -200 0 0 0.4 0.4 {}
T {MTA: tail unit, 1 uA} 160 60 0 0 0.2 0.2 {}
T {MTB: tail unit, 1 uA} 360 60 0 0 0.2 0.2 {}
T {MIP: lvt pair for headroom at ss_cold, L=4 for 40 dB; W=5.7 loads vs at 1.5 uA a side as W=6 did at 1 uA, so the trimmed full scale holds} 560 60 0 0 0.2 0.2 {}
T {MPD: mirror diode: pout reset level and latch reference, small gate so it settles within prst} 960 60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=ntail}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=ref}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MTA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MTB L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MIP L=4 W=5.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MIN L=4 W=5.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPD L=3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPO L=3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1400 0 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 0 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l27 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=C3 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l30 sig_type=std_logic lab=vss}
T {MTC: third tail unit, 1 uA; the gm of a 3 uA tail keeps the latch offset at vs under 0.5 mV at 125 C} 1960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MTC L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l32 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l34 sig_type=std_logic lab=vss}
