# Repair after the tree is built, with the constraints read again so that the
# generated word clock and the port budgets see the real clock latencies.
set ::clock_tree_built 1
source $::env(RX_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper -repair_tns 0 -max_iterations $::env(RX_REPAIR_ITERATIONS)
detailed_placement
check_placement -verbose
