// Testbench of the offset trim alone: four slicers with fixed offsets on a noisy two-level signal.
module trim_tb #(
    parameter int RESTART = 9000,      // word clocks from the first start to the second, 0 for none
    parameter int LIMIT   = 44000
);

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] data_word = '0, edge_word = '0, next_data_word = '0, next_edge_word = '0;
    logic        rotate, done, majority_vote;
    logic [3:0][6:0] threshold, result;
    logic [3:0]  under_trim, saturated;

    rx_trim trim (.*);

    always #1 clk = !clk;

    // SLICERS
    // Offsets are in steps of the DAC, and a slicer decides 1 when the sample
    // plus its offset lies above its code. Each threshold reaches the samples
    // three word clocks late, as through the pins and the deserialisers.
    real         offset [4];
    logic [3:0][6:0] delayed [3];
    logic [6:0]  line = 7'h5A;
    int          seed = 11;
    int          cycle = 0;

    function automatic int code_of(logic [6:0] bits);
        return bits[6] ? -int'(bits[5:0]) : int'(bits[5:0]);
    endfunction

    function automatic logic decide(int slicer, logic bit_value, logic [3:0][6:0] codes);
        real sample;
        sample = (bit_value ? 4.0 : -4.0) + 16.0 * ($itor({$random(seed)} % 10000) / 10000.0 - 0.5);
        return sample + offset[slicer] > $itor(code_of(codes[slicer]));
    endfunction

    always @(posedge clk) begin
        logic bit_value;
        delayed[0] <= threshold;
        delayed[1] <= delayed[0];
        delayed[2] <= delayed[1];
        data_word  <= next_data_word;
        edge_word  <= next_edge_word;
        for (int k = 15; k >= 0; k--) begin
            bit_value = line[6] ^ line[5];
            line = {line[5:0], bit_value};
            next_data_word[k] <= decide((k % 2 == 1) ? 0 : 1, bit_value, delayed[2]);
            next_edge_word[k] <= decide((k % 2 == 1) ? 2 : 3, bit_value, delayed[2]);
        end
    end

    // CHECKS
    int  starts [2];
    int  start_at = -1, order = 0, done_at = -1, done_pulses = 0, both_pairs = 0, several = 0, unstarted_wrong = 0, finished_wrong = 0;
    int  rotations = 0;
    logic [3:0] finished = '0, was_under = '0;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (rst_n) begin
            if (rotate) rotations <= rotations + 1;
            if (|under_trim[1:0] && |under_trim[3:2]) both_pairs <= both_pairs + 1;
            if ((under_trim & (under_trim - 4'd1)) != 0) several <= several + 1;
            for (int s = 0; s < 4; s++) begin
                if (!under_trim[s] && !finished[s] && !was_under[s] && threshold[s] != 7'd0)
                    unstarted_wrong <= unstarted_wrong + 1;
                if (!under_trim[s] && finished[s] && threshold[s] != result[s])
                    finished_wrong <= finished_wrong + 1;
            end
            if (start) begin
                start_at  <= cycle;
                order     <= 0;
                finished  <= '0;
                was_under <= '0;
            end else begin
                // slicers in the order they came under trim, 1 for de
                for (int s = 0; s < 4; s++) begin
                    if (was_under[s] && !under_trim[s]) finished[s] <= 1'b1;
                    if (under_trim[s] && !was_under[s]) order <= 10 * order + s + 1;
                end
                was_under <= under_trim;
            end
            if (done) begin
                done_pulses <= done_pulses + 1;
                if (done_at < 0) done_at <= cycle;
            end
        end
    end

    initial begin
        offset[0] = 7.2;
        offset[1] = -20.3;
        offset[2] = 0.2;
        offset[3] = 41.8;
        starts[0] = 20;
        starts[1] = (RESTART > 0) ? 20 + RESTART : -1;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        while (cycle < LIMIT) begin
            @(negedge clk);
            start = (cycle == starts[0] || cycle == starts[1]);
        end
        $display("start_to_done = %0d", done_at - start_at);
        $display("done_pulses = %0d", done_pulses);
        $display("rotations = %0d", rotations);
        $display("both_pairs_under_trim = %0d", both_pairs);
        $display("several_under_trim = %0d", several);
        $display("order = %0d", order);
        $display("unstarted_not_zero = %0d", unstarted_wrong);
        $display("finished_not_result = %0d", finished_wrong);
        for (int s = 0; s < 4; s++)
            $display("trim_%0d = %0d offset %0.1f saturated %0d", s, code_of(result[s]), offset[s], saturated[s]);
        $finish;
    end

endmodule
