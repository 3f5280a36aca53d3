# slacks of the routed logic at each Liberty corner, parasitics from the flow's extraction
set results $::env(RESULTS_DIR)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts [format "slack %s setup %.3f hold %.3f" $corner \
        [sta::worst_slack_cmd max [sta::find_corner $corner]] \
        [sta::worst_slack_cmd min [sta::find_corner $corner]]]
}

# worst endpoints, then the worst path into the fine lines and into the filter's registers
foreach corner {slow fast} {
    puts "worst setup endpoints, $corner"
    report_checks -path_delay max -corner $corner -group_path_count 20 -format end -digits 3
    puts "worst setup path, $corner"
    report_checks -path_delay max -corner $corner -format full_clock_expanded -fields {fanout} -digits 3
    puts "worst hold path, $corner"
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
puts "worst setup path to the fine lines, slow"
report_checks -path_delay max -corner slow -to [get_ports {fine_therm[*] fine_bin[*]}] -fields {fanout} -digits 3
puts "worst setup path to the filter's registers, slow"
if {[catch {report_checks -path_delay max -corner slow -to [get_cells -hierarchical loop_filter.*] -fields {fanout} -digits 3} message]} {
    puts "no path: $message"
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
