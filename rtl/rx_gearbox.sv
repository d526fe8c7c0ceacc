// Deserialiser capture, word clock divider and 8-to-16 gearbox.
module rx_gearbox (
    input  logic        clk_1g5,
    input  logic        rst_n,
    input  logic [3:0]  d_even,
    input  logic [3:0]  d_odd,
    input  logic [3:0]  e_even,
    input  logic [3:0]  e_odd,
    output logic        clk_word,
    output logic        word_load,   // high before each clk_1g5 edge that loads a word
    output logic        rst_fast_n,  // rst_n released on clk_1g5
    output logic        rst_word_n,  // the same release for the word-clock domain, on a net of its own
    output logic [15:0] data_word,   // bit 15 oldest, stable around the rising clk_word
    output logic [15:0] edge_word    // edge_word[i] follows data_word[i] by half a UI
);

    // reset synchroniser: asserted asynchronously, released on the clock
    /* verilator lint_off SYNCASYNCNET */
    logic [1:0] reset_sync;
    logic       word_reset;    // active high, so that synthesis keeps it apart from reset_sync[1]
    /* verilator lint_on SYNCASYNCNET */
    logic       div;
    logic       phase;         // a copy of div for the gearbox, so the word clock's net has no data loads
    logic [7:0] data_first, edge_first;
    logic [7:0] data_cycle, edge_cycle;

    // one cycle in UI order, oldest first
    assign data_cycle = {d_even[3], d_odd[3], d_even[2], d_odd[2],
                         d_even[1], d_odd[1], d_even[0], d_odd[0]};
    assign edge_cycle = {e_even[3], e_odd[3], e_even[2], e_odd[2],
                         e_even[1], e_odd[1], e_even[0], e_odd[0]};

    // RESET SYNCHRONISER
    always_ff @(posedge clk_1g5 or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    // The word-clock domain leaves reset on the same clk_1g5 edge as the divider,
    // a clk_1g5 period before the word clock's first rising edge.
    always_ff @(posedge clk_1g5 or negedge rst_n)
        if (!rst_n) word_reset <= 1'b1;
        else        word_reset <= !reset_sync[0];

    assign rst_word_n = !word_reset;

    // DIVIDER
    always_ff @(posedge clk_1g5 or negedge reset_sync[1])
        if (!reset_sync[1]) begin
            div   <= 1'b0;
            phase <= 1'b0;
        end else begin
            div   <= ~div;
            phase <= ~phase;
        end

    assign clk_word   = div;
    assign word_load  = phase;
    assign rst_fast_n = reset_sync[1];

    // GEARBOX
    // The word is loaded on the edge where clk_word falls, so the word clock
    // samples it a whole clk_1g5 period later.
    always_ff @(posedge clk_1g5 or negedge reset_sync[1])
        if (!reset_sync[1]) begin
            data_first <= '0;
            edge_first <= '0;
            data_word  <= '0;
            edge_word  <= '0;
        end else if (!phase) begin
            data_first <= data_cycle;
            edge_first <= edge_cycle;
        end else begin
            data_word <= {data_first, data_cycle};
            edge_word <= {edge_first, edge_cycle};
        end

endmodule
