// Signal detect: swing past the squelch level on a pair of slicers over one turn.
// The raised slicer takes turns: one window raises the slicer on odd word bits
// and lowers the one on even bits, the next window the other way round, so an
// untrimmed slicer whose own offset adds to the squelch level in one window
// takes it off in the next.
module rx_detect #(
    parameter int DWELL_LOG2 = 4,      // word clocks on each interpolator code
    parameter int SETTLE     = 16,
    parameter int MIN_HITS   = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] word,           // ee (or de) on odd bits, eo (or do) on even ones
    output logic        swapped,        // this window raises eo (or do) and lowers ee (or de)
    output logic        rotate,
    output logic        done,
    output logic        detected
);

    localparam int COUNT_WC = 64 << DWELL_LOG2;

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

    state_t      state;
    logic [15:0] timer;
    logic [DWELL_LOG2-1:0] dwell;
    logic [4:0]  above, below;
    logic [15:0] above_sum, below_sum;

    // the raised slicer above its threshold, the lowered one below
    always_comb begin
        above = '0;
        below = '0;
        for (int i = 0; i < 16; i++)
            if ((i % 2 == 1) != swapped) above = above + {4'd0, word[i]};
            else                         below = below + {4'd0, !word[i]};
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            timer     <= '0;
            dwell     <= '0;
            rotate    <= 1'b0;
            done      <= 1'b0;
            detected  <= 1'b0;
            swapped   <= 1'b0;
            above_sum <= '0;
            below_sum <= '0;
        end else begin
            done   <= 1'b0;
            rotate <= 1'b0;
            if (state != IDLE) begin
                dwell  <= dwell + 1'b1;
                rotate <= &dwell;
            end
            case (state)
                IDLE:
                    if (start) begin
                        state    <= SETTLING;
                        timer    <= 16'(SETTLE - 1);
                        dwell    <= '0;
                        detected <= 1'b0;
                    end
                SETTLING: begin
                    above_sum <= '0;
                    below_sum <= '0;
                    if (timer == 0) begin
                        state <= COUNTING;
                        timer <= 16'(COUNT_WC - 1);
                    end else timer <= timer - 16'd1;
                end
                COUNTING: begin
                    if (above_sum < 16'hFFE0) above_sum <= above_sum + 16'(above);
                    if (below_sum < 16'hFFE0) below_sum <= below_sum + 16'(below);
                    if (timer != 0) timer <= timer - 16'd1;
                    else begin
                        state    <= IDLE;
                        done     <= 1'b1;
                        swapped  <= !swapped;
                        detected <= (above_sum >= 16'(MIN_HITS)) && (below_sum >= 16'(MIN_HITS));
                    end
                end
                default: state <= IDLE;
            endcase
        end

endmodule
