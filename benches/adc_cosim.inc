* cisar converter with the sequencer's gate netlist in d_cosim

* The sequencer runs as its gate netlist in Icarus (event-driven), wrapped with
* every pin inverted. Its inputs are read by kit inverters and its outputs
* drive the analog blocks through kit inverters, so no bridge drives a node of
* the analog blocks. The inverters sit on their own supply pin, vdd_seq, so
* that vdd carries the analog part alone.

.subckt cisar_adc_cosim vdd vss vdd_seq col iref clk rst_n start test_en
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

* sequencer input cells
xinclk clk vss vss vdd_seq vdd_seq in_clk sky130_fd_sc_hd__inv_1
xinclkdly clk_dly vss vss vdd_seq vdd_seq in_clk_dly sky130_fd_sc_hd__inv_1
xinrst rst_n vss vss vdd_seq vdd_seq in_rst_n sky130_fd_sc_hd__inv_1
xinstart start vss vss vdd_seq vdd_seq in_start sky130_fd_sc_hd__inv_1
xintesten test_en vss vss vdd_seq vdd_seq in_test_en sky130_fd_sc_hd__inv_1
xintc0 test_code_0 vss vss vdd_seq vdd_seq in_tc0 sky130_fd_sc_hd__inv_1
xintc1 test_code_1 vss vss vdd_seq vdd_seq in_tc1 sky130_fd_sc_hd__inv_1
xintc2 test_code_2 vss vss vdd_seq vdd_seq in_tc2 sky130_fd_sc_hd__inv_1
xintc3 test_code_3 vss vss vdd_seq vdd_seq in_tc3 sky130_fd_sc_hd__inv_1
xintc4 test_code_4 vss vss vdd_seq vdd_seq in_tc4 sky130_fd_sc_hd__inv_1
xintc5 test_code_5 vss vss vdd_seq vdd_seq in_tc5 sky130_fd_sc_hd__inv_1
xintc6 test_code_6 vss vss vdd_seq vdd_seq in_tc6 sky130_fd_sc_hd__inv_1
xintc7 test_code_7 vss vss vdd_seq vdd_seq in_tc7 sky130_fd_sc_hd__inv_1
xintc8 test_code_8 vss vss vdd_seq vdd_seq in_tc8 sky130_fd_sc_hd__inv_1
xintc9 test_code_9 vss vss vdd_seq vdd_seq in_tc9 sky130_fd_sc_hd__inv_1
xincmp cmp vss vss vdd_seq vdd_seq in_cmp sky130_fd_sc_hd__inv_1

* sequencer inputs to events
* Buses enter the model most significant bit first, in the module's port order.
ain [in_clk in_clk_dly in_rst_n in_start in_test_en
+ in_tc9 in_tc8 in_tc7 in_tc6 in_tc5 in_tc4 in_tc3 in_tc2 in_tc1 in_tc0 in_cmp]
+ [d_clk d_clk_dly d_rst_n d_start d_test_en
+ d_tc9 d_tc8 d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp] seq_in
* The bridges take 10 ps in place of the 1 ns default, so the latch decision
* reaches sel well before inj rises, as in the transistors.
.model seq_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)

* sequencer gate netlist
aseq [d_clk d_clk_dly d_rst_n d_start d_test_en
+ d_tc9 d_tc8 d_tc7 d_tc6 d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp]
+ [d_tg d_tg_b d_az d_az_b d_pre_puc d_pre_puc_b d_pre_fine d_pre_fine_b d_prst d_latch_clk
+ d_inj_puc d_inj_puf d_inj_pdf
+ d_sel_puc3 d_sel_puc2 d_sel_puc1 d_sel_puc0
+ d_sel_puf3 d_sel_puf2 d_sel_puf1 d_sel_puf0
+ d_sel_pdf3 d_sel_pdf2 d_sel_pdf1 d_sel_pdf0
+ d_tx d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done] seq_gates
* The model's output delay is 300 ps, near one gate of the kit. At 10 ps the
* solver retried steps behind the time that Icarus had reached, which Icarus
* cannot undo and reports as a time reversal.
.model seq_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cisar_seq.vvp"] delay=300p

* sequencer outputs to levels
aout [d_tg d_tg_b d_az d_az_b d_pre_puc d_pre_puc_b d_pre_fine d_pre_fine_b d_prst d_latch_clk
+ d_inj_puc d_inj_puf d_inj_pdf
+ d_sel_puc3 d_sel_puc2 d_sel_puc1 d_sel_puc0
+ d_sel_puf3 d_sel_puf2 d_sel_puf1 d_sel_puf0
+ d_sel_pdf3 d_sel_pdf2 d_sel_pdf1 d_sel_pdf0
+ d_tx d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ [out_tg out_tg_b out_az out_az_b out_pre_puc out_pre_puc_b out_pre_fine out_pre_fine_b out_prst out_latch_clk
+ out_inj_puc out_inj_puf out_inj_pdf
+ out_sel_puc3 out_sel_puc2 out_sel_puc1 out_sel_puc0
+ out_sel_puf3 out_sel_puf2 out_sel_puf1 out_sel_puf0
+ out_sel_pdf3 out_sel_pdf2 out_sel_pdf1 out_sel_pdf0
+ out_tx out_code9 out_code8 out_code7 out_code6 out_code5 out_code4 out_code3 out_code2 out_code1 out_code0 out_done] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p)

* sequencer output cells
* inv_1 stands in for the x1 cells that drive these nets in the gate netlist.
xoutg out_tg vss vss vdd_seq vdd_seq tg sky130_fd_sc_hd__inv_1
xoutgb out_tg_b vss vss vdd_seq vdd_seq tg_b sky130_fd_sc_hd__inv_1
xouaz out_az vss vss vdd_seq vdd_seq az sky130_fd_sc_hd__inv_1
xouazb out_az_b vss vss vdd_seq vdd_seq az_b sky130_fd_sc_hd__inv_1
xouprepuc out_pre_puc vss vss vdd_seq vdd_seq pre_puc sky130_fd_sc_hd__inv_1
xouprepucb out_pre_puc_b vss vss vdd_seq vdd_seq pre_puc_b sky130_fd_sc_hd__inv_1
xouprefine out_pre_fine vss vss vdd_seq vdd_seq pre_fine sky130_fd_sc_hd__inv_1
xouprefineb out_pre_fine_b vss vss vdd_seq vdd_seq pre_fine_b sky130_fd_sc_hd__inv_1
xouprst out_prst vss vss vdd_seq vdd_seq prst sky130_fd_sc_hd__inv_1
xoulatch out_latch_clk vss vss vdd_seq vdd_seq latch_clk sky130_fd_sc_hd__inv_1
xouinjpuc out_inj_puc vss vss vdd_seq vdd_seq inj_puc sky130_fd_sc_hd__inv_1
xouinjpuf out_inj_puf vss vss vdd_seq vdd_seq inj_puf sky130_fd_sc_hd__inv_1
xouinjpdf out_inj_pdf vss vss vdd_seq vdd_seq inj_pdf sky130_fd_sc_hd__inv_1
xouselpuc0 out_sel_puc0 vss vss vdd_seq vdd_seq sel_puc_0 sky130_fd_sc_hd__inv_1
xouselpuc1 out_sel_puc1 vss vss vdd_seq vdd_seq sel_puc_1 sky130_fd_sc_hd__inv_1
xouselpuc2 out_sel_puc2 vss vss vdd_seq vdd_seq sel_puc_2 sky130_fd_sc_hd__inv_1
xouselpuc3 out_sel_puc3 vss vss vdd_seq vdd_seq sel_puc_3 sky130_fd_sc_hd__inv_1
xouselpuf0 out_sel_puf0 vss vss vdd_seq vdd_seq sel_puf_0 sky130_fd_sc_hd__inv_1
xouselpuf1 out_sel_puf1 vss vss vdd_seq vdd_seq sel_puf_1 sky130_fd_sc_hd__inv_1
xouselpuf2 out_sel_puf2 vss vss vdd_seq vdd_seq sel_puf_2 sky130_fd_sc_hd__inv_1
xouselpuf3 out_sel_puf3 vss vss vdd_seq vdd_seq sel_puf_3 sky130_fd_sc_hd__inv_1
xouselpdf0 out_sel_pdf0 vss vss vdd_seq vdd_seq sel_pdf_0 sky130_fd_sc_hd__inv_1
xouselpdf1 out_sel_pdf1 vss vss vdd_seq vdd_seq sel_pdf_1 sky130_fd_sc_hd__inv_1
xouselpdf2 out_sel_pdf2 vss vss vdd_seq vdd_seq sel_pdf_2 sky130_fd_sc_hd__inv_1
xouselpdf3 out_sel_pdf3 vss vss vdd_seq vdd_seq sel_pdf_3 sky130_fd_sc_hd__inv_1
xoutx out_tx vss vss vdd_seq vdd_seq tx sky130_fd_sc_hd__inv_1
xoucode0 out_code0 vss vss vdd_seq vdd_seq code_0 sky130_fd_sc_hd__inv_1
xoucode1 out_code1 vss vss vdd_seq vdd_seq code_1 sky130_fd_sc_hd__inv_1
xoucode2 out_code2 vss vss vdd_seq vdd_seq code_2 sky130_fd_sc_hd__inv_1
xoucode3 out_code3 vss vss vdd_seq vdd_seq code_3 sky130_fd_sc_hd__inv_1
xoucode4 out_code4 vss vss vdd_seq vdd_seq code_4 sky130_fd_sc_hd__inv_1
xoucode5 out_code5 vss vss vdd_seq vdd_seq code_5 sky130_fd_sc_hd__inv_1
xoucode6 out_code6 vss vss vdd_seq vdd_seq code_6 sky130_fd_sc_hd__inv_1
xoucode7 out_code7 vss vss vdd_seq vdd_seq code_7 sky130_fd_sc_hd__inv_1
xoucode8 out_code8 vss vss vdd_seq vdd_seq code_8 sky130_fd_sc_hd__inv_1
xoucode9 out_code9 vss vss vdd_seq vdd_seq code_9 sky130_fd_sc_hd__inv_1
xoudone out_done vss vss vdd_seq vdd_seq done sky130_fd_sc_hd__inv_1

.ends cisar_adc_cosim
