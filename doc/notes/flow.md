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

## Planted fault

The planted layout fault, `early_derate_above_one`, writes the early derate as 1.05, the late value. Its patch is kept out of `tests/faults` until the flow bench enters signoff (it was made on the flow's branch). In a patched copy of the project the flow was run through the floorplan (`flow/run.sh RUN floorplan`, 176 s). The SDC that the flow wrote (`2_floorplan.sdc`) carries `set_timing_derate -early 1.0500`, and the bench's parser reads −5% from it, against the row's minimum of 5%. The clean run's SDC gives 5%. The faulty flow was not run to the end, because the clean one does not finish detailed routing yet.

## Layout checks

The flow's `make lvs` is known to fail as installed. It was not run here, because the run never reached `6_final` and the target would have started detailed routing again. The flow's own DRC (the detailed router's report, which the bench counts) and the routed netlist (`6_final.v`, which the bench simulates for power) stand instead.
