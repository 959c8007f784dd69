* cisar_core analog part

.subckt cisar_core vdd vss col iref clk
+ tg tg_b az az_b pre_puc pre_puc_b pre_fine pre_fine_b prst latch_clk
+ inj_puc inj_puf inj_pdf
+ sel_puc_0 sel_puc_1 sel_puc_2 sel_puc_3
+ sel_puf_0 sel_puf_1 sel_puf_2 sel_puf_3
+ sel_pdf_0 sel_pdf_1 sel_pdf_2 sel_pdf_3
+ cal_puc_0 cal_puc_1 cal_puc_2 cal_puc_3 cal_puc_4 cal_puc_5 cal_puc_6
+ cal_puf_0 cal_puf_1 cal_puf_2 cal_puf_3 cal_puf_4 cal_puf_5 cal_puf_6
+ cal_pdf_0 cal_pdf_1 cal_pdf_2 cal_pdf_3 cal_pdf_4 cal_pdf_5 cal_pdf_6
+ clk_dly cmp

* bias
xbias vdd vss iref ntail vbn vbp vcm vpc cisar_bias

* sampling switch
xtg vdd vss col pix tg tg_b cisar_tgate

* DAC core
xdac vdd vss vs pix inj_puc inj_puf inj_pdf
+ sel_puc_0 sel_puc_1 sel_puc_2 sel_puc_3
+ sel_puf_0 sel_puf_1 sel_puf_2 sel_puf_3
+ sel_pdf_0 sel_pdf_1 sel_pdf_2 sel_pdf_3
+ pre_puc pre_puc_b pre_fine pre_fine_b
+ cal_puc_0 cal_puc_1 cal_puc_2 cal_puc_3 cal_puc_4 cal_puc_5 cal_puc_6
+ cal_puf_0 cal_puf_1 cal_puf_2 cal_puf_3 cal_puf_4 cal_puf_5 cal_puf_6
+ cal_pdf_0 cal_pdf_1 cal_pdf_2 cal_pdf_3 cal_pdf_4 cal_pdf_5 cal_pdf_6
+ vbn vbp vpc vcm cisar_dac

* comparator
xcmp vdd vss vs vr vcm az az_b prst latch_clk cmp ntail cisar_comparator

* injection delay
* An RC delay puts the strobes about 4.7 ns behind the clock edge, so the
* latch has decided and sel has settled before any cell fires or pout is
* reset. It stands in for a chain of kit delay gates, whose staggered
* transitions cost about three times as many time points in the
* whole-converter runs. The delay must cover the sequencer's latch_clk
* insertion delay, the comparator's decision and the gates from cmp to the
* strobes, which the flow times against it at the slow and fast libraries.
xdlyin clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
xdlyr0 clk_buf clk_rc vss sky130_fd_pr__res_high_po_0p35 L=64 mult=1 m=1
xdlyc0 clk_rc vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xdly0 clk_rc vss vss vdd vdd clk_rc_b sky130_fd_sc_hd__inv_1

* delay extension
* The first stage's inverter switches below half the supply, so clk_dly falls
* later than it rises and the injection window is longer than clk high. The
* cells' charge follows that window, and the trim table was searched with the
* first stage alone. The two stages below add delay in both polarities, so
* their skews cancel and the window keeps its length. Their lengths were set
* so that the window stays within 0.06 ns of the first stage's alone at tt,
* ss_cold and ff_hot. Small plates and long poly keep their switched charge low.
xdlyr1 clk_rc_b clk_rc1 vss sky130_fd_pr__res_high_po_0p35 L=86 mult=1 m=1
xdlyc1 clk_rc1 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xdly1 clk_rc1 vss vss vdd vdd clk_rc1_b sky130_fd_sc_hd__inv_1
xdlyr2 clk_rc1_b clk_rc2 vss sky130_fd_pr__res_high_po_0p35 L=42 mult=1 m=1
xdlyc2 clk_rc2 vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
xdly2 clk_rc2 vss vss vdd vdd clk_rc2_b sky130_fd_sc_hd__inv_1
xdlyout clk_rc2_b vss vss vdd vdd clk_dly sky130_fd_sc_hd__inv_1

* 4.68 ns at tt, 7.69 ns at ss_cold, 3.54 ns at ff_hot from clk to clk_dly at
* half the supply, rising edges, with clk_dly falling 0.67, 1.72 and 0.41 ns
* later than it rises (0.73, 1.76 and 0.46 ns with the first stage alone)

* estimated wire loads
cw0 clk_buf vss 1f
cw1 clk_rc vss 1f
cw2 clk_rc_b vss 0.5f
cw3 clk_rc1 vss 1f
cw4 clk_rc1_b vss 0.5f
cw5 clk_rc2 vss 1f
cw6 clk_rc2_b vss 0.5f
cw7 clk_dly vss 2f

.ends cisar_core
