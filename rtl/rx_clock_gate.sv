// Clock gate: the kit's integrated gate in the flow, a latch and an AND gate in simulation.
module rx_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef RX_CLOCK_GATE_CELL
    ICGx1_ASAP7_75t_L gate (.CLK(clk), .ENA(enable), .SE(1'b0), .GCLK(gated_clk));
`else
    logic enable_latched;

    // transparent while the clock is low, so the enable cannot cut a high phase
    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clk = clk && enable_latched;
`endif

endmodule
