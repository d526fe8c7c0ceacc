# Datasheet

`scripts/datasheet.py` writes `doc/datasheet.md` from signoff's record of one run: `report.json` for the verdict and each row's status, `spec/values.csv` for the figures, and the flow bench's `command.log` for the logic's power. `make datasheet RUN="CI run of COMMIT on DATE"` first redraws the plots from the same run folder and then writes the datasheet. The run's name must hold its commit and date, and the datasheet names it in its first line.

## What goes in

- Every `[[spec]]` row of the locked limits and of `signoff/rxlane.toml`, with the worst figure over its corners, the corner, the margin inside the limit (negative outside), every corner's figure, the source and the status. The source follows the bench: lane16, lane5, lane14, ctle, delay, slicer, pi and lane_op are transistors, model is the model, logic is the logic on the model and flow is the flow. The status is pass, miss or pending from the report, and a stretch row is met, missed or reported.
- The pins and the register map, parsed from `rtl/rx_logic.sv`, `rtl/rx_regs.sv` and the flag word of `rtl/rx_seq.sv`. The uses are hand-written in `doc/datasheet/descriptions.toml`, and a port or register without a use (or a use without a port) stops the generator.
- The training section, hand-written in `doc/datasheet/training.md`, with the time-outs, start codes and state encoding filled in from the parameters of `rtl/rx_seq.sv`.
- The energy per bit at tt with each supply group's share, from lane16's own meters at tt (`spec/lane16/tt/command.log`), and the logic's energy per bit from the flow bench when that bench ran.
- The doubled-wire-load table, made by the table code of `scripts/wire2x_report.py` from the same spec values, the crossed-corner table from `doc/crossed_corners.md`, the status of each row of the design review and the pending list.
- The plots, each with its generator. The summer eyes at tt, ss and ff come from `lane.txt` in the run's `spec/lane16/CORNER/runs/lane_0` and `lane_1` (`benches/plot_eye.py`), and the interpolator's phase error from `spec/pi/ss/code_instants_ps.txt` (`benches/plot_inl.py`). `doc/plots/flow_routed.png` is linked when the flow has made it.

`doc/plots/pi_inl_ss.png` was first drawn from an own run, `signoff sim signoff/rxlane.toml pi --corner ss -j 1` on the circuits of 603f184 (transistors, 844 s of wall time on one core for ss and ss with doubled wire loads). It gave the CI run's figures again: 64 codes a turn, 2.697° of INL (3.199° with doubled wire loads) and 0.333 Vppd of swing. The phase error repeats every 8 codes, from +2.4 to +2.7° at the first code of each pair to −2.6 to −2.7° five codes later. `make datasheet` redraws it from the CI run.

The summer-eye plots at tt, ss and ff were first drawn from own runs of `benches/lane.py --channel long --corner C --cores 1 --segments 1` on the circuits of 603f184 (transistors, the logic trained on each corner's own model, one transient of 128 compared bits), because no CI run folder was on this machine. Their figures agree with the CI run of 603f184 within 0.1 mV of eye height:

| Figure | tt | ss | ff |
|---|---|---|---|
| errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 |
| summer eye height, width | 155.24 mVppd, 0.863 UI | 101.59 mVppd, 0.888 UI | 169.77 mVppd, 0.900 UI |
| model against transistors | 2.05% | 0.20% | 0.47% |
| trained codes (CTLE, delay, tap, data interpolator) | 3, 2, 0, 3 | 2, 0, 1, 60 | 3, 2, 0, 5 |
| energy per bit | 0.5604 pJ/bit | 0.4539 pJ/bit | 0.6839 pJ/bit |
| lane transient CPU time a bit | 1.761 s | 1.617 s | 3.003 s |
| wall time of the whole bench | 562 s | 499 s | 910 s |

Every plot was redrawn from the CI run of 8381875 by `make datasheet`. The CPU time a bit in these own runs is about half the 3.677 s at tt of the CI run of 603f184. These runs sent one transient with one preamble where CI sends two side by side, and the load on the machine differed.

The generator exits non-zero with the reason when the report, the values, a section's source or a plot is missing, when a value or a line cannot be read, when a row is not in the report, or when a row passed with no value. A pending row that did not run prints "not run".

The tests in `tests/test_datasheet.py` run on a made-up report in `tests/cases/datasheet`, whose figures come from no run of the lane. `make datasheet-sample` renders it into `tests/cases/datasheet/sample.md`. `doc/datasheet.md` was made by `make datasheet` from the CI run of 8381875, whose run folder was on this machine.

## Energy per block
`rx_lane` has one supply port for each block group, and the lane bench meters each through its own 0 V source (lane supply port note). Beside `energy_pj_per_bit` it prints each group's energy per bit over the same window and bits: `energy_frontend_pj_per_bit`, `energy_summers_pj_per_bit`, `energy_slicers_pj_per_bit`, `energy_clkin_pj_per_bit`, `energy_pi_pj_per_bit`, `energy_deser_pj_per_bit` and `energy_bias_pj_per_bit`. These are printed in the lane16 bench's log but are no `[[spec]]` rows, so they are not in `spec/values.csv`. The shares at tt are in the lane note. The datasheet still shows the clock path's blocks from the interpolator bench.

## Failures met

- `benches/plot_eye.py` read `lane.txt` as 17 vectors, while the lane bench has written 25 since the edge words were added. On a `lane.txt` laid out as the lane bench writes it, the old plot stopped with "expected 34 columns, found 50". The column list now lives once in `rxlane/bench.py` (`LANE_VECTORS`) and both scripts use it. The plot also takes several transients (lane16 runs two in signoff) and the corner's supply for the clock threshold.
