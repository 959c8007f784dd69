* sequencer output loads as the converter presents them

* inj input of one injection cell
* Its inverter, both steering gates and the reset gate put four gate pairs on
* inj in cisar_cell_up and cisar_cell_dn alike.
.subckt load_cell_inj a vdd vss
xn0 vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp0 vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
xn1 vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp1 vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
xn2 vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp2 vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
xn3 vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp3 vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
cw a vss 1f
.ends

* sel input of one injection cell
* Its inverter and one steering gate put two gate pairs on sel.
.subckt load_cell_sel a vdd vss
xn0 vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp0 vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
xn1 vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xp1 vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
cw a vss 1f
.ends

* en and en_b of one T-switch
.subckt load_tswitch_en a vdd vss
xn1 vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xn2 vss a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
xp3 vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends

.subckt load_tswitch_en_b a vdd vss
xp1 vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
xp2 vdd a vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42
xn3 vss a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

* en and en_b of one transmission gate with its dummies
.subckt load_tgate_en a vdd vss
xn vss a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84
xpd vdd a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42
.ends

.subckt load_tgate_en_b a vdd vss
xp vdd a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84
xnd vss a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42
.ends
