// Alexander votes and second-order loop filter of the clock recovery.
module rx_cdr #(
    parameter int WINDOW = 4,      // word clocks summed into one vote
    parameter int HOLD   = 12,     // word clocks ignored after a code step
    parameter int KP     = 1024,   // proportional step, 1/4096 code (a quarter code)
    parameter int KI     = 8,      // integral step, 1/4096 code
    parameter int IMAX   = 256     // integral clamp, 1/4096 code
) (
    input  logic        clk,
    input  logic        clk_fast,      // clk_1g5, on which the gearbox loads the word
    input  logic        load,          // high before each clk_fast edge that loads a word
    input  logic        rst_n,
    input  logic        rst_fast_n,    // rst_n released on clk_fast
    input  logic        run,
    input  logic        clear,
    input  logic [15:0] data_word,     // the gearbox's word, before the word clock captures it
    input  logic [15:0] edge_word,
    output logic        step_up,
    output logic        step_down,
    output logic [4:0]  transitions
);

    localparam logic signed [13:0] ONE   = 14'sd4096;
    localparam logic signed [10:0] LIMIT = 11'(IMAX);
    localparam logic signed [10:0] STEP  = 11'(KI);
    localparam logic signed [13:0] GAIN  = 14'(KP);

    logic        data_last, edge_last;
    logic [16:0] data_ext, edge_ext;
    logic [15:0] change, early, late;
    logic [5:0]  balance;
    logic [4:0]  change_count;
    logic signed [5:0]  net;
    logic signed [5:0]  vote;
    logic signed [8:0]  sum, total;
    logic [3:0]  window_count;
    logic [4:0]  hold_count;
    logic signed [13:0] phase;
    logic signed [13:0] phase_next;
    logic signed [10:0] integral, integral_next;
    logic signed [10:0] integral_up, integral_down;
    logic signed [13:0] phase_up, phase_down;
    logic signed [1:0]  direction;
    logic        closing;

    assign data_ext = {data_last, data_word};
    assign edge_ext = {edge_last, edge_word};

    // VOTES
    // a transition from a to b with edge sample e: e == a is early (code up)
    always_comb
        for (int k = 16; k >= 1; k--) begin
            change[k-1] = data_ext[k] != data_ext[k-1];
            early[k-1]  = change[k-1] && edge_ext[k] == data_ext[k];
            late[k-1]   = change[k-1] && edge_ext[k] != data_ext[k];
        end

    // The early count less the late one is the count of ones in early and in the
    // complement of late, less 16, which is one tree instead of two and a subtraction.
    rx_ones #(.WIDTH(32)) balance_ones (.bits({early, ~late}), .count(balance));
    rx_ones change_ones (.bits(change), .count(change_count));

    assign net = 6'(balance) - 6'sd16;

    // The word's vote is registered on the clk_fast edge that loads the next
    // word, half a word clock before the filter takes it. The word therefore has
    // two clk_fast periods for its counts (a multicycle path in the constraints).
    always_ff @(posedge clk_fast or negedge rst_fast_n)
        if (!rst_fast_n) begin
            data_last   <= 1'b0;
            edge_last   <= 1'b0;
            vote        <= '0;
            transitions <= '0;
        end else if (load) begin
            data_last   <= data_word[0];
            edge_last   <= edge_word[0];
            vote        <= net;
            transitions <= change_count;
        end

    // FILTER
    assign total     = sum + 9'(vote);
    assign direction = (total > 0) ? 2'sd1 : (total < 0) ? -2'sd1 : 2'sd0;

    // Both outcomes of the vote are formed from the registers alone, so that the
    // window's sum only selects one of them.
    assign integral_up   = (integral < LIMIT)  ? integral + STEP : integral;
    assign integral_down = (integral > -LIMIT) ? integral - STEP : integral;
    assign phase_up      = phase + GAIN + 14'(integral_up);
    assign phase_down    = phase - GAIN + 14'(integral_down);

    always_comb
        case (direction)
            2'sd1:   begin integral_next = integral_up;   phase_next = phase_up;   end
            -2'sd1:  begin integral_next = integral_down; phase_next = phase_down; end
            default: begin integral_next = integral;      phase_next = phase;      end
        endcase

    // the step leaves in the word clock that closes the window
    assign closing   = run && !clear && hold_count == 0 && window_count == 4'(WINDOW - 1);
    assign step_up   = closing && (phase_next >= ONE);
    assign step_down = closing && (phase_next <= -ONE);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sum          <= '0;
            window_count <= '0;
            hold_count   <= '0;
            phase        <= '0;
            integral     <= '0;
        end else if (clear) begin
            sum          <= '0;
            window_count <= '0;
            hold_count   <= 5'(HOLD);
            phase        <= '0;
            integral     <= '0;
        end else if (!run) begin
            sum          <= '0;
            window_count <= '0;
            hold_count   <= 5'(HOLD);
        end else if (hold_count != 0) begin
            hold_count <= hold_count - 5'd1;
        end else if (!closing) begin
            sum          <= total;
            window_count <= window_count + 4'd1;
        end else begin
            sum          <= '0;
            window_count <= '0;
            integral     <= integral_next;
            if (step_up) begin
                phase      <= phase_next - ONE;
                hold_count <= 5'(HOLD);
            end else if (step_down) begin
                phase      <= phase_next + ONE;
                hold_count <= 5'(HOLD);
            end else phase <= phase_next;
        end

endmodule
