// Both interpolator controllers stepped one code at a time up through every code and back down.
module pi_step_tb #(
    parameter int SEPARATION   = 16,
    parameter int SETTLE_WORDS = 4    // word clocks a step may take to settle
);

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] data_target = 6'd0;
    logic [5:0] edge_target = 6'(SEPARATION);
    logic [3:0] dsela, dselb, esela, eselb;
    logic [7:0] dwb, ewb;
    logic       data_coarse, edge_coarse, data_settled, edge_settled;
    int         word = 0;
    int         waited;
    string      sweep = "up";

    always #5 clk = ~clk;

    rx_pi #(.PRESET_PAIR(3'd0)) data_pi (
        .clk, .rst_n, .target(data_target),
        .sela(dsela), .selb(dselb), .wb(dwb),
        .coarse_step(data_coarse), .settled(data_settled)
    );

    rx_pi #(.PRESET_PAIR(3'd2)) edge_pi (
        .clk, .rst_n, .target(edge_target),
        .sela(esela), .selb(eselb), .wb(ewb),
        .coarse_step(edge_coarse), .settled(edge_settled)
    );

    task automatic show();
        $display("word %0d %s %0d %b %b %b %0d %b %b %b", word, sweep,
                 data_target, dsela, dselb, dwb, edge_target, esela, eselb, ewb);
    endtask

    // RESET STATE
    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        show();

        // STEPS
        // The target moves at a falling edge, and each following word clock is
        // printed at the next falling edge, once its registers have changed.
        for (int step = 0; step < 128; step++) begin
            sweep = (step < 64) ? "up" : "down";
            data_target = (step < 64) ? data_target + 6'd1 : data_target - 6'd1;
            edge_target = data_target + 6'(SEPARATION);
            waited = 0;
            do begin
                @(negedge clk);
                word++;
                waited++;
                show();
            end while (!(data_settled && edge_settled) && waited < SETTLE_WORDS);
            if (!(data_settled && edge_settled))
                $fatal(1, "step %0d not settled after %0d word clocks", step, SETTLE_WORDS);
        end

        $display("done %0d", word);
        $finish(0);
    end

endmodule
