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

The table in `doc/crossed_corners.md` comes from one invocation of `make crossed-corners` (`--cores 6`) on the circuits of 76cf194, the tracking bias (bias note) with block data unchanged elsewhere, while a CI run and other benches shared the machine. Every figure comes from transistors, the model bench's from the model on blocks simulated at the crossing. The runs took 13,568 CPU s and 5,252 s of wall time in all (the generated table gives each). The main points are these:

- The whole lane runs on the 16 dB channel at all four crossings with nominal wire loads, each trained by the logic on its own crossing's model: 0 errors in 128 bits everywhere, summer eyes of 157.3, 95.45, 68.74 and 213.2 mVppd at ss_0c, ff_85c_0v665, ss_rc_low and ff_rc_high against the 40 mVppd row, and the model within 0.96% of the transistors. The lane bench now solves with `klu rshunt=1e10` first (converter note). lane16 took 526 to 868 CPU s a crossing.
- The statistical eyes from the model hold at every crossing, the smallest at ss_rc_low (51.49 mV and 0.765 UI on the 16 dB channel, 78.63 mV on the 5 dB channel, against 25 mV and 0.2 UI), and the model's PRBS checker counted no error in 1,048,576 bits on either channel.
- With the tails set across Rset, the interpolators' smallest swing at ss_rc_low is 0.308 Vppd against the project's 0.3 Vppd (0.276 before), and 0.351 to 0.409 Vppd at the other crossings. The summer eye at ss_rc_low with doubled wire loads, which the design review found at 42.32 mVppd, is 69.98 mVppd (own run of `signoff sim signoff/rxlane.toml lane16 --corner ss --at rscale=0.9 --at cscale=0.9 --at wscale=2`, transistors, 0 errors in 128 bits, model 0.65% off).
- The summer's tap DAC cells miss their 30 mV margin at ss_rc_low by a fraction of a millivolt (29.82 mV in the `ctle` bench, 29.24 mV in `benches/summer_tap.sp`), because their current now rises with the other tails there while the summer's common mode stays. It stands on the pending list (`crossed_summer_dac_rc_low`).
- The CTLE compresses by 12.27% at ff_85c_0v665 and by 40.82% at ff_rc_high against 5%, on the 5 dB channel at the code the logic trains at ff, as at ff itself (pending `rxlane:spec:ctle_compression`). Its tails keep at least 36.1 mV and the delay buffer's at least 33.2 mV over vdssat. The CTLE bench at ff_85c_0v665 took 988 CPU s against 192 to 286 s at the other crossings.
- The delay steps are 3.43 to 5.73 ps, monotonic, within 3 to 6 ps at every crossing.
- The slicer's residual offset after the logic's trim is 1.96 to 2.90 mV, and `slicer_trim_nearest` holds at every crossing (0.730 of a step at ff_85c_0v665 at most).
- The deserialisers ran with no error in 240 bits at each separation at every crossing, the smallest hold 6.82 ps at ff_rc_high.
- The bias block's tails move by at most ±0.84% over supply (ss_rc_low).
- The stretch peaking row (12 dB, stated at ss) reads 11.05 dB at ss_rc_low and 11.26 dB at ff_85c_0v665.
- `lane_op` in this run solved with plain `klu`. It has since moved to `klu rshunt=1e10`, because plain `klu` stalled it at ff and 85 °C in the CI run of 6b3ce40 (converter note).

Earlier tables came from the circuits of 603f184 and f3af35b, with `lane_op` in place of the whole lane. Their findings that still matter are in the block notes: the delay step at ff_rc_high (6.21 ps before the step capacitors were re-centred, delay buffer note), the trim's vote at ff_rc_high (slicer note) and the interpolators' swing at ss_rc_low (interpolator note).

## Not run

- lane5 and lane14 at the crossings, and doubled wire loads at any crossing but ss_rc_low's lane16.

## Design failures and fixes

- signoff refused the delay deck at the crossings that move R and C ("the deck of bench delay never uses {rscale}"), because its sources and loads carry no `rscale`. The script now checks the deck for every moved condition and runs it behind the corner header when one is missing.
- Rows with their own `at` (the `wscale` 2 rows, `lane_op` at 0 and 85 °C) would have run a bench two or three times a crossing. Every run now gives every condition.
- The whole lane at ff_85c_0v665 and at ss_rc_low did not finish in 45 minutes with the lane bench's first solver setting, `klu rshunt=1e12`: the transient fell to steps of 5 to 20 fs for some codes. No node of the slicer, converter or deserialiser caused it, and every other solver setting ran the stalled decks (converter note), so the bench now starts with `klu rshunt=1e10` and the table runs the whole lane.
- In the first run `benches/summer_tap.sp` at ss_rc_low stopped at its ac measure ("measure bandwidth when(WHEN) : out of interval"), and the runner had printed nothing but the error. The figures that the deck printed before the error now go in the table.
