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
* An RC delay puts the strobes about 3 ns behind the clock edge, so the latch
* has decided and sel has settled before any cell fires or pout is reset. It
* replaces a chain of eight kit delay gates with the same delay at tt, whose
* sixteen staggered transitions per edge cost about three times as many time
* points in the whole-converter runs and drew 1.4 uA against 1.1 uA.
xdlyin clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
* 64 um of 0.35 um poly with 25 um2 of MIM: 2.7 ns at tt, 4.2 ns at ss_cold, 2.2 ns at ff_hot
xdlyr clk_buf clk_rc vss sky130_fd_pr__res_high_po_0p35 L=64 mult=1 m=1
xdlyc clk_rc vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xdly0 clk_rc vss vss vdd vdd clk_rc_b sky130_fd_sc_hd__inv_1
xdly1 clk_rc_b vss vss vdd vdd clk_dly sky130_fd_sc_hd__inv_1
* estimated wire loads
cw0 clk_buf vss 1f
cw1 clk_rc vss 1f
cw2 clk_rc_b vss 0.5f
cw3 clk_dly vss 2f

.ends cisar_core
