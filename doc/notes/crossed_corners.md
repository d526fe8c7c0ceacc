# Crossed-corner runs

## Design

The limits file sets each process end with one supply, one temperature and one spread of R and C (ss at 0.665 V, 85 °C and +10%, ff at 0.735 V, 0 °C and −10%). The specified ranges also allow the crossings in between, and we run each block's shortest bench once at four of them, together with `lane_op`, before the corners count as closed:

| Crossing | Process | Temperature | Supply | rscale, cscale |
|---|---|---|---|---|
| ss_0c | ss | 0 °C | 0.665 V | 1.1 |
| ff_85c_0v665 | ff | 85 °C | 0.665 V | 0.9 |
| ss_rc_low | ss | 85 °C | 0.665 V | 0.9 |
| ff_rc_high | ff | 0 °C | 0.735 V | 1.1 |

Wire loads stay at `wscale` 1. `scripts/crossed_corners.py` runs every bench at every crossing, at most `--cores` cores busy at once, with the cores that a bench takes for itself counted (`ctle` and `slicer` run two ngspice decks side by side, so each takes two). Every run has its own folder under `--out`, beside its log. The script reads each run's printed `name = number` lines, judges them against the rows below and writes the Crossed corners table, which begins by naming its generator, command, commit and date. `make crossed-corners` runs it into `build/crossed_corners` and exits non-zero when any bench failed or missed a row, after writing the table.

| Block | Bench | Run by | Rows judged |
|---|---|---|---|
| rx_term, ctle_stage1, ctle_stage2, with the delay buffer's and summers' tails | `ctle` | signoff sim | ctle_tail_margin, ctle_compression, delay_tail_margin, summer_tail_margin, summer_dac_margin (project), ctle_peaking (locked, stretch) |
| delay_buf | `delay` (`benches/delay_pulse.py`, the pulse edge through the 16 dB channel) | signoff sim | delay_step_min, delay_step_max, delay_monotonic (locked) |
| clk_inbuf, pi, cml2cmos | `pi`, all 64 codes, tails from the lane's bias block | signoff sim | interpolator_codes, interpolator_inl (locked), interpolator_swing (project) |
| slicer | `slicer`, threshold table, 20 seeds and the logic's trim | signoff sim | slicer_trim_range, slicer_trim_step, slicer_residual_offset (locked), slicer_trim_nearest (project) |
| summer | `benches/summer_tap.sp` | corner header | h1 monotonic, tap settling, DAC cells under switching with the fb pins on the slicer cell (note rows) |
| bias | `benches/bias_dc.sp` | corner header | supply spread of every replica tail (note row) |
| deser4, div4 | `benches/deser4.py` | corner header | errors, bits, set-up and hold margins (note rows) |
| whole lane | `lane_op` | signoff sim | lane_operating_point (project) |

A bench that signoff runs goes through `signoff sim signoff/rxlane.toml BENCH --corner C`, with every condition of the crossing given as `--at` (`vdd`, `temp`, `rscale`, `cscale` and `wscale`), so that each bench sees the header that signoff writes. Giving every condition also overrides the rows that carry their own `at` (`wscale` 2, or `lane_op`'s two temperatures), so each bench runs once a crossing. signoff refuses a deck that never reads a condition the crossing moves, and the script then runs that deck behind the project's corner header instead (the square-edge `benches/delay.sp`, whose bench resistors carry no `rscale`, was the case in the first run). That header comes from `rxlane/corners.py` with the crossing's temperature, supply and scales written in. The decks that signoff does not run get the same header and every lane block between their title line and their body. `benches/deser4.py` gets the header and the blocks through `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and the other values that signoff hands a command, and so runs its signoff path (both separations, the clock load and the flip-flop window). At ss_0c, where both can run, `benches/delay.sp` behind the corner header gave the same smallest and largest step as signoff sim, 4.17825 and 4.34915 ps (own run).

The slicer bench takes its trim codes from the logic trained on the committed block data of the process end (ss or ff), as in signoff's own run, while its threshold table and its 20 mismatched slicers are simulated at the crossing.

The note rows stand for targets given in the block notes, which signoff does not judge:

| Row | Figure | Limit | Source |
|---|---|---|---|
| deser4_errors | `errors_sep16`, `errors_sep32` | at most 0 | deserialiser note, Results |
| deser4_bits | `bits_sep16`, `bits_sep32` | at least 240 | deserialiser note, Results |
| deser4_setup, deser4_hold | every `*_setup_ps_sep*` and `*_hold_ps_sep*` | at least 0 ps | deserialiser note, Results |
| summer_h1_monotonic | `h1_monotonic` | at least 1 | summer note, Results |
| summer_tap_settle | `tap_clock_ps` | at most 41.7 ps | the loop's 0.5 UI at ss, from the clock of the slicer cell that drives the deck's fb pins at 10 mV (slicer note, DFE loop at ss). It was `tap_settle_ps`, from the fb crossing, at most 12.4 ps, while ideal ramps drove fb |
| summer_dac_switching | `dac_margin_switching_mv` | at least 30 mV | the `summer_dac_margin` row's limit, judged in the summer deck (summer note, Results) |
| bias_supply_spread | every `tail?_spread_pct` | at most 5% | bias note, Open points |

A row that takes several figures is judged on the worst of them, that is the one nearest its limit or farthest past it. A bench that crashes, or prints no figure, is listed as a failure. A deck that fails after printing some figures keeps them in the table and is listed as a failure with the error that stopped it. A `name = value` line whose value is no finite number fails the run.

## Results

The table in `doc/crossed_corners.md` comes from the circuits of commit 603f184 (the corners work: summer and delay buffer tails, the delay buffer's notches, the interpolator bench on the lane's bias block and the trim's half step). It was assembled with `--table-only --also` from several invocations of the script into separate folders, because the first invocation was stopped by mistake after the slicer, the interpolators and the CTLE at ss_0c and the rest had to share the machine with a CI run. The deserialiser rows at ss_0c come from the first run on the circuits of f3af35b, because `deser4`, `div4`, `cml2cmos` and `slicer` and their bench are unchanged since. Every figure comes from transistors. The main points are these:

- The whole lane has an operating point and runs 2 ns of transient at all four crossings.
- The delay steps on the pulse edge are 4.77 to 5.19 ps at ss_0c, 4.62 to 5.10 ps at ff_85c_0v665 and 3.86 to 4.26 ps at ss_rc_low, all monotonic, but at ff_rc_high the largest is 6.21 ps against the 6 ps limit (5.67 to 6.21 ps). The step follows the R·C product of its ideal half and the gate half follows the fast process, so R and C at +10% on the fast process make the largest step. The delay rows are stated at ss only, so this stands on the pending list (`crossed_delay_ff_rc_high`); a mend (a smaller ideal part with more gate capacitance, which moves the other way over R and C) was not tried. With the step capacitors re-centred after this run (every notch 5% smaller, bit 2 a further 4%, delay buffer note) the pulse decks give 3.65 to 3.87 ps at ss_rc_low and 5.38 to 5.68 ps at ff_rc_high, 4.36 to 4.81 ps at the two temperature crossings (own runs, transistors).
- The slicer's residual offset after the logic's trim is 2.3 to 3.0 mV at every crossing. The project's row `slicer_trim_nearest` missed at ff_rc_high (0.814 of a step) and at ff (0.773) in the table's run. With the half step's two codes counted apart the row gave 0.760 of a step at ff_rc_high. With the vote counting every sample at two spacings it gives 0.447 there and 0.496 to 0.530 at the other three crossings, with residuals of 1.60 to 1.94 mV (own runs at 31a37c3, slicer note).
- The interpolators give 64 codes a turn with at most 2.9° of INL, but at ss_rc_low their smallest swing into cml2cmos is 0.276 Vppd against the project's 0.3 Vppd, because their load resistors follow rscale while the tail current does not. It stands on the pending list (`crossed_pi_swing_rc_low`). On the circuits of a1afb03, with 250 Ω loads, the same crossing gave 0.351 Vppd and 2.88° of INL (own run of `scripts/crossed_corners.py --bench pi --crossing ss_rc_low --cores 1`, transistors). Those loads came with the interpolator's glitch mend, which was taken out because its clock map made the model fail at tt, so the lane keeps its 210 Ω loads and the table's figure stands (interpolator note).
- The tails behind the CTLE keep their margin over vdssat at every crossing that ran (delay buffer at least 40.9 mV, summer main tails at least 90.5 mV, under the CTLE bench's PRBS), while the summer's tap DAC cells dip below vdssat at every crossing, as at ss and ff (pending `summer_dac_margin`). The CTLE's own tail margin is smallest at ss_0c (23.4 mV) and its compression largest there (4.03%).  The CTLE runs at ff_85c_0v665 and ss_rc_low took 1,148 to 1,268 CPU s against 266 s at ss_0c, which we have not looked into. Those runs drove the fb pins from ideal sources. Since then the slicer's outputs break before they make and both the ctle bench and the summer deck drive fb from slicer cells, which gave 56.0 and 57.7 mV at ss and 159.2 and 160.0 mV at ff (summer note), and the crossings have not been run again.
- The stretch peaking row (12 dB, stated at ss) reads 11.05 dB at ss_rc_low and 11.29 dB at ff_85c_0v665.
- `benches/summer_tap.sp` runs at every crossing now: h1 is monotonic, the tap settles within 3.0 to 5.5 ps against 12.4 ps, and the summer's main-path gain falls to −0.17 dB at ss_rc_low (2.79 dB at ss_0c), since its loads follow rscale.
- The bias block's replica tails move by at most ±4.87% over supply (ss_rc_low).
- `benches/deser4.py` ran at ss_0c and ss_rc_low with no error in 240 bits at each separation. The first invocation stopped before ff_85c_0v665 and ff_rc_high to leave the machine to CI, and those two crossings were run later on their own (below).

### Deserialiser at the two fast crossings

`scripts/crossed_corners.py --bench deser4 --crossing ff_85c_0v665 --crossing ff_rc_high --cores 1`, own run on the circuits of 213f259 (transistors), one crossing after the other, each through `benches/deser4.py` behind the crossing's corner header as in the first invocation. The deserialiser, divider, cml2cmos and slicer cells and their bench are those of 603f184. Both ran with no error in 240 bits at each separation:

| Figure | ff_85c_0v665 | ff_rc_high |
|---|---|---|
| bit errors, separation 16 and 32 | 0 and 0 | 0 and 0 |
| bits compared, each separation | 240 | 240 |
| smallest set-up, every flip-flop and separation (ps) | 66.0 (first stage, data odd, separation 32) | 67.97 (the same) |
| smallest hold, every flip-flop and separation (ps) | 7.823 (shift register, data odd, separation 16) | 6.821 (the same) |
| first stage, data even, hold (ps) | 14.78 | 13.12 |
| q set-up and hold to rising clk_1g5, separation 16 (ps) | 324.2 and 334.0 | 325.3 and 334.1 |
| flip-flop cell set-up, hold, clock-to-q (ps) | 9, 0, 9.583 | 8, 0, 8.831 |
| divider and four deserialisers, supply power, separation 16 (mW) | 0.0697 | 0.0901 |
| CPU time (s) | 971 | 1001 |

The smallest hold is the shift register's own, set by the flip-flop's clock-to-q, and lies 6.8 ps clear of a cell that needs no hold, against 6.5 ps at ff (deserialiser note). Each crossing took about 16 CPU minutes on one core, not the 28 estimated. The run folders of the first invocations are not on the machine where these ran, so `doc/crossed_corners.md` could not be regenerated whole with `--table-only --also` and still shows these two crossings as not run. The table of this run alone was written to the run folder, not to `doc/`.

## Not run

- The lane transients (`lane16`, `lane5`) and the model bench at the crossings, because a lane or model run costs tens of CPU minutes at each corner. `lane_op` stands in for the whole lane.
- Doubled wire loads at the crossings.

## Design failures and fixes

- signoff refused the delay deck at the crossings that move R and C ("the deck of bench delay never uses {rscale}"), because its sources and loads carry no `rscale`. The script now checks the deck for every moved condition and runs it behind the corner header when one is missing.
- Rows with their own `at` (the `wscale` 2 rows, `lane_op` at 0 and 85 °C) would have run a bench two or three times a crossing. Every run now gives every condition.
- In the first run `benches/summer_tap.sp` at ss_rc_low stopped at its ac measure ("measure bandwidth when(WHEN) : out of interval"), and the runner had printed nothing but the error. The figures that the deck printed before the error now go in the table.
