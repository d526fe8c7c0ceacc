// Offset trim of the four slicers by successive approximation on balanced votes, ending on the nearest code.
module rx_trim #(
    parameter int DWELL_LOG2  = 6,     // word clocks on each interpolator code
    parameter int SETTLE      = 16,    // word clocks between a threshold change and its vote
    parameter int MIN_PAIRS   = 64,    // fewer rising or falling samples than this falls back to a plain majority
    parameter int BLANK       = 8      // word clocks left out of the half step's counts after each change of code
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] data_word,
    input  logic [15:0] edge_word,
    input  logic [15:0] next_data_word,    // the next words, from the gearbox half a word clock early
    input  logic [15:0] next_edge_word,
    output logic        rotate,             // advance both interpolators by one code
    output logic [3:0][6:0] threshold,    // de, do, ee, eo under test, sign and magnitude
    output logic [3:0][6:0] result,       // trimmed codes
    output logic        done,
    output logic [3:0]  saturated,
    output logic        majority_vote,      // a vote fell back to the plain majority
    output logic [3:0]  under_trim          // de, do, ee, eo driven by the trim
);

    assign under_trim = 4'b1111;

    localparam int COUNT_WC     = 64 << DWELL_LOG2;                         // one whole turn of codes
    localparam int HALF_DWELL   = 1 << (DWELL_LOG2 - 1);
    localparam int HALF_SAMPLES = 64 * (HALF_DWELL - BLANK) * 8;            // counted at each code of the half step

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, WEIGHING, COMPARING} state_t;

    state_t      state;
    logic [15:0] timer;
    logic [DWELL_LOG2-1:0] dwell;
    logic [2:0]  step;                 // 0 decides the sign, 1..6 the magnitude bits, 7 the half step
    logic        sign [4];
    logic [5:0]  magnitude [4];
    logic [5:0]  trial [4];
    logic [14:0] rise_count [4][2], rise_ones [4][2], fall_count [4][2], fall_ones [4][2];   // at most 30,720 a vote
    logic [30:0] weighed_ones [4][2], weighed_all [4][2];   // high part shifts down a place a word clock
    logic [16:0] ones_sum [4][2], all_sum [4][2];
    logic [15:0] all_ones [4][2];
    logic [29:0] deviation [4][2];     // distance of each code's vote from a tie, held in weighed_ones
    logic [29:0] scale [4][2];         // and the count it is a fraction of, held in weighed_all
    logic        trial_raise [4];      // the inner code's vote, kept for the saturation flag
    logic [29:0] low_sum [4], low_carry [4], high_sum [4], high_carry [4];   // cross products, carry-save
    logic [29:0] low_total [4], low_next [4], high_total [4], high_next [4];
    logic [29:0] low_addend [4], high_addend [4];
    logic        high_below [4];       // the outer code's cross product is the smaller, over the bits so far
    logic [3:0]  bit_index;
    logic [5:0]  product_bit;
    logic [DWELL_LOG2-1:0] dwell_next;
    logic [1:0]  count_enable;         // the codes of the half step whose counts take this word, 1 the outer one
    logic [11:0] previous [4];         // each slicer's last twelve samples before this word
    logic [7:0]  own [4];              // each slicer's samples of this word, oldest in bit 7
    logic [7:0]  own_next [4];         // and of the next word
    logic [15:0] rising [4], rising_ones [4], falling [4], falling_ones [4];
    logic [4:0]  word_rise [4], word_rise_ones [4], word_fall [4], word_fall_ones [4];
    logic [4:0]  next_rise [4], next_rise_ones [4], next_fall [4], next_fall_ones [4];
    logic [3:0]  own_ones [4], next_own_ones [4];
    logic        raise [4][2];
    logic        enough [4][2];
    logic [15:0] majority [2];

    // every slicer's own samples, two UI apart
    always_comb
        for (int k = 0; k < 8; k++) begin
            own[0][k] = data_word[2*k+1];
            own[1][k] = data_word[2*k];
            own[2][k] = edge_word[2*k+1];
            own[3][k] = edge_word[2*k];
            own_next[0][k] = next_data_word[2*k+1];
            own_next[1][k] = next_data_word[2*k];
            own_next[2][k] = next_edge_word[2*k+1];
            own_next[3][k] = next_edge_word[2*k];
        end

    // TRANSITION SAMPLES
    // A sample whose own neighbours go from 0 to 1 sits on a rising transition,
    // and from 1 to 0 on a falling one. Whether a sample counts depends on its
    // neighbours only, never on its own value, and only the slicer's own
    // threshold takes part, so the two sets are mirror images about its offset
    // whatever the other slicers are set to.
    // Every sample is counted twice, with its neighbours two UI away and with
    // them twelve UI away. PRBS7 is not its own complement beyond seven bits,
    // and with one spacing the sets' centre moved off the offset by up to half
    // a step on the committed block data, by at most a sixth with both.
    // The next word's counts are formed from the gearbox's word while this word
    // is held, and registered, so that the counters see only a register.
    always_comb
        for (int s = 0; s < 4; s++) begin
            logic [19:0] stream;
            stream = {previous[s][3:0], own[s], own_next[s]};
            for (int p = 8; p >= 1; p--) begin
                rising[s][p-1]       = !stream[p+1] && stream[p-1];
                falling[s][p-1]      = stream[p+1] && !stream[p-1];
                rising_ones[s][p-1]  = rising[s][p-1] && stream[p];
                falling_ones[s][p-1] = falling[s][p-1] && stream[p];
            end
            for (int p = 13; p >= 6; p--) begin
                rising[s][p+2]       = !stream[p+6] && stream[p-6];
                falling[s][p+2]      = stream[p+6] && !stream[p-6];
                rising_ones[s][p+2]  = rising[s][p+2] && stream[p];
                falling_ones[s][p+2] = falling[s][p+2] && stream[p];
            end
        end

    for (genvar s = 0; s < 4; s++) begin : counts
        rx_ones #(.WIDTH(16)) rise_tree      (.bits(rising[s]),       .count(next_rise[s]));
        rx_ones #(.WIDTH(16)) rise_ones_tree (.bits(rising_ones[s]),  .count(next_rise_ones[s]));
        rx_ones #(.WIDTH(16)) fall_tree      (.bits(falling[s]),      .count(next_fall[s]));
        rx_ones #(.WIDTH(16)) fall_ones_tree (.bits(falling_ones[s]), .count(next_fall_ones[s]));
        rx_ones #(.WIDTH(8))  own_tree       (.bits(own_next[s]),     .count(next_own_ones[s]));
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            for (int s = 0; s < 4; s++) begin
                word_rise[s]      <= '0;
                word_rise_ones[s] <= '0;
                word_fall[s]      <= '0;
                word_fall_ones[s] <= '0;
                own_ones[s]       <= '0;
            end
        else
            for (int s = 0; s < 4; s++) begin
                word_rise[s]      <= next_rise[s];
                word_rise_ones[s] <= next_rise_ones[s];
                word_fall[s]      <= next_fall[s];
                word_fall_ones[s] <= next_fall_ones[s];
                own_ones[s]       <= next_own_ones[s];
            end

    // Rising and falling samples weigh equally: the code goes up when
    // rise_ones/rise_count + fall_ones/fall_count exceeds one, that is when
    // rise_ones*fall_count + fall_ones*rise_count > rise_count*fall_count.
    // A trial far outside the signal leaves few transitions, and a silent input
    // none; the plain majority of all samples then gives the direction.
    assign majority[0] = (step == 3'd7) ? 16'(HALF_SAMPLES / 2) : 16'(COUNT_WC * 8 / 2);
    assign majority[1] = 16'(HALF_SAMPLES / 2);

    always_comb
        for (int s = 0; s < 4; s++)
            for (int c = 0; c < 2; c++) begin
                enough[s][c] = rise_count[s][c] >= 15'(MIN_PAIRS) && fall_count[s][c] >= 15'(MIN_PAIRS);
                raise[s][c]  = enough[s][c] ? weighed_ones[s][c] > weighed_all[s][c]
                                            : all_ones[s][c] > majority[c];
            end

    // HALF-STEP SAMPLES
    // Samples taken just after the threshold moved between the two codes would
    // be counted against the wrong one, so a few word clocks after each change
    // are left out.
    // The enables are registered from the next dwell, because they fan out to
    // every count. The step only changes on the way to SETTLING, where no count
    // is enabled.
    assign dwell_next = (state == IDLE) ? '0 : dwell + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count_enable <= '0;
        else if (step == 3'd7)
            for (int c = 0; c < 2; c++)
                count_enable[c] <= dwell_next[DWELL_LOG2-1] == 1'(c)
                                   && dwell_next[DWELL_LOG2-2:0] >= (DWELL_LOG2-1)'(BLANK);
        else count_enable <= 2'b01;

    // THRESHOLDS UNDER TEST
    // The successive approximation ends on the last code short of the trip. The
    // half step then alternates the threshold between that code and the next one
    // out, every half interpolator code, so that each code is counted at every
    // phase. Each code's balanced vote is kept apart and the code whose vote lies
    // nearer a tie is taken, since the rising and falling sets mirror about the
    // offset and make that the code whose threshold lies nearer the trip. A
    // pooled vote would weigh the codes by their counts of transitions, which on
    // a silent input come almost all from the code inside the noise.
    always_comb
        for (int s = 0; s < 4; s++) begin
            if (step == 3'd0)
                trial[s] = 6'd0;
            else if (step == 3'd7)
                trial[s] = (magnitude[s] == 6'd63) ? 6'd63 : magnitude[s] + {5'd0, dwell[DWELL_LOG2-1]};
            else
                trial[s] = magnitude[s] | (6'd1 << (3'd6 - step));
            threshold[s] = {sign[s] && trial[s] != 0, trial[s]};
            result[s]    = {sign[s] && magnitude[s] != 0, magnitude[s]};
        end

    // PRODUCTS OF THE COUNTS
    always_comb
        for (int s = 0; s < 4; s++)
            for (int c = 0; c < 2; c++) begin
                ones_sum[s][c] = 17'(weighed_ones[s][c][30:15])
                                 + (fall_count[s][c][0] ? 17'(rise_ones[s][c]) : 17'd0)
                                 + (fall_ones[s][c][0] ? 17'(rise_count[s][c]) : 17'd0);
                all_sum[s][c]  = 17'(weighed_all[s][c][30:15])
                                 + (fall_count[s][c][0] ? 17'(rise_count[s][c]) : 17'd0);
            end

    always_comb
        for (int s = 0; s < 4; s++)
            for (int c = 0; c < 2; c++) begin
                deviation[s][c] = weighed_ones[s][c][29:0];
                scale[s][c]     = weighed_all[s][c][29:0];
            end

    // CROSS PRODUCTS
    // Each product is formed a bit of the scale at a time, least significant
    // first, in carry-save form, so a word clock costs one full adder. The
    // product bits leave at the bottom and are compared as they leave.
    always_comb
        for (int s = 0; s < 4; s++) begin
            low_addend[s]  = (product_bit < 6'd30 && scale[s][1][0]) ? deviation[s][0] : 30'd0;
            high_addend[s] = (product_bit < 6'd30 && scale[s][0][0]) ? deviation[s][1] : 30'd0;
            low_total[s]   = low_sum[s] ^ low_carry[s] ^ low_addend[s];
            low_next[s]    = (low_sum[s] & low_carry[s]) | (low_addend[s] & (low_sum[s] | low_carry[s]));
            high_total[s]  = high_sum[s] ^ high_carry[s] ^ high_addend[s];
            high_next[s]   = (high_sum[s] & high_carry[s]) | (high_addend[s] & (high_sum[s] | high_carry[s]));
        end

    // ROTATION
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dwell  <= '0;
            rotate <= 1'b0;
        end else begin
            rotate <= 1'b0;
            if (state == IDLE) dwell <= '0;
            else begin
                dwell  <= dwell + 1'b1;
                rotate <= &dwell;
            end
        end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            step       <= '0;
            done       <= 1'b0;
            saturated  <= '0;
            majority_vote <= 1'b0;
            bit_index  <= '0;
            product_bit <= '0;
            for (int s = 0; s < 4; s++) begin
                sign[s]         <= 1'b0;
                magnitude[s]    <= '0;
                previous[s]     <= '0;
                low_sum[s]      <= '0;
                trial_raise[s]  <= 1'b0;
                low_carry[s]    <= '0;
                high_sum[s]     <= '0;
                high_carry[s]   <= '0;
                high_below[s]   <= 1'b0;
                for (int c = 0; c < 2; c++) begin
                    all_ones[s][c]     <= '0;
                    rise_count[s][c]   <= '0;
                    rise_ones[s][c]    <= '0;
                    fall_count[s][c]   <= '0;
                    fall_ones[s][c]    <= '0;
                    weighed_ones[s][c] <= '0;
                    weighed_all[s][c]  <= '0;
                end
            end
        end else begin
            done <= 1'b0;
            for (int s = 0; s < 4; s++) previous[s] <= {previous[s][3:0], own[s]};
            case (state)
                IDLE:
                    if (start) begin
                        state      <= SETTLING;
                        timer      <= 16'(SETTLE - 1);
                        step       <= '0;
                        saturated  <= '0;
                        majority_vote <= 1'b0;
                        for (int s = 0; s < 4; s++) begin
                            sign[s]      <= 1'b0;
                            magnitude[s] <= '0;
                        end
                    end
                SETTLING: begin
                    for (int s = 0; s < 4; s++)
                        for (int c = 0; c < 2; c++) begin
                            rise_count[s][c] <= '0;
                            rise_ones[s][c]  <= '0;
                            fall_count[s][c] <= '0;
                            fall_ones[s][c]  <= '0;
                            all_ones[s][c]   <= '0;
                        end
                    if (timer == 0) begin
                        state <= COUNTING;
                        timer <= 16'(COUNT_WC - 1);
                    end else timer <= timer - 16'd1;
                end
                COUNTING: begin
                    for (int s = 0; s < 4; s++) begin
                        // each code's counts add up on their own registers, so that the
                        // code only enables them and no select sits before the adders
                        for (int c = 0; c < 2; c++) begin
                            if (count_enable[c]) begin
                                rise_count[s][c] <= rise_count[s][c] + 15'(word_rise[s]);
                                rise_ones[s][c]  <= rise_ones[s][c] + 15'(word_rise_ones[s]);
                                fall_count[s][c] <= fall_count[s][c] + 15'(word_fall[s]);
                                fall_ones[s][c]  <= fall_ones[s][c] + 15'(word_fall_ones[s]);
                                all_ones[s][c]   <= all_ones[s][c] + 16'(own_ones[s]);
                            end
                            weighed_ones[s][c] <= '0;
                            weighed_all[s][c]  <= '0;
                        end
                    end
                    bit_index <= '0;
                    if (timer != 0) timer <= timer - 16'd1;
                    else state <= WEIGHING;
                end
                WEIGHING:
                    // shift-and-add products, one bit of each falling count a word
                    // clock, lowest first, so that the adders are as wide as the
                    // counts; the falling counts rotate once round and are whole again
                    if (bit_index != 4'd15) begin
                        for (int s = 0; s < 4; s++)
                            for (int c = 0; c < 2; c++) begin
                                weighed_ones[s][c] <= {ones_sum[s][c], weighed_ones[s][c][14:1]};
                                weighed_all[s][c]  <= {all_sum[s][c], weighed_all[s][c][14:1]};
                                fall_count[s][c]   <= {fall_count[s][c][0], fall_count[s][c][14:1]};
                                fall_ones[s][c]    <= {fall_ones[s][c][0], fall_ones[s][c][14:1]};
                            end
                        bit_index <= bit_index + 4'd1;
                    end else if (step == 3'd7) begin
                        // each code's distance from a tie as a fraction, deviation / scale
                        for (int s = 0; s < 4; s++) begin
                            low_sum[s]    <= '0;
                            low_carry[s]  <= '0;
                            high_sum[s]   <= '0;
                            high_carry[s] <= '0;
                            high_below[s] <= 1'b0;
                            trial_raise[s] <= raise[s][0];
                            for (int c = 0; c < 2; c++) begin
                                if (!enough[s][c]) majority_vote <= 1'b1;
                                if (enough[s][c]) begin
                                    weighed_ones[s][c] <= {1'b0, raise[s][c] ? weighed_ones[s][c][29:0] - weighed_all[s][c][29:0]
                                                                             : weighed_all[s][c][29:0] - weighed_ones[s][c][29:0]};
                                    weighed_all[s][c]  <= {1'b0, weighed_all[s][c][29:0]};
                                end else begin
                                    weighed_ones[s][c] <= {1'b0, raise[s][c] ? 30'({all_ones[s][c], 1'b0}) - 30'(HALF_SAMPLES)
                                                                             : 30'(HALF_SAMPLES) - 30'({all_ones[s][c], 1'b0})};
                                    weighed_all[s][c]  <= {1'b0, 30'(HALF_SAMPLES)};
                                end
                            end
                        end
                        product_bit <= '0;
                        state       <= COMPARING;
                    end else begin
                        for (int s = 0; s < 4; s++) begin
                            if (!enough[s][0]) majority_vote <= 1'b1;
                            if (step == 3'd0)
                                sign[s] <= !raise[s][0];
                            else if (sign[s] ? !raise[s][0] : raise[s][0])
                                magnitude[s] <= trial[s];
                        end
                        step  <= step + 3'd1;
                        state <= SETTLING;
                        timer <= 16'(SETTLE - 1);
                    end
                COMPARING:
                    // The outer code is taken when its deviation is the smaller
                    // fraction, deviation[1] * scale[0] < deviation[0] * scale[1].
                    // Thirty word clocks take in the scale, thirty more let the
                    // upper half of each product out.
                    if (product_bit != 6'd60) begin
                        for (int s = 0; s < 4; s++) begin
                            low_sum[s]    <= {1'b0, low_total[s][29:1]};
                            low_carry[s]  <= low_next[s];
                            high_sum[s]   <= {1'b0, high_total[s][29:1]};
                            high_carry[s] <= high_next[s];
                            high_below[s] <= (!high_total[s][0] && low_total[s][0])
                                             || (high_total[s][0] == low_total[s][0] && high_below[s]);
                            if (product_bit < 6'd30)
                                for (int c = 0; c < 2; c++)
                                    weighed_all[s][c] <= {1'b0, weighed_all[s][c][0], weighed_all[s][c][29:1]};
                        end
                        product_bit <= product_bit + 6'd1;
                    end else begin
                        for (int s = 0; s < 4; s++) begin
                            if (magnitude[s] != 6'd63 && high_below[s])
                                magnitude[s] <= magnitude[s] + 6'd1;
                            saturated[s] <= (magnitude[s] == 6'd63) && (sign[s] ? !trial_raise[s] : trial_raise[s]);
                        end
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                default: state <= IDLE;
            endcase
        end

endmodule
