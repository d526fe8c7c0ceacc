Training starts on the first word clock after reset, and again on a write of `start`. The sequencer sets the CTLE to code {CTLE_START}, the delay to code {DELAY_START} and the tap to 0, then runs the steps below in order. Each step has a flag that ends the training when it fails, and `fail` is set with any stop. `trained` rises with `dil_done` when no failure flag is set, and a training that ends with one fails instead.

| Step | What it does | Flag on failure |
|---|---|---|
| Signal detect | One turn of codes with thee and theo raised and lowered by SQUELCH (10 codes) about their present trims (0 after reset), swapping every code. Either slicer must see the signal beyond both of its thresholds, which a missing input or a constant line cannot do whatever the offsets. Without a signal the detect runs again, a turn at a time, until one comes, with the edge pair's centre moved each turn through 0, +16, −16, +32 and −32 codes, so that an offset the untrimmed edge slicers share leaves the signal within reach of one centre. | `no_signal` while it waits (no stop) |
| Offset trim | The slicers are trimmed one at a time (de, do, ee, eo). Both interpolators advance one code every 8 word clocks while the slicer's threshold is found by successive approximation (sign, then six magnitude bits), and every 64 word clocks while a half-step vote moves it to the nearer of its two codes. The trim takes 31,940 word clocks and ends 32,982 word clocks after the start when the first detect finds the signal, so it has no time-out of its own. The pair the trim does not drive keeps up the detect, and a whole turn without the signal on it drops the trim and returns to the detect. | `trim_sat` for each slicer; `trim_majority` (no failure) when a vote fell back to the plain majority |
| Lock | Clock recovery on at separation 16, waiting for lock over one lock interval. | `lock_timeout` after {LOCK_TIMEOUT} word clocks, `no_signal` on too few transitions |
| CTLE search | For codes 0 to 3: lock again, adapt the tap, scan the eye. The widest eye wins, ties to the lower code. | `search_timeout` when the PRBS checker found no lock |
| Tap adaptation | Clock recovery frozen, separation 32, edge thresholds at trim plus dlev, 96 sign-sign updates. | `dlev_sat` when dlev ends at 0 or at its reach |
| Data-delay loop | Averages the locked code over 8 lock intervals and moves the delay one notch toward the centre of the coarse pair until the mean clears the nearest boundary by the dither plus one code. | `dil_fail`, `dil_timeout` after {DIL_TIMEOUT} word clocks |
| Whole training | | `train_timeout` after {TRAIN_TIMEOUT} word clocks |

The three time-outs above hold for lock intervals up to 2^10 word clocks, and each doubles with every step of LOCK_INTERVAL above 10. A walk of the edge interpolator to a new separation must arrive within {MOVE_TIMEOUT} word clocks (`move_timeout`) and then settles for {MOVE_SETTLE}. Every time-out compares with `>=`, so a limit lowered under a running timer still ends the wait.

A failed training waits {RETRY_WAIT} word clocks in FAIL with its flags standing and then starts again from the signal detect, with the flags cleared and the retry count in EVENTS raised (saturating at 15). A write of `start` clears the count, and manual mode stops the retries.

After `trained` the lane holds its codes and the clock recovery runs. Two lock intervals in a row out of lock drop `trained` and send the lane to the signal detect, which waits with `no_signal` until the signal returns. The lane then locks again on the held codes and raises `trained`, or after a lock time-out fails and retries. EVENTS keeps the loss of lock, the loss of signal and the PRBS checker's loss of lock, and UNLOCKED_TIME counts the word clocks the checker was out of lock, until `clear_counters` or a new training.

A saturated trim lets the lock step run, so that `no_signal` still tells a missing input from a slicer beyond its reach, and then stops the training. This holds however far a slicer lies beyond its reach: the watch during the trim passes on either slicer of its pair, so the saturated slicer's trimmed partner keeps the trim, and every try ends with `trim_sat` and `fail`. In manual mode (CONTROL bit 2) the pins take the manual registers and the sequencer stops. The clock recovery keeps running unless `freeze` is set.

The STEP register reads the sequencer state: {STATES}.
