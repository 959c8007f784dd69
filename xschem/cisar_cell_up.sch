v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pull-up charge-injection cell} -300 -200 0 0 0.4 0.4 {}
T {Ccic is i_cap, reset to vdd while rst is high} -300 -160 0 0 0.2 0.2 {}
T {Mpk and Mpkd park t and td at pk between firings, so the cascode is off and} -300 -140 0 0 0.2 0.2 {}
T {every firing starts from the same state with no charge reaching out after it} -300 -120 0 0 0.2 0.2 {}
T {Mpk and Mpkd are lvt, because a standard device leaves t above vpku at the end of the reset at ss_cold and 1.62 V} -300 -240 0 0 0.2 0.2 {}
T {M1 and M1d join i_cap straight to t or td, so no shared switch node adds to the park charge} -300 -100 0 0 0.2 0.2 {}
T {gt, gd and rst come from the select group's cisar_steer_up, which keeps them from overlapping} -300 -80 0 0 0.2 0.2 {}
T {Steering M1/M1d sits below the single cascode M2, so no node reset each cycle touches out} -300 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=dmy}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=rst_b}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=gt}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=gd}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=vb}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=pk}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Ccic model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
T {1.85 um sets 2.9 fC at tt with the longer Mrst} 140 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=ic}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=Mrst L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt against leakage into i_cap during a firing at ff and 125 C. The 0.5 um length sets the temperature slope of the charge} 340 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=ic}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum switch, least channel charge left on i_cap and t} 540 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=gt}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=ic}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M1d L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, as M1} 740 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=ic}
C {devices/lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M2 L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {narrow, because a parked cascode leaks into the floating node in proportion to W/L at ff and 125 C} 940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M2d L=1.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M2, so both paths end a firing at one level; its drain is on dmy, a driven node} 1140 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=dmy}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=Mpk L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, settles t at pk within the reset} 1340 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l23 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l24 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l25 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=Mpkd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, as Mpk} 1540 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l27 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l29 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=CW1 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l31 sig_type=std_logic lab=ic}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 0 0 0 {name=CW2 m=1 value=0.2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l33 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 0 0 0 {name=CW3 m=1 value=0.2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l35 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2400 0 0 0 {name=CW4 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l37 sig_type=std_logic lab=gt}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=CW5 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l39 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2800 0 0 0 {name=CW6 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l41 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3000 0 0 0 {name=CW7 m=1 value=0.3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l43 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3200 0 0 0 {name=CW8 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l45 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3400 0 0 0 {name=CW9 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l47 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3600 0 0 0 {name=CW10 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3800 0 0 0 {name=CW11 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=l51 sig_type=std_logic lab=dmy}
C {devices/lab_pin.sym} 3800 30 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=Mpkp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {with Mpk a transmission gate, so t settles at pk at ss and -40 C} 3940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l53 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l54 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l55 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=Mpkdp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as Mpkp, for td} 4140 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l57 sig_type=std_logic lab=td}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l58 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l59 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
