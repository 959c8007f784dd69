# cisar_seq timing at one corner

# Load the routed design
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# Write the report
set report $::env(SEQ_REPORT)
close [open $report w]
proc section {name} {
    set file [open $::report a]
    puts $file "== $name"
    close $file
}

section unconstrained
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks >> $report
section setup
report_checks -path_delay max -group_path_count 1000 -format end -digits 3 >> $report
section hold
report_checks -path_delay min -group_path_count 1000 -format end -digits 3 >> $report
section end

# Keep the worst paths beside it
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap} > $::env(SEQ_REPORT).max_paths
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap} > $::env(SEQ_REPORT).min_paths

# List each register with the cell that drives its clock
# Buffers and inverters of the clock tree are passed through, so a register
# reads either the clk port or a clock gate.
set flops [open $::env(SEQ_REPORT).registers w]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {![string match "*__df*" [$master getName]]} continue
    set net [[$inst findITerm CLK] getNet]
    set source ""
    for {set depth 0} {$depth < 50 && $source eq ""} {incr depth} {
        if {[llength [$net getBTerms]] > 0} {
            set source "port [[lindex [$net getBTerms] 0] getName]"
            break
        }
        set driver ""
        foreach iterm [$net getITerms] {
            if {[$iterm isOutputSignal]} {set driver $iterm}
        }
        if {$driver eq ""} {set source "undriven"; break}
        set cell [[[$driver getInst] getMaster] getName]
        if {[regexp {__(clk)?(buf|inv|dlygate)} $cell]} {
            set input ""
            foreach iterm [[$driver getInst] getITerms] {
                if {[$iterm isInputSignal]} {set input $iterm}
            }
            set net [$input getNet]
        } else {
            set source "cell $cell"
        }
    }
    puts $flops "register [$inst getName] [$master getName] clock $source"
}
close $flops
