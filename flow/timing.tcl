# Run through the flow's own "make run", which sets the environment of its stages.
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

proc worst_slack {corner min_max} {
    set ends [find_timing_paths -path_delay $min_max -scenes $corner -sort_by_slack -group_path_count 1]
    if {[llength $ends] == 0} {
        error "no $min_max path at the $corner corner"
    }
    return [sta::format_time [[lindex $ends 0] slack] 4]
}

foreach corner $::env(CORNERS) {
    puts "setup_slack_${corner}_ns = [worst_slack $corner max]"
    puts "hold_slack_${corner}_ns = [worst_slack $corner min]"
}
