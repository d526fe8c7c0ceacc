// PRBS7 or PRBS31 word generator, 16 bits a word clock, oldest bit in bit 15.
module rx_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        order31,
    output logic [15:0] word
);

    logic [30:0] history;          // bit 0 newest
    logic [46:0] stream;
    logic [15:0] next_word;

    // x^7 + x^6 + 1 or x^31 + x^28 + 1, oldest new bit first
    always_comb begin
        stream = {history, 16'd0};
        for (int m = 15; m >= 0; m--)
            stream[m] = order31 ? stream[m+31] ^ stream[m+28] : stream[m+7] ^ stream[m+6];
        next_word = stream[15:0];
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '1;
            word    <= '0;
        end else begin
            history <= stream[30:0];
            word    <= next_word;
        end

endmodule
