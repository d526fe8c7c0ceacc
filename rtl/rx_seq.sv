// Training sequencer: signal detect, trim, lock, CTLE search, tap adaptation, data-delay loop and the watch after it.
module rx_seq #(
    parameter int LOCK_TIMEOUT  = 16384,    // word clocks for one lock, at intervals up to 2^10
    parameter int MOVE_TIMEOUT  = 256,      // word clocks for the edge interpolator to arrive
    parameter int MOVE_SETTLE   = 32,       // word clocks after it arrives
    parameter int DIL_TIMEOUT   = 196608,   // word clocks for the whole data-delay loop, likewise
    parameter int TRAIN_TIMEOUT = 300000,   // word clocks for the whole training, likewise
    parameter int RETRY_WAIT    = 16384,    // word clocks in FAIL before the next try
    parameter int TURN_WINDOWS  = 4,        // detect windows in one turn of the trim's rotation
    parameter int CENTRE_STEP   = 16,       // threshold codes between the detect's centres
    parameter logic [1:0] CTLE_START = 2'd2,
    parameter logic [2:0] DELAY_START = 3'd2
) (
    input  logic        clk,
    input  logic        rst_n,

    // control
    input  logic        start,
    input  logic        manual,
    input  logic        clear_counters,
    input  logic        freeze,
    input  logic [5:0]  squelch,
    input  logic [3:0]  interval_log2,
    input  logic [1:0]  manual_ctle,
    input  logic [2:0]  manual_delay,
    input  logic [4:0]  manual_tap,
    input  logic [5:0]  manual_phase,
    input  logic [3:0][6:0] manual_threshold,
    input  logic [5:0]  manual_separation,

    // offset trim
    output logic        trim_start,
    input  logic        trim_done,
    input  logic        trim_rotate,
    input  logic [3:0][6:0] trim_threshold,
    input  logic [3:0][6:0] trim_result,
    input  logic [3:0]  trim_saturated,
    input  logic        trim_majority_vote,
    input  logic [3:0]  under_trim,         // de, do, ee, eo driven by the trim engine

    // signal detect
    output logic        detect_start,
    input  logic        detect_done,
    input  logic        detect_rotate,
    input  logic        detect_found,
    input  logic        detect_swapped,     // this dwell raises eo (or do) and lowers ee (or de)
    output logic        detect_on_data,     // the detect counts the data word, not the edge word

    // clock recovery and lock
    output logic        cdr_run,
    output logic        cdr_clear,
    input  logic        cdr_step_up,
    input  logic        cdr_step_down,
    output logic        lock_run,
    input  logic        lock_interval_end,
    input  logic        lock_in,
    input  logic        lock_few_transitions,
    input  logic        data_settled,
    input  logic        edge_settled,
    input  logic        coarse_step,

    // tap adaptation
    output logic        adapt_start,
    output logic [4:0]  adapt_tap_start,
    output logic [5:0]  adapt_dlev_start,
    output logic [5:0]  adapt_dlev_max,
    input  logic        adapt_done,
    input  logic [4:0]  adapt_tap,
    input  logic [5:0]  adapt_dlev,
    input  logic        adapt_saturated,

    // eye scan
    output logic        scan_start,
    input  logic        scan_done,
    input  logic signed [5:0] scan_offset,
    input  logic [5:0]  scan_width,
    input  logic        scan_no_sync,

    // data-delay loop
    output logic        dil_start,
    input  logic        dil_done,
    input  logic        dil_clear,
    input  logic        dil_move_up,

    // PRBS checker
    input  logic        checker_locked,
    input  logic        prbs_loopback,

    // codes
    output logic [1:0]  ctle,
    output logic [2:0]  delay,
    output logic [4:0]  tap,
    output logic [3:0][6:0] threshold,
    output logic [5:0]  data_code,
    output logic [5:0]  edge_code,

    // status
    output logic        locked,
    output logic        trained,
    output logic [13:0] flags,
    output logic [3:0]  trim_flags,
    output logic [3:0]  state_code,
    output logic [3:0][6:0] trim_code,
    output logic [5:0]  dlev,
    output logic [5:0]  separation,
    output logic [3:0][5:0] eye_width,
    output logic [15:0] coarse_before,
    output logic [15:0] coarse_after,
    output logic [31:0] train_time,
    output logic        holding,            // trained once and holding the trained codes
    output logic        lost_lock,
    output logic        lost_signal,
    output logic        prbs_unlocked,
    output logic [15:0] unlocked_time,
    output logic [3:0]  retries
);

    typedef enum logic [3:0] {
        IDLE, TRIM, DETECT, LOCK_MOVE, LOCK_WAIT, ADAPT_MOVE, ADAPT_RUN,
        SCAN, DIL_MEASURE, DIL_DECIDE, DONE, FAIL, MANUAL
    } state_t;

    typedef enum logic [1:0] {INITIAL, SEARCH, FINAL, RELOCK} stage_t;

    state_t      state;
    stage_t      stage;
    logic        adapted;
    logic        dil_reversed;          // the delay ran out one way and now moves the other
    logic        dil_reversed_up;
    logic [19:0] timer;
    logic [19:0] dil_timer;
    logic [1:0]  scale;
    logic [19:0] lock_limit, dil_limit;
    logic [31:0] train_limit;
    logic [1:0]  ctle_index;
    logic [1:0]  best_ctle;
    logic [5:0]  best_width;
    logic [5:0]  scan_base;
    logic        detected;
    logic [4:0]  trained_tap;
    logic [19:0] retry_timer;
    logic        retry;
    logic        begin_try;             // a start or a retry this word clock
    logic        detect_busy, detect_stale;
    logic        trim_busy, trim_void;
    logic        unlocked_once;
    logic        edge_free, data_free;
    logic        monitor_busy, monitor_data, monitor_disturbed, monitor_found;
    logic [2:0]  monitor_windows;
    logic        failure;               // a failure flag other than no_signal

    // flags
    logic        no_signal, dil_done_flag, dil_fail, dlev_sat, failed;
    logic        trim_majority, lock_timeout, search_timeout, move_timeout, dil_timeout, train_timeout;
    logic [3:0]  trim_sat;

    assign flags = {train_timeout, dil_timeout, move_timeout, search_timeout, lock_timeout,
                    trim_majority, failed, |trim_sat, dlev_sat, dil_fail, dil_done_flag, no_signal,
                    trained, locked};
    assign trim_flags = trim_sat;
    assign failure    = dil_fail || dlev_sat || |trim_sat || lock_timeout || search_timeout
                        || move_timeout || dil_timeout || train_timeout;
    assign state_code = state;

    // SIGN AND MAGNITUDE
    function automatic logic signed [7:0] to_signed(input logic [6:0] code);
        return code[6] ? -$signed({2'b00, code[5:0]}) : $signed({2'b00, code[5:0]});
    endfunction

    function automatic logic [6:0] to_code(input logic signed [9:0] value);
        logic signed [9:0] limited;
        limited = (value > 10'sd63) ? 10'sd63 : (value < -10'sd63) ? -10'sd63 : value;
        return limited < 0 ? {1'b1, 6'(-limited)} : {1'b0, 6'(limited)};
    endfunction

    // a code moved by two signed amounts, limited to the code's range
    function automatic logic [6:0] moved(input logic [6:0] code, input logic signed [7:0] first,
                                         input logic signed [7:0] second);
        return to_code(10'(to_signed(code)) + 10'(first) + 10'(second));
    endfunction

    logic signed [7:0] edge_trim_high;

    assign edge_trim_high = (to_signed(trim_code[2]) > to_signed(trim_code[3]))
                            ? to_signed(trim_code[2]) : to_signed(trim_code[3]);

    // dlev reaches as far as the higher edge trim leaves room for
    assign adapt_dlev_max   = 6'd63 - ((edge_trim_high > 0) ? edge_trim_high[5:0] : 6'd0);
    assign adapt_tap_start  = tap;
    assign adapt_dlev_start = (dlev == 0) ? 6'd16 : dlev;

    // TIME-OUTS
    // Each time-out that waits on lock intervals doubles with every interval
    // longer than 2^10 word clocks, so every legal interval has the same margin.
    assign scale       = (interval_log2 > 4'd10) ? 2'(interval_log2 - 4'd10) : 2'd0;
    assign lock_limit  = 20'(LOCK_TIMEOUT) << scale;
    assign dil_limit   = 20'(DIL_TIMEOUT) << scale;
    assign train_limit = 32'(TRAIN_TIMEOUT) << scale;

    // CODES ON THE PINS
    // Slicers the trim engine leaves alone watch the signal about their
    // trimmed codes, the edge pair when it can, the data pair otherwise, in
    // the same layout (de as ee on odd word bits, do as eo on even ones).
    assign edge_free      = !under_trim[2] && !under_trim[3];
    assign data_free      = !under_trim[0] && !under_trim[1];
    assign detect_on_data = state == TRIM && monitor_data;

    // the squelch level on the slicer of odd word bits (ee or de), raised or,
    // in the detect's swapped dwells, lowered; its partner takes the other sign
    logic signed [7:0] squelch_odd;
    assign squelch_odd = detect_swapped ? -$signed({2'b00, squelch}) : $signed({2'b00, squelch});

    // CENTRE OF THE EDGE PAIR'S THRESHOLDS
    // Before the trim the edge slicers' thresholds sit about a centre that
    // steps, turn by turn while no signal is seen, through 0, +1, -1, +2 and -2
    // times CENTRE_STEP, so that an offset the front end shares with both edge
    // slicers, which moves the signal off one centre, leaves it about another.
    // The centre holds through the trim and returns to 0 once the trims are
    // written and at the start of each try.
    logic [2:0]        centre_index;
    logic signed [7:0] centre;
    always_comb
        case (centre_index)
            3'd1:    centre = 8'(CENTRE_STEP);
            3'd2:    centre = -8'(CENTRE_STEP);
            3'd3:    centre = 8'(2 * CENTRE_STEP);
            3'd4:    centre = -8'(2 * CENTRE_STEP);
            default: centre = 8'sd0;
        endcase

    always_comb begin
        threshold = trim_code;
        case (state)
            TRIM: begin
                threshold = trim_threshold;
                if (monitor_busy && !monitor_data && edge_free) begin
                    threshold[2] = moved(trim_result[2], centre, squelch_odd);
                    threshold[3] = moved(trim_result[3], centre, -squelch_odd);
                end else if (monitor_busy && monitor_data && data_free) begin
                    threshold[0] = moved(trim_result[0], 8'sd0, squelch_odd);
                    threshold[1] = moved(trim_result[1], 8'sd0, -squelch_odd);
                end
            end
            DETECT: begin
                threshold[2] = moved(trim_code[2], centre, squelch_odd);
                threshold[3] = moved(trim_code[3], centre, -squelch_odd);
            end
            ADAPT_RUN: begin
                threshold[2] = moved(trim_code[2], 8'sd0, $signed({2'b00, adapt_dlev}));
                threshold[3] = moved(trim_code[3], 8'sd0, $signed({2'b00, adapt_dlev}));
            end
            MANUAL: threshold = manual_threshold;
            default: ;
        endcase
    end

    assign tap       = (state == ADAPT_RUN) ? adapt_tap : trained_tap;
    assign edge_code = data_code + separation;

    assign cdr_run  = !freeze && (state == LOCK_WAIT || state == DIL_MEASURE || state == DIL_DECIDE
                                  || state == DONE || state == FAIL || state == MANUAL);
    assign lock_run = cdr_run && state != MANUAL;

    // RETRIES
    // A failed training waits RETRY_WAIT word clocks in FAIL and starts again
    // from the signal detect, until a start write or manual mode.
    assign retry     = state == FAIL && retry_timer >= 20'(RETRY_WAIT - 1);
    assign begin_try = !manual && (start || retry);

    // MAIN SEQUENCE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            stage          <= INITIAL;
            adapted        <= 1'b0;
            dil_reversed   <= 1'b0;
            dil_reversed_up <= 1'b0;
            timer          <= '0;
            dil_timer      <= '0;
            ctle           <= CTLE_START;
            delay          <= DELAY_START;
            trained_tap    <= '0;
            dlev           <= '0;
            separation     <= 6'd16;
            data_code      <= '0;
            retry_timer    <= '0;
            detect_busy    <= 1'b0;
            detect_stale   <= 1'b0;
            centre_index   <= '0;
            trim_busy      <= 1'b0;
            trim_void      <= 1'b0;
            unlocked_once  <= 1'b0;
            monitor_busy   <= 1'b0;
            monitor_data   <= 1'b0;
            monitor_disturbed <= 1'b0;
            monitor_found  <= 1'b0;
            monitor_windows <= '0;
            holding        <= 1'b0;
            lost_lock      <= 1'b0;
            lost_signal    <= 1'b0;
            retries        <= '0;
            scan_base      <= '0;
            ctle_index     <= '0;
            best_ctle      <= CTLE_START;
            best_width     <= '0;
            detected       <= 1'b0;
            trim_start     <= 1'b0;
            detect_start   <= 1'b0;
            adapt_start    <= 1'b0;
            scan_start     <= 1'b0;
            dil_start      <= 1'b0;
            cdr_clear      <= 1'b0;
            locked         <= 1'b0;
            trained        <= 1'b0;
            no_signal      <= 1'b0;
            dil_done_flag  <= 1'b0;
            dil_fail       <= 1'b0;
            dlev_sat       <= 1'b0;
            failed         <= 1'b0;
            trim_majority  <= 1'b0;
            lock_timeout   <= 1'b0;
            search_timeout <= 1'b0;
            move_timeout  <= 1'b0;
            dil_timeout    <= 1'b0;
            train_timeout  <= 1'b0;
            trim_sat       <= '0;
            coarse_before  <= '0;
            coarse_after   <= '0;
            train_time     <= '0;
            for (int s = 0; s < 4; s++) begin
                trim_code[s] <= '0;
                eye_width[s] <= '0;
            end
        end else begin
            trim_start   <= 1'b0;
            detect_start <= 1'b0;
            adapt_start  <= 1'b0;
            scan_start   <= 1'b0;
            dil_start    <= 1'b0;
            cdr_clear    <= 1'b0;

            // engines in flight
            if (detect_start)     detect_busy <= 1'b1;
            else if (detect_done) detect_busy <= 1'b0;
            if (trim_start)       trim_busy <= 1'b1;
            else if (trim_done)   trim_busy <= 1'b0;
            if (detect_done)      monitor_busy <= 1'b0;

            retry_timer <= (state == FAIL) ? retry_timer + 20'd1 : '0;

            // data interpolator code; during the trim only the trim engine turns it
            if ((trim_rotate && state == TRIM) || (detect_rotate && state == DETECT))
                data_code <= data_code + 6'd1;
            else if (state == SCAN)
                data_code <= scan_base + 6'(scan_offset);
            else if (state == MANUAL && freeze)
                data_code <= manual_phase;
            else if (cdr_run && cdr_step_up)
                data_code <= data_code + 6'd1;
            else if (cdr_run && cdr_step_down)
                data_code <= data_code - 6'd1;

            // lock status, held while the loop is frozen
            if (state == IDLE || state == TRIM || state == DETECT || state == MANUAL)
                locked <= 1'b0;
            else if (lock_interval_end)
                locked <= lock_in && detected;

            // coarse-pair changes made by the loop, before and after dil_done
            if (coarse_step && cdr_run) begin
                if (state == DONE && coarse_after != 16'hFFFF)
                    coarse_after <= coarse_after + 16'd1;
                else if (stage == FINAL && state != DONE && state != FAIL && coarse_before != 16'hFFFF)
                    coarse_before <= coarse_before + 16'd1;
            end

            // training time and its limit
            if (!holding && state != IDLE && state != DONE && state != FAIL && state != MANUAL) begin
                train_time <= train_time + 32'd1;
                if (train_time >= train_limit - 32'd1) begin
                    train_timeout <= 1'b1;
                    failed        <= 1'b1;
                    state         <= FAIL;
                end
            end

            if (manual) begin
                state   <= MANUAL;
                holding <= 1'b0;
            end else if (begin_try) begin
                state          <= DETECT;
                detect_start   <= !detect_busy;
                detect_stale   <= detect_busy;
                cdr_clear      <= 1'b1;
                holding        <= 1'b0;
                lost_lock      <= 1'b0;
                lost_signal    <= 1'b0;
                unlocked_once  <= 1'b0;
                retries        <= start ? 4'd0 : (retries == 4'hF) ? retries : retries + 4'd1;
                centre_index   <= '0;
                stage          <= INITIAL;
                adapted        <= 1'b0;
                ctle           <= CTLE_START;
                delay          <= DELAY_START;
                trained_tap    <= '0;
                dlev           <= '0;
                separation     <= 6'd16;
                trained        <= 1'b0;
                no_signal      <= 1'b0;
                dil_done_flag  <= 1'b0;
                dil_fail       <= 1'b0;
                dlev_sat       <= 1'b0;
                failed         <= 1'b0;
                trim_majority  <= 1'b0;
                lock_timeout   <= 1'b0;
                search_timeout <= 1'b0;
                move_timeout  <= 1'b0;
                dil_timeout    <= 1'b0;
                train_timeout  <= 1'b0;
                trim_sat       <= '0;
                coarse_before  <= '0;
                coarse_after   <= '0;
                train_time     <= '0;
                for (int s = 0; s < 4; s++) eye_width[s] <= '0;
            end else begin
                case (state)
                    IDLE: ;

                    // 1. SIGNAL DETECT, BEFORE THE TRIM AND AFTER A LOSS OF LOCK
                    // With no signal it runs again, a turn at a time, about the next
                    // centre. A detect still running from an earlier step is let
                    // finish and then started again.
                    DETECT:
                        if (detect_done) begin
                            if (detect_stale) begin
                                detect_stale <= 1'b0;
                                detect_start <= 1'b1;
                            end else begin
                                detected  <= detect_found;
                                no_signal <= !detect_found;
                                if (!detect_found) begin
                                    detect_start <= 1'b1;
                                    if (holding) lost_signal <= 1'b1;
                                    else begin
                                        train_time   <= '0;
                                        centre_index <= (centre_index == 3'd4) ? 3'd0 : centre_index + 3'd1;
                                    end
                                end else if (holding) begin
                                    state <= LOCK_MOVE;
                                    timer <= '0;
                                end else begin
                                    state             <= TRIM;
                                    trim_start        <= !trim_busy;
                                    trim_void         <= trim_busy;
                                    monitor_windows   <= '0;
                                    monitor_found     <= 1'b0;
                                end
                            end
                        end

                    // 2. OFFSET TRIM, WATCHED BY THE DETECT
                    // The trim engine has no abort, so a trim that lost its signal
                    // runs to its end, is dropped and the detect waits for the signal.
                    TRIM: begin
                        if (trim_done) begin
                            if (trim_void) begin
                                trim_void    <= 1'b0;
                                state        <= DETECT;
                                detect_start <= !detect_busy;
                                detect_stale <= detect_busy;
                            end else begin
                                trim_code     <= trim_result;
                                centre_index  <= '0;
                                trim_sat      <= trim_saturated;
                                trim_majority <= trim_majority_vote;
                                state         <= LOCK_MOVE;
                                timer         <= '0;
                            end
                        end

                        // a whole turn of the rotation without the signal on free slicers voids the trim
                        if (!monitor_busy && !detect_busy && !trim_void && (edge_free || data_free)) begin
                            detect_start      <= 1'b1;
                            monitor_busy      <= 1'b1;
                            monitor_data      <= !edge_free;
                            monitor_disturbed <= 1'b0;
                            if (monitor_data != !edge_free) begin
                                monitor_windows <= '0;
                                monitor_found   <= 1'b0;
                            end
                        end
                        if (monitor_busy && (monitor_data ? !data_free : !edge_free))
                            monitor_disturbed <= 1'b1;
                        if (monitor_busy && detect_done) begin
                            if (monitor_disturbed || (monitor_data ? !data_free : !edge_free)) begin
                                monitor_windows <= '0;
                                monitor_found   <= 1'b0;
                            end else if (monitor_windows == 3'(TURN_WINDOWS - 1)) begin
                                monitor_windows <= '0;
                                monitor_found   <= 1'b0;
                                if (!(monitor_found || detect_found)) trim_void <= 1'b1;
                            end else begin
                                monitor_windows <= monitor_windows + 3'd1;
                                monitor_found   <= monitor_found || detect_found;
                            end
                        end
                    end

                    // 2. LOCK, AND EVERY RE-LOCK
                    LOCK_MOVE: begin
                        separation <= 6'd16;
                        timer      <= timer + 20'd1;
                        if (edge_settled && data_settled && timer >= 20'(MOVE_SETTLE)) begin
                            state <= LOCK_WAIT;
                            timer <= '0;
                        end else if (timer >= 20'(MOVE_TIMEOUT)) begin
                            move_timeout <= 1'b1;
                            failed        <= 1'b1;
                            state         <= FAIL;
                        end
                    end

                    LOCK_WAIT: begin
                        timer <= timer + 20'd1;
                        if (lock_interval_end && lock_few_transitions) no_signal <= 1'b1;
                        if (lock_interval_end && lock_in && detected) begin
                            timer     <= '0;
                            no_signal <= 1'b0;
                            case (stage)
                                // a saturated trim stops here, after the lock has shown whether there is a signal
                                INITIAL: if (|trim_sat) begin
                                    failed <= 1'b1;
                                    state  <= FAIL;
                                end else begin
                                    stage      <= SEARCH;
                                    ctle_index <= '0;
                                    ctle       <= '0;
                                    best_width <= '0;
                                    state      <= LOCK_MOVE;
                                end
                                SEARCH:  state <= ADAPT_MOVE;
                                // back on the held codes after a loss of lock
                                RELOCK: if (failure) begin
                                    failed <= 1'b1;
                                    state  <= FAIL;
                                end else begin
                                    trained <= 1'b1;
                                    state   <= DONE;
                                end
                                default: begin
                                    if (adapted) begin
                                        state     <= DIL_MEASURE;
                                        dil_start <= 1'b1;
                                    end else state <= ADAPT_MOVE;
                                end
                            endcase
                        end else if (timer >= lock_limit) begin
                            lock_timeout <= 1'b1;
                            failed       <= 1'b1;
                            state        <= FAIL;
                        end
                    end

                    // 4. TAP ADAPTATION, LOOP FROZEN AT SEPARATION 32
                    ADAPT_MOVE: begin
                        separation <= 6'd32;
                        timer      <= timer + 20'd1;
                        if (separation == 6'd32 && edge_settled && timer >= 20'(MOVE_SETTLE)) begin
                            state       <= ADAPT_RUN;
                            adapt_start <= 1'b1;
                            timer       <= '0;
                        end else if (timer >= 20'(MOVE_TIMEOUT)) begin
                            move_timeout <= 1'b1;
                            failed        <= 1'b1;
                            state         <= FAIL;
                        end
                    end

                    ADAPT_RUN:
                        if (adapt_done) begin
                            trained_tap <= adapt_tap;
                            dlev        <= adapt_dlev;
                            if (stage == FINAL && adapt_saturated) dlev_sat <= 1'b1;
                            if (stage == SEARCH) begin
                                // 3. CTLE SEARCH, eye width at separation 32 is fine: only data slicers count
                                state      <= SCAN;
                                scan_start <= 1'b1;
                                scan_base  <= data_code;
                            end else begin
                                adapted <= 1'b1;
                                state   <= LOCK_MOVE;
                                timer   <= '0;
                            end
                        end

                    SCAN:
                        if (scan_done) begin
                            eye_width[ctle_index] <= scan_width;
                            if (scan_no_sync) search_timeout <= 1'b1;
                            if (scan_width > best_width) begin
                                best_width <= scan_width;
                                best_ctle  <= ctle_index;
                            end
                            timer <= '0;
                            if (ctle_index != 2'd3) begin
                                ctle_index <= ctle_index + 2'd1;
                                ctle       <= ctle_index + 2'd1;
                                state      <= LOCK_MOVE;
                            end else if (best_width == 0 && scan_width == 0) begin
                                failed <= 1'b1;
                                state  <= FAIL;
                            end else begin
                                stage     <= FINAL;
                                adapted   <= 1'b0;
                                dil_timer <= '0;
                                dil_reversed <= 1'b0;
                                ctle      <= (scan_width > best_width) ? ctle_index : best_ctle;
                                state     <= LOCK_MOVE;
                            end
                        end

                    // 5. DATA-DELAY LOOP
                    DIL_MEASURE:
                        if (dil_done) state <= DIL_DECIDE;

                    // Where the interpolator's steps are long a notch can move the lock
                    // point by well under a code, so a delay that runs out one way
                    // jumps to the far side of its start and moves on from there.
                    DIL_DECIDE:
                        if (dil_clear) begin
                            dil_done_flag <= 1'b1;
                            if (failure || no_signal) begin
                                failed <= 1'b1;
                                state  <= FAIL;
                            end else begin
                                trained <= 1'b1;
                                holding <= 1'b1;
                                state   <= DONE;
                            end
                        end else if (dil_reversed ? (dil_reversed_up ? delay == 3'd4 : delay == 3'd0)
                                                  : (dil_move_up ? delay == 3'd4 : delay == 3'd0)) begin
                            if (dil_reversed) begin
                                dil_fail <= 1'b1;
                                failed   <= 1'b1;
                                state    <= FAIL;
                            end else begin
                                dil_reversed    <= 1'b1;
                                dil_reversed_up <= !dil_move_up;
                                delay   <= dil_move_up ? DELAY_START - 3'd1 : DELAY_START + 3'd1;
                                adapted <= 1'b0;
                                state   <= LOCK_MOVE;
                                timer   <= '0;
                            end
                        end else begin
                            if (dil_reversed)
                                delay <= dil_reversed_up ? delay + 3'd1 : delay - 3'd1;
                            else
                                delay <= dil_move_up ? delay + 3'd1 : delay - 3'd1;
                            adapted <= 1'b0;
                            state   <= LOCK_MOVE;
                            timer   <= '0;
                        end

                    // 6. WATCH: two lock intervals in a row out of lock send the lane
                    // to the detect, and on to a re-lock on the held codes
                    DONE:
                        if (lock_interval_end) begin
                            unlocked_once <= !lock_in;
                            if (!lock_in) lost_lock <= 1'b1;
                            if (!lock_in && unlocked_once) begin
                                trained      <= 1'b0;
                                stage        <= RELOCK;
                                cdr_clear    <= 1'b1;
                                state        <= DETECT;
                                detect_start <= !detect_busy;
                                detect_stale <= detect_busy;
                            end
                        end

                    FAIL: ;

                    MANUAL: state <= IDLE;

                    default: state <= IDLE;
                endcase

                if (stage == FINAL && state != DONE && state != FAIL && state != MANUAL) begin
                    dil_timer <= dil_timer + 20'd1;
                    if (dil_timer >= dil_limit) begin
                        dil_timeout <= 1'b1;
                        failed      <= 1'b1;
                        state       <= FAIL;
                    end
                end
            end

            if (clear_counters) begin
                lost_lock   <= 1'b0;
                lost_signal <= 1'b0;
            end

            if (manual) begin
                ctle        <= manual_ctle;
                delay       <= manual_delay;
                trained_tap <= manual_tap;
                separation  <= manual_separation;
            end
        end

    // CHECKER AFTER TRAINING
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            prbs_unlocked <= 1'b0;
            unlocked_time <= '0;
        end else if (clear_counters || begin_try) begin
            prbs_unlocked <= 1'b0;
            unlocked_time <= '0;
        end else if (holding && !checker_locked && !prbs_loopback) begin
            prbs_unlocked <= 1'b1;
            if (unlocked_time != 16'hFFFF) unlocked_time <= unlocked_time + 16'd1;
        end

endmodule
