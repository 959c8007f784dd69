v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling and DAC capacitor array} -300 -260 0 0 0.4 0.4 {}
T {Units of 4.85 um x 4.85 um MIM, 50 fF each; C_S 8 units, PUC 8, PUF 1, PDF 1} -300 -220 0 0 0.2 0.2 {}
T {Dummy units of the edge ring have both plates on vss} -300 -200 0 0 0.2 0.2 {}
T {Every top plate is on vs, so the bottom plates shield vs from the substrate} -300 -180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=pix}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=puc}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=puf}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=pdf}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Ccs model=cap_mim_m3_1 W=4.85 L=4.85 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=pix}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Ccc model=cap_mim_m3_1 W=4.85 L=4.85 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l3 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 200 30 0 1 {name=l4 sig_type=std_logic lab=puc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Ccf model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 sig_type=std_logic lab=puf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Ccd model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l7 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=pdf}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Ccx model=cap_mim_m3_1 W=4.85 L=4.85 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 300 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 270 0 1 {name=l11 sig_type=std_logic lab=pix}
C {devices/lab_pin.sym} 0 330 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 300 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 270 0 1 {name=l13 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 200 330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 300 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 270 0 1 {name=l15 sig_type=std_logic lab=puc}
C {devices/lab_pin.sym} 400 330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 300 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 270 0 1 {name=l17 sig_type=std_logic lab=puf}
C {devices/lab_pin.sym} 600 330 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 300 0 0 {name=CW5 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 800 270 0 1 {name=l19 sig_type=std_logic lab=pdf}
C {devices/lab_pin.sym} 800 330 0 1 {name=l20 sig_type=std_logic lab=vss}
