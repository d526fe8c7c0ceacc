// Eye width: data phase stepped from the lock point each way until the PRBS check fails.
module rx_scan #(
    parameter int SETTLE       = 16,     // word clocks after each step
    parameter int COUNT        = 64,     // word clocks of error count at each step
    parameter int MAX_STEPS    = 24,
    parameter int SYNC_TIMEOUT = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        checker_locked,
    input  logic [4:0]  errors,           // against the checker's free-running reference
    output logic        resync,
    output logic signed [5:0] offset,     // data code relative to the lock point
    output logic [5:0]  width,            // error-free codes, the lock point included
    output logic        busy,
    output logic        done,
    output logic        no_sync
);

    typedef enum logic [2:0] {IDLE, SYNCING, SETTLING, COUNTING, RETURNING, FINISH} state_t;

    state_t      state;
    logic [10:0] timer;
    logic        left;                 // scanning toward lower codes
    logic [4:0]  steps;
    logic [4:0]  right_steps;
    logic        failed;

    assign busy = (state != IDLE);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            left        <= 1'b0;
            steps       <= '0;
            right_steps <= '0;
            failed      <= 1'b0;
            offset      <= '0;
            width       <= '0;
            resync      <= 1'b0;
            done        <= 1'b0;
            no_sync     <= 1'b0;
        end else begin
            done   <= 1'b0;
            resync <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        state   <= SYNCING;
                        timer   <= 11'(SYNC_TIMEOUT - 1);
                        offset  <= '0;
                        left    <= 1'b0;
                        steps   <= '0;
                        no_sync <= 1'b0;
                        resync  <= 1'b1;
                    end
                SYNCING:
                    if (checker_locked && !resync) begin
                        state <= SETTLING;
                        timer <= 11'(SETTLE - 1);
                        offset <= 6'sd1;
                    end else if (timer == 0) begin
                        state   <= FINISH;
                        no_sync <= 1'b1;
                        width   <= '0;
                    end else timer <= timer - 11'd1;
                SETTLING:
                    if (timer == 0) begin
                        state  <= COUNTING;
                        timer  <= 11'(COUNT - 1);
                        failed <= 1'b0;
                    end else timer <= timer - 11'd1;
                COUNTING: begin
                    if (errors != 0) failed <= 1'b1;
                    if (timer != 0) timer <= timer - 11'd1;
                    else if (!failed && errors == 0 && steps != 5'(MAX_STEPS)) begin
                        steps  <= steps + 5'd1;
                        offset <= left ? offset - 6'sd1 : offset + 6'sd1;
                        state  <= SETTLING;
                        timer  <= 11'(SETTLE - 1);
                    end else if (!left) begin
                        // back through the lock point to the first code on the left
                        right_steps <= steps;
                        steps       <= '0;
                        left        <= 1'b1;
                        offset      <= -6'sd1;
                        state       <= RETURNING;
                        timer       <= 11'(2 * SETTLE + 2 * MAX_STEPS);
                    end else begin
                        width  <= 6'(right_steps) + 6'(steps) + 6'd1;
                        offset <= '0;
                        state  <= FINISH;
                        timer  <= 11'(2 * SETTLE + 2 * MAX_STEPS);
                    end
                end
                RETURNING:
                    if (timer == 0) begin
                        state  <= COUNTING;
                        timer  <= 11'(COUNT - 1);
                        failed <= 1'b0;
                    end else timer <= timer - 11'd1;
                FINISH:
                    // wait for the interpolator to walk back before reporting
                    if (timer == 0) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end else timer <= timer - 11'd1;
                default: state <= IDLE;
            endcase
        end

endmodule
