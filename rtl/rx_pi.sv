// Coarse-pair state machine and fine shift register of one interpolator.
module rx_pi #(
    parameter logic [2:0] PRESET_PAIR = 3'd0   // pair taken on reset, fine step 0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] target,
    output logic [3:0] sela,
    output logic [3:0] selb,
    output logic [7:0] wb,
    output logic       coarse_step,   // a select changed this word clock
    output logic       settled
);

    function automatic logic [2:0] to_gray(input logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [2:0] from_gray(input logic [2:0] gray);
        return {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    // mux A takes the even phase of the pair, mux B the odd one
    function automatic logic [3:0] select_a(input logic [2:0] pair);
        logic [1:0] slot;
        slot = 2'((pair + 3'd1) >> 1);
        return 4'b0001 << slot;
    endfunction

    function automatic logic [3:0] select_b(input logic [1:0] slot);
        return 4'b0001 << slot;
    endfunction

    logic [2:0] pair_gray, pair, pair_next;
    logic [7:0] cells, cells_next;
    logic [3:0] on_b;
    logic [3:0] fine;
    logic [5:0] code;
    logic [5:0] distance;
    logic       move_up, move_down, full, empty;

    assign pair  = from_gray(pair_gray);
    assign full  = &cells;
    assign empty = ~|cells;

    always_comb begin
        on_b = '0;
        for (int k = 0; k < 8; k++) on_b = on_b + {3'd0, cells[k]};
    end

    // in an odd pair the fine step counts the cells on A
    assign fine = pair[0] ? 4'd8 - on_b : on_b;
    assign code = 6'({pair, 3'b000} + {2'b00, fine});

    assign distance  = target - code;
    assign move_up   = (distance != 6'd0) && !distance[5];
    assign move_down = distance[5];
    assign settled   = (distance == 6'd0);

    // FINE SHIFT AND COARSE STEP
    // A select only changes while its mux carries no cell, and never in the
    // word clock that emptied it, so no mux switches with current in it.
    always_comb begin
        pair_next  = pair;
        cells_next = cells;
        if (move_up) begin
            if (!pair[0] && !full)      cells_next = {cells[6:0], 1'b1};
            else if (pair[0] && !empty) cells_next = {1'b0, cells[7:1]};
            else                        pair_next  = pair + 3'd1;
        end else if (move_down) begin
            if (!pair[0] && !empty)     cells_next = {1'b0, cells[7:1]};
            else if (pair[0] && !full)  cells_next = {cells[6:0], 1'b1};
            else                        pair_next  = pair - 3'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pair_gray   <= to_gray(PRESET_PAIR);
            cells       <= '0;
            sela        <= select_a(PRESET_PAIR);
            selb        <= select_b(PRESET_PAIR[2:1]);
            wb          <= '0;
            coarse_step <= 1'b0;
        end else begin
            pair_gray   <= to_gray(pair_next);
            cells       <= cells_next;
            sela        <= select_a(pair_next);
            selb        <= select_b(pair_next[2:1]);
            wb          <= cells_next;
            coarse_step <= (pair_next != pair);
        end

endmodule
