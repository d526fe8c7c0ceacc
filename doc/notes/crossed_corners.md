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
| summer | `benches/summer_tap.sp` | corner header | h1 monotonic, tap settling (note rows) |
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
| summer_tap_settle | `tap_settle_ps` | at most 12.4 ps | the loop's 41.7 ps at ss less the slicer's 29.3 ps clock to q at 10 mV (slicer note) |
| bias_supply_spread | every `tail?_spread_pct` | at most 5% | bias note, Open points |

A row that takes several figures is judged on the worst of them, that is the one nearest its limit or farthest past it. A bench that crashes, or prints no figure, is listed as a failure. A deck that fails after printing some figures keeps them in the table and is listed as a failure with the error that stopped it. A `name = value` line whose value is no finite number fails the run.

## Results

The first run was made on the circuits of commit f3af35b with two cores, in three invocations of the script (slicer and pi, then the other benches, then summer_tap at ss_rc_low and deser4 at ss_0c again), and tabled from their saved results with `--table-only`. Every figure comes from transistors. The Crossed corners table holds every figure and run time, and the main points are these:

- Every locked and project row that a bench answers holds at all four crossings. The whole lane has an operating point and runs 2 ns of transient at each, with 8.4 to 11.4 mA over the last nanosecond and two word-clock edges.
- The smallest margins are the delay step at ss_rc_low (3.08 to 3.21 ps against at least 3 ps) and at ff_rc_high (5.30 to 5.39 ps against at most 6 ps). The step follows the product of R and C, which is 0.81 and 1.21 times its nominal value at these two crossings, while the process hardly moves it (4.18 to 4.35 ps at ss_0c, 3.80 to 3.96 ps at ff_85c_0v665). The delay-step rows are stated at ss only, but a buffer that keeps its steps inside 3 to 6 ps over the whole R and C range has about 3% left at the low end.
- The slicer's residual offset after the logic's trim is 9.05 / 6.87 / 9.81 / 9.35 mV at ss_0c / ff_85c_0v665 / ss_rc_low / ff_rc_high against at most 10 mV, with the trim range at least 222 mV and the largest step at most 4.00 mV.
- The CTLE keeps its large-signal rows, with its least tail margin at ss_0c (23.4 mV against 32.0 mV at ss) and its largest compression there (4.04% against 5%). The stretch peaking row (12 dB, stated at ss) reads 11.28 dB at ff_85c_0v665 and 11.05 dB at ss_rc_low. The ss_0c ctle run took 452 CPU s against 99 to 138 s at the other crossings, which we have not looked into.
- The bias block's replica tails move by at most ±4.87% over supply (ss_rc_low) against the ±5% budget of the block alone, as at ss.
- The interpolators give 64 codes a turn with at most 3.37° of INL. At ss_rc_low their smallest swing is 0.300 Vppd against 0.379 Vppd at ss_0c, since their load resistors follow rscale.
- `benches/summer_tap.sp` stops at ss_rc_low at its ac measure ("measure bandwidth when(WHEN) : out of interval"), so the run is listed as failed. The main-path gain does not fall by 3 dB inside the sweep, which ends at 1 THz. It was 465 GHz at ss_0c, set by the outputs' 1.5 fF alone (summer note). Before the error the deck printed h1 monotonic, 61.3 mV at code 31 and a tap settled to 90% in 5.5 ps, inside the 12.4 ps row. The bench needs a wider sweep, or a bandwidth read as "above the sweep", for the row to be judged there.
- `benches/deser4.py` ran at ss_0c only, in 1673 s of wall time (four transients of one core each). There it compared 240 bits at each separation with no error, its smallest set-up margin was 59.4 ps and its smallest hold margin 10.7 ps (shift register, ckd to ckd, 11.2 ps at ss). Runs at ss_0c and ff_85c_0v665 started earlier were stopped after about 11 minutes each, to let the shorter benches run first, and the other three crossings were not run for lack of time.

Wall and CPU time by bench, summed over the crossings that ran:

| Bench | Wall (s) | CPU (s) |
|---|---|---|
| slicer | 2218 | 2571 |
| pi | 2816 | 2373 |
| ctle | 602 | 789 |
| lane_op | 512 | 513 |
| delay | 591 | 589 |
| summer_tap | 728 | 675 |
| bias_dc | 2 | 1 |
| deser4, ss_0c only | 1673 | 1671 |

The slicer runs two decks side by side for only part of its time, so it took 1.16 CPU seconds for each second of wall time while it held two cores. The runs in the table took about 9,200 CPU seconds, and the stopped deser4 runs about 20 CPU minutes more, on a machine shared with other simulations (load average 7 to 10 on eight cores), which stretched the wall times.

## Not run

- The lane transients (`lane16`, `lane5`) and the model bench at the crossings, because a lane or model run costs tens of CPU minutes at each corner. `lane_op` stands in for the whole lane.
- Doubled wire loads at the crossings.

## Design failures and fixes

- signoff refused the delay deck at the crossings that move R and C ("the deck of bench delay never uses {rscale}"), because its sources and loads carry no `rscale`. The script now checks the deck for every moved condition and runs it behind the corner header when one is missing.
- Rows with their own `at` (the `wscale` 2 rows, `lane_op` at 0 and 85 °C) would have run a bench two or three times a crossing. Every run now gives every condition.
- In the first run `benches/summer_tap.sp` at ss_rc_low stopped at its ac measure ("measure bandwidth when(WHEN) : out of interval"), and the runner had printed nothing but the error. The figures that the deck printed before the error now go in the table.
