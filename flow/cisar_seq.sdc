# cisar_seq constraints

# Clocks
create_clock -name clk -period 125 [get_ports clk]
create_clock -name clk_dly -period 125 [get_ports clk_dly]

# Strobe delay
# clk_dly is clk behind the analog core's RC strobe delay, which tracks the
# process: 7.69 ns at ss_cold and 3.54 ns at ff_hot from clk to clk_dly at
# half the supply (runs by hand of the delay of spice/cisar_core.spice with
# the kit models of each corner, schematic), taken here rounded down to
# 0.1 ns. A session that times one corner names it in SEQ_CORNER. The flow
# loads both corners at once and repairs against the slow value.
if {[info exists ::env(SEQ_CORNER)] && $::env(SEQ_CORNER) eq "fast"} {
    set strobe_delay 3.5
    set cmp_delay 1.0
} else {
    set strobe_delay 7.6
    set cmp_delay 1.5
}
set_clock_latency -source $strobe_delay [get_clocks clk_dly]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Latch clock to the comparator
# latch_clk leaves through a clock gate, and cmp is timed from its edge at
# the pin.
create_generated_clock -name latch_clk -source [get_ports clk] -combinational [get_ports latch_clk]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Column controller inputs
set controls [get_ports {start test_en test_code[*]}]
set_input_delay -clock clk -max 40 $controls
set_input_delay -clock clk -min 0.5 $controls

# Comparator decision
# cmp settles after latch_clk by the latest decision of a conversion on
# transistors (conversion bench, cmp_delay_ns, three pixel levels): 1.45 ns
# at ss_cold and 0.91 ns at ff_hot, each rounded up to 0.1 ns and taken at
# its library (cmp_delay above).
set_input_delay -clock latch_clk -max $cmp_delay [get_ports cmp]
set_input_delay -clock latch_clk -min 0.2 [get_ports cmp]

# Asynchronous reset
# rst_n has no clock. Its delay to every register is bounded, and its release
# needs no hold check because every register's next state equals its reset
# value while the sequencer idles.
set_max_delay 10 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Levels and selects to the analog core
# A level or select that changes at a clock edge must settle before the
# strobes of the same cycle rise with clk_dly.
set levels [get_ports {tg tg_b az az_b pre_puc pre_puc_b pre_fine pre_fine_b tx sel_puc[*] sel_puf[*] sel_pdf[*]}]
set_output_delay -clock clk_dly -max 0.3 $levels
set_output_delay -clock clk_dly -min 0 $levels

# Result to the column readout
set result [get_ports {code[*] done}]
set_output_delay -clock clk -max 40 $result
set_output_delay -clock clk -min 0 $result

# Strobes to the analog core
# Each strobe is clk_dly gated by a decision of the same cycle. Its gating
# input is checked at the pin against the rising edge of clk_dly, which is
# conservative by the gate's own delay. clk_dly itself passes the gate as a
# clock, so its path to the pin is no data path.
set strobes [get_ports {inj_puc inj_puf inj_pdf prst}]
set_output_delay -clock clk_dly -max 0 $strobes
set_output_delay -clock clk_dly -min 0 $strobes
set_false_path -from [get_clocks clk_dly] -to $strobes

# Same-cycle paths to the strobes
# The latch decides at the rising edge of clk, and the step direction follows
# cmp combinationally into the injection strobes (inj_puf, inj_pdf, inj_puc),
# which clk_dly gates. The state registers and cmp must therefore settle
# before clk_dly rises in the same cycle, not one period later.
set_multicycle_path -setup 0 -from [get_clocks {clk latch_clk}] -to [get_clocks clk_dly]
