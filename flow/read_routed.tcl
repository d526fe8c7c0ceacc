# The routed layout with one set of libraries, its parasitics and constraints.
source $::env(PLATFORM_DIR)/liberty_suppressions.tcl
foreach lib $::env(RX_LIBS) {
    read_liberty $lib
}
read_db $::env(RX_RESULTS)/6_final.odb
read_spef $::env(RX_RESULTS)/6_final.spef
read_sdc $::env(RX_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
