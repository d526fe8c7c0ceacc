# The tree builder's inverter repair would clone the inverter that carries the
# generated word clock and leave the clock on a deleted pin, so it stays as placed.
# Buffers that synthesis left after it split the word clock into several nets,
# which the tree builder then balanced with a chain of delay buffers, so they go.
proc rx_clock_buffers {pin} {
    set found {}
    foreach load [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"] {
        set cell [get_cells -of_objects $load]
        if {[get_property [get_lib_cells -of_objects $cell] is_buffer]} {
            lappend found $cell
            foreach output [get_pins -of_objects $cell -filter "direction == output"] {
                set found [concat $found [rx_clock_buffers $output]]
            }
        }
    }
    return $found
}

foreach source [get_property [get_clocks clk_word] sources] {
    set_dont_touch [get_cells -of_objects $source]
    set buffers [rx_clock_buffers $source]
    if {[llength $buffers]} {
        puts "removing [llength $buffers] buffers from the word clock"
        remove_buffers {*}[lmap buffer $buffers {get_full_name $buffer}]
    }
}
