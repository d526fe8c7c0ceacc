# Power at the typical libraries from one mode's switching activity.
source $::env(PLATFORM_DIR)/liberty_suppressions.tcl
foreach lib $::env(RX_LIBS) {
    read_liberty $lib
}
read_db $::env(RX_RESULTS)/6_final.odb
read_spef $::env(RX_RESULTS)/6_final.spef
read_sdc $::env(RX_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_vcd -scope $::env(RX_SCOPE) $::env(RX_VCD)

report_units
puts "== annotation"
report_activity_annotation
puts "== power"
report_power -digits 6
