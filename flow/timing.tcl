# One corner's libraries only, so that no clock latency mixes corners.
source $::env(PLATFORM_DIR)/liberty_suppressions.tcl
foreach lib $::env(RX_LIBS) {
    read_liberty $lib
}
read_db $::env(RX_RESULTS)/6_final.odb
read_spef $::env(RX_RESULTS)/6_final.spef
read_sdc $::env(RX_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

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
