Training starts on the first word clock after reset, and again on a write of `start`. The sequencer sets the CTLE to code {CTLE_START}, the delay to code {DELAY_START} and the tap to 0, then runs the steps below in order. Each step has a flag that ends the training when it fails, and `fail` is set with any stop. `trained` rises with `dil_done`.

| Step | What it does | Flag on failure |
|---|---|---|
| Offset trim | The slicers are trimmed one at a time (de, do, ee, eo). Both interpolators advance one code every 8 word clocks while the slicer's threshold is found by successive approximation (sign, then six magnitude bits), and every 64 word clocks while a half-step vote moves it to the nearer of its two codes. The whole trim takes 31,940 word clocks from the start, so it has no time-out of its own. | `trim_sat` for each slicer; `trim_majority` (no failure) when a vote fell back to the plain majority |
| Signal detect | One more turn with thee raised and theo lowered by SQUELCH (10 codes). Both must see the signal beyond it. | `no_signal` |
| Lock | Clock recovery on at separation 16, waiting for lock over one lock interval. | `lock_timeout` after {LOCK_TIMEOUT} word clocks, `no_signal` on too few transitions |
| CTLE search | For codes 0 to 3: lock again, adapt the tap, scan the eye. The widest eye wins, ties to the lower code. | `search_timeout` when the PRBS checker found no lock |
| Tap adaptation | Clock recovery frozen, separation 32, edge thresholds at trim plus dlev, 96 sign-sign updates. | `dlev_sat` when dlev ends at 0 or at its reach |
| Data-delay loop | Averages the locked code over 8 lock intervals and moves the delay one notch toward the centre of the coarse pair until the mean clears the nearest boundary by the dither plus one code. | `dil_fail`, `dil_timeout` after {DIL_TIMEOUT} word clocks |
| Whole training | | `train_timeout` after {TRAIN_TIMEOUT} word clocks |

The three time-outs above hold for lock intervals up to 2^10 word clocks, and each doubles with every step of LOCK_INTERVAL above 10. A walk of the edge interpolator to a new separation must arrive within {MOVE_TIMEOUT} word clocks (`move_timeout`) and then settles for {MOVE_SETTLE}. Every time-out compares with `>=`, so a limit lowered under a running timer still ends the wait.

A saturated trim lets the lock step run, so that `no_signal` still tells a missing input from a slicer beyond its reach, and then stops the training. In manual mode (CONTROL bit 2) the pins take the manual registers and the sequencer stops. The clock recovery keeps running unless `freeze` is set.

The STEP register reads the sequencer state: {STATES}.
