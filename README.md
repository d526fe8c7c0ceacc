# rapidlock receiver lane

A 12 Gb/s NRZ receiver lane for the host side of an optical module, on ASAP7 low-threshold FinFETs at 0.70 V (0.665 to 0.735 V, 0 to 85 °C). It takes the host ASIC's signal through a 5 dB or 16 dB channel, equalises it with a two-stage CTLE and a half-rate one-tap DFE, recovers the clock with two current-mode interpolators fed by eight bench phases at 6 GHz, and deserialises each half-rate stream 1:4 in transistors. Every analog block is a hand-written SPICE subcircuit sized from gm/ID and delay tables swept from the kit's models.

The SystemVerilog logic (training sequencer, two-loop CDR with the data-delay loop, PRBS, registers, gearbox) trains itself on a NumPy model of the lane built from the corner's own block simulations, in a cocotb bench on Verilator. Each transistor lane bench simulates the blocks at its corner, trains the logic on their model from reset, and runs the whole lane on the codes the logic found. The logic waits for a signal before it trims, retries a failed training by itself, and after an outage holds its codes and locks again, with sticky status bits that tell what happened (logic note). Every part still open is listed in `signoff/pending`.

## Block diagram

```
 channel ─ inp/inn ─ rx_term ─ ctle_stage1 ─ ctle_stage2 ─ delay_buf ─┬─ summer even ─┬─ slicer data even ─┐
 (100 nF coupling,                                                   │  (tap ← d odd) └─ slicer edge odd  ─┤
  150 fF pads)                                                       └─ summer odd  ─┬─ slicer data odd  ─┤
                                                                        (tap ← d even) └─ slicer edge even ─┤
 ck[7:0] ─ clk_inbuf ×8 ─┬─ pi data ─ cml2cmos ─ ckd/ckdb ── data slicers, deserialisers, div4        ▼
                         └─ pi edge ─ cml2cmos ─ cke/ckeb ── edge slicers                  deser4 ×4 ─ 16 lines at 1.5 GHz
 rst_n ─ div4 (ckd / 4, reset) ─ load, clk_1g5 ── all four deserialisers                          ▼
                                                   rx_logic: gearbox, CDR, data-delay loop, training, PRBS, registers
 iref ─ bias ─ vbn0..vbn6: CTLE, delay buffer, summers and tap DACs, interpolators
```

`circuits/rx_lane.sp` joins the blocks as drawn. An edge slicer samples the summer of the bit after its edge. Even data, odd data and even edge enter their deserialisers on rising ckd and odd edge on rising ckdb. One divider, `div4`, held in reset by the logic's `rst_n`, loads all four deserialisers on the same edge and gives the logic one `clk_1g5`, so the four words line up by construction. Each block group (front end, summers, slicers, clock input buffers, interpolators with cml2cmos, deserialisers with div4, bias) has its own supply port on `rx_lane`, which the lane benches meter apart.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 44da1b2 with an empty HOME and the locked limits beside it (signoff's benches), except where the Run column says otherwise. The bias block has changed since (every tail set across a resistor of the loads' kind), and `doc/datasheet.md` gives every row of the specification from the latest CI run named in it. Each lane run trained the logic on its own corner's model and ran the transistor lane on those codes, its 128 compared bits in one transient.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| PRBS7 errors / bits compared, 16 dB channel, tt / ss / ff | 0 / 128, 0 / 128, 0 / 128 | 0 / at least 127 | lane16 at tt, ss, ff | transistors |
| PRBS7 errors / bits compared, 16 dB channel, ss with doubled wire loads | 0 / 128 | 0 / at least 127 | lane16 at ss, wscale 2 | transistors |
| PRBS7 errors / bits compared, 5 dB channel, tt | 0 / 128 | 0 / at least 127 | lane5 at tt | transistors |
| PRBS7 errors / bits compared at 14 Gb/s, 16 dB channel, tt | 0 / 128 | 0 (stretch) | lane14 at tt | transistors |
| Summer eye height and width, 16 dB channel, ss | 101.64 mVppd, 0.875 UI | at least 40 mVppd, 0.30 UI | lane16 at ss | transistors |
| Summer eye height and width, 16 dB channel, ss with doubled wire loads | 72.91 mVppd, 0.863 UI | at least 40 mVppd, 0.30 UI | lane16 at ss, wscale 2 | transistors |
| Summer eye height and width, 16 dB channel, tt / ff | 136.99 mVppd, 0.900 UI / 168.68 mVppd, 0.900 UI |  | lane16 at tt, ff | transistors |
| Summer eye height and width, 5 dB channel, tt | 182.65 mVppd, 0.963 UI |  | lane5 at tt | transistors |
| Summer eye height and width at 14 Gb/s, 16 dB channel, tt | 122.44 mVppd, 0.888 UI |  | lane14 at tt | transistors |
| Model against transistors, summer eye height, same bits and codes, tt / ss / ff / ss wscale 2 / lane5 tt / lane14 tt | 0.05 / 0.44 / 0.05 / 0.04 / 0.92 / 0.33% | at most 20% | lane16, lane5, lane14 | model and transistors |
| Data clock at the slicers against the model's instant for the trained code, tt / ss / ff / ss wscale 2 / lane5 tt | 0.056 / 0.115 / 0.030 / 0.038 / 0.018 codes | at most 1 code (own row) | lane16, lane5 | transistors and model |
| Energy per bit, whole lane with clock buffers, tt | 0.5603 pJ/bit | at most 1.6 | lane16 at tt | transistors |
| Energy per bit by supply group, tt: front end / summers / slicers / clock input buffers / interpolators with cml2cmos / deserialisers with div4 / bias | 0.2851 / 0.1034 / 0.0139 / 0.0186 / 0.1201 / 0.0060 / 0.0132 pJ/bit |  | lane16 at tt | transistors |
| Energy per bit of the logic at tt, training / locked | 0.27648 / 0.17361 pJ/bit (3.3177 / 2.0834 mW) | aimed at 4 mW / 2.0 mW (pending `logic_power_locked`) | flow, CI run of 76e1f13 | gate-level routed netlist at the typical libraries, activities from an Icarus simulation |
| Logic flow: route violations, derate read back | 0, 5% | 0, at least 5% | flow, CI run of 76e1f13 | the flow's detailed router and its SDC |
| Logic setup / hold slack, slow libraries | 0.0410 / 0.0431 ns | at least 0 | flow, CI run of 76e1f13 | OpenSTA on the routed layout, 5% derate |
| Logic setup / hold slack, fast libraries | 0.3019 / 0.0193 ns | at least 0 | flow, CI run of 76e1f13 | OpenSTA on the routed layout, 5% derate |
| Logic area, cells, flow time | 1894.00 µm², 15542 cells with 1560 registers and 6 clock gates, 1710 s |  | flow, CI run of 76e1f13 | the flow's reports and the routed netlist |
| Statistical eye at 1e-12, 16 dB channel, ss / ss with doubled wire loads | 78.197 mV, 0.777 UI / 51.963 mV, 0.685 UI | at least 25 mV, 0.20 UI | model at ss | model, 0.7 mV rms noise and 300 fs rms jitter assumed |
| Statistical eye at 1e-12, 5 dB channel, ss | 127.249 mV, 0.913 UI | at least 25 mV, 0.20 UI | model at ss | model, same assumptions |
| Coarse-pair changes in the locked window after dil_done, tt / ss / ff | 0 / 0 / 0 in 1000000 / 1000000 / 1000000 UI | 0 in at least 10^6 UI | model at tt, ss, ff | logic on the model, 1.5 ps transmitter wander, window from a lock point on the first code of a pair |
| Logic bench failures / tests, unknown outputs after reset | 0 / 37, 0 | 0 / at least 8, 0 | logic, CI run of 76e1f13 | logic on the model, Icarus |
| CTLE tail margin over vdssat, 0.6 Vppd PRBS7, both channels, ss / ff | 27.65 / 118.6 mV | at least 0 (own row) | ctle at ss, ff | transistors |
| Delay buffer tail margin over vdssat under the same PRBS, ss / ff | 34.94 / 114 mV | at least 30 (own row) | ctle at ss, ff | transistors |
| Summer main tail margin over vdssat under the same PRBS, ss / ff | 86.69 / 153.7 mV | at least 30 (own row) | ctle at ss, ff | transistors |
| Summer tap DAC cell margin over vdssat, tap code 31, fb pins switching, ss / ff | -57.71 / -3.596 mV | at least 30 (own row, pending) | ctle at ss, ff | transistors |
| CTLE compression against a tenth-swing copy, ss / ff | 3.652 / 1.579% | under 5% (own row) | ctle at ss, ff | transistors |
| CTLE peaking at 6 GHz over DC, top code, ss | 12.67 dB | stretch: at least 12 dB | ctle at ss | transistors |
| Slicer trim range, smaller way, tt / ss / ff | 236.1015 / 222.2623 / 252.6257 mV | at least 40 mV | slicer | transistors |
| Slicer largest trim step, tt / ss / ff | 3.7669 / 3.5506 / 4.0279 mV | at most 6 mV | slicer | transistors |
| Slicer offset before trim, worst of 20 seeds, tt / ss / ff | 76.0600 / 78.5495 / 74.0251 mV | stretch: reported | slicer | transistors, 10 mV delvtrand sigma |
| Slicer residual offset after the logic's trim, worst of 20 seeds, tt / ss / ff | 2.1189 / 1.9634 / 2.8220 mV | at most 10 mV | slicer | transistors, trim codes from the logic on the model with each seed's own table |
| Model's trip at the trim code, worst of 20 seeds, tt / ss / ff | 0.5747 / 0.4972 / 0.6931 steps | at most 0.75 (own row) | slicer | model on each seed's own table |
| Path residual at the slicers after the trim, worst of 40 slicers of 10 seeds, tt / ss / ff | 3.15 / 1.85 / 2.39 mV (paths up to 113.3 mV before it) | at most 10 mV (DR1) | `benches/path_offset.py` (`make dr1-path-offset`), own runs at 980912c | transistors, 10 mV delvtrand sigma on every front-end and slicer device, trims from the logic on the model |
| Interpolator codes per turn, ss / ss with doubled wire loads | 64 / 64 | 64 | pi at ss | transistors |
| Interpolator INL, ss / ss with doubled wire loads | 2.687° / 3.176° | at most 15° | pi at ss | transistors |
| Interpolator swing into cml2cmos, smallest over both and every code, tt / ss / ff / ss wscale 2 | 0.3828 / 0.333 / 0.4052 / 0.3317 Vppd | at least 0.3 (own row) | pi | transistors, the lane's bias block |
| Delay step on the pulse edge, 16 dB channel, CTLE code 2, ss, smallest to largest | 4.512 to 4.771 ps, monotonic 1 | 3 to 6 ps | delay at ss | transistors |
| Delay step on the pulse edge, ss with doubled wire loads | 4.465 to 4.725 ps, monotonic 1 | 3 to 6 ps | delay at ss, wscale 2 | transistors |
| Summer eye at ss at delay code 4, the logic's loop ending there | 88.0 mVppd, 0.875 UI, 0 / 128 | at least 40 mVppd | `make lane-ss-dly4`, own run at 603f184's circuits | transistors |
| Data code moved 6 codes each way from the trained code, ss | error-free at all 13 codes, 32 bits each | centred (DR6) | `make lane-ss-sweep`, own run at 603f184's circuits | transistors |
| Edge words at separation 32 against the data bits one bit later, tt | 0 / 128 (65 / 128 at shifts of 0 and 2 bits) | 0 | `make lane-sep32`, own run at b982bd5, before the corners work | transistors |
| lane16 at tt, CTLE held at code 0, transmitter on time: tap, errors, summer eye (model) | tap 10, 0 / 128, 49.78 mVppd and 0.738 UI (48.62 mV) | | `make lane-ctle0`, own run at 3d423fa, before the last delay-buffer and bias changes | transistors, logic on the model |
| DFE loop: lane16 at ss with the CTLE held at code 0, errors / bits, trained tap, summer eye, model against transistors, loop spare | 0 / 128, tap 8, 28.97 mVppd and 0.713 UI, 2.19%, −4.39 ps | 0 / at least 127, tap at least 4, at most 20%, spare at least 0 ps (own rows; spare pending) | dfe16 at ss, CI run of 57ae48d | transistors, logic on the model |
| Whole-lane operating point and 2 ns of transient, ss and ff at 0 and 85 °C | runs at all four | runs | lane_op | transistors |
| Interpolator glitches while the logic steps every code up and down, tt / ss / ff | 17 / 40 / 15; no crossing lost, largest move against the step 0.39 code | none (pending) | `make pi-step`, own runs before the corners work | transistors |
| Deserialiser bench at the four crossed corners, errors / bits at each separation | 0 / 240 at every crossing, smallest hold 6.821 ps (ff, R and C +10%) | 0 | `make crossed-corners` and an own run of the two ff crossings at 213f259's circuits | transistors |
| Lane transient CPU time a simulated bit, tt / ff | 1.940 / 3.602 | at most 1.2 at tt (review) | lane16 at tt, ff | ngspice |
| SDD21 at 6 GHz, short / long channel | 5.00 / 16.00 dB | 5.0 / 16.0 | tests/test_channel.py | scikit-rf model and its ngspice macromodel |

The lane figures are transistor runs of `benches/lane.py`: about 190 bits of seeded PRBS7 sent in one transient after a 16-bit preamble, then 16 words of both data streams compared at the deserialiser outputs at the offset that the model's arrival time names. A short transient proves no low error rate: the count of bits is the whole claim. The statistical eyes are estimates from the model with the noise and jitter stated, at the codes the logic trained; the coarse-change count comes from the logic trained on the model from reset and trained again with its lock point on the first code of a pair, the transmitter wandering 1.5 ps peak. The rows marked as own runs were made outside signoff and name their circuits; the lane note gives them. `doc/datasheet.md` and `doc/wire2x.md` (the doubled-wire-load table) are generated from this run's report and spec values, and `doc/crossed_corners.md` is the crossed-corner table (below). In this run pytest passed 669 tests, signoff's spec check took 1726 s (57 of 58 items passed; `summer_dac_margin` failed and is on the pending list), the faults 381 s, and the whole `.ci/run` 36.2 minutes of wall time and 204.7 CPU minutes (201.0 user, 3.7 system, from `time bash .ci/run`) on eight cores. A second clean-clone run on cc3be59, with the flow on two threads and nothing else changed but the place of the training's timing constants, took 45.3 minutes of wall time and 203.3 CPU minutes (199.6 user, 3.7 system, `/usr/bin/time -v bash .ci/run`), signoff's spec check 2252 s and the faults 405 s, with the same figures in every row. The 30 minutes of wall time aimed at and the 200 CPU minutes that a two-core machine allows are both missed (pending: `lane_cost_per_bit`, `ci_cpu_minutes`). In this run the CTLE search chose code 2 on the 16 dB channel at tt and ss, where the CI run of 952b3b8 chose code 3, and the tap trained to 2 and 1 there; the lane ran error-free at both, with smaller summer and statistical eyes than in that run. We have not looked into which change of the logic moved the choice. Plots from this run (`make datasheet`): `doc/plots/eye_lane16_tt.png`, `eye_lane16_ss.png` and `eye_lane16_ff.png` (summer eyes of lane16, transistors), `doc/plots/pi_inl_ss.png` (the data interpolator's phase error at ss, transistors), and from the block data in `tests/cases` `doc/plots/bathtub_ss_long.png` and `doc/plots/training_trace_tt_long.png` (model); `doc/plots/channel_loss.png` comes from the channel model.

`make crossed-corners` runs each block's shortest bench, `lane_op`, the whole lane on the 16 dB channel (lane16) and the model bench at ss 0 °C 0.665 V, ff 85 °C 0.665 V, ss with R and C at −10% and ff with R and C at +10%, outside CI (run on the circuits of 76cf194, table in `doc/crossed_corners.md`, transistors and the model). The whole lane runs error-free at all four crossings with nominal wire loads (0 / 128 each, summer eyes of 68.74 to 213.2 mVppd, the smallest at ss with R and C low), and the statistical eyes hold (51.49 mV at least). The bias block sets every tail current across a resistor of the loads' kind, so I·R holds over R (bias note): at ss with R and C low the interpolators' swing is 0.308 Vppd, where it was 0.276. Two items stay on the pending list from the table: the tap DAC cells' margin at ss with R and C low (29.82 mV against 30) and the CTLE's compression at the two fast crossings (12.27% and 40.82%), as at ff. The crossed-corner note gives the rest.

The block figures in `doc/notes` come from transistor simulations of the schematics with their wire loads, each note naming its bench. The channel note's figures come from the scikit-rf model and its ngspice macromodel. `doc/notes/quarter_rate.md` gives what a quarter-rate variant would change, block by block.

### Both channels from one reset

The same logic, with no strap and no per-channel setting, trains from reset on the model of each channel at every corner (model bench, same CI run). The lane benches train again on their own corner's model and run the transistor lane on those codes. The errors and bits of the model rows are the logic's own PRBS7 checker over 65,536 word clocks right after training, on the bit-level model with 0.7 mV rms noise, 300 fs rms jitter and the 1.5 ps transmitter wander. The eyes of the model rows are statistical estimates at 1e-12 with the same noise and jitter.

| Channel, corner | Trained codes (CTLE, delay, tap, data interpolator) | Training time (word clocks) | Errors / bits | Summer eye | Run | Source |
|---|---|---|---|---|---|---|
| 16 dB, tt | 2, 2, 2, 2 | 74475 | 0 / 1048576 | 111.868 mV, 0.790 UI | model at tt | logic on the model |
| 16 dB, ss | 2, 1, 1, 62 | 88616 | 0 / 1048576 | 78.197 mV, 0.777 UI | model at ss | logic on the model |
| 16 dB, ff | 3, 2, 0, 37 | 74555 | 0 / 1048576 | 143.914 mV, 0.817 UI | model at ff | logic on the model |
| 5 dB, tt | 0, 2, 1, 60 | 73307 | 0 / 1048576 | 173.683 mV, 0.919 UI | model at tt | logic on the model |
| 5 dB, ss | 0, 1, 0, 54 | 86344 | 0 / 1048576 | 127.249 mV, 0.913 UI | model at ss | logic on the model |
| 5 dB, ff | 0, 1, 1, 61 | 90056 | 0 / 1048576 | 194.865 mV, 0.918 UI | model at ff | logic on the model |
| 16 dB, tt | 2, 2, 2, 2 | 74475 | 0 / 128 | 136.99 mVppd, 0.900 UI | lane16 at tt | transistors, codes from the logic on the model |
| 16 dB, ss | 2, 1, 1, 62 | 88616 | 0 / 128 | 101.64 mVppd, 0.875 UI | lane16 at ss | transistors, codes from the logic on the model |
| 16 dB, ff | 3, 2, 0, 37 | 74555 | 0 / 128 | 168.68 mVppd, 0.900 UI | lane16 at ff | transistors, codes from the logic on the model |
| 5 dB, tt | 0, 2, 1, 60 | 73307 | 0 / 128 | 182.65 mVppd, 0.963 UI | lane5 at tt | transistors, codes from the logic on the model |
| 16 dB at 14 Gb/s, tt | 2, 2, 4, 36 | 76747 | 0 / 128 | 122.44 mVppd, 0.888 UI | lane14 at tt | transistors, codes from the logic on the model at 14 Gb/s |

## Logic flow

`make flow` runs the logic through the stock OpenROAD flow for ASAP7 (`flow/run.sh`, `flow/config.mk`, `flow/constraint.sdc`) into `build/flow`. `benches/flow.py` then times the layout at the slow and fast libraries one corner at a time with a 5% derate, counts the detailed router's violations, and takes the power at tt in the training and locked modes from a simulation of the routed netlist. The constraints and the flow's settings are in the flow note.

The flow bench is in signoff (`flow`, on two threads) and its rows are met in the CI run of 76e1f13: no route violation, a derate of 5% read back from the routed layout's constraints, setup slack +0.0410 / +0.3019 ns and hold slack +0.0431 / +0.0193 ns at the slow / fast libraries, with 15,542 cells (1,560 registers and 6 clock gates) in 1,894 µm² and 1,710 s of flow time on two threads (gate-level netlist of the routed layout, not transistors). The logic takes the kit's LVT cells, like the lane's devices, and its longest sums are built for one word clock at the slow libraries (the flow note lists each structure and why). The training engines and the PRBS generator take their clocks through the kit's clock gates, one trim engine takes the four slicers in turn, and the clock tree is built from BUFx4f to BUFx12f. The logic's power at tt in that run is 3.318 mW in training (the trim running) and 2.083 mW locked, 0.276 and 0.174 pJ/bit at 12 Gb/s, beside the transistor lane's 0.56 pJ/bit; the 2.0 mW aimed at for the locked logic is missed after four attempts (pending: `logic_power_locked`, flow note). In the locked mode the manual write is held across the reset release, so no engine starts, and the bench fails if fewer than 95% of the pins take their activity from the simulation (100% in both modes). The bench reads the constraints before the flow and stops at once, with the figures it found, where they are easier than the specification's, so the layout fault no longer runs a whole flow. The flow's `make lvs` fails as installed, so the flow's DRC (the detailed router's count) and the routed netlist, which the bench simulates for power, stand for it. The routed logic is drawn in `doc/plots/flow_routed.png` (`make flow-plot`), each cell coloured by kind.

## How a lane bench gets its codes

`benches/lane.py` (lane16, lane5, and lane14 at 14 Gb/s with the phases at 7 GHz) and `benches/model.py` do the same first two steps at their own corner, each from its own simulations:

1. `model/characterise.py` simulates the blocks: PRBS7 pulses through the channel and front end for every CTLE code, the delay codes formed from small-signal ratios and checked against one direct fit, the interpolators' clock map over all 64 codes, the tap's step and amplitude, the slicer thresholds against code;
2. `model/train.py` runs the logic in `rtl/` on Verilator with its loops closed around the bit-level model of that block data, from reset until `trained` (or a failure flag).

The lane bench then runs the whole lane on transistors with every code the logic left on its pins (CTLE, delay, tap, both interpolators, four thresholds), counts the errors, and puts the model's summer eye on the same bits and codes beside the transistors' (`model_error_pct`) and the data clock's crossing beside the model's instant for the trained code (`clock_instant_miss_codes`). The model bench characterises and trains both channels at every corner at nominal wire load, lets the logic's PRBS checker count errors over 65,536 word clocks after each training (`errors_16db`, `bits_16db`, `errors_5db`, `bits_5db`), computes the statistical eyes at the trained codes and counts coarse-pair changes over 10^6 UI after `dil_done`, from a lock point on the first code of a pair. In every training the model's transmitter wanders 1.5 ps peak with a period of 32768 UI (366 kHz), which makes the locked code span a pair boundary when the delay loop is held off. See the lane and model notes.

## Set-up and commands

The project needs the `signoff` command on the machine's PATH, ngspice, Verilator, Icarus Verilog, a C++ compiler and the ASAP7 kit under `$PDK_ROOT`. The logic flow also needs the OpenROAD flow scripts under `$FLOW_HOME`, with Yosys, OpenROAD and KLayout. Only a run whose last line says SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make lane     # the whole lane on transistors at tt, 16 dB channel; prints its figures
make test     # pytest, then signoff run on every configuration in signoff/, then the pending list
```

Both install what they need first (Debian packages and a Python environment in `build/venv`). `.ci/run` calls `make test`. On a clean clone of 4893aa4 with an empty HOME and the shared documents beside it it took 47.7 minutes of wall time and 225.8 CPU minutes (221.6 user, 4.2 system; `/usr/bin/time -v bash .ci/run`, eight cores), and ended SIGNOFF OPEN: pytest passed 742 tests, the locked limits compared equal (2 of 2), the spec check took 2507 s (62 of 64 items passed, the two open ones on the pending list) and the faults 293 s. The DFE bench took 1,483 CPU s of it, the flow 1,513 s on two threads (its router 1,821 CPU s) and the logic bench 37 cases. The run of 76e1f13, the same logic and circuits, took 54.7 minutes and 245.4 CPU minutes (DFE bench 1,814 CPU s, router 2,013 CPU s), so the same run moves by about 20 CPU minutes from one time to the next. The run of 08fe910, with the former signal detect, took 48.8 minutes and 214.2 CPU minutes (DFE bench 1,512 CPU s), and that of 57ae48d, the same circuits, 48.9 minutes and 223.5 CPU minutes. On 894f438 the DFE bench took 344 CPU s, and the run 51.5 minutes and 204.6 CPU minutes with other simulations beside it. Earlier clean-clone runs took 45.3 minutes and 203.3 CPU minutes (cc3be59) and 36.2 minutes and 204.7 CPU minutes (44da1b2, the flow on four threads). A machine with two cores needs the run under 200 CPU minutes to finish within CI's 120 minutes, so the CPU time and the 30 minutes of wall time aimed at are both on the pending list.

Other targets: `make lane-ss`, `make lane-ff`, `make lane-short`, `make lane14` (lane16's run at 14 Gb/s at tt, the phases at 7 GHz), `make bias-loop` (the bias block's regulation loop, headroom and supply step at tt, ss and ff, 0 and 85 °C), `make tap-sign` (the statistical eye at ss with a signed and an unsigned tap, model), `make lane-ctle0` (lane16 at tt with the CTLE held at code 0 and the tap trained to its h1), `make lane-ss-dly4` (lane16 at ss with the transmitter 108 ps late, where the delay loop ends at code 4), `make lane-ss-sweep` (the data code moved 6 codes each way at ss), `make lane-sep32` (the edge words at separation 32), `make pi-step` (both interpolators while the logic steps their codes), `make slicer-bench` (the slicer bench at tt, ss and ff), `make wire2x RUN="..."` (the doubled-wire-load table from the last signoff run), `make datasheet RUN="CI run of COMMIT on DATE"` (redraws the plots from the signoff run in `build/signoff/rxlane` and writes `doc/datasheet.md` from its report), `make datasheet-sample` (the datasheet of the made-up test report in `tests/cases/datasheet`), `make dr1-path-offset` (fixed seeds with `delvtrand` on every front-end and slicer device, trimmed by the logic, the residual at each slicer), `make flow` and `make flow-plot` (the logic flow above), `make lane-op` (operating point and 2 ns of the whole lane at ss and ff, 0 and 85 °C), `make logic` (the closed-loop logic bench, the Icarus reset test and lint), `make slicer-offsets` (training from reset with one slicer's offset of ±45 or ±114 mV, every slicer, at tt, ss and ff on both channels, logic on the model; writes `doc/slicer_offsets.md`; about 35 CPU minutes), `make model` (block simulations, statistical eyes and the coarse-change run at tt), `make slicer` (threshold against code at tt, ss and ff), `make plots` (rewrites both plots in `doc/plots` from a fresh tt lane run), `make sizing` (gm/ID and delay tables into `sizing/tables`), `make channel` (rewrites the channel macromodels), `make cases` (the block data of both channels at tt, ss and ff into `tests/cases`), `make crossed-corners` (each block's shortest bench, `lane_op`, lane16 and the model bench at ss 0 °C 0.665 V, ff 85 °C 0.665 V, ss with R and C at −10% and ff with R and C at +10%; writes `doc/crossed_corners.md`; about 13,600 CPU s), `make pending`. The tables, the channel netlists, the block data in `tests/cases`, `doc/wire2x.md`, `doc/crossed_corners.md`, `doc/slicer_offsets.md`, `doc/datasheet.md` and the plots are generated files, committed with their generators. The logic and slicer benches take the block data in `tests/cases` as fixed inputs of the model; it was made by `make cases` from the present circuits.

## Planted faults

Each is a patch in `tests/faults` that signoff applies to a copy of the project; its first lines say that it is a deliberate test bug.

| Fault | Slip | Row that must fail |
|---|---|---|
| data_odd_inputs_crossed | the odd data slicer's inputs crossed in `rx_lane.sp` | lane16 errors at tt |
| cdr_vote_reversed | the CDR compares each edge sample with the bit after its edge, so every vote points the wrong way | the logic bench's failures |
| ctle_load_tenfold_low | the first CTLE stage's load resistors written as 19.5 Ω for 195 Ω | the model's statistical eye on the 16 dB channel at ss |
| dil_never_steps | the data-delay loop takes every lock point as clear of the coarse boundary, so it never moves the delay | the logic bench's failures |
| early_derate_above_one | the early derate in the flow's constraints written as 1.05, the late value | the flow's derate row |

In the CI run of 44da1b2 signoff caught all five in 381 s: the crossed slicer gave 64 errors of 128 at tt; with the low CTLE load the statistical eye on the 16 dB channel at ss was −0.862 mV; the reversed vote failed 21 of the logic bench's 31 tests; with the delay loop that never steps four tests failed; with the early derate written as 1.05 the flow bench read a derate of −5% from the constraints and stopped before synthesis.

## Bench conventions

- The transmitter sends 0.6 Vppd into a matched load (1.2 Vppd open circuit) from 50 Ω a side with 15 ps edges, centred at 0.35 V. The 100 nF coupling capacitors in the channel models are settled by the operating point.
- The eight phases come from 50 Ω sources as a fundamental plus a sixth of its third harmonic, rail to rail, with edges of about 25 ps and no corner for the solver to stop at. In the whole-lane decks their swing grows from zero over the first 0.2 ns, so that the transient's operating point has every phase at vdd/2; it is full before the reset is released. The 20 µA reference flows into the bias block from a source whose 100 kΩ returns to vdd, defined once in `rxlane/bench.py` for every Python bench.
- Code pins are driven from rail sources through 1 kΩ. Deserialiser outputs are loaded with 1 fF and `clk_1g5` with 2 fF, standing in for the logic's input registers. `rst_n` is held low through the operating point and released at 0.3 ns.
- Every local net carries `0.15f*cscale*wscale`, and every ideal R and C carries `rscale` or `cscale`. The channel models are bench elements and are not scaled.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file, and rx_lane.sp which joins them |
| benches | ngspice decks and the Python lane, interpolator and deserialiser benches |
| channel | scikit-rf channel models and the macromodel writer, with its generated netlists |
| sizing | the gm/ID and delay sweep and its generated tables |
| rxlane | corner headers, bench conventions, the ngspice runner, PRBS and the lane's measurements |
| model | the block characterisation, the statistical and bit-level model, and the training runner |
| rtl | the lane's SystemVerilog logic, one module a file |
| flow | the OpenROAD flow script for the logic, its configuration, constraints and hooks |
| signoff | rxlane.toml, the locked rxlane.limits.toml, pending |
| tests | pytest, the cocotb bench in tests/logic, planted faults in tests/faults, generated block data in tests/cases |
| doc | datasheet, design review table, design notes, plots |
