// Offset trim of the four slicers in turn, by successive approximation on balanced votes, ending on the nearest code.
module rx_trim #(
    parameter int DWELL_LOG2      = 3,     // word clocks on each interpolator code in the search
    parameter int HALF_DWELL_LOG2 = 6,     // and in the half step
    parameter int SETTLE          = 16,    // word clocks between a threshold change and its vote
    parameter int MIN_PAIRS       = 64,    // fewer rising or falling samples than this falls back to a plain majority
    parameter int BLANK           = 8      // word clocks left out of the half step's counts after each change of code
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] data_word,
    input  logic [15:0] edge_word,
    input  logic [15:0] next_data_word,    // the next words, from the gearbox half a word clock early
    input  logic [15:0] next_edge_word,
    output logic        rotate,             // advance both interpolators by one code
    output logic [3:0][6:0] threshold,    // de, do, ee, eo, sign and magnitude
    output logic [3:0][6:0] result,       // trimmed codes
    output logic [3:0]  under_trim,       // the slicer whose threshold is under test
    output logic        done,
    output logic [3:0]  saturated,
    output logic        majority_vote       // a vote fell back to the plain majority
);

    localparam int COUNT_WC      = 64 << DWELL_LOG2;                    // one whole turn of codes
    localparam int HALF_COUNT_WC = 64 << HALF_DWELL_LOG2;
    localparam int HALF_DWELL    = 1 << (HALF_DWELL_LOG2 - 1);
    localparam int SAMPLES       = COUNT_WC * 8;                        // one slicer's samples in a vote
    localparam int HALF_SAMPLES  = 64 * (HALF_DWELL - BLANK) * 8;       // counted at each code of the half step
    localparam int WIDTH         = $clog2(HALF_SAMPLES > SAMPLES ? HALF_SAMPLES : SAMPLES);  // counts of at most 15/16 of them
    localparam int PRODUCT       = 2 * WIDTH;
    localparam int TIMER         = $clog2(HALF_COUNT_WC);

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, WEIGHING, COMPARING} state_t;

    state_t      state;
    logic [TIMER-1:0] timer;
    logic [HALF_DWELL_LOG2-1:0] dwell, dwell_next;
    logic [1:0]  slicer;               // de, do, ee, eo in this order
    logic [2:0]  step;                 // 0 decides the sign, 1..6 the magnitude bits, 7 the half step
    logic        sign [4];
    logic [5:0]  magnitude [4];
    logic [5:0]  trial;
    logic        beyond;               // the trip lies beyond the trial code
    logic [WIDTH-1:0] rise_count [2], rise_ones [2], fall_count [2], fall_ones [2];
    logic [WIDTH:0]   all_ones [2];
    logic [PRODUCT:0] weighed_ones [2], weighed_all [2];   // high part shifts down a place a word clock
    logic [WIDTH+1:0] ones_sum [2], all_sum [2];
    logic [PRODUCT-1:0] deviation [2]; // distance of each code's vote from a tie, held in weighed_ones
    logic [PRODUCT-1:0] scale [2];     // and the count it is a fraction of, held in weighed_all
    logic        trial_raise;          // the inner code's vote, kept for the saturation flag
    logic [PRODUCT-1:0] low_sum, low_carry, high_sum, high_carry;   // cross products, carry-save
    logic [PRODUCT-1:0] low_total, low_next, high_total, high_next;
    logic [PRODUCT-1:0] low_addend, high_addend;
    logic        high_below;           // the outer code's cross product is the smaller, over the bits so far
    logic [3:0]  bit_index;
    logic [5:0]  product_bit;
    logic [1:0]  count_enable;         // the codes of the half step whose counts take this word, 1 the outer one
    logic [3:0]  previous;             // the slicer's last four samples before this word
    logic [7:0]  own [4];              // each slicer's samples of this word, oldest in bit 7
    logic [7:0]  own_next [4];         // and of the next word
    logic [15:0] rising, rising_ones, falling, falling_ones;
    logic [4:0]  word_rise, word_rise_ones, word_fall, word_fall_ones;
    logic [4:0]  next_rise, next_rise_ones, next_fall, next_fall_ones;
    logic [3:0]  own_ones, next_own_ones;
    logic        raise [2];
    logic        enough [2];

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
    // is held, and registered, so that the counters see only a register. The
    // slicer select changes only at the start of a settle, so the stale samples
    // of the slicer before are never counted.
    always_comb begin
        logic [19:0] stream;
        stream = {previous, own[slicer], own_next[slicer]};
        for (int p = 8; p >= 1; p--) begin
            rising[p-1]       = !stream[p+1] && stream[p-1];
            falling[p-1]      = stream[p+1] && !stream[p-1];
            rising_ones[p-1]  = rising[p-1] && stream[p];
            falling_ones[p-1] = falling[p-1] && stream[p];
        end
        for (int p = 13; p >= 6; p--) begin
            rising[p+2]       = !stream[p+6] && stream[p-6];
            falling[p+2]      = stream[p+6] && !stream[p-6];
            rising_ones[p+2]  = rising[p+2] && stream[p];
            falling_ones[p+2] = falling[p+2] && stream[p];
        end
    end

    rx_ones #(.WIDTH(16)) rise_tree      (.bits(rising),           .count(next_rise));
    rx_ones #(.WIDTH(16)) rise_ones_tree (.bits(rising_ones),      .count(next_rise_ones));
    rx_ones #(.WIDTH(16)) fall_tree      (.bits(falling),          .count(next_fall));
    rx_ones #(.WIDTH(16)) fall_ones_tree (.bits(falling_ones),     .count(next_fall_ones));
    rx_ones #(.WIDTH(8))  own_tree       (.bits(own_next[slicer]), .count(next_own_ones));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            word_rise      <= '0;
            word_rise_ones <= '0;
            word_fall      <= '0;
            word_fall_ones <= '0;
            own_ones       <= '0;
        end else begin
            word_rise      <= next_rise;
            word_rise_ones <= next_rise_ones;
            word_fall      <= next_fall;
            word_fall_ones <= next_fall_ones;
            own_ones       <= next_own_ones;
        end

    // Rising and falling samples weigh equally: the code goes up when
    // rise_ones/rise_count + fall_ones/fall_count exceeds one, that is when
    // rise_ones*fall_count + fall_ones*rise_count > rise_count*fall_count.
    // A trial far outside the signal leaves few transitions, and a silent input
    // none; the plain majority of all samples then gives the direction.
    always_comb
        for (int c = 0; c < 2; c++) begin
            enough[c] = rise_count[c] >= WIDTH'(MIN_PAIRS) && fall_count[c] >= WIDTH'(MIN_PAIRS);
            raise[c]  = enough[c] ? weighed_ones[c] > weighed_all[c]
                                  : all_ones[c] > ((step == 3'd7) ? (WIDTH+1)'(HALF_SAMPLES / 2) : (WIDTH+1)'(SAMPLES / 2));
        end

    // HALF-STEP SAMPLES
    // Samples taken just after the threshold moved between the two codes would
    // be counted against the wrong one, so a few word clocks after each change
    // are left out.
    // The enables are registered from the next dwell, because they fan out to
    // every count. The step only changes on the way to SETTLING, where no count
    // is enabled.
    assign dwell_next = (state == IDLE || start) ? '0 : dwell + 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count_enable <= '0;
        else if (step == 3'd7)
            for (int c = 0; c < 2; c++)
                count_enable[c] <= dwell_next[HALF_DWELL_LOG2-1] == 1'(c)
                                   && dwell_next[HALF_DWELL_LOG2-2:0] >= (HALF_DWELL_LOG2-1)'(BLANK);
        else count_enable <= 2'b01;

    // THRESHOLDS UNDER TEST
    // The successive approximation ends on the last code short of the trip. The
    // half step then alternates the threshold between that code and the next one
    // out, every half interpolator code, so that each code is counted at every
    // phase and both see the same slow drift of the phase. Each code's balanced
    // vote is kept apart and the code whose vote lies nearer a tie is taken,
    // since the rising and falling sets mirror about the offset and make that the
    // code whose threshold lies nearer the trip.
    // A search vote that errs near its trial code is mended by the half step:
    // the bits below it then end one code either side of it, and the half step
    // weighs that code against its neighbour. The search can therefore turn
    // eight times faster than the half step.
    always_comb begin
        if (step == 3'd0)
            trial = 6'd0;
        else if (step == 3'd7)
            trial = (magnitude[slicer] == 6'd63) ? 6'd63 : magnitude[slicer] + {5'd0, dwell[HALF_DWELL_LOG2-1]};
        else
            trial = magnitude[slicer] | (6'd1 << (3'd6 - step));
        beyond = sign[slicer] ? !raise[0] : raise[0];
    end

    always_comb
        for (int s = 0; s < 4; s++) begin
            result[s]     = {sign[s] && magnitude[s] != 0, magnitude[s]};
            under_trim[s] = state != IDLE && slicer == 2'(s);
            threshold[s]  = under_trim[s] ? {sign[s] && trial != 0, trial} : result[s];
        end

    // PRODUCTS OF THE COUNTS
    always_comb
        for (int c = 0; c < 2; c++) begin
            ones_sum[c]  = (WIDTH+2)'(weighed_ones[c][PRODUCT:WIDTH])
                           + (fall_count[c][0] ? (WIDTH+2)'(rise_ones[c]) : '0)
                           + (fall_ones[c][0] ? (WIDTH+2)'(rise_count[c]) : '0);
            all_sum[c]   = (WIDTH+2)'(weighed_all[c][PRODUCT:WIDTH])
                           + (fall_count[c][0] ? (WIDTH+2)'(rise_count[c]) : '0);
            deviation[c] = weighed_ones[c][PRODUCT-1:0];
            scale[c]     = weighed_all[c][PRODUCT-1:0];
        end

    // CROSS PRODUCTS
    // Each product is formed a bit of the scale at a time, least significant
    // first, in carry-save form, so a word clock costs one full adder. The
    // product bits leave at the bottom and are compared as they leave.
    always_comb begin
        low_addend  = (product_bit < 6'(PRODUCT) && scale[1][0]) ? deviation[0] : '0;
        high_addend = (product_bit < 6'(PRODUCT) && scale[0][0]) ? deviation[1] : '0;
        low_total   = low_sum ^ low_carry ^ low_addend;
        low_next    = (low_sum & low_carry) | (low_addend & (low_sum | low_carry));
        high_total  = high_sum ^ high_carry ^ high_addend;
        high_next   = (high_sum & high_carry) | (high_addend & (high_sum | high_carry));
    end

    // ROTATION
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dwell  <= '0;
            rotate <= 1'b0;
        end else begin
            rotate <= 1'b0;
            dwell  <= dwell_next;
            if (state != IDLE && !start)
                rotate <= (step == 3'd7) ? &dwell : &dwell[DWELL_LOG2-1:0];
        end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            slicer        <= '0;
            step          <= '0;
            done          <= 1'b0;
            saturated     <= '0;
            majority_vote <= 1'b0;
            bit_index     <= '0;
            product_bit   <= '0;
            previous      <= '0;
            trial_raise   <= 1'b0;
            low_sum       <= '0;
            low_carry     <= '0;
            high_sum      <= '0;
            high_carry    <= '0;
            high_below    <= 1'b0;
            for (int s = 0; s < 4; s++) begin
                sign[s]      <= 1'b0;
                magnitude[s] <= '0;
            end
            for (int c = 0; c < 2; c++) begin
                all_ones[c]     <= '0;
                rise_count[c]   <= '0;
                rise_ones[c]    <= '0;
                fall_count[c]   <= '0;
                fall_ones[c]    <= '0;
                weighed_ones[c] <= '0;
                weighed_all[c]  <= '0;
            end
        end else begin
            done     <= 1'b0;
            previous <= own[slicer][3:0];
            if (start) begin
                state         <= SETTLING;
                timer         <= TIMER'(SETTLE - 1);
                slicer        <= '0;
                step          <= '0;
                saturated     <= '0;
                majority_vote <= 1'b0;
                for (int s = 0; s < 4; s++) begin
                    sign[s]      <= 1'b0;
                    magnitude[s] <= '0;
                end
            end else case (state)
                IDLE: ;
                SETTLING: begin
                    for (int c = 0; c < 2; c++) begin
                        rise_count[c] <= '0;
                        rise_ones[c]  <= '0;
                        fall_count[c] <= '0;
                        fall_ones[c]  <= '0;
                        all_ones[c]   <= '0;
                    end
                    if (timer == 0) begin
                        state <= COUNTING;
                        timer <= (step == 3'd7) ? TIMER'(HALF_COUNT_WC - 1) : TIMER'(COUNT_WC - 1);
                    end else timer <= timer - 1'b1;
                end
                COUNTING: begin
                    for (int c = 0; c < 2; c++) begin
                        if (count_enable[c]) begin
                            rise_count[c] <= rise_count[c] + WIDTH'(word_rise);
                            rise_ones[c]  <= rise_ones[c] + WIDTH'(word_rise_ones);
                            fall_count[c] <= fall_count[c] + WIDTH'(word_fall);
                            fall_ones[c]  <= fall_ones[c] + WIDTH'(word_fall_ones);
                            all_ones[c]   <= all_ones[c] + (WIDTH+1)'(own_ones);
                        end
                        weighed_ones[c] <= '0;
                        weighed_all[c]  <= '0;
                    end
                    bit_index <= '0;
                    if (timer != 0) timer <= timer - 1'b1;
                    else state <= WEIGHING;
                end
                WEIGHING:
                    // shift-and-add products, one bit of each falling count a word
                    // clock, lowest first, so that the adders are as wide as the
                    // counts; the falling counts rotate once round and are whole again
                    if (bit_index != 4'(WIDTH)) begin
                        for (int c = 0; c < 2; c++) begin
                            weighed_ones[c] <= {ones_sum[c], weighed_ones[c][WIDTH-1:1]};
                            weighed_all[c]  <= {all_sum[c], weighed_all[c][WIDTH-1:1]};
                            fall_count[c]   <= {fall_count[c][0], fall_count[c][WIDTH-1:1]};
                            fall_ones[c]    <= {fall_ones[c][0], fall_ones[c][WIDTH-1:1]};
                        end
                        bit_index <= bit_index + 4'd1;
                    end else if (step == 3'd7) begin
                        // each code's distance from a tie as a fraction, deviation / scale
                        low_sum     <= '0;
                        low_carry   <= '0;
                        high_sum    <= '0;
                        high_carry  <= '0;
                        high_below  <= 1'b0;
                        trial_raise <= raise[0];
                        for (int c = 0; c < 2; c++) begin
                            if (!enough[c]) majority_vote <= 1'b1;
                            if (enough[c]) begin
                                weighed_ones[c] <= {1'b0, raise[c] ? deviation[c] - scale[c] : scale[c] - deviation[c]};
                                weighed_all[c]  <= {1'b0, scale[c]};
                            end else begin
                                weighed_ones[c] <= {1'b0, raise[c] ? PRODUCT'({all_ones[c], 1'b0}) - PRODUCT'(HALF_SAMPLES)
                                                                   : PRODUCT'(HALF_SAMPLES) - PRODUCT'({all_ones[c], 1'b0})};
                                weighed_all[c]  <= {1'b0, PRODUCT'(HALF_SAMPLES)};
                            end
                        end
                        product_bit <= '0;
                        state       <= COMPARING;
                    end else begin
                        if (!enough[0]) majority_vote <= 1'b1;
                        if (step == 3'd0)
                            sign[slicer] <= !raise[0];
                        else if (beyond)
                            magnitude[slicer] <= trial;
                        step  <= step + 3'd1;
                        state <= SETTLING;
                        timer <= TIMER'(SETTLE - 1);
                    end
                COMPARING:
                    // The outer code is taken when its deviation is the smaller
                    // fraction, deviation[1] * scale[0] < deviation[0] * scale[1].
                    // PRODUCT word clocks take in the scale, as many again let the
                    // upper half of each product out.
                    if (product_bit != 6'(2 * PRODUCT)) begin
                        low_sum    <= {1'b0, low_total[PRODUCT-1:1]};
                        low_carry  <= low_next;
                        high_sum   <= {1'b0, high_total[PRODUCT-1:1]};
                        high_carry <= high_next;
                        high_below <= (!high_total[0] && low_total[0])
                                      || (high_total[0] == low_total[0] && high_below);
                        if (product_bit < 6'(PRODUCT))
                            for (int c = 0; c < 2; c++)
                                weighed_all[c] <= {1'b0, weighed_all[c][0], weighed_all[c][PRODUCT-1:1]};
                        product_bit <= product_bit + 6'd1;
                    end else begin
                        if (magnitude[slicer] != 6'd63 && high_below)
                            magnitude[slicer] <= magnitude[slicer] + 6'd1;
                        saturated[slicer] <= (magnitude[slicer] == 6'd63) && (sign[slicer] ? !trial_raise : trial_raise);
                        step              <= '0;
                        if (slicer == 2'd3) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            slicer <= slicer + 2'd1;
                            state  <= SETTLING;
                            timer  <= TIMER'(SETTLE - 1);
                        end
                    end
                default: state <= IDLE;
            endcase
        end

endmodule
