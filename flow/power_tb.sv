// Drives the routed logic with PRBS7 deserialiser words in the training or the manual-locked mode and dumps its nets.
`timescale 1ps/1fs
module power_tb;

    localparam real HALF_PERIOD = 333.3335;  // clk_1g5 at 1.5 GHz
    localparam real INPUT_DELAY = 340.0;     // deser4 q pins after rising clk_1g5

    logic        clk_1g5 = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  d_even = '0, d_odd = '0, e_even = '0, e_odd = '0;
    logic [5:0]  reg_addr = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_wdata = '0;
    wire         clk_word;

    rx_logic dut (
        .clk_1g5, .rst_n, .d_even, .d_odd, .e_even, .e_odd,
        .ctle(), .dly(), .tap(), .thde(), .thdo(), .thee(), .theo(),
        .dsela(), .dselb(), .esela(), .eselb(), .dwb(), .ewb(),
        .clk_word, .word(),
        .reg_addr, .reg_write, .reg_wdata, .reg_rdata(),
        .locked(), .trained()
    );

    always #(HALF_PERIOD) clk_1g5 = ~clk_1g5;

    // PRBS7 LINE
    logic [6:0] prbs = 7'h7F;
    logic       carried = 1'b1;
    integer     seed = 7;

    function automatic logic next_bit();
        logic bit_out;
        bit_out = prbs[6] ^ prbs[5];
        prbs = {prbs[5:0], bit_out};
        return bit_out;
    endfunction

    // The edge sample between two unequal bits lands on either side at random,
    // as it does for a clock recovery dithering about the crossing.
    function automatic logic edge_sample(input logic earlier, input logic later);
        if (earlier == later) return earlier;
        return ($random(seed) & 1) ? later : earlier;
    endfunction

    // bits[8] is the oldest of the word and bits[0] the first of the next one
    always @(posedge clk_1g5) begin
        logic [8:0] bits;
        #(INPUT_DELAY);
        bits[8] = carried;
        for (int k = 7; k >= 0; k--) bits[k] = next_bit();
        carried = bits[0];
        for (int k = 0; k < 4; k++) begin
            d_even[k] = bits[2 * k + 2];
            d_odd[k]  = bits[2 * k + 1];
            e_even[k] = edge_sample(bits[2 * k + 2], bits[2 * k + 1]);
            e_odd[k]  = edge_sample(bits[2 * k + 1], bits[2 * k]);
        end
    end

    // MODE AND DUMP WINDOW
    integer settle, window;
    reg [8*1024-1:0] vcd_file;     // long enough for any run folder
    reg [8*16-1:0] mode;

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "training";
        if (!$value$plusargs("settle=%d", settle)) settle = 2000;
        if (!$value$plusargs("window=%d", window)) window = 2000;
        if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "activity.vcd";

        // The locked mode's manual write is held across the reset release, so that
        // it replaces the start pulse after reset and no training engine ever runs.
        if (mode == "locked") begin
            reg_addr  = 6'h00;
            reg_wdata = 16'h0004;
            reg_write = 1'b1;
        end
        #(10 * HALF_PERIOD) rst_n = 1'b1;
        if (mode == "locked") begin
            repeat (4) @(posedge clk_word);
            @(negedge clk_word);
            reg_write = 1'b0;
        end
        repeat (settle) @(posedge clk_word);
        $dumpfile(vcd_file);
        $dumpvars(2, dut);
        repeat (window) @(posedge clk_word);
        $dumpflush;
        $finish;
    end

endmodule
