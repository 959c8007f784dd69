* cisar comparator

.subckt cisar_comparator vdd vss vs vr vcm az az_b prst latch_clk cmp ntail

* preamp and latch
xpre vdd vss vr vs pout ntail pref cisar_preamp
xlat vdd vss pref pout clk_b cmp cisar_latch
* pout load: sets the preamp's noise bandwidth near the closing decision's window
xcout pout vss sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1

* latch clock ended by prst
* The latch is reset as soon as prst rises, so the kick of its reset reaches
* pout and pref while they are still shorted and has settled by the release.
* The latch's PMOS tail switch takes the clock inverted: clk_b is low while
* latch_clk is high and prst low.
xclk prst latch_clk vss vss vdd vdd clk_b sky130_fd_sc_hd__nand2b_1
* kick cancellation: when the tail switch closes, the input pair's gates pull
* pout up while pref, a diode node, recovers, which puts the trip point about
* 0.5 mV above the AZ level at vs at every corner (cmp_step). clk_b falls at
* the same edge, and 0.2 fF of metal from it to pout takes part of that
* charge back (1.3 mV of trip per fF at ss_cold, 2.2 at ff_hot).
ckick clk_b pout 0.2f

* auto-zero switches
* vr is zeroed to pref rather than to vcm, so the preamp is zeroed with pout at
* the level that it starts each decision from.
xaz vdd vss pout vs az az_b vcm cisar_tswitch
xvr vdd vss pref vr az az_b vcm cisar_tswitch
xcr vr vss sky130_fd_pr__cap_mim_m3_1 W=16.6 L=16.6 MF=1 m=1

* pout reset to the mirror diode, which carries the tail current without moving
* The sampling switch cell is used for its low resistance and its dummies on pout.
xinv prst vss vss vdd vdd prst_b sky130_fd_sc_hd__inv_1
xrst vdd vss pref pout prst prst_b cisar_tgate

.ends
