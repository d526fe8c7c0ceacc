// Testbench top: feeds the logic two deserialiser cycles a word clock and packs its code pins.
module rx_harness (
    input  logic        clk_1g5,
    input  logic        rst_n,
    input  logic [31:0] feed,          // {d_even, d_odd, e_even, e_odd} of two cycles, first in [31:16]
    input  logic [3:0]  extra_delay,   // clk_1g5 cycles added ahead of the logic
    input  logic [5:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic        clk_word,
    output logic [15:0] word,
    output logic [88:0] probe
);

    logic [15:0] lines, second;
    logic [15:0] pipe [15];
    logic [15:0] delayed;
    logic [1:0]  ctle;
    logic [3:0]  dly;
    logic [4:0]  tap;
    logic [6:0]  thde, thdo, thee, theo;
    logic [3:0]  dsela, dselb, esela, eselb;
    logic [7:0]  dwb, ewb;
    logic [15:0] reg_rdata;
    logic        locked, trained;

    // the word written after a rising clk_word goes out one cycle at a time
    always_ff @(posedge clk_1g5) begin
        if (clk_word) begin
            lines  <= feed[31:16];
            second <= feed[15:0];
        end else lines <= second;
        pipe[0] <= lines;
        for (int k = 1; k < 15; k++) pipe[k] <= pipe[k-1];
    end

    assign delayed = (extra_delay == 0) ? lines : pipe[extra_delay - 4'd1];

    rx_logic dut (
        .clk_1g5, .rst_n,
        .d_even(delayed[15:12]), .d_odd(delayed[11:8]),
        .e_even(delayed[7:4]), .e_odd(delayed[3:0]),
        .ctle, .dly, .tap, .thde, .thdo, .thee, .theo,
        .dsela, .dselb, .esela, .eselb, .dwb, .ewb,
        .clk_word, .word,
        .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
        .locked, .trained
    );

    assign probe = {trained, locked, reg_rdata,
                    dsela, dselb, dwb, esela, eselb, ewb,
                    ctle, dly, tap, thde, thdo, thee, theo};

endmodule
