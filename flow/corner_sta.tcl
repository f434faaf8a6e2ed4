# One Liberty corner of the routed sequencer

# Load the routed design with one Liberty
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Write the worst paths and the electrical violators beside them
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(REPORT)_paths.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(REPORT)_paths.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT)_paths.rpt
puts "corner_sta: $::env(CORNER_NAME) paths written to $::env(REPORT)_paths.rpt"

# Write the worst slacks and the violation counts
# Count only after report_check_types, because sta::max_fanout_violation_count crashes this OpenROAD when it runs first.
set report [open $::env(REPORT).rpt w]
puts $report "corner $::env(CORNER_NAME)"
puts $report "liberty [file tail $::env(CORNER_LIB)]"
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $report "slew_violations [sta::max_slew_violation_count]"
puts $report "capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "fanout_violations [sta::max_fanout_violation_count]"
close $report
puts "corner_sta: $::env(CORNER_NAME) slacks and violation counts written to $::env(REPORT).rpt"
