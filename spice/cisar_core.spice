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
* Eight kit delay gates put the strobes about 4 ns behind the clock edge, so the
* latch has decided and sel has settled before any cell fires or pout is reset.
xdly0 clk vss vss vdd vdd clk_d0 sky130_fd_sc_hd__dlygate4sd3_1
xdly1 clk_d0 vss vss vdd vdd clk_d1 sky130_fd_sc_hd__dlygate4sd3_1
xdly2 clk_d1 vss vss vdd vdd clk_d2 sky130_fd_sc_hd__dlygate4sd3_1
xdly3 clk_d2 vss vss vdd vdd clk_d3 sky130_fd_sc_hd__dlygate4sd3_1
xdly4 clk_d3 vss vss vdd vdd clk_d4 sky130_fd_sc_hd__dlygate4sd3_1
xdly5 clk_d4 vss vss vdd vdd clk_d5 sky130_fd_sc_hd__dlygate4sd3_1
xdly6 clk_d5 vss vss vdd vdd clk_d6 sky130_fd_sc_hd__dlygate4sd3_1
xdly7 clk_d6 vss vss vdd vdd clk_dly sky130_fd_sc_hd__dlygate4sd3_1

.ends cisar_core
