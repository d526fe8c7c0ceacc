// Register port on the word clock: control, status, trained codes and counters.
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  address,
    input  logic        write,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] write_data,      // no register uses bits 15..10
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] read_data,

    // control
    output logic        start,
    output logic        freeze,
    output logic        manual,
    output logic        prbs_loopback,
    output logic        prbs_order31,
    output logic        clear_counters,
    output logic [3:0]  lock_interval_log2,
    output logic [5:0]  squelch,
    output logic [1:0]  manual_ctle,
    output logic [2:0]  manual_delay,
    output logic [4:0]  manual_tap,
    output logic [5:0]  manual_phase,
    output logic [3:0][6:0] manual_threshold,
    output logic [5:0]  manual_separation,

    // status
    input  logic [13:0] flags,
    input  logic [3:0]  trim_flags,
    input  logic [3:0]  state_code,
    input  logic        prbs_locked,
    input  logic        prbs_locked_order31,
    input  logic        line_inverted,
    input  logic [1:0]  ctle,
    input  logic [2:0]  delay,
    input  logic [4:0]  tap,
    input  logic [5:0]  dlev,
    input  logic [3:0][6:0] trim_code,
    input  logic [5:0]  data_code,
    input  logic [5:0]  edge_code,
    input  logic [5:0]  separation,
    input  logic [15:0] prbs_errors,
    input  logic [15:0] coarse_before,
    input  logic [15:0] coarse_after,
    input  logic [31:0] train_time,
    input  logic [3:0][5:0] eye_width,
    input  logic [9:0]  dil_mean,
    input  logic [9:0]  dil_start_mean,
    input  logic [7:0]  dil_dither,
    input  logic [6:0]  dil_distance,
    input  logic        dil_move_up,
    input  logic        lost_lock,
    input  logic        lost_signal,
    input  logic        prbs_unlocked,
    input  logic [15:0] unlocked_time,
    input  logic [3:0]  retries
);

    // ADDRESSES
    localparam logic [5:0] CONTROL        = 6'h00;
    localparam logic [5:0] STATUS         = 6'h01;
    localparam logic [5:0] STEP           = 6'h02;
    localparam logic [5:0] CODES          = 6'h03;
    localparam logic [5:0] TRIM_DE        = 6'h04;
    localparam logic [5:0] TRIM_DO        = 6'h05;
    localparam logic [5:0] TRIM_EE        = 6'h06;
    localparam logic [5:0] TRIM_EO        = 6'h07;
    localparam logic [5:0] PHASE          = 6'h08;
    localparam logic [5:0] SEPARATION     = 6'h09;
    localparam logic [5:0] LOCK_INTERVAL  = 6'h0A;
    localparam logic [5:0] SQUELCH        = 6'h0B;
    localparam logic [5:0] PRBS_ERRORS    = 6'h0C;
    localparam logic [5:0] COARSE_BEFORE  = 6'h0D;
    localparam logic [5:0] COARSE_AFTER   = 6'h0E;
    localparam logic [5:0] TRAIN_TIME_LO  = 6'h0F;
    localparam logic [5:0] TRAIN_TIME_HI  = 6'h10;
    localparam logic [5:0] EYE_WIDTH_LO   = 6'h11;
    localparam logic [5:0] EYE_WIDTH_HI   = 6'h12;
    localparam logic [5:0] DIL_MEAN       = 6'h13;
    localparam logic [5:0] DIL_DITHER     = 6'h14;
    localparam logic [5:0] DIL_DISTANCE   = 6'h15;
    localparam logic [5:0] MANUAL_CODES   = 6'h16;
    localparam logic [5:0] MANUAL_PHASE   = 6'h17;
    localparam logic [5:0] MANUAL_TH_DE   = 6'h18;
    localparam logic [5:0] MANUAL_TH_EO   = 6'h1B;
    localparam logic [5:0] DIL_START_MEAN = 6'h1C;
    localparam logic [5:0] POLARITY       = 6'h1D;
    localparam logic [5:0] EVENTS         = 6'h1E;
    localparam logic [5:0] UNLOCKED_TIME  = 6'h1F;

    // Longer lock intervals would make a training last millions of word clocks.
    localparam logic [3:0] INTERVAL_MIN   = 4'd8;
    localparam logic [3:0] INTERVAL_MAX   = 4'd12;

    logic booted;

    // WRITES
    // Training starts on the first word clock after reset, with no strap.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            booted             <= 1'b0;
            start              <= 1'b0;
            freeze             <= 1'b0;
            manual             <= 1'b0;
            prbs_loopback      <= 1'b0;
            prbs_order31       <= 1'b0;
            clear_counters     <= 1'b0;
            lock_interval_log2 <= 4'd10;
            squelch            <= 6'd10;
            manual_ctle        <= 2'd2;
            manual_delay       <= 3'd2;
            manual_tap         <= '0;
            manual_phase       <= '0;
            manual_separation  <= 6'd16;
            for (int s = 0; s < 4; s++) manual_threshold[s] <= '0;
        end else begin
            booted         <= 1'b1;
            start          <= !booted;
            clear_counters <= 1'b0;
            if (write)
                case (address)
                    CONTROL: begin
                        start          <= write_data[0];
                        freeze         <= write_data[1];
                        manual         <= write_data[2];
                        prbs_loopback  <= write_data[3];
                        prbs_order31   <= write_data[4];
                        clear_counters <= write_data[5];
                    end
                    SEPARATION:    manual_separation  <= (write_data[5:0] == 6'd32) ? 6'd32 : 6'd16;
                    LOCK_INTERVAL: lock_interval_log2 <= (write_data[3:0] < INTERVAL_MIN) ? INTERVAL_MIN
                                                         : (write_data[3:0] > INTERVAL_MAX) ? INTERVAL_MAX
                                                         : write_data[3:0];
                    SQUELCH:       squelch            <= write_data[5:0];
                    MANUAL_CODES: begin
                        manual_ctle  <= write_data[1:0];
                        manual_delay <= (write_data[4:2] > 3'd4) ? 3'd4 : write_data[4:2];
                        manual_tap   <= write_data[9:5];
                    end
                    MANUAL_PHASE:  manual_phase <= write_data[5:0];
                    default:
                        if (address >= MANUAL_TH_DE && address <= MANUAL_TH_EO)
                            manual_threshold[2'(address - MANUAL_TH_DE)] <= write_data[6:0];
                endcase
        end

    // READS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) read_data <= '0;
        else
            case (address)
                CONTROL:       read_data <= {11'd0, prbs_order31, prbs_loopback, manual, freeze, 1'b0};
                STATUS:        read_data <= {prbs_locked_order31, prbs_locked, flags};
                STEP:          read_data <= {8'd0, trim_flags, state_code};
                CODES:         read_data <= {dlev, tap, delay, ctle};
                TRIM_DE:       read_data <= {9'd0, trim_code[0]};
                TRIM_DO:       read_data <= {9'd0, trim_code[1]};
                TRIM_EE:       read_data <= {9'd0, trim_code[2]};
                TRIM_EO:       read_data <= {9'd0, trim_code[3]};
                PHASE:         read_data <= {2'd0, edge_code, 2'd0, data_code};
                SEPARATION:    read_data <= {10'd0, separation};
                LOCK_INTERVAL: read_data <= {12'd0, lock_interval_log2};
                SQUELCH:       read_data <= {10'd0, squelch};
                PRBS_ERRORS:   read_data <= prbs_errors;
                COARSE_BEFORE: read_data <= coarse_before;
                COARSE_AFTER:  read_data <= coarse_after;
                TRAIN_TIME_LO: read_data <= train_time[15:0];
                TRAIN_TIME_HI: read_data <= train_time[31:16];
                EYE_WIDTH_LO:  read_data <= {2'd0, eye_width[1], 2'd0, eye_width[0]};
                EYE_WIDTH_HI:  read_data <= {2'd0, eye_width[3], 2'd0, eye_width[2]};
                DIL_MEAN:      read_data <= {6'd0, dil_mean};
                DIL_START_MEAN: read_data <= {6'd0, dil_start_mean};
                POLARITY:      read_data <= {15'd0, line_inverted};
                EVENTS:        read_data <= {8'd0, retries, 1'b0, prbs_unlocked, lost_signal, lost_lock};
                UNLOCKED_TIME: read_data <= unlocked_time;
                DIL_DITHER:    read_data <= {8'd0, dil_dither};
                DIL_DISTANCE:  read_data <= {7'd0, dil_move_up, 1'b0, dil_distance};
                MANUAL_CODES:  read_data <= {6'd0, manual_tap, manual_delay, manual_ctle};
                MANUAL_PHASE:  read_data <= {10'd0, manual_phase};
                default:
                    if (address >= MANUAL_TH_DE && address <= MANUAL_TH_EO)
                        read_data <= {9'd0, manual_threshold[2'(address - MANUAL_TH_DE)]};
                    else read_data <= '0;
            endcase

endmodule
