cisar sequencer smoke test: reset, one normal conversion, supply current

* sequencer netlist and loads
.include "../build/seq/cisar_seq.spice"
.include "seq_loads.inc"

* 8 MHz clock and an 8 ns later copy
.param period = 125n
.param half = 62.5n
.param edge = 1n
.param t_start = 500n
.param vdd = 1.8
.csparam t_start = {t_start}
.csparam period = {period}

* sources
vdd_seq vdd_seq 0 {vdd}
vdd_in vdd_in 0 {vdd}
vclk clk_n 0 pulse({vdd} 0 0 {edge} {edge} {half - edge} {period})
vdly clk_dly_n 0 pulse({vdd} 0 8n {edge} {edge} {half - edge} {period})
vrst rst_nn 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vstart start_n 0 pwl(0 {vdd} {t_start - 60n} {vdd} {t_start - 59n} 0 {t_start + 65n} 0 {t_start + 66n} {vdd})
vzero zero_n 0 {vdd}

* comparator decisions
* The file holds one source, vcmp from node cmp_src to ground, whose PWL times
* count from the start edge (td={t_start}). A conversion replay writes its own
* seq_cmp.inc beside a copy of this deck.
.include "seq_cmp.inc"

* input drivers
xiclk clk_n vss_in vss_in vdd_in vdd_in clk sky130_fd_sc_hd__inv_2
xidly clk_dly_n vss_in vss_in vdd_in vdd_in clk_dly sky130_fd_sc_hd__inv_2
xirst rst_nn vss_in vss_in vdd_in vdd_in rst_n sky130_fd_sc_hd__inv_1
xistart start_n vss_in vss_in vdd_in vdd_in start sky130_fd_sc_hd__inv_1
xicmp0 cmp_src vss_in vss_in vdd_in vdd_in cmp_b sky130_fd_sc_hd__inv_1
xicmp1 cmp_b vss_in vss_in vdd_in vdd_in cmp sky130_fd_sc_hd__inv_1
xizero zero_n vss_in vss_in vdd_in vdd_in zero sky130_fd_sc_hd__inv_1
vss_in vss_in 0 0

* device under test
xseq vdd_seq 0 clk clk_dly rst_n start zero zero zero zero zero zero zero zero zero zero zero cmp
+ tg tg_b az az_b pre_puc pre_puc_b pre_fine pre_fine_b prst latch_clk inj_puc inj_puf inj_pdf
+ sel_puc_0 sel_puc_1 sel_puc_2 sel_puc_3 sel_puf_0 sel_puf_1 sel_puf_2 sel_puf_3
+ sel_pdf_0 sel_pdf_1 sel_pdf_2 sel_pdf_3 tx code_0 code_1 code_2 code_3 code_4 code_5
+ code_6 code_7 code_8 code_9 done cisar_seq

* sampling switch
xltg tg vdd_in vss_in load_tgate_en
xltgb tg_b vdd_in vss_in load_tgate_en_b

* AZ switches on vs and vr
xlaz0 az vdd_in vss_in load_tswitch_en
xlaz1 az vdd_in vss_in load_tswitch_en
xlazb0 az_b vdd_in vss_in load_tswitch_en_b
xlazb1 az_b vdd_in vss_in load_tswitch_en_b

* precharge switches, PUC alone and PUF with PDF
xlprepuc pre_puc vdd_in vss_in load_tswitch_en
xlprepucb pre_puc_b vdd_in vss_in load_tswitch_en_b
xlprefine0 pre_fine vdd_in vss_in load_tswitch_en
xlprefine1 pre_fine vdd_in vss_in load_tswitch_en
xlprefineb0 pre_fine_b vdd_in vss_in load_tswitch_en_b
xlprefineb1 pre_fine_b vdd_in vss_in load_tswitch_en_b

* latch clock gate, prst inverter and pout reset switch
xlprst prst latch_clk vss_in vss_in vdd_in vdd_in clk_b sky130_fd_sc_hd__nand2b_1
xlprstinv prst vss_in vss_in vdd_in vdd_in prst_b sky130_fd_sc_hd__inv_1
xlprstrst prst vdd_in vss_in load_tgate_en

* injection strobes, eight cells each
xlinjpuc0 inj_puc vdd_in vss_in load_cell_inj
xlinjpuc1 inj_puc vdd_in vss_in load_cell_inj
xlinjpuc2 inj_puc vdd_in vss_in load_cell_inj
xlinjpuc3 inj_puc vdd_in vss_in load_cell_inj
xlinjpuc4 inj_puc vdd_in vss_in load_cell_inj
xlinjpuc5 inj_puc vdd_in vss_in load_cell_inj
xlinjpuc6 inj_puc vdd_in vss_in load_cell_inj
xlinjpuc7 inj_puc vdd_in vss_in load_cell_inj
xlinjpuf0 inj_puf vdd_in vss_in load_cell_inj
xlinjpuf1 inj_puf vdd_in vss_in load_cell_inj
xlinjpuf2 inj_puf vdd_in vss_in load_cell_inj
xlinjpuf3 inj_puf vdd_in vss_in load_cell_inj
xlinjpuf4 inj_puf vdd_in vss_in load_cell_inj
xlinjpuf5 inj_puf vdd_in vss_in load_cell_inj
xlinjpuf6 inj_puf vdd_in vss_in load_cell_inj
xlinjpuf7 inj_puf vdd_in vss_in load_cell_inj
xlinjpdf0 inj_pdf vdd_in vss_in load_cell_inj
xlinjpdf1 inj_pdf vdd_in vss_in load_cell_inj
xlinjpdf2 inj_pdf vdd_in vss_in load_cell_inj
xlinjpdf3 inj_pdf vdd_in vss_in load_cell_inj
xlinjpdf4 inj_pdf vdd_in vss_in load_cell_inj
xlinjpdf5 inj_pdf vdd_in vss_in load_cell_inj
xlinjpdf6 inj_pdf vdd_in vss_in load_cell_inj
xlinjpdf7 inj_pdf vdd_in vss_in load_cell_inj

* select lines: bits 0 and 1 one cell each, bit 2 two cells, bit 3 four
xlselpuc0 sel_puc_0 vdd_in vss_in load_cell_sel
xlselpuc1 sel_puc_1 vdd_in vss_in load_cell_sel
xlselpuc2a sel_puc_2 vdd_in vss_in load_cell_sel
xlselpuc2b sel_puc_2 vdd_in vss_in load_cell_sel
xlselpuc3a sel_puc_3 vdd_in vss_in load_cell_sel
xlselpuc3b sel_puc_3 vdd_in vss_in load_cell_sel
xlselpuc3c sel_puc_3 vdd_in vss_in load_cell_sel
xlselpuc3d sel_puc_3 vdd_in vss_in load_cell_sel
xlselpuf0 sel_puf_0 vdd_in vss_in load_cell_sel
xlselpuf1 sel_puf_1 vdd_in vss_in load_cell_sel
xlselpuf2a sel_puf_2 vdd_in vss_in load_cell_sel
xlselpuf2b sel_puf_2 vdd_in vss_in load_cell_sel
xlselpuf3a sel_puf_3 vdd_in vss_in load_cell_sel
xlselpuf3b sel_puf_3 vdd_in vss_in load_cell_sel
xlselpuf3c sel_puf_3 vdd_in vss_in load_cell_sel
xlselpuf3d sel_puf_3 vdd_in vss_in load_cell_sel
xlselpdf0 sel_pdf_0 vdd_in vss_in load_cell_sel
xlselpdf1 sel_pdf_1 vdd_in vss_in load_cell_sel
xlselpdf2a sel_pdf_2 vdd_in vss_in load_cell_sel
xlselpdf2b sel_pdf_2 vdd_in vss_in load_cell_sel
xlselpdf3a sel_pdf_3 vdd_in vss_in load_cell_sel
xlselpdf3b sel_pdf_3 vdd_in vss_in load_cell_sel
xlselpdf3c sel_pdf_3 vdd_in vss_in load_cell_sel
xlselpdf3d sel_pdf_3 vdd_in vss_in load_cell_sel

* top-level outputs, each into a kit cell
xltx tx vss_in vss_in vdd_in vdd_in nc_tx sky130_fd_sc_hd__inv_1
xlcode0 code_0 vss_in vss_in vdd_in vdd_in nc_code0 sky130_fd_sc_hd__inv_1
xlcode1 code_1 vss_in vss_in vdd_in vdd_in nc_code1 sky130_fd_sc_hd__inv_1
xlcode2 code_2 vss_in vss_in vdd_in vdd_in nc_code2 sky130_fd_sc_hd__inv_1
xlcode3 code_3 vss_in vss_in vdd_in vdd_in nc_code3 sky130_fd_sc_hd__inv_1
xlcode4 code_4 vss_in vss_in vdd_in vdd_in nc_code4 sky130_fd_sc_hd__inv_1
xlcode5 code_5 vss_in vss_in vdd_in vdd_in nc_code5 sky130_fd_sc_hd__inv_1
xlcode6 code_6 vss_in vss_in vdd_in vdd_in nc_code6 sky130_fd_sc_hd__inv_1
xlcode7 code_7 vss_in vss_in vdd_in vdd_in nc_code7 sky130_fd_sc_hd__inv_1
xlcode8 code_8 vss_in vss_in vdd_in vdd_in nc_code8 sky130_fd_sc_hd__inv_1
xlcode9 code_9 vss_in vss_in vdd_in vdd_in nc_code9 sky130_fd_sc_hd__inv_1
xldone done vss_in vss_in vdd_in vdd_in nc_done sky130_fd_sc_hd__inv_1

.option klu

.control
set num_threads=1
save clk az tg done vdd_seq vdd_seq#branch code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9
let t_stop = t_start + 10.1u
tran 5n $&t_stop

* start edge and supply level
meas tran vsup avg v(vdd_seq) from=0 to=100n
let vh = vsup / 2
let t_find = t_start - period / 2
meas tran t_edge when v(clk)=$&vh rise=1 td=$&t_find

* first level changes and done
meas tran t_az when v(az)=$&vh fall=1
meas tran t_tg when v(tg)=$&vh fall=1
meas tran t_done when v(done)=$&vh rise=1

* current over the 10 us conversion window
let t_end = t_edge + 10u
meas tran q_seq integ i(vdd_seq) from=$&t_edge to=$&t_end

* code held after done
let t_read = t_done + 20n
meas tran bit_0 find v(code_0) at=$&t_read
meas tran bit_1 find v(code_1) at=$&t_read
meas tran bit_2 find v(code_2) at=$&t_read
meas tran bit_3 find v(code_3) at=$&t_read
meas tran bit_4 find v(code_4) at=$&t_read
meas tran bit_5 find v(code_5) at=$&t_read
meas tran bit_6 find v(code_6) at=$&t_read
meas tran bit_7 find v(code_7) at=$&t_read
meas tran bit_8 find v(code_8) at=$&t_read
meas tran bit_9 find v(code_9) at=$&t_read
let code_low = (bit_0 gt vh) + 2 * (bit_1 gt vh) + 4 * (bit_2 gt vh) + 8 * (bit_3 gt vh) + 16 * (bit_4 gt vh)
let code = code_low + 32 * ((bit_5 gt vh) + 2 * (bit_6 gt vh) + 4 * (bit_7 gt vh) + 8 * (bit_8 gt vh) + 16 * (bit_9 gt vh))

let tg_fall_ns = (t_tg - t_edge) * 1e9
let az_fall_ns = (t_az - t_edge) * 1e9
let done_cycle = floor((t_done - t_edge) / period)
let i_seq_ua = -q_seq / 10u * 1e6
print tg_fall_ns az_fall_ns done_cycle code i_seq_ua
.endc

.end
