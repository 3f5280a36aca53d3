# slacks of the logic at each Liberty corner, then the routed design's own checks
set results $::env(RESULTS_DIR)
set routed [expr {!([info exists ::env(STAGE)] && $::env(STAGE) eq "cts")}]

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
# after routing, the flow's extraction; after clock tree synthesis, placement estimates
if {$routed} {
    read_db $results/6_final.odb
    read_sdc $results/6_final.sdc
    read_spef $results/6_final.spef
} else {
    read_db $results/4_cts.odb
    read_sdc $results/4_cts.sdc
    source $::env(PLATFORM_DIR)/setRC.tcl
    estimate_parasitics -placement
}
set_propagated_clock [all_clocks]

# worst endpoint of each clock group, read by rangecount.logic_flow
foreach corner {slow fast} {
    puts "setup slack, $corner"
    report_checks -path_delay max -corner $corner -format end -group_path_count 1 -digits 3
    puts "hold slack, $corner"
    report_checks -path_delay min -corner $corner -format end -group_path_count 1 -digits 3
}

# signal nets with two or more pins and no wire
if {$routed} {
    puts "antenna check"
    check_antennas
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {![$net isSpecial] && $pins > 1 && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }
    puts "unrouted nets $unrouted"
}
puts "end of checks"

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
