# Logic flow

The logic in `rtl/` (top `rx_logic`) goes through the stock OpenROAD flow for asap7 from RTL to a routed layout. `flow/run.sh RUN_FOLDER` calls the flow's own Makefile with `flow/config.mk`, the constraints in `flow/constraint.sdc` and three small hooks, and writes everything into the run folder (WORK_HOME), never into the source tree. `benches/flow.py` first checks the constraints it will hand to the flow, then runs the flow in `$SIGNOFF_DIR` under signoff (or `--work FOLDER` by hand), times the routed layout at each corner alone, simulates the routed netlist in two modes for power, and prints the figures. `make flow` does the same into `build/flow` and redraws `doc/plots/flow_routed.png`.

## Flow settings

| setting | value | why |
|---|---|---|
| cells | ASAP7_USE_VT = LVT | the lane is built on low-threshold devices; the LVT cells are about 30% faster than the platform's default RVT ones at the slow corner |
| synthesis | Yosys with read_slang, CORNER = WC | synthesis maps against the slow libraries |
| repair corners | CORNERS = slow fast, $(WC_NLDM_LIB_FILES) and $(BC_NLDM_LIB_FILES) | the flow repairs both ends, not only its default fast one |
| HOLD_SLACK_MARGIN | 20 ps | hold is repaired with a margin, because the flow's two-corner session and the bench's one-corner sessions compute the divided clock's latency differently |
| floorplan | CORE_UTILIZATION 50%, PLACE_DENSITY 0.60, aspect 1, margin 2 µm | |
| tree repair | SKIP_CTS_REPAIR_TIMING = 1, POST_CTS_TCL `flow/post_cts.tcl` | the SDC is read again after the tree is built (RX_SDC_FILE, since the flow unsets SDC_FILE), then timing is repaired and the cells legalised |
| PRE_CTS_TCL | `flow/pre_cts.tcl` | keeps the word-clock inverter and removes synthesis buffers behind it (failures below) |
| GPL_TIMING_DRIVEN | 0 | timing-driven placement aborts (failures below) |
| FASTROUTE_TCL | `flow/fastroute.tcl`: M2 0.65, M3 0.50, M4 to M7 0.25 | with the platform's 0.25 on every layer M2 and M3 carried nearly all wiring, and the detailed router's first pass left 6,075 violations, mostly end-of-line keep-outs on M2; with M2 and M3 kept freer it left 4,792 (own runs on the same RTL) |
| BUFFER_PORTS_ARGS | -inputs | an output buffer on the word clock hid its whole domain from the tree builder |
| setup repair bound | worst endpoint only, 100 iterations, after the tree and after global routing | repair over every endpoint once ran 450 iterations in 8 minutes without moving the worst slack |
| clock gates | VERILOG_DEFINES = -D RX_CLOCK_GATE_CELL, and DONT_USE_CELLS overridden as `*x1p*_ASAP7* *xp*_ASAP7* SDF*` | `rx_clock_gate` takes the kit's ICGx1_ASAP7_75t_L under the define. The platform lists `ICG*` as don't-use and sets its list after the design's configuration is read, so a plain export is lost and the list is set with `override`, the platform's other entries kept |
| NUM_CORES | 1 by hand, 8 under signoff | the flow bench shares the machine with the other benches; signoff starts it after the runs of the rows ahead of it in the limits file |

## Constraints

Times are in ps and loads in fF, the units of the asap7 libraries.

| constraint | value | reason |
|---|---|---|
| clk_1g5 | 666.667 ps on the port | div4's output, ckd divided by 4 |
| clk_word | generated, divide by 2 from clk_1g5, on the inverter that the divider register's QN drives | the tree builder stops on a generated clock on the divider's own pin |
| clock uncertainty | 10 ps setup, 5 ps hold | an interpolator code step shortens one period by 2.6 ps, the rest is jitter of the recovered clock |
| derate | early 0.95, late 1.05 | the project's 5% |
| d_even, d_odd, e_even, e_odd | input delay 346 ps max, 334 ps min to rising clk_1g5 | deser4 q set-up to rising clk_1g5 is 321 ps at ss (666.7 − 321 = 346) and hold 334 ps at ss and ff |
| reg_addr, reg_write, reg_wdata | input delay 400 ps max, 50 ps min to clk_word | a register master on the word clock |
| reg_rdata | output delay 300 ps max, 0 min to clk_word | |
| code pins (ctle, dly, tap, thresholds, interpolator selects and weights) | output delay 200 ps max, 0 min to clk_word | the analog blocks take their codes a word clock at a time |
| word, locked, trained | output delay 300 ps max, 0 min to clk_word | |
| outputs | 2 fF load | |
| rst_n | max delay 600 ps, no hold check | div4 holds clk_1g5 high under reset and gives the first rising edge 0.81 ns after the release; rst_n reaches only the gearbox's synchroniser |
| clk_1g5 to clk_word | hold multicycle 1, start | the gearbox words and the clock recovery's vote change only on the clk_1g5 edge where clk_word falls, and the word domain's reset is released a clk_1g5 period before the word clock's first edge |
| gearbox words to the clock recovery's vote registers | setup multicycle 2, hold 1 | both are loaded on every second clk_1g5 edge, by the same phase register |

The deserialiser figures come from the deser4 note's run (`benches/deser4.py --corner ss ff --separation 16 32 --window ss ff`, transistors). They are taken at the clk_1g5 pin, which is the logic's port, so the input delays count from the clock at the port and the clock tree's insertion delay is the logic's own.

## Timing design

The logic runs on two clocks: clk_1g5 (666.7 ps) for the gearbox and the clock recovery's vote, and the divided word clock (1,333 ps) for everything else. Every path fits one word clock at the slow libraries with the 5% derate and 10 ps of uncertainty. The slow libraries are characterised at 0.63 V and 100 °C, below and above the lane's 0.665 V and 85 °C. These points of the RTL exist for timing:

| block | structure | why |
|---|---|---|
| rx_trim | counts of each code on their own adders, count enables registered from the next dwell | the code of the half step used to select the adders' operands through a 600-register fan-out, 142 registers with one engine |
| rx_trim | products of the counts formed a bit a word clock, least significant first, with the falling counts rotating once round | adders as wide as the counts (16 bits) instead of the products (28 bits), and no bit select in front of them |
| rx_trim | the half step's cross products in carry-save form, compared bit by bit as they leave (57 word clocks instead of 29) | no 56-bit carry chain; each slicer's trim ends 28 word clocks later, the whole trim 31,940 word clocks from its start |
| rx_trim | the half step's deviation and scale held in the weighed sums' registers | 112 registers fewer |
| rx_ones | counts of ones as one sum of single bits, which synthesis builds as a carry-save tree | used by the clock recovery, the tap adaptation, the PRBS checker and the trim |
| rx_cdr | the vote registered on the clk_1g5 edge that loads the next word (a two-period path), then added to the sum on the word clock | the word had half a word clock for its counts before; the loop's latency is unchanged (4 word clocks, logic bench) |
| rx_lockdet | the vote's transition count registered once more on the word clock | keeps the 21-bit interval sum off the half-clock path |
| rx_prbs_chk | the loss window counts the registered errors, a word behind; the run-length limit judged from the held run | the error count of a word meets no adder in its own word clock |
| rx_dil | the code's deviation registered before the sum; the shift of the mean set at the start; the dither's comparison taken from the extremes directly | the code register's fan-out and the variable shift were on one path |
| rx_gearbox | a copy of the divider register steers the gearbox | the word clock's own net carries no data loads |

Each change to rx_trim and rx_cdr was compared with the RTL before it in an own Icarus run: six to eight complete trims on random biased samples (saturating, majority and silent cases among them) gave the same thresholds on every word clock and the same results, and 200,000 word clocks of random words and edge biases gave the same steps and transition counts on every word clock. The logic bench (25 cases) passed after each change. The PRBS checker's loss window and the delay loop's sum move by one word clock, so those two are not equivalent to the RTL before them; the logic bench passed on them.

## Clock gates

The training engines work only while the lane trains, yet every one of their registers used to take every word clock, and the offset trim alone held 1,749 of the logic's 2,749 registers. Each engine now has a clock gate of its own in `rx_logic`, and the engines' RTL is unchanged by the gating. The trim has since become one engine that takes the four slicers in turn (slicer note), with 465 registers in Yosys's count.

| engine | registers | clock on |
|---|---|---|
| rx_trim | 1,749 (465 as one engine) | from trim_start to the word clock after trim_done |
| rx_dil | 98 | from dil_start to the word clock after dil_done |
| rx_adapt | 86 | from adapt_start to the word clock after adapt_done |
| rx_detect | 57 | from detect_start to the word clock after detect_done |
| rx_prbs_gen | 47 | while PRBS loopback is set |
| rx_scan | 41 | from scan_start to the word clock after scan_done |

- A tracker register per engine, on the ungated word clock, holds the enable from the start pulse until the done pulse. The enable is the start pulse or the tracker, so the edge that takes the start is clocked, and so is the edge after done, which clears done and any rotate output. A gated engine's outputs therefore rest at their idle values.
- Every engine reads its start only in its idle state, so a start while it runs is ignored as before, and a start on the word clock of a done keeps the clock on.
- The words into a gated engine (data and edge words, and the trim's next words from the gearbox) are ANDed with its enable, so its adder trees stop switching with the line. An engine is clocked only while its enable is on, so it sees the true words on every edge it takes.
- `rtl/rx_clock_gate.sv` is a latch that is transparent while the clock is low, followed by an AND gate, in Verilator and Icarus, and the kit's ICGx1_ASAP7_75t_L in the flow, which defines RX_CLOCK_GATE_CELL. The activity simulation models the ICG cells the same way (`flow/power_cells.v`).

The logic bench (`build/venv/bin/python benches/logic.py --jobs 1`, own runs, logic on the model) passed 25 of 25 with the gates alone and again with the input isolation, with no unknown output after reset in Icarus and a clean Verilator lint.

The tree builder takes the six gates as sinks of the word clock's tree, builds a tree below each gate, and then balanced the gated trees' latency against the ungated registers' with 15 delay buffers. The delayed ungated tree left hold misses of up to 135 ps after the tree was built, on the register port's inputs into the manual code registers, which the repair after the tree could not clear. The repair after global routing cleared them (own run flow1).

## Flow bench

The bench reads `flow/constraint.sdc` before the flow starts. The constraints must be no easier than these:

| figure | required |
|---|---|
| derate, smaller of early and late | at least 5% |
| clk_1g5 period | at most 666.667 ps |
| clock uncertainty, setup / hold | at least 10 / 5 ps, the constraints' own values |

If any is easier, the bench prints the figures it found (`derate_pct`, `period_clk_1g5_ps`, `uncertainty_setup_ps`, `uncertainty_hold_ps`) and stops with exit status 0 before anything is synthesised or placed. After a whole flow the same figures are read back from the routed layout's SDC (`6_final.sdc`), and the registers and clock gates are counted in the routed netlist (`6_final.v`).

The power is taken in two modes, each from reset:

- In the training mode the logic starts training on its own after reset. The training opens with a signal detect of 1,042 word clocks, so the activity window covers word clocks 2,000 to 3,000, inside the offset trim (the first slicer's search votes).
- In the locked mode the manual mode is written while reset is still asserted, and the write is held for four word clocks past the release. The write replaces the start pulse that follows reset, so no engine ever starts, and the clock recovery runs in the manual state. Before this the write landed a word clock after that start, and the trim counted in both modes.

An own Icarus run of the RTL under `flow/power_tb.sv` counted no word clock with any engine's tracker set and no edge of the trim's gated clock in the locked mode, against 1,198 in training. At least 95% of the pins must be annotated from the VCD in each mode, or the bench fails. Every run below annotated 100%.

## Results

The runs of record are flowA and flowB below, own runs of `benches/flow.py --cores 4` on the logic with the clock gates, the one trim engine and the signal detect before the trim, flowB with the clock-tree buffers now in `flow/config.mk`. flow1 and flow2 ran on the earlier logic of four trim engines. The column before it is the CI run of 952b3b8 (`python3 benches/flow.py --cores 8` under signoff), with no clock gate and the earlier locked mode, in which the trim still counted. Timing and power come from the gate-level netlist of the routed layout with the parasitics the flow extracted (`6_final.spef`), one corner's libraries in each OpenSTA session, not from transistors.

| figure | CI run of 952b3b8 | flow1: gates | flow2: gates, inputs held | flowA: one trim engine | flowB: and small tree buffers |
|---|---|---|---|---|---|
| detailed-router violations | 0 | 0 | 0 | 0 | 0 |
| router violations after the first pass and each optimisation iteration | 4,914 to 0 in three | 4,477, 446, 205, 1, 0 | 4,529, 436, 154, 1, 1, 0 | | |
| derate read back from the routed layout's SDC | 5% | 5% | 5% | 5% | 5% |
| setup / hold slack, slow libraries (0.63 V, 100 °C) | +0.1008 / +0.0339 ns | +0.0644 / +0.0397 ns | +0.0573 / +0.0422 ns | +0.0356 / +0.0366 ns | +0.0587 / +0.0343 ns |
| setup / hold slack, fast libraries | +0.2978 / +0.0185 ns | +0.2897 / +0.0136 ns | +0.2935 / +0.0184 ns | +0.2985 / +0.0195 ns | +0.3007 / +0.0178 ns |
| area (cells) | 3,425 µm² | 3,480 µm² | 3,464 µm² | 1,841 µm² | 1,833 µm² |
| cells, without taps and fill | 27,967 | 28,407 | 28,396 | 14,914 | 15,040 |
| registers / clock gates in the routed netlist | | 2,749 / 6 | 2,749 / 6 | 1,524 / 6 | 1,524 / 6 |
| power at tt, training | 7.0305 mW | 6.5864 mW | 6.5324 mW (0.544 pJ/bit at 12 Gb/s) | 3.4570 mW | 3.2450 mW (0.270 pJ/bit) |
| power at tt, locked | 7.0591 mW | 2.6804 mW | 2.3558 mW (0.196 pJ/bit) | 2.2433 mW | 2.0770 mW (0.173 pJ/bit) |

The logic as it stands, where the signal detect judges each slicer against both of its thresholds (four counters where there were two, and the edge pair's centre in the sequencer), ran in the CI run of 76e1f13 on two threads: no router violation, a derate of 5%, setup / hold slack +0.0410 / +0.0431 ns at the slow libraries and +0.3019 / +0.0193 ns at the fast ones, 1,894 µm², 15,542 cells with 1,560 registers and 6 clock gates, and 3.3177 mW in training and 2.0834 mW locked at tt (0.276 / 0.174 pJ/bit), in 1,710 s of flow time (gate-level netlist of the routed layout, not transistors).

Power is OpenSTA's report_power with the typical libraries and every pin's activity from a VCD of the routed netlist simulated in Icarus (`flow/power_tb.sv`). In flow2 the locked power is 0.99 mW in the clock trees, 0.88 mW in the registers and 0.48 mW in the other logic. The 2.0 mW aimed at for the locked logic is not reached with the gates alone. The ungated registers (the sequencer, PRBS checker, gearbox, clock recovery, lock detector, register port and interpolators, 671 in all) and their tree stay, and the tree builder's BUFx16f and BUFx24 buffers are large for leaves of at most 15 sinks. Training is the trim running with all of its 1,749 registers clocked, so the gates do not reach it (4 mW aimed at). The trim shared among the four slicers is the next step there. The plot `doc/plots/flow_routed.png` (`make flow-plot`) draws every standard cell of flow2's GDS as its outline, coloured by kind (registers blue, clock gates red, buffers and inverters yellow, other logic grey, fill and taps dark), since at the whole block's scale the metals and supply straps hide the cells.

The tree was the largest part left. In an own run (flow3) on flow2's sources with CTS_BUF_LIST set to BUFx4f, BUFx6f, BUFx8 and BUFx12f, the tree builder took BUFx8 at the root and the leaves, and the setup and hold repair after global routing ended clean. Its locked power at that stage, from the global-routed netlist with placement parasitics (OpenSTA's estimate_parasitics, not the routed SPEF), was 2.154 mW, with 0.78 mW in the trees, and flow3 was stopped in detailed routing. flowA and flowB then ran side by side on the present logic, without and with the buffer list, and both routed clean. The list took the locked power from 2.243 to 2.077 mW and the training power from 3.457 to 3.245 mW, with positive slack at both libraries, so it is in `flow/config.mk`. The training power is within the 4 mW aimed at. The locked power misses the 2.0 mW aimed at by 0.077 mW after four attempts (gates, inputs held, one trim engine, small tree buffers), and stays on the pending list (`logic_power_locked`). The registers still clocked when locked are the sequencer, PRBS checker, gearbox, clock recovery, lock detector, register port and interpolators.

## Runs

Every run was started by hand in a run folder of its own. flow1 and flow2 ran on two threads (NUM_CORES=2) and flow3 on one, with `/usr/bin/time -v` around `flow/run.sh`, and were judged afterwards by `python3 benches/flow.py --work RUN_FOLDER --reuse`. flowA and flowB ran the whole bench (`python3 benches/flow.py --cores 4`) side by side under `/usr/bin/time`. The CPU time is user plus system time of the whole flow.

| run | sources | flow wall time | flow CPU time | bench after the flow |
|---|---|---|---|---|
| flow1 | c8723c2 (gates) | 2,492 s | 4,630 s | 94 s |
| flow2 | 9134824 (gates, inputs held) | 2,731 s | 5,096 s | 72 s |
| flow3 | flow2 and CTS_BUF_LIST | stopped in detailed routing after 3,895 s | | |
| flowA | 3f96efc (one trim engine, detect before the trim, gates) | 1,113 s on 4 threads | 3,267 s for flow and bench | included |
| flowB | flowA and CTS_BUF_LIST | 1,123 s on 4 threads | 3,250 s for flow and bench | included |

Detailed routing took about 30 minutes of the wall time of flow1 and flow2. Under signoff the same layout as flowB took 3,920 CPU s in the flow's steps on eight threads (CI run of d4872eb, 505 s of it in global placement) 2,829 s on four (CI run of 44da1b2, 1,051 s of wall time) and 2,704 s on two (CI run of cc3be59, 1,575 s), as the steps' logs count it, so the flow bench runs on two threads. flow2 shared the machine with flow3.

## Failures met

- Timing-driven global placement aborted in OpenSTA's required-time search (an assertion in `RequiredCmp::requiredsSave`, called from the resizer's rebuffering). This is an open OpenSTA bug in this release. Placement is run wirelength-driven (GPL_TIMING_DRIVEN = 0).
- The tree builder crashed (signal 11 in `checkFanoutPreamble`) after `repair_clock_inverters` cloned the inverter that carries the generated word clock, which left the clock on a deleted pin. The PRE_CTS hook sets dont_touch on that inverter.
- Synthesis left four buffers after the word-clock inverter, and with timing-driven placement off the flow no longer removes them. The tree builder then treated each buffer's net as a separate tree and balanced them with up to 26 delay buffers in series, about 750 ps, which gave 1 ns hold misses into the word-clock domain. The PRE_CTS hook removes them (one, driving the clk_word port, must stay).
- The port buffer on the clk_word output made the tree builder skip the whole word-clock net (CTS-0105), so 1,500 registers were fed by an unbuffered net. Only inputs are buffered now.
- The hold repair after the tree stopped once with ODB-1200 (a half adder's SN pin taken as a load) while it was working on the hold misses above. It did not recur once the word clock had its tree.
- Setup repair over every failing endpoint ran 450 iterations in 8 minutes without moving the worst slack, so it is bounded (settings above).
- The first logic missed the 750 MHz word clock by 2.58 ns at the slow libraries and 0.56 ns at the fast ones, on RVT cells (timing attempts below). The flow cannot repair misses of that size; the logic had to change.
- Detailed routing of the first logic did not finish on one thread: the first pass left 3,772 violations and took 19 minutes. Runs at 35% and at 40% utilisation (placement density 0.45 and 0.50) left as many violations after the first pass as at 50%, so the floorplan stays at 50%. The violations sit on M2, where the global router had put most of the wiring; the layer adjustments above moved part of it up.
- The reset release first failed its 600 ps bound by 92 ps: the resizer had chained the rst_n net through ten large buffers to its 3,000 registers, with the gearbox's synchroniser at the far end. rst_n now drives only the synchroniser, and the word domain's reset comes from a register of its own in the gearbox.
- The clock recovery's vote was first registered on the clk_1g5 load edge as the window's running sum. The word clock's tree adds about 450 ps more insertion delay than clk_1g5's, so the path from the word-clock sum register into that clk_1g5 register had about 200 ps and missed by 340 ps. The sum is now added on the word clock, after the vote register.
- The parsers' test cases for the router log (`tests/cases/flow/route_*.log`) were left out of the first commit, because the project's ignore list drops every `*.log`, so a clean clone failed `tests/test_flow_bench.py` with a missing report. The ignore list now keeps `tests/cases/flow/*.log`.
- A synchroniser on the word clock for the word domain's reset (two registers, released on the second word-clock edge) failed five cases of the logic bench, among them the reset with the clocks stopped and the register writes made right after reset, because the word domain left reset two word clocks later than the harness expects. The word domain's reset now comes from a register of its own on clk_1g5, released on the same edge as the divider, so the logic leaves reset on the same word clock as before.
- The vote was once taken on the falling word clock instead of on clk_1g5 with an enable. In Icarus that register took the new word on the edge that loads it (the gearbox and the falling word clock switch in the same time step), and in the layout the word clock's fall comes after the gearbox's load by the divider's delay and the tree, while the constraints' hold exception for clk_1g5 to clk_word would have hidden the race. The enabled clk_1g5 register has neither problem.
- A plain `export DONT_USE_CELLS` in `flow/config.mk` left `ICG*` in the list, because the platform's configuration is read after the design's and sets the list again. The design's list is now set with `override`.
- After the tree was built, hold misses of up to 135 ps on the register port's inputs were left by the repair after the tree, in both gated runs. The ungated registers' tree had been delayed by 15 delay buffers to meet the gated trees' latency. The repair after global routing cleared them with 32 to 36 buffers.
- In the first CI run with the flow bench the power simulation stopped with "Unable to open /ci/main/build/..." for its VCD: `flow/power_tb.sv` held the plusarg path in 64 characters and cut the front of the CI run folder's longer path. The register now holds 1,024 characters. The routed layout of that run, judged again by the fixed bench, gave the figures in the results above.
- The early check first stopped the bench with exit status 1 after printing the figures. Signoff reads no figure of a command that fails, so in the CI run of d4872eb the layout fault's derate row had no value, and the fault counted as not caught (4 of 5 faults, SIGNOFF FAIL). The bench now prints the figures, says on stderr why no flow ran, and exits 0, so the derate row fails on its value and every figure of the flow is missing, which fails those rows as not measured. A test runs the bench on easier constraints and checks that no flow starts, and the CI run of 44da1b2 caught the fault with the derate read as −5%.

## Planted fault

The planted layout fault, `early_derate_above_one` (`tests/faults/early_derate_above_one.patch`), writes the early derate in the constraints as 1.05, the late value. The flow would then slow the early paths instead of speeding them up. The bench reads the constraints before the flow and stops there. On a copy of the tree with the patch applied, `python3 benches/flow.py --work RUN_FOLDER --cores 1` printed `derate_pct = -5` with the other figures and stopped with exit status 1 after 0.14 s of wall time, before synthesis, which fails `flow_derate` (at least 5%). The fault used to run a whole flow, which was about 40% of the CI run's CPU time together with the flow bench itself.

## Layout checks

The flow's `make lvs` is known to fail as installed, and it was not run. The flow's own DRC (the detailed router's report, which the bench counts) and the routed netlist (`6_final.v`, which the bench simulates for power) stand instead.

## Timing attempts

All figures here are from the gate-level netlist, read by the bench's own parsers or by OpenSTA with one corner's libraries in each session, not from transistors.

| attempt | logic | slow setup | fast setup | layout |
|---|---|---|---|---|
| first logic, RVT cells | 19,355 cells, 1,586 registers | −2.579 ns | −0.559 ns | global routes |
| 1: rx_adapt's sums as registered adder trees, rx_prbs_chk's run length in parallel form | 42,791 cells | −1.444 ns | −0.106 ns | global routes |
| 2: attempt 1 and rx_trim's products without barrel shifters | 31,366 cells | −1.175 ns | −0.140 ns | global routes |
| 3: attempt 2, LVT cells and the timing design above | 27,967 cells | +0.1008 ns | +0.2978 ns | routed (results above) |

In attempts 1 and 2 (RVT cells) the worst paths were the trim's 60-bit cross products, the PRBS lock counters behind the recurrence checks, rx_seq, rx_cdr's vote, the gearbox and rx_dil, and reset release missed its 600 ps by 0.47 ns. A synthesis of attempt 2 timed without wires gave −5.2 ns with RVT cells and −3.7 ns with LVT cells, most of it in the gearbox, whose load enable hung on the word clock's net; the LVT cells alone took 40% to 60% off every module's miss. On the way to attempt 3 the global-routed layouts of own runs gave, at the slow libraries, −343 ps (the clock recovery's sum on clk_1g5), −63 ps (reset release, the PRBS loss count, the delay loop's dither), −2.5 ps (the delay loop's sum) and then +59.8 ps with hold +29.7 ps, and +293 / +20.7 ps at the fast libraries, before the trim's vote took its second spacing (slicer note).
