* cisar bench: the IP fed and loaded as an imager would

* supplies and reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref iref 0 1u

* bench pixel
* The pixel drops by signal_mv with a 100 ns edge once it has seen tx after
* the start pulse, as a 4T pixel transfers its charge on the transfer pulse.
* tx before the start is not counted, because the sequencer's outputs are
* undefined in d_cosim until its reset has been taken.
btxseen 0 txseen i = time > t_start && v(tx) > vdd / 2 ? 1u : 0
ctxseen txseen 0 1p
rtxseen txseen 0 1t
bpixel pixsrc 0 v = v_reset - signal_v * min(1, max(0, v(txseen)) / 0.1)
rpix pixsrc col {r_pix}
ccol col 0 {c_col}

* clock and controls, each through a kit inverter on the bench supply
* The clock starts four cycles before the start pulse, as a sensor wakes its
* column clock for a conversion, so the idle run before it costs no edges.
vclk clk_n 0 pulse({vdd} 0 {t_start - 4 * t_clk} 1n 1n {t_clk / 2 - 1n} {t_clk})
xiclk clk_n 0 0 vddb vddb clk sky130_fd_sc_hd__inv_2
vrst rst_nn 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xirst rst_nn 0 0 vddb vddb rst_n sky130_fd_sc_hd__inv_2
vstart start_n 0 pwl(0 {vdd} {t_start - t_clk / 2} {vdd} {t_start - t_clk / 2 + 1n} 0 {t_start + t_clk / 2} 0 {t_start + t_clk / 2 + 1n} {vdd})
xistart start_n 0 0 vddb vddb start sky130_fd_sc_hd__inv_2
vtesten test_en_n 0 {vdd * (1 - test_on)}
xitesten test_en_n 0 0 vddb vddb test_en sky130_fd_sc_hd__inv_2
vtc0 tc_n0 0 {vdd * (1 - bit(test_value, 0))}
vtc1 tc_n1 0 {vdd * (1 - bit(test_value, 1))}
vtc2 tc_n2 0 {vdd * (1 - bit(test_value, 2))}
vtc3 tc_n3 0 {vdd * (1 - bit(test_value, 3))}
vtc4 tc_n4 0 {vdd * (1 - bit(test_value, 4))}
vtc5 tc_n5 0 {vdd * (1 - bit(test_value, 5))}
vtc6 tc_n6 0 {vdd * (1 - bit(test_value, 6))}
vtc7 tc_n7 0 {vdd * (1 - bit(test_value, 7))}
vtc8 tc_n8 0 {vdd * (1 - bit(test_value, 8))}
vtc9 tc_n9 0 {vdd * (1 - bit(test_value, 9))}
xitc0 tc_n0 0 0 vddb vddb tc0 sky130_fd_sc_hd__inv_1
xitc1 tc_n1 0 0 vddb vddb tc1 sky130_fd_sc_hd__inv_1
xitc2 tc_n2 0 0 vddb vddb tc2 sky130_fd_sc_hd__inv_1
xitc3 tc_n3 0 0 vddb vddb tc3 sky130_fd_sc_hd__inv_1
xitc4 tc_n4 0 0 vddb vddb tc4 sky130_fd_sc_hd__inv_1
xitc5 tc_n5 0 0 vddb vddb tc5 sky130_fd_sc_hd__inv_1
xitc6 tc_n6 0 0 vddb vddb tc6 sky130_fd_sc_hd__inv_1
xitc7 tc_n7 0 0 vddb vddb tc7 sky130_fd_sc_hd__inv_1
xitc8 tc_n8 0 0 vddb vddb tc8 sky130_fd_sc_hd__inv_1
xitc9 tc_n9 0 0 vddb vddb tc9 sky130_fd_sc_hd__inv_1

* trim bits
.include cal_bits.inc

* output loads on the bench supply
xlq0 q0 0 0 vddb vddb nc_q0 sky130_fd_sc_hd__inv_1
xlq1 q1 0 0 vddb vddb nc_q1 sky130_fd_sc_hd__inv_1
xlq2 q2 0 0 vddb vddb nc_q2 sky130_fd_sc_hd__inv_1
xlq3 q3 0 0 vddb vddb nc_q3 sky130_fd_sc_hd__inv_1
xlq4 q4 0 0 vddb vddb nc_q4 sky130_fd_sc_hd__inv_1
xlq5 q5 0 0 vddb vddb nc_q5 sky130_fd_sc_hd__inv_1
xlq6 q6 0 0 vddb vddb nc_q6 sky130_fd_sc_hd__inv_1
xlq7 q7 0 0 vddb vddb nc_q7 sky130_fd_sc_hd__inv_1
xlq8 q8 0 0 vddb vddb nc_q8 sky130_fd_sc_hd__inv_1
xlq9 q9 0 0 vddb vddb nc_q9 sky130_fd_sc_hd__inv_1
xldone done 0 0 vddb vddb nc_done sky130_fd_sc_hd__inv_1
xltx tx 0 0 vddb vddb nc_tx sky130_fd_sc_hd__inv_1
