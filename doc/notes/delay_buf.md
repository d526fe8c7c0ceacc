# Delay buffer

## Design

`delay_buf` is two resistor-loaded NMOS pairs in series, each with split tails and a degeneration resistor between its sources. The first stage (400 Ω loads, 80-fin pair, 2 × 0.38 mA at tt) drives the second (276 Ω loads, 100-fin pair, 2 × 0.49 mA at tt), and the second drives both summers. Each stage has a gain near one, and the buffer's gain is 1.04 at tt, 0.83 at ss and 1.16 at ff.

Four switched capacitor pairs set the delay. The code is a thermometer that fills from `dly0`, so code n closes bits 0 to n−1. Bits 0 and 2 load the first stage's outputs and bits 1 and 3 the second's, so at code 4 each stage carries two steps. In each branch the step capacitor runs from the output to a node x, and an NMOS switch runs from x to vss with the full supply on its gate when closed. With the switch open, x floats and the step capacitor only sees the small capacitance of the switch drain.

A notch delays the signal by adding a pole, so the delay it buys always costs bandwidth. Spreading the four steps over two stages halves the load that any one stage carries. At ss the buffer's bandwidth at code 4 is 7.5 GHz, and the loss at 6 GHz grows by 1.9 dB from code 0 to code 4.

### Tail bias

The bias block's `vbn2` comes from a 2-fin diode at 10 µA/fin. Tails copied from it at the same density have a vdssat of 174 mV at ss and kept only 8 mV over it. The buffer therefore makes its own tail gate voltage. A 2-fin copy of the diode feeds a 2-fin PMOS mirror, which puts the same current into a local 8-fin diode (`tailgate`, decoupled with 1 pF), and every tail runs at that quarter density with four times the fins. The tails' vdssat falls to 108 mV at ss and their quiescent margin rises to 78 mV. The local bias takes 40 µA.

The copy through the PMOS mirror does not track the bias block exactly: the tails carry about 5% less at ss, 2% less at tt and 2% more at ff than they did on `vbn2`. The second stage's load was therefore lowered from 280 to 276 Ω, so that the output common mode stays at or above its earlier value at every corner.

Under signal the split tails' drains follow the inputs, so the margin is smallest on the large signal. With 0.6 Vppd PRBS7 through either channel it is 60 mV at ss (below).

### Step capacitors

Each step capacitor is half ideal capacitor and half NMOS gate capacitance, with the gate on the output and source and drain on x. An ideal capacitor follows `cscale`, so an all-ideal step moves with the RC product, 1.21 at ss and 0.81 at ff. Gate capacitance moves the other way (0.84 of its tt value at ss and 1.24 at ff, at a 0.55 V gate). With half of it in the gate, the pulse edge's steps stay within 8% between ss and ff.

The steps are sized on the shift of the pulse's edge through the 16 dB channel and the CTLE, which is the step the CDR's delay loop sees. The channel's slow edge sees the whole RC product of the first notch on a stage, and the second partly behind the first. Bit 0 is therefore the smallest capacitor (11.9 fF at tt against 12.5 fF for bit 2), and a fast square edge shows its step well below the others (below).

The crossings of the specified ranges spread the steps further than the process corners do. The step follows R·C for its ideal half, and the gate half grows on the fast process, so ff with R and C at +10% gives the largest steps and ss with R and C at −10% the smallest. The capacitors are sized so that both ends sit inside 3 to 6 ps with similar room: every notch is 5% smaller than the sizes that were centred on ss and ff alone, and bit 2, the largest step at ff, a further 4%.

### Output common mode

The second stage's output must stay between 0.50 and 0.57 V at every corner, the input range of the summer. A tail current from the bias block through an ideal load drops nearly the same voltage at ss (current 8% lower, resistance 10% higher) as at ff (current 6% higher, resistance 10% lower), while vdd moves by 70 mV between them. A tail-only design therefore cannot hold the window at both ends. Two bleed devices (11 fins, one on each output) take current to vss with their gates at 0.55·vdd from a resistive divider. They sit near threshold and carry 0.066 mA at ss, 0.100 mA at tt and 0.156 mA at ff, which adds 20, 28 and 39 mV to the drop. At ss and 0 °C the bleed carries less and at ff and 85 °C more, so both temperature ends move the output toward the middle of the window.

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | CTLE stage 2 output, common mode 0.52 to 0.59 V |
| outp, outn | out | main pairs of both summers |
| dly3..dly0 | in | delay code, thermometer, rail to rail |
| vbn | in | vbn2 |
| vdd, vss | supply | |

| Device | Size | Reason |
|---|---|---|
| First stage load | 400 Ω | 0.154 V drop at tt, second-stage tails 0.19 V at ss |
| First stage pair | 80 fins | 5 µA/fin, gm/ID 13 |
| First stage degeneration | 390 Ω | gm times the load of 2.0 down to a gain near one |
| First stage tails | 2 × 164 fins | 2.4 µA/fin, vdssat 108 mV at ss |
| Second stage load | 276 Ω | 0.162 V drop from tails and bleed, 0.538 V at tt |
| Second stage pair | 100 fins | 5 µA/fin, gm/ID 13 |
| Second stage degeneration | 252 Ω | gm times the load of 1.8 down to a gain near one |
| Second stage tails | 2 × 208 fins | 2.4 µA/fin, vdssat 108 mV at ss |
| Tail bias | 2-fin copy of `vbn2`, 2-fin PMOS mirror, 8-fin diode, 1 pF | 20 µA at 2.5 µA/fin |
| Bleed | 2 × 11 fins, gate at 0.55·vdd (45 kΩ over 55 kΩ) | 0.2 mA at tt, common mode held in the window at ss and ff |
| Step capacitors, bits 0 and 2 (first stage) | 5.94 and 6.25 fF ideal with 91 and 96 gate fins | edge steps of 4.4 to 4.9 ps at the corners, 3.6 to 5.7 ps over the crossings |
| Step capacitors, bits 1 and 3 (second stage) | 8.84 and 8.65 fF ideal with 136 and 133 gate fins | as bits 0 and 2 |
| Switches | 50 fins (first stage), 70 fins (second stage) | 108 and 77 Ω at tt, branch time constant under 2 ps |

The buffer takes 1.99 mA at tt (1.60 mA at ss, 2.40 mA at ff).

## Results

### Pulse edge through the channel

`benches/delay_pulse.py` is the signoff bench `delay`. It sends a single 12 Gb/s bit from the bench transmitter through `channel/channel_long.sp`, the termination and both CTLE stages at CTLE codes 2 and 3, the codes the logic trains on that channel, and takes it through the buffer and both summers into the four slicers, clocks held low, at each delay code. The bias block is fed as in the lane. The edge is where a lone rising transition, built from the pulse by superposition, crosses zero at the even summer output, which is the point the CDR locks to. `step_min_ps`, `step_max_ps` and `monotonic` are taken from the edge, the smaller and larger step over both CTLE codes, and each code's own figures are printed beside them (`step_min_ctle3_ps`, ...). The pulse centre, the midpoint of the two half-height crossings, is printed beside it under `pulse_` names. The pulse transients use Gear integration (see the failures below).

The same bench gives the buffer's own figures. The operating point is taken with the transmitter idle. Gain, bandwidth and loss run from the buffer's input pins to its output (`buffer_`), and to and from the first stage's output (`stage1_`, `stage2_`), and the loss is the gain at 100 MHz over the gain at 6 GHz. The tail margin is each tail's drain voltage less the kit model's own vdssat, the smallest of the four, at the operating point (`tail_margin_op_mv`) and over 127 bits of 0.6 Vppd PRBS7 through each channel at delay code 4 (`tail_margin_large_mv`), with the CTLE at code 2 on the 16 dB channel and code 0 on the 5 dB channel, the codes the logic trains there.

Figures below are transistor runs of the whole bench on this design, one core each (`python3 benches/delay_pulse.py --corner C [--wscale 2] --cores 1 --out ...`).

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| Edge steps, codes 1 to 4 (ps) | 4.50, 4.62, 4.65, 4.43 | 4.63, 4.76, 4.71, 4.49 | 4.58, 4.71, 4.86, 4.62 | 4.57, 4.71, 4.65, 4.45 |
| `step_min_ps`, `step_max_ps` | 4.43, 4.65 | 4.49, 4.76 | 4.58, 4.86 | 4.45, 4.71 |
| `monotonic` | 1 | 1 | 1 | 1 |
| Centre steps, codes 1 to 4 (ps) | 4.20, 4.27, 4.14, 3.90 | 4.42, 4.51, 4.32, 4.09 | 4.15, 4.20, 4.15, 3.90 | 4.36, 4.45, 4.26, 4.04 |
| Pulse peak, code 0 (mV), and its loss from code 0 to 4 (dB) | 82.9, 0.64 | 60.1, 0.74 | 88.8, 0.57 | 60.0, 0.74 |
| Buffer bandwidth, codes 0 and 4 (GHz) | 33.7, 7.97 | 33.9, 7.47 | 34.4, 8.28 | 31.9, 7.43 |
| Stage bandwidth at code 4, first and second (GHz) | 12.8, 12.2 | 12.0, 11.5 | 13.3, 12.7 | 11.9, 11.4 |
| Loss at 6 GHz, codes 0 to 4 (dB) | 0.13, 0.43, 0.81, 1.32, 1.85 | 0.12, 0.48, 0.90, 1.48, 2.07 | 0.12, 0.40, 0.75, 1.23, 1.72 | 0.14, 0.50, 0.93, 1.51, 2.09 |
| DC gain | 1.035 | 0.832 | 1.164 | 0.832 |
| Output common mode (V) | 0.538 | 0.524 | 0.555 | 0.524 |
| Supply current (mA) | 1.99 | 1.60 | 2.40 | 1.60 |
| Tail margin, quiescent and under PRBS7 (mV) | 113.5, 96.1 | 77.9, 60.4 | 152.0, 132.7 | 77.9, 60.3 |

Every edge step at the process corners lies between 4.43 and 4.86 ps, inside the 3 to 6 ps rows and the 3.8 to 6 ps that the CDR's delay loop was designed for. Doubled wire loads add delay at every code but make no step larger. The smaller capacitors also cut the loss at 6 GHz at code 4 from 2.27 to 2.07 dB at ss and raise the buffer's bandwidth there from 7.08 to 7.47 GHz.

### Crossings

At the four crossings of `scripts/crossed_corners.py` only the bench's pulse decks ran (its `pulse_positions` and `step_figures`), behind the header that the script's `header()` writes (own runs, transistors, one core, about 50 s a delay code at ff and 25 s at ss). The same decks behind the corner header gave exactly the whole bench's steps at tt and ff. The step capacitors do not enter the operating point, so the tail margins at the crossings are those of the crossed-corner table.

| Crossing | Edge steps, codes 1 to 4 (ps) | Smallest, largest (ps) | Monotonic |
|---|---|---|---|
| ss_0c | 4.68, 4.81, 4.75, 4.53 | 4.53, 4.81 | 1 |
| ff_85c_0v665 | 4.36, 4.50, 4.64, 4.41 | 4.36, 4.64 | 1 |
| ss_rc_low | 3.65, 3.79, 3.87, 3.71 | 3.65, 3.87 | 1 |
| ff_rc_high | 5.59, 5.66, 5.68, 5.38 | 5.38, 5.68 | 1 |

Over the corners and the crossings the steps run from 3.65 to 5.68 ps, 0.65 ps above 3 ps and 0.32 ps below 6 ps. Only ss_rc_low falls below the 3.8 ps that the delay loop was designed for. The logic bench's DR3 cases cover steps down to 3.0 ps. With the earlier capacitors the same decks gave 5.90, 5.97, 6.21 and 5.67 ps at ff_rc_high, as in the crossed-corner table.

The rows can fail. With bit 0's capacitor doubled (12.5 fF ideal and 192 gate fins a side, on a copy of the project), the same bench at ss gives a first edge step of 9.67 ps and `step_max_ps` fails. `tail_margin_min_mv`, the smaller of the quiescent and large-signal margins, is printed for a tail row; with the tails on `vbn2`, as before this design, the quiescent margin alone is 8.0 mV at ss.

### Tail margins at the temperature ends

The smallest tail margin of each stage at the operating point, and the smallest of all four tails under PRBS7, from the bench's own operating-point and PRBS7 decks (transistors). At the temperature ends they were run with the corner's temperature and supply moved, without the pulses.

| Corner | Quiescent, stage 1 / stage 2 (mV) | PRBS7, 16 dB / 5 dB channel (mV) |
|---|---|---|
| tt | 120.7 / 113.5 | 97.5 / 96.1 |
| ss | 77.9 / 83.0 | 61.0 / 60.4 |
| ff | 169.7 / 152.0 | 134.8 / 132.7 |
| ss, 0 °C, 0.665 V | 81.2 / 86.8 | 61.0 / 60.2 |
| ff, 85 °C, 0.665 V | 116.5 / 106.3 | 94.2 / 92.7 |

The output common mode is 0.528 V at ss and 0 °C and 0.509 V at ff and 85 °C with 0.665 V, against 0.519 and 0.508 V with the tails on `vbn2` (operating point of the same bench, own runs).

### Square edge

At CTLE code 3 the steps are smaller than at code 2, because the sharper edge crosses before the step capacitors have charged as far. On the present CTLE (CTLE note, 640-fin stage 1 pair and the redesigned bias amplifier) `signoff sim signoff/rxlane.toml delay --corner ss` gave edge steps of 4.51 to 4.77 ps at code 2 and 4.14 to 4.48 ps at code 3, so `step_min_ps` is 4.14 ps and `step_max_ps` 4.77 ps, both monotonic, and 4.10 and 4.72 ps with doubled wire loads (transistors). The pulse centres gave 3.95 to 4.50 ps. The bench took 414 and 375 CPU s (`delay_cpu_s`) for the two runs, where `--ctle 2` alone took 246 CPU s at ss (own run outside signoff). Each pulse deck ran 20 to 33 s of wall time on its own core, and the two large-signal decks 69 and 73 s.

`benches/delay.sp` is kept as a reference deck. It drives a 1 ns square wave of 0.3 Vppd differential at a 0.55 V common mode through 50 Ω a side with 15 ps edges into the buffer, both summers and their slicers, and takes the delay from the input pins to the even summer output. On this design it gives steps of 3.39, 4.02, 4.22 and 4.15 ps at ss and 3.33, 3.98, 4.17 and 4.11 ps at ss with doubled wire loads (`signoff sim` with the deck as the `delay` bench, on a copy of the configuration). A fast edge crosses before a light stage's first pole has charged, so the square edge shows the first notch on a stage smaller than the channel's edge does. Bit 0 had been sized on the square edge, where its step was 4.11 ps at ss, and the pulse edge's first step came out at 6.18 ps. The rows are therefore taken from the pulse edge.

## Open points

- The buffer's gain at ss fell from 0.90 to 0.83 with the tail bias. With the tails on `vbn2` they ran 8 mV from triode at ss. Their low output resistance there probably shunted the degeneration and raised the gain, which was not checked on its own. The lane's model is rebuilt from each corner's own simulations, so the lane trains on the new gain; the lane benches have not been run on this design.
- The loss at 6 GHz still grows by 1.9 dB from code 0 to code 4 at ss, more than one CTLE code step at ss. The lane's training re-adapts h1 after each notch.
- The gain moves from 0.83 at ss to 1.16 at ff.
- The buffer's current is about twice the 1.0 mA budget.
- The gate part of a step capacitor changes by about ±7% over ±70 mV of output swing, so large signals see a slightly different step than the crossing does.
- Not run: the pulse bench at CTLE codes 0 and 1 and with the short channel, and kickback from clocked slicers.

## Design failures and fixes

- A first cut with a 24 fF ideal capacitor behind a 20-fin switch (270 Ω at tt) gave steps of 2.9, 2.9, 4.4 and 4.5 ps at tt. The switch resistance hid part of the capacitor while the output was still fast. An 80-fin switch brought the steps to 3.8 to 4.3 ps.
- With ideal capacitors only, the steps spread from 3.10 ps at ff to 5.17 ps at ss, as the RC product predicts. Putting part of each step into gate capacitance fixed it.
- The single-stage buffer carried all four steps on one pole, which fell to 4.25 GHz at code 4 at ss and cost about 4.7 dB at 6 GHz from code 0 to code 4. Two stages of two steps each give 7.1 GHz and 2.1 dB.
- Two stages of 0.5 and 1.2 mA with a bleed gated from vdd held the common mode (0.522 V at ss, 0.557 V at ff) but left the tails only about 0.1 V of drop, too little gm times load to degenerate, and the gain was 0.81 at ss. A bleed gated at 0.55·vdd is more sensitive to process, so a sixth of the drop is enough for it.
- With 45% of each step in gate capacitance, as in the single stage, the steps were 7% larger at ss than at tt and 5% smaller at ff, and bit 0 was up to 15% short of the others on the square edge (3.64 ps at ff). Two thirds in the gate and a graded-up bit 0 gave 4.04 to 4.45 ps on the square edge at every corner.
- That grading was made on the square edge. On the pulse edge through the 16 dB channel and the redesigned CTLE, the first notch gave 6.18 ps at ss, past the 6 ps row (`benches/delay_pulse.py --corner ss`, transistors, tails already on the local bias), where the square edge had given 4.11 ps. Bit 0 is now 21% smaller (6.25 fF with 96 fins), which gave 4.88 ps at ss.
- With two thirds of bits 1 to 3 in gate capacitance, the pulse edge's steps at ff came out 9 to 14% above those at ss (5.41, 5.76 and 5.27 ps against 4.96, 5.07 and 4.68 ps), because the channel's edge sees the gate part grow at ff. Half in the gate, like bit 0, and 3% less in all brought ff to 4.82, 4.95, 5.31, 4.84 ps.
- The tails on `vbn2` at 9.4 µA/fin kept 8 mV over vdssat at ss. The local diode at a quarter of that density gave 78 mV quiescent and 60 mV under PRBS7 at ss.
- The local bias raised the tail current at ff by about 2% and lowered the output common mode there from 0.555 to 0.553 V. The second stage's load went from 280 to 276 Ω, which gave 0.555 V at ff and raised tt and ss.
- The pulse transient at delay code 1 stalled with trapezoidal integration, at 25 Newton iterations a step, and had not reached 1 ns after 5 minutes (code 0 ran in about a minute). The node that held it back was not found. Gear integration takes 2 iterations a step and runs every code in about a minute at ss.
- At ff with R and C at +10%, a crossing of the specified ranges, the largest edge step was 6.21 ps against the 6 ps row (5.90, 5.97, 6.21 and 5.67 ps from the pulse decks behind the crossing's header, own run, transistors, the same as the crossed-corner table), while ss with R and C at −10% gave 3.86 to 4.26 ps. The ideal half of a step follows R·C (1.21 there) and the gate half the fast process, so no split between the two moves both ends inward: more gate capacitance raises the steps at ff with R and C high, and more ideal capacitance widens ss against ff. The spread of the two ends, a factor of 1.61, fits inside 3 to 6 ps, so every notch was made 5% smaller and bit 2, the largest there, 4% more. The first attempt gave 5.38 to 5.68 ps at ff with R and C high and 3.65 to 3.87 ps at ss with R and C low, and every locked delay row holds at tt, ss, ff, ss with doubled wire loads and the four crossings (Results).
