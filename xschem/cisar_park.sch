v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Park levels of the charge-injection cells} -300 -240 0 0 0.4 0.4 {}
T {vpku sits a fixed margin below the level at which a PU cascode source ends a firing, and vpkd a similar margin above the PD one} -300 -200 0 0 0.2 0.2 {}
T {Each level is a res_high_po drop at 250 nA from I_REF against the V_GS difference of two lvt devices at a 30:1 to 40:1 current density,} -300 -180 0 0 0.2 0.2 {}
T {which holds a near-fixed margin from the cells' end level over temperature and leaves the parked cascodes about 0.5 V off at ff and 125 C} -300 -160 0 0 0.2 0.2 {}
T {Each line is a flipped voltage follower: Mfu and Mfd run at a fixed current, and the shunts Mxu and Mxd take the charge that the cells return at each park,} -300 -140 0 0 0.2 0.2 {}
T {so a run of firings does not move the level. Cxu and Cxd make the shunt gate the dominant pole, because the 1 pF on each line would otherwise sit near it} -300 -130 0 0 0.2 0.2 {}
T {Currents come from a quarter-scale copy of the vbp branch of cisar_bias (Mpr with Rpr), mirrored by lvt devices, so they do not follow the replica's density} -300 -110 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vpku}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vpkd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mpr L=1 W=0.42 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=rpr}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {quarter of Mrp, 125 nA at its density} 140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=Rpr L=3588 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=rpr}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {four times Rp} 340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=Mnr L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l8 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {lvt keeps nref low for the mirrors} 540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mnp L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l12 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 820 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {125 nA to the PMOS mirror} 740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=Mpp L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {PMOS mirror diode} 940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=Rru L=4520 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l21 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {sets vpku, about 0.97 V at 250 nA} 1140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Mru L=1 W=9 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l23 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l24 sig_type=std_logic lab=gu}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l25 sig_type=std_logic lab=gu}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=au}
T {about 1/40 of the follower density, own well} 1340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=Msu L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l27 sig_type=std_logic lab=gu}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l29 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {250 nA} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=Mfu L=1.15 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l31 sig_type=std_logic lab=vpku}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l32 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l33 sig_type=std_logic lab=gu}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l34 sig_type=std_logic lab=vpku}
T {flipped follower, 375 nA, own well, L sets the slope} 1740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=Mcu L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l36 sig_type=std_logic lab=vpku}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l37 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {500 nA into vpku} 1940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=Cu model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l39 sig_type=std_logic lab=vpku}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l40 sig_type=std_logic lab=vss}
T {about 1 pF for the park charge of a set} 2140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=Mcd L=4 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l42 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l43 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {250 nA} 2340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=Mrd L=1 W=9 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l45 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l46 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l47 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {about 1/30 of the follower density} 2540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 0 0 0 {name=Rrd L=3724 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l49 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l51 sig_type=std_logic lab=vss}
T {sets vpkd, about 0.95 V at 250 nA} 2740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=Mfd L=2 W=7.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l52 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l53 sig_type=std_logic lab=vpkd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l54 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l55 sig_type=std_logic lab=vss}
T {flipped follower, 375 nA, L=2 against DIBL from xd} 2940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=Msd L=4 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l56 sig_type=std_logic lab=vpkd}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l58 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l59 sig_type=std_logic lab=vss}
T {500 nA out of vpkd} 3140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=Cd model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l60 sig_type=std_logic lab=vpkd}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l61 sig_type=std_logic lab=vss}
T {about 1 pF for the park charge of a set} 3340 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 3600 0 0 0 {name=CW1 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3600 -30 0 0 {name=l62 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 3600 30 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3800 0 0 0 {name=CW2 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=l64 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 3800 30 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4000 0 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 4000 -30 0 0 {name=l66 sig_type=std_logic lab=rpr}
C {devices/lab_pin.sym} 4000 30 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4200 0 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 4200 -30 0 0 {name=l68 sig_type=std_logic lab=au}
C {devices/lab_pin.sym} 4200 30 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4400 0 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 4400 -30 0 0 {name=l70 sig_type=std_logic lab=gu}
C {devices/lab_pin.sym} 4400 30 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4600 0 0 0 {name=CW6 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 4600 -30 0 0 {name=l72 sig_type=std_logic lab=vpku}
C {devices/lab_pin.sym} 4600 30 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4800 0 0 0 {name=CW7 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l74 sig_type=std_logic lab=gd}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5000 0 0 0 {name=CW8 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5000 -30 0 0 {name=l76 sig_type=std_logic lab=ad}
C {devices/lab_pin.sym} 5000 30 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5200 0 0 0 {name=CW9 m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5200 -30 0 0 {name=l78 sig_type=std_logic lab=vpkd}
C {devices/lab_pin.sym} 5200 30 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 0 0 0 {name=Mku L=4 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 -30 0 0 {name=l80 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 5420 30 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5380 0 0 0 {name=l82 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 5420 0 0 0 {name=l83 sig_type=std_logic lab=vss}
T {375 nA out of xu} 5340 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 0 0 0 {name=Mxu L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 0 {name=l84 sig_type=std_logic lab=vpku}
C {devices/lab_pin.sym} 5620 30 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l86 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 5620 0 0 0 {name=l87 sig_type=std_logic lab=vss}
T {shunt, sinks the PU park charge} 5540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=Cxu L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5820 -30 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5820 30 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l90 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 5820 0 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {loop compensation, about 0.5 pF} 5740 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 0 0 0 {name=Mkd L=4 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6020 -30 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6020 30 0 0 {name=l93 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 5980 0 0 0 {name=l94 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l95 sig_type=std_logic lab=vdd}
T {375 nA into xd} 5940 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6200 0 0 0 {name=Mxd L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6220 -30 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 6220 30 0 0 {name=l97 sig_type=std_logic lab=vpkd}
C {devices/lab_pin.sym} 6180 0 0 0 {name=l98 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 6220 0 0 0 {name=l99 sig_type=std_logic lab=vdd}
T {shunt, sources the PD park charge} 6140 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 0 0 0 {name=Cxd L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 -30 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6420 30 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6380 0 0 0 {name=l102 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 6420 0 0 0 {name=l103 sig_type=std_logic lab=vss}
T {loop compensation, about 0.5 pF} 6340 50 0 0 0.15 0.15 {}
C {devices/capa.sym} 6600 0 0 0 {name=CW10 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6600 -30 0 0 {name=l104 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 6600 30 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6800 0 0 0 {name=CW11 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6800 -30 0 0 {name=l106 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 6800 30 0 0 {name=l107 sig_type=std_logic lab=vss}
