set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set output $::env(TIMING_FILE)
file delete $output

define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $::env(ROUTED_DB)

# The port budgets count from the built tree, as in the flow after clock tree synthesis.
set ::clock_tree_built 1
source rtl/trim_reg.sdc

# parasitics of the routed wires
set spef [file rootname $output].spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
write_spef $spef
read_spef $spef

# The worst path end of each kind holds setup, recovery and the clock gate's setup (max),
# or hold and removal (min).
set lines {}
foreach corner {slow fast} {
    foreach {kind delay} {setup max hold min} {
        set ends [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack]
        if {![llength $ends]} {
            error "no $kind path at the $corner corner"
        }
        set end [lindex $ends 0]
        set slack [sta::time_sta_ui [$end slack]]
        lappend lines [format ".param trim_reg_%s_%s_ns = %.3f" $kind $corner $slack]
        puts [format "%s %s slack %.3f ns at %s (%s)" $corner $kind $slack \
            [get_full_name [$end pin]] [$end check_role]]
    }
    lappend lines [format ".param trim_reg_clock_arrival_%s_ns = %.3f" $corner [mean_clock_arrival clk $corner]]
}

set file [open $output w]
puts $file "* Slacks of the routed trim register at the flow's corners, with the 5 % derate and extracted"
puts $file "* wires. An input may change once CLK has reached the flops, the clock arrival after its edge,"
puts $file "* and then holds with the hold slack to spare."
puts $file [join $lines "\n"]
close $file
