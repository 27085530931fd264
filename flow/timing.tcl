# Routed sequencer timing at one corner

source [file join [file dirname [info script]] routed_design.tcl]

# Report the paths, then the figures
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "figure setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "figure setup_violations [sta::endpoint_violation_count max]"
puts "figure hold_violations [sta::endpoint_violation_count min]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure cap_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"
exit
