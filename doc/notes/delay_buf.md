# Delay buffer

## Design

`delay_buf` is two resistor-loaded NMOS pairs in series, each with split tails on `vbn` and a degeneration resistor between its sources. The first stage (400 Ω loads, 80-fin pair, 2 × 0.39 mA) drives the second (280 Ω loads, 100-fin pair, 2 × 0.49 mA), and the second drives both summers. Each stage has a gain near one, and the buffer's gain is 1.08 at tt, 0.89 at ss and 1.18 at ff.

Four switched capacitor pairs set the delay. The code is a thermometer that fills from `dly0`, so code n closes bits 0 to n−1. Bits 0 and 2 load the first stage's outputs and bits 1 and 3 the second's, so at code 4 each stage carries two steps. In each branch the step capacitor runs from the output to a node x, and an NMOS switch runs from x to vss with the full supply on its gate when closed. With the switch open, x floats and the step capacitor only sees the small capacitance of the switch drain.

A notch delays the signal by adding a pole, so the delay it buys always costs bandwidth. Spreading the four steps over two stages halves the load that any one stage carries. At ss the buffer's bandwidth at code 4 is 6.7 GHz, where the single stage it replaces had 4.25 GHz, and the loss at 6 GHz grows by 2.3 dB from code 0 to code 4 instead of 4.7 dB.

### Step capacitors

Each step capacitor is about one third ideal capacitor and two thirds NMOS gate capacitance, with the gate on the output and source and drain on x. An ideal capacitor follows `cscale`, so an all-ideal step moves with the RC product, 1.21 at ss and 0.81 at ff. Gate capacitance moves the other way (0.84 of its tt value at ss and 1.24 at ff, at a 0.55 V gate). With two thirds in the gate, each step stays within 5% over the three corners.

The first notch on a stage shows less delay at a fast crossing than the second, because the stage's pole is still partly hidden behind the input edge and the summer. Bit 0 is therefore graded up, and the second stage's bits, whose steps came out larger, down. The channel's slow edges see the first notch in full, so bit 0 is graded only as far as the pulse allows (below), and its capacitor is half ideal to keep its step at ff from growing past the one at ss.

### Output common mode

The second stage's output must stay between 0.50 and 0.57 V at every corner, the input range of the summer. A tail current from the bias block through an ideal load drops nearly the same voltage at ss (current 8% lower, resistance 10% higher) as at ff (current 6% higher, resistance 10% lower), while vdd moves by 70 mV between them. A tail-only design therefore cannot hold the window at both ends. Two bleed devices (11 fins, one on each output) take current to vss with their gates at 0.55·vdd from a resistive divider. They sit near threshold and carry 0.066 mA at ss, 0.100 mA at tt and 0.156 mA at ff, which adds 20, 28 and 39 mV to the drop. At ss and 0 °C the bleed carries less (0.057 mA) and at ff and 85 °C more (0.162 mA), so both temperature ends move the output toward the middle of the window.

The first stage's output sits at 0.515 V at ss and 0.58 V at ff. That leaves the second stage's tails 0.16 V at ss and 0 °C, the worst case.

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | CTLE stage 2 output, common mode 0.5 to 0.6 V |
| outp, outn | out | main pairs of both summers |
| dly3..dly0 | in | delay code, thermometer, rail to rail |
| vbn | in | vbn2 |
| vdd, vss | supply | |

| Device | Size | Reason |
|---|---|---|
| First stage load | 400 Ω | 0.155 V drop, second-stage tails at 0.16 V or more |
| First stage pair | 80 fins | 5 uA/fin, gm/ID 13 |
| First stage degeneration | 390 Ω | gm times the load of 2.0 down to a gain near one |
| First stage tails | 2 × 41 fins | 0.78 mA |
| Second stage load | 280 Ω | 0.166 V drop from tails and bleed, 0.534 V at tt |
| Second stage pair | 100 fins | 5 uA/fin, gm/ID 13 |
| Second stage degeneration | 252 Ω | gm times the load of 1.8 down to a gain near one |
| Second stage tails | 2 × 52 fins | 0.98 mA |
| Bleed | 2 × 11 fins, gate at 0.55·vdd (45 kΩ over 55 kΩ) | 0.2 mA at tt, common mode held in the window at ss and ff |
| Step capacitors, bits 0 and 2 (first stage) | 7.9 and 4.9 fF ideal with 121 and 141 gate fins | about 4.1 ps a notch |
| Step capacitors, bits 1 and 3 (second stage) | 6.7 and 6.6 fF ideal with 193 and 188 gate fins | about 4.2 ps a notch |
| Switches | 50 fins (first stage), 70 fins (second stage) | 108 and 77 Ω at tt, branch time constant under 2 ps |

The buffer takes 1.98 mA at tt (1.65 mA at ss, 2.30 mA at ff), against about 1.0 mA for the single stage. The extra 1.0 mA costs 0.7 mW, or about 0.06 pJ/bit at 12 Gb/s, which takes the lane from 0.41 to about 0.47 pJ/bit against the 1.6 pJ/bit limit.

## Results

### Square edge

`benches/delay.sp` is the signoff bench `delay`. It drives a 1 ns square wave of 0.3 Vppd differential at a 0.55 V common mode through 50 Ω a side with 15 ps edges. The reference is 20 µA with 100 kΩ to vdd into the bias block, as in the lane, and the buffer, both summers and their tap DACs run from its outputs. Each summer drives two slicers with their clocks held low. Delay runs from the differential crossing at the buffer input pins to the differential crossing at the even summer output, averaged over the rising and the falling edge. Bandwidth and loss are the buffer's own, from its input pins to its output, and the loss is the gain at 100 MHz over the gain at 6 GHz. Each code's transient has a largest step of 1 ps (ngspice took 0.2 ps, the print step, before; the tables below are from those runs).

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| Steps, codes 1 to 4 (ps) | 4.09, 4.14, 4.08, 4.13 | 4.11, 4.29, 4.09, 4.25 | 4.09, 4.15, 4.21, 4.16 | 4.06, 4.25, 4.04, 4.21 |
| `step_min_ps` | 4.08 | 4.09 | 4.09 | 4.04 |
| `step_max_ps` | 4.14 | 4.29 | 4.21 | 4.25 |
| `monotonic` | 1 | 1 | 1 | 1 |
| Delay, code 0 (ps) | 7.22 | 7.45 | 6.98 | 7.83 |
| Bandwidth, codes 0 to 4 (GHz) | 32.7, 15.0, 10.9, 8.4, 7.0 | 33.2, 14.3, 10.4, 8.1, 6.7 | 33.1, 15.5, 11.1, 8.4, 7.0 | 31.3, 14.0, 10.3, 8.0, 6.7 |
| Loss at 6 GHz, codes 0 to 4 (dB) | 0.13, 0.62, 1.06, 1.71, 2.32 | 0.13, 0.69, 1.15, 1.83, 2.47 | 0.13, 0.58, 1.02, 1.68, 2.30 | 0.15, 0.71, 1.17, 1.86, 2.49 |
| DC gain | 1.08 | 0.89 | 1.18 | 0.89 |
| Output common mode (V) | 0.534 | 0.517 | 0.555 | 0.517 |
| Supply current (mA) | 1.98 | 1.65 | 2.30 | 1.65 |

Every step is inside 3.8 to 6 ps at every corner, at least 0.24 ps above the lower end, and each step moves by at most 5% over the corners. The output common mode is 0.520 V at ss and 0 °C and 0.550 V at ff and 85 °C. The single-stage buffer in the same deck at ss gave a bandwidth of 40.1, 11.2, 7.1, 5.3 and 4.2 GHz and a loss at 6 GHz of 0.10, 1.11, 2.37, 3.61 and 4.80 dB at codes 0 to 4, with 0.83 mA.

### Pulse through the channel

`benches/delay_pulse.py` sends a single 12 Gb/s bit from the bench transmitter through `channel/channel_long.sp`, the termination and both CTLE stages at CTLE code 2, and takes it through the buffer and both summers into the four slicers, clocks held low, at each delay code. The bias block is fed as in the lane. The pulse centre is the midpoint of the two half-height crossings at the even summer output. The edge is where a lone rising transition, built from the pulse by superposition, crosses zero, which is the point the CDR locks to. The figures below were taken with the channel's macromodel netlist.

| Figure, CTLE code 2 | tt | ss | ff |
|---|---|---|---|
| Steps of the pulse centre, `pulse_step_code1_ps` to `code4` (ps) | 5.38, 4.54, 4.29, 4.06 | 5.74, 4.69, 4.40, 4.21 | 5.26, 4.61, 4.42, 4.12 |
| Steps of the edge, `edge_step_code1_ps` to `code4` (ps) | 5.56, 4.71, 4.63, 4.40 | 5.87, 4.81, 4.67, 4.48 | 5.58, 4.94, 4.96, 4.66 |
| Pulse peak, code 0 (mV) | 109.0 | 72.0 | 120.2 |
| Peak lost from code 0 to code 4, `pulse_peak_loss_db` (dB) | 0.82 | 0.86 | 0.80 |

Every step is inside 3.8 to 6 ps by both measures. At ss the single-stage buffer gave centre steps of 7.18, 5.52, 4.45 and 3.81 ps, edge steps of 7.38, 6.10, 5.32 and 4.92 ps, and lost 1.8 dB of peak (run with the earlier ladder netlist of the channel, which gives the new buffer's steps 0.2 to 0.35 ps smaller than the macromodel does). Its first step in the lane was therefore above 6 ps, although the square edge gave 4.79 ps.

The steps at low codes are larger in the lane than the square edge shows, because the channel's slow edges see nearly the whole RC product of a notch, while a fast edge crosses before the pole has charged. The first step is 1.4 times its square-edge value and the last about 1.05 times. The first notch therefore sets both ends of the window: 4.06 ps on the square edge at ss with doubled wire loads and 5.87 ps for the lane's edge at ss.

## Open points

- The bandwidth at code 4 is 6.7 GHz at ss, above the 6 GHz Nyquist frequency but not far above it. A notch made by load capacitance adds its delay as a pole. Each stage needs about 12 ps of RC at ss for two steps of 4.2 ps, so with steps of 3.8 ps and no parasitic load at all two stages would still stop near 9.5 GHz at code 4. A first-order model scaled to these figures puts four stages of one step each near 8 GHz, at about twice this buffer's current.
- The loss at 6 GHz still grows by 2.3 dB from code 0 to code 4 at ss, more than one CTLE code step at ss (1.3 dB from code 2 to 3). The lane's training re-adapts h1 after each notch, and DR4's eye at delay codes 0 and 4 is still to be run.
- The gain moves from 0.89 at ss to 1.18 at ff. Two stages each spread like the single stage did (0.95 to 1.12), because their pairs run at gm/ID 13, where gm follows temperature.
- The buffer's current is about twice the 1.0 mA budget (above).
- The design is centred for tails fed from the bias block, as in the lane and in this bench. With a 2-fin bench diode in place of the bias block the output sits 4 to 11 mV lower (0.525, 0.506 and 0.551 V at tt, ss and ff), still inside the window.
- The gate part of a step capacitor changes by about ±7% over ±70 mV of output swing, so large signals see a slightly different step than the crossing does.
- Bit 0 is 0.13 ps from the 6 ps end in the lane at ss and 0.26 ps from the 3.8 ps end on the square edge. Making it about 2% smaller would even the two margins at about 0.2 ps, and was not run.
- Not run: the pulse bench with doubled wire loads, at CTLE codes other than 2 and with the short channel, large-signal compression with the full CTLE swing, and kickback from clocked slicers.

## Design failures and fixes

- A first cut with a 24 fF ideal capacitor behind a 20-fin switch (270 Ω at tt) gave steps of 2.9, 2.9, 4.4 and 4.5 ps at tt. The switch resistance hid part of the capacitor while the output was still fast. An 80-fin switch brought the steps to 3.8 to 4.3 ps.
- With ideal capacitors only, the steps spread from 3.10 ps at ff to 5.17 ps at ss, as the RC product predicts. Putting part of each step into gate capacitance fixed it.
- The single-stage buffer carried all four steps on one pole, which fell to 4.25 GHz at code 4 at ss and cost about 4.7 dB at 6 GHz from code 0 to code 4. Two stages of two steps each give 6.7 GHz and 2.3 dB.
- Two stages of 0.5 and 1.2 mA with a bleed gated from vdd held the common mode (0.522 V at ss, 0.557 V at ff) but left the tails only about 0.1 V of drop, too little gm times load to degenerate, and the gain was 0.81 at ss. A bleed gated at 0.55·vdd is more sensitive to process, so a sixth of the drop is enough for it and the tails get 0.14 to 0.16 V. The gain became 0.89 to 1.18.
- With 45% of each step in gate capacitance, as in the single stage, the steps were 7% larger at ss than at tt and 5% smaller at ff, and bit 0 was up to 15% short of the others (3.64 ps at ff). Two thirds in the gate and a graded bit 0 gave 4.04 to 4.45 ps over every corner.
- That grading put the first step in the lane at 6.14 ps at ff (edge of the pulse), with 4.45 ps on the square edge. Bit 0 now has half of its capacitance ideal and 5% less in all, which brought the lane's first step to 5.58 ps at ff and the square edge to 4.09 ps, while ss stayed at 4.11 ps.
