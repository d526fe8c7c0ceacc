# Power at the typical libraries from one mode's switching activity.
source [file join [file dirname [info script]] read_routed.tcl]
read_vcd -scope $::env(RX_SCOPE) $::env(RX_VCD)

report_units
puts "== annotation"
report_activity_annotation
puts "== power"
report_power -digits 6
