# Slicer

## Design

The slicer is a StrongARM comparator that evaluates on the rising edge of `clk`, followed by a static set-reset stage. A second input pair (`Nref1`, `Nref2`) sits in parallel with the main pair (`Nin1`, `Nin2`). It shares the tail and the drain nodes, and its gates see a differential reference `refp`/`refn` that a resistor DAC inside the cell makes from the code. The two pairs have equal size. When the reference and the input have the same common mode, the comparator trips where v(inp) − v(inn) = v(refn) − v(refp), and the large-signal curvature of the two pairs cancels. This keeps the threshold linear out to ±250 mV, where a smaller auxiliary pair would compress.

The output stage was chosen for state-independent loading. `latp` and `latn` drive only inverters (`set`, `reset`), which are skewed high so that they fire early in the regeneration. `reset` pulls `q` down and a second inverter (`setb`) drives the `q` pull-up, and the `qb` side is the mirror image. The drivers break before they make. Each pull-down has 1 fin and each pull-up 12, so the rising output overtakes the falling one although its gate comes one inverter later, and `q` and `qb` cross at 0.75 to 0.81 of vdd. The tap pair of the summer that they drive then never has both gates low at once (summer note). A 1-fin keeper holds the outputs while both StrongARM outputs are precharged, and its nmos ends each fall once the other output is up. `q` goes high when v(inp) − v(inn) is above the threshold.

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
| Output drivers | Nqup, Nqbup / Nqdown, Nqbdown | 12 / 1 | the pull-up reaches mid-rail of about 3 fF in 5 ps at ss (19 µA/fin), the pull-down only starts the fall (25 µA at ss against the keeper's 19 µA) |
| Keepers | Nkeepqp/n, Nkeepqbp/n | 1, 1 | the pmos must stay under the 1-fin pull-down |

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
| Clock to q at 1 mV, falling q (ps) | 33.8 | 46.6 | 25.2 |
| Clock to q at 5 mV, falling q (ps) | 31.6 | 43.8 | 23.5 |
| Clock to q at 10 mV, falling q (ps) | 30.6 | 42.5 | 22.7 |
| Clock to q at 50 mV, falling q (ps) | 28.1 | 39.3 | 20.8 |
| Clock to rising q at 1 / 10 mV (ps) | 23.7 / 20.5 | 31.2 / 27.4 | 18.2 / 15.8 |
| Power at 6 GHz (mW) | 0.048 | 0.041 | 0.057 |

Clock to q runs from `clk` crossing vdd/2 to `q` crossing vdd/2. The falling output is the slower one, by 6.9 to 15.4 ps, because the 1-fin pull-down only starts the fall and the keeper ends it once the other output is up. The tap pair and the DFE loop follow the rising output (DFE loop at ss). The timing figures are from own runs of the deck at tt, ss and ff with the present output stage (transistors). With the former stage (8-fin pull-ups, 6-fin pull-downs) the slower output, the rising one, took 25.3 / 22.9 / 21.8 / 19.2 ps at tt and 33.9 / 30.7 / 29.3 / 26.0 ps at ss at 1 / 5 / 10 / 50 mV, 19.5 / 17.6 / 16.7 / 14.7 ps at ff, and the power was 0.047 / 0.040 / 0.057 mW. Power is the slicer supply alone with data that alternates every cycle, and it includes the static current of the DAC, which is about 20 µW by hand calculation. The clock pin presents 24 NMOS and 20 PMOS fins, which the clock driver pays for.

### How the step is found

The ramp bench sweeps the codes −63, −62, −48, −32, −31, −16, −8, −4, −1, 0, 1, 4, 8, 15, 16, 31, 32, 48, 62 and 63. For each code a coarse ramp (0.5 mV a cycle) brackets the trip and a fine ramp (0.1 mV a cycle) places it to ±0.05 mV, at the 50% point of the decisions. Eight clock cycles run before each ramp so that the reference nodes settle under the kickback.

- Steps between adjacent codes are measured directly near 0, at both ends, and at the major carries 15 to 16 and ±31 to ±32.
- For wider spans, the step is the span divided by its number of codes. A binary DAC has its largest differential error at the major carries, which are measured directly, so averages elsewhere do not hide a large step.
- `trim_step_mv` is the largest of all these steps. A 15-code span has an uncertainty of about ±0.007 mV.

### DFE loop at ss

The loop runs from the data clock edge through the slicer to the summer's tap, which must be 90% settled within 0.5 UI (41.7 ps) at ss. The tap pair steers on the difference of `q` and `qb`, which the rising output sets, so the loop follows the rising output's clock to q. The falling output ends later and reaches only the deserialiser, which samples it a UI after the decision.

| Figure at ss | Former output stage | Present output stage | Run |
|---|---|---|---|
| Clock to rising q at 10 mV (ps) | 29.3 | 27.4 | `benches/slicer_timing.sp` |
| Clock to falling q at 10 mV (ps) | 26.4 | 42.5 | `benches/slicer_timing.sp` |
| Clock to the tap 90% settled, 10 mV input (ps) | 30.2 | 31.8 | `benches/summer_tap.sp` |
| Clock to the tap within 10% of final, 10 mV input (ps) | 35.0 | 31.8 | `benches/summer_tap.sp` |
| Odd data slicer decision (`dodd`, `doddb` crossing) after `ckdb` in the lane (ps) | | 23.8 (at most 24.3) | `benches/lane.py`, probes on a copy |
| Even summer's tap node within 10% of its excursion after `ckdb` in the lane (ps) | | 49.0 (at most 56.3) | `benches/lane.py`, probes on a copy |

The two decks ran with the corner header (transistors). The summer deck drives the fb pins from the slicer cell, clocked by a bench phase with about 25 ps edges, and measures from that clock's crossing of vdd/2. At 10 mV the loop therefore leaves 9.9 ps of the 41.7 ps, and at 1 mV, where the rising output comes 3.9 ps later, about 6 ps. The lane figures come from an own run of `benches/lane.py --channel long --corner ss --cores 2` (transistors), with extra probes on the odd data slicer's outputs and the even summer's tap node, taken over the 39 decisions after 1.5 ns that changed the odd data slicer's output (mean and largest). The logic trained tap code 2 there, where the tap node carries only four units of current and recovers slowly after the dip, so its figure says little about h1, which is 4.7 mV at that code. It was judged up to the even data slicer's sample, 83.3 ps after `ckdb`, because the held output and the tap node are kicked by about 20 mV once `ckdb` has fallen. The lane bench now judges the loop from the tap current instead (`dfe_spare_ps`, lane note).

The slower fall reaches the deserialisers. Own run of `benches/deser4.py --corner ss --window ss --jobs 2` (transistors, the four slicers clocked from two cml2cmos, as in the deserialiser note): 0 errors in 240 bits at separations 16 and 32, and the first stage of the odd data stream, which takes `dodd` on the rising `ckd` a UI after its slicer fired, keeps 42.7 ps of set-up (58 ps with the former output stage). The even data stream's hold, which the slicer's faster edge sets, is 23.0 ps (21.8 ps before), and every other set-up and hold of that note moved by less than 15 ps and stays above 11 ps. The same bench at ff (`--corner ff --window`, no flip-flop run) gave 0 errors in 240 bits at both separations, 61.5 ps of set-up on the odd data stream (69 ps before) and 13.3 ps of hold on the even one (12.5 ps before), the margin that the deserialiser note names its tightest.

## Mismatch

The mismatch run sets `delvtrand` on each device. The devices that set the offset are marked `offset-sensitive` in the netlist: `Nin1`, `Nin2`, `Nref1`, `Nref2`, `Ncrossn1`, `Ncrossn2`, `Ncrossp1` and `Ncrossp2`. Since the threshold pair is as large as the main pair, it adds its own offset, and we expect the input-referred sigma to be about √2 times that of a single pair. The trim reach leaves ample room for it.

The trim also cancels the front end's offset at the summer output. The path-offset note gives the run with `delvtrand` on every front-end and slicer device (`make dr1-path-offset`).

## Signoff bench: trim table and mismatch run

`benches/slicer.py` is the command bench for the rows `slicer.trim_range_mv`, `trim_step_mv`, `offset_before_mv` and `residual_offset_mv`. It runs at one corner, from signoff's header and netlist or standalone with `--corner`, and prints `name = value` lines. Trip points come from transistors, and the trim codes from the logic on the model with each slicer on its seed's own table.

### Method

- **Threshold against code.** The bench calls `characterise_slicer` from `model/characterise.py` at 0.8·vdd with the project's largest step (2 ps, 1 ps at ff). The DAC reference comes from operating points, and the gain to the trip point from slow ramps on codes ±8 and 32. Code −42 is the check and must land within 1 mV. `trim_range_mv` is the smaller reach from code 0 to code ±63 in that table, and `trim_step_mv` is its largest step between adjacent codes, taken by magnitude.
- **Mismatch copies.** Seed k (1 to 20) draws `numpy.random.default_rng(k).normal(0, 10 mV)` once for each N line of the slicer subcircuit, in netlist order. It writes a copy `slicer_sKK` with one `delvtrand=` on every one of the 127 transistors. Under signoff the copies are taken from `$SIGNOFF_NETLIST`.
- **Trip point by successive approximation.** All 20 copies run side by side in one transient, with one more copy that has +50 mV on `Nin1` alone. Each slicer has:
  - its own input pair from 50 Ω sources at 0.8·vdd;
  - its own 50 Ω from bench phase 0 (`rxlane.bench` clock source, 6 GHz, about 25 ps edges);
  - 2 fF plus a wire load on each output, and code pins through 1 kΩ.

  While the clock is low (0.55 to 0.85 of a period after the phase rises), a bench controller moves each input against the decision held on q/qb. The controller is a B-source current into a 1 F capacitor, which reads only q and qb. The step starts at 0.45 × reach and shrinks by 0.55 each cycle down to 0.5 mV, and stops once the steps add up to the reach. That is 10 decisions for ±60 mV (raw offsets) and 6 for ±6 mV around a predicted trip (the second search and the residuals). Two lead cycles come first. The trip is the input at the sources that splits the recorded decisions with the fewest on the wrong side. If a slicer's trip lies outside its search, it is searched again once with twice the reach. If that search also finds no trip, the bench fails. Each step's searches share one transient, because a deck of 10 slicers cost about 1.3 CPU s a slicer and cycle against 0.9 s in a deck of 20.
- **Each seed's own table.** A seed's gain from reference to threshold differs from the nominal slicer's by up to 16%, so each seed is searched a second time, at the code where its trip is expected nearest zero. The expectation is the table scaled by 1 + 8.5 V⁻¹ × (mean `delvtrand` of `Nref1`, `Nref2` less that of `Nin1`, `Nin2`), a fit to the ss seeds with an rms error of 1.5%. It only picks the code, and the trip found there sets the gain. The seed's table is then its raw trip plus the nominal table's rise from code 0, scaled by the ratio that passes it through both trips. A seed expected at code 0 is not searched again and keeps ratio 1. A ratio outside 0.5 to 1.5 fails the bench.
- **Trim codes.** `model/train.py` trains the logic on `tests/cases/blocks_<corner>_long.npz`, four seeds a training: seeds 1–4, 5–8, … on the slicers de, do, ee and eo. Each slicer of the model trips on its seed's own table in place of the block data's (`thresholds_mv` of `BitModel`). The training stops at word clock 37,210 (`TRIM_STOP`, 60 word clocks after a trim that starts four detect turns late, the most the detect's centres can take). The trim starts after a signal detect of 1,042 word clocks, takes the slicers one at a time and ends 31,940 word clocks after its start (One trim engine, below), and the sequencer's trim registers are written only then. The bench checks that the trim has ended from the word clocks, and that the data slicers' pins carry the trims read from those registers. With the seven-vote trim, whole trainings of three groups (own runs; tt groups 4 and a trial group, ss group 3) trained and gave the same trims as stopped ones. That has not been repeated with the half step.
- **Residual.** The residual is the seed's trip at its trim code. Where the trim is code 0 or the code of the second search, that search has already found it. The other seeds are searched at their trim codes in one more transient, centred on their own tables.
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

Own runs of `python3 benches/slicer.py --corner C --cores 2 --out build/runs/bench` for C = ss, tt and ff, one after another with two ngspice runs at most, on a machine shared with other runs. The schematic is `circuits/slicer.sp` as in a987319, the trim is `rtl/rx_trim.sv` with the half step, and the logs are `build/runs/bench_C.log`.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| trim_range_mv | 236.10 | 222.26 | 252.63 | at least 40 | transistors (table) |
| reach_plus_mv / reach_minus_mv | 236.10 / 236.10 | 222.26 / 222.26 | 252.63 / 252.63 | | transistors (table) |
| trim_step_mv, largest / smallest | 3.767 / 3.700 | 3.551 / 3.472 | 4.028 / 3.966 | at most 6 | transistors (table) |
| Gain, reference to threshold; check at −42 | 1.0340; −0.48 mV | 1.0257; −0.06 mV | 1.0532; +0.60 mV | check within 1 mV | transistors |
| offset_before_mv (seed) | 76.06 (13) | 78.55 (13) | 74.03 (13) | reported | transistors |
| Raw offset, rms of 20 seeds | 25.97 mV | 26.11 mV | 26.39 mV | | transistors |
| Seeds' gain over the table's, lowest / highest | 0.861 / 1.163 | 0.884 / 1.165 | 0.806 / 1.161 | 0.5 to 1.5 | transistors |
| residual_offset_mv (seed) | 2.37 (15) | 1.96 (6) | 3.02 (16) | at most 10 | transistors at the logic's codes |
| trim_miss_steps, model's trip at the trim code (seed) | 0.58 (15) | 0.59 (17) | 0.66 (16) | | logic on the model |
| Residual searches beyond the second search | 2 | 4 | 3 | | |
| delvtrand_check_shift_mv | −49.86 | −49.84 | −49.66 | 25 to 75 in size | transistors |
| slicer_cpu_s | 497.1 | 432.6 | 558.4 | near 500 to 550 | ngspice and Verilator |

Each seed is listed below: raw offset, its gain over the table's and the code of its second search, the trim code from the logic on the model with that seed's own table, and the residual on transistors at that code. A residual marked (r) came from the residual search and one marked (0) from the raw search; every other one is the second search's trip, at the code the trim landed on.

| Seed | Slicer | tt raw (mV) | tt gain ratio | tt trim | tt residual (mV) | ss raw (mV) | ss gain ratio | ss trim | ss residual (mV) | ff raw (mV) | ff gain ratio | ff trim | ff residual (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | de | +7.49 | 0.908 at -2 | -2 | +0.66 | +5.64 | 0.962 at -2 | -2 | -1.18 | +10.08 | 0.918 at -3 | -3 | -0.99 |
| 2 | do | +24.99 | 0.988 at -7 | -7 | -0.96 | +23.57 | 1.004 at -7 | -7 | -1.28 | +25.42 | 0.986 at -6 | -7 | -2.08 (r) |
| 3 | ee | +20.52 | 1.058 at -5 | -5 | +0.68 | +16.29 | 1.062 at -4 | -4 | +1.31 | +25.42 | 1.056 at -6 | -6 | +0.00 |
| 4 | eo | -5.14 | 0.868 at +2 | +1 | -2.07 (r) | -5.64 | 0.923 at +2 | +2 | +0.90 | -4.52 | 0.846 at +1 | +1 | -1.11 |
| 5 | de | +11.81 | 1.151 at -3 | -3 | -1.18 | +9.09 | 1.161 at -2 | -2 | +0.86 | +14.84 | 1.149 at -3 | -3 | +0.96 |
| 6 | do | -35.34 | 1.076 at +9 | +9 | +0.97 | -36.06 | 1.076 at +10 | +9 | -1.96 (r) | -34.84 | 1.076 at +8 | +8 | -0.32 |
| 7 | ee | +12.99 | 0.955 at -4 | -4 | -1.32 | +16.01 | 0.953 at -5 | -5 | -0.82 | +9.71 | 0.958 at -3 | -3 | -1.86 |
| 8 | eo | -29.37 | 1.008 at +8 | +8 | +0.84 | -30.18 | 1.008 at +9 | +8 | -1.94 (r) | -28.57 | 0.994 at +7 | +7 | -0.63 |
| 9 | de | +8.66 | 1.163 at -2 | -2 | -0.09 | +9.46 | 1.165 at -2 | -2 | +1.21 | +9.46 | 1.161 at -2 | -2 | +0.12 |
| 10 | do | +4.19 | 1.012 at -1 | -1 | +0.38 | +5.64 | 1.009 at -1 | -2 | -1.71 (r) | +2.82 | 1.015 at -1 | -1 | -1.27 |
| 11 | ee | +1.91 | 0.909 at -1 | -1 | -1.52 | +4.77 | 0.884 at -2 | -2 | -1.50 | -2.82 | 0.806 at +1 | +1 | +0.43 |
| 12 | eo | +16.81 | 1.037 at -4 | -4 | +1.27 | +14.84 | 1.009 at -4 | -4 | +0.59 | +19.78 | 1.034 at -5 | -5 | -0.96 |
| 13 | de | +76.06 | 1.159 at -18 | -18 | -2.12 | +78.55 | 1.152 at -19 | -19 | +1.28 | +74.03 | 1.159 at -16 | -16 | -0.34 |
| 14 | do | -3.44 | 0.916 at +1 | +1 | +0.01 | -3.20 | 1.025 at +1 | +1 | +0.45 | -5.95 | 0.944 at +2 | +1 | -1.95 (r) |
| 15 | ee | +1.60 | 1.000 (none) | -1 | -2.37 (r) | -1.10 | 1.000 (none) | +0 | -1.10 (0) | +5.14 | 1.073 at -1 | -1 | +0.82 |
| 16 | eo | +26.05 | 1.058 at -7 | -7 | -1.75 | +29.01 | 1.057 at -8 | -8 | -0.82 | +22.70 | 1.060 at -5 | -6 | -3.02 (r) |
| 17 | de | -13.72 | 0.861 at +4 | +4 | -0.81 | -17.43 | 0.884 at +6 | +5 | -1.63 (r) | -8.66 | 0.899 at +2 | +2 | -1.42 |
| 18 | do | +43.42 | 1.063 at -11 | -11 | -0.43 | +37.56 | 1.052 at -10 | -10 | +0.41 | +50.56 | 1.062 at -12 | -12 | -0.54 |
| 19 | ee | +31.72 | 0.948 at -9 | -9 | -0.28 | +33.14 | 0.961 at -10 | -10 | -0.77 | +31.30 | 0.949 at -8 | -8 | +0.87 |
| 20 | eo | +1.10 | 1.000 (none) | +0 | +1.10 (0) | -0.18 | 1.000 (none) | +0 | -0.18 (0) | +3.20 | 0.871 at -1 | -1 | -0.31 |

The search places a trip to within about ±0.25 mV. Trips that share a search path land on the same value, for example +5.64 mV at ss for seeds 1 and 10, and −5.64 mV for seed 4.

### Half step counted per code

The half step now counts its two codes apart and takes the code whose own vote lies nearer a tie (logic note). We ran `benches/slicer.py --corner C --cores 1` at ff, tt and ss, one after another on one core, with `rtl/rx_trim.sv` as in f8c1867. The trips come from transistors and the trims from the logic on the model with each seed's own table. The CI run of 603f184 had the pooled vote on the same circuits and block data.

| Figure | tt | ss | ff | CI run of 603f184, tt / ss / ff |
|---|---|---|---|---|
| trim_miss_steps (seed) | 0.575 (4) | 0.497 (6) | 0.734 (1) | 0.575 / 0.497 / 0.773 |
| residual_offset_mv (seed) | 2.12 (13) | 1.96 (6) | 2.93 (4) | 2.07 / 1.96 / 3.40 |
| Seeds more than half a step from zero | 2 | 0 | 4 | |
| Residual searches | 2 | 3 | 4 | |
| slicer_cpu_s | 365.7 | 330.2 | 340.6 | |

At tt and ss the worst figures are those of the CI run. At ff seed 12, which missed with 0.773 of a step at −4, now lands on −5 (0.23 of a step). Seeds 1, 4, 7 and 17 took the farther code instead, by 0.73, 0.67, 0.52 and 0.61 of a step, and every one of them landed on the more positive code. The row passes at ff in this run by 0.016 of a step, which is chance rather than margin.

The cause lies in the data and not in the rule. We trimmed 16 offsets placed 0.35 to 0.65 of a step between two codes on the ff block data of the long channel (`train()` stopped after the trim, model, nominal table). Half of them lie nearer the lower code, but the trim took the more positive of the two codes in 15 of 16, with a mean miss of +0.44 of a step (14 of 16 and +0.37 with the pooled vote). With the line inverted it took the more negative code in all 16 (mean miss −0.50). With the CTLE held at code 0 during the whole training the mean miss was −0.13, and at code 3 it was −0.38. On the short channel's ff block data it was −0.19, with do taking the more positive code in all four of its offsets and eo the more negative in all four. The vote's centre therefore follows the data's polarity, the pulse and the slicer's phase, by up to about half a step, rather than the slicer's trip at zero input. The rising and falling sets mirror about the offset only for data that is its own complement in distribution, and PRBS7 through these pulses is not, but we have not found which part of the pattern sets the bias. A vote that counted only samples with two equal neighbours on each side (0, 0, x, 1, 1 and its mirror), tried on a copy of the RTL with the same 16 offsets, made it worse, with a mean miss of +1.31 of a step and 15 of 16 beyond the nearer code. Under the bias the worst miss approaches half a step plus the bias.

The crossed corner at ff with R and C at +10% still missed with this trim. The same bench run with the crossing's header and netlist (as `make crossed-corners` hands them to it, `--cores 1`) gave `trim_miss_steps` 0.760 (seed 4, +2 where +1 lies nearer) against 0.814 before, and a residual of 2.96 mV (seed 1). Seeds 1, 4, 7 and 12 took the farther code, again each time the more positive one.

### Transition samples at two spacings

The bias comes from the pattern. In PRBS7 every bit is the sum modulo 2 of the bits 6 and 7 UI before it, so no window of more than seven bits is the complement of another. Fixing a sample's two neighbours therefore fixes pairs of other bits as well. With the neighbours 2 UI either side, the bits 4 and 5 UI before the sample are unequal in every rising sample and equal in every falling one, and the bits 8 and 9 UI before it the other way round. Where the pulse has post-cursors at those places the two sets spread by different amounts about the data, and their balance point leaves the slicer's trip by an amount that the pulse and the sampling phase set. An inverted line swaps the two sets, which matches the change of sign above. Neighbours 12 UI either side tie other pairs (5 and 11, 6 and 13, 18 and 19 UI before the sample) and shift the balance point by a different amount, at ff on the long channel with the other sign.

We looked for a choice of neighbours with a small shift on all six sets of committed block data before changing the logic. A script of our own (not in the project) ran `BitModel` at CTLE code 2, delay code 2 and tap code 0 through one turn of both interpolators, as the trim does, with the training's noise, jitter and wander. It kept each slicer's summer samples and found the threshold at which each vote is balanced. The table gives that balance point against the slicer's trip in steps of the corner's table, the worst of the four slicers over both polarities of the line, each slicer's figure the mean of four noise seeds (model):

| Neighbours | tt long | tt short | ss long | ss short | ff long | ff short |
|---|---|---|---|---|---|---|
| 2 UI either side (before) | 0.11 | 0.52 | 0.16 | 0.11 | 0.34 | 0.17 |
| 2 and 12 UI, both counted for every sample | 0.16 | 0.13 | 0.05 | 0.05 | 0.06 | 0.12 |

At ff on the long channel the mean over the four slicers moved from +0.22 to −0.02 of a step, and on the inverted line from −0.22 to +0.02. The spread between noise seeds is 0.12 of a step or less for every slicer except on the short channel at tt, where one slicer's balance point moves by 0.44 of a step (standard deviation) from seed to seed, so that column says little. Every single spacing from 2 to 16 UI on either side (64 pairs, two noise seeds), the present one included, left at least 0.29 of a step on one of the twelve sets, 4 UI either side up to 2.6 steps. Counting the two spacings on alternate words, or on alternate interpolator codes, keeps the counters as they are but left up to 1.38 and 0.94 of a step, because each spacing then sees a part of the pattern tied to the word or to the phase. Holding the CTLE at code 0 during the trim with one spacing gave 0.08 of a step at ff on the long channel but 0.57 on the short one (three noise seeds).

`rtl/rx_trim.sv` now counts every sample twice, once with its neighbours 2 UI away and once 12 UI away, into the same rising and falling counts. The word's counts grow to five bits and each slicer keeps its last twelve samples. The counters stay at 15 bits. A sample cannot be rising at 2 UI when the sample 2 UI before it is, nor at 12 UI when the one 12 UI before it is, and with the exclusions between the two spacings a vote of 32,768 samples can hold at most about 30,720 rising (or falling) ones, 15/16 of them, against about 16,400 with PRBS7. The weighed sums can then pass 2^30, so they are compared over all 31 bits. The trim's word clocks, its decisions from the counts and its half step are unchanged.

Own runs with this trim, transistors with the trims from the logic on the model with each seed's own table: the crossing at ff with R and C at +10% as above (`--cores 1`, the crossing's header and netlist), then `benches/slicer.py --corner C --cores 1` at ff, tt and ss, one after another on one core. The earlier figures are those of the half step counted per code (above).

| Figure | ff, R and C +10% | tt | ss | ff |
|---|---|---|---|---|
| trim_miss_steps (seed) | 0.447 (17) | 0.575 (4) | 0.523 (11) | 0.566 (14) |
| Before | 0.760 (4) | 0.575 (4) | 0.497 (6) | 0.734 (1) |
| residual_offset_mv (seed) | 1.65 (2) | 2.12 (13) | 1.96 (6) | 2.20 (7) |
| Before | 2.96 (1) | 2.12 (13) | 1.96 (6) | 2.93 (4) |
| Seeds more than half a step from zero, now / before | 0 / 4 | 1 / 2 | 1 / 0 | 2 / 4 |
| Residual searches | 1 | 1 | 4 | 2 |
| slicer_cpu_s | 327.1 | 219.3 | 225.0 | 263.8 |

At the crossing seeds 1, 4, 7 and 12 now land on the nearer code, and the worst, seed 17, lies 0.45 of a step from zero. At ff the two seeds past half a step took codes on both sides (seed 7 at +0.52, seed 14 at −0.57), where before all four took the more positive code. At tt seed 4 lands as before, at −0.57. At ss seed 11 took the farther code by 0.52 of a step, where before no seed was past half a step. The row's figure at the crossing is now 0.30 of a step inside the project's 0.75.

The other three crossings ran the same way afterwards (own runs, `--cores 1`, transistors with the trims from the logic on the model). The earlier figures are those of the crossed-corner table, from the pooled half step on the circuits of 603f184.

| Crossing | ss, 0 °C | ff, 85 °C, 0.665 V | ss, R and C −10% |
|---|---|---|---|
| trim_miss_steps (seed), now / before | 0.530 (1) / 0.608 | 0.496 (4) / 0.560 | 0.519 (2) / 0.620 |
| residual_offset_mv (seed), now / before | 1.88 (3) / 2.32 | 1.60 (15) / 2.21 | 1.94 (6) / 2.52 |
| slicer_cpu_s | 289.4 | 259.5 | 234.3 |

We also trimmed 16 offsets placed 0.35 to 0.65 of a step between codes −9 and −8, −3 and −2, 2 and 3, and 7 and 8 of the nominal table, four a training (`train()` stopped at word clock 34,040, model, nominal table), with `rtl/rx_trim.sv` as in b19c327 (before) and with both spacings (now):

| Block data | Mean miss, before / now (steps) | Worst miss, before / now | Past half a step, before / now | More positive code, before / now |
|---|---|---|---|---|
| ff, long channel | +0.38 / −0.00 | 0.65 / 0.45 | 6 / 0 of 16 | 14 / 8 of 16 |
| ff, long channel, inverted line | −0.50 / +0.06 | 0.65 / 0.55 | 8 / 1 of 16 | 0 / 9 of 16 |
| tt, short channel | +0.13 / +0.19 | 0.65 / 0.65 | 6 / 5 of 16 | 10 / 11 of 16 |

On the short channel at tt the trims barely moved (13 of 16 codes the same), which fits the scatter of the balance point there.

### One trim engine

`rtl/rx_trim.sv` is one engine that trims the slicers in turn (de, do, ee, eo) with one set of counters, products and comparison. The four engines before it held 1,749 of the logic's 2,742 flip-flops and ran side by side once after each start. Each slicer still gets the sign, six magnitude bits and the half step, and every vote still covers one whole turn of the interpolators, so the vote and its rising and falling sets are as described above. What changed is the dwell:

- The sign and the six bits turn at 8 word clocks a code, so each vote takes 4,096 samples of the slicer, an eighth of a vote before.
- The half step is as before. It turns at 64 word clocks a code and alternates its two codes every half code, with 8 word clocks blanked after each change, so each code is counted on 12,288 samples.

A search vote can be that coarse because the half step mends its errors. A vote that errs near its trial code leaves the lower bits to end on that code or the one below it, and the half step then weighs that code against its neighbour, so the trim still ends on the nearer code when the trip lies within half a step of the trial. Only the half step has to be precise.

| Part of one slicer's trim | Word clocks |
|---|---|
| Sign and six bits, each a settle, one turn at 8 a code and the weighing | 7 × (16 + 512 + 15) |
| Half step: a settle, one turn at 64 a code and the weighing | 16 + 4,096 + 15 |
| Half step's comparison | 57 |
| One slicer | 7,985 |
| Whole trim | 31,940 |

The done pulse comes on the word clock after the last of these. The benches keep the trim's length as a formula (`TRIM_WORD_CLOCKS` in `benches/slicer.py` and `tests/logic/closed_loop.py`), with a separate `TRIM_START` for the word clocks from the training's start to the trim's, 0 today. The engine's outputs behave as follows:

| Output | Behaviour |
|---|---|
| under_trim[3:0] | the one slicer (de, do, ee, eo) whose threshold the engine drives, 0 when idle; the data pair and the edge pair are never under trim together |
| threshold | the slicer under trim on its trial code, a finished slicer on its result and a slicer not yet started on code 0 |
| result, saturated | each slicer's code and flag from the end of its own half step |
| done | one pulse when eo is done |
| start | restarts the trim from de with every code at 0, in any state |

`tests/test_trim.py` runs the engine alone in Icarus (`tests/logic/trim_tb.sv`, four offsets on a noisy two-level signal, a second start 9,000 word clocks after the first). It checks the order, one slicer at a time, the codes on the other slicers, a single done pulse, the length from the second start and the nearest code for each offset.

Yosys 0.69 with slang (`read_slang rtl/*.sv --top rx_logic; synth -top rx_logic -flatten; stat`, counting the `$_DFF*` and `$_SDFF*` cells) gives these counts:

| Synthesis | Flip-flops before | Flip-flops now | Cells before | Cells now |
|---|---|---|---|---|
| rx_logic | 2,742 | 1,460 | 24,469 | 11,818 |
| rx_trim alone | 1,749 | 465 | 17,249 | 4,538 |

We tried the structures below before this one. The column for the model comes from a script of our own (not in the project) that rebuilt each of the 20 seeds' own tables from the tt run's raw trips and gain ratios on the block data's table, ran the bench's five trainings stopped after the trim, and repeated that with other seeds of the model's noise (model). The five trainings of a run share their noise draws, so one slicer position can miss in several seeds at once.

| Structure | Trim (word clocks) | Worst `trim_miss_steps` at tt, model seeds 1, 2, … | Slicer bench, tt / ss / ff |
|---|---|---|---|
| Four engines, all votes at 64 a code (before) | 33,085 | 0.563, 0.636, 0.636, 0.582 | 0.575 / 0.523 / 0.566 (above) |
| One engine, all votes at 16 a code; the sixth bit's vote reused as one code of the half step and the other counted in a turn of its own | 33,940 | 0.714, 0.582, 0.582, 0.563, 0.636, 0.582 | 0.712 / 0.505 / 0.577 |
| The same at 32 a code | 66,756 | 0.582, 0.714, 0.714, 0.636 | not run |
| Search at 16 a code, the sixth bit and the half step at 32, with the sixth bit's vote reused as in the second row | 42,180 | 0.563, 0.582, 0.582 | not run |
| Search at 8, the sixth bit and the half step at 32 | 29,892 | 0.694, 0.582, 0.582 | not run |
| Search at 4, the sixth bit and the half step at 32 | 23,748 | 0.995, 0.708, 0.708 | not run |
| Search at 8, half step as before (the engine) | 31,940 | 0.636 at all of seeds 1 to 6 | 0.579 / 0.585 / 0.577 |

With the half step's two codes counted in turns of their own, a slow drift of the sampling phase between the two turns counts against one of them. The model's transmitter wanders by 1.5 ps with a period of 32,768 UI. A turn at 64 word clocks a code spans two periods, and a turn at 16 half of one. In the second row at model seed 1, eo took the more negative code at seeds 8, 12 and 20, and with the wander off the same run missed by at most 0.582. The codes of the half step as before alternate every 32 word clocks, so both see the same drift. The search at 4 word clocks a code errs by more than half a step (seed 14 missed by 0.995).

The slicer bench with this engine was run as `benches/slicer.py --corner C --cores 1 --out /work/runs/trim/final/slicer` at tt, ss and ff side by side (own runs, transistors with the trims from the logic on the model with each seed's own table). The earlier figures are those of both spacings (Transition samples at two spacings), and the second row of the table above was the same command on that row's engine (`--out /work/runs/trim/slicer`).

| Figure | tt | ss | ff | Before, tt / ss / ff |
|---|---|---|---|---|
| residual_offset_mv (seed) | 2.37 (15) | 1.96 (6) | 2.08 (2) | 2.12 / 1.96 / 2.20 |
| trim_miss_steps (seed) | 0.579 (15) | 0.585 (17) | 0.577 (2) | 0.575 / 0.523 / 0.566 |
| offset_before_mv (seed) | 76.06 (13) | 78.55 (13) | 74.03 (13) | the same |
| Seeds more than half a step from zero | 2 | 2 | 2 | 1 / 1 / 2 |
| Residual searches | 2 | 3 | 2 | 1 / 4 / 2 |
| slicer_cpu_s | 222.5 | 256.4 | 244.8 | 219.3 / 225.0 / 263.8 |

The rows hold at every corner with about 0.17 of a step to spare on `trim_miss_steps`. At ss seed 17 took code +5 where +6 lies 0.41 of a step from zero, and seed 8 now lies 0.52 of a step from zero. The logic bench's trimming cases (`benches/logic.py --jobs 2 --only dr1_trained_twice dr2_offsets_trimmed dr2_calibration_beyond_reach dr7_no_input`, model) passed with the best codes in `dr2_offsets_trimmed` (10, 0, −3, −7) and `dr7_no_input` (−3, 5, −1, 2), and a whole training took 74,475 word clocks in `dr2_offsets_trimmed`.

### Failing copies

Two patched copies of the project ran the bench at ss (own runs, transistors with the trims from the logic on the model):

- The model on the corner's nominal table, the second search's trip ignored: residual 10.48 mV (seed 13, trim −22), over the 10 mV limit.
- `rtl/rx_trim.sv` without the half step (as in f3af35b), own tables kept: residual 3.20 mV (seed 14), `trim_miss_steps` 0.88 against 0.59 with the half step.

The own tables alone bring the residual inside its limit, and the half step shows in `trim_miss_steps`.

### What sets the residual

- **Quantisation.** With the half step the trim lands on the nearer of the two codes around the trip. On each seed's own table the model's trip at the trim code lies within 0.66 of a step of zero in all 60 seed and corner pairs, and more than half a step in 2 / 1 / 3 of the 20 seeds at tt / ss / ff. It keeps the raw offset's sign in 28 of the 60. The half-step vote sees the average of the two codes' votes, which is not exactly the vote of the midpoint, so near a tie it can take the farther code by up to about 0.16 of a step (seed 16 at ff: 0.35 of a step at code −5 against 0.65 at −6, where it landed).
- **The seed's own table between its two trips.** The table is the nominal shape scaled through code 0 and one more code. Where the trim lands on a code that was not searched, the residual also carries the seed's departure from that shape. In the 9 residual searches the trip lay within 0.23 mV of the seed's table, which is about the resolution of the search.
- **The mismatch decks' step.** Up to about 1 mV at 1 ps against finer steps (above). The second search and the residual search run in different transients, so a seed's table and its residual can differ by that much.
- **Before.** The trim used the corner's nominal table and the seven-vote approximation, which gave 6.47 / 10.37 / 9.45 mV. Seed 13 has 1.15 times the table's gain, so the nominal table's code −22 at ss overshot by 10.4 mV. Its own table gives −19 and a residual of +1.28 mV.

### Cost

CPU seconds of the whole bench, ngspice and the logic together: 497.1 / 432.6 / 558.4 at tt / ss / ff. Today's bench, from f3af35b in a copy, took 548.2 CPU s at ss on the same machine between these runs and printed the same 10.37 mV. ngspice's own times of the decks were:

| Deck | tt | ss | ff | Slicers × cycles |
|---|---|---|---|---|
| raw, and the retry of seed 13 | 202 + 12 | 192 + 7 | 228 + 10 | 21 × 12, 1 × 14 |
| second search | 152 | 108 | 140 | 18 / 18 / 20 × 8 |
| residual search | 13 | 24 | 24 | 2 / 4 / 3 × 8 |
| table: reference operating points and two ramp decks | 47 | 48 | 116 | |

The five stopped trainings took the rest. The second search replaces the residual deck for most seeds, because the code it picks is where the trim lands in 48 of the 56 seeds searched, and code 0 needs no search. Split over two transients side by side, the same searches at ss took 1.06 (raw) and 1.31 (second search) ngspice seconds a slicer and cycle, against 0.76 and 0.75 in one transient, so every step of searches is one transient.

### Open items of this bench

- The mismatch decks' step error of up to about 1 mV at 1 ps. 0.5 ps would bring it to about 0.25 mV at twice the transients' cost.
- The trim's vote is still centred a little off the slicer's trip with PRBS7, by up to 0.16 of a step on the committed block data with both spacings (model, above). The trim on PRBS31, which missed by up to 5.35 steps with one spacing (logic note), has not been tried with two.
- Not run: doubled wire loads (`--wscale 2` is accepted), whole trainings with the half step (`--full-training`), and the closed-loop trim on transistors.

In the CI runs of d4872eb and 44da1b2, with the trim after the signal detect, the slicer bench gave `residual_offset_mv` 2.12 / 1.96 / 2.82 mV and `trim_miss_steps` 0.575 / 0.497 / 0.693 at tt / ss / ff (transistors, trims from the logic on the model). The ff figure lies 0.057 of a step under the row's 0.75, against 0.577 in the own run before the detect went ahead of the trim. The detect moves the trim's votes by 1,042 word clocks against the model's transmitter wander, but we have not checked that this accounts for the change. It is the row with the least margin in the slicer bench.

With the break-before-make output stage (Design problems and fixes) the rows hold at every corner. Own runs of `signoff sim signoff/rxlane.toml slicer --corner C` for C = tt, ss and ff, one after another with two ngspice runs at most (transistors, trims from the logic on the model):

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| trim_range_mv | 236.10 | 222.26 | 252.63 | at least 40 |
| trim_step_mv | 3.767 | 3.551 | 4.028 | at most 6 |
| residual_offset_mv (seed) | 2.12 (13) | 1.94 (8) | 2.82 (10) | at most 10 |
| trim_miss_steps (seed) | 0.575 (4) | 0.536 (17) | 0.693 (10) | at most 0.75 |
| offset_before_mv (seed) | 76.47 (13) | 79.05 (13) | 74.03 (13) | reported |
| Gain, reference to threshold; check at −42 | 1.0340; −0.48 mV | 1.0257; −0.06 mV | 1.0532; +0.60 mV | check within 1 mV |
| delvtrand_check_shift_mv | −49.86 | −49.84 | −49.66 | 25 to 75 in size |
| slicer_cpu_s | 330.2 | 289.8 | 311.4 | |

Reach, step, gain, check and the delvtrand shift are those of the former output stage to the digits given (Results), since the trip does not depend on the stage behind the latch. The worst raw offsets moved by up to 0.5 mV, about the search's ±0.25 mV placement plus the mismatch now drawn on smaller output devices. Against the CI runs above, the ss residual moved by 0.02 mV and the ss miss by 0.04 of a step, and tt and ff are unchanged.

## Design problems and fixes

- A NAND set-reset latch on `latp`/`latn` loaded them differently with the latch state. A ±10 mV alternating input left `q` stuck at the old decision. We moved the latch behind inverters, whose input capacitance does not depend on the state.
- With the `q` pull-ups gated straight from `latp`/`latn`, the pull-up with a high output has no drain-source voltage and a larger gate capacitance. Decisions alternated over a 2 mV band at the trip. An inverter (`setb`, `resetb`) now drives each pull-up, and the slow ramps show no alternation at any corner.
- The extra inverter raised clock to q to 26.5 ps at 10 mV. We scaled the StrongARM by 1.5 and skewed the inverters, which brought it to 21.7 ps. Power stays far inside its budget.
- The DAC legs were first driven by the NAND2 outputs, whose pull-up resistance depends on the sign input in the neutral state. The code-0 trip moved by 0.15 mV with the sign, and the step from −1 to 0 grew to 4.08 mV. Inverters now drive every leg.
- In the first version the reference common mode was 0.75·vdd and the bench held the input at 0.525 V at every corner. At ss the reference sat 26 mV below the input, the threshold pair had less gm than the main pair, and the reach fell to 188 mV against 224 mV with matched common modes. That is about 0.6% of threshold gain for each mV of common-mode difference. The reference then moved to 0.78·vdd, from the summer's bench with a diode reference.
- In the lane the summers are fed from the bias block, and their output sits at 0.80·vdd, so a 0.78·vdd reference was 14 mV low at ss and 17 mV low at ff. The trip bench with the input at the summer's level (0.533 V at ss, 0.5905 V at ff, codes 0, ±1, 31, 32 and ±63) gave a reach of 202.0 mV at ss and 222.8 mV at ff with the old reference, against 221.8 and 250.5 mV with matched common modes. The divider now sets 0.80·vdd, and the same run at ff gave 246.9 mV with a largest step of 3.92 mV.
- A 3.68 mV DAC step gave a 4.02 mV threshold step at ff. We lowered it to 3.64 mV.
- In the bench, a trip that fell exactly on the edge of two search windows made them alternate forever, because the first decisions of a run sit slightly off the settled trip. The next window is now centred on the old edge.
- The residual offset missed its 10 mV at ss (10.37 mV, seed 13, raw offset 78.6 mV, trim −22). The logic trimmed on the corner's nominal table while seed 13's gain is 1.15 times it, and the seven-vote approximation stopped on the last code short of the trip, up to 0.97 of a step from zero. We added the half-step vote to `rx_trim` and gave the model each seed's own table from a second search. Own runs of `benches/slicer.py --corner ss`, transistors with the trims from the logic on the model:
  1. Second search at the code the nominal table names, each step of searches split over two transients: 2.46 mV (seed 13), 678.5 CPU s, 9 residual searches.
  2. Second search at the code that the seed's pair draws suggest: 2.21 mV (seed 6), 653.0 CPU s, 4 residual searches.
  3. Each step of searches in one transient, and ±6 mV around predicted trips: 1.96 mV (seed 6), 432.6 CPU s, 4 residual searches. This is the bench described above.
- At ff with R and C at +10% `trim_miss_steps` missed the project's 0.75 (0.814, then 0.760 with the half step counted per code), because four seeds took the farther of their two codes, each time the more positive one. The vote's neighbours 2 UI either side fix pairs of PRBS7 bits that the pulse's post-cursors weigh, so the rising and falling sets do not mirror about the trip. The vote now also counts every sample with its neighbours 12 UI away, and the crossing gave 0.447 of a step (Transition samples at two spacings).
- With equal drivers (8-fin pull-ups, 6-fin pull-downs) the falling output led by about 4 ps, because the pull-up's gate comes one inverter later, and `q` and `qb` crossed at 0.23 to 0.32 of vdd. The tap pair of the summer, gated from them, was then nearly off on both sides at each crossing, and with its fb pins on the slicer cell its DAC cells fell 108.1 mV under vdssat at ss. The drivers now break before they make, with 12-fin pull-ups and 1-fin pull-downs. The outputs cross at 0.75 to 0.81 of vdd and the cells keep 56.0 mV at ss. The fall is slower, which the deserialiser sees (DFE loop at ss, below). Own runs of `benches/summer_tap.sp` at ss with copies of the cell (transistors):

| Output stage | Crossing (fraction of vdd) | DAC cell margin under switching (mV) | Tap overshoot (%) | Rising q at vdd/2 after clk (ps) | Falling q at vdd/2 after clk (ps) |
|---|---|---|---|---|---|
| 8-fin pull-ups, 6-fin pull-downs (before) | 0.23 / 0.32 | −108.1 | 12.6 | 27.5 | 23.9 |
| 12-fin pull-ups, 2-fin pull-downs | 0.58 / 0.67 | −24.6 | 6.7 | 26.4 | 30.2 |
| 12-fin pull-ups, 1-fin pull-downs, 2-fin keeper nmos | 0.73 / 0.78 | 48.3 | 3.4 | 26.4 | 33.3 |
| 12-fin pull-ups, 1-fin pull-downs (now) | 0.75 / 0.81 | 56.0 | 2.6 | 26.0 | 35.2 |

The crossing is the level of `fbp` where `fbp` and `fbn` cross, for the rising and the falling decision. The edge times are taken on the deck's `q` with the summer's tap gate, a deser4 and the wire loads on it, and the deck's clock has about 25 ps edges.

- At ff, 85 °C and 0.665 V the whole lane's operating point warns of a singular matrix at the keeper of the odd edge slicer. At the operating point every slicer sits at its StrongARM balance point (`latp` = `latn` = 0.350 V with its clock at 0.469 V) and both outputs are pulled up to 0.617 V, so the keeper holds neither state. The warning comes from the first Newton attempts, and the lane's stall at that crossing also came with the slicer keepers cut (36 ps in 60 CPU s), so it does not lie in the output stage (converter note, Design failures).

## Open items

- At every decision that repeats the last one, the high output dips by about 35 mV for a few ps, about 24 ps after the clock edge, and rises 20 mV above vdd once the clock falls, with either output stage (summer deck at ss, transistors). The summer output moves by up to 3.6% of the tap step at ss and 4.8% at ff (summer note). We have not traced which devices cause the dip and the rise.
- The reach misses ±250 mV at tt (236.1 mV) and ss (222.0 mV). The DAC is referenced to vdd, so its step and its reach both follow the ±5% supply. With 63 steps of at most 4 mV the reach cannot exceed 252 mV, which leaves less than 1% for the supply and the comparator gain together. We kept the step limit at every corner, which protects the residual offset, and gave up reach at the low supply. The reach at ss still covers the 178 mV data level that the review expects there plus 40 mV of offset. Meeting both needs a supply-independent reference, for example a current DAC from a bias port, which changes the port list.
- The largest step at ff is 4.010 mV. It is an average over codes 16 to 31 and −31 to −16, within the ±0.007 mV uncertainty of that estimate. Every directly measured step at ff is 3.98 mV or less.
- The reference follows the summer only while the summer's tails come from the bias block. With a 2-fin bench diode in place of the bias block the delay deck puts the summer output 9.5, 16 and 4 mV lower at tt, ss and ff, which would raise the threshold gain by up to about 10% at ss.
- Not run: doubled wire loads (`wscale = 2`), a temperature sweep of the trip at the slow process, the trip at the summer's own common mode at tt and ss (run at ff only, above), and power with PRBS data rather than alternating data.

## Threshold reach against the plan

The plan asks for a reach of at least ±250 mV in steps of at most 4 mV at every corner, so that the edge slicers can serve as error slicers (DR8). With a sign and six bits of magnitude the reach is 63 steps, so those two figures together need every corner's step between 3.97 and 4.00 mV. The step moves with the corner, 3.55 mV at ss to 4.03 mV at ff (the table above), about 13%, so no single DAC scale meets both at every corner: scaled up for 250 mV at ss, the ff step would be 4.5 mV. We keep the present scale, and the reach stays on the pending list (`dr8_slicer_reach`) with its best figure, 222.3 mV at ss.

### What the error slicers need

An edge slicer used as an error slicer trips at its trim code plus dlev, so the code it needs is the data level over the step plus its own offset over the step. The data level that sign-sign LMS settles dlev on is the median of the summer output on bits decided one, which is the main cursor once the tap cancels h1. We took it from the committed block data in `tests/cases` (model, pulses fitted to transistor PRBS7 runs): the main cursor at the sampling instant is the pulse's peak, and a seeded ±1 sequence through the pulse gives the median with and without h1.

| Figure (mV) | tt | ss | ff |
|---|---|---|---|
| Main cursor at the trained codes, 16 dB channel | 94.1 (CTLE 3, delay 2) | 60.1 (CTLE 2, delay 0) | 99.7 (CTLE 3, delay 2) |
| Main cursor at the trained codes, 5 dB channel | 99.9 (CTLE 0, delay 2) | 71.1 at CTLE 0, not trained here | 128.5 (CTLE 1, delay 2, as in the logic's DR8 case) |
| Largest data level over every CTLE and delay code, 16 dB / 5 dB | 97.0 / 135.7 | 70.7 / 110.4 | 102.6 / 140.2 |
| Worst offset before trim, 20 seeds (Results) | 76.1 | 78.5 | 74.0 |
| Largest level plus worst offset | 211.7 | 188.9 | 214.2 |
| Reach of the present DAC, `trim_range_mv` | 236.1 | 222.3 | 252.6 |
| Room left | 24.4 | 33.4 | 38.4 |

The largest level comes at CTLE code 3 and delay code 0 on the 5 dB channel, a code the logic does not train there; it bounds every trained code. In codes the worst case is 36 codes of level and 20 codes of trim at tt, 56 of the 63. The present DAC therefore covers the data level that the model gives at every corner, with the worst of the 20 seeds' offsets on top, with 24 mV to spare at tt. The review's 93 to 178 mV at ss came from the reviewers' own model, while the committed block data give at most 110 mV at ss. The 250 mV of the plan is more than the model's data levels need. An offset beyond about 100 mV (3.9σ of the 26 mV rms above) would use up the room at tt.

### Attempts on the threshold DAC

Four DAC changes were tried on copies of the cell. The fourth was first worked out from the figures of the second and third. The DAC figures come from operating points of the cell with its clock low (differential reference at codes 0, 1, the major carries and the ends), and the threshold figures from `benches/slicer_trip.py`, copied to take another netlist and the wider code, at fewer codes than the bench's own list (own runs, transistors). The reference common mode sets a bound on both. The legs sit at vdd/2 and the node must sit at 0.80·vdd, so the pull-up to vdd needs at least 1.5 times the legs' conductance. With n magnitude bits and no pull-down the DAC step is then at most vdd/(5·(2^n − 1)), 4.44 mV at 0.70 V for six bits and 2.20 mV for seven.

1. A seventh magnitude bit. Bit 6 has half legs of 50 kΩ with 16-fin switches, the sign moves to a new pin `thr7`, and the divider becomes 8.40 kΩ to vdd alone, so the common mode stays at 0.80·vdd and the node at 5.04 kΩ. The DAC step is 2.21 / 2.10 / 2.32 mV at tt / ss / ff. Thresholds at codes 0, ±1, 63, 64 and ±127 give a reach of 287.4 / 270.9 / 304.4 mV and a largest step of 2.271 / 2.135 / 2.415 mV (1 to 63 averaged, 63 to 64 measured), monotonic, with the step from 63 to 64 at most 1.4% under its neighbours. On these codes it meets DR8 at every corner. By hand, the DAC's static power rises from about 20 µW to about 31 µW a slicer. It needs an eighth threshold pin on every slicer and in `rx_lane.sp`, a sign and seven bits through the logic (trim, dlev, `dlev_max`, the CODES register), 255 codes in the model's threshold table and in the slicer benches, and new block data, so it is not landed.
2. A reference that tracks the corner, with six bits. A stack of 1-fin PMOS devices, gates at vss, joins `refp` and `refn`. In triode it passes a current in proportion to the differential voltage, since the two nodes sit symmetrically about the common mode, and its conductance at the reference's common mode is 0.67 / 1.40 of its tt value at ss / ff, so it shunts more of the DAC at ff. The divider becomes 16.93 kΩ to vdd alone. Stacks of 6, 8 and 12 devices gave DAC steps (average over 63 codes) of 3.23 / 3.30 / 3.18, 3.47 / 3.49 / 3.45 and 3.74 / 3.70 / 3.78 mV at tt / ss / ff, against 3.62 / 3.44 / 3.81 mV for the present DAC. The spread of the DAC step falls from 11% to 1 to 4%, but the shunt spends the step: the 12-device stack reaches 243.4 / 238.7 / 249.0 mV at tt / ss / ff with a largest step of 3.864 / 3.793 / 3.956 mV (thresholds at codes 0, 31, 32 and ±63, spans averaged; the major carry gives 3.864 / 3.689 / 3.950 mV). That is a 4% spread in place of 13%, 7 and 16 mV more reach at tt and ss, and still under 250 mV at every corner. A gate above vss does not help, since at the ss corner's 85 °C the device's conductance rises near threshold (0.30·vdd on the gate gave 0.71 / 1.45 of tt). Within six bits the bound above and the 0.8% of step spread that 3.97 to 4.00 mV allow were not both met by this cell.
3. The present six bits at their largest step, with the pull-down removed and 16.93 kΩ to vdd. The DAC step is 4.43 / 4.20 / 4.65 mV at tt / ss / ff (operating points only), and with the present table's comparator gain the threshold step is about 4.58 / 4.31 / 4.90 mV for a reach of about 288 / 272 / 309 mV. The reach is met and the step is past 4 mV at every corner.
4. A tracking shunt sized to equalise the threshold step, worked from the figures of attempts 2 and 3 and then checked on a copy of the cell. With the largest DAC of attempt 3 and a shunt of N devices, the DAC step of attempt 2 fits 4.43 / 4.20 / 4.65 mV divided by 1 + a·s, with a = 2.22/N at tt and s = 0.733 / 1 / 1.250 at ss / tt / ff. The fit holds all nine DAC steps of attempt 2 to within 0.01 mV. Times the comparator gains of the Results (1.0257 / 1.0340 / 1.0532 at ss / tt / ff), the threshold step is the same at ss and ff for a = 0.328 (N = 6.8), and it is then 3.47 / 3.45 / 3.47 mV, a reach of 217 to 219 mV. The measured stacks bracket that point: 6 devices give threshold steps of 3.39 / 3.34 / 3.35 mV and 8 give 3.58 / 3.59 / 3.63 mV at ss / tt / ff. A copy with a stack of 7 (1-fin pmos in series from `refp` to `refn`, gates at vss, with the divider of attempt 3; own runs of `benches/slicer_trip.py --codes 0,31,32,63,-63` at tt, ss and ff through the signoff environment with the copy as netlist, transistors) reaches 219.2 / 220.0 / 220.1 mV at tt / ss / ff with a largest step of 3.489 / 3.500 / 3.502 mV, monotonic, so the step now moves by 0.4% over the corners, against 13% for the present DAC. The shunt removes the spread by taking 19 to 29% of the step, and the largest DAC is set by the 0.80·vdd common mode, so a step between 3.97 and 4.00 mV at every corner needs about 14% more gain from reference to threshold. Only a threshold pair larger than the main pair gives that (about 14 fins against 12), which gives up the cancelled curvature that keeps the threshold linear to ±250 mV. With the step held to 4 mV at ff and no shunt, the reach at ss is at most 63 × 4.00 × 4.308/4.897 = 222 mV, which is where the present DAC stands. With six bits under the 0.80·vdd reference the plan's 250 mV is therefore out of reach at ss by about 28 mV. The seventh bit (attempt 1) or a reference that does not follow vdd and the process is needed.

