// Signal detect: swing past the squelch level on either slicer of a pair over one turn.
// Each dwell swaps the pair's thresholds: one dwell raises the slicer on odd word
// bits and lowers the one on even bits, the next the other way round. A slicer
// passes when it sees the signal above its raised threshold in some dwells and
// below its lowered one in others. Its own offset moves both thresholds alike,
// so a missing input or a constant line, which cannot lie both above and below
// one slicer's pair of thresholds, never passes, whatever the offsets.
module rx_detect #(
    parameter int DWELL_LOG2 = 4,      // word clocks on each interpolator code
    parameter int SETTLE     = 16,
    parameter int MIN_HITS   = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] word,           // ee (or de) on odd bits, eo (or do) on even ones
    output logic        swapped,        // this dwell raises eo (or do) and lowers ee (or de)
    output logic        rotate,
    output logic        done,
    output logic        detected
);

    localparam int COUNT_WC = 64 << DWELL_LOG2;

    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

    state_t      state;
    logic [15:0] timer;
    logic [DWELL_LOG2-1:0] dwell;
    logic        counted;              // the second half of a dwell, after the thresholds settled
    logic [3:0]  odd_ones, even_ones;
    logic [15:0] odd_high, odd_low, even_high, even_low;   // hits above the raised, below the lowered

    always_comb begin
        odd_ones  = '0;
        even_ones = '0;
        for (int i = 0; i < 16; i += 2) begin
            odd_ones  = odd_ones  + {3'd0, word[i+1]};
            even_ones = even_ones + {3'd0, word[i]};
        end
    end

    assign counted = dwell[DWELL_LOG2-1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            timer     <= '0;
            dwell     <= '0;
            swapped   <= 1'b0;
            rotate    <= 1'b0;
            done      <= 1'b0;
            detected  <= 1'b0;
            odd_high  <= '0;
            odd_low   <= '0;
            even_high <= '0;
            even_low  <= '0;
        end else begin
            done   <= 1'b0;
            rotate <= 1'b0;
            if (state != IDLE) begin
                dwell  <= dwell + 1'b1;
                rotate <= &dwell;
                if (&dwell) swapped <= !swapped;
            end
            case (state)
                IDLE:
                    if (start) begin
                        state    <= SETTLING;
                        timer    <= 16'(SETTLE - 1);
                        dwell    <= '0;
                        swapped  <= 1'b0;
                        detected <= 1'b0;
                    end
                SETTLING: begin
                    odd_high  <= '0;
                    odd_low   <= '0;
                    even_high <= '0;
                    even_low  <= '0;
                    if (timer == 0) begin
                        state <= COUNTING;
                        timer <= 16'(COUNT_WC - 1);
                    end else timer <= timer - 16'd1;
                end
                COUNTING: begin
                    if (counted && !swapped) begin
                        if (odd_high < 16'hFFE0) odd_high <= odd_high + 16'(odd_ones);
                        if (even_low < 16'hFFE0) even_low <= even_low + 16'(4'd8 - even_ones);
                    end
                    if (counted && swapped) begin
                        if (odd_low < 16'hFFE0)   odd_low   <= odd_low + 16'(4'd8 - odd_ones);
                        if (even_high < 16'hFFE0) even_high <= even_high + 16'(even_ones);
                    end
                    if (timer != 0) timer <= timer - 16'd1;
                    else begin
                        state    <= IDLE;
                        done     <= 1'b1;
                        detected <= (odd_high >= 16'(MIN_HITS) && odd_low >= 16'(MIN_HITS))
                                    || (even_high >= 16'(MIN_HITS) && even_low >= 16'(MIN_HITS));
                    end
                end
                default: state <= IDLE;
            endcase
        end

endmodule
