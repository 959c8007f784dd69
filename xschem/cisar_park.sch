v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Park level of the pull-up cells} -300 -200 0 0 0.4 0.4 {}
T {vpk sits one diode drop of a cascode replica below vdd, about 0.3 V above vbp,} -300 -160 0 0 0.2 0.2 {}
T {so a parked PU cascode is off while the park charge stays small and independent of vdd} -300 -140 0 0 0.2 0.2 {}
T {Mkd sinks the park charge of the PU cells; Rk to vpc sets its current near 0.5 uA} -300 -120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vpc}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vpk}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mkd L=4 W=9 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=Rk L=440 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Ck model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l8 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 600 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 0 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l10 sig_type=std_logic lab=vpk}
C {devices/lab_pin.sym} 800 30 0 0 {name=l11 sig_type=std_logic lab=vss}
