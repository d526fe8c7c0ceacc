// Data-delay loop measurement: mean code, peak dither and coarse-boundary distance.
module rx_dil #(
    parameter int INTERVALS_LOG2 = 3     // lock intervals in one measurement
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [5:0] code,
    input  logic [3:0] interval_log2,
    output logic       done,
    output logic [9:0] mean,             // codes, 1/16 code
    output logic [7:0] dither,           // peak deviation from the mean, 1/16 code
    output logic [6:0] distance,         // mean to the nearest coarse boundary, 1/16 code
    output logic       move_up,          // the centre of the pair lies at higher codes
    output logic       clear             // distance beyond the dither plus half a code
);

    logic        running, finishing;
    logic        summing;                // delta_held belongs to the measurement
    logic signed [5:0] delta_held;       // a word clock behind the code, to keep the code's fan-out off the sum
    logic [3:0]  measure_log2;           // lock interval taken at the start
    logic [19:0] count;
    logic [19:0] last;
    logic [5:0]  reference;
    logic signed [5:0]  delta;
    logic signed [5:0]  low, high;
    logic signed [25:0] sum;
    logic signed [11:0] mean_delta;
    logic signed [11:0] above, below;
    logic        above_wider;
    logic [3:0]  mean_shift;             // measure_log2 + INTERVALS_LOG2 - 4, set with it
    logic [6:0]  position;
    logic [9:0]  mean_next;

    // A new lock interval takes effect at the next measurement, so that the
    // mean always divides by the number of codes summed.
    assign last  = 20'((32'd1 << (measure_log2 + 4'(INTERVALS_LOG2))) - 1);
    assign delta = $signed(code - reference);

    // mean of the deltas in 1/16 code
    assign mean_delta = 12'(sum >>> mean_shift);
    assign mean_next  = {reference, 4'b0000} + 10'(mean_delta);
    assign above      = 12'($signed({high, 4'b0000})) - 12'(mean_delta);
    assign below      = 12'(mean_delta) - 12'($signed({low, 4'b0000}));

    // above > below, compared without waiting for the two differences
    assign above_wider = 13'($signed({high, 4'b0000})) + 13'($signed({low, 4'b0000}))
                         > 13'($signed({mean_delta, 1'b0}));

    // Position from the pair's first code, 0..127. Code 8k lies in both pairs,
    // so a pair changes only when the code passes from 8k-1 to 8k+1, and the
    // distance is taken from 8k itself. Clear then means that no code of the
    // measurement reached 8k, which leaves two codes before a change on either
    // side.
    assign position = mean[6:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running      <= 1'b0;
            summing      <= 1'b0;
            finishing    <= 1'b0;
            delta_held   <= '0;
            measure_log2 <= 4'd10;
            mean_shift   <= 4'(10 + INTERVALS_LOG2 - 4);
            count     <= '0;
            reference <= '0;
            low       <= '0;
            high      <= '0;
            sum       <= '0;
            mean      <= '0;
            dither    <= '0;
            done      <= 1'b0;
        end else begin
            done       <= 1'b0;
            finishing  <= 1'b0;
            delta_held <= delta;
            summing    <= running;
            if (start && !running) begin
                running      <= 1'b1;
                measure_log2 <= interval_log2;
                mean_shift   <= interval_log2 + 4'(INTERVALS_LOG2) - 4'd4;
                count        <= '0;
                reference <= code;
                low       <= '0;
                high      <= '0;
                sum       <= '0;
            end else begin
                if (running) begin
                    count <= count + 20'd1;
                    if (count >= last) running <= 1'b0;
                end
                if (summing) begin
                    sum <= sum + 26'(delta_held);
                    if (delta_held < low)  low  <= delta_held;
                    if (delta_held > high) high <= delta_held;
                end
                if (summing && !running) finishing <= 1'b1;
            end
            if (finishing) begin
                mean   <= mean_next;
                dither <= 8'(above_wider ? above : below);
                done   <= 1'b1;
            end
        end

    assign distance = (position < 7'd64) ? position : 7'd0 - position;
    assign move_up  = (position < 7'd64);
    assign clear    = {1'b0, distance} > 8'(dither) + 8'd8;

endmodule
