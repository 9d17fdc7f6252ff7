# Routed sequencer at one corner

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# Report the worst paths, then the figures on lines of their own
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "figure hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "figure max_slew_violations [sta::max_slew_violation_count]"
puts "figure max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure max_fanout_violations [sta::max_fanout_violation_count]"
check_setup -verbose
puts "figure timing_check_problems [llength [sta::check_timing_cmd 1 1 1 1 1 1 1]]"
puts "figure antenna_violations [check_antennas]"
