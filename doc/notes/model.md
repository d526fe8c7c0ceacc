# Lane model

The model describes the lane in NumPy from block data that the corner's own transistor simulations give. It has two uses. The statistical eye at 1e-12 at the summer output gives the model bench its figures, and the bit-level mode gives the logic's bench the slicer decisions of every clk_1g5 cycle. Both read one block data file per corner and channel, made by `model/characterise.py`.

## Equations

Symbol n (+1, -1, or 0 for no input) leaves the transmitter at n·UI, and ck0 rises at its source at m·P with P = 2 UI. The transmitter's first bit edge and ck0's first rising edge are both at `rxlane.bench.TX_START` in every deck, so the pulses and the clock instants share one time base.

A summer's output is

    y(t) = sum_n s_n · p(t - n·UI) - A(tap) · fb(t) + noise
    fb(t) = d_0 + sum_k (d_k - d_k-1) · g(t - c_k)

where p is the pulse of the CTLE and delay codes, A the tap amplitude of the tap code, d_k = ±1 the other path's data decisions, c_k their clock crossings and g the measured tap step (0 before the decision, 1 when settled). The even summer's tap follows the odd data slicer and the odd summer's tap the even one.

The data clock's edge m crosses the even data slicer's clock pin at m·P + τ_ckd(code) and the slicer decides an aperture a later. ckdb, cke and ckeb follow ckd by their own measured instants, cke taken within [-P/8, 7P/8) of ckd. A slicer decides 1 when y exceeds threshold(code) + offset, where threshold is the measured input-referred trip point of its code and offset its raw offset.

## Block data

`model.blocks.BlockData` holds one corner and one channel and is saved as one `.npz`. Every time is in seconds and every voltage in volts, differential.

| Field | Contents |
|---|---|
| corner, channel, rate | names and the bit rate |
| pulse_start, pulse_step, pulses | summer pulse of every CTLE code (0 to 3) and delay code (0 to 4) on one grid of UI/32 from 5 UI before the main cursor to 30 UI after it |
| pulse_direct | which pulses were fitted to a transient, the others being formed |
| tap_start, tap_step, tap_wave | tap step g against time from the deciding slicer's clock crossing |
| tap_amplitude | A of every tap code |
| pi_instants | rising ckd, ckdb, cke and ckeb at the slicer clock pins after ck0 at its source, for every code of their own interpolator, within one period |
| aperture | decision instant of the data slicer after its clock crossing |
| threshold_volts | input-referred trip point of threshold codes -63 to 63 |
| meta | how the file was made: command, corner, netlists with their SHA-256, and the figures below |

`BlockData.load` fails on a missing file, a file that is not a block data archive, a missing field, a value that is not finite or an instant outside a period.

## Characterisation

`model/characterise.py` runs the decks below side by side on the cores it is given (`--cores`, 2 by default). A deck that holds a clocked slicer or flip-flop runs with a largest step of 2 ps, and 1 ps at ff, where the kit's models stall such decks at 2 ps. The pulse decks hold neither and run at 4 ps at every corner, and the clock map deck, whose slicers are capacitances, at 2 ps at every corner (below). The lane bench runs it for its own channel and the model bench for the channels its rows need.

| Deck | Blocks | Gives |
|---|---|---|
| slicer_input, slicer_clock | one slicer, held in reset with its inputs at 0.8·vdd (ac at 6 GHz), then clocked by a bench phase | its input capacitance a side in reset, and the charge its clock pin draws over a rising edge, as a capacitance |
| pulse, one per channel | transmitter, channel, rx_term, both CTLE stages, delay_buf, both summers with tap code 0; each summer output loaded with two slicers' input capacitance | PRBS7 at 0.6 Vppd while the codes step through (0,2), (1,2), (2,2), (3,2) and (3,0), 127 bits fitted in each |
| ac, one per channel | the same at its operating point | small-signal response at the delay buffer output of all 20 code pairs |
| deser_load | the four deserialisers and the divider wired as in rx_lane | charge drawn from ckd and ckdb on a rising edge, as a capacitance |
| clock | eight bench phases, eight clk_inbuf, both interpolators and cml2cmos, the four slicers' clock pins and the deserialisers as their measured capacitance | the instants of all 64 codes, the edge interpolator running 16 codes ahead |
| aperture | the same clock path at code 0 with the data even slicer clocked by ckd, after the clock deck | the data slicer's aperture |
| tap_step | bias, rx_term, CTLE, delay_buf, both summers at tap code 31, the odd data slicer clocked by a bench phase with the odd deserialiser on its output, three slicers as loads | g |
| tap_scale | bias, rx_term, CTLE, delay_buf, even summer with its fb pins held each way | A of every code, the summer output common mode |
| slicer_reference | one slicer, clock held low | v(refn) - v(refp) of the threshold DAC |
| slicer_trip_small, slicer_trip_large | two slicers each, clocked by their own bench phases, on slow ramps at the summer's output common mode | trip points of codes ±8, then 32 and -42 |

A slicer has 127 devices, most of them in its threshold DAC, so four of them were three quarters of the pulse deck's devices and two thirds of the clock deck's, and ngspice's time follows the device count. The pulse and ac decks therefore load each summer output with two slicers' measured input capacitance (the slicers are held in reset there in any case), and the clock deck simulates only the data even slicer, whose decisions give the aperture, and loads the other three clocks with a slicer's measured clock-pin charge, as it already did for the deserialisers. At tt, long channel, this was checked against the same characterisation with the slicers as transistors: every one of the 20 pulses within 0.01% rms, every interpolator instant within 0.30 ps, the aperture within 0.01 ps, and the statistical eye at the trained codes 101.6 mV against 101.8 mV (runs of `model/characterise.py` before and after the change, transistors). The characterisation of one channel fell from 1298 to 501 CPU s in runs side by side on the same machine.

Two more cuts, each checked on decks of the CI run of c312c1d run again alone (transistors):

- The pulse decks at a largest step of 4 ps instead of 2 ps (1 ps at ff): over the first 12 ns the three outputs moved by at most 0.36 mV of 205 mV peak to peak at tt (0.13 mV rms) and 0.45 mV of 243 mV at ff, in 13.0 s against 28.4 s at tt and 15.7 s against 61.5 s at ff. 6 ps moved them by 0.85 mV and 8 ps by 1.7 mV.
- The clock deck with the data even slicer as its measured clock load too, at 2 ps: every instant within 0.21 ps of the deck with the slicer at tt (95.5 s against 162.1 s) and within 0.32 ps at ff, where the deck with the slicer needs 1 ps (125.0 s against 346.9 s). At 4 ps the instants moved by up to 0.67 ps and the INL from 1.28 to 1.49 deg at tt, so the map stays at 2 ps. The aperture, which needs the slicer, now comes from a deck of its own (below).

A whole characterisation of the long channel at tt then took 367 CPU s (own run of `model/characterise.py --corner tt --channel long --cores 3`, transistors): its 20 pulses within 0.49 mV of the committed tt block data (peak 127 mV), every instant within 0.25 ps, and the aperture 1.71 ps against 1.43 ps (the old aperture deck read it to one code, 2.6 ps). At ff it took 463 CPU s (the clock map 97 s at 2 ps, the aperture deck 75 s at 1 ps): pulses within 0.84 mV of 141 mV, instants within 0.33 ps, aperture 0.84 ps against 0.48 ps.

### Pulses

Each pulse is fitted by least squares to a full period of PRBS7, so the average compression at the full transmitter swing is in it. For each phase r of the grid and each UI m of the window

    y(t0 + r·Δ + m·UI) = c_r + sum_q s[m - q] · p(t0 + r·Δ + q·UI),

one convolution per phase with the same symbol matrix. The fit spans 48 UI and keeps 35 of them around the main cursor. The first window opens 8 bits after the channel's delay, and every later one 12 bits after its codes switch.

Every CTLE code is fitted, because the CTLE's compression changes with its code. Forming one CTLE code from another by their small-signal ratio missed the fit by up to 27% rms on the short channel at ss. The delay codes are formed. The delay buffer output, fitted in the same windows, is moved to the other delay code by the small-signal ratio of the two codes at that node, and the summer is applied as its measured curve y(t) = f(x(t - lag)), with f the mean summer output in each 2 mV bin of the delay buffer output. The summer pulse is then fitted to three periods of PRBS7 through that chain. The pulse formed at (3,0), the largest swing, is checked against its own fit, and the characterisation fails if the peak or the rms difference exceeds 5% of the fitted pulse.

### Interpolator instants and aperture

The codes step once every two clock periods, and each instant is the last rising crossing in the code's window that lies more than half a period after the switch, one to two periods after the change. A fine step settles with a slow tail: at ss, 0.59 ps of a 2.15 ps step was left one period after the change and 0.32 ps two periods after it, so the map lags the settled instants (figures below). A window of 1.5 periods lagged by up to 1.3 ps at tt, half a code, and a window of five periods would cost 2.5 times as much.

The aperture deck holds the same clock path at data code 0 and the data even slicer on ckd. Its input is a ±50 mV square wave whose edges come 1 ps later each period against the clock: after the eight lead periods they step from 16 ps before ckd's crossing (its phase read from the clock deck at code 0) to 16 ps after it. Each decision shows whether the input's edge came before or after the slicer decided, and the aperture is the offset that splits them with the fewest decisions on the wrong side, read to 1 ps. The same aperture is used for all four slicers.

### Tap

The odd data slicer is clocked by a bench phase (about 25 ps edges) and its input toggles every two periods, so its outputs step the even summer's tap pair from the real decision. g is the mean normalised step, both directions, against time from the clock crossing at the slicer pin. The tap amplitude of every code comes from operating points with the fb pins held at the rails, as half the change of the summer output.

### Slicer threshold

The reference DAC's v(refn) - v(refp) is taken from operating points at code 0 and at each bit alone with each sign, and every code is their sum. The DAC is linear by construction, and the sum misses the operating point at code -42 by less than 1 µV. The gain from reference to trip point is then measured with slow ramps at the summer's own output common mode, first on codes ±8 (0.5 mV a cycle) and then on code 32 (0.25 mV a cycle). Every trip point is offset + gain · reference, and code -42 is ramped as a check, which must land within 1 mV.

The gain follows the input common mode (it moved by 7% over 8.5 mV at tt with an earlier version of the slicer), so the trip points are measured at the summer's own output common mode, which the tap_scale deck gives. The step and the reach follow the gain.

## Statistical eye

`model.stateye.statistical_eye(blocks, codes, noise_mv=0.7, jitter_fs=300.0, ber=1e-12)` traces the eye of each summer over 1.2 UI around the main cursor, as an oscilloscope would at the summer output: the sample moves and the other slicer's clock crossings stay put, so a late tap shows as a narrower eye.

- The effective cursor of a bit that the other data slicer decides at clock crossing c_k is h_k - A · [g(t - c_k) - g(t - c_k - P)], decisions taken as correct.
- For each offset, the distribution of the summer output with the main symbol a 1 is built on bins of σ/4 by adding one symbol at a time, the smallest first. Each addition reads between bins, which spreads the mass, and the noise is narrowed by the variance that this adds.
- Jitter mixes the distributions of neighbouring offsets with Gaussian weights (steps of one σ, out to 8σ).
- Noise is applied as a Gaussian of 0.7 mV rms.
- The height at an offset is twice the level that the 1s fall below with probability 1e-12. The reported height is at the codes' own sampling instant, the width is the open span around the tallest point, and the worse summer is reported. The bathtub (`ber`) is the error ratio at the data slicer's trip point against the offset.

## Bit-level model

`model.lane.BitModel(blocks, offsets_mv, noise_mv, jitter_fs, seed, wander_ps, wander_period_ui)` takes 8 symbols a call with the codes of that cycle and returns `d_even`, `d_odd`, `e_even` and `e_odd`, index 3 the oldest. Noise (at the summer output) and jitter (on every sampling instant, to first order through the pulse's slope) are seeded Gaussians. The DFE acts on the model's own earlier decisions, so errors propagate as in the circuit.

The data clock's phase follows its code unwrapped, so a code change of one step moves every sample by one step even across code 63 to 0. When the phase has wandered more than 0.75 of a period from where it started, it slips by a period, which repeats or drops two bits, as the lane does once a turn. Output cycle j holds the data edges 4(j - delay_cycles) to 4(j - delay_cycles) + 3. delay_cycles is 0 on the long channel and 1 on the short one, whose pulse starts too early for the last samples of a cycle otherwise. `latency_ui` is the number of UI from a symbol's launch to its place in the output stream (d_even[3] of cycle j at 8j) when the data clock samples within half a UI of the main cursor. It changes by one when the code moves the sample past the middle between two cursors.

### Transmitter wander

The transmitter's bit edges lag their nominal instants by

    w(n) = 1.5 ps · sin(2π n / 32768)

at symbol n, so the sampling instants move by -w against the pulses while the receiver's clock crossings, and with them the tap, stay put. The wander is 3.0 ps peak to peak at 366 kHz (period 32768 UI, 2048 word clocks). This is about 0.58 code each way at the interpolator's mean step of 2.60 ps, which with the loop's one-code limit cycle fills the ±1 code that the locked code may move. The period is exactly the shortest delay-loop measurement (8 lock intervals of 2^8 word clocks), so every measurement spans whole periods, and its steepest slope of 0.0018 code a word clock is about 20 times below what the clock recovery can follow (one code in about 28 word clocks). The lag is taken once a cycle, its 0.1 ps steps into the cursors and the rest to first order through the slope, as jitter is.

Every training has the wander, both through `model/train.py` (the lane, model and slicer benches) and in the logic bench, so the delay loop measures a dither that includes it. Only the logic bench's noise-free limit-cycle case and the model's own tests run without it. Without the wander the locked code at tt moved by one code peak to peak, and a lock point half a code from a coarse boundary never changed pairs, so the coarse-change count could not fail.

### Speed

A cycle takes 50 to 100 µs. The wander adds about 7%, since the cursors are formed again at every 0.1 ps of lag (213 against 199 µs a cycle over 20000 cycles of the tt long-channel data with the code moving every 20 cycles, on a machine shared with other runs). In an earlier run, with codes searched on the model (`model/search.py`) and the block data of that time, 24,000 bits of PRBS7 gave no error on either channel at any corner, with 0.7 mV of noise and 300 fs of jitter.

## Model bench

`benches/model.py` is the `model` command bench. One logic, with no strap and no setting for the channel, must train on both channels at every corner, so the bench characterises the 16 dB and the 5 dB channel at its corner and trains the logic from reset on the model of each (`model/train.py`). For each channel it prints the statistical eye at the codes the logic trained (eye_height_16db_mv, eye_width_16db_ui, eye_height_5db_mv, eye_width_5db_ui), the training time in word clocks and trained_16db (trained_5db), 1 when the training ended with `trained` and no failure flag. A failed training prints 0 and the eye at the codes the logic was left holding.

Right after `trained` the same training runs 65,536 more word clocks on its codes, and the logic's own PRBS7 checker counts the errors (errors_16db, errors_5db). The bits (bits_16db, bits_5db) are 16 for each word clock in which the status register showed the checker locked, so a window of 65,536 locked words gives 1,048,576 bits. The counters are cleared by a write to the control register when the window opens, and the error register is read when it closes. This is a model count. The bits come from the bit-level model with the same 0.7 mV rms noise, 300 fs rms jitter and 1.5 ps transmitter wander as the training, and the DFE acts on the model's own decisions. A window of 65,536 word clocks costs about 18 CPU s on Verilator and cocotb. It also prints the eye at every delay code for the trained CTLE code, with the tap and data sample chosen on the model at each (`model/search.py`, not trained; DR4). On the long channel the logic then trains again with the model's codes rotated so that the lock point before the delay loop lies within half a code of the first code of a pair (8k, code 24 or the code a UI away), and runs 10^6 UI after `dil_done`, which gives coarse_changes and locked_ui. A code of 8k belongs to both pairs, so that start with the wander above would change pairs without the delay loop. The bench prints the wander, the lock point before and after the delay loop and the span of data codes in the window. `python benches/model.py --corner ss` runs it without signoff.

## Results

All figures come from the model of transistor block simulations, schematics with their wire loads (`wscale` 1). The statistical eyes assume 0.7 mV rms noise at the summer output and 300 fs rms jitter and are estimates. The pulse, tap, interpolator and slicer tables below come from the block data made while the block decks still simulated the four slicers as transistors; the present decks, with the slicers as their measured loads, were checked against them at tt (every pulse within 0.01% rms, every instant within 0.30 ps), and print the same formation checks in the CI run of a40d516 (tt long 0.17% / 0.30%, ss long 0.15% / 0.36%, ss short 0.36% / 1.40%, ff long 0.15% / 0.27%, tt short 0.14% / 1.96%).

### Pulses

Main cursor and h1 at the pulse's peak (mV), delay code 2, for CTLE codes 0 / 1 / 2 / 3. The check is the pulse formed at (3,0) against its own fit, peak and rms difference. The fit residual is the largest rms residual of the fitted windows.

| Corner | Channel | h0, h1 at ctle 0 / 1 / 2 / 3 | Check | Fit residual (mV) | Summer curve residual (mV) |
|---|---|---|---|---|---|
| tt | long | 57.8, 20.6 / 82.1, 5.8 / 104.8, -7.1 / 122.1, -12.0 | 0.17% / 0.30% | 2.63 | 0.14 |
| tt | short | 110.9, -0.4 / 143.7, -31.0 / 158.0, -34.7 / 166.9, -30.6 | 0.14% / 1.96% | 12.35 | 0.32 |
| ss | long | 38.6, 13.2 / 54.9, 4.2 / 68.8, -0.8 / 79.1, -2.4 | 0.15% / 0.36% | 1.13 | 0.16 |
| ss | short | 74.7, -2.3 / 98.1, -21.7 / 111.1, -25.0 / 119.1, -23.3 | 0.36% / 1.40% | 7.35 | 0.34 |
| ff | long | 66.5, 26.2 / 90.5, 10.3 / 116.0, -5.4 / 136.2, -15.5 | 0.15% / 0.27% | 2.32 | 0.16 |
| ff | short | 126.0, 4.8 / 160.4, -29.8 / 172.0, -35.1 / 179.6, -28.8 | 0.37% / 1.64% | 10.78 | 0.37 |

The summer's curve lies 0.75 ps behind the delay buffer output at every corner. The odd summer's pulses match the even summer's within 0.01% rms, so the model uses the even summer's for both.

### Tap

| Corner | Full scale (mV) | Code 16 (mV) | Step in the transient (mV) | Within 10% from (ps after the clock crossing) | g at 1 UI | Overshoot |
|---|---|---|---|---|---|---|
| tt | 68.7 | 36.0 | 68.5 | 20.8 | 100.2% | 4.4% |
| ss | 64.5 | 34.4 | 64.7 | 27.3 | 100.2% | 2.8% |
| ff | 68.8 | 35.8 | 68.8 | 15.6 | 100.0% | 5.6% |

The architecture asks for the tap settled to 90% within 0.4 UI (33 ps) at tt and 0.5 UI (41.7 ps) at ss of the data clock's edge.

### Interpolator instants and aperture

| Corner | ckd at code 0 (ps) | Step range (ps) | INL ckd / ckdb / cke / ckeb (deg) | Aperture (ps) | Deserialiser load ckd / ckdb (fF) |
|---|---|---|---|---|---|
| tt | 55.5 | 1.57 to 3.02 | 1.28 / 1.30 / 1.34 / 1.37 | 1.43 | 4.69 / 5.51 |
| ss | 73.4 | 1.02 to 4.51 | 3.65 / 3.66 / 3.65 / 3.79 | 2.37 | 4.20 / 4.86 |
| ff | 44.6 | 1.42 to 3.41 | 2.20 / 2.22 / 2.25 / 2.31 | 0.48 | 5.36 / 6.46 |

Against instants held for five periods at ss (codes 0, 1, 7, 8, 20, 33, 47 and 62), the map agrees within 0.13 ps except at code 1, the first step after the lead, which is 0.29 ps early. With a lead of four periods the map's code 0 was 0.59 ps late at ss and 0.27 ps at tt, because the bias and the converters were still settling, so the lead is now eight periods.

### Slicer threshold

| Corner | Input common mode (V) | Gain | Bit 0 (mV) | Bit 5 (mV) | Largest step (mV) | Reach + / - (mV) | Check at -42 (mV) | DAC superposition error |
|---|---|---|---|---|---|---|---|---|
| tt | 0.558 | 1.0592 | 3.858 | 122.81 | 3.858 | 241.8 / 241.8 | +0.11 | 0.4 µV |
| ss | 0.533 | 1.0181 | 3.524 | 112.03 | 3.524 | 220.6 / 220.6 | +0.13 | 0.4 µV |
| ff | 0.591 | 1.0253 | 3.921 | 124.90 | 3.921 | 245.9 / 245.9 | -0.35 | 0.3 µV |

Each bit weighs the same for either sign within 1 µV.

### Statistical eye

At the codes the logic trained on the model from reset, in the model bench of the CI run of cf4225f, with the redesigned CTLE (CTLE note). Height at the codes' own instant and width, the worse summer. The eyes at the other delay codes take the trained CTLE code with the tap and data sample chosen on the model.

| Corner | Channel | Trained codes (ctle, dly, tap, pi) | Training (word clocks) | Height (mV) | Width (UI) | Heights at dly 0 to 4 (mV) |
|---|---|---|---|---|---|---|
| tt | long | 2, 2, 2, 3 | 70086 | 109.9 | 0.778 | 121.6 / 116.1 / 111.4 / 104.7 / 99.7 |
| ss | long | 2, 1, 1, 61 | 84146 | 81.3 | 0.770 | 83.8 / 81.4 / 77.4 / 72.1 / 68.0 |
| ss | short | 0, 4, 2, 58 | 99646 | 113.4 | 0.895 | 125.2 / 125.2 / 123.3 / 118.8 / 113.4 |
| ss, wscale 2 | long | 2, 2, 3, 61 | 70950 | 70.3 | 0.763 | 83.0 / 80.9 / 75.9 / 72.6 / 68.7 |
| ff | long | 3, 2, 1, 4 | 70246 | 150.3 | 0.801 | 160.2 / 155.6 / 151.4 / 144.7 / 135.4 |

The specification's rows at ss ask for at least 25 mV and 0.20 UI on both channels. With the earlier CTLE the same bench gave 98.4, 93.7, 127.2 and 173.3 mV for tt long, ss long, ss short and ff long (CI runs of a40d516 and 633ffd2); the redesign moved the DC loss into stage 1 and lowered the peaking at code 3 by 2 to 3 dB at tt and ff, which costs eye height on the 16 dB channel, in exchange for tails that stay saturated and a stage 2 output within 5% of linear (CTLE note). At ss with doubled wire loads the bench trains and gives its eye only on the long channel (the project's rows `stat_eye_height_long_wire2x` and `stat_eye_width_long_wire2x`).

### Both channels at every corner

One logic with no strap, trained from reset on each channel's model at each corner, in own runs of `build/venv/bin/python benches/model.py --corner C --cores 1 --work <run folder>/model_C` at commit d77d38c, one corner after another on one core. The block data come from transistor simulations at the corner and the figures from the logic on the model. The eyes are statistical estimates at 1e-12 at the summer output, the worse summer, assuming 0.7 mV rms noise and 300 fs rms jitter. Errors and bits are the logic's PRBS7 checker over 65,536 word clocks right after `trained`, on the bit-level model with the same noise, jitter and transmitter wander.

| Corner | Channel | Trained | Codes (ctle, dly, tap, pi) | Training (word clocks) | Errors / bits | Height (mV) | Width (UI) |
|---|---|---|---|---|---|---|---|
| tt | 16 dB | 1 | 3, 2, 0, 3 | 76422 | 0 / 1048576 | 133.2 | 0.805 |
| tt | 5 dB | 1 | 0, 2, 1, 60 | 75494 | 0 / 1048576 | 173.2 | 0.919 |
| ss | 16 dB | 1 | 2, 0, 1, 60 | 101390 | 0 / 1048576 | 79.6 | 0.781 |
| ss | 5 dB | 1 | 0, 0, 0, 53 | 100782 | 0 / 1048576 | 123.4 | 0.918 |
| ff | 16 dB | 1 | 3, 2, 0, 5 | 74694 | 0 / 1048576 | 146.3 | 0.817 |
| ff | 5 dB | 1 | 1, 1, 0, 61 | 91138 | 0 / 1048576 | 214.9 | 0.934 |

The long channel's coarse-change run gave 0 changes in 10^6 UI at every corner in the same runs. The 16 dB codes and training times equal those of the lane16 runs in the CI run of 603f184, and the 5 dB codes at tt those of its lane5 run, as the same netlists and seeds should give.

The whole bench took 474 / 524 / 572 CPU s at tt / ss / ff (`model_cpu_s`, ngspice, Verilator and Python together). The characterisation of both channels took 309 / 319 / 407 CPU s of it, the short channel adding its pulse and ac decks (55 to 60 s and 8 to 21 s) to the decks the channels share. The two trainings with their PRBS windows, the statistical eyes and the long channel's coarse-change run took the remaining 165 / 205 / 165 CPU s. A training of the short channel with its window took 43 CPU s at ff in an own run on the committed block data.

### Cost

| Run of the CI run of cf4225f | CPU seconds of the characterisation | pulse | clock map | aperture | ac | tap, slicer and loads |
|---|---|---|---|---|---|---|
| model tt, long | 371 | 191 | 225 | 82 | 23 | 288 |
| model ss, long and short | 495 | 202 / 221 | 246 | 87 | 28 / 22 | 267 |
| model ff, long | 523 | 199 | 218 | 184 | 8 | 427 |
| lane16 tt | 430 | 234 | 231 | 58 | 23 | 299 |
| lane16 ff | 554 | 231 | 218 | 121 | 14 | 407 |

In the CI run of a40d516, with the pulse decks at 2 ps (1 ps at ff) and the data even slicer in the clock deck, the same characterisations took 524, 706, 877, 603 and 1043 CPU s.

The CPU seconds are those of every ngspice run of the characterisation; the deck figures are ngspice's own elapsed time, which the machine's load (up to 14 simulations on eight cores) stretches past the CPU time. Before the slicers were replaced by their loads, one channel took 1298 CPU s at tt in a run beside the 501 CPU s of the present decks. The block data files are 92 to 93 kB each.

### Shared decks

The lane bench and the model bench at one corner run the same block decks, because both characterise the long channel (and lane5 the short one) from the same netlists and header. Each deck's outputs are therefore kept in `build/decks` under the SHA-256 of its simulated lines (comments and title left out), the text of every file it includes and the ngspice version. A bench that asks for a deck already run takes its files from there, and one that asks while the deck is running waits on the deck's lock. A failed deck is never kept. A changed netlist, corner or option gives another digest, so a planted fault's copy simulates its own decks. The characterisation prints how many decks it took from the store (`decks_taken_from_store` in the block data), and its CPU seconds are then those of the decks it ran itself. `RXLANE_DECK_STORE` moves the store.

In an own run of `model/characterise.py --corner tt --channel long --cores 2` (transistors) and then the same for both channels into another folder, the first took 179 CPU s and the second 71 CPU s, with all 12 decks of the long channel taken from the store; the long channel's block data of the two runs were identical, and equal to the committed tt block data.

## Tests

`tests/test_model.py` checks the eye against heights computed by hand from known cursors with and without the tap, the move of the eye with a shifted pulse, a closed eye for an inverted pulse or a tap of the wrong sign, the worse summer in either order, the bit model against decisions computed by hand, the DFE on its own decisions, thresholds and offsets, the seeded noise, the transmitter wander's sine and its sign on an edge sample halfway between two bits (both in the cursors and to first order), the fit, the formation and the other measurements on waveforms with known answers, and refuses missing or garbled block data. It also loads each generated block data file in `tests/cases`. `tests/test_codes.py` checks that `pi_code` inverts `pi_bits` for every code.

## Design problems and fixes

- Pulses formed from one fitted pulse by small-signal ratios missed the short channel's fit at ctle 3, dly 4 by 30% peak at tt. With every CTLE code fitted, the delay codes formed by small-signal ratios still missed at (3,0) by 11% peak. The summer compresses: its gain is 1.26 at ±90 mV and 0.98 at ±210 mV of input, and a notch less raises its input swing. The delay codes are now formed at the delay buffer output and passed through the summer's measured curve, which brings the check within 2% rms at every corner.
- With windows of 1.5 periods the interpolator instants were up to 1.3 ps early at tt, because a fine step settles with a slow tail. The windows are now two periods. A lead of four periods left code 0 up to 0.59 ps late, and the lead is now eight periods.
- The coarse-change count could not fail. The counted window started with the lock point half a code below a multiple of 8, and a pair only changes when the code passes from 8k-1 to 8k+1, which a dither of half a code each way never does. With the delay loop's decision forced to clear, the model bench still counted 0 changes in 10^6 UI. The window now starts with the lock point on 8k, and the transmitter wanders (above). With the delay loop held off the same start changes pairs (logic note).
- With the slicer as it was when the model was first run, its threshold gain was 0.957 at the summer's output common mode at tt (0.554 V) against 1.03 at the slicer bench's 0.546 V. The model's trip points are therefore measured at the summer's output common mode.
- `make lane-ctle0` and `make lane-ss-sweep` failed in training with no log left behind. They pass a relative `--work` folder, the training runner made its temporary folder there, and cocotb ran the simulation from that folder, so the relative paths in its configuration pointed nowhere; the temporary folder then took the log with it. The runner now resolves the folder to an absolute path and puts the end of the simulation log in the error (`tests/test_train.py`).

## Not run

- The model bench at doubled wire loads (`wscale` 2; the lane16 bench at ss with `wscale` 2 builds its own block data there), and any mismatch seed.
- The slicers' kickback into the summer, since the pulse decks hold the slicers in reset and the tap deck holds three of them in reset.
- The aperture of the edge slicers, taken equal to the data slicer's.
- The tap deck clocks its slicer from a bench phase with edges of about 25 ps, where ckdb from cml2cmos has 20 ps at tt, 32 ps at ss and 13.5 ps at ff.
- The deserialisers and the four slicers load the clock deck as their measured charge (the aperture deck holds the data even slicer), and the slicers load the pulse and ac decks as their measured input capacitance in reset, not as transistors; the lane bench's comparison (`model_error_pct`, `clock_instant_miss_codes`) is the check on both.
- The model bench at 14 Gb/s (statistical eyes, coarse-change count). The characterisation takes the rate (`--rate 14e9`), and the lane14 bench builds its own block data at 14 Gb/s at tt (lane note); no 14 Gb/s block data is kept in `tests/cases`.
