# CTLE

## Design

The CTLE is two source-degenerated NMOS pairs in series, `ctle_stage1` and `ctle_stage2`. Each side of a pair has its own tail on `vbn`, and the degeneration network sits between the two sources:

- a fixed resistor and a fixed capacitor,
- a bit 0 branch of two capacitors with a 96-fin NMOS switch between them on `ctle0`,
- a bit 1 branch of two capacitors of twice the size with a 192-fin switch on `ctle1`.

The branch nodes between capacitor and switch rest at the source voltage through 100 kΩ resistors. An open switch then keeps a negative gate-source voltage however far the sources swing, and a closed one has vdd less the source voltage on its gate (about 0.42 V at ss, 130 Ω on for bit 0). The series pole of each branch stays near 50 GHz. The code steps are binary weighted.

Stage 1 sees the input at its full low-frequency swing, most of the 0.6 Vppd at the end of PRBS7's run of seven ones on either channel, so it takes most of the DC loss. Its 1.5 kΩ degeneration makes 1 + gm·R/2 about 10, the signal steers only a small part of the tail current, and the DC gain from the pins to its output is 0.28 at ss. Stage 2 has a DC gain near one and the larger share of the gain at 6 GHz (1.24 against 0.97 for stage 1 at code 3 and ss). Both pairs run in weak inversion, so their sources sit high enough to leave the tails 0.27 V and 0.23 V at ss. The stage 1 pair has 640 fins at 1.0 uA/fin, which lifts its sources by about 16 mV over a 384-fin pair (Tail headroom at ss and 0 °C). The stage 1 tails run at 0.9 uA/fin from a 24-fin diode on `vbn0`, where the kit model's vdssat is 0.094 V at ss, and the stage 2 tails at 4.7 uA/fin from a 4-fin diode on `vbn1`.

The stage 1 output, which is the stage 2 input, must stay between 0.50 and 0.57 V. The tail current through the loads drops about the same voltage at ss as at ff while vdd moves by 70 mV. Two bleed devices on the stage 1 outputs, gated at 0.55·vdd as in the delay buffer, sit near threshold and carry 0.12 mA a side at ss, 0.18 mA at tt and 0.28 mA at ff, which holds the output at 0.512 to 0.562 V. Stage 2 has no bleed, because a bleed's share of the drop comes out of the tail current that sets the stage's linear range (Open points).

A fixed capacitor on each output, together with the load resistor, places the code 3 peak close to 6 GHz at ss.

| Device | Stage 1 | Stage 2 | Reason |
|---|---|---|---|
| Load resistor | 195 Ω | 250 Ω | 0.15 V drop at ss (tails and bleed), stage 2 output near 0.52 V at ss |
| Load capacitor | 70 fF | 90 fF | code 3 peak near 6 GHz at ss |
| Input pair | 640 fins | 384 fins | 1.0 and 1.5 uA/fin at ss, weak inversion |
| Tail, each side | 672 fins on `vbn0` | 112 fins on `vbn1` | 0.59 and 0.53 mA a side at ss, vdssat 0.094 and 0.138 V |
| Degeneration | 1.5 kΩ, 30 fF | 330 Ω, 85 fF | 1 + gm·R/2 near 10 and near 3, code 0 zeros near 3.5 and 5.7 GHz |
| Bit 0 capacitors, each side | 45 fF | 46 fF | binary steps |
| Bit 1 capacitors, each side | 90 fF | 92 fF | binary steps |
| Branch bias | 100 kΩ to each source | same | open switches stay off |
| Bleed, each side | 20 fins, gate at 0.55·vdd | none | output common mode within 0.50 to 0.57 V |

The bias block feeds stage 1 from a 24-fin diode and stage 2 from a 4-fin diode, both on the 20 µA mirror (bias note).

## Results

All figures come from own runs of `python3 benches/ctle.py --corner CORNER --folder /work/runs/ctlefix/final` at tt, ss and ff (transistors, 109 to 118 CPU s a corner). Every deck of the bench holds the front end of the model's pulse decks: rx_term, both stages, the delay buffer at delay code 2 and the two summers at tap code 0, each summer output loaded with two slicers' measured input capacitance, and the bias block fed by the one 20 µA reference of `rxlane/bench.py`. Gain is measured from the lane's input pins (`inp`, `inn`, the rx_term nodes) to the stage 2 output (`c2p`, `c2n`, the delay buffer's input). Peaking is the gain at 6 GHz over the gain at 10 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| Peaking, code 0 (dB) | 3.4 | 3.7 | 2.8 |
| Peaking, code 1 (dB) | 7.5 | 7.9 | 6.5 |
| Peaking, code 2 (dB) | 10.5 | 10.7 | 9.5 |
| Peaking, code 3, `peaking_db` (dB) | 12.8 | 12.7 | 11.8 |
| Peaking of stage 1 alone, code 3 (dB) | 10.5 | 10.7 | 9.6 |
| Peak frequency, code 3 (GHz) | 8.4 | 6.3 | 10.6 |
| DC gain (dB) | −10.4 | −11.1 | −10.2 |
| Gain at 6 GHz, code 3 (dB) | +2.3 | +1.6 | +1.6 |
| Gain at 6 GHz, code 0 (dB) | −7.1 | −7.5 | −7.5 |
| Termination common mode (V) | 0.555 | 0.527 | 0.583 |
| Stage 1 output common mode (V) | 0.539 | 0.512 | 0.562 |
| Stage 2 output common mode (V) | 0.553 | 0.520 | 0.590 |
| Quiescent tail Vds, stage 1 / stage 2 (V) | 0.274 / 0.263 | 0.250 / 0.242 | 0.306 / 0.289 |
| Tail vdssat (kit model, operating point), stage 1 / stage 2 (V) | 0.081 / 0.120 | 0.094 / 0.138 | 0.074 / 0.109 |
| Tail current, stage 1 / stage 2 (mA) | 1.29 / 1.18 | 1.18 / 1.05 | 1.41 / 1.29 |
| Summers' input capacitance a side, both together, 6 GHz (fF) | 9.1 | 7.8 | 10.5 |

The bleed currents above come from an own operating-point deck of the same front end. The stage currents over supply at ss (own runs of the bench's ac deck at 0.665, 0.70 and 0.735 V) moved ±5.3% (stage 1) and ±5.6% (stage 2) with the bias block's plain mirror, against ±6.8% and ±6.3% for the previous design in the same deck. The bias block now feeds the CTLE from a regulated mirror, and they move ±3.0% and ±3.7% (bias note). The table above is from before that change.

Against the previous design (157 Ω and 230 Ω loads, 192-fin pairs, 56-fin tails, 480 Ω degeneration in both stages) the peaking at ss is 0.8 to 2.0 dB lower at codes 1 to 3 and the DC gain 0.5 dB lower. At tt and ff the code 3 peaking fell from 15.1 dB to 12.8 and 11.8 dB. A strongly degenerated stage peaks where its degeneration zero sits, which follows the RC product (1.21 at ss, 0.81 at ff), while the previous stages were limited by their output poles, which are faster at ff.

## Large-signal check (DR5)

Method. One transient a channel (`channel/channel_long.sp`, `channel/channel_short.sp`, the lane's macromodels with the coupling capacitors and pads in them) sends seeded PRBS7 from the bench transmitter (`rxlane.bench.transmitter`: 0.6 Vppd into a matched load, 50 Ω a side, 15 ps edges, common mode 0.35 V) into the front end above. The CTLE code steps 0, 1, 2, 3 through switched code sources (as in `model/characterise.py`). The first window opens 8 bits after the channel's delay and each later one 12 bits after its code switched, and each window compares one whole PRBS7 period (127 bits, the run of seven ones included). The same deck holds a second copy of the whole path, transmitter resistors, channel, reference and bias block included, driven by the same bits at a tenth of the swing and solved on the same time points. Ten times its output is the superposition of the small-signal pulse response for those bits, so no interpolation or pulse fit stands between the two. The deck holds no clocked cell and runs at `FRONT_END_STEP` (4 ps). The summers' DAC cells are judged in a DAC deck of their own with clocked slicers on the fb pins (Delay buffer and summer tails).

- Tail margin: for each tail (`ntailp`, `ntailn` of each stage), the smallest Vds − vdssat over the compared bits at the simulator's own time points, with vdssat the kit model's own `vdssat` saved at every time point of the transient (`@n.xlarge.xctle1.ntailp[vdssat]`). The bench prints it per stage, channel and code (`tail_margin_stage1_long_code0_mv`, ...), the smallest over codes and both sides (`tail_margin_stage1_long_mv`, ...) and the smallest of all (`tail_margin_min_mv`, must be ≥ 0). Every code of both channels counts.
- Compression: the largest difference between the large-signal stage 2 output and the superposition over one window's bits, each bit sampled at the superposition's eye centre (the phase, in 1/32 UI, of the largest mean magnitude), as a percentage of the large-signal output's peak in that window. Expansion counts as well. The bench prints it per channel and code (`compression_long_code0_pct`, ...), the same at the stage 1 output (`compression_stage1_long_code0_pct`) and the largest over all four codes of each channel (`compression_long_pct`, `compression_short_pct`).

The compression row, `compression_max_pct` (must be < 5), judges the codes the logic trains at the corner: codes 0 to 3 on the 16 dB channel at every corner, code 0 on the 5 dB channel at tt and ss, and codes 0 and 2 on the 5 dB channel at ff, where the logic trains code 2 on the model. The bench holds these codes in `TRAINED_CODES` and refuses a corner it has no entry for. Codes 1 to 3 over-equalise the 5 dB channel and drive the stage 2 output to 1.6 to 2.4 times its code 0 swing (0.27 to 0.42 Vppd at ss against 0.17), where the superposition's peak stands 1.09 to 1.32 times above the output's at ss (1.3 to 1.7 in the previous design). Where the logic does not train them they are printed and not judged. At ff the judged code 2 fails the row (Compression at the trained codes).

The full-swing copy holds both summers as cells at tap code 31, each with its fb pins carrying the other path's decisions from ideal sources (below). The tenth-swing copy holds them as their input capacitance at 6 GHz, which the ac deck measures at the operating point with the summer cells in (7.5 to 9.8 fF a side for both with the present summer). With the summers as cells in the full-swing copy (and the summer of the summer note), own runs at ss and ff gave every CTLE figure of the tables below to the digits given. For the previous CTLE design a 2 ps largest step moved every tail margin by at most 0.5 mV and every compression by at most 0.12 points. That was not repeated for this design.

Runs: `python3 benches/ctle.py --corner ss --folder /work/runs/ctlefix/final` and the same with `--corner ff`, transistors, both channels, 110.2 and 118.2 CPU s (`ctle_cpu_s`, the ac deck and slicer loads included).

| Figure (stage 2 output unless named) | code 0 | code 1 | code 2 | code 3 |
|---|---|---|---|---|
| Tail margin, stage 1, long, ss / ff (mV) | 48.8 / 132.1 | 49.1 / 132.2 | 49.2 / 132.3 | 49.4 / 132.4 |
| Tail margin, stage 2, long, ss / ff (mV) | 84.9 / 159.9 | 84.7 / 159.7 | 83.4 / 159.6 | 80.2 / 159.4 |
| Tail margin, stage 1, short, ss / ff (mV) | 32.0 / 115.7 | 32.2 / 115.9 | 32.3 / 115.9 | 32.4 / 116.0 |
| Tail margin, stage 2, short, ss / ff (mV) | 80.5 / 156.7 | 71.9 / 149.9 | 65.8 / 142.6 | 61.9 / 137.3 |
| Compression, long, ss / ff (%) | 0.61 / 0.79 | 1.22 / 0.83 | 2.25 / 0.89 | 3.77 / 1.47 |
| Compression at stage 1, long, ss / ff (%) | 1.08 / 0.37 | 0.99 / 0.40 | 1.49 / 0.42 | 1.98 / 0.54 |
| Compression, short, ss / ff (%) | 2.96 / 1.30 | 10.1 / 4.08 | 22.8 / 11.9 | 37.6 / 24.7 |
| Compression at stage 1, short, ss / ff (%) | 1.46 / 0.71 | 4.02 / 1.39 | 9.14 / 3.22 | 15.6 / 6.46 |
| Stage 2 output, long, ss / ff (Vppd) | 0.138 / 0.137 | 0.141 / 0.139 | 0.166 / 0.140 | 0.210 / 0.159 |
| Stage 2 output, short, ss / ff (Vppd) | 0.174 / 0.161 | 0.273 / 0.244 | 0.358 / 0.335 | 0.418 / 0.409 |

| Row figure | ss | ff | Limit |
|---|---|---|---|
| `tail_margin_min_mv` | 32.0 (stage 1, short, code 0) | 115.7 (stage 1, short, code 0) | ≥ 0 |
| `compression_long_pct` | 3.77 (code 3) | 1.47 (code 3) | |
| `compression_short_pct` | 37.6 (code 3, not judged) | 24.7 (code 3, not judged) | |
| `compression_max_pct` | 3.77 (long, code 3) | 1.47 (long, code 3) | < 5 |
| `peaking_db` | 12.7 | 11.8 | ≥ 12 at ss (stretch) |

Both checks pass at ss and ff. tt (same command, 108.6 CPU s): tail margin 72.2 mV, compression 0.62 to 2.30% on the long channel and 1.77% on the short channel at code 0, `compression_max_pct` 2.30.

The smallest stage 1 tail margin comes at the end of the run of seven ones, where the source on the low side follows its gate down by about 0.12 V. The stage 1 input pair on the high side then has 12 mV less Vds than its own vdssat at code 0 on the short channel at ss (21 mV at code 3), from an own run of the bench's large-signal deck with the pairs' drains and vdssat probed. The bench does not judge the pairs, and their share of the compression is in the figures above.

### Delay buffer and summer tails

The same transient probes the tails of the blocks behind the CTLE in the full-swing copy: the four tails of the delay buffer (`Ntailp1`, `Ntailn1`, `Ntailp2`, `Ntailn2`) and the main tail (`Ntail`) of both summers. The five DAC cells on each summer's tap node (`Ntapcell4` to `Ntapcell0`) are probed in the DAC deck below. The bench finds each device by name in the netlist and reads its drain and source nets there, so the probes follow a redesign that keeps the device names. The margin is Vds less the kit model's vdssat at the simulator's own time points over the compared bits, as for the CTLE.

The summers run at tap code 31, where every DAC cell carries its current into the tap pair. In the large-signal decks each summer's fb pins carry the other path's decisions from ideal sources, rail to rail through 50 Ω with 15 ps edges that cross at mid-rail 25 ps after the end of each bit: the even summer takes the odd bits and the odd summer the even bits. The tap pairs therefore switch with the data as in the lane, at no cost in step size. We kept these sources rather than static fb pins because they keep the tap current's steps on the summer outputs that the main tails see. The CTLE and the delay buffer see the fb pins only through the summers' input capacitance, and the main tail sits below the main pair, so these figures depend on the tap current stepping at each decision and not on the shape of the fb edges. They stay where the clocked slicers had them (table below).

The DAC deck judges the DAC cells with each summer's fb pins on the outputs of a slicer cell that decides the other path's bits, as in the lane: the even summer's on the odd data slicer (`dodd`, `doddb`, clocked by `ckdb`) and the odd summer's on the even one (`deven`, `devenb`, clocked by `ckd`). The two clocks are bench phases (a fundamental and a sixth of its third harmonic, about 25 ps edges) through 50 Ω, and each rises as its slicer's bit ends at the pins. The slicer's input carries that bit at 10 mVppd about 0.8·vdd through 50 Ω, set while its clock is low, and its code pins are at 0. `q` also drives a deser4 clocked as in the lane, and each output and clock has the lane's 0.15 fF wire load. The tap node dips at every crossing of the fb pins, and the DAC cells' figure is that dip. The deck holds the full-swing copy alone on the 16 dB channel, with 0.6 Vppd PRBS7, CTLE codes 0 and 3 and 31 bits a code (`DAC_CHANNEL`, `DAC_CODES`, `DAC_BITS`). Its clocked slicers hold it to the largest step of the lane's clocked decks, `rxlane.bench.largest_step` (2 ps, 1 ps at ff). At 4 ps the ff deck stopped with a timestep too small, and at ss it gave 55.4 mV for 57.7 mV (summer note).

The bench prints the smallest margin of each delay buffer tail and of each summer group over the codes (`delay_tail_margin_tailp1_long_mv`, `summer_tail_margin_even_main_long_mv`, `summer_tail_margin_odd_dac_long_mv`, ...), the smallest of each block at every code (`delay_tail_margin_long_code0_mv`, `summer_tail_margin_long_code0_mv` for the main tails, `summer_dac_margin_long_code0_mv`, ...), and `delay_tail_margin_min_mv`, `summer_main_margin_min_mv` (both channels), `summer_dac_margin_min_mv` (the DAC deck's channel) and `summer_tail_margin_min_mv` (the smaller of the last two). `tail_margin_min_mv` stays the CTLE's own.

The DAC deck's shortcuts were checked against the full deck (own runs, transistors, ss at 85 °C and ff at its 0 °C, the DAC cells' smallest margin in mV):

| DAC deck | ss | ff |
|---|---|---|
| 16 and 5 dB channels, codes 0 to 3, 127 bits a code, with the large-signal decks (before) | 57.7 | 160.0 |
| 16 dB channel, codes 0 to 3, 127 bits a code | 57.72 | |
| 16 dB channel, codes 0 to 3, 31 bits a code | 57.92 | 160.1 |
| 5 dB channel, codes 0 to 3, 31 bits a code | 58.41 | |
| 16 dB channel, codes 0 and 3, 31 bits a code (the bench) | 57.92 | 160.1 |
| 5 dB channel, codes 0 and 3, 31 bits a code | | 163.2 |

The smallest margin is the even summer's (fb from `dodd`) in every run, and it comes at code 0. The other codes lie 0.1 to 1.1 mV (ss) and 0.4 to 1.9 mV (ff) above it, and the 5 dB channel lies 0.5 mV (ss) and 3.1 mV (ff) above the 16 dB channel, so one channel and the two end codes are enough.

The large-signal decks and the DAC deck run side by side. Against the bench that held the clocked slicers in both large-signal decks, the figures of every other row are unchanged and the CPU time falls to about a quarter at ss and a sixth at ff (`signoff sim signoff/rxlane.toml ctle --corner ss --at temp=85`, the same with `--at temp=0`, and `--corner ff`, each on an empty deck store, transistors):

| Figure | ss, before | ss | ss 0 °C, before | ss 0 °C | ff, before | ff |
|---|---|---|---|---|---|---|
| `tail_margin_min_mv` | 42.93 | 42.93 | 36.86 | 36.86 | | 135.6 |
| `compression_max_pct` | 3.878 | 3.878 | 3.870 | 3.870 | 12.22 | 12.22 |
| `delay_tail_margin_min_mv` | 32.0 | 32.0 | | 33.74 | | 114.1 |
| `summer_main_margin_min_mv` | 86.67 | 86.67 | | 90.49 | 153.6 | 153.7 |
| `summer_dac_margin_min_mv` | 57.7 | 57.92 | | 67.12 | 160.0 | 160.1 |
| `peaking_db` | 12.87 | 12.87 | | 13.52 | | 11.74 |
| `ctle_cpu_s` | 841 | 229 | | 193 | 1484 | 246 |

The ss 0 °C figures before are those of the 640-fin row in the Tail headroom section, and the ff main tail figure before is from the summer note. The large-signal decks take 55 to 80 s of ngspice time each and the DAC deck 67 to 71 s at ss and 116 to 137 s at ff, and these times varied with the machine's load between runs.

Own runs, transistors, both channels, with the present summer and the delay buffer before its tails were redesigned (delay buffer note); the rows of the delay buffer are therefore its old tails:

| Figure (mV) | ss | ff | tt | ss, 0 °C | ff, 85 °C, 0.665 V |
|---|---|---|---|---|---|
| `delay_tail_margin_min_mv` | −26.3 (short, code 3) | 67.2 (short) | 16.5 | −26.8 | 30.0 |
| Delay buffer, first / second stage, long channel | −11.7 / −8.7 | 99.1 / 85.2 | | | |
| Delay buffer, first / second stage, short channel | −26.3 / −18.2 | 74.0 / 67.2 | | | |
| `summer_main_margin_min_mv` | 80.2 | 153.5 | 115.4 | 81.6 | 114.0 |
| `summer_dac_margin_min_mv` | −57.7 (short) | −3.6 (short) | −31.3 | −54.9 | −28.0 |
| DAC cells, long channel | −43.1 | 26.4 | | | |
| `tail_margin_min_mv` (CTLE) | 32.0 | 115.7 | 72.2 | 23.4 | 75.8 |
| `ctle_cpu_s` | 353.6 | 272.8 | 232.4 | 277.0 | 258.8 |

The ss 0 °C and ff 85 °C columns use the ss and ff models at 0.665 V (own runs of the bench under the same environment signoff gives it). At ss 0 °C the CTLE's own margin is 23.4 mV (stage 1, short channel) and `compression_max_pct` 4.03%. The delay buffer's tails fall furthest on the short channel at code 3, where its input swings most. The even and odd summers agree within 0.05 mV. On a copy with the main pair written as 20 fins for 80 (ss, long channel only, 140.3 CPU s) `summer_main_margin_min_mv` was −27.6 mV. On a copy with the previous summer and its 2-fin diodes (ss, long channel only) the full-swing transient had not finished after 38 CPU minutes and was stopped, where this summer's took 197 s. The summer deck gives that summer −11.6 mV on its main tail and −117 mV on its DAC cells under switching at ss (summer note).

### Tail headroom at ss and 0 °C

Every tail of the signal path must keep 30 mV over its vdssat under the large-signal check. The rows `ctle_tail_margin` (ss at 85 °C and ff) and `ctle_tail_margin_cold` (ss at 0 °C) hold the CTLE's own `tail_margin_min_mv` to it. The cold row is a row of its own, so that the bench runs once more at ss rather than twice. That run costs 193 CPU s (Delay buffer and summer tails).

With the 384-fin stage 1 pair and the regulated mirror the CTLE tails kept 27.65 mV at ss in the CI run of 44da1b2, and the stage 1 tails 18.55 mV at ss and 0 °C on the short channel at code 0 (`signoff sim signoff/rxlane.toml ctle --corner ss --at temp=0` on bac80de, transistors). At the end of the run of seven ones the low-side source follows its gate down by about 0.12 V, and at 0 °C the pair needs more gate voltage, so its source sits lower. A wider pair in weak inversion needs less gate voltage for the same current, which lifts both sources. The cost is the pair's own drain headroom on the high side, which shows as a little more compression in stage 1.

Runs, each `signoff sim signoff/rxlane.toml ctle` on a copy of the project (transistors, figures in mV and %; CI is the run of 44da1b2):

| Stage 1 pair, bias block | ss, tail margin | ss 0 °C, tail margin | ff, tail margin | ss, compression | ss 0 °C, compression | ff, compression |
|---|---|---|---|---|---|---|
| 384 fins, bac80de | 27.65 (CI) | 18.55 | 118.6 (CI) | 3.652 (CI) | 3.560 | 1.579 (CI, code 2 of the 5 dB channel not judged) |
| 640 fins, bac80de bias | | 35.02 | | | 3.742 | |
| 768 fins, bac80de bias | | 38.13 | | | 3.763 | |
| 768 fins, new amplifier | 42.68 | | 140.9 | 4.034 | | 12.22 |
| 640 fins, new amplifier | 42.93 | 36.86 | 135.6 | 3.878 | 3.870 | 12.22 |

The last row is the design (own runs with `--corner ss`, which runs the cold row too, and `--corner ff`). The new amplifier is the bias block's redesign (bias note), which holds the CTLE currents at ss within 2.5% of what they were and lowers them by 1.7 to 3.2% at ss and 0 °C. With 768 fins the smallest margin at ss and 0 °C moved to stage 2 on the 5 dB channel at code 3. We took 640 fins, which keeps 6.9 mV over the row at 0 °C for 0.16 points less compression at ss than 768 fins.

An operating-point sweep of the two stages with a DC differential input (ss, 0 °C, 0.3 V) gave 3.7 mV more margin for stage 1 tails of 1,008 fins on a 36-fin diode at the same current, because vdssat falls only from 0.097 to 0.091 V between 1.0 and 0.65 uA/fin at ss. That was not taken further.

The design moves other figures a little. At ss the stage 1 output sits at 0.503 V (0.50 V is the window's lower end), the peaking at code 3 is 12.87 dB, and `delay_tail_margin_min_mv` is 32.0 mV (34.94 in the CI run), because the stage 2 current at ss rose 2.2% with the regulation. At ff the stage 2 output is at 0.600 V (0.590 V before), since the regulation takes the ff current down by 2%.

### Compression at the trained codes

The logic trains code 2 on the 5 dB channel at ff, and there the stage 2 output compresses by 12.22% (0.321 Vppd, stage 1 alone 4.00%). The row now judges that code, so it fails at ff. The 16 dB channel's codes stay under 1.7% at ff.

We scaled stage 2 by 1.5 in current and width on a copy of the design (576-fin pair, 168-fin tails, 167 Ω loads, 220 Ω degeneration, every capacitor and switch 1.5 times, stage 1 load capacitor 64 fF for the larger input). `signoff sim signoff/rxlane.toml ctle --corner ff` on that copy gave 12.14% at the same code with 1.81 mA in stage 2 (1.20 mA before). The current is therefore not what limits the stage. At code 2 the degeneration capacitors bypass most of the resistor at the frequencies that carry the swing, and a pair in weak inversion has a linear input range of a few times n·kT/q whatever its current. A wider range needs a higher overdrive, which at the same gm takes more current and lowers the sources, and the stage 2 tails keep only 42.93 mV at ss (5 dB channel, code 3), the design's smallest CTLE margin there. We did not land the scaled stage and list the miss.

### Output common mode at ff

The 0.50 to 0.57 V window for the stage outputs comes from the plan, which gives it to every front-end stage as the input range of the next pair, the summer and the StrongARM. Its lower end keeps the next pair's tails out of triode at ss (DR5). The stage 2 output sits at 0.520 V at ss and 0.590 V at ff, 70 mV apart, which is the whole window, because the tail current through the load drops about the same voltage at both ends while vdd moves by 70 mV.

At ff nothing behind stage 2 is short of margin. An operating point of the pulse decks' front end (termination to summers and slicers, bias block, CTLE code 2, delay code 2, tap code 0; own run, transistors) gives:

| Figure | ss | ff |
|---|---|---|
| Stage 2 output common mode (V) | 0.520 | 0.590 |
| Delay buffer first-stage pair, Vds over vdssat (mV) | 212 | 207 |
| Delay buffer first-stage tails, Vds over vdssat (mV) | 78 | 170 |
| Delay buffer output common mode (V) | 0.524 | 0.555 |
| Summer output common mode (V) | 0.531 | 0.588 |

The summer output follows the slicers' reference at 0.80·vdd, and the slicers are characterised at that common mode (summer and slicer notes).

We tried a bleed on the stage 2 outputs, as on stage 1: two NMOS devices from the outputs to vss with their gates on a 100 kΩ divider. A sweep of the same operating point over size and gate voltage (own runs, transistors) gave:

| Bleed, each side | Stage 2 output, ss / ff (V) | Delay buffer first-stage tails at ss (mV over vdssat) |
|---|---|---|
| none | 0.520 / 0.590 | 78 |
| 8 fins, gate 0.55·vdd | 0.507 / 0.565 | 66 |
| 16 fins, gate 0.55·vdd | 0.494 / 0.539 | 54 |
| 8 fins, gate 0.50·vdd | 0.511 / 0.572 | 70 |
| 16 fins, gate 0.50·vdd | 0.502 / 0.555 | 62 |
| 8 fins, gate 0.45·vdd | 0.514 / 0.579 | 73 |
| 16 fins, gate 0.45·vdd | 0.509 / 0.568 | 68 |
| 32 fins, gate 0.45·vdd | 0.498 / 0.547 | 58 |

Every bleed lowers the output at ss by about half what it takes off at ff, whatever its gate voltage, so bringing ff under 0.57 V takes 10 to 13 mV off the ss output and as much off the delay buffer's first-stage tails, whose sources follow their inputs. With 8 fins at 0.55·vdd the CTLE bench (`python3 benches/ctle.py --corner ss|ff --cores 1` on a copy of the project, transistors) gave:

| Row figure | ss, bleed | ss, without | ff, bleed | ff, without |
|---|---|---|---|---|
| Stage 2 output common mode (V) | 0.507 | 0.520 | 0.565 | 0.590 |
| `tail_margin_min_mv` | 32.0 | 32.0 | 115.7 | 115.7 |
| `compression_max_pct` | 3.80 | 3.77 | 1.49 | 1.47 |
| `delay_tail_margin_min_mv` (at least 30) | 31.3 | 42.0 | 101.4 | 113.7 |
| `summer_main_margin_min_mv` | 86.6 | 86.7 | 153.5 | 153.6 |
| DC gain, code 3 (dB) | −11.13 | −11.08 | −10.24 | −10.17 |
| Gain at 6 GHz, code 3 (dB) | 1.56 | 1.59 | 1.55 | 1.61 |
| `peaking_db` | 12.68 | 12.67 | 11.80 | 11.78 |

The columns without the bleed are the same bench on the present circuits. `lane_op` at ff on the same copy has an operating point and runs its 2 ns (11.18 mA). The delay bench at ss on the copy keeps its steps (4.49 to 4.76 ps) and gives tail margins of 65.9 mV quiescent and 48.7 mV under PRBS7, against 77.9 and 60.4 mV without the bleed.

The bleed costs 0.05 dB of DC gain and 0.04 dB at 6 GHz at ss (0.07 and 0.06 dB at ff), because the bleed devices' output resistance is far above the 250 Ω load. It spends 11 mV of the delay buffer's tail margin at ss, though, which leaves 1.3 mV over the project's 30 mV row, and the ss 0 °C crossing takes another 1.1 mV (40.9 mV there without the bleed, crossed-corner table). We did not land it. The stage 2 output stayed at 0.590 V at ff, where the pair it drives kept 207 mV over vdssat. With the present bias block it sits at 0.600 V at ff.

Attempts on the stage 2 output at ff, with the window's reasoning:

1. to 3. A bleed on the stage 2 outputs of 8, 16 or 32 fins, gates at 0.45 to 0.55·vdd (tables above). Each takes off the ss output about half of what it takes off at ff.
4. A stage 2 current that follows vdd and the load resistor's spread. In an own operating point of the front end (termination, both stages, delay buffer, bias block; transistors) `vbn1` was fed through a 14 kΩ resistor of the load's kind from vdd in place of its regulated PMOS. The stage 2 output then sat at 0.518 V at ss, 0.549 V at ff, 0.558 V at ss with 0.735 V and 0.509 V at ff with 0.665 V, all inside the window (0.509, 0.600, 0.572 and 0.536 V with the present bias). The stage 2 current, though, moved by ±9% over supply at ss and ff against the ±5% budget (bias note), and at ff it rose from 1.20 to 1.66 mA, which in weak inversion raises the gain at 6 GHz by about 2.8 dB where the 5 dB channel already compresses by 12%. Dropped.

The window asks the output to stay within 0.50 to 0.57 V while vdd spans 0.665 to 0.735 V at any corner. The load drop must then be at most 0.165 V at 0.665 V and at least 0.165 V at 0.735 V, so a margin of m on each side needs the drop to grow by 2m over the supply range, which is 2m/0.165 of the stage current. The ±5% supply budget allows 0.10 of the current, which is 8 mV of margin at the most, and only with a current that also follows 1/R exactly over the ±10% resistor spread and holds over process and temperature. A fixed current, as now, spreads the output over the 70 mV of supply plus 0.2 of the drop from the resistor spread, about 100 mV against the 70 mV window. We take the window to be out of reach for stage 2 with a supply-stable current and keep the output where it is. At ff the delay buffer's tails keep 114.1 mV over vdssat with it (`signoff sim signoff/rxlane.toml ctle --corner ff`, transistors).

## Effect on the lane's model

Own run of `python3 benches/model.py --corner ss --cores 2 --work /work/runs/ctlefix/model_ss` on this design (model, logic trained on the model from reset). The previous design's figures are those of the model note (Statistical eye), from the CI runs of a40d516 and 633ffd2.

| Figure | This design | Previous design |
|---|---|---|
| `trained_16db`, `trained_5db` | 1, 1 | 1, 1 |
| Trained CTLE code, 16 dB / 5 dB | 2 / 0 | 2 / 0 |
| `eye_height_16db_mv` | 81.3 | 93.7 |
| `eye_width_16db_ui` | 0.770 | 0.765 |
| `eye_height_5db_mv` | 113.4 | 127.2 |
| `eye_width_5db_ui` | 0.895 | 0.915 |

The same run gave `coarse_changes` 0 and `locked_ui` 10^6.

The eyes are 13% and 11% smaller, which follows the lower gain at the trained code 2 (0.6 dB at DC, 2.5 dB at 3 GHz and 2.2 dB at 6 GHz at ss). The model fits its pulses to full-swing PRBS7 transients, so the previous design's compression was already in its figures. With the same probes on the delay buffer output (own one-off run of the bench's large-signal deck at ss, long channel), compression there is 1.7 to 6.0% over codes 0 to 3, against 7.7 to 13.7% for the previous design.

## Open points

- The 0.1 V budget for the stage 1 load drop and the 0.50 to 0.57 V window for the stage 1 output cannot both hold at ff, where vdd is 0.735 V and the window asks for 0.165 V or more. We kept the window: the drop is 0.15 V at ss and 0.17 V at ff, and the input pair's Vds on the largest bits falls just below its vdssat at ss (large-signal check).
- The stage 2 output is at 0.600 V at ff, above the plan's 0.57 V window (0.590 V before the bias block's amplifier was redesigned, 0.605 V with the previous CTLE). No block behind it loses margin there, and a bleed that brings it to 0.565 V leaves the delay buffer's tails 1.3 mV over their 30 mV row at ss (Output common mode at ff). The stage 2 output at ss is 0.520 V, 21 mV below the previous design.
- The code 3 peaking at ss (12.7 dB) clears the 12 dB stretch row by 0.7 dB. At tt and ff the peaking is 2.3 and 3.3 dB lower than before, so the logic may train a higher code there than in the committed lane runs.
- With the regulated mirror the stage currents at ss are about 5% higher at 0.665 V than in the table above. An own run of `python3 benches/ctle.py --corner ss --cores 1` on that bias block (transistors, 191 CPU s) gave a CTLE tail margin of 27.65 mV (32.02 before), a delay buffer tail margin of 34.95 mV (42.01), a summer main tail margin of 86.71 mV (86.73), a compression of 3.652% (3.774) and the same peaking of 12.67 dB. The delay buffer's margin is the one that shrank toward its 30 mV row, because the stage 2 output sits lower. The ff corner and the table above were not run again. The wider stage 1 pair now leaves 42.93 mV at ss and 36.86 mV at ss and 0 °C (Tail headroom at ss and 0 °C).
- Peaking at code 0 is 2.8 to 3.7 dB, which suits the 5 dB channel. The step from code 0 to code 1 (about 4 dB) is larger than the steps above it, because peaking saturates as the degeneration capacitance grows.
- The 5 dB channel at code 2, which the logic trains at ff, compresses by 12.22% there against the 5% row (Compression at the trained codes).

## Design failures and fixes

- The first cut peaked at 18 to 40 GHz, because the output pole sat far above 6 GHz. We added load capacitors, which move the code 3 peak to 6 GHz at ss for about 1.5 dB of high-frequency gain.
- With 360 Ω and 40 fF of fixed degeneration, code 0 gave 0.6 dB and code 3 only 10.8 dB at ss. Raising the resistor to 480 Ω and the fixed capacitor to 60 fF, with 65 fF units, gave 4.3 to 13.6 dB.
- The first transient started with the coupling capacitors charged to the first bit, which offset the whole run by half the swing. The transmitter now rests at its common mode for the operating point and ramps into the first bit.
- A transient took more than ten times the Newton iterations when the 100 nF coupling capacitors met the pad and termination at one node. A 1 mΩ resistor between pad and termination in the stand-in brings a 151-bit run down from several minutes to about 20 s.
- The CTLE tails kept 27.65 mV at ss and 18.55 mV at ss and 0 °C, under the 30 mV asked of every tail of the signal path, while their own row asked for 0 mV. The stage 1 pair at 640 fins lifts the sources (Tail headroom at ss and 0 °C), and the row now asks for 30 mV at ss, at ss and 0 °C and at ff.
- The compression row judged the 5 dB channel at code 0 only, while the logic trains code 2 there at ff, where the output compresses by 12.22%. The row now judges that code and fails. Stage 2 scaled by 1.5 in current and width gave 12.14%, so the limit is the pair's linear range with the degeneration bypassed, not its current (Compression at the trained codes).
- The previous design failed the large-signal check at ss: the stage 1 tails fell 26 mV below vdssat (quiescent Vds 0.225 V against 0.174 V) and the stage 2 output compressed by 6.1 to 10.2% at the judged codes. Stage 1 alone compressed by 5.0 to 7.9%.

Attempts on the large-signal check, each run with `python3 benches/ctle.py --corner CORNER` on a copy of the circuits under `/work/runs/ctlefix` (transistors; compression figures under the judged-codes rule):

1. Stage 1 tails at 112 fins with the `vbn0` diode at 4 fins, and a 384-fin stage 1 pair. At ss the tail margin rose to 28.4 mV, but the gain and peaking rose with the larger gm (14.9 dB) and compression grew to 5.2 to 13.2% on the long channel and 11.2% on the short one. ff was not run. Dropped.
2. Stage 1 given the DC loss (1.8 kΩ degeneration, 220 Ω loads) with 672-fin tails on a 24-fin diode, and stage 2 a gain near one (280 Ω degeneration, 384-fin pair, 112-fin tails on a 4-fin diode). At ss the tail margin was 30.0 mV and compression 3.50% (short channel, code 0), but stage 1 alone compressed by 3.50% there and by more with heavier degeneration. With ideal tails in place of the stage 1 tails (a diagnostic copy) it compressed by 4.0%, so the tails were not the cause. ff was not run. Kept as the base for the next step.
3. Branch nodes of the switched capacitors biased from the sources instead of vss. Stage 1 compression on the short channel at code 0 fell from 3.50% to 1.56%. At ss the tail margin was 29.9 mV and compression 3.25%, at ff 114.5 mV and 1.23%. The code 3 peak sat at 8 GHz at ss and the stage 1 output at 0.596 V at ff. Kept.
4. More load and branch capacitance to bring the peak to 6 GHz gave 5.71% on the long channel at code 3 at ss (0.25 Vppd). Dropped. A 250 Ω stage 2 load (output 0.52 V at ss) with 2 kΩ in stage 1 gave 28.6 mV and 3.95% at ss, 113.6 mV and 1.34% at ff, with the stage 1 output at 0.596 V at ff. Kept.
5. The stage 1 bleed with 195 Ω loads, and 1.5 kΩ degeneration to recover 1.1 dB of DC gain. At ss 32.0 mV and 3.77%, at ff 115.7 mV and 1.47%, stage 1 output 0.512 to 0.562 V. Kept as the design above.

## Running the bench

```
python3 benches/ctle.py --corner ss --folder /work/runs/ctle       # everything, both channels, about 200 CPU s
python3 benches/ctle.py --corner ss --channel long                 # one channel (default folder build/ctle)
python3 benches/ctle.py --corner ss --dac-channel short --dac-bits 127   # the DAC deck on the 5 dB channel, 127 bits a code
python3 benches/ctle.py --corner ss --small-summers cells          # summer cells in the tenth-swing copy too
```

Under signoff the bench reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR` (the netlist must hold rx_term, ctle_stage1, ctle_stage2, delay_buf, summer, slicer, deser4 and bias) and prints `peaking_db`, `tail_margin_min_mv`, `delay_tail_margin_min_mv`, `summer_main_margin_min_mv`, `summer_dac_margin_min_mv`, `compression_max_pct` and `ctle_cpu_s` with the other figures. It runs two ngspice decks at once (`--cores`), the DAC deck first because it takes longest. `tests/test_ctle_bench.py` checks its measurements on waveforms with known answers, checks that the compression row takes the codes trained at each corner and refuses an unknown corner, checks that the tail probes find their devices in the netlist, that the large-signal decks' ideal fb sources carry the other path's bits, that in the DAC deck each summer's fb pins sit on the slicer of the other path's bits and that its clock rises as each bit ends, that the large-signal decks run at `FRONT_END_STEP` without a clocked cell and the DAC deck at the corner's clocked step without the tenth-swing copy, and refuses missing or garbled input.

## Seen while choosing a planted fault

This was run on the previous design. A copy of the project with the first stage's degeneration capacitor written as 60 pF (which shorts the degeneration above a few MHz, leaving that stage flat at its full gain) was run through `benches/model.py --corner ss` outside signoff. The logic trained on the 16 dB channel at CTLE code 3, and the statistical eyes that the bench printed at the five delay codes (model, tap and sample chosen on the model) were 117.1 to 139.9 mV, against 83.6 to 99.8 mV for that design. The eye at ss was therefore held by gain rather than by equalisation. The fault was not kept, since it did not fail a row.
