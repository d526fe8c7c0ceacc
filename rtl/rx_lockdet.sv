// Lock detector: code window and transition count over one lock interval.
module rx_lockdet #(
    parameter int WINDOW = 2              // codes either side of the interval's first code
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,                // low restarts the interval and clears the lock
    input  logic [5:0] code,
    input  logic [4:0] transitions,       // from clk_1g5, half a word clock before
    input  logic [3:0] interval_log2,
    output logic       interval_end,
    output logic       in_lock,
    output logic       few_transitions
);

    localparam logic signed [5:0] LIMIT = 6'(WINDOW);

    logic [15:0] count;
    logic [15:0] last;
    logic [5:0]  reference;
    logic        in_window;
    logic [4:0]  transitions_held;        // keeps the wide sum off the half-clock path
    logic [20:0] transition_sum;
    logic [20:0] transition_floor;
    logic signed [5:0] delta;

    assign last             = 16'((32'd1 << interval_log2) - 1);
    assign transition_floor = 21'(32'd2 << interval_log2);   // two a word on average
    assign delta            = $signed(code - reference);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) transitions_held <= '0;
        else        transitions_held <= transitions;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count           <= '0;
            reference       <= '0;
            in_window       <= 1'b0;
            transition_sum  <= '0;
            interval_end    <= 1'b0;
            in_lock         <= 1'b0;
            few_transitions <= 1'b0;
        end else if (!run) begin
            count          <= '0;
            reference      <= code;
            in_window      <= 1'b1;
            transition_sum <= '0;
            interval_end   <= 1'b0;
            in_lock        <= 1'b0;
        end else begin
            interval_end <= 1'b0;
            if (count >= last) begin
                interval_end    <= 1'b1;
                in_lock         <= in_window && (transition_sum >= transition_floor);
                few_transitions <= (transition_sum < transition_floor);
                count           <= '0;
                reference       <= code;
                in_window       <= 1'b1;
                transition_sum  <= '0;
            end else begin
                count          <= count + 16'd1;
                transition_sum <= transition_sum + 21'(transitions_held);
                if (delta > LIMIT || delta < -LIMIT) in_window <= 1'b0;
            end
        end

endmodule
