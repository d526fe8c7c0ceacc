# One corner's libraries only, so that no clock latency mixes corners.
source [file join [file dirname [info script]] read_routed.tcl]

report_units
puts "== setup"
report_worst_slack -max -digits 3
puts "== hold"
report_worst_slack -min -digits 3
puts "== area"
report_design_area
report_cell_usage

puts "== setup paths"
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap fanout}
puts "== hold paths"
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay min
