# slacks of the logic at each Liberty corner
set results $::env(RESULTS_DIR)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
# after routing, the flow's extraction; after clock tree synthesis, placement estimates
if {[info exists ::env(STAGE)] && $::env(STAGE) eq "cts"} {
    read_db $results/4_cts.odb
    read_sdc $results/4_cts.sdc
    source $::env(PLATFORM_DIR)/setRC.tcl
    estimate_parasitics -placement
} else {
    read_db $results/6_final.odb
    read_sdc $results/6_final.sdc
    read_spef $results/6_final.spef
}
set_propagated_clock [all_clocks]

# worst setup and hold endpoint of each clock group at each corner
foreach corner {slow fast} {
    puts "slack $corner"
    report_checks -path_delay max -corner $corner -format end -group_path_count 1 -digits 3
    report_checks -path_delay min -corner $corner -format end -group_path_count 1 -digits 3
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
