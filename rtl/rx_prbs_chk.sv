// Self-locking PRBS7/PRBS31 checker of either polarity that refuses a stream without transitions.
module rx_prbs_chk #(
    parameter int CLEAN_WORDS = 8,    // error-free words needed to lock
    parameter int RUN_LIMIT   = 64,   // longest run of equal bits accepted
    parameter int LOSS_ERRORS = 32    // errors in 16 words that drop the lock
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        resync,
    input  logic        hold,          // keep the lock through an error burst
    input  logic [15:0] word,
    output logic        locked,
    output logic        order31,
    output logic        inverted,      // locked to the complement of the sequence
    output logic [4:0]  errors         // against the free-running reference, while locked
);

    logic [30:0] received;           // bit 0 newest
    logic [30:0] reference;
    logic [46:0] stream, predicted;
    logic [15:0] fail7, fail31, mismatch;
    logic [3:0]  clean7, clean31, clean7_inverted, clean31_inverted;
    logic        lock7, lock31;
    logic [6:0]  run;
    logic [6:0]  run_next;
    logic [7:0]  run_longer;
    logic [14:0] same;               // bit m: word bits m and m+1 equal
    logic [3:0]  ending;
    logic        whole_word;
    logic        last_bit;
    logic [3:0]  loss_words;
    logic [9:0]  loss_count;
    logic [9:0]  loss_margin;
    logic        burst;
    logic [4:0]  mismatch_count;
    logic        no_transition;

    assign stream = {received, word};

    // self-synchronising checks on the received bits
    always_comb
        for (int m = 0; m < 16; m++) begin
            fail7[m]  = stream[m] ^ stream[m+7] ^ stream[m+6];
            fail31[m] = stream[m] ^ stream[m+31] ^ stream[m+28];
        end

    // An inverted line fails every check of either recurrence, because each
    // check takes three bits. The complement also obeys the recurrence with a
    // constant one added, so the reference runs on the bits as received.
    function automatic logic [3:0] counted(input logic [3:0] clean, input logic pass);
        if (!pass) return 4'd0;
        return (clean == 4'(CLEAN_WORDS)) ? clean : clean + 4'd1;
    endfunction

    assign lock7  = (clean7 == 4'(CLEAN_WORDS)) || (clean7_inverted == 4'(CLEAN_WORDS));
    assign lock31 = (clean31 == 4'(CLEAN_WORDS)) || (clean31_inverted == 4'(CLEAN_WORDS));

    // free-running reference
    always_comb begin
        predicted = {reference, 16'd0};
        for (int m = 15; m >= 0; m--)
            predicted[m] = (order31 ? predicted[m+31] ^ predicted[m+28]
                                    : predicted[m+7] ^ predicted[m+6]) ^ inverted;
        mismatch = predicted[15:0] ^ word;
    end

    rx_ones mismatch_ones (.bits(mismatch), .count(mismatch_count));

    // RUN LENGTH
    // The run at the newest end of the word is one more than the count of equal
    // neighbours from bit 0 up, found by halving. A word of one value continues
    // the run from the previous word, saturating at 127.
    assign same = ~(word[15:1] ^ word[14:0]);

    always_comb begin
        logic [15:0] rest;
        rest   = {1'b0, same};
        ending = '0;
        if (&rest[7:0]) begin ending[3] = 1'b1; rest = rest >> 8; end
        if (&rest[3:0]) begin ending[2] = 1'b1; rest = rest >> 4; end
        if (&rest[1:0]) begin ending[1] = 1'b1; rest = rest >> 2; end
        if (rest[0])    ending[0] = 1'b1;
    end

    assign run_longer = {1'b0, run} + 8'd16;
    always_comb
        if (whole_word)
            run_next = run_longer[7] ? 7'd127 : run_longer[6:0];
        else run_next = 7'(ending) + 7'd1;

    // The limit is judged from the held run and the word's own run in parallel,
    // because a run reaches it only through words of one value.
    assign whole_word    = (&same) && (word[0] == last_bit);
    assign no_transition = whole_word ? (run_longer[7] || run_longer[6:0] >= 7'(RUN_LIMIT))
                                      : (7'(ending) + 7'd1 >= 7'(RUN_LIMIT));

    // The loss window counts the registered errors, a word behind the words
    // themselves, so that the error count of a word meets no adder in its own
    // word clock.
    assign loss_margin = 10'(LOSS_ERRORS) - loss_count;
    assign burst       = loss_count > 10'(LOSS_ERRORS) || 10'(errors) > loss_margin;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            received     <= '0;
            reference    <= '0;
            last_bit     <= 1'b0;
            run          <= '0;
            clean7       <= '0;
            clean31      <= '0;
            clean7_inverted  <= '0;
            clean31_inverted <= '0;
            locked       <= 1'b0;
            order31      <= 1'b0;
            inverted     <= 1'b0;
            errors       <= '0;
            loss_words   <= '0;
            loss_count   <= '0;
        end else begin
            received     <= stream[30:0];
            last_bit     <= word[0];
            run          <= run_next;
            errors       <= '0;
            if (resync || no_transition) begin
                locked           <= 1'b0;
                clean7           <= '0;
                clean31          <= '0;
                clean7_inverted  <= '0;
                clean31_inverted <= '0;
            end else if (!locked) begin
                clean7           <= counted(clean7, fail7 == '0);
                clean31          <= counted(clean31, fail31 == '0);
                clean7_inverted  <= counted(clean7_inverted, &fail7);
                clean31_inverted <= counted(clean31_inverted, &fail31);
                if (lock7) begin
                    locked   <= 1'b1;
                    order31  <= 1'b0;
                    inverted <= (clean7 != 4'(CLEAN_WORDS));
                end else if (lock31) begin
                    locked   <= 1'b1;
                    order31  <= 1'b1;
                    inverted <= (clean31 != 4'(CLEAN_WORDS));
                end
                reference  <= stream[30:0];
                loss_words <= '0;
                loss_count <= '0;
            end else begin
                reference <= predicted[30:0];
                errors    <= mismatch_count;
                // drop the lock on a burst, as after a bit slip
                loss_words <= loss_words + 4'd1;
                if (loss_words == 4'd15) begin
                    loss_count <= '0;
                    if (!hold && burst) begin
                        locked           <= 1'b0;
                        clean7           <= '0;
                        clean31          <= '0;
                        clean7_inverted  <= '0;
                        clean31_inverted <= '0;
                    end
                end else loss_count <= loss_count + 10'(errors);
            end
        end

endmodule
