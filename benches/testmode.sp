cisar test-mode readback of a programmed code

* The sequencer runs as its gate netlist in d_cosim (event-driven), because the
* same deck with the sequencer as transistors exceeds its CPU budget. Its
* inputs are read from kit buffers and its outputs drive kit buffers on the
* analog supply, so no bridge drives a node of the analog blocks.

* include
.include ../spice/cisar_core.spice
.include ../spice/cisar_dac.spice
.include ../spice/cisar_comparator.spice
.include ../trim/codes.spice

* parameters
.param vdd=1.8
.param trim_corner=0
.param signal_mv=0
.param signal_v={signal_mv / 1000}
.param test_code=530
.param test_on=1
.param test_value={test_code}
* pixel reset level and column line
.param v_reset=1.1
.param r_pix=20k
.param c_col=2p
* 8 MHz clock, start sampled at t_start
.param t_clk=125n
.param t_start=2u
* the control block reads the conversion window from these
.csparam t_begin={t_start}
.csparam t_end={t_start + 10u}
.csparam t_stop={t_start + 10.2u}
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* converter with the sequencer in d_cosim
.subckt testmode_adc vdd vss col iref clk rst_n start test_en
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
xinclk clk vss vss vdd vdd in_clk sky130_fd_sc_hd__buf_1
xinclkdly clk_dly vss vss vdd vdd in_clk_dly sky130_fd_sc_hd__buf_1
xinrst rst_n vss vss vdd vdd in_rst_n sky130_fd_sc_hd__buf_1
xinstart start vss vss vdd vdd in_start sky130_fd_sc_hd__buf_1
xintesten test_en vss vss vdd vdd in_test_en sky130_fd_sc_hd__buf_1
xintc0 test_code_0 vss vss vdd vdd in_tc0 sky130_fd_sc_hd__buf_1
xintc1 test_code_1 vss vss vdd vdd in_tc1 sky130_fd_sc_hd__buf_1
xintc2 test_code_2 vss vss vdd vdd in_tc2 sky130_fd_sc_hd__buf_1
xintc3 test_code_3 vss vss vdd vdd in_tc3 sky130_fd_sc_hd__buf_1
xintc4 test_code_4 vss vss vdd vdd in_tc4 sky130_fd_sc_hd__buf_1
xintc5 test_code_5 vss vss vdd vdd in_tc5 sky130_fd_sc_hd__buf_1
xintc6 test_code_6 vss vss vdd vdd in_tc6 sky130_fd_sc_hd__buf_1
xintc7 test_code_7 vss vss vdd vdd in_tc7 sky130_fd_sc_hd__buf_1
xintc8 test_code_8 vss vss vdd vdd in_tc8 sky130_fd_sc_hd__buf_1
xintc9 test_code_9 vss vss vdd vdd in_tc9 sky130_fd_sc_hd__buf_1
xincmp cmp vss vss vdd vdd in_cmp sky130_fd_sc_hd__buf_1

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
* buf_1 matches the x1 cells that drive these nets in the gate netlist.
xoutg out_tg vss vss vdd vdd tg sky130_fd_sc_hd__buf_1
xoutgb out_tg_b vss vss vdd vdd tg_b sky130_fd_sc_hd__buf_1
xouaz out_az vss vss vdd vdd az sky130_fd_sc_hd__buf_1
xouazb out_az_b vss vss vdd vdd az_b sky130_fd_sc_hd__buf_1
xouprepuc out_pre_puc vss vss vdd vdd pre_puc sky130_fd_sc_hd__buf_1
xouprepucb out_pre_puc_b vss vss vdd vdd pre_puc_b sky130_fd_sc_hd__buf_1
xouprefine out_pre_fine vss vss vdd vdd pre_fine sky130_fd_sc_hd__buf_1
xouprefineb out_pre_fine_b vss vss vdd vdd pre_fine_b sky130_fd_sc_hd__buf_1
xouprst out_prst vss vss vdd vdd prst sky130_fd_sc_hd__buf_1
xoulatch out_latch_clk vss vss vdd vdd latch_clk sky130_fd_sc_hd__buf_1
xouinjpuc out_inj_puc vss vss vdd vdd inj_puc sky130_fd_sc_hd__buf_1
xouinjpuf out_inj_puf vss vss vdd vdd inj_puf sky130_fd_sc_hd__buf_1
xouinjpdf out_inj_pdf vss vss vdd vdd inj_pdf sky130_fd_sc_hd__buf_1
xouselpuc0 out_sel_puc0 vss vss vdd vdd sel_puc_0 sky130_fd_sc_hd__buf_1
xouselpuc1 out_sel_puc1 vss vss vdd vdd sel_puc_1 sky130_fd_sc_hd__buf_1
xouselpuc2 out_sel_puc2 vss vss vdd vdd sel_puc_2 sky130_fd_sc_hd__buf_1
xouselpuc3 out_sel_puc3 vss vss vdd vdd sel_puc_3 sky130_fd_sc_hd__buf_1
xouselpuf0 out_sel_puf0 vss vss vdd vdd sel_puf_0 sky130_fd_sc_hd__buf_1
xouselpuf1 out_sel_puf1 vss vss vdd vdd sel_puf_1 sky130_fd_sc_hd__buf_1
xouselpuf2 out_sel_puf2 vss vss vdd vdd sel_puf_2 sky130_fd_sc_hd__buf_1
xouselpuf3 out_sel_puf3 vss vss vdd vdd sel_puf_3 sky130_fd_sc_hd__buf_1
xouselpdf0 out_sel_pdf0 vss vss vdd vdd sel_pdf_0 sky130_fd_sc_hd__buf_1
xouselpdf1 out_sel_pdf1 vss vss vdd vdd sel_pdf_1 sky130_fd_sc_hd__buf_1
xouselpdf2 out_sel_pdf2 vss vss vdd vdd sel_pdf_2 sky130_fd_sc_hd__buf_1
xouselpdf3 out_sel_pdf3 vss vss vdd vdd sel_pdf_3 sky130_fd_sc_hd__buf_1
xoutx out_tx vss vss vdd vdd tx sky130_fd_sc_hd__buf_1
xoucode0 out_code0 vss vss vdd vdd code_0 sky130_fd_sc_hd__buf_1
xoucode1 out_code1 vss vss vdd vdd code_1 sky130_fd_sc_hd__buf_1
xoucode2 out_code2 vss vss vdd vdd code_2 sky130_fd_sc_hd__buf_1
xoucode3 out_code3 vss vss vdd vdd code_3 sky130_fd_sc_hd__buf_1
xoucode4 out_code4 vss vss vdd vdd code_4 sky130_fd_sc_hd__buf_1
xoucode5 out_code5 vss vss vdd vdd code_5 sky130_fd_sc_hd__buf_1
xoucode6 out_code6 vss vss vdd vdd code_6 sky130_fd_sc_hd__buf_1
xoucode7 out_code7 vss vss vdd vdd code_7 sky130_fd_sc_hd__buf_1
xoucode8 out_code8 vss vss vdd vdd code_8 sky130_fd_sc_hd__buf_1
xoucode9 out_code9 vss vss vdd vdd code_9 sky130_fd_sc_hd__buf_1
xoudone out_done vss vss vdd vdd done sky130_fd_sc_hd__buf_1

.ends testmode_adc

.include cisar_bench.inc

* device under test
xdut vdd 0 col iref clk rst_n start test_en tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9
+ cpuc0 cpuc1 cpuc2 cpuc3 cpuc4 cpuc5 cpuc6
+ cpuf0 cpuf1 cpuf2 cpuf3 cpuf4 cpuf5 cpuf6
+ cpdf0 cpdf1 cpdf2 cpdf3 cpdf4 cpdf5 cpdf6
+ tx q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done testmode_adc

* programmed code, for the readout
vtcode tcode 0 {test_code}
rtcode tcode 0 1meg

.control
set num_threads=1
* Trapezoidal integration at the default tolerances. Gear with a 1 fC charge
* tolerance ran about an hour per run with seven at once, too long for the
* nine runs of each bench in CI (doc/design_notes.md, solver settings).
option klu
save vdd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 done tcode
tran 5n $&t_stop

* conversion time
meas tran v_sup avg v(vdd) from=$&t_begin to=$&t_end
let v_half = v_sup / 2
meas tran t_done when v(done)=$&v_half rise=1
let t_conv_us = (t_done - t_begin) * 1e6

* output code
let t_read = t_done + 20n
meas tran raw_q0 find v(q0) at=$&t_read
meas tran raw_q1 find v(q1) at=$&t_read
meas tran raw_q2 find v(q2) at=$&t_read
meas tran raw_q3 find v(q3) at=$&t_read
meas tran raw_q4 find v(q4) at=$&t_read
meas tran raw_q5 find v(q5) at=$&t_read
meas tran raw_q6 find v(q6) at=$&t_read
meas tran raw_q7 find v(q7) at=$&t_read
meas tran raw_q8 find v(q8) at=$&t_read
meas tran raw_q9 find v(q9) at=$&t_read
let t_code_read = t_begin + 1u
meas tran raw_test_code find v(tcode) at=$&t_code_read

print t_conv_us v_sup
print raw_q0 raw_q1 raw_q2 raw_q3 raw_q4 raw_q5 raw_q6 raw_q7 raw_q8 raw_q9
print raw_test_code
.endc

.end
