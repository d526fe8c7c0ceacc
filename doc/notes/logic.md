# Logic

The lane logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `rx_logic` at the top. It takes the four deserialiser buses on clk_1g5, builds the 16-bit word at 750 MHz, closes the clock-recovery and data-delay loops on the two interpolators, trains the lane from reset and holds everything in a register block.

Only the input registers, the word-clock divider and the gearbox run on clk_1g5. Everything else runs on clk_word, which is clk_1g5 divided by two. The gearbox loads its word on the clk_1g5 edge where clk_word falls, so the word clock samples it a whole clk_1g5 period later. rst_n is asynchronous. It resets the divider through a two-flop synchroniser and the word-clock domain directly, which is safe because clk_word only starts two clk_1g5 cycles after rst_n rises. Its assertion needs no clock, so the interpolators sit at a valid pair and weight (data code 0, edge code 16) before any clock runs.

| Module | Job |
|---|---|
| rx_logic | top level, PRBS error counter, delay thermometer |
| rx_gearbox | input registers, clk_word divider, 8-to-16 gearbox for data and edges |
| rx_cdr | Alexander votes and the second-order loop filter |
| rx_pi | coarse-pair state machine and fine shift register of one interpolator (two instances) |
| rx_lockdet | lock detector over one lock interval |
| rx_trim | offset trim of the four slicers |
| rx_detect | signal detect on the edge slicers |
| rx_adapt | sign-sign LMS of the tap and the data level |
| rx_scan | eye width by stepping the data phase |
| rx_dil | data-delay loop measurement |
| rx_seq | training sequencer and the codes on the pins |
| rx_prbs_gen, rx_prbs_chk | PRBS7/PRBS31 generator and self-locking checker |
| rx_regs | register port |

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| clk_1g5 | in | 1 | deserialiser clock, 1.5 GHz |
| rst_n | in | 1 | asynchronous reset, active low |
| d_even, d_odd, e_even, e_odd | in | 4 each | deserialiser outputs on rising clk_1g5, bit 3 the oldest |
| ctle | out | 2 | CTLE code, binary |
| dly | out | 4 | delay code, thermometer filled from bit 0 |
| tap | out | 5 | DFE tap code, binary |
| thde, thdo, thee, theo | out | 7 each | slicer thresholds, sign (1 negative) and magnitude |
| dsela, dselb, esela, eselb | out | 4 each | mux selects of the data and edge interpolators |
| dwb, ewb | out | 8 each | cells on mux B, thermometer filled from bit 0 |
| clk_word | out | 1 | 750 MHz word clock |
| word | out | 16 | received bits on clk_word, oldest in bit 15 |
| reg_addr, reg_write, reg_wdata | in | 6, 1, 16 | register write on rising clk_word |
| reg_rdata | out | 16 | register at reg_addr, one word clock later |
| locked, trained | out | 1 each | lock held over the last lock interval, training finished |

Inside the word-clock domain the data word and the edge word keep UI order, so edge bit i is the sample half a UI after data bit i at separation 16, and the centre of data bit i-1 at separation 32.

## Interpolator control

Each interpolator holds a Gray-coded pair register and an 8-cell shift register with the cells on mux B. In an even pair the count on B is the fine step, in an odd pair it is 8 less the fine step, so the mux that changes its select always carries no cell. The controller walks its physical code one action a word clock toward a target: a cell moves, or, when the mux that must change is empty, its select moves. A select therefore never changes in the word clock that emptied its mux. The edge interpolator's target is the data target plus the separation, 16 in normal operation and 32 during tap adaptation. Both separations are whole pairs, so the two interpolators cross coarse boundaries together.

## Clock recovery

Sixteen Alexander votes a word clock (the last bit of the previous word supplies the first one) are summed over a window of 4 word clocks. The sign of the window drives the filter, which follows the discrete-time criteria of *Design of CMOS Adaptive-Bandwidth PLL/DLLs* (section on the discrete-time model):

| Quantity | Value |
|---|---|
| proportional step Cφ | 1/4 code a window |
| integral step Cω | 1/512 code a window per window, clamped at 1/16 code |
| damping from the two | about 1.1 |
| fractional register | 1/4096 code; a carry or borrow moves the code by one |
| hold after a code step | 12 word clocks, in which votes are dropped |
| loop latency, logic and harness deserialiser | 4 word clocks |

The hold is longer than the window plus the worst latency of 6 word clocks, so the votes that follow a step all see the new code. Without noise the loop then settles into a limit cycle of one code peak to peak.

The lock detector declares lock when, over one lock interval (2^10 word clocks by default), the code stays within two codes of its first value and at least two transitions a word clock were voted. The `locked` pin also needs the signal detect to have passed.

## Data-delay loop

This is the data interpolator loop of *A novel digital phase interpolation control for clock and data recovery circuit* (section 3.3), run on the lock point. After a lock has held for one interval, rx_dil averages the code over 8 intervals and records the largest distance of any code from that mean (the dither). The distance from the mean to the nearest coarse boundary (half a code below each multiple of 8) must be greater than the dither plus one code. Otherwise the delay moves one notch toward the centre of the pair (a higher code needs more delay), h1 is re-adapted, the loop re-locks and measures again. The delay starts at code 2. `dil_done` sets `trained`, and a delay that would leave 0..4 sets `dil_fail`.

## Training

Training starts on the first word clock after reset, and again on a write of `start`. Every step has a flag and a time-out.

| Step | What it does | Flag on failure |
|---|---|---|
| Offset trim | CTLE code 2, delay code 2, tap 0. Both interpolators advance one code every 64 word clocks while each slicer's threshold is found by successive approximation (sign, then six magnitude bits), and a half-step vote then moves it to the nearer of its two codes. Each vote covers one full turn of codes, and the whole trim is eight turns (33,027 word clocks from start), so it needs no time-out of its own. | `trim_sat` per slicer; `trim_majority` (not a failure) when a vote fell back to the plain majority |
| Signal detect | One more turn with thee raised and theo lowered by the squelch level (10 codes). Both must see the signal beyond it. | `no_signal` |
| Lock | CDR on at CTLE code 2, tap 0, separation 16. Waits for lock. | `lock_timeout` after 16384 word clocks, `no_signal` on too few transitions |
| CTLE search | For codes 0 to 3: re-lock, adapt the tap, scan the eye. The widest eye wins, ties to the lower code. | `search_timeout` when the PRBS checker found no lock |
| Tap adaptation | CDR frozen, separation 32, edge thresholds at trim plus dlev. 96 updates, each from 16 word clocks of error signs after a 12-word-clock hold; the result is the mean of the last 32. | `dlev_sat` when dlev ends at 0 or at the reach left above the higher edge trim |
| Data-delay loop | As above, then `trained` | `dil_fail`, `dil_timeout` after 196608 word clocks |
| Whole training | | `train_timeout` after 300000 word clocks |

A saturated trim lets the lock step run, so that `no_signal` still tells a missing input from a slicer beyond its reach, and then stops the training. A lock time-out stops it too, and `fail` is set with any stop. The interpolators' walk to a new separation has its own time-out (`move_timeout`).

The trim vote uses only the slicer's own samples, two UI apart. A sample whose neighbours go from 0 to 1 sits on a rising transition of that stream, and one whose neighbours go from 1 to 0 on a falling transition. Whether a sample counts depends on its neighbours, never on its own value, and the rising and falling sets are mirror images about the slicer's offset for any data and any setting of the other slicers. The two sets carry equal weight: the code goes up when the fraction of ones among rising samples plus that among falling samples exceeds one. The products are formed by shift and add in 15 word clocks after each turn. A vote with fewer than 64 rising or falling samples (a trial far outside the signal, or a silent input) falls back to the majority of all samples, so a silent input still gives each slicer its offset.

The approximation ends on the last code short of the trip. The half-step vote alternates each slicer's threshold between that code and the next one out every 32 word clocks, so that every interpolator code sees both, and adds one where the vote says the trip lies beyond their midpoint. Without it the trim kept the raw offset's sign in 59 of 60 seed and corner pairs of the slicer bench, up to 0.97 of a step from zero. With it the model's trip at the trim code lies within 0.66 of a step of zero in all 60 (slicer note). On a silent input the half step takes the farther code. The samples then change with the noise only, and far more often at the code whose trip lies within the noise than at the other, so the nearer code outweighs the other in the pooled vote, and its vote sends the trim to the farther code. In `dr7_no_input` every slicer ended one code beyond its best code. The training stops with `no_signal` there, but a trim that must land on the nearest code without a signal needs the two codes' votes weighed separately.

The sign-sign LMS counts error samples on bits decided one. At separation 32 edge bit i samples the centre of data bit i-1. The error sign times the previous bit votes on the tap and the error sign alone on dlev, each moving by one code an update.

The eye scan freezes the CDR, resynchronises the PRBS checker at the lock point and steps the data code away one code at a time, counting errors against the checker's free-running reference for 64 word clocks after 16 of settling. It stops at the first error, returns and scans the other side. The width is the count of error-free codes including the lock point. The checker keeps its lock through the error bursts of a scan.

## PRBS

The checker runs self-synchronising checks of x^7+x^6+1 and x^31+x^28+1 on the received bits and locks to the first that holds for 8 clean words, PRBS7 first. It refuses any stream with a run of 64 equal bits, which all zeros and all ones would otherwise pass. Once locked it counts errors against its own free-running copy of the sequence and drops the lock after more than 32 errors in 16 words. The generator makes either sequence for a loopback check of the checker.

## Registers

Every register is 16 bits. Unlisted bits and addresses read 0.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | CONTROL | rw | 0 start (self-clearing), 1 freeze, 2 manual, 3 PRBS loopback, 4 generator PRBS31, 5 clear counters (self-clearing) |
| 0x01 | STATUS | r | 0 locked, 1 trained, 2 no_signal, 3 dil_done, 4 dil_fail, 5 dlev_sat, 6 trim_sat (any slicer), 7 fail, 8 trim_majority, 9 lock_timeout, 10 search_timeout, 11 move_timeout, 12 dil_timeout, 13 train_timeout, 14 PRBS locked, 15 PRBS31 |
| 0x02 | STEP | r | 3:0 sequencer state, 7:4 trim_sat of de, do, ee, eo |
| 0x03 | CODES | r | 1:0 CTLE, 4:2 delay, 9:5 tap, 15:10 dlev |
| 0x04..0x07 | TRIM_DE, TRIM_DO, TRIM_EE, TRIM_EO | r | 6:0 trimmed threshold, sign and magnitude |
| 0x08 | PHASE | r | 5:0 data code, 13:8 edge code |
| 0x09 | SEPARATION | rw | 5:0 separation in use; a write of 16 or 32 sets it in manual mode |
| 0x0A | LOCK_INTERVAL | rw | 3:0 log2 of the lock interval in word clocks, 8 to 15, default 10 |
| 0x0B | SQUELCH | rw | 5:0 signal-detect level in threshold codes, default 10 |
| 0x0C | PRBS_ERRORS | r | bit errors since the last scan, the end of training or a clear |
| 0x0D | COARSE_BEFORE | r | coarse-pair changes made by the CDR from the end of the CTLE search to dil_done |
| 0x0E | COARSE_AFTER | r | coarse-pair changes made by the CDR after dil_done |
| 0x0F, 0x10 | TRAIN_TIME_LO, _HI | r | word clocks from start to the end of training |
| 0x11, 0x12 | EYE_WIDTH_LO, _HI | r | eye width in codes for CTLE codes 0 and 1 (5:0, 13:8), 2 and 3 |
| 0x13 | DIL_MEAN | r | 9:0 mean code of the last measurement, 1/16 code |
| 0x14 | DIL_DITHER | r | 7:0 peak dither, 1/16 code |
| 0x15 | DIL_DISTANCE | r | 6:0 distance to the nearest coarse boundary, 1/16 code; 8 the move was up |
| 0x16 | MANUAL_CODES | rw | 1:0 CTLE, 4:2 delay (0 to 4), 9:5 tap |
| 0x17 | MANUAL_PHASE | rw | 5:0 data code, taken with freeze |
| 0x18..0x1B | MANUAL_TH_DE..EO | rw | 6:0 thresholds in manual mode |
| 0x1C | DIL_START_MEAN | r | 9:0 mean code before the first notch, 1/16 code |

In manual mode the pins take the manual registers and the sequencer stops. The CDR keeps running unless freeze is set, and with freeze the data code walks to MANUAL_PHASE. Freeze outside manual mode stops the CDR, so a training in progress will time out.

## Verification

The closed-loop bench is `tests/logic/closed_loop.py`, cocotb 2.1 on Verilator 5.046 (`-O3`), built by `model/train.py` into `build/logic`. Its harness `tests/logic/rx_harness.sv` takes the model's decisions of two clk_1g5 cycles a word clock and presents them one cycle at a time, optionally later by up to 15 clk_1g5 cycles, and packs the code pins and `reg_rdata` into one probe. Each word clock the bench reads the probe once, decodes the pins into `model.lane.Codes` and calls `model.lane.BitModel` once for each clk_1g5 cycle. The harness adds one clk_1g5 cycle, which stands for the deserialiser's output register, so the loop latency is 4 word clocks. The DR3 cases add 4 more cycles for 6.

`benches/logic.py` is the signoff bench `logic`. It builds the bench, runs each case in a simulator process of its own, at most `--jobs` of them at once (4 in signoff, 2 by default) with the three delay-loop cases and the twice-trained case started first (about three minutes each against under one for the others), runs the reset test in Icarus (`tests/logic/reset_test.sv`: clocks held at 0, reset asserted, every output bit checked for X or Z and the interpolator preset checked) and lints the RTL with `verilator --lint-only -Wall`. It prints `failures`, `tests` and `reset_unknown_outputs`, and exits non-zero when a simulation cannot run. While designing, `python3 benches/logic.py --only CASE ...` runs a few cases,. In an own run with 4 processes the bench took 3 min 58 s and 14.8 CPU minutes, against 8 min 24 s and 15.1 CPU minutes in two processes of ten cases each.

| Case | What it checks |
|---|---|
| reset_with_clocks_stopped | the same preset on Verilator, before any clock edge |
| loop_latency | votes to code change is 4 word clocks, 6 at the worst deserialiser |
| prbs_generator_into_checker | the checker names PRBS31 and PRBS7 from the generator with no errors, and refuses all zeros |
| registers_and_manual_codes | register defaults, limits and manual codes on the pins |
| dr1_trained_twice | a second training gives trims within one step of the first |
| dr2_offsets_trimmed | raw offsets of -37, 0, +12 and +25 mV end within one step of the best code, trim_sat clear |
| dr2_calibration_beyond_reach | an offset 40 mV beyond the reach on do sets trim_sat on do alone and the training fails |
| dr3_delay_step_3p0, _3p8, _6p0 | from a lock point on a coarse boundary, at 6 word clocks of latency: dil_done within two notches, no coarse change in 250000 UI |
| dr3_limit_cycle_noise_free | one code peak to peak without noise or jitter |
| dr7_constant_zero, _one, dr7_no_input | locked and trained low, no_signal and lock_timeout set, no PRBS lock; the silent input still trims each slicer |
| dr7_prbs31_long_channel, dr7_prbs7_short_channel | both channels trained from reset by the same logic, and the checker names the sequence |
| dr8_short_channel_ff, dr8_long_channel_ss_edge_offset | dlev unsaturated and the tap within one code of the model's zero-forcing h1 at the trained instant |

The DR3 cases rotate the codes that the model sees by a whole number of codes. This stands for another transmitter-to-clock alignment, and puts the lock point before the delay loop within one code of a boundary. The delay steps are pure shifts of the delay-code-2 pulses.

## Results

These come from one run of `benches/logic.py --jobs 2` with the half-step trim, on block data that `model/characterise.py` wrote at tt, ss and ff for both channels, with the summers loaded by the slicers' measured capacitance (model note). Every figure is from the model, not from transistors. All 20 tests passed, with no unknown output bit in the Icarus reset test. The run took 7 min 48 s and 13.9 CPU minutes.

| Case | Result | Figures |
|---|---|---|
| loop_latency | pass | 4 word clocks (6 with the 4 added clk_1g5 cycles) |
| dr1_trained_twice | pass | offsets +7, -11, +4, -18 mV: trims -2, 3, -1, 5 both times, tap pin 0 through the second trim after 31 was left on it |
| dr2_offsets_trimmed | pass | trims 10, 0, -3, -7 against best codes 10, 0, -3, -6 (+25 mV lies 1.928 mV from code -6 and 1.930 mV from -7) |
| dr2_calibration_beyond_reach | pass | -281.8 mV on do against a reach of 241.8 mV: do at 63 with trim_sat, the others clear, training stopped |
| dr3_delay_step_3p0 | pass | lock point 63.44 (boundary 63.5), 1 notch to 61.44, dither 0.56, no coarse change in 250000 UI |
| dr3_delay_step_3p8 | pass | 63.44, 1 notch to 61.44, dither 0.56, no coarse change |
| dr3_delay_step_6p0 | pass | 63.44, 1 notch to 60.50, dither 0.50, no coarse change |
| dr3_limit_cycle_noise_free | pass | 1 code peak to peak over 8192 word clocks |
| dr7_constant_zero, _one, dr7_no_input | pass | no_signal and lock_timeout after 50486 word clocks; silent trims -4, 6, -2, 3 against best codes -3, 5, -1, 2 (the half step on a silent input, below) |
| dr7_prbs31_long_channel | pass | tt, 77126 word clocks, CTLE 2, tap 0, eye widths 20, 25, 27, 25 codes, PRBS31 named, no errors |
| dr7_prbs7_short_channel | pass | tt, 74470 word clocks, CTLE 0, tap 0, PRBS7 named, no errors |
| dr8_short_channel_ff | pass | taps 2, 0, 0, 0 after the adaptations at CTLE 0 to 3 against optima 2, 0, 0, 0; trained CTLE 0, tap 2, dlev 33 of 63 |
| dr8_long_channel_ss_edge_offset | pass | edge trims -9; taps 6, 4, 0, 0 against optima 6, 3, 0, 0; trained CTLE 2, tap 0, dlev 21 of 63 |

h1 is negative at CTLE codes 2 and 3 on the long channel at ss and at 1 to 3 on the short one at ff, so the tap ends at 0 there. Where h1 is positive the sign-sign result lies up to one code above the zero-forcing optimum (3 against 2 at CTLE 1 on the long channel at ss), which uses up the one-code allowance.

## Training runner

`model/train.py` runs one training for the lane and model benches: `train(blocks, offsets_mv, seed, max_word_clocks, locked_ui, start_code, trace)`. It runs the same harness in one simulator process, raises `TrainingError` on any failure flag or a simulation that does not run, and returns the trained codes, flags, training time in word clocks, the trims, dlev, eye widths, delay-loop figures and, with `locked_ui`, the coarse-pair changes over that window after dil_done. With `start_code` it trains once, rotates the model's codes so that the lock point before the delay loop lies on the boundary below start_code, and trains again.

On tt block data of the long channel one training took 71974 word clocks and 18.4 CPU seconds. With `start_code=0` and `locked_ui=1000000` the call took 47.8 CPU seconds for the two trainings and the locked window, and counted no coarse-pair change in 10^6 UI (one before dil_done). The model takes about 77 µs a clk_1g5 cycle on these data, which is 11 of those 18 seconds, and cocotb with Verilator takes the rest.

## Design problems and fixes

- The first trim vote classified each sample by its neighbours half a UI away, which belong to the other slicers. While those slicers were still far from their own trims the classification favoured one polarity, and the trims ended 3 to 5 codes off. The vote now uses only the slicer's own samples.
- Taking one rising and one falling sample a word (the oldest of each) made the choice depend on the sample's own value through its neighbours' classes, and the trims ended 4 to 5 codes low. Every sample whose neighbours show a transition now counts, and the two sets are weighed by their own counts.
- With its reset from a synchronised copy of rst_n, the word-clock domain saw no edge in Verilator, where that copy starts at 0, and the interpolators were not preset. The word-clock domain now resets from rst_n directly.
- Starting training from manual mode kept the manual codes, because the manual assignment came last in the same clock. It now follows the manual bit rather than the state.
- The DR3 cases rotate the model's codes so that the lock point before the delay loop sits on a coarse boundary. The rotation was found by training on the nominal block data, while each case then trains on block data with its own delay step. With block data regenerated from the characterisation that loads the summers with the slicers' measured capacitance, the stepped data trained to CTLE 1 and delay 1 where the nominal trained to 2 and 2, and the lock point fell 1.06 codes from the boundary, past the case's own check of one code (3 of 20 cases failed; the coarse-change count was 0 in each). The rotation is now found on each case's own block data.
