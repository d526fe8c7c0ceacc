// Alexander votes and second-order loop filter of the clock recovery.
module rx_cdr #(
    parameter int WINDOW = 4,      // word clocks summed into one vote
    parameter int HOLD   = 12,     // word clocks ignored after a code step
    parameter int KP     = 1024,   // proportional step, 1/4096 code (a quarter code)
    parameter int KI     = 8,      // integral step, 1/4096 code
    parameter int IMAX   = 256     // integral clamp, 1/4096 code
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        clear,
    input  logic [15:0] data_word,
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
    logic [4:0]  early_count, late_count, change_count;
    logic signed [5:0]  net;
    logic signed [5:0]  vote;
    logic signed [8:0]  sum, total;
    logic [3:0]  window_count;
    logic [4:0]  hold_count;
    logic signed [13:0] phase;
    logic signed [13:0] phase_next;
    logic signed [10:0] integral, integral_next;
    logic signed [1:0]  direction;
    logic        closing;

    assign data_ext = {data_last, data_word};
    assign edge_ext = {edge_last, edge_word};

    // VOTES
    // a transition from a to b with edge sample e: e == a is early (code up)
    always_comb begin
        early_count  = '0;
        late_count   = '0;
        change_count = '0;
        for (int k = 16; k >= 1; k--) begin
            if (data_ext[k] != data_ext[k-1]) begin
                change_count = change_count + 5'd1;
                if (edge_ext[k] == data_ext[k]) early_count = early_count + 5'd1;
                else                            late_count  = late_count + 5'd1;
            end
        end
    end

    assign net = $signed({1'b0, early_count}) - $signed({1'b0, late_count});

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data_last   <= 1'b0;
            edge_last   <= 1'b0;
            vote        <= '0;
            transitions <= '0;
        end else begin
            data_last   <= data_word[0];
            edge_last   <= edge_word[0];
            vote        <= net;
            transitions <= change_count;
        end

    // FILTER
    assign total     = sum + 9'(vote);
    assign direction = (total > 0) ? 2'sd1 : (total < 0) ? -2'sd1 : 2'sd0;

    always_comb begin
        integral_next = integral;
        if (direction > 0 && integral < LIMIT)  integral_next = integral + STEP;
        if (direction < 0 && integral > -LIMIT) integral_next = integral - STEP;
        phase_next = phase;
        if (direction != 0)
            phase_next = phase + ((direction > 0) ? GAIN : -GAIN) + 14'(integral_next);
    end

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
