# One Liberty corner of the routed sequencer

# Load the routed design with one Liberty
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Write the worst slacks
set report [open $::env(REPORT).rpt w]
puts $report "corner $::env(CORNER_NAME)"
puts $report "liberty [file tail $::env(CORNER_LIB)]"
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
close $report
puts "corner_sta: $::env(CORNER_NAME) slacks written to $::env(REPORT).rpt"

# Write the worst paths and the electrical checks beside them
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(REPORT)_paths.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $::env(REPORT)_paths.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT)_paths.rpt
puts "corner_sta: $::env(CORNER_NAME) paths written to $::env(REPORT)_paths.rpt"
