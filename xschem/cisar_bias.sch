v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias from the 1 uA reference} -300 -200 0 0 0.4 0.4 {}
T {Mp0 is the reference diode; each PMOS unit copies 0.5 uA} -300 -160 0 0 0.2 0.2 {}
T {Mn0/Mc0 form the self-cascoded tail diode; Mn0 is the unit tail device (ntail)} -300 -140 0 0 0.2 0.2 {}
T {Mrn replicates the PD cascode; Mrp is the PU cascode M2 itself (0.42/1) at about its end-of-firing density,} -300 -120 0 0 0.2 0.2 {}
T {so the PU swing keeps little of the V_GS drift; Rn and Rp (res_high_po) set the charge} -300 -100 0 0 0.2 0.2 {}
T {vcm and vpc are 0.5 uA times a res_high_po resistor; vpc sits low in its window because the high sheet corner and hot add} -300 -80 0 0 0.2 0.2 {}
T {Mfpc/Mspc form a flipped voltage follower, so vpc sinks the precharge charge of the PU nodes} -300 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ntail}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vpc}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mp0 L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reference diode, 1 uA, long for matching} 140 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mpa L=4 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1 uA to the tail diode} 340 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpb L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5 uA to the vbn replica} 540 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mpd L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5 uA to the vcm replica} 740 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 sig_type=std_logic lab=gcm}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mpe L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5 uA to the vpc replica} 940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=gpc}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mpf L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5 uA to the vpc follower} 1140 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=ypc}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=Mc0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {self-cascode top, lvt for headroom} 1340 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l25 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l27 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mn0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {unit tail device} 1540 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l29 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mrn L=4 W=9 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of the PD cascode} 1740 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l35 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=Rn L=785 model=res_high_po_0p35 spiceprefix=X mult=1}
T {sets the PD swing} 1940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l37 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 0 0 0 {name=Rp L=897 model=res_high_po_0p35 spiceprefix=X mult=1}
T {sets the PU swing, 0.38 V at 0.5 uA} 2140 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l41 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=Mrp L=1 W=0.42 nf=1 mult=96 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {M2 geometry at about its end density} 2340 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l45 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=Mcc L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, holds the sink at x0 level} 2540 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l48 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l49 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Mnc L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5 uA out of vbp} 2740 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l51 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l52 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=Mrcm L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica of the vcm follower} 2940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l55 sig_type=std_logic lab=gcm}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l56 sig_type=std_logic lab=gcm}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l57 sig_type=std_logic lab=acm}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 0 0 0 {name=Rcm L=1865 model=res_high_po_0p35 spiceprefix=X mult=1}
T {sets vcm, 0.89 V at 0.5 uA} 3140 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l59 sig_type=std_logic lab=acm}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 0 0 0 {name=Mfcm L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {vcm follower} 3340 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l63 sig_type=std_logic lab=gcm}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l64 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=Mscm L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5 uA follower bias} 3540 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l67 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=Mrpc L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {replica of the vpc follower} 3740 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3820 -30 0 0 {name=l70 sig_type=std_logic lab=gpc}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l71 sig_type=std_logic lab=gpc}
C {devices/lab_pin.sym} 3820 30 0 0 {name=l72 sig_type=std_logic lab=apc}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 0 0 0 {name=Rpc L=610 model=res_high_po_0p35 spiceprefix=X mult=1}
T {sets vpc, 0.30 V at 0.5 uA} 3940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4000 -30 0 0 {name=l74 sig_type=std_logic lab=apc}
C {devices/lab_pin.sym} 4000 30 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=Mfpc L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {flipped follower for vpc} 4140 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l77 sig_type=std_logic lab=ypc}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l78 sig_type=std_logic lab=gpc}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l79 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=Mspc L=4.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shunt, sinks the precharge charge} 4340 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4420 -30 0 0 {name=l81 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l82 sig_type=std_logic lab=ypc}
C {devices/lab_pin.sym} 4420 30 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4420 0 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 0 0 0 {name=Mdn L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vbn decoupling, about 1 pF} 4540 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4620 -30 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 4620 30 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 0 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=Mdp L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {vbp decoupling, about 1 pF} 4740 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 0 0 0 {name=Ccm model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {vcm decoupling, about 0.5 pF} 4940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5000 -30 0 0 {name=l93 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 5000 30 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 0 0 0 {name=Cpc model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {vpc decoupling, about 1 pF} 5140 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5200 -30 0 0 {name=l95 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 5200 30 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5400 0 0 0 {name=CW1 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5400 -30 0 0 {name=l97 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 5400 30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5600 0 0 0 {name=CW2 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5600 -30 0 0 {name=l99 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 5600 30 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5800 0 0 0 {name=CW3 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5800 -30 0 0 {name=l101 sig_type=std_logic lab=x0}
C {devices/lab_pin.sym} 5800 30 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6000 0 0 0 {name=CW4 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6000 -30 0 0 {name=l103 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 6000 30 0 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6200 0 0 0 {name=CW5 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6200 -30 0 0 {name=l105 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 6200 30 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6400 0 0 0 {name=CW6 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6400 -30 0 0 {name=l107 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 6400 30 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6600 0 0 0 {name=CW7 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6600 -30 0 0 {name=l109 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 6600 30 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6800 0 0 0 {name=CW8 m=1 value=0.5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 6800 -30 0 0 {name=l111 sig_type=std_logic lab=xc}
C {devices/lab_pin.sym} 6800 30 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7000 0 0 0 {name=CW9 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7000 -30 0 0 {name=l113 sig_type=std_logic lab=gcm}
C {devices/lab_pin.sym} 7000 30 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7200 0 0 0 {name=CW10 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7200 -30 0 0 {name=l115 sig_type=std_logic lab=acm}
C {devices/lab_pin.sym} 7200 30 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7400 0 0 0 {name=CW11 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7400 -30 0 0 {name=l117 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 7400 30 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7600 0 0 0 {name=CW12 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7600 -30 0 0 {name=l119 sig_type=std_logic lab=gpc}
C {devices/lab_pin.sym} 7600 30 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7800 0 0 0 {name=CW13 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 7800 -30 0 0 {name=l121 sig_type=std_logic lab=apc}
C {devices/lab_pin.sym} 7800 30 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 8000 0 0 0 {name=CW14 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 8000 -30 0 0 {name=l123 sig_type=std_logic lab=ypc}
C {devices/lab_pin.sym} 8000 30 0 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} 8200 0 0 0 {name=CW15 m=1 value=1f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 8200 -30 0 0 {name=l125 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 8200 30 0 0 {name=l126 sig_type=std_logic lab=vss}
