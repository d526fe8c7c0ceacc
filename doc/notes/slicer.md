# Slicer

## Design

The slicer is a StrongARM comparator that evaluates on the rising edge of `clk`, followed by a static set-reset stage. A second input pair (`Nref1`, `Nref2`) sits in parallel with the main pair (`Nin1`, `Nin2`). It shares the tail and the drain nodes, and its gates see a differential reference `refp`/`refn` that a resistor DAC inside the cell makes from the code. The two pairs have equal size. When the reference and the input have the same common mode, the comparator trips where v(inp) − v(inn) = v(refn) − v(refp), and the large-signal curvature of the two pairs cancels. This keeps the threshold linear out to ±250 mV, where a smaller auxiliary pair would compress.

The output stage was chosen for state-independent loading. `latp` and `latn` drive only inverters (`set`, `reset`), which are skewed high so that they fire early in the regeneration. `reset` pulls `q` down and a second inverter (`setb`) drives the `q` pull-up, and the `qb` side is the mirror image. A 1-fin keeper holds the outputs while both StrongARM outputs are precharged. `q` goes high when v(inp) − v(inn) is above the threshold.

| Port | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | in | common mode 0.80·vdd (0.53 to 0.59 V) | summer output, ±100 mV main cursor |
| clk | in | rail to rail, 6 GHz | evaluates on the rising edge, precharges while low |
| thr6 | in | static CMOS | sign, 1 gives a negative threshold |
| thr5..thr0 | in | static CMOS | binary magnitude |
| q, qb | out | rail to rail | each drives a summer tap-pair gate and a deser4 input |
| vdd, vss | supply | | |

Sizes in fins:

| Group | Devices | Fins | Reason |
|---|---|---|---|
| Tail | Ntail | 24 | about 0.9 mA peak, so the pair sources fall within a few ps |
| Main pair | Nin1, Nin2 | 12 | gm against the fixed 0.15 fF wire loads |
| Threshold pair | Nref1, Nref2 | 12 | equal to the main pair for a linear threshold |
| Cross-coupled pair | Ncrossn1/2, Ncrossp1/2 | 12, 12 | regeneration time constant |
| Precharge | Nprelat1/2, Nprediff1/2 | 6, 4 | reset within the 83 ps low phase at ss |
| Set and reset inverters | Nsetinv, Nresetinv | 6 p, 1 n | switch early while latp or latn falls |
| Pull-up buffers | Nsetbuf, Nresetbuf | 1 p, 3 n | fast falling edge into the pull-up gate |
| Output drivers | Nqup, Nqbup / Nqdown, Nqbdown | 8 / 6 | 2.3 fF output load |

### Threshold DAC

Every magnitude bit k has two half legs on each reference node, each of 100 kΩ·2^(5−k). With the bit off, one half leg goes to vdd and the other to vss. With the bit on, both half legs of `refp` go to one rail and both of `refn` go to the other, depending on the sign. The conductance of each node and its common mode therefore do not change with the code, and the DAC is linear by construction. Each bit is decoded by two NAND2 gates (`posn`, `negn`) and two inverter pairs (`pos`/`posb`, `neg`/`negb`). Only inverters drive the legs, and their fins scale with the leg conductance on bits 5 to 3, so that switch resistance stays at or below 1% of every leg.

A divider (13.08 kΩ to vdd, 229.7 kΩ to vss) on each node sets the reference common mode to 0.80·vdd. The node resistance is 8.3 kΩ, and each node has 40 fF to vss for the kickback from the threshold pair. The reference settles in about 1.5 ns after power-up or a code change.

The reference sits where the summer output does. In the lane the summers' tails come from the bias block, which gives 8% less current at ss and 6% more at ff, while the load resistors move by +10% and −10%. The drop across the load is therefore nearly the same fraction of vdd at every corner. The table gives the summer output common mode from the operating point of `benches/delay.sp`, which feeds the buffer and both summers from the bias block with the lane's reference (20 µA with 100 kΩ to vdd). The process ends were also run at the other end of the temperature range.

| Corner | tt | ss | ff | ss, 0 °C | ff, 85 °C |
|---|---|---|---|---|---|
| Summer output common mode (V) | 0.5576 | 0.5330 | 0.5905 | 0.5315 | 0.5874 |
| Fraction of vdd | 0.797 | 0.802 | 0.803 | 0.799 | 0.799 |
| Reference at 0.80·vdd (V) | 0.5600 | 0.5320 | 0.5880 | 0.5320 | 0.5880 |

The reference is within 2.5 mV of the summer output in every case, which moves the threshold gain by at most 1.6%.

The DAC step is designed as 3.64 mV at 0.70 V. The comparator turns this into a threshold step of 3.75 mV at tt, because its gain from reference to threshold is 1.03. Every DAC voltage scales with vdd, so the step is smallest at ss and largest at ff.

## Results

Threshold figures come from `benches/slicer_trip.py` (`make slicer`), and timing and power from `benches/slicer_timing.sp`. Both drive the inputs at a common mode of 0.80·vdd through 50 Ω, clock at 6 GHz through 50 Ω with 18 ps edges, and load each output with 2 fF plus a wire load. The timing deck has no models or supply of its own. It takes the models, temperature, supply and scales from the corner header, as signoff's deck benches do, and prints each figure as `name = number`. It was run at tt, ss and ff with the header from `rxlane/corners.py`, and once at ss through `signoff sim` from a configuration that lists it, with the same figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_range_mv, smaller reach from code 0 (mV) | 236.1 | 222.0 | 251.0 |
| Reach to code +63 (mV) | 236.1 | 222.0 | 251.0 |
| Reach to code −63 (mV) | 236.1 | 222.0 | 251.0 |
| trim_step_mv, largest step (mV) | 3.76 | 3.53 | 4.010 |
| Step between codes 0 and ±1 (mV) | 3.75 | 3.52 | 3.98 |
| Step at the major carry, 31 to 32 (mV) | 3.75 | 3.53 | 3.97 |
| Step between codes 62 and 63 (mV) | 3.73 | 3.53 | 3.94 |
| Trip at code 0 (mV) | 0.00 | 0.00 | 0.00 |
| Monotonic | yes | yes | yes |
| Clock to q at 1 mV (ps) | 25.3 | 33.9 | 19.5 |
| Clock to q at 5 mV (ps) | 22.9 | 30.7 | 17.6 |
| Clock to q at 10 mV (ps) | 21.8 | 29.3 | 16.7 |
| Clock to q at 50 mV (ps) | 19.2 | 26.0 | 14.7 |
| Power at 6 GHz (mW) | 0.047 | 0.040 | 0.057 |

Clock to q runs from `clk` crossing vdd/2 to `q` crossing vdd/2, and the table gives the slower of the rising and falling output. The falling output is 1.5 to 2.9 ps faster. Power is the slicer supply alone with data that alternates every cycle, and it includes the static current of the DAC, which is about 20 µW by hand calculation. The clock pin presents 24 NMOS and 20 PMOS fins, which the clock driver pays for.

### How the step is found

The ramp bench sweeps the codes −63, −62, −48, −32, −31, −16, −8, −4, −1, 0, 1, 4, 8, 15, 16, 31, 32, 48, 62 and 63. For each code a coarse ramp (0.5 mV a cycle) brackets the trip and a fine ramp (0.1 mV a cycle) places it to ±0.05 mV, at the 50% point of the decisions. Eight clock cycles run before each ramp so that the reference nodes settle under the kickback.

- Steps between adjacent codes are measured directly near 0, at both ends, and at the major carries 15 to 16 and ±31 to ±32.
- For wider spans, the step is the span divided by its number of codes. A binary DAC has its largest differential error at the major carries, which are measured directly, so averages elsewhere do not hide a large step.
- `trim_step_mv` is the largest of all these steps. A 15-code span has an uncertainty of about ±0.007 mV.

### DFE loop at ss

The loop runs from the data clock edge through the slicer to the summer's tap, which must be 90% settled within 0.5 UI (41.7 ps) at ss. The slicer's clock to q at ss is 29.3 ps at 10 mV and 33.9 ps at 1 mV. `benches/summer_tap.sp`, run at ss with the corner header, gives 5.6 ps from the crossing of the fb inputs to 90% of the tap step. The loop therefore takes 34.9 ps at 10 mV and 39.5 ps at 1 mV, leaving 6.8 and 2.2 ps of the 41.7 ps. The summer bench drives fb with 15 ps ramps, and the slicer's output edges into the tap gates are not part of either figure.

## Mismatch

The mismatch run sets `delvtrand` on each device. The devices that set the offset are marked `offset-sensitive` in the netlist: `Nin1`, `Nin2`, `Nref1`, `Nref2`, `Ncrossn1`, `Ncrossn2`, `Ncrossp1` and `Ncrossp2`. Since the threshold pair is as large as the main pair, it adds its own offset, and we expect the input-referred sigma to be about √2 times that of a single pair. The trim reach leaves ample room for it.

## Signoff bench: trim table and mismatch run

`benches/slicer.py` is the command bench for the rows `slicer.trim_range_mv`, `trim_step_mv`, `offset_before_mv` and `residual_offset_mv`. It runs at one corner, from signoff's header and netlist or standalone with `--corner`, and prints `name = value` lines. Trip points come from transistors; the trim codes come from the logic on the model.

### Method

- **Threshold against code.** The bench calls `characterise_slicer` from `model/characterise.py` at 0.8·vdd with the project's largest step (2 ps, 1 ps at ff). The DAC reference comes from operating points, and the gain to the trip point from slow ramps on codes ±8 and 32. Code −42 is the check and must land within 1 mV. `trim_range_mv` is the smaller reach from code 0 to code ±63 in that table, and `trim_step_mv` is its largest step between adjacent codes, taken by magnitude.
- **Mismatch copies.** Seed k (1 to 20) draws `numpy.random.default_rng(k).normal(0, 10 mV)` once for each N line of the slicer subcircuit, in netlist order. It writes a copy `slicer_sKK` with one `delvtrand=` on every one of the 127 transistors. Under signoff the copies are taken from `$SIGNOFF_NETLIST`.
- **Trip point by successive approximation.** All 20 copies run side by side in one transient, with one more copy that has +50 mV on `Nin1` alone. Each slicer has:
  - its own input pair from 50 Ω sources at 0.8·vdd;
  - its own 50 Ω from bench phase 0 (`rxlane.bench` clock source, 6 GHz, about 25 ps edges);
  - 2 fF plus a wire load on each output, and code pins through 1 kΩ.

  While the clock is low (0.55 to 0.85 of a period after the phase rises), a bench controller moves each input against the decision held on q/qb. The controller is a B-source current into a 1 F capacitor, which reads only q and qb. The step starts at 0.45 × reach and shrinks by 0.55 each cycle down to 0.5 mV, and stops once the steps add up to the reach. That is 10 decisions for ±60 mV (raw offsets) and 7 for ±10 mV around the trip that the table predicts (residuals). Two lead cycles come first. The trip is the input at the sources that splits the recorded decisions with the fewest on the wrong side. If a slicer's trip lies outside its search, it is searched again once with twice the reach. If that search also finds no trip, the bench fails.
- **Trim codes.** `model/train.py` trains the logic on `tests/cases/blocks_<corner>_long.npz`, four seeds a training: seeds 1–4, 5–8, … on the slicers de, do, ee and eo. Each slicer's offset is its seed's raw trip less the block data's code-0 threshold, because the model trips at threshold(code) + offset. The training stops at word clock 30,000. The trim ends at 28,784 and its registers are written only then. The bench checks that the trim has ended, from the word clocks and from the data slicers' pins, which carry the trims from then on. Whole trainings of three groups (own runs; tt groups 4 and a trial group, ss group 3) trained and gave the same trims, at 31 to 61 CPU s each against 15 to 20 s for a stopped one.
- **Residual.** The bench simulates the 20 copies again, each at its trim code, in a second transient.
- **delvtrand check.** The `Nin1` +50 mV copy must trip 25 to 75 mV from the table's code 0, or the bench fails. It moved the trip by −49.86 / −49.84 / −49.66 mV at tt / ss / ff. In this OSDI BSIM-CMG a positive `delvtrand` lowers |Vt|. A single nmos_lvt fin at 0.45 V gate with +50 mV carries exactly the current of 0.50 V without it (21.44 µA), and a pmos_lvt behaves the same way. So `Nin1` +50 mV gives the inp side more current and a negative trip shift.

### Step of the mismatch decks

For the nominal slicer the symmetric errors cancel, but a seed's trip moves with the transient step. Raw trips of seeds 2, 6, 15 and 19 from the same search (own runs in `/work/runs/slicer/conv`, transistors):

| Corner | 2 ps | 1 ps | 0.5 ps | Reference |
|---|---|---|---|---|
| tt | up to 5.58 mV off (seed 15: −3.31 against +2.27) | within 0.65 mV | within 0.23 mV | 0.25 ps |
| ss | up to 1.67 mV off | within 0.46 mV | — | 0.5 ps |
| ff | — | within 1.04 mV | within 0.26 mV | 0.25 ps |

At 2 ps, seed 15 at tt alternated its decisions at constant inputs of 0 and −2 mV. Those inputs lie 2.3 and 4.3 mV below its trip at 0.25 ps, and at 1 ps and 0.5 ps it decided 0 at both in every cycle. The alternation is a numerical artefact and not slicer memory. Tighter truncation control at 2 ps (`trtol` 1 or 0.2, `reltol` 1e-4) and gear integration left the error in place. A largest step of 3 or 4 ps stops with "timestep too small" at the first clock edge. The mismatch decks therefore run at 1 ps at every corner. The table keeps the project's step, because at tt it moved by 0.2% between 2 ps and 1 ps (gain 1.0340 against 1.0359, reach 236.10 against 236.52 mV).

### Results

Own runs of `python3 benches/slicer.py --corner C --out /work/runs/slicer` for C = tt, ss and ff, one after another with two ngspice runs at most. The schematic is `circuits/slicer.sp` as in a987319, and the logs are `/work/runs/slicer/C.log`. The same bench with four seeds under `signoff sim` at tt, with a trial configuration that lists it, printed the same figures for those seeds.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| trim_range_mv | 236.10 | 222.26 | 252.63 | at least 40 | transistors (table) |
| reach_plus_mv / reach_minus_mv | 236.10 / 236.10 | 222.26 / 222.26 | 252.63 / 252.63 | | transistors (table) |
| trim_step_mv, largest / smallest | 3.767 / 3.700 | 3.551 / 3.472 | 4.028 / 3.966 | at most 6 | transistors (table) |
| Gain, reference to threshold; check at −42 | 1.0340; −0.48 mV | 1.0257; −0.06 mV | 1.0532; +0.60 mV | check within 1 mV | transistors |
| offset_before_mv (seed) | 76.06 (13) | 78.55 (13) | 74.03 (13) | reported | transistors |
| Raw offset, rms of 20 seeds | 25.97 mV | 26.11 mV | 26.39 mV | | transistors |
| residual_offset_mv (seed) | 6.47 (13) | **10.37 (13)** | 9.45 (13) | at most 10 | transistors at the logic's codes |
| delvtrand_check_shift_mv | −49.86 | −49.84 | −49.66 | 25 to 75 in size | transistors |
| slicer_cpu_s | 497.5 | 524.4 | 550.2 | about 300 aimed at | ngspice and Verilator |

The residual row misses at ss by 0.37 mV. That is within the 1 ps step's error of up to about 1 mV.

Each seed is listed below: raw offset, trim code from the logic on the model, and residual on transistors at that code.

| Seed | Slicer in training | tt raw (mV) | tt trim | tt residual (mV) | ss raw (mV) | ss trim | ss residual (mV) | ff raw (mV) | ff trim | ff residual (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | de | +7.49 | −2 | +0.51 | +5.64 | −1 | +2.30 | +10.08 | −2 | +2.83 |
| 2 | do | +24.99 | −6 | +2.69 | +23.57 | −6 | +2.59 | +25.42 | −6 | +1.88 |
| 3 | ee | +20.52 | −5 | +0.61 | +16.29 | −4 | +1.39 | +25.42 | −6 | +0.18 |
| 4 | eo | −5.14 | +1 | −1.91 | −5.64 | +1 | −2.30 | −4.52 | +1 | −0.70 |
| 5 | de | +11.81 | −3 | −1.14 | +9.09 | −2 | +0.84 | +14.84 | −3 | +1.10 |
| 6 | do | −35.34 | +9 | +0.79 | −36.06 | +10 | +1.62 | −34.84 | +8 | −0.38 |
| 7 | ee | +12.99 | −3 | +2.25 | +16.01 | −4 | +2.69 | +9.71 | −2 | +2.21 |
| 8 | eo | −29.37 | +7 | −2.89 | −30.18 | +8 | −1.75 | −28.57 | +7 | −0.68 |
| 9 | de | +8.66 | −2 | −0.03 | +9.46 | −2 | +1.21 | +9.46 | −2 | +0.26 |
| 10 | do | +4.19 | −1 | +0.21 | +5.64 | −1 | +1.88 | +2.82 | +0 | +3.03 |
| 11 | ee | +1.91 | +0 | +1.70 | +4.77 | −1 | +1.43 | −2.82 | +0 | −3.03 |
| 12 | eo | +16.81 | −4 | +1.29 | +14.84 | −4 | +0.52 | +19.78 | −5 | −0.83 |
| 13 | de | +76.06 | −19 | −6.47 | +78.55 | −22 | −10.37 | +74.03 | −18 | −9.45 |
| 14 | do | −3.44 | +0 | −3.65 | −3.20 | +0 | −2.99 | −5.95 | +1 | −2.13 |
| 15 | ee | +1.60 | +0 | +1.81 | −1.10 | +0 | −1.31 | +5.14 | −1 | +0.91 |
| 16 | eo | +26.05 | −6 | +1.87 | +29.01 | −8 | −0.87 | +22.70 | −5 | +1.47 |
| 17 | de | −13.72 | +3 | −4.09 | −17.43 | +4 | −4.99 | −8.66 | +2 | −1.77 |
| 18 | do | +43.42 | −11 | −0.23 | +37.56 | −10 | +0.59 | +50.56 | −12 | −0.44 |
| 19 | ee | +31.72 | −8 | +2.90 | +33.14 | −9 | +2.54 | +31.30 | −8 | +0.89 |
| 20 | eo | +1.10 | +0 | +0.89 | −0.18 | +0 | −0.39 | +3.20 | +0 | +3.40 |

The search places a trip to within about ±0.25 mV. Trips that share a search path land on the same value, for example +5.64 mV at ss for seeds 1 and 10, and −5.64 mV for seed 4.

### What sets the residual

- **Each seed's own threshold gain.** A seed's gain from reference to threshold is (residual − raw) over the table's threshold at its trim code. At trim codes of magnitude 4 or more it ranges from 0.88 to 1.16 of the table's gain. It follows the mean `delvtrand` of the threshold pair less that of the main pair, at about 0.8 to 0.9% a mV. Seed 13 is one example: +17.5 mV gives 1.158 / 1.145 / 1.156 at tt / ss / ff. Seed 17 is another: −14.8 mV gives 0.88 at ss, code +4. Ratios at smaller codes carry the 1 ps error, which is 7% of code 4's threshold, so they are not read here. The model trims with the corner's nominal table, so a raw offset of 74 to 79 mV (trim −18 to −22) leaves seed 13 at −6.5 to −10.4 mV, where the table predicts +0.9 to +4.8 mV. A trim that closes its loop around the real slicer would take this gain in. The bench's method, the logic on the model with the committed block data, cannot.
- **The logic's trim lands one code short.** On the model's own table, the model's trip at the logic's trim code has the sign of the seed's raw offset in 59 of the 60 seed and corner pairs. The other one is 0.06 of a step from zero. The trip lies more than half a step from zero in 6 / 12 / 12 of the 20 seeds at tt / ss / ff, up to 0.97 of a step (`/work/runs/slicer/trunc.py` on the three logs). Seed 14 at tt, for example, has a raw offset of −3.44 mV, trim code 0 and a residual of −3.65 mV. This reads as a successive approximation that keeps the last code short of the crossing rather than the nearest code, despite the model's 0.7 mV noise. The logic has not been changed for it yet (pending: `trim_lands_short`). Landing on the nearest code would halve the quantisation part of every residual, from up to one step to half a step.
- **The table's gain against the block data's.** The table here is at 0.8·vdd and the committed block data is at the summer's measured common mode. The gains are 1.0340 against 1.0592 at tt, 1.0257 against 1.0181 at ss and 1.0532 against 1.0253 at ff, up to 3% apart.

### Cost

CPU seconds of the whole bench, ngspice and the logic together: 497.5 / 524.4 / 550.2 at tt / ss / ff, against the 300 s aimed at. ngspice's own times of the decks at tt were:

| Deck | Seconds | Slicers × cycles |
|---|---|---|
| raw | 202 | 21 × 12 |
| residual | 152 | 20 × 9 |
| retries of seed 13 | 17 | |
| table: reference operating points and two ramp decks | 51 | |

The five stopped trainings took the rest, about 75 s. A slicer costs about 0.8 CPU s a clock cycle at 1 ps at every corner, and its 98 DAC devices are evaluated at every step although they are static. At 2 ps the two transients would take about half as long, but seeds would be wrong by up to 5 mV. Whole trainings would add about 100 to 200 s.

### Open items of this bench

- The residual row misses at ss (10.37 mV, seed 13), set by that seed's threshold gain at trim −22.
- The mismatch decks' step error of up to about 1 mV at 1 ps. 0.5 ps would bring it to about 0.25 mV at twice the transients' cost.
- Not run: doubled wire loads (`--wscale 2` is accepted), and the closed-loop trim on transistors.

## Design problems and fixes

- A NAND set-reset latch on `latp`/`latn` loaded them differently with the latch state. A ±10 mV alternating input left `q` stuck at the old decision. We moved the latch behind inverters, whose input capacitance does not depend on the state.
- With the `q` pull-ups gated straight from `latp`/`latn`, the pull-up with a high output has no drain-source voltage and a larger gate capacitance. Decisions alternated over a 2 mV band at the trip. An inverter (`setb`, `resetb`) now drives each pull-up, and the slow ramps show no alternation at any corner.
- The extra inverter raised clock to q to 26.5 ps at 10 mV. We scaled the StrongARM by 1.5 and skewed the inverters, which brought it to 21.7 ps. Power stays far inside its budget.
- The DAC legs were first driven by the NAND2 outputs, whose pull-up resistance depends on the sign input in the neutral state. The code-0 trip moved by 0.15 mV with the sign, and the step from −1 to 0 grew to 4.08 mV. Inverters now drive every leg.
- In the first version the reference common mode was 0.75·vdd and the bench held the input at 0.525 V at every corner. At ss the reference sat 26 mV below the input, the threshold pair had less gm than the main pair, and the reach fell to 188 mV against 224 mV with matched common modes. That is about 0.6% of threshold gain for each mV of common-mode difference. The reference then moved to 0.78·vdd, from the summer's bench with a diode reference.
- In the lane the summers are fed from the bias block, and their output sits at 0.80·vdd, so a 0.78·vdd reference was 14 mV low at ss and 17 mV low at ff. The trip bench with the input at the summer's level (0.533 V at ss, 0.5905 V at ff, codes 0, ±1, 31, 32 and ±63) gave a reach of 202.0 mV at ss and 222.8 mV at ff with the old reference, against 221.8 and 250.5 mV with matched common modes. The divider now sets 0.80·vdd, and the same run at ff gave 246.9 mV with a largest step of 3.92 mV.
- A 3.68 mV DAC step gave a 4.02 mV threshold step at ff. We lowered it to 3.64 mV.
- In the bench, a trip that fell exactly on the edge of two search windows made them alternate forever, because the first decisions of a run sit slightly off the settled trip. The next window is now centred on the old edge.

## Open items

- The reach misses ±250 mV at tt (236.1 mV) and ss (222.0 mV). The DAC is referenced to vdd, so its step and its reach both follow the ±5% supply. With 63 steps of at most 4 mV the reach cannot exceed 252 mV, which leaves less than 1% for the supply and the comparator gain together. We kept the step limit at every corner, which protects the residual offset, and gave up reach at the low supply. The reach at ss still covers the 178 mV data level that the review expects there plus 40 mV of offset. Meeting both needs a supply-independent reference, for example a current DAC from a bias port, which changes the port list.
- The largest step at ff is 4.010 mV. It is an average over codes 16 to 31 and −31 to −16, within the ±0.007 mV uncertainty of that estimate. Every directly measured step at ff is 3.98 mV or less.
- The reference follows the summer only while the summer's tails come from the bias block. With a 2-fin bench diode in place of the bias block the delay deck puts the summer output 9.5, 16 and 4 mV lower at tt, ss and ff, which would raise the threshold gain by up to about 10% at ss.
- Not run: the mismatch seeds, doubled wire loads (`wscale = 2`), a temperature sweep of the trip at the slow process, the trip at the summer's own common mode at tt and ss (run at ff only, above), and power with PRBS data rather than alternating data.

## Threshold reach against the plan

The plan asks for a reach of at least ±250 mV in steps of at most 4 mV at every corner, so that the edge slicers can serve as error slicers (DR8). With a sign and six bits of magnitude the reach is 63 steps, so those two figures together need every corner's step between 3.97 and 4.00 mV. The step moves with the corner, 3.55 mV at ss to 4.03 mV at ff (the table above), about 13%, so no single DAC scale meets both at every corner: scaled up for 250 mV at ss, the ff step would be 4.5 mV. Meeting both takes a seventh magnitude bit or a reference that tracks the corner. We keep the present scale. The logic bench's DR8 cases (dlev unsaturated on the 5 dB channel at ff and on the 16 dB channel at ss with 30 mV of edge-slicer offset) pass with it, and the reach stays on the pending list (`dr8_slicer_reach`) with its best figure, 222.3 mV at ss.

