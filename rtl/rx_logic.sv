// Receiver lane logic: gearbox, clock recovery, data-delay loop, training, PRBS and registers.
module rx_logic (
    input  logic        clk_1g5,
    input  logic        rst_n,
    input  logic [3:0]  d_even,
    input  logic [3:0]  d_odd,
    input  logic [3:0]  e_even,
    input  logic [3:0]  e_odd,
    output logic [1:0]  ctle,
    output logic [3:0]  dly,
    output logic [4:0]  tap,
    output logic [6:0]  thde,
    output logic [6:0]  thdo,
    output logic [6:0]  thee,
    output logic [6:0]  theo,
    output logic [3:0]  dsela,
    output logic [3:0]  dselb,
    output logic [3:0]  esela,
    output logic [3:0]  eselb,
    output logic [7:0]  dwb,
    output logic [7:0]  ewb,
    output logic        clk_word,
    output logic [15:0] word,
    input  logic [5:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        locked,
    output logic        trained
);

    // CLOCKS AND RESET
    // The gearbox's synchroniser releases the word-clock domain a clk_1g5 period
    // before the word clock's first rising edge. Its assertion needs no clock,
    // which presets the interpolators before any clock runs.
    logic [15:0] data_word_fast, edge_word_fast;
    logic        rst_word_n;
    logic        word_load, rst_fast_n;

    rx_gearbox gearbox (
        .clk_1g5, .rst_n, .d_even, .d_odd, .e_even, .e_odd,
        .clk_word, .word_load, .rst_fast_n, .rst_word_n,
        .data_word(data_word_fast),
        .edge_word(edge_word_fast)
    );


    // WORD CAPTURE
    logic [15:0] data_word, edge_word;

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            data_word <= '0;
            edge_word <= '0;
        end else begin
            data_word <= data_word_fast;
            edge_word <= edge_word_fast;
        end

    // REGISTERS
    logic        start, freeze, manual, prbs_loopback, prbs_order31, clear_counters;
    logic [3:0]  lock_interval_log2;
    logic [5:0]  squelch;
    logic [1:0]  manual_ctle;
    logic [2:0]  manual_delay;
    logic [4:0]  manual_tap;
    logic [5:0]  manual_phase;
    logic [3:0][6:0] manual_threshold;
    logic [5:0]  manual_separation;
    logic [13:0] flags;
    logic [3:0]  trim_flags;
    logic [3:0]  state_code;
    logic [2:0]  delay;
    logic [5:0]  dlev;
    logic [3:0][6:0] trim_code;
    logic [3:0][6:0] threshold;
    logic [5:0]  data_code, edge_code, separation;
    logic [15:0] prbs_errors;
    logic [15:0] coarse_before, coarse_after;
    logic [31:0] train_time;
    logic [3:0][5:0] eye_width;
    logic [9:0]  dil_mean, dil_start_mean;
    logic        dil_measured;
    logic [7:0]  dil_dither;
    logic [6:0]  dil_distance;
    logic        dil_move_up, dil_clear, dil_done, dil_start;
    logic        checker_locked, checker_order31, checker_inverted, line_inverted;
    logic [4:0]  checker_errors;
    logic        holding, lost_lock, lost_signal, prbs_unlocked;
    logic [15:0] unlocked_time;
    logic [3:0]  retries;

    rx_regs regs (
        .clk(clk_word), .rst_n(rst_word_n),
        .address(reg_addr), .write(reg_write), .write_data(reg_wdata), .read_data(reg_rdata),
        .start, .freeze, .manual, .prbs_loopback, .prbs_order31, .clear_counters,
        .lock_interval_log2, .squelch, .manual_ctle, .manual_delay, .manual_tap,
        .manual_phase, .manual_threshold, .manual_separation,
        .flags, .trim_flags, .state_code,
        .prbs_locked(checker_locked), .prbs_locked_order31(checker_order31), .line_inverted,
        .ctle, .delay, .tap, .dlev, .trim_code, .data_code, .edge_code, .separation,
        .prbs_errors, .coarse_before, .coarse_after, .train_time, .eye_width,
        .dil_mean, .dil_start_mean, .dil_dither, .dil_distance, .dil_move_up,
        .lost_lock, .lost_signal, .prbs_unlocked, .unlocked_time, .retries
    );

    // CLOCK RECOVERY
    logic       cdr_run, cdr_clear, step_up, step_down;
    logic [4:0] transitions;
    logic       lock_run, interval_end, lock_in, few_transitions;

    rx_cdr cdr (
        .clk(clk_word), .clk_fast(clk_1g5), .load(word_load), .rst_n(rst_word_n), .rst_fast_n,
        .run(cdr_run), .clear(cdr_clear),
        .data_word(data_word_fast), .edge_word(edge_word_fast),
        .step_up, .step_down, .transitions
    );

    rx_lockdet lockdet (
        .clk(clk_word), .rst_n(rst_word_n), .run(lock_run), .code(data_code), .transitions,
        .interval_log2(lock_interval_log2), .interval_end, .in_lock(lock_in), .few_transitions
    );

    // INTERPOLATORS
    logic       data_coarse_step, edge_coarse_step, data_settled, edge_settled;

    rx_pi #(.PRESET_PAIR(3'd0)) data_pi (
        .clk(clk_word), .rst_n(rst_word_n), .target(data_code),
        .sela(dsela), .selb(dselb), .wb(dwb),
        .coarse_step(data_coarse_step), .settled(data_settled)
    );

    rx_pi #(.PRESET_PAIR(3'd2)) edge_pi (
        .clk(clk_word), .rst_n(rst_word_n), .target(edge_code),
        .sela(esela), .selb(eselb), .wb(ewb),
        .coarse_step(edge_coarse_step), .settled(edge_settled)
    );

    // TRAINING ENGINES
    logic       trim_start, trim_done, trim_rotate, trim_majority_vote;
    logic [3:0][6:0] trim_threshold;
    logic [3:0][6:0] trim_result;
    logic [3:0] trim_saturated;
    logic [3:0] under_trim;
    logic       detect_start, detect_done, detect_rotate, detect_found, detect_swapped,
                detect_on_data;
    logic       adapt_start, adapt_done, adapt_saturated;
    logic [4:0] adapt_tap_start, adapt_tap;
    logic [5:0] adapt_dlev_start, adapt_dlev_max, adapt_dlev;
    logic       scan_start, scan_busy, scan_done, scan_no_sync, scan_resync;
    logic signed [5:0] scan_offset;
    logic [5:0] scan_width;

    // ENGINE CLOCK GATES
    // Each engine's clock runs from its start pulse to the word clock after its done
    // pulse, which clears done and any rotate, so its outputs hold idle values while
    // gated. Every engine reads its start only in its idle state. The words into an
    // engine are held at zero while its clock is off, so its adder trees stop
    // switching with the line. An engine sees the words on every edge it is clocked.
    logic trim_busy, detect_busy, adapt_busy, scan_running, dil_busy;
    logic trim_enable, detect_enable, adapt_enable, scan_enable, dil_enable;
    logic clk_trim, clk_detect, clk_adapt, clk_scan, clk_dil, clk_generator;
    logic [15:0] trim_data_word, trim_edge_word, trim_next_data_word, trim_next_edge_word;
    logic [15:0] detect_word, adapt_data_word, adapt_edge_word;

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            trim_busy    <= 1'b0;
            detect_busy  <= 1'b0;
            adapt_busy   <= 1'b0;
            scan_running <= 1'b0;
            dil_busy     <= 1'b0;
        end else begin
            trim_busy    <= trim_start   || (trim_busy    && !trim_done);
            detect_busy  <= detect_start || (detect_busy  && !detect_done);
            adapt_busy   <= adapt_start  || (adapt_busy   && !adapt_done);
            scan_running <= scan_start   || (scan_running && !scan_done);
            dil_busy     <= dil_start    || (dil_busy     && !dil_done);
        end

    assign trim_enable   = trim_start   || trim_busy;
    assign detect_enable = detect_start || detect_busy;
    assign adapt_enable  = adapt_start  || adapt_busy;
    assign scan_enable   = scan_start   || scan_running;
    assign dil_enable    = dil_start    || dil_busy;

    rx_clock_gate trim_gate   (.clk(clk_word), .enable(trim_enable),   .gated_clk(clk_trim));
    rx_clock_gate detect_gate (.clk(clk_word), .enable(detect_enable), .gated_clk(clk_detect));
    rx_clock_gate adapt_gate  (.clk(clk_word), .enable(adapt_enable),  .gated_clk(clk_adapt));
    rx_clock_gate scan_gate   (.clk(clk_word), .enable(scan_enable),   .gated_clk(clk_scan));
    rx_clock_gate dil_gate    (.clk(clk_word), .enable(dil_enable),    .gated_clk(clk_dil));

    assign trim_data_word      = data_word      & {16{trim_enable}};
    assign trim_edge_word      = edge_word      & {16{trim_enable}};
    assign trim_next_data_word = data_word_fast & {16{trim_enable}};
    assign trim_next_edge_word = edge_word_fast & {16{trim_enable}};
    assign detect_word         = (detect_on_data ? data_word : edge_word) & {16{detect_enable}};
    assign adapt_data_word     = data_word      & {16{adapt_enable}};
    assign adapt_edge_word     = edge_word      & {16{adapt_enable}};

    rx_trim trim (
        .clk(clk_trim), .rst_n(rst_word_n), .start(trim_start),
        .data_word(trim_data_word), .edge_word(trim_edge_word),
        .next_data_word(trim_next_data_word), .next_edge_word(trim_next_edge_word),
        .rotate(trim_rotate), .threshold(trim_threshold), .result(trim_result),
        .done(trim_done), .saturated(trim_saturated), .majority_vote(trim_majority_vote),
        .under_trim
    );

    rx_detect detect (
        .clk(clk_detect), .rst_n(rst_word_n), .start(detect_start), .word(detect_word),
        .swapped(detect_swapped), .rotate(detect_rotate), .done(detect_done),
        .detected(detect_found)
    );

    rx_adapt adapt (
        .clk(clk_adapt), .rst_n(rst_word_n), .start(adapt_start),
        .tap_start(adapt_tap_start), .dlev_start(adapt_dlev_start), .dlev_max(adapt_dlev_max),
        .data_word(adapt_data_word), .edge_word(adapt_edge_word), .tap(adapt_tap), .dlev(adapt_dlev),
        .done(adapt_done), .saturated(adapt_saturated)
    );

    rx_scan scan (
        .clk(clk_scan), .rst_n(rst_word_n), .start(scan_start),
        .checker_locked, .errors(checker_errors), .resync(scan_resync), .offset(scan_offset),
        .width(scan_width), .busy(scan_busy), .done(scan_done), .no_sync(scan_no_sync)
    );

    rx_dil dil (
        .clk(clk_dil), .rst_n(rst_word_n), .start(dil_start), .code(data_code),
        .interval_log2(lock_interval_log2), .done(dil_done),
        .mean(dil_mean), .dither(dil_dither), .distance(dil_distance),
        .move_up(dil_move_up), .clear(dil_clear)
    );

    rx_seq seq (
        .clk(clk_word), .rst_n(rst_word_n),
        .start, .manual, .clear_counters, .freeze, .squelch, .interval_log2(lock_interval_log2),
        .manual_ctle, .manual_delay, .manual_tap, .manual_phase, .manual_threshold,
        .manual_separation,
        .trim_start, .trim_done, .trim_rotate, .trim_threshold, .trim_result,
        .trim_saturated, .trim_majority_vote, .under_trim,
        .detect_start, .detect_done, .detect_rotate, .detect_found, .detect_swapped,
        .detect_on_data,
        .cdr_run, .cdr_clear, .cdr_step_up(step_up), .cdr_step_down(step_down),
        .lock_run, .lock_interval_end(interval_end), .lock_in, .lock_few_transitions(few_transitions),
        .data_settled, .edge_settled, .coarse_step(data_coarse_step || edge_coarse_step),
        .adapt_start, .adapt_tap_start, .adapt_dlev_start, .adapt_dlev_max,
        .adapt_done, .adapt_tap, .adapt_dlev, .adapt_saturated,
        .scan_start, .scan_done, .scan_offset, .scan_width, .scan_no_sync,
        .dil_start, .dil_done, .dil_clear, .dil_move_up,
        .checker_locked, .prbs_loopback,
        .ctle, .delay, .tap, .threshold, .data_code, .edge_code,
        .locked, .trained, .flags, .trim_flags, .state_code, .trim_code, .dlev, .separation,
        .eye_width, .coarse_before, .coarse_after, .train_time,
        .holding, .lost_lock, .lost_signal, .prbs_unlocked, .unlocked_time, .retries
    );

    assign thde = threshold[0];
    assign thdo = threshold[1];
    assign thee = threshold[2];
    assign theo = threshold[3];
    assign dly  = 4'((5'd1 << delay) - 5'd1);

    // lock point before the first delay notch
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            dil_measured   <= 1'b0;
            dil_start_mean <= '0;
        end else if (start) dil_measured <= 1'b0;
        else if (dil_done && !dil_measured) begin
            dil_measured   <= 1'b1;
            dil_start_mean <= dil_mean;
        end

    // PRBS
    logic [15:0] generated, checked;

    // The generator only feeds the checker in loopback, so it stops outside it.
    rx_clock_gate generator_gate (.clk(clk_word), .enable(prbs_loopback), .gated_clk(clk_generator));

    rx_prbs_gen generator (
        .clk(clk_generator), .rst_n(rst_word_n), .order31(prbs_order31), .word(generated)
    );

    assign checked = prbs_loopback ? generated : data_word;

    rx_prbs_chk prbs_checker (
        .clk(clk_word), .rst_n(rst_word_n), .resync(scan_resync), .word(checked),
        .hold(scan_busy), .locked(checker_locked), .order31(checker_order31),
        .inverted(checker_inverted), .errors(checker_errors)
    );

    // line polarity found by the checker at its last lock on received data
    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) line_inverted <= 1'b0;
        else if (checker_locked && !prbs_loopback) line_inverted <= checker_inverted;

    assign word = data_word ^ {16{line_inverted}};

    // The count restarts with each scan and when training ends, but not at a
    // re-lock, so that the errors of an outage stay in it.
    logic holding_before, holding_rise;

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) holding_before <= 1'b0;
        else             holding_before <= holding;

    assign holding_rise = holding && !holding_before;

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) prbs_errors <= '0;
        else if (clear_counters || scan_resync || holding_rise) prbs_errors <= '0;
        else if (prbs_errors < 16'hFFE0) prbs_errors <= prbs_errors + 16'(checker_errors);

endmodule
