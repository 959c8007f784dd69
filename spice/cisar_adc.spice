* cisar_adc top level

.subckt cisar_adc vdd vss col iref clk rst_n start test_en
+ test_code_0 test_code_1 test_code_2 test_code_3 test_code_4 test_code_5 test_code_6 test_code_7 test_code_8 test_code_9
+ cal_puc_0 cal_puc_1 cal_puc_2 cal_puc_3 cal_puc_4 cal_puc_5 cal_puc_6
+ cal_puf_0 cal_puf_1 cal_puf_2 cal_puf_3 cal_puf_4 cal_puf_5 cal_puf_6
+ cal_pdf_0 cal_pdf_1 cal_pdf_2 cal_pdf_3 cal_pdf_4 cal_pdf_5 cal_pdf_6
+ tx code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 done

* analog part
xcore vdd vss col iref clk
+ tg tg_b az az_b pre_puc pre_puc_b pre_fine pre_fine_b prst latch_clk
+ inj_puc inj_puf inj_pdf
+ sel_puc_0 sel_puc_1 sel_puc_2 sel_puc_3
+ sel_puf_0 sel_puf_1 sel_puf_2 sel_puf_3
+ sel_pdf_0 sel_pdf_1 sel_pdf_2 sel_pdf_3
+ cal_puc_0 cal_puc_1 cal_puc_2 cal_puc_3 cal_puc_4 cal_puc_5 cal_puc_6
+ cal_puf_0 cal_puf_1 cal_puf_2 cal_puf_3 cal_puf_4 cal_puf_5 cal_puf_6
+ cal_pdf_0 cal_pdf_1 cal_pdf_2 cal_pdf_3 cal_pdf_4 cal_pdf_5 cal_pdf_6
+ clk_dly cmp cisar_core

* sequencer
xseq vdd vss clk clk_dly rst_n start test_en
+ test_code_0 test_code_1 test_code_2 test_code_3 test_code_4 test_code_5 test_code_6 test_code_7 test_code_8 test_code_9
+ cmp tg tg_b az az_b pre_puc pre_puc_b pre_fine pre_fine_b prst latch_clk
+ inj_puc inj_puf inj_pdf
+ sel_puc_0 sel_puc_1 sel_puc_2 sel_puc_3
+ sel_puf_0 sel_puf_1 sel_puf_2 sel_puf_3
+ sel_pdf_0 sel_pdf_1 sel_pdf_2 sel_pdf_3
+ tx code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 done cisar_seq

.ends cisar_adc
