# Logic flow

The logic in `rtl/` (top `rx_logic`) goes through the stock OpenROAD flow for asap7 from RTL to a routed layout. `flow/run.sh RUN_FOLDER` calls the flow's own Makefile with `flow/config.mk`, the constraints in `flow/constraint.sdc` and three small hooks, and writes everything into the run folder (WORK_HOME), never into the source tree. `benches/flow.py` runs it in `$SIGNOFF_DIR` under signoff (or `--work FOLDER` by hand), then times the routed layout at each corner alone, simulates the routed netlist in two modes for power, and prints the figures. `make flow` does the same into `build/flow` and redraws `doc/plots/flow_routed.png`.

## Flow settings

| setting | value | why |
|---|---|---|
| synthesis | Yosys with read_slang, CORNER = WC | synthesis maps against the slow libraries |
| repair corners | CORNERS = slow fast, $(WC_NLDM_LIB_FILES) and $(BC_NLDM_LIB_FILES) | the flow repairs both ends, not only its default fast one |
| HOLD_SLACK_MARGIN | 20 ps | hold is repaired with a margin, because the flow's two-corner session and the bench's one-corner sessions compute the divided clock's latency differently |
| floorplan | CORE_UTILIZATION 50%, PLACE_DENSITY 0.60, aspect 1, margin 2 µm | |
| tree repair | SKIP_CTS_REPAIR_TIMING = 1, POST_CTS_TCL `flow/post_cts.tcl` | the SDC is read again after the tree is built (RX_SDC_FILE, since the flow unsets SDC_FILE), then timing is repaired and the cells legalised |
| PRE_CTS_TCL | `flow/pre_cts.tcl` | keeps the word-clock inverter and removes synthesis buffers behind it (failures below) |
| GPL_TIMING_DRIVEN | 0 | timing-driven placement aborts (failures below) |
| BUFFER_PORTS_ARGS | -inputs | an output buffer on the word clock hid its whole domain from the tree builder |
| setup repair bound | worst endpoint only, 100 iterations, after the tree and after global routing | the logic misses the word clock by far more than repair can recover (figures below) |
| NUM_CORES | 1 | |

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
| rst_n | max delay 600 ps, no hold check | div4 holds clk_1g5 high under reset and gives the first rising edge 0.81 ns after the release |
| clk_1g5 to clk_word | hold multicycle 1, start | the gearbox words change only on the clk_1g5 edge where clk_word falls |

The deserialiser figures come from the deser4 note's run (`benches/deser4.py --corner ss ff --separation 16 32 --window ss ff`, transistors). They are taken at the clk_1g5 pin, which is the logic's port, so the input delays count from the clock at the port and the clock tree's insertion delay is the logic's own.

## Results

The run of record is `flow/run.sh /work/runs/flow/try1` on the committed flow (NUM_CORES = 1), with the figures read by the bench's own parsers from that run's global-routed layout (`5_1_grt.odb`, parasitics estimated from the global routes, `5_1_grt.sdc`). Detailed routing was stopped by hand after 37 minutes, in its second iteration, so the run has no `6_final` files, no route-violation count of its own and no GDS. Timing and power come from the gate-level netlist of that layout, not from transistors.

| figure | value | note |
|---|---|---|
| setup slack, slow (ss libraries, 0.63 V, 100 °C) | −2.579 ns | fails, worst endpoint in rx_adapt |
| hold slack, slow | +0.057 ns | |
| setup slack, fast (ff libraries) | −0.559 ns | fails, worst endpoint in rx_prbs_chk |
| hold slack, fast | +0.024 ns | |
| derate, read back from the flow's SDC | 5% | |
| detailed-router violations | 3,772 after the first pass, 2,846 with 30% of the second pass done | not finished |
| area (cells) | 2,288 µm² in a core of about 4,100 µm² (56%) | |
| cells, without taps and fill | 19,355 | 1,586 registers |
| power at tt, training | 4.03 mW (0.336 pJ/bit at 12 Gb/s) | 49% in the clock trees |
| power at tt, locked | 4.18 mW (0.348 pJ/bit) | |
| flow time to global routing, 1 thread | 17.5 minutes | synthesis 0.9, floorplan 2.1, placement 2.0, tree 3.1, global routing 9.1; detailed routing ran 37 minutes more without finishing |

Power is OpenSTA's report_power with the asap7 platform's typical libraries (TT, 0.70 V), with every pin's activity from a VCD of the routed netlist simulated in Icarus (`flow/power_tb.sv`). The bench drives PRBS7 words on the deserialiser inputs as deser4 launches them, each edge sample taken from the bit before or after a transition at random, as for a recovered clock dithering about the crossing. In the training mode the logic starts its training from reset, and the window is word clocks 200 to 1,200 (the trim and detection steps). The locked mode is the manual mode with the clock recovery running, because without the lane's model around it the logic cannot finish training in an open-loop simulation. The combinational cells have no delay in that simulation, so glitches are not counted. Every pin of the netlist was annotated from the VCD. The locked figure is a little higher because the clock recovery steps the interpolator codes on every vote of the random edges.

The worst setup slack of each module's registers, on the same layout:

| module | slow (ns) | fast (ns) | failing endpoints at slow |
|---|---|---|---|
| rx_adapt | −2.579 | −0.525 | 33 |
| rx_prbs_chk | −2.560 | −0.559 | 180 |
| rx_trim | −1.279 | met | 277 |
| rx_cdr | −0.792 | −0.015 | 28 |
| rx_seq | −0.743 | met | 47 |
| rx_dil | −0.702 | met | 23 |
| rx_gearbox | −0.471 | met | 38 |
| rx_pi (edge, data) | −0.196, −0.068 | met | 29 |
| rx_detect | −0.180 | met | 14 |
| rx_scan | −0.030 | met | 35 |
| rx_prbs_gen | −0.011 | met | 25 |
| top-level registers (line_inverted, trained_before, prbs_errors) | −0.043 to −0.005 | met | 5 |


## Failures met

- Timing-driven global placement aborted in OpenSTA's required-time search (an assertion in `RequiredCmp::requiredsSave`, called from the resizer's rebuffering). This is an open OpenSTA bug in this release. Placement is run wirelength-driven (GPL_TIMING_DRIVEN = 0).
- The tree builder crashed (signal 11 in `checkFanoutPreamble`) after `repair_clock_inverters` cloned the inverter that carries the generated word clock, which left the clock on a deleted pin. The PRE_CTS hook sets dont_touch on that inverter.
- Synthesis left four buffers after the word-clock inverter, and with timing-driven placement off the flow no longer removes them. The tree builder then treated each buffer's net as a separate tree and balanced them with up to 26 delay buffers in series, about 750 ps, which gave 1 ns hold misses into the word-clock domain. The PRE_CTS hook removes them (one, driving the clk_word port, must stay).
- The port buffer on the clk_word output made the tree builder skip the whole word-clock net (CTS-0105), so 1,500 registers were fed by an unbuffered net. Only inputs are buffered now.
- The hold repair after the tree stopped once with ODB-1200 (a half adder's SN pin taken as a load) while it was working on the hold misses above. It did not recur once the word clock had its tree.
- Setup repair over every failing endpoint ran 450 iterations in 8 minutes without moving the worst slack, so it is bounded (settings above).
- The logic does not meet the 750 MHz word clock at the slow corner, and at the fast corner rx_prbs_chk and rx_adapt still miss by about 0.55 ns (table above). Both build a sum with a chain of 16 dependent steps in one word clock: rx_adapt adds its 16 signed votes one after another, and rx_prbs_chk counts the run length bit by bit. A parallel form (population counts of the agreeing and the edge-high bits, and a count of the equal bits at the newest end of the word) would shorten both to an adder tree. The slow corner needs more, in rx_trim, rx_cdr, rx_seq and rx_dil too, by a register stage or a second word clock for the sums. The flow cannot repair this, so the setup rows stay open. Note that the slow libraries are characterised at 0.63 V and 100 °C, below and above the lane's 0.665 V and 85 °C.
- Detailed routing of the 19,355 cells at 50% utilisation did not converge in time: the first pass left 3,772 violations and took 19 minutes, and the second pass had taken 8.5 minutes for 30% of the die. A second run at 35% utilisation and a placement density of 0.45 (`flow/run.sh /work/runs/flow/try2 CORE_UTILIZATION=35 PLACE_DENSITY=0.45 finish`) reached global routing in 13.3 minutes, and its first detailed-routing pass was no faster (30% done after 5.2 minutes with 603 violations, against 2.9 minutes and 829 in the first run), so it was stopped. Routing time, not congestion alone, is what keeps the flow from finishing on one thread.
- The parsers' test cases for the router log (`tests/cases/flow/route_*.log`) were left out of the first commit, because the project's ignore list drops every `*.log`, so a clean clone failed `tests/test_flow_bench.py` with a missing report. The ignore list now keeps `tests/cases/flow/*.log`.

## Planted fault

The planted layout fault, `early_derate_above_one`, writes the early derate as 1.05, the late value. Its patch is kept out of `tests/faults` until the flow bench enters signoff (it was made on the flow's branch). In a patched copy of the project the flow was run through the floorplan (`flow/run.sh RUN floorplan`, 176 s). The SDC that the flow wrote (`2_floorplan.sdc`) carries `set_timing_derate -early 1.0500`, and the bench's parser reads −5% from it, against the row's minimum of 5%. The clean run's SDC gives 5%. The faulty flow was not run to the end, because the clean one does not finish detailed routing yet.

## Layout checks

The flow's `make lvs` is known to fail as installed. It was not run here, because the run never reached `6_final` and the target would have started detailed routing again. The flow's own DRC (the detailed router's report, which the bench counts) and the routed netlist (`6_final.v`, which the bench simulates for power) stand instead.

## Routing the present RTL

An own run of the present RTL (`benches/flow.py --work RUN` with NUM_CORES = 2, at low priority beside the CI run of 8381875) synthesised to 4,604 µm² of cells (`synth_stat.txt`) and reached detailed routing. The router reported 10,584 violations after its first pass and 1,366 after its first optimisation iteration, and was in its second iteration, about 70 minutes into detailed routing, when this was written. The run had not ended, so it gave no route-violation count, no timing of the routed layout and no plot.

## Timing attempts

We shortened the longest sums in the RTL and ran the flow again to global routing to see how far the slack moves. The attempts were made on a copy of the project and are not in `rtl/` or `flow/`, because the lane's whole CI has not run on them. The logic bench (`benches/logic.py --jobs 2`, closed loop on the model) and lint ran on it, and the flow ran beside the bench as `NUM_CORES=2 flow/run.sh RUN grt`, so that the two used four cores together. The figures are read as in the results above: the global-routed layout (`5_1_grt.odb`, parasitics estimated from the global routes, `5_1_grt.sdc`), one corner's libraries in each OpenSTA session, and the bench's own parsers. They come from the gate-level netlist, not from transistors.

| attempt | change |
|---|---|
| 1 | rx_adapt's two vote sums from balanced adder trees with a register stage, rx_prbs_chk's run length and error count in parallel form |
| 2 | rx_trim's shift-and-add products taken from the highest bit down |

In rx_adapt each word's vote is now twice a population count (the agreeing bits, or the bits with the edge sample high, among the bits decided one) less the count of ones, each count a tree of pairs, fours and eights. The vote is registered, so the sum of a window covers the 16 words before the update, one word earlier than before. The states and their word clocks are unchanged, and the window opens on the last word of the hold, 11 word clocks after a step, which is still more than the worst loop latency of 6. The tap-adaptation cases, which read the codes on the word clock after an adaptation ends, therefore see the same timing. rx_cdr was not touched, so the clock recovery's latency stays at 4 word clocks (6 at the worst deserialiser).

In rx_prbs_chk the run at the newest end of the word is one more than the count of equal neighbours from bit 0 up, found by halving (8, 4, 2, 1), and a word of one value adds 16 to the run, saturating at 127. The error count uses the same adder tree. In an own Icarus run of 200,000 words (PRBS7 with errors, inverted stretches, constant words, random and partly constant words) the new checker matched the old one on every word clock, in the run length, the lock, the order, the polarity and the error count.

rx_trim's products of the counts were formed by shifting the multiplicand by the bit index, a barrel shifter in front of 30- and 60-bit adders. They now take the bits from the highest down and shift the sum by one place each word clock, so the number of word clocks and the products are unchanged. In an own Icarus run of six complete trims on random biased samples the new block matched the old one on every word clock.

Both attempts were synthesised from the present RTL, in which rx_trim holds 2,130 of the 3,103 registers because its half step counts the two codes apart. The run of record above was synthesised before that change (1,586 registers, 620 in rx_trim), so its figures are not a like-for-like baseline. The two attempts are given on their global-routed layouts, and after the clock tree (`4_cts.odb`, parasitics estimated from placement) as well.

| figure | attempt 1, tree | attempt 1, global routes | attempt 2, tree | attempt 2, global routes |
|---|---|---|---|---|
| flow run | `/work/runs/timing/try1` | 50.3 minutes | `/work/runs/timing/try2` | 22.4 minutes |
| setup slack, slow | −1.420 ns | −1.444 ns | −1.191 ns | −1.175 ns |
| hold slack, slow | +0.025 ns | +0.062 ns | +0.050 ns | +0.055 ns |
| setup slack, fast | −0.041 ns | −0.106 ns | +0.046 ns | −0.140 ns |
| hold slack, fast | −0.035 ns | +0.025 ns | +0.020 ns | +0.021 ns |
| worst endpoint, slow | rx_trim | rx_trim (`weighed_ones`) | rx_trim | rx_trim (`cross_low`) |
| cells, without taps and fill | 42,759 | 42,791 | 31,317 | 31,366 |
| area (cells) | 4,995 µm² | 4,999 µm² | 3,891 µm² | 3,895 µm² |
| logic bench | 25 tests, 0 failures, lint clean | | 25 tests, 0 failures, lint clean | |

The flow of attempt 1 spent 13 minutes in the setup repair after the tree and about as long after global routing, on a machine shared with other runs. In attempt 1 on the global routes the worst data endpoints at the slow libraries were rx_trim −1.444, rx_seq −1.075, rx_cdr −0.968, rx_prbs_chk −0.924, rx_gearbox −0.691, rx_dil −0.493 and rx_adapt −0.128 ns, and at the fast libraries only rx_trim missed (−0.049 ns), the worst fast figure being reset release.

The worst setup slack of each module's registers at the slow libraries, attempt 2 on the global routes. Data endpoints and the reset recovery checks (the rst_n max delay of 600 ps) are given apart.

| module | data, slow (ns) | reset recovery, slow (ns) | fast (ns) |
|---|---|---|---|
| rx_trim | −1.175 | −0.366 | −0.052, reset |
| rx_prbs_chk | −0.910 | −0.437 | −0.109, reset |
| rx_seq | −0.841 | −0.208 | met |
| rx_cdr | −0.826 | −0.332 | −0.012 data, −0.034 reset |
| rx_gearbox | −0.596 | −0.433 | −0.105, reset |
| rx_dil | −0.564 | −0.003 | met |
| rx_detect | −0.237 | −0.317 | −0.020, reset |
| rx_pi (data, edge) | −0.170, −0.101 | −0.216, −0.005 | met |
| rx_lockdet | −0.067 | −0.218 | met |
| rx_adapt | −0.060 | −0.322 | −0.026, reset |
| rx_prbs_gen | met | −0.474 | −0.140, reset |
| rx_regs | met | −0.283 | met |

rx_adapt's vote sums no longer limit the clock: its worst data endpoint is the registered vote itself, 60 ps short at the slow libraries. rx_prbs_chk's run length is off its worst path, which now ends in the lock counters (`clean31`, `clean7`) behind the 16 parallel recurrence checks. In rx_trim the barrel shifters are gone and the cells fall by 11,400 (a fifth of the area), but the 60-bit accumulation of the half step's cross products (`cross_low`, `cross_high`) still misses by 1.17 ns. Its worst path runs from the bit counter `product_bit` through the select of one scale bit, buffered out to all eight products, and then through a 60-bit carry chain of about 40 gates. At the fast libraries every data endpoint but one in rx_cdr (−12 ps) now meets the word clock, and the worst fast figure is the reset release into rx_prbs_gen's registers, whose fan-out has grown with the register count.

The bench of attempt 1 built its simulator from the copy before the rx_trim change, but its reset test and lint read the working tree, which by then already held the rx_trim change. The bench of attempt 2 covers both changes in full (4.2 minutes with 2 processes).

Synthesis of attempt 2 put a buffer between the divider's QN and the word-clock inverter, and reading the constraints stopped with "no inverter after the word clock divider". On the copy the search for that inverter follows buffers, and on the netlist of attempt 1 it finds the same inverter as before; the flow scripts here do not follow buffers yet.

The logic still misses the word clock at the slow libraries by 1.17 ns, and at the fast ones by 0.14 ns on reset release. What is left:

- rx_trim: the half step's cross products. The scale bit can be taken from a copy of `scale` shifted one place a word clock, and the 60-bit sums split into halves with a registered carry, without changing the number of word clocks.
- rx_prbs_chk: the lock counters behind the recurrence checks (−0.91 ns). Registering the two check words would delay the lock by a word clock, which the checker's cases would have to allow.
- rx_seq (−0.84 ns, into the data code), rx_cdr's vote (−0.83 ns, with no word clock of latency to spare), rx_gearbox (−0.60 ns, from the word clock's source into `data_word`) and rx_dil (−0.56 ns).
- Reset release: the rst_n budget of 600 ps is missed by up to 0.47 ns at the slow libraries and 0.14 ns at the fast ones, worst in rx_prbs_gen, now that twice as many registers hang on it.
- A flow run of the present RTL without these changes, as a like-for-like baseline.
