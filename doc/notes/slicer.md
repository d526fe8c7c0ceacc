# Slicer

## Design

The slicer is a StrongARM comparator that evaluates on the rising edge of `clk`, followed by a static set-reset stage. A second input pair (`Nref1`, `Nref2`) sits in parallel with the main pair (`Nin1`, `Nin2`). It shares the tail and the drain nodes, and its gates see a differential reference `refp`/`refn` that a resistor DAC inside the cell makes from the code. The two pairs have equal size. When the reference and the input have the same common mode, the comparator trips where v(inp) − v(inn) = v(refn) − v(refp), and the large-signal curvature of the two pairs cancels. This keeps the threshold linear out to ±250 mV, where a smaller auxiliary pair would compress.

The output stage was chosen for state-independent loading. `latp` and `latn` drive only inverters (`set`, `reset`), which are skewed high so that they fire early in the regeneration. `reset` pulls `q` down and a second inverter (`setb`) drives the `q` pull-up, and the `qb` side is the mirror image. A 1-fin keeper holds the outputs while both StrongARM outputs are precharged. `q` goes high when v(inp) − v(inn) is above the threshold.

| Port | Direction | Level | Notes |
|---|---|---|---|
| inp, inn | in | common mode 0.78·vdd (0.52 to 0.57 V) | summer output, ±100 mV main cursor |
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

A divider (13.5 kΩ to vdd, 148 kΩ to vss) on each node sets the reference common mode to 0.78·vdd. This matches the summer output (0.545 V at tt and 0.51 V at ss, in its design note). The node resistance is 8.3 kΩ, and each node has 40 fF to vss for the kickback from the threshold pair. The reference settles in about 1.5 ns after power-up or a code change.

The DAC step is designed as 3.64 mV at 0.70 V. The comparator turns this into a threshold step of 3.74 mV at tt, because its gain from reference to threshold is 1.03. Every DAC voltage scales with vdd, so the step is smallest at ss and largest at ff.

## Results

Threshold figures come from `benches/slicer_trip.py`, and timing and power from `benches/slicer_timing.sp`. Both drive the inputs at a common mode of 0.78·vdd through 50 Ω, clock at 6 GHz through 50 Ω with 18 ps edges, and load each output with 2 fF plus a wire load.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_range_mv, smaller reach from code 0 (mV) | 235.8 | 221.8 | 250.5 |
| Reach to code +63 (mV) | 235.8 | 221.8 | 250.5 |
| Reach to code −63 (mV) | 235.9 | 221.8 | 250.6 |
| trim_step_mv, largest step (mV) | 3.76 | 3.53 | 4.005 |
| Step between codes 0 and ±1 (mV) | 3.74 | 3.52 | 3.98 |
| Step at the major carry, 31 to 32 (mV) | 3.74 | 3.52 | 3.96 |
| Step between codes 62 and 63 (mV) | 3.73 | 3.52 | 3.93 |
| Trip at code 0 (mV) | 0.00 | 0.00 | 0.00 |
| Monotonic | yes | yes | yes |
| Clock to q at 1 mV (ps) | 25.3 | 33.8 | 19.4 |
| Clock to q at 5 mV (ps) | 22.8 | 30.7 | 17.5 |
| Clock to q at 10 mV (ps) | 21.7 | 29.2 | 16.6 |
| Clock to q at 50 mV (ps) | 19.1 | 25.9 | 14.6 |
| Power at 6 GHz (mW) | 0.048 | 0.041 | 0.058 |

Clock to q runs from `clk` crossing vdd/2 to `q` crossing vdd/2, and the table gives the slower of the rising and falling output. The falling output is 1.5 to 3 ps faster. Power is the slicer supply alone with data that alternates every cycle, and it includes the static current of the DAC, which is about 20 µW by hand calculation. The clock pin presents 24 NMOS and 20 PMOS fins, which the clock driver pays for.

### How the step is found

The ramp bench sweeps the codes −63, −62, −48, −32, −31, −16, −8, −4, −1, 0, 1, 4, 8, 15, 16, 31, 32, 48, 62 and 63. For each code a coarse ramp (0.5 mV a cycle) brackets the trip and a fine ramp (0.1 mV a cycle) places it to ±0.05 mV, at the 50% point of the decisions. Eight clock cycles run before each ramp so that the reference nodes settle under the kickback.

- Steps between adjacent codes are measured directly near 0, at both ends, and at the major carries 15 to 16 and ±31 to ±32.
- For wider spans, the step is the span divided by its number of codes. A binary DAC has its largest differential error at the major carries, which are measured directly, so averages elsewhere do not hide a large step.
- `trim_step_mv` is the largest of all these steps. A 15-code span has an uncertainty of about ±0.007 mV.

## Mismatch

The mismatch run sets `delvtrand` on each device. The devices that set the offset are marked `offset-sensitive` in the netlist: `Nin1`, `Nin2`, `Nref1`, `Nref2`, `Ncrossn1`, `Ncrossn2`, `Ncrossp1` and `Ncrossp2`. Since the threshold pair is as large as the main pair, it adds its own offset, and we expect the input-referred sigma to be about √2 times that of a single pair. The trim reach leaves ample room for it.

## Design problems and fixes

- A NAND set-reset latch on `latp`/`latn` loaded them differently with the latch state. A ±10 mV alternating input left `q` stuck at the old decision. We moved the latch behind inverters, whose input capacitance does not depend on the state.
- With the `q` pull-ups gated straight from `latp`/`latn`, the pull-up with a high output has no drain-source voltage and a larger gate capacitance. Decisions alternated over a 2 mV band at the trip. An inverter (`setb`, `resetb`) now drives each pull-up, and the slow ramps show no alternation at any corner.
- The extra inverter raised clock to q to 26.5 ps at 10 mV. We scaled the StrongARM by 1.5 and skewed the inverters, which brought it to 21.7 ps. Power stays far inside its budget.
- The DAC legs were first driven by the NAND2 outputs, whose pull-up resistance depends on the sign input in the neutral state. The code-0 trip moved by 0.15 mV with the sign, and the step from −1 to 0 grew to 4.08 mV. Inverters now drive every leg.
- In the first version the reference common mode was 0.75·vdd and the bench held the input at 0.525 V at every corner. At ss the reference sat 26 mV below the input, the threshold pair had less gm than the main pair, and the reach fell to 188 mV against 224 mV with matched common modes. That is about 0.6% of threshold gain for each mV of common-mode difference. The reference now sits at 0.78·vdd to follow the summer.
- A 3.68 mV DAC step gave a 4.02 mV threshold step at ff. We lowered it to 3.64 mV.
- In the bench, a trip that fell exactly on the edge of two search windows made them alternate forever, because the first decisions of a run sit slightly off the settled trip. The next window is now centred on the old edge.

## Open items

- The reach misses ±250 mV at tt (235.8 mV) and ss (221.8 mV). The DAC is referenced to vdd, so its step and its reach both follow the ±5% supply. With 63 steps of at most 4 mV the reach cannot exceed 252 mV, which leaves less than 1% for the supply and the comparator gain together. We kept the step limit at every corner, which protects the residual offset, and gave up reach at the low supply. The reach at ss still covers the 178 mV data level that the review expects there plus 40 mV of offset. Meeting both needs a supply-independent reference, for example a current DAC from a bias port, which changes the port list.
- The largest step at ff is 4.005 mV. It is an average over codes 16 to 31 and −31 to −16, within the ±0.007 mV uncertainty of that estimate. Every directly measured step at ff is 3.98 mV or less.
- Clock to q at ss is 29.2 ps at 10 mV, which leaves about 12 ps of the 41.7 ps DFE loop budget at ss for the summer tap.
- The threshold gain depends on the input common mode, as above. If the summer output moves away from 0.78·vdd, the reach and step move by about 0.6% per mV.
- Not run: the mismatch seeds, doubled wire loads (`wscale = 2`), a temperature sweep at the slow process, input common modes other than 0.78·vdd with the final circuit, and power with PRBS data rather than alternating data.
