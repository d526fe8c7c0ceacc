# The stock repair after global routing, bounded as the flow's config says
rename repair_timing_helper stock_repair_timing_helper
proc repair_timing_helper {args} {
    stock_repair_timing_helper -repair_tns 0 -max_iterations $::env(RX_REPAIR_ITERATIONS) {*}$args
}
