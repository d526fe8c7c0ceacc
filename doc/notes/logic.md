# Logic

The lane logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `rx_logic` at the top. It takes the four deserialiser buses on clk_1g5, builds the 16-bit word at 750 MHz, closes the clock-recovery and data-delay loops on the two interpolators, trains the lane from reset and holds everything in a register block.

Only the input registers, the word-clock divider and the gearbox run on clk_1g5. Everything else runs on clk_word, which is clk_1g5 divided by two. The gearbox loads its word on the clk_1g5 edge where clk_word falls, so the word clock samples it a whole clk_1g5 period later. rst_n is asynchronous and reaches only the gearbox's two-flop synchroniser. The divider is released from its second flop, and the word-clock domain from a register of its own that follows the first flop, so the word-clock domain leaves reset a clk_1g5 period before the word clock's first rising edge (rtl/rx_gearbox.sv). Its assertion needs no clock, so the interpolators sit at a valid pair and weight (data code 0, edge code 16) before any clock runs.

| Module | Job |
|---|---|
| rx_logic | top level, PRBS error counter, line polarity, delay thermometer |
| rx_gearbox | input registers, clk_word divider, 8-to-16 gearbox for data and edges |
| rx_cdr | Alexander votes and the second-order loop filter |
| rx_pi | coarse-pair state machine and fine shift register of one interpolator (two instances) |
| rx_lockdet | lock detector over one lock interval |
| rx_trim | offset trim of the four slicers, one at a time |
| rx_detect | signal detect on a pair of slicers |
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
| word | out | 16 | received bits on clk_word, oldest in bit 15, in true polarity once the PRBS checker has found it |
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

The lock detector declares lock when, over one lock interval (2^10 word clocks by default, 2^8 to 2^12 in LOCK_INTERVAL), the code stays within two codes of its first value and at least two transitions a word clock were voted. The `locked` pin also needs the signal detect to have passed. An interval shortened while it runs ends at once if it has already passed its new end.

## Data-delay loop

This is the data interpolator loop of *A novel digital phase interpolation control for clock and data recovery circuit* (section 3.3), run on the lock point. After a lock has held for one interval, rx_dil averages the code over 8 intervals and records the largest distance of any code from that mean (the dither). The distance from the mean to the nearest coarse boundary must be greater than the dither plus half a code. The boundary is taken at the multiple of 8 itself, the code that lies in both pairs, so a measurement that clears it never reached that code, and the code must then move two codes beyond its measured extreme to change pairs, on either side. Otherwise the delay moves one notch toward the centre of the pair (a higher code needs more delay), h1 is re-adapted, the loop re-locks and measures again. The delay starts at code 2. `dil_done` sets `trained` when no failure flag is set. Where the interpolator's steps are long (4.4 ps from code 56 to 57 at ss) a notch of about 4 ps can move the lock point by a quarter of a code, so a delay that would leave 0..4 jumps to the far side of its start code (1 after 4, 3 after 0) and moves on that way. A delay that would leave 0..4 a second time sets `dil_fail`. A measurement keeps the lock interval it started with, so that the mean is always divided by the number of codes summed, and a new interval takes effect at the next one.

A pair changes when the code moves from 8k-1 through 8k to 8k+1 (or back), since code 8k exists in both pairs. A lock point on 8k therefore needs a dither of about one code each way to change pairs, which the model's transmitter wander gives (model note).

## Training

Training starts on the first word clock after reset, again on a write of `start`, and by itself after a failed training (below). Every step has a flag and a time-out.

| Step | What it does | Flag on failure |
|---|---|---|
| Signal detect | CTLE code 2, delay code 2, tap 0. One turn of codes (16 word clocks a code) with thee and theo raised and lowered by the squelch level (10 codes) about their present trims, which are 0 after reset, swapping every code. Either slicer must see the signal beyond both of its thresholds. Without a signal the detect runs again at once, a turn at a time about the next centre (below), until one comes. | `no_signal` while it waits; no stop |
| Offset trim | One engine trims de, do, ee and eo in turn. Both interpolators advance one code every 8 word clocks while the slicer's threshold is found by successive approximation (sign, then six magnitude bits), and every 64 word clocks while a half-step vote moves it to the nearer of its two codes. Each vote covers one full turn of codes. With the signal there from reset the trim ends 32,982 word clocks after the start (1,042 of detect and 31,940 of trim), so it needs no time-out of its own. | `trim_sat` per slicer; `trim_majority` (not a failure) when a vote fell back to the plain majority |
| Lock | CDR on at CTLE code 2, tap 0, separation 16. Waits for lock. | `lock_timeout` after 16384 word clocks (below), `no_signal` on too few transitions |
| CTLE search | For codes 0 to 3: re-lock, adapt the tap, scan the eye. The widest eye wins, ties to the lower code. | `search_timeout` when the PRBS checker found no lock |
| Tap adaptation | CDR frozen, separation 32, edge thresholds at trim plus dlev. 96 updates, each from 16 word clocks of error signs after a 12-word-clock hold; the result is the mean of the last 32. | `dlev_sat` when dlev ends at 0 or at the reach left above the higher edge trim |
| Data-delay loop | As above, then `trained` | `dil_fail`, `dil_timeout` after 196608 word clocks (below) |
| Whole training | | `train_timeout` after 300000 word clocks (below) |

TRAIN_TIME counts from the start, or from the end of the last detect that found no signal, so a wait for the signal never reaches the training time-out. These three time-outs hold for lock intervals up to 2^10 word clocks and double with every step of the interval above it, so at 2^12 they are 65536, 786432 and 1200000 word clocks. Every time-out compares with `>=`, so a limit lowered under a running timer still ends the wait.

A saturated trim lets the lock step run, so that `no_signal` still tells a missing input from a slicer beyond its reach, and then stops the training. A lock time-out stops it too, and `fail` is set with any stop. The interpolators' walk to a new separation has its own time-out (`move_timeout`). `search_timeout` and `dlev_sat` do not stop the training at once, but a training that reaches `dil_done` with any failure flag set ends in FAIL rather than DONE, so `trained` is never high beside a failure flag. A lock interval that locks clears `no_signal`, since it counted enough transitions.

### Offsets in the detect

The detect runs before the trim, so it judges the edge slicers with their raw path offsets (front end and slicer), which reach 114 mV in the mismatch run (path-offset note). A slicer passes when, within one turn, it sees the signal above its raised threshold and below its lowered one; the detect passes when either slicer of its pair does. The pair's thresholds swap every dwell of 16 word clocks (ee raised and eo lowered, then eo raised and ee lowered), and only the last 8 word clocks of each dwell are counted, after the thresholds have settled. A slicer's own offset moves both of its thresholds alike, so a missing input or a constant line, which cannot lie both above and below one slicer's pair of thresholds, never passes, whatever the offsets. At ss a missing input with −60 mV on ee and +60 mV on eo, constant zeros with −114 mV on eo and constant ones with +114 mV on ee each left the lane waiting in the detect with `no_signal` set (own runs of `train()`, 40,000 word clocks, model).

The signal passes a slicer only while its offset lies within the signal's reach past the squelch level: at ss on the 16 dB channel at CTLE code 2 the summer output reaches about 80 mV (the sum of the pulse's cursor magnitudes in the committed block data is 85.9 mV), about 41 mV past the squelch level of about 38 mV; the former detect, with the same reach, did not find the signal with −45 mV on eo (`l28_ss_eo_lowered_45mv` at 234fe57, model). An offset shared by every slicer, from the CTLE, moves both edge slicers off together. Each turn without the signal therefore moves the edge pair's centre, in steps of 16 threshold codes (about 60 mV at ss), through 0, +16, −16, +32 and −32 codes and round again, so that some centre lies within reach of an edge slicer's offset of up to about 160 mV at ss (an estimate from the 41 mV reach and the 32-code outer centre, not a run; the runs below reach 114 mV). The centre holds through the trim, where the edge pair is watched about it, and returns to 0 once the trims are written and at the start of each try, since the trimmed slicers then sit about zero. `make slicer-offsets` trains from reset with ±45 and ±114 mV on each slicer in turn at tt, ss and ff on both channels (`doc/slicer_offsets.md`), and `make dr1-path-offset` trims the mismatch run's lanes, four offset slicers at once.

### Watch during the trim

The trim is only as good as the signal under it. A transmitter that starts part way through a vote biases that vote, and a slicer's trim ended up to 8 codes off, or at −24 on constant zeros (L20 in the design review). While the trim runs, the detect therefore keeps running on slicers that the trim engine does not drive, named by rx_trim's `under_trim` (de, do, ee, eo). The edge pair is watched when neither edge slicer is under trim, otherwise the data pair when neither data slicer is, each raised and lowered by the squelch level as in the detect: the data pair about its trimmed codes (the engine's result), and the edge pair about the centre at which the detect found the signal. The data word has the edge word's layout, de on odd bits and do on even ones, so rx_detect takes either word. The trim engine turns the interpolators, so the detect's own rotation is ignored during the trim. Four detect windows (4,096 word clocks) must pass without the signal before the trim is dropped, which is a whole turn of the half step (64 word clocks a code) and eight turns of the search votes (8 a code). rx_trim has no abort, so the dropped trim runs to its end, its result is discarded, and the sequencer returns to the detect, which waits for the signal and trims again. A window during which its pair came under trim is discarded.

rx_trim trims one slicer at a time (de, do, ee, eo), so the edge pair is watched through the data slicers' trims and the data pair, about their finished codes, through the edge slicers' trims. `dr7_no_input` runs it: the signal is there for the first detect and gone from the trim's first word clock, the trim was dropped at its end (word clock 33,044) and the lane waited in the detect with `no_signal` set and every trim code still 0 (own run of `benches/logic.py --only dr7_no_input`, logic on the model).

### Retries

A failed training waits 2^14 word clocks (RETRY_WAIT) in FAIL with its flags standing, so that software can read why it failed, and then starts again from the signal detect with the flags cleared and the trims kept. EVENTS counts the retries, saturating at 15. A write of `start` begins a training with the count at 0, and manual mode stops the retries. A slicer beyond its reach therefore fails once every 52,000 word clocks or so, each time with `trim_sat` and `fail`, whether it lies a little beyond (40 mV in `dr2_calibration_beyond_reach`) or far beyond: with 400 mV on de at tt on the 16 dB channel the trim saturated and the training failed with `trim_sat` 35,134 word clocks after reset and again 51,450 word clocks later, with a retry count of 1 (own run, logic on the model). The watch during the other slicers' trims passes on either slicer of its pair, so the saturated slicer's trimmed partner keeps the trim however far the saturated slicer's trip lies from its threshold, and its `trim_sat` is set.

### After training

Once trained the lane holds its codes (CTLE, delay, tap, trims) and the clock recovery keeps running. Every lock interval that ends out of lock sets the sticky bit `lost_lock`. Two in a row drop `trained`, clear the loop filter and send the sequencer to the signal detect on the held codes. With no signal the detect waits as before the trim, with `no_signal` set, and sets the sticky bit `lost_signal`. When the signal returns the lane locks again on the held codes (separation 16, one lock interval) and raises `trained`. A lock time-out there ends in FAIL and a retry, which trains from the start.

We hold the codes rather than retrain. The codes follow from the channel, the corner and the slicers' offsets, and an outage changes none of them, while the lock point keeps its place within the UI and so its clearance from the coarse boundaries. A re-lock takes about 2,400 word clocks against about 75,000 for a training, and the errors that reach the user are those of the outage alone. A lane that cannot lock on its held codes still retrains through the retry.

While the lane holds its codes (from `dil_done` to the next training), the sticky bit `prbs_unlocked` is set and UNLOCKED_TIME counts every word clock in which the PRBS checker is out of lock, outside loopback. Traffic that is not PRBS therefore raises it too. PRBS_ERRORS restarts at the end of a training but not at a re-lock, so the errors of an outage stay in it. The clear-counters write and every new training clear all three.

The trim vote uses only the slicer's own samples. A sample whose neighbours go from 0 to 1 sits on a rising transition of that stream, and one whose neighbours go from 1 to 0 on a falling transition. Every sample is classed twice, with its neighbours 2 UI either side and with them 12 UI either side, into the same counts (slicer note). Whether a sample counts depends on its neighbours, never on its own value, so for data that is its own complement the rising and falling sets mirror about the slicer's offset whatever the other slicers are set to. The two sets carry equal weight: the code goes up when the fraction of ones among rising samples plus that among falling samples exceeds one. The products are formed by shift and add in 14 word clocks after each turn. A vote with fewer than 64 rising or falling samples (a trial far outside the signal, or a silent input) falls back to the majority of all samples, so a silent input still gives each slicer its offset.

The approximation ends on the last code short of the trip. The half step alternates each slicer's threshold between that code and the next one out every 32 word clocks, so that every interpolator code sees both, and counts the two codes apart. The first 8 word clocks after each change are left out, because their samples were taken at the other code, which leaves 12,288 samples a code. Each code's balanced vote gives a fraction, the ones among its rising samples over their count plus the ones among its falling samples over theirs, less one. The rising and falling sets mirror about the offset, so this fraction grows in size with the distance of the code's threshold from the trip on either side, and the outer code is taken when its fraction is the smaller in size. The comparison multiplies each code's numerator by the other code's denominator, by shift and add in 30 word clocks after the weighing. A code with fewer than 64 rising or falling samples uses its plain majority instead, twice its ones less its samples over its samples. With a signal both codes have about the same count of transitions, and the rule gives what the pooled vote gave. On a silent input it differs (below).

The sign-sign LMS counts error samples on bits decided one. At separation 32 edge bit i samples the centre of data bit i-1. The error sign times the previous bit votes on the tap and the error sign alone on dlev, each moving by one code an update.

The eye scan freezes the CDR, resynchronises the PRBS checker at the lock point and steps the data code away one code at a time, counting errors against the checker's free-running reference for 64 word clocks after 16 of settling. It stops at the first error, returns and scans the other side. The width is the count of error-free codes including the lock point. The checker keeps its lock through the error bursts of a scan.

## PRBS

The checker runs self-synchronising checks of x^7+x^6+1 and x^31+x^28+1 on the received bits and locks to the first that holds for 8 clean words, PRBS7 first. Each check takes three bits, so on an inverted line every check fails, and 8 words in which every check fails lock the checker to the inverted sequence. It refuses any stream with a run of 64 equal bits, which all zeros and all ones would otherwise pass. Once locked it counts errors against its own free-running copy of the sequence, run in the polarity it found, and drops the lock after more than 32 errors in 16 words. The generator makes either sequence for a loopback check of the checker.

The polarity found at each lock on received data (not in loopback) is held in POLARITY and kept through a loss of lock. The `word` pin is the received word exclusive-ORed with it, so the user sees true data on either polarity of the line, as a SerDes with automatic polarity correction would present it. The training itself needs no correction, because the clock recovery, the trim and the tap adaptation work alike on both polarities.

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
| 0x0A | LOCK_INTERVAL | rw | 3:0 log2 of the lock interval in word clocks, 8 to 12 (a write outside is taken as the nearer end), default 10 |
| 0x0B | SQUELCH | rw | 5:0 signal-detect level in threshold codes, default 10 |
| 0x0C | PRBS_ERRORS | r | bit errors since the last scan, the end of training or a clear; a re-lock leaves it |
| 0x0D | COARSE_BEFORE | r | coarse-pair changes made by the CDR from the end of the CTLE search to dil_done |
| 0x0E | COARSE_AFTER | r | coarse-pair changes made by the CDR after dil_done |
| 0x0F, 0x10 | TRAIN_TIME_LO, _HI | r | word clocks from start, or from the end of the last detect that found no signal, to the end of training |
| 0x11, 0x12 | EYE_WIDTH_LO, _HI | r | eye width in codes for CTLE codes 0 and 1 (5:0, 13:8), 2 and 3 |
| 0x13 | DIL_MEAN | r | 9:0 mean code of the last measurement, 1/16 code |
| 0x14 | DIL_DITHER | r | 7:0 peak dither, 1/16 code |
| 0x15 | DIL_DISTANCE | r | 6:0 distance to the nearest coarse boundary, 1/16 code; 8 the move was up |
| 0x16 | MANUAL_CODES | rw | 1:0 CTLE, 4:2 delay (0 to 4), 9:5 tap |
| 0x17 | MANUAL_PHASE | rw | 5:0 data code, taken with freeze |
| 0x18..0x1B | MANUAL_TH_DE..EO | rw | 6:0 thresholds in manual mode |
| 0x1C | DIL_START_MEAN | r | 9:0 mean code before the first notch, 1/16 code |
| 0x1D | POLARITY | r | 0 line inverted: the PRBS checker locked to the complement of the sequence, and `word` is corrected |
| 0x1E | EVENTS | r | 0 lost_lock, 1 lost_signal, 2 prbs_unlocked, sticky after training; 7:4 retries, saturating at 15 |
| 0x1F | UNLOCKED_TIME | r | word clocks the PRBS checker was out of lock after training, saturating at 65535 |

In manual mode the pins take the manual registers and the sequencer stops. The CDR keeps running unless freeze is set, and with freeze the data code walks to MANUAL_PHASE. Freeze outside manual mode stops the CDR, so a training in progress will time out.

## Verification

The closed-loop bench is `tests/logic/closed_loop.py`, cocotb 2.1 on Verilator 5.046 (`-O3`), built by `model/train.py` into `build/logic`. Its harness `tests/logic/rx_harness.sv` takes the model's decisions of two clk_1g5 cycles a word clock and presents them one cycle at a time, optionally later by up to 15 clk_1g5 cycles, and packs the code pins and `reg_rdata` into one probe. Each word clock the bench reads the probe once, decodes the pins into `model.lane.Codes` and calls `model.lane.BitModel` once for each clk_1g5 cycle. The harness adds one clk_1g5 cycle, which stands for the deserialiser's output register, so the loop latency is 4 word clocks. The DR3 cases add 4 more cycles for 6.

`benches/logic.py` is the signoff bench `logic`. It builds the bench, runs each case in a simulator process of its own, at most `--jobs` of them at once (4 in signoff, 2 by default) with the three delay-loop cases, the twice-trained case and the held-off delay loop started first (one to three minutes each against under one for the others), runs the reset test in Icarus (`tests/logic/reset_test.sv`: clocks held at 0, reset asserted, every output bit checked for X or Z and the interpolator preset checked) and lints the RTL with `verilator --lint-only -Wall`. It prints `failures`, `misses`, `tests` and `reset_unknown_outputs`, and exits non-zero when a simulation cannot run. A case that fails for a known reason is listed with that reason in `tests/logic/known_misses.txt`. It is printed as `miss` with its reason and not counted in `failures`, and a listed case that passes is printed as `pass`, with a note that it is still listed. A missing list, a line without a reason or a listed name that is no case stops the bench. The list is empty at present. While designing, `python3 benches/logic.py --only CASE ...` runs a few cases. In own runs with 2 processes on a machine shared with other runs, the bench of 24 tests took 9 min 45 s and 944 CPU s, against 9 min 24 s and 956 CPU s for the 20 tests before the polarity, lock-interval and delay-loop changes (commit f3af35b). The four new cases cost about what the DR3 cases saved by counting over the training that found their rotation instead of training once more. On the present machine, with 2 processes and `/usr/bin/time`, the bench of 25 tests took 3 min 28 s and 414 CPU s before the L20 and L21 changes and 4 min 18 s and 521 CPU s after them with 31 tests. Each new case trains once, and each late start also runs a reference trim of 34,131 word clocks with the transmitter on from reset.

| Case | What it checks |
|---|---|
| reset_with_clocks_stopped | the same preset on Verilator, before any clock edge |
| loop_latency | votes to code change is 4 word clocks, 6 at the worst deserialiser |
| prbs_generator_into_checker | the checker names PRBS31 and PRBS7 from the generator with no errors, and refuses all zeros |
| registers_and_manual_codes | register defaults, limits and manual codes on the pins |
| dr1_trained_twice | a second training gives trims within one step of the first |
| dr2_offsets_trimmed | raw offsets of -37, 0, +12 and +25 mV end within one step of the best code, trim_sat clear |
| dr2_calibration_beyond_reach | an offset 40 mV beyond the reach on do sets trim_sat on do alone and the training fails; after the retry wait it fails the same way with a retry count of 1, and `trained` is never high |
| dr3_delay_step_3p0, _3p8, _6p0 | from a lock point within half a code of the first code of a pair (8k), at 6 word clocks of latency: dil_done within two notches, no coarse change in 250000 UI |
| dr3_delay_loop_held_off | the same start with the delay held at code 2 in manual mode (CONTROL bit 2 and MANUAL_CODES) and the clock recovery running: the locked code reaches 8k-1 and 8k+1, and the pairs change in 250000 UI |
| dr3_ctle0_transmitter_on_time | CTLE held at code 0 on the long channel at tt, transmitter on time with its wander: dil_done, no coarse change in 250000 UI |
| dr3_limit_cycle_noise_free | one code peak to peak without noise or jitter |
| dr7_constant_zero, _one, dr7_no_input | three detect turns with no signal: the sequencer waits in the detect with no_signal set, `fail` clear, nothing trimmed, never locked, no PRBS lock. dr7_no_input then gives a signal to the first detect only, so that the trim runs on the silent input: each slicer ends on its nearest code and the lock times out |
| l20_idle_until_4k, _16k, _28k, l20_zeros_until_20k | the line idle (or at constant zeros) until that word clock, then PRBS7, at tt: trained with no retry and no failure flag, trims within one code of a trim with the transmitter on from reset (offsets +7, −11, +4, −18 mV) |
| l20_idle_until_16k_ss | the same at ss with the line idle until word clock 16384 |
| l21_outage_after_trained | the line idle for 10,000 word clocks from 1,024 after `trained`: at its end `trained` is low and `no_signal` set, EVENTS holds all three sticky bits and UNLOCKED_TIME at least 8,976; the lane is trained and locked again within 16,384 word clocks on the same codes with no retry, and the clear-counters write clears EVENTS and UNLOCKED_TIME |
| dr7_prbs31_long_channel, dr7_prbs7_short_channel | both channels trained from reset by the same logic, the checker names the sequence, POLARITY reads 0 and eight words on the `word` pin obey the recurrence |
| dr7_inverted_line_prbs7, _prbs31 | the same on an inverted line (the model's symbols negated): trained, the sequence named, POLARITY reads 1 and the `word` pin carries true data |
| lock_interval_written_during_training | LOCK_INTERVAL written to 15 at reset reads 12 and the first locks run at 2^12; 8 written at a count above 1000 in a lock interval ends that interval at once, and the training finishes |
| dr8_short_channel_ff, dr8_long_channel_ss_edge_offset | dlev unsaturated and the tap within one code of the model's zero-forcing h1 at the trained instant |
| l28_ss_ee_raised_45mv, l28_ss_eo_lowered_45mv, l28_ss_ee_raised_path_offset, _ee_lowered_, _eo_raised_, _eo_lowered_path_offset | at ss on the 16 dB channel, one edge slicer's raw offset (+45 mV on ee, −45 mV on eo, and ±114 mV, the largest path offset of the mismatch run, on each) and none on the others: trained from reset with no register write, trim_sat clear and every trim within one step of its best code |

The DR3 cases rotate the codes that the model sees by a whole number of codes. This stands for another transmitter-to-clock alignment, and puts the lock point before the delay loop within half a code of 8k, from where the wander carries the code into both pairs. The rotation is corrected and the training repeated when a rotation changes what the training chooses. The case counts over the training it accepted. The delay steps are pure shifts of the delay-code-2 pulses.

Every case that trains on the bit model has the transmitter wander of the model note (1.5 ps peak, period 32768 UI), except dr3_limit_cycle_noise_free. The model's transmitter (`model/train.py`) holds the line idle ("none") or constant until a given word clock (`idle_until`, `idle_pattern`) and can schedule an outage ahead of the line (`Transmitter.outage`, or `train(outage=(after, length))` from `trained`). The sequence pauses while the line is idle and resumes where it stopped.

## Results

We ran the bench (`SIGNOFF_DIR=... /usr/bin/time build/venv/bin/python benches/logic.py --jobs 4 --keep-going`, model, the block data in `tests/cases`) at 980912c, where each slicer is judged against both of its thresholds and the edge pair's centre steps. All 37 tests passed with no unknown output bit and no known miss, and lint was clean, in 14.0 CPU minutes. The six `l28_` cases trained in 87,192 to 89,240 word clocks with trims on the best codes (−12 on ee for +45 mV, 12 on eo for −45 mV). Against the bench run on the RTL before the detect changed (234fe57), every case printed the same lines except three late starts: `l20_idle_until_4k`, `_28k` and `l20_zeros_until_20k` found the signal one to three turns later, on the centre cycle, and trained with the same trims (the first with CTLE 3 where it took 2).

We ran the bench (`SIGNOFF_DIR=... /usr/bin/time build/venv/bin/python benches/logic.py --jobs 2`, model, the block data in `tests/cases`) after the detect was moved before the trim and the retries and the watch after training were added. All 31 tests passed with no unknown output bit and no known miss, and lint was clean.

| Case | Word clocks | Figures |
|---|---|---|
| l20_idle_until_4k | 79,678 since reset, TRAIN_TIME 76,484 | trims −2, 3, −1, 5, equal to those from reset; eye widths 19, 27, 28, 27 |
| l20_idle_until_16k | 90,038, TRAIN_TIME 74,340 | the same trims; eye widths 19, 26, 28, 14 (the training took CTLE 2) |
| l20_idle_until_28k | 104,606, TRAIN_TIME 76,404 | the same trims; eye widths 21, 24, 28, 27 |
| l20_zeros_until_20k | 96,270, TRAIN_TIME 76,404 | the same trims; eye widths 20, 25, 28, 27 |
| l20_idle_until_16k_ss | 105,219, TRAIN_TIME 89,521 | the same trims as from reset at ss; eye widths 19, 27, 28, 27, delay 1 |
| l21_outage_after_trained | trained at 75,368 since reset, outage from 76,392 to 86,392, trained again 2,381 later | at the outage's end `no_signal` set and `trained` low; lost_lock, lost_signal and prbs_unlocked set, 10,041 word clocks out of lock, 115 PRBS errors; the same CTLE 3, delay 2, tap 0 and trims after it |
| dr2_calibration_beyond_reach | first failure at about 36,200, retry 16,284 word clocks after the status was read, second failure after 36,211 more (88,874 since reset) | do at 63 with trim_sat both times, retry count 1 |
| dr7_no_input | 50,615 since reset | trims −3, 5, −1, 2 on the silent input, the best codes; fail and lock_timeout |
| dr2_offsets_trimmed | 75,380 | trims 10, 0, −3, −7, as before the change; the training takes as long, since the detect only moved ahead of the trim |

Each late start trained with exactly the trims of its reference, and none needed a retry. The four DR3 cases counted no coarse change in their 250,000 UI after `dil_done`, which also shows that no false loss of lock sent them to the detect there, since the detect turns both interpolators through every code.

We ran the bench (`benches/logic.py --jobs 1`, model, the block data in `tests/cases`) after the half step was split by code and the delay loop's clearance was taken from code 8k, at the commit that made those two changes. All 25 tests passed with no unknown output bit, and lint was clean. The figures that moved:

| Case | Figures |
|---|---|
| dr2_offsets_trimmed | trims 10, 0, −3, −6 against best codes 10, 0, −3, −7; eo's offset of +25 mV lies 0.45 of a step beyond −7 at tt, so −6 is 0.55 of a step off |
| dr7_no_input | trims −3, 5, −1, 2, the best codes |
| dr1_trained_twice | trims −2, 3, −1, 5 in both trainings |
| dr3_ctle0_transmitter_on_time | lock point 0.12, delay up to 4, turned round to 1 and 0, cleared at 61.00 (dither 2.00, distance 3.00) after 131173 word clocks; codes 60 to 62 and no coarse change in 250000 UI |
| dr3_delay_step_3p0, _3p8, _6p0 | from 63.62, 2 / 1 / 1 notches to 61.12 / 62.06 / 61.12 (dithers 1.12 / 1.06 / 1.88), no coarse change in 250000 UI; the codes stayed within 60 to 63 |
| dr3_delay_loop_held_off | lock point −0.42 at delay 2, codes −1 to +1, 15 coarse changes in 250000 UI |
| the trainings of the DR3 rotation | the natural lock point 2.62 at delay 2 cleared at once (dither 1.38, distance 2.62) |

Both fault patches that touch the RTL still apply to this tree. The context of `dil_never_steps` was refreshed for the new clearance line, and it still forces `clear` to 1. We ran part of the bench on a patched copy of each (`benches/logic.py --jobs 1 --only ...`, model):

| Fault | Cases run | Result |
|---|---|---|
| dil_never_steps | dr3_delay_step_3p0, _3p8, _6p0, dr3_ctle0_transmitter_on_time | all four fail: no notch, 15, 15, 15 and 16 coarse changes in 250000 UI |
| cdr_vote_reversed | loop_latency, dr7_prbs7_short_channel, dr3_ctle0_transmitter_on_time | all three fail: the code never moved, and `search_timeout` in both trainings |

The earlier runs below are kept for comparison.

The bench was run again (`benches/logic.py --jobs 2`, model) after the half-step trim was merged and `make cases` had regenerated the block data from the present circuits, at the commit that added the lane-ctle0 and lane-ss-dly4 offsets. All 24 tests passed again with no unknown output bit. In that run the DR3 cases started from a lock point of 63.75 against code 0 and took two notches each, to 60.38, 1.81 and 3.81 (dithers 1.62, 1.19 and 1.19 codes), with no coarse change in 250,000 UI; with the delay held at 2 the lock point sat at −0.24 and the code ran from −1 to +1 with 15 coarse changes. `dr2_offsets_trimmed` trimmed to 10, 0, −3, −7 against best codes 10, 0, −3, −7, and `dr7_no_input` left −4, 6, −2, 3 against −3, 5, −1, 2 (the silent-input case of the half step, on the pending list). The table below is the earlier run on the earlier block data.

These come from one run of `benches/logic.py --jobs 2` at commit ed036b0 on the block data in `tests/cases`, which `model/characterise.py` wrote at tt, ss and ff for both channels, with the summers loaded by the slicers' measured capacitance (model note). Every figure is from the model, not from transistors, and every case but the noise-free one has the transmitter wander. All 24 tests passed, with no unknown output bit in the Icarus reset test. Lock points are in codes, and the DR3 rotation puts the pair start at code 0.

| Case | Result | Figures |
|---|---|---|
| loop_latency | pass | 4 word clocks (6 with the 4 added clk_1g5 cycles) |
| dr1_trained_twice | pass | offsets +7, -11, +4, -18 mV: trims -1, 3, -1, 4, then -1, 2, -1, 4, tap pin 0 through the second trim after 31 was left on it |
| dr2_offsets_trimmed | pass | trims 9, 0, -3, -6 against best codes 10, 0, -3, -6 |
| dr2_calibration_beyond_reach | pass | -281.8 mV on do against a reach of 241.8 mV: do at 63 with trim_sat, the others clear, training stopped |
| dr3_delay_step_3p0 | pass | lock point 0.38, 2 notches to 2.50, dither 1.50, no coarse change in 250000 UI, codes 2 to 4 |
| dr3_delay_step_3p8 | pass | 0.38, 2 notches to 3.06, dither 1.06, no coarse change, codes 2 to 4 |
| dr3_delay_step_6p0 | pass | 0.38, 1 notch to 2.50, dither 1.50, no coarse change, codes 2 to 4 |
| dr3_delay_loop_held_off | pass | lock point 0.41 at delay 2, codes -1 to +2, 15 coarse changes in 250000 UI |
| dr3_limit_cycle_noise_free | pass | 1 code peak to peak over 8192 word clocks |
| dr7_constant_zero, _one, dr7_no_input | pass | no_signal and lock_timeout after 46358 word clocks; silent trims -3, 5, -1, 2 against best codes -3, 5, -1, 2 |
| dr7_prbs31_long_channel | pass | tt, 87298 word clocks, CTLE 2, delay 3, tap 0, eye widths 22, 25, 28, 25 codes, PRBS31 named, POLARITY 0, no errors |
| dr7_prbs7_short_channel | pass | tt, 70502 word clocks, CTLE 0, tap 0, PRBS7 named, POLARITY 0, no errors |
| dr7_inverted_line_prbs7 | pass | tt long, 74342 word clocks, PRBS7 named, POLARITY 1, 0 of 121 recurrence checks failed on 8 words of the word pin, no errors |
| dr7_inverted_line_prbs31 | pass | tt long, 85330 word clocks, PRBS31 named, POLARITY 1, 0 of 97 recurrence checks failed on 8 words of the word pin, no errors |
| lock_interval_written_during_training | pass | 15 written, 12 read; search step reached after 38208 word clocks; 8 written at a count of 1007, count 6 at the read-back; trained after 65975 word clocks |
| dr8_short_channel_ff | pass | taps 2, 0, 0, 0 after the adaptations at CTLE 0 to 3 against optima 2, 0, 0, 0; trained CTLE 1, tap 0, dlev 47 of 63 |
| dr8_long_channel_ss_edge_offset | pass | edge trims -8; taps 6, 4, 0, 1 against optima 6, 3, 0, 0; trained CTLE 2, tap 0, dlev 20 of 63, delay 0 |

With the wander the delay loop measures a dither of 1.06 to 1.75 codes where it measured 0.50 to 0.56 without it, so it needs a distance of 2.1 to 2.8 codes from the boundary. Two of the three DR3 cases now take two notches where they took one.

h1 is negative at CTLE codes 2 and 3 on the long channel at ss and at 1 to 3 on the short one at ff, so the tap ends at 0 or 1 there. Where h1 is positive the sign-sign result lies up to one code above the zero-forcing optimum (4 against 3 at CTLE 1 on the long channel at ss), which uses up the one-code allowance.

## Training runner

`model/train.py` runs one training for the lane and model benches: `train(blocks, offsets_mv, seed, max_word_clocks, locked_ui, start_code, trace, ..., wander_ps, inverted, delay_loop)`. It runs the same harness in one simulator process, raises `TrainingError` on any failure flag or a simulation that does not run, and returns the trained codes, flags, training time in word clocks, the trims, dlev, eye widths, delay-loop figures and, with `locked_ui`, the coarse-pair changes over that window after dil_done. With `start_code` it trains once, rotates the model's codes so that the lock point before the delay loop lies within half a code of start_code (or of the first code of another pair, since the loop can lock a UI away), and trains again, correcting the rotation up to three times. Every training has the model's transmitter wander (`wander_ps`, 1.5 ps by default), `inverted` negates the transmitter's symbols, and with `delay_loop=False` the locked window runs in manual mode with the trained codes and the delay back at code 2, counted on the pins. The result also gives the histogram of data codes in the window.

Each coarse-change run below is `train(blocks, start_code=24, locked_ui=1000000)` on the long channel's block data in `tests/cases` (the model bench's coarse run), once with the delay loop and once with `delay_loop=False`, at commit ed036b0 except the tt and ff runs with the delay loop, which ran just before the delay loop's reversal and the rotation's second try were added and use neither. The model produced every figure. The lock point is the mean code before the delay loop, and the span is that of the data code over the counted window.

| Corner | Lock point | Delay loop | Changes in 10^6 UI | Codes in the window | Changes before dil_done | CPU s |
|---|---|---|---|---|---|---|
| tt | 56.31 | 1 notch to 57.88, dither 1.13 | 0 | 57 to 59 | 10 | 140 |
| tt | 56.31 | held at delay 2 | 62 | 55 to 58 | 10 | 111 |
| ss | 55.88 | up to delay 4, then down to delay 0 at 51.56, dither 1.56 | 0 | 50 to 53 | 11 | 175 |
| ss | 55.88 | held at delay 2 | 61 | 55 to 57 | 11 | 174 |
| ff | 55.88 | 2 notches to 58.81, dither 1.19 | 0 | 58 to 60 | 12 | 153 |
| ff | 55.88 | held at delay 2 | 60 | 55 to 57 | 12 | 105 |

The loop locked a UI (32 codes) from code 24 at every corner, on 56, which is the first code of a pair all the same. The CPU seconds are those of the simulator process on a machine shared with other runs. The model takes about 77 µs a clk_1g5 cycle on these data, and cocotb with Verilator takes most of the rest.

With the clearance taken from code 8k (commit 3d423fa) we repeated the runs with the delay loop (`train(blocks, start_code=24, locked_ui=1000000)`, one process, model). The lock point started at 55.56 / 55.88 / 56.19 at tt / ss / ff, and the loop ended at delay 1 / 1 / 4 with a mean of 53.75 / 54.06 / 59.00, dithers of 1.25 / 1.06 / 1.00 and distances of 2.25 / 1.94 / 3.00 codes. Each corner counted 0 coarse changes in 10^6 UI after dil_done (13 / 12 / 13 before it), in 60 / 60 / 67 CPU s.

## Design problems and fixes

- The first trim vote classified each sample by its neighbours half a UI away, which belong to the other slicers. While those slicers were still far from their own trims the classification favoured one polarity, and the trims ended 3 to 5 codes off. The vote now uses only the slicer's own samples.
- Taking one rising and one falling sample a word (the oldest of each) made the choice depend on the sample's own value through its neighbours' classes, and the trims ended 4 to 5 codes low. Every sample whose neighbours show a transition now counts, and the two sets are weighed by their own counts.
- With its reset from a synchronised copy of rst_n, the word-clock domain saw no edge in Verilator, where that copy starts at 0, and the interpolators were not preset. The word-clock domain now resets from rst_n directly.
- Starting training from manual mode kept the manual codes, because the manual assignment came last in the same clock. It now follows the manual bit rather than the state.
- The DR3 cases rotate the model's codes so that the lock point before the delay loop sits on a coarse boundary. The rotation was found by training on the nominal block data, while each case then trains on block data with its own delay step. With block data regenerated from the characterisation that loads the summers with the slicers' measured capacitance, the stepped data trained to CTLE 1 and delay 1 where the nominal trained to 2 and 2, and the lock point fell 1.06 codes from the boundary, past the case's own check of one code (3 of 20 cases failed; the coarse-change count was 0 in each). The rotation is now found on each case's own block data.
- The coarse-change count could not fail. The DR3 cases and the model bench's coarse-change run started with the lock point half a code below a multiple of 8, and a pair changes only when the code passes from 8k-1 to 8k+1, which a dither of half a code each way never does. With rx_dil's `clear` forced to 1 the model bench still counted 0 changes in 10^6 UI, and so did the DR3 cases. The window now starts with the lock point on 8k and the model's transmitter wanders by 1.5 ps peak (model note). dr3_delay_loop_held_off shows that this start changes pairs without the delay loop, and the planted fault `dil_never_steps` (the same forced `clear`) must fail the DR3 cases.
- With the model's symbols negated at tt the PRBS checker never locked, and the training ended with `fail` and `search_timeout` after 53,306 word clocks. Each check of either recurrence takes three bits, so an inverted line fails every check. The checker now also locks after 8 words in which every check fails, runs its reference with a constant one added, and reports the polarity in POLARITY. The `word` pin is corrected with it.
- LOCK_INTERVAL accepted 8 to 15, but at 14 or 15 one interval is at least the lock time-out of 16384 word clocks, and a training with 15 ended in `lock_timeout` with the PRBS checker locked. An interval lowered while it ran also left `count` above its new end in rx_lockdet and rx_dil, where the equality compare would only end it once the counter wrapped. The register now takes 8 to 12, the three time-outs that wait on lock intervals double with every step above 2^10, every end and time-out compares with `>=`, and a delay-loop measurement keeps the interval it started with.
- With the wander the coarse-change run at ss started at 55.88 and the delay loop moved up, to 56.79 at delay 3 and 57.03 at delay 4 (the interpolator's step from code 56 to 57 is 4.4 ps there), and stopped with `dil_fail` at a distance of 1.50 codes against a dither of 1.00. The loop now jumps to the far side of its start when the delay runs out, and the same run trained with 53.90 at delay 1 and 51.56 at delay 0 (dither 1.56) after 127190 word clocks (`train()` on the ss block data in `tests/cases`, model).
- On a silent input the half-step vote took the farther of its two codes, and `dr7_no_input` left −4, 6, −2, 3 against best codes −3, 5, −1, 2 (logic bench, model). The samples then change with the noise only, far more often at the code whose threshold lies within the noise. That code held nearly all the rising and falling samples of the pooled vote, and its own vote, which points past it, sent the trim to the other code. The half step now counts the two codes apart and takes the code whose vote lies nearer a tie. The case ended on −3, 5, −1, 2 and now asks for the best codes exactly.
- With a signal the split changes little, because both codes see about the same count of transitions. The trim's remaining error there comes from the data. Trims of 16 offsets placed 0.35 to 0.65 of a step between two codes, at ff on the long channel (`train()` stopped after the trim, model), landed on the more positive of their two codes in 15 of 16 with a mean miss of +0.44 of a step (14 of 16 and +0.37 with the pooled vote). On an inverted line all 16 landed on the more negative code (mean miss −0.50), so the vote's centre follows the data's polarity rather than the slicer's trip. The rising and falling sets mirror about the offset only for data that is its own complement in distribution, and PRBS7 through these pulses is not. The bias was −0.13 of a step with the CTLE held at code 0, −0.38 at code 3 and −0.19 on the short channel, and it differs from slicer to slicer. The vote now also counts every sample with its neighbours 12 UI away. The same kind of trial at ff on the long channel then gave a mean miss of −0.00 of a step (+0.06 on an inverted line), with no trim past half a step (slicer note). The same runs with PRBS31 missed by up to 5.35 steps, and `dr7_prbs31_long_channel` trims all four slicers to −1 with no offset, so a trim on PRBS31 is worse still.
- With the CTLE held at code 0 at tt and the transmitter on time, training ended in `dil_fail` (`train(blocks, ctle=0)` on the long channel's block data, model, 1.5 ps wander). The lock point before the delay loop was 0.13, on the first code of a pair. Delay codes 3 and 4 moved it to 1.07 and 1.59, and after the turn round codes 1 and 0 moved it to 61.92 and 61.05, with dithers of 1.6 to 2.1 codes. The clearance was measured from half a code below the pair and asked for the dither plus one code. Below a boundary that left three codes between the measured extreme and a pair change, and above it two, and no delay code gave that much. At code 0 the mean lay 2.95 codes below code 64 with a dither of 2.05. The boundary is now code 8k itself with the dither plus half a code, which keeps the room above a boundary as it was and gives the same room below it. The same training then cleared at delay 0 (mean 61.00, dither 2.00, distance 3.00), and `dr3_ctle0_transmitter_on_time` covers it.
- A transmitter that started during the offset trim biased the votes it fell into. Idle until word clock 16k to 28k the trims ended 1 to 8 codes off with `trained` set, at ss the CTLE search then ran into `search_timeout` beside `trained`, and constant zeros for 20k word clocks left every trim at −24 and the lane in FAIL for good (L20 in the design review). The detect now runs before the trim and waits for the signal, a failed training retries, and a training that ends with a failure flag fails. The five `l20_` cases train to the trims of a transmitter on from reset.
- At ss on the 16 dB channel the lane never trained when an edge slicer's own offset passed about 41 mV toward the squelch level (+45 mV on ee or −45 mV on eo): the sequencer waited in the detect with `no_signal` set, the trim never ran and every code stayed at reset (L28 in the design review; tt from about 60 mV, ff from about 70 mV). The detect judged the untrimmed edge slicers with thee raised and theo lowered by the squelch level (about 38 mV at ss) and asked both to see the signal; the slicer's offset added to the squelch level, and the summer output at CTLE code 2 reaches at most about 80 mV there. The slicer bench's 20 seeds put at most 33.1 mV toward the squelch level on an edge slicer and the logic bench's largest edge offset was 30 mV, so no case showed it; the path-offset run, whose paths reach 114 mV, had last run before the detect went ahead of the trim. `l28_ss_ee_raised_45mv` and `l28_ss_eo_lowered_45mv` failed on that RTL (234fe57, `no_signal` at the limit of 300,000 word clocks). A first mend swapped the raised and the lowered slicer every turn (296a5fb): the two cases and `make slicer-offsets` (one slicer's offset at a time) trained, but `make dr1-path-offset` stopped at every corner on lane seed 7, whose front end moves both edge slicers the same way (−49 to −87 mV), and at ss on lane seed 8 (+81 and +49 mV), since one shared offset pushes the raised threshold past the signal whichever slicer is raised. That detect, like the one before it, also passed a missing input with −60 mV on ee and +60 mV on eo at ss (own run of `train()` on 234fe57, `no_signal` clear at word clock 40,000). The detect now asks one slicer to see the signal past both of its thresholds, swapped every dwell, and moves the edge pair's centre every turn without the signal (rtl/rx_detect.sv, rtl/rx_seq.sv, 980912c). All six `l28_` cases, the 96 trainings of `make slicer-offsets` and the 10 lanes of `make dr1-path-offset` at tt, ss and ff train, and the missing input with ±60 mV and constant lines with 114 mV toward them wait with `no_signal` (own runs at 980912c).
- A loss of signal after training left the lane in DONE with no flag, and PRBS_ERRORS and the status read as if nothing had happened once the signal was back (L21). The lane now drops `trained` after two lock intervals out of lock, waits in the detect and re-locks on its held codes, with the sticky bits in EVENTS and the checker's time out of lock in UNLOCKED_TIME (`l21_outage_after_trained`).
