// Sign-sign LMS of the DFE tap and the data level, edge slicers as error slicers.
module rx_adapt #(
    parameter int WINDOW  = 16,    // word clocks of error signs per update
    parameter int HOLD    = 12,    // word clocks ignored after an update
    parameter int UPDATES = 96,
    parameter int AVERAGE = 32     // last updates averaged into the result, a power of two
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  tap_start,
    input  logic [5:0]  dlev_start,
    input  logic [5:0]  dlev_max,        // reach left above the larger edge trim
    input  logic [15:0] data_word,
    input  logic [15:0] edge_word,       // at separation 32: edge_word[i] samples data_word[i-1]
    output logic [4:0]  tap,
    output logic [5:0]  dlev,
    output logic        done,
    output logic        saturated
);

    localparam int AVERAGE_LOG2 = $clog2(AVERAGE);

    typedef enum logic [1:0] {IDLE, HOLDING, COUNTING, FINISH} state_t;

    state_t      state;
    logic [4:0]  timer;
    logic [7:0]  updates;
    logic        data_last, edge_last;
    logic [16:0] data_ext;
    logic [16:1] edge_ext;
    logic [15:0] agree, edge_high;
    logic [4:0]  agree_count, edge_high_count, data_count;
    logic signed [6:0]  tap_vote, level_vote;  // registered, one word clock behind the words
    logic signed [10:0] tap_sum, level_sum;
    logic signed [10:0] tap_window, level_window;
    logic [10:0] tap_total;
    logic [11:0] level_total;
    logic [4:0]  tap_mean;
    logic [5:0]  level_mean;

    assign data_ext = {data_last, data_word};
    assign edge_ext = {edge_last, edge_word[15:1]};

    // ERROR SIGNS
    // On a bit decided one, the error sign times the previous bit votes on h1
    // and the error sign alone votes on the data level. Each vote sum is the
    // agreeing count twice less the count of ones, from balanced adder trees.
    assign agree     = data_ext[15:0] & ~(edge_ext[16:1] ^ data_ext[16:1]);
    assign edge_high = data_ext[15:0] & edge_ext[16:1];

    rx_ones agree_ones     (.bits(agree),     .count(agree_count));
    rx_ones edge_high_ones (.bits(edge_high), .count(edge_high_count));
    rx_ones data_ones      (.bits(data_word), .count(data_count));

    assign tap_window   = tap_sum + 11'(tap_vote);
    assign level_window = level_sum + 11'(level_vote);
    assign tap_mean     = 5'((tap_total + 11'(AVERAGE / 2)) >> AVERAGE_LOG2);
    assign level_mean   = 6'((level_total + 12'(AVERAGE / 2)) >> AVERAGE_LOG2);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            updates     <= '0;
            data_last   <= 1'b0;
            edge_last   <= 1'b0;
            tap_vote    <= '0;
            level_vote  <= '0;
            tap         <= '0;
            dlev        <= '0;
            tap_sum     <= '0;
            level_sum   <= '0;
            tap_total   <= '0;
            level_total <= '0;
            done        <= 1'b0;
            saturated   <= 1'b0;
        end else begin
            done      <= 1'b0;
            data_last <= data_word[0];
            edge_last <= edge_word[0];

            // The votes are registered to keep the adder trees out of the window sum.
            // The window therefore closes on the word before the update and opens on
            // the last word of the hold, which is still 11 word clocks after a step.
            tap_vote   <= 7'({agree_count, 1'b0}) - 7'(data_count);
            level_vote <= 7'({edge_high_count, 1'b0}) - 7'(data_count);

            case (state)
                IDLE:
                    if (start) begin
                        state       <= HOLDING;
                        timer       <= 5'(HOLD - 1);
                        updates     <= '0;
                        tap         <= tap_start;
                        dlev        <= (dlev_start > dlev_max) ? dlev_max : dlev_start;
                        tap_total   <= '0;
                        level_total <= '0;
                    end
                HOLDING: begin
                    tap_sum   <= '0;
                    level_sum <= '0;
                    if (timer == 0) begin
                        state <= COUNTING;
                        timer <= 5'(WINDOW - 1);
                    end else timer <= timer - 5'd1;
                end
                COUNTING:
                    if (timer != 0) begin
                        timer     <= timer - 5'd1;
                        tap_sum   <= tap_window;
                        level_sum <= level_window;
                    end else begin
                        if (tap_window > 0 && tap != 5'd31) tap <= tap + 5'd1;
                        if (tap_window < 0 && tap != 5'd0)  tap <= tap - 5'd1;
                        if (level_window > 0 && dlev < dlev_max) dlev <= dlev + 6'd1;
                        if (level_window < 0 && dlev != 6'd0)    dlev <= dlev - 6'd1;
                        if (updates >= 8'(UPDATES - AVERAGE)) begin
                            tap_total   <= tap_total + 11'(tap);
                            level_total <= level_total + 12'(dlev);
                        end
                        updates <= updates + 8'd1;
                        if (updates == 8'(UPDATES - 1)) state <= FINISH;
                        else begin
                            state <= HOLDING;
                            timer <= 5'(HOLD - 1);
                        end
                    end
                FINISH: begin
                    // result: rounded mean of the last updates
                    tap       <= tap_mean;
                    dlev      <= level_mean;
                    saturated <= (level_mean >= dlev_max) || (level_mean == 6'd0);
                    done      <= 1'b1;
                    state     <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end

endmodule
