cisar sequencer smoke test: reset, one normal conversion, supply current

* sequencer netlist
.include "../build/seq/cisar_seq.spice"

* 8 MHz clock and an 8 ns later copy
.param period = 125n
.param half = 62.5n
.param edge = 1n
.param t_start = 500n
.param vdd = 1.8

* sources
vdd_seq vdd_seq 0 {vdd}
vdd_in vdd_in 0 {vdd}
vclk clk_n 0 pulse({vdd} 0 0 {edge} {edge} {half - edge} {period})
vdly clk_dly_n 0 pulse({vdd} 0 8n {edge} {edge} {half - edge} {period})
vrst rst_nn 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vstart start_n 0 pwl(0 {vdd} {t_start - 60n} {vdd} {t_start - 59n} 0 {t_start + 65n} 0 {t_start + 66n} {vdd})
* comparator output: below the trip point for six coarse decisions, then above
vcmp cmp_n 0 pwl(0 {vdd} 6.5u {vdd} 6.501u 0)
vzero zero_n 0 {vdd}

* input drivers
xiclk clk_n vss_in vss_in vdd_in vdd_in clk sky130_fd_sc_hd__inv_2
xidly clk_dly_n vss_in vss_in vdd_in vdd_in clk_dly sky130_fd_sc_hd__inv_2
xirst rst_nn vss_in vss_in vdd_in vdd_in rst_n sky130_fd_sc_hd__inv_1
xistart start_n vss_in vss_in vdd_in vdd_in start sky130_fd_sc_hd__inv_1
xicmp cmp_n vss_in vss_in vdd_in vdd_in cmp sky130_fd_sc_hd__inv_1
xizero zero_n vss_in vss_in vdd_in vdd_in zero sky130_fd_sc_hd__inv_1
vss_in vss_in 0 0

* device under test
xseq vdd_seq 0 clk clk_dly rst_n start zero zero zero zero zero zero zero zero zero zero zero cmp
+ tg tg_b az az_b pre_puc pre_puc_b pre_fine pre_fine_b prst latch_clk inj_puc inj_puf inj_pdf
+ sel_puc_0 sel_puc_1 sel_puc_2 sel_puc_3 sel_puf_0 sel_puf_1 sel_puf_2 sel_puf_3
+ sel_pdf_0 sel_pdf_1 sel_pdf_2 sel_pdf_3 tx code_0 code_1 code_2 code_3 code_4 code_5
+ code_6 code_7 code_8 code_9 done cisar_seq

* output loads
xl1 tg vss_in vss_in vdd_in vdd_in l1 sky130_fd_sc_hd__inv_1
xl2 tg_b vss_in vss_in vdd_in vdd_in l2 sky130_fd_sc_hd__inv_1
xl3 az vss_in vss_in vdd_in vdd_in l3 sky130_fd_sc_hd__inv_1
xl4 az_b vss_in vss_in vdd_in vdd_in l4 sky130_fd_sc_hd__inv_1
xl5 pre_puc vss_in vss_in vdd_in vdd_in l5 sky130_fd_sc_hd__inv_1
xl6 pre_puc_b vss_in vss_in vdd_in vdd_in l6 sky130_fd_sc_hd__inv_1
xl7 pre_fine vss_in vss_in vdd_in vdd_in l7 sky130_fd_sc_hd__inv_1
xl8 pre_fine_b vss_in vss_in vdd_in vdd_in l8 sky130_fd_sc_hd__inv_1
xl9 prst vss_in vss_in vdd_in vdd_in l9 sky130_fd_sc_hd__inv_1
xl10 latch_clk vss_in vss_in vdd_in vdd_in l10 sky130_fd_sc_hd__inv_1
xl11 inj_puc vss_in vss_in vdd_in vdd_in l11 sky130_fd_sc_hd__inv_1
xl12 inj_puf vss_in vss_in vdd_in vdd_in l12 sky130_fd_sc_hd__inv_1
xl13 inj_pdf vss_in vss_in vdd_in vdd_in l13 sky130_fd_sc_hd__inv_1
xl14 sel_puc_0 vss_in vss_in vdd_in vdd_in l14 sky130_fd_sc_hd__inv_1
xl15 sel_puc_1 vss_in vss_in vdd_in vdd_in l15 sky130_fd_sc_hd__inv_1
xl16 sel_puc_2 vss_in vss_in vdd_in vdd_in l16 sky130_fd_sc_hd__inv_1
xl17 sel_puc_3 vss_in vss_in vdd_in vdd_in l17 sky130_fd_sc_hd__inv_1
xl18 sel_puf_0 vss_in vss_in vdd_in vdd_in l18 sky130_fd_sc_hd__inv_1
xl19 sel_puf_1 vss_in vss_in vdd_in vdd_in l19 sky130_fd_sc_hd__inv_1
xl20 sel_puf_2 vss_in vss_in vdd_in vdd_in l20 sky130_fd_sc_hd__inv_1
xl21 sel_puf_3 vss_in vss_in vdd_in vdd_in l21 sky130_fd_sc_hd__inv_1
xl22 sel_pdf_0 vss_in vss_in vdd_in vdd_in l22 sky130_fd_sc_hd__inv_1
xl23 sel_pdf_1 vss_in vss_in vdd_in vdd_in l23 sky130_fd_sc_hd__inv_1
xl24 sel_pdf_2 vss_in vss_in vdd_in vdd_in l24 sky130_fd_sc_hd__inv_1
xl25 sel_pdf_3 vss_in vss_in vdd_in vdd_in l25 sky130_fd_sc_hd__inv_1
xl26 tx vss_in vss_in vdd_in vdd_in l26 sky130_fd_sc_hd__inv_1
xl27 code_0 vss_in vss_in vdd_in vdd_in l27 sky130_fd_sc_hd__inv_1
xl28 code_1 vss_in vss_in vdd_in vdd_in l28 sky130_fd_sc_hd__inv_1
xl29 code_2 vss_in vss_in vdd_in vdd_in l29 sky130_fd_sc_hd__inv_1
xl30 code_3 vss_in vss_in vdd_in vdd_in l30 sky130_fd_sc_hd__inv_1
xl31 code_4 vss_in vss_in vdd_in vdd_in l31 sky130_fd_sc_hd__inv_1
xl32 code_5 vss_in vss_in vdd_in vdd_in l32 sky130_fd_sc_hd__inv_1
xl33 code_6 vss_in vss_in vdd_in vdd_in l33 sky130_fd_sc_hd__inv_1
xl34 code_7 vss_in vss_in vdd_in vdd_in l34 sky130_fd_sc_hd__inv_1
xl35 code_8 vss_in vss_in vdd_in vdd_in l35 sky130_fd_sc_hd__inv_1
xl36 code_9 vss_in vss_in vdd_in vdd_in l36 sky130_fd_sc_hd__inv_1
xl37 done vss_in vss_in vdd_in vdd_in l37 sky130_fd_sc_hd__inv_1

.option klu

.control
set num_threads=1
save clk az tg done vdd_seq vdd_seq#branch
tran 5n 10.6u
meas tran vsup avg v(vdd_seq) from=0 to=100n
let vh = vsup / 2
meas tran t_edge when v(clk)=$&vh rise=5
meas tran t_az when v(az)=$&vh fall=1
meas tran t_tg when v(tg)=$&vh fall=1
meas tran t_done when v(done)=$&vh rise=1
let t_end = t_edge + 79 * 125n
meas tran q_seq integ i(vdd_seq) from=$&t_edge to=$&t_end
let tg_fall_ns = (t_tg - t_edge) * 1e9
let az_fall_ns = (t_az - t_edge) * 1e9
let done_cycles = (t_done - t_edge) / 125n
let i_seq_ua = -q_seq / (79 * 125n) * 1e6
print tg_fall_ns az_fall_ns done_cycles i_seq_ua
.endc

.end
