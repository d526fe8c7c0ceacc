# CLOCKS
create_clock -name clk_1g5 -period 666.667 [get_ports clk_1g5]

# The word clock is defined on the inverter that the divider's QN output drives,
# because a generated clock on the divider register's own pin stops the tree builder.
# Synthesis sometimes puts a buffer between QN and that inverter, so buffers are followed.
proc rx_word_clock_pin {} {
    set divider [get_cells {gearbox.clk_word$_DFF_PN0_}]
    set drivers [get_pins -of_objects $divider -filter "direction == output"]
    while {[llength $drivers]} {
        set buffered {}
        foreach driver $drivers {
            foreach load [get_pins -of_objects [get_nets -of_objects $driver] -filter "direction == input"] {
                set cell [get_cells -of_objects $load]
                set master [get_lib_cells -of_objects $cell]
                if {[string match "INV*" [get_property $master name]]} {
                    return [get_pins -of_objects $cell -filter "direction == output"]
                }
                if {[get_property $master is_buffer]} {
                    lappend buffered {*}[get_pins -of_objects $cell -filter "direction == output"]
                }
            }
        }
        set drivers $buffered
    }
    error "no inverter after the word clock divider"
}
create_generated_clock -name clk_word -source [get_ports clk_1g5] -divide_by 2 [rx_word_clock_pin]

# Each interpolator code step shortens one clk_1g5 period by 2.6 ps; the rest
# covers the recovered clock's jitter.
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# CLOCK CROSSING
# The gearbox words and the clock recovery's vote change only on the clk_1g5 edge
# where clk_word falls, so after a rising clk_word they hold for a clk_1g5 period,
# not the zero that the default hold check assumes. The word domain's reset is
# released a clk_1g5 period before the word clock's first edge.
set_multicycle_path -hold 1 -start -from [get_clocks clk_1g5] -to [get_clocks clk_word]

# CLOCK RECOVERY VOTE
# The gearbox loads a word on every second clk_1g5 edge, and the clock recovery
# takes that word's vote on the next load, so the vote has two clk_1g5 periods.
proc rx_cells {patterns} {
    set cells [get_cells $patterns]
    if {[llength $cells] == 0} {
        error "no cells match $patterns"
    }
    return $cells
}
set vote_sources [rx_cells {gearbox.data_word* gearbox.edge_word* cdr.data_last* cdr.edge_last*}]
set vote_registers [rx_cells {cdr.vote* cdr.transitions* cdr.data_last* cdr.edge_last*}]
set_multicycle_path -setup 2 -from $vote_sources -to $vote_registers
set_multicycle_path -hold 1 -from $vote_sources -to $vote_registers

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DESERIALISER WORDS
# The four deser4 blocks change their q pins 346 ps (ss) after rising clk_1g5 at
# the latest and 334 ps after it at the earliest.
set deser_inputs [get_ports {d_even[*] d_odd[*] e_even[*] e_odd[*]}]
set_input_delay -clock clk_1g5 -max 346 $deser_inputs
set_input_delay -clock clk_1g5 -min 334 $deser_inputs
set_input_transition 20 $deser_inputs

# REGISTER PORT
set register_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock clk_word -max 400 $register_inputs
set_input_delay -clock clk_word -min 50 $register_inputs
set_input_transition 30 $register_inputs
set_output_delay -clock clk_word -max 300 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_word -min 0 [get_ports {reg_rdata[*]}]

# CODE PINS AND WORD
set code_outputs [get_ports {ctle[*] dly[*] tap[*] thde[*] thdo[*] thee[*] theo[*]
                             dsela[*] dselb[*] esela[*] eselb[*] dwb[*] ewb[*]}]
set word_outputs [get_ports {word[*] locked trained}]
set_output_delay -clock clk_word -max 200 $code_outputs
set_output_delay -clock clk_word -min 0 $code_outputs
set_output_delay -clock clk_word -max 300 $word_outputs
set_output_delay -clock clk_word -min 0 $word_outputs
set_load 2 [all_outputs]

# RESET
# div4 holds clk_1g5 high while rst_n is low and gives its first rising edge
# 0.81 ns after the release, so the release needs only a bound, not a hold check.
# rst_n reaches the gearbox's synchroniser alone; every other register is
# released from it on clk_1g5.
set_max_delay 600 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_input_transition 30 [get_ports rst_n]
