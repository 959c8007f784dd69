v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling transmission gate} -300 -200 0 0 0.4 0.4 {}
T {MN: lvt, no dead zone at ss_cold} 160 60 0 0 0.2 0.2 {}
T {MND: half-size dummies cancel the injection into out} 560 60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=en_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MND L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPD L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 1000 0 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l17 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 0 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l20 sig_type=std_logic lab=vss}
