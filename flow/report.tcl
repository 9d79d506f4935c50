# Times the routed tick_counter at both corners with the project's constraints and the
# extracted parasitics, and prints the worst setup and hold slack of each corner.
# Run by flow/run.sh through the stock flow's 'make run', which sets the environment.
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# what the constraints leave out, for the log
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock \
        > $::env(REPORTS_DIR)/kalvin_setup_$corner.rpt
    report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock \
        > $::env(REPORTS_DIR)/kalvin_hold_$corner.rpt
    foreach {check min_max} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $min_max]
        if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
            puts "no $check path timed at the $corner corner"
        } else {
            puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
        }
    }
}
