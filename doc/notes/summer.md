# Summer

## Design

The summer is a resistor-loaded main pair with a tap pair and a dump pair on the same two loads. The main pair (80 fins a side) takes `inp` and `inn` from the delay buffer and runs from a 148-fin tail, 0.52 mA at tt from the bias block. The tap pair (28 fins a side) takes `fbp` and `fbn`, the rail-to-rail outputs of the other path's data slicer. A high `fbp` steers the tap current into `outp`, so the summer subtracts h1 when the previous bit was a one. The 320 Ω loads put the output common mode at 0.80·vdd, where the slicers' reference sits.

Every current source of the summer (the main tail and the DAC cells) runs at about 3.5 uA/fin from a 6-fin diode on its own bias output (`vbn3` for the even summer, `vbn4` for the odd one). At that density the kit model's vdssat is 0.12 V at ss, against 0.17 to 0.19 V at the 9.4 uA/fin of a 2-fin diode, so the main tail keeps about 80 mV over its vdssat at ss with the delay buffer's output at 0.517 V.

A tail current from the bias block, times an ideal load, drops about the same voltage at ss as at tt, while vdd is 35 mV lower. Two bleed devices on the outputs, gated at 0.55·vdd from their own divider, sit near threshold and carry 42, 65 and 101 uA a side at ss, tt and ff. They hold the output within 0.7996 to 0.8004 of vdd over the three corners in the lane's front end. The same scheme holds the delay buffer's output.

The tap current comes from a 5-bit binary DAC of current cells on `vbn` with 32, 16, 8, 4 and 2 fins for `tap4` to `tap0`, 7.3 uA a unit at tt. Every bit has a second, equal cell on the dump node. The code switches the gates of the two cells between `vbn` and vss through transmission gates, so exactly one of them conducts. The dump pair splits the current of the bits that are off equally between the loads. The output common mode therefore moves by less than 0.1 mV over the 32 codes, and the supply current does not depend on the code.

The fb pins come from the slicer's outputs, which break before they make and cross at 0.75 to 0.81 of vdd (slicer note). One tap device is then well on before the other lets go, and the tap node stays above the cells' vdssat. Where `fbp` and `fbn` cross at mid-rail or below, both tap devices are nearly off and the tap node dips by about 0.2 V. The dip couples into the cell gates through their drain capacitance. The switches that pass `vbn` to the gates of the upper three bits are sized with their cells (8, 4 and 2 fins), so the gates recover quickly, and 30 ps after the crossing the h1 error is 0.1% of the step at ss against 2.7% with 1-fin switches.

We take h1 as half the differential output change between the two states of the fb inputs, so the output is the main cursor less h1 times the previous decision (±1).

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | delay buffer output, common mode 0.517 to 0.555 V over the corners |
| fbp, fbn | in | rail-to-rail decision of the other path, 28-fin gate each |
| outp, outn | out | two slicer inputs |
| tap4..tap0 | in | h1 code, binary, rail to rail |
| vbn | in | vbn3 (even) or vbn4 (odd), each on a 6-fin diode in the bias block |
| vdd, vss | supply | |

| Device | Size | Reason |
|---|---|---|
| Load | 320 Ω | main, tap and bleed currents drop 0.14 V at tt, output at 0.80·vdd |
| Main pair | 80 fins | 3.2 uA/fin, gm/ID 17, gain 1.4 at tt |
| Main tail | 148 fins | 0.52 mA at 3.5 uA/fin, vdssat 0.12 V at ss |
| Bleed | 7 fins, gate at 0.55·vdd | output common mode follows vdd over the corners |
| Bleed divider | 45 kΩ and 55 kΩ | 7 uA |
| Tap pair | 28 fins | 8 uA/fin at full scale, tap node at 0.27 V at ss |
| Dump pair | 14 fins | half the tap pair for half its current |
| DAC cells | 32, 16, 8, 4, 2 fins, twice | 0.23 mA full scale at tt, 2.35 mV of h1 a step |
| Gate switches, upper three bits | 8, 4, 2 fins | cell gates held at `vbn` through the fb crossings |
| Other gate switches, inverters | 1 fin | static code |

## Results

`benches/summer_tap.sp` feeds the bias block from the lane's reference (20 uA with 100 kΩ returned to vdd) and drives the main inputs at 0.77·vdd through 50 Ω, which is within 5 mV of the delay buffer's output at tt and ss. The fb inputs sit on the outputs of a slicer cell, clocked and loaded as the odd data slicer is in the lane. Its clock `ckdb` is a bench phase through 50 Ω (a fundamental and a sixth of its third harmonic, about 25 ps edges), `q` also drives a deser4 clocked by `ckd` and `ckdb`, and `q`, `qb` and both clocks carry the lane's 0.15 fF wire load. Its input is ±5 mV about 0.8·vdd through 50 Ω, set while its clock is low, so that it decides a one on the edge at 100 ps and a zero on the edge at 600 ps, and repeats each decision twice in between. For the operating points, two clamps hold fb at the wanted levels, and they let go at 40 to 60 ps. The tap code goes in through 1 kΩ. Two slicers load the output with their clocks held low. Settling is measured at code 31 from the crossing of `fbp` and `fbn`, and again from the slicer's clock crossing vdd/2. The band figures are the last time the output is more than 10% (or 2%) of the step away from its final value. The tail margins are Vds less the kit model's vdssat at the operating point of every code (main tail), at code 31 (DAC cells) and at code 0 (dump cells), and their smallest value over the settling transient ("under switching"). Both fb directions give the same figures, and the table shows the worse.

The table below comes from the deck as it was before its fb pins moved onto the slicer cell, when two complementary 50 Ω sources drove them with 15 ps ramps that crossed at mid-rail, and from the slicer's output stage before its redesign. Own runs of the deck with the corner header and the summer, slicer and bias cells in front of it (transistors, about 210 CPU s a run). The ss 0 °C and ff 85 °C columns use the ss and ff models at 0.665 V. The 2% band was computed from the deck's `tap_step.txt` where the deck did not yet print it.

| Figure | tt | ss | ff | ss, 0 °C | ff, 85 °C, 0.665 V | ss, wscale 2 |
|---|---|---|---|---|---|---|
| h1, code 1 (mV) | 2.35 | 2.36 | 2.31 | 2.31 | 2.21 | 2.36 |
| h1, code 31 (mV) | 70.0 | 69.1 | 69.0 | 68.4 | 64.6 | 69.1 |
| Largest step error (LSB) | 0.04 | 0.05 | 0.04 | 0.05 | 0.05 | 0.05 |
| Output common mode, code 0 and 31 (V) | 0.560 | 0.532 | 0.588 | 0.536 | 0.532 | 0.532 |
| Tap settled to 90% after the fb crossing (ps) | 3.4 | 4.1 | 2.8 | 4.0 | 3.3 | 4.2 |
| Tap within 10% of final (ps) | 9.8 | 9.9 | 9.4 | 10.7 | 9.4 | 9.9 |
| Tap within 2% of final (ps) | 14.3 | 16.0 | 13.0 | 17.2 | 13.5 | 16.4 |
| Tap overshoot (%) | 15.8 | 13.7 | 16.0 | 16.6 | 14.1 | 13.7 |
| Main-path gain (dB) | 2.89 | 1.43 | 3.64 | 2.79 | 1.82 | 1.43 |
| Main-path bandwidth (GHz) | 292 | 310 | 298 | 282 | 334 | 268 |
| Supply current (mA) | 0.88 | 0.76 | 1.03 | 0.74 | 0.93 | 0.76 |
| Main tail margin, smallest over the codes (mV) | 121 | 77 | 164 | 76 | 119 | 77 |
| DAC cell margin, code 31 (mV) | 208 | 144 | 266 | 156 | 196 | 144 |
| Dump cell margin, code 0 (mV) | 210 | 147 | 268 | 158 | 199 | 147 |
| DAC cell margin under switching (mV) | −37.7 | −62.1 | −11.6 | −59.6 | −34.0 | −62.1 |

The design before this one, in the same deck at ss: h1 64.6 mV at code 31 and 2.25 mV at code 1, output common mode 0.534 V, settled to 90% in 5.3 ps, within 10% in 5.2 ps and within 2% in 19.6 ps, overshoot 5.4%, gain 0.74 dB, 578 GHz, 1.04 mA, main tail margin −11.6 mV, DAC cells 62.4 mV at code 31 and −117 mV under switching. At tt it gave h1 68.6 mV, settled to 90% in 4.4 ps, within 10% in 4.4 ps and within 2% in 19.9 ps, overshoot 8.1%, gain 2.48 dB, 481 GHz, 1.24 mA, main tail margin 34.7 mV, DAC cells −91.9 mV under switching. It was not run at ff in this deck.

The tap now reaches 90% about 1 ps sooner and 2% about 4 to 6 ps sooner, but overshoots by 14 to 17% for about 5 ps, so the 10% band is 5 ps later. At the next sampling of the same summer, 30 ps or more after the crossing, the error is under 0.3% of the step at tt and ss (own runs of a shortened copy of the deck with the settling transient only).

In the lane's front end (own operating-point and ac runs of the data path, pads to summers, with the bias block, the delay buffer at code 2, tap code 31 and the slicers as capacitance; transistors), the summer's figures against the design before this one are:

| Figure | tt | ss | ff | ss, 0 °C | ff, 85 °C, 0.665 V |
|---|---|---|---|---|---|
| Delay buffer output common mode (V) | 0.534 | 0.517 | 0.555 | 0.519 | 0.508 |
| Output common mode (V) | 0.560 (0.558) | 0.532 (0.533) | 0.588 (0.591) | 0.536 (0.532) | 0.532 (0.533) |
| Output common mode over vdd | 0.800 (0.797) | 0.800 (0.802) | 0.800 (0.804) | 0.806 (0.800) | 0.800 (0.802) |
| Main tail current (mA) | 0.52 (0.93) | 0.47 (0.78) | 0.57 (1.05) | 0.46 (0.79) | 0.54 (0.96) |
| Main tail margin (mV) | 116 (30) | 81 (−8) | 154 (74) | 83 (−2) | 115 (34) |
| DAC cell margin, code 31 (mV) | 208 (127) | 144 (62) | 266 (192) | 156 (75) | 196 (122) |
| Main-path gain (dB) | 2.89 (2.47) | 1.43 (0.76) | 3.64 (3.48) | 2.80 (2.08) | 1.81 (1.70) |
| Input capacitance, both summers, a side, 6 GHz (fF) | 8.7 (9.2) | 7.6 (7.9) | 9.8 (10.6) | 8.1 (8.3) | 8.9 (9.6) |

The figures in brackets are the design before this one in the same deck.

### With the fb pins on the slicer cell

Own runs of the deck as described above, with the corner header and every lane cell in front of it (transistors, about 240 CPU s a run). The columns marked before hold the slicer's former output stage (8-fin pull-ups, 6-fin pull-downs), and the others the present one (12-fin pull-ups, 1-fin pull-downs, slicer note). The figures from the clock run from the slicer's clock crossing vdd/2.

| Figure | ss, before | ss | ff, before | ff |
|---|---|---|---|---|
| fb crossing, rising and falling decision (fraction of vdd) | 0.23 / 0.32 | 0.75 / 0.81 | 0.23 / 0.31 | 0.75 / 0.81 |
| h1, code 31 (mV) | 69.1 | 69.1 | 69.0 | 69.0 |
| Tap settled to 90% after the fb crossing (ps) | 4.6 | 3.9 | 2.5 | 2.3 |
| Tap within 10% of final after the fb crossing (ps) | 9.2 | 3.8 | 7.4 | 2.3 |
| Tap settled to 90% after the clock (ps) | 30.2 | 31.8 | 17.3 | 18.7 |
| Tap within 10% of final after the clock (ps) | 35.0 | 31.8 | 22.2 | 18.6 |
| Tap overshoot (%) | 12.6 | 2.6 | 20.0 | 4.1 |
| Lowest tap node voltage (V) | 0.010 | 0.177 | 0.030 | 0.254 |
| DAC cell margin under switching (mV) | −108.1 | 56.0 | −61.5 | 159.2 |
| Main tail margin under switching (mV) | 76.7 | 76.7 | 163.7 | 164.1 |
| DAC cell margin, code 31, at rest (mV) | 144.3 | 144.4 | 265.5 | 265.7 |

The tap's 90% point comes 1.6 ps (ss) and 1.4 ps (ff) later from the clock than before, because the rising output now has to pass 0.75·vdd before the tap pair switches, but the overshoot is gone, so the tap is within 10% of its final value 3.2 ps sooner at ss and 3.6 ps sooner at ff. The 2% band is not in the table. It ends at the last repeated decision in every run (Open points).

The same deck at two crossings of the corner table, the ss models at 0 °C and the ff models at 85 °C and 0.665 V (own runs, the corner header with its temperature and supply moved, transistors), gave DAC cell margins under switching of 65.4 and 103.0 mV, fb crossings at 0.75 / 0.81 and 0.74 / 0.80 of vdd, overshoots of 3.5 and 3.2%, and the tap within 10% of its final value 30.7 and 22.6 ps after the clock.

### Under the CTLE bench's full-swing PRBS

The `ctle` bench (CTLE note, large-signal check) judges the DAC cells in a DAC deck of its own, the full-swing copy of the front end with both summers as cells at tap code 31. The fb pins of each sit on a data slicer cell of the other path, clocked by a bench phase as its bit ends at the pins and loaded with a deser4 and the lane's wire loads, and the deck runs at the largest step of decks with clocked slicers (2 ps, 1 ps at ff). The bench's DAC deck runs the 16 dB channel at CTLE codes 0 and 3 with 31 bits a code, and gave 57.92 mV at ss and 160.1 mV at ff (CTLE note). The table is from before, when the large-signal decks held the slicers on both channels at codes 0 to 3 with 127 bits a code. Own runs of `signoff sim signoff/rxlane.toml ctle --corner C` (transistors, the present output stage of the slicer):

| Figure (mV) | ss | ff |
|---|---|---|
| `summer_dac_margin_min_mv` | 57.7 | 160.0 |
| DAC cells, even summer (fb from `dodd`), long / short channel | 57.7 / 57.8 | 160.0 / 161.6 |
| DAC cells, odd summer (fb from `deven`), long / short channel | 70.6 / 71.5 | 181.5 / 182.9 |
| `summer_main_margin_min_mv` | 87.0 | 153.6 |
| `ctle_cpu_s` (s) | 841 | 1484 |

At the 4 ps step of the front-end decks the ss run gave 55.4 mV (57.7 mV at 2 ps), and the ff run stopped with a timestep too small, so the DAC deck takes the clocked decks' step (CTLE note). The even summer, fed from the odd data slicer, has the smaller margin at both corners.

The table below is from before, with the former output stage and the fb pins on ideal sources, rail to rail through 50 Ω with 15 ps edges that crossed at mid-rail 25 ps after the end of each bit. Own runs of `python3 benches/ctle.py --corner CORNER` (transistors, both channels, CTLE codes 0 to 3; ss 0 °C and ff 85 °C with the ss and ff models at 0.665 V, given to the bench as signoff gives its corner):

| Figure | ss | ff | tt | ss, 0 °C | ff, 85 °C, 0.665 V |
|---|---|---|---|---|---|
| `summer_main_margin_min_mv` | 80.2 | 153.5 | 115.4 | 81.6 | 114.0 |
| `summer_dac_margin_min_mv` | −57.7 | −3.6 | −31.3 | −54.9 | −28.0 |

The main tails move by less than 1 mV with the signal. With the fb inputs at rest the DAC cells keep 144 mV at ss (summer deck), and their smallest figure here is the dip at a crossing. On a copy with the main pair written as 20 fins for 80, `summer_main_margin_min_mv` was −27.6 mV at ss (long channel only).

### Effect on the lane's model

Own run of `python3 benches/model.py --corner ss --cores 2` on this summer (characterisation on transistors). Its training step failed (the `--work` folder was given as a relative path, and the same training ran from an absolute one), so the logic was trained from reset on the long channel's block data that the run saved, with the bench's seed, and the statistical eye taken at its codes (`model/train.py`, `model/stateye.py`). The characterisation gave a tap full scale of 69.0 mV, within 10% from 31.2 ps after the data clock's crossing (27.3 ps for the design before this one, model note) against the 41.7 ps allowed at ss, and a slicer threshold gain of 1.028 at the summer's 0.532 V. The logic trained in 84226 word clocks to CTLE code 2, delay code 1, tap code 2 and data code 62 (2, 1, 1 and 61 before), and the statistical eye at those codes is 79.7 mV and 0.777 UI (81.3 mV and 0.770 UI before). The short channel and the coarse-change run were not repeated.

## Tap sign

The tap only subtracts h1, and at tap code 0 its full-scale current (31 units of 7.3 uA a summer at tt) still flows, through the dump pair. We weighed three ways to give the DFE its use where h1 is negative: a signed tap, steering the current to either output by a static sign bit outside the loop's path; CTLE codes that leave h1 positive; and the DAC current cut at tap code 0. We keep the unsigned tap and rely on the logic's CTLE choice, for the reasons below.

`make tap-sign` (model, the block data in `tests/cases` made by `make cases` at b7b0b76) prints the statistical eye at ss for each CTLE code, at delay code 2 with the tap and data codes chosen on the model, beside the tallest eye that a tap of the other sign would give:

| Channel | CTLE | Main cursor (mV) | h1 (mV) | Tap | Eye (mV) | Eye (UI) | Reversed tap | Its eye (mV) |
|---|---|---|---|---|---|---|---|---|
| 16 dB | 0 | 36.5 | +14.39 | 6 | 14.0 | 0.392 | 0 | −13.7 |
| 16 dB | 1 | 48.3 | +8.92 | 4 | 51.7 | 0.684 | 0 | 34.5 |
| 16 dB | 2 | 60.2 | +3.03 | 1 | 82.7 | 0.773 | 0 | 77.9 |
| 16 dB | 3 | 71.4 | −1.55 | 0 | 100.0 | 0.756 | 1 | 101.3 |
| 5 dB | 0 | 72.2 | +0.51 | 0 | 124.4 | 0.906 | 0 | 124.4 |
| 5 dB | 1 | 91.5 | −14.74 | 0 | 137.0 | 0.884 | 6 | 164.5 |
| 5 dB | 2 | 103.8 | −22.56 | 0 | 141.0 | 0.847 | 10 | 184.2 |
| 5 dB | 3 | 111.5 | −24.69 | 0 | 145.5 | 0.806 | 11 | 193.3 |

The eyes assume 0.7 mV rms noise and 300 fs rms jitter at 1e-12, as the model bench does.

- On the 16 dB channel the logic trains CTLE code 2 at tt and ss, where h1 is positive and the tap carries it (codes 1 to 2), and code 3 at ff, where h1 is −0.76 mV. A signed tap would add 1.3 mV at ss at code 3 and nothing at code 2.
- On the 5 dB channel the logic trains code 0, where h1 is +0.51 mV. A signed tap would open codes 1 to 3 to 164 to 193 mV against 124 mV, where the floor is 25 mV.
- A signed tap needs a second tap pair on each summer's outputs (28 fins a side) and doubles the gate load on the deciding slicer's outputs. Both sit in the DFE loop, whose spare is the lane's tightest timing (lane note).
- The energy per bit does not move with the sign. The DAC's current is 2 × 226 uA at tt, 0.026 pJ/bit of the lane's 0.56 pJ/bit. Cutting it at tap code 0 would save that only where the tap trains to 0, and would lift the summer outputs by about 36 mV from the slicers' 0.80·vdd reference unless the bleed took the current over.

## Open points

- With the fb pins on the slicer cell, every repeated decision dips the high output by about 35 mV for a few ps, about 24 ps after the clock edge, with either output stage. It moves the summer output by up to 3.6% of the tap step at ss and 4.8% at ff (summer deck), so the 2% band of the deck now ends at the last repeated decision, near 330 ps after the fb crossing.
- The tap overshoot rose from 5 to 8% to 14 to 17% with ideal fb ramps, from the larger tap-node capacitance of cells at a lower current density. With the fb pins on the slicer cell and its present output stage it is 2.6% at ss and 4.1% at ff (summer deck).
- The main-path bandwidth fell from about 580 to 300 GHz with the larger load. It stays far above the delay buffer's, which sets the path's, and the input capacitance on the delay buffer fell by 0.3 to 0.8 fF a side.
- At ff the output sits at 0.588 V, above the 0.57 V that the plan gives every front-end stage as the input range of the summer and the StrongARM. The slicers' reference sits at 0.80·vdd, 0.588 V at ff, and their trip bench drives them at that common mode, where they keep their reach, step and clock to q (252.6 mV, 4.03 mV and 16.7 ps at 10 mV, slicer note). The main tail keeps 153.6 mV over vdssat under the CTLE bench's PRBS at ff, and the main pair's input, the delay buffer output, sits at 0.555 V, inside the window. Moving the output under 0.57 V at ff would have to move the slicers' reference with it, since the threshold gain moves by about 0.6% for each mV between the two, so we keep it at 0.80·vdd (CTLE note, output common mode at ff).

## Design failures and fixes

- The first DAC had series select switches of the cell's size in the cell drains and a 22-fin tap pair. At ss the cells sat at 0.13 V, h1 full scale fell to 60.7 mV and the largest step error was 0.25 LSB. A 28-fin tap pair and switches of twice the cell raised h1 to 69 mV at ss.
- That DAC overshot. At tt the output step peaked at 118 to 120% and stayed more than 10% off its final value until 10 ps after the fb crossing. When `fbp` and `fbn` cross at mid-rail the tap node falls from 0.27 V to 0.07 V, and its recharge, including 60 fins of switch capacitance, flows through the side that has just turned on. Switching the cell gates instead of their drains removed that capacitance from the tap node. The overshoot fell to 7% and the band time to 4.5 ps.
- The main tail ran in triode at ss. With a 100-fin tail at 9.3 uA/fin from a 2-fin diode, its vdssat was 0.174 V, while the main pair's source sat at 0.166 V with the delay buffer's output at 0.517 V. The tail carried 0.78 mA where its mirror gives 0.93 mA, and the main-path gain at ss was 0.76 dB in the lane's front end. The tail now runs at 3.5 uA/fin from 6-fin diodes on `vbn3` and `vbn4` (vdssat 0.12 V at ss), and margin over vdssat is 81 mV at ss in the front end and 80 mV under the CTLE bench's PRBS.
- With only the diodes changed, a 300-fin tail and 3-fin DAC units gave 30 mV at ss, but the tail now delivered its full current at ss, and the output fell to 0.513 V (0.771·vdd), 20 mV below the slicers' reference. Bleed devices as in the delay buffer, with 230 Ω loads, held the output at 0.80·vdd, but the bleed takes a quarter of the load current from the main pair, and keeping the gain needed a 120-fin pair and 40% more input capacitance. With 320 Ω loads every current is 1.4 times smaller for the same drop, so the 80-fin pair keeps its input capacitance and gains 0.4 dB at tt.
- The 62 fins of DAC cells doubled the tap overshoot (15% at tt), and the error was still 2.6% of the step 30 ps after the crossing. The dip kicked the cell gates 42 mV down through their drain capacitance, the 1-fin switches recharged them, and after the crossing the gates sat 12 mV above `vbn` for about 40 ps. Switches of 8, 4 and 2 fins on the upper three bits bring the error 30 ps after the crossing below 0.3%.

DAC cells under switching, against the 30 mV asked of every tail (ss, summer deck unless named, with the ideal fb ramps for attempts 1 to 4):

1. 28-fin tap pair, 1-fin gate switches: −52 mV, overshoot 10.3%, band 9.3 ps.
2. 40-fin tap pair: −35 mV, overshoot 11.8%, band 10.9 ps, and 40% more load on the slicer output. Dropped.
3. 20-fin tap pair and 10-fin dump pair: −53 mV on the falling edge in the shortened deck, overshoot 8.4%. Dropped.
4. Gate switches of 8, 4 and 2 fins (the design above): −62 mV, overshoot 13.7%, error 0.1% of the step 30 ps after the crossing (2.7% with 1-fin switches, shortened deck). Kept for the settling.
5. The slicer's output stage breaks before it makes (12-fin pull-ups, 1-fin pull-downs, slicer note), and the deck's fb pins sit on the slicer cell: 56.0 mV at ss and 159.2 mV at ff, overshoot 2.6% and 4.1%. With the former output stage on the slicer cell the same deck gave −108.1 mV at ss, below the −62 mV of the ideal ramps, because its outputs crossed at 0.23 to 0.32 of vdd. In the ctle bench, whose fb pins now sit on slicer cells too, `summer_dac_margin_min_mv` is 57.7 mV at ss and 160.0 mV at ff. Kept, and nothing was changed in the summer.

A clamp device from vdd to the tap node was worked by hand and not built: to hold the node above 0.15 V at ss it must pass 0.2 mA at 0.31 V of gate drive, and 110 mV lower in normal operation it still leaks about 10% of h1 at code 31, unevenly over the codes. Before attempt 5 the best figure was −35 mV (attempt 2).

## DFE loop spare

The lane's `dfe_loop_spare` row takes the edge slicer's clock crossing, about 38.6 ps after the decision's clock at ss, less the instant at which the differential tap current (`Ntapp` less `Ntapn`) settles within 5% of its step. With the output stage of attempt 5 the lane at ss with the CTLE held at code 0 trained tap code 8 and gave −4.43 ps. The current settled within 5% at most 43.1 ps after the decision's clock, overshot its 55 uA by about 24 uA and decayed with a time constant near 7 ps.

At code 8 the tap node sits at 0.37 V. The old fb side starts to fall before the new one rises, so at the crossing (0.73 to 0.80 of vdd) the tap node follows it down by about 100 mV. The node then recovers through the new side, and the charge of its capacitance flows as the overshoot. A probe on a copy of the deck gives about 3.2 fF against 0.8 mS for the conducting device, and the fb pin itself takes about 10 ps more to reach vdd. The cell gates are kicked by about 2 mV, which accounts for only 1% of the step. At code 31 the current is four times larger and the spare is positive, so the loop is tightest at the low codes that the logic trains.

### Runs

We iterated on a shortened copy of `benches/summer_tap.sp` with only the settling transient, at a fixed tap code (own runs, ss, transistors). The figures are measured from the slicer cell's clock crossing vdd/2, with the final value taken 83.3 ps later, as the lane bench does. The spare assumes the edge clock 38.6 ps after the decision's clock. The deck reads about 1 ps slower than the lane on the design as it was (44.2 against 43.1 ps). The margin is the smallest DAC cell Vds less vdssat over the transient at code 31.

| Attempt | Settled within 5%, rising / falling decision (ps) | Spare in the deck (ps) | Overshoot (%) | fb crossing (vdd) | DAC cell margin, code 31 (mV) |
|---|---|---|---|---|---|
| Design as it was | 44.2 / 43.7 | −5.6 | 21.8 | 0.73 / 0.80 | 56.0 |
| 1. Slicer pull-ups 20 fins, pull-up gate drivers 5 fins | 42.9 / 42.9 | −4.3 | 16.0 | 0.80 / 0.85 | |
| 2. Tap pair 20 fins | 41.7 / 40.5 | −3.1 | 20.1 | 0.71 / 0.80 | |
| 3. Attempts 1 and 2 together | 40.2 / 39.3 | −1.6 | 14.7 | 0.79 / 0.84 | 60.3 |
| 4. As 3, with the slicer pull-downs as two stacked 1-fin devices | 42.4 / 39.4 | −3.8 | 9.4 | 0.86 / 0.90 | |
| 5. As 3, without pull-downs and with 2-fin keeper nmos | 43.2 / 42.3 | −4.6 | 10.2 | 0.89 / 0.91 | |
| 6. As 4, with a 16-fin tap pair | 40.6 / 36.1 | −2.0 | 8.5 | 0.86 / 0.90 | |
| 7. As 3, with a 16-fin tap pair and an 8-fin dump pair | 38.8 / 37.4 | −0.2 | 13.6 | 0.79 / 0.84 | 34.2 |
| 8. Slicer pull-ups 28 fins, gate drivers 7 fins, tap pair 20 fins | 39.9 / 38.8 | −1.3 | 11.9 | 0.82 / 0.87 | |
| 9. Slicer of 8, tap pair 16 fins, dump pair 8 fins | 38.4 / 36.6 | +0.2 | 10.9 | 0.81 / 0.87 | 39.4 |
| 10. Slicer of 8, tap pair 18 fins, dump pair 9 fins | | | | | 54.4 |

A later crossing alone (attempts 4 and 5) does not help. The tap current then starts to move later, and the old side, which falls more slowly, keeps part of the current. Stronger pull-ups help because the new side reaches vdd sooner, and a smaller tap pair helps because its source capacitance is a large part of the tap node's, while its gm at code 8 barely depends on its size. The smaller pair lowers the tap node at full scale, which costs DAC cell margin at code 31 and about 4% of h1 full scale. Attempt 10 was not run at code 8.

Attempt 9 is the candidate. The whole deck with it (own runs of `benches/summer_tap.sp` with the corner header and the lane cells, transistors) gave at ss h1 66.5 mV at code 31 (69.1 mV before), a largest step error of 0.09 LSB, monotonic, the DAC cells 39.4 mV over vdssat under switching and 76.3 mV at rest at code 31, and the tap within 10% of final 31.1 ps after the clock. At ff the same deck gave 159.5 mV under switching, h1 67.5 mV and 0.06 LSB. The lane run to confirm it (`benches/lane.py --channel long --corner ss --ctle 0 --cores 1`, transistors) trained tap code 7 on the model and characterised the tap at 66.4 mV full scale, but its lane transient ran past the bench's 3600 s limit on a loaded machine and gave no figures. The slicer's signoff bench and the ctle bench were not run on it. The circuits are therefore left as they were, and the candidate's spare in the lane is still open.
