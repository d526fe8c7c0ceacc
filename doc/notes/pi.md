# Phase interpolator

The interpolator is a current-mode design with resistor loads. Mux A holds four NMOS pairs, one for each even phase, and mux B four pairs for the odd phases. Because ck(k) and ck(k+4) are complementary, a pair for phase k has ck(k) on the device that pulls outn and ck(k+4) on the one that pulls outp, so outp follows the selected phase. The pair for ck4 is the same pair as for ck0 with its gates swapped, which keeps the polarity switch out of the output.

Each mux has one select switch under every pair (`sela`/`selb` on its gate, through 20 kOhm), and the selected pair's sources reach the mux tail node through it. Eight unit cells feed the two tail nodes. A cell has one tail on each mux, 12 fins each, and the gate of the idle one is pulled to vss. The gate drivers are inverters whose high supply is `vbn`, so a cell is steered without a switch in series with its tail, and an NMOS pass device from `vbn` on each gate speeds its rise. A cell whose `wb` bit is 1 feeds mux B. A 4-fin bleed tail on `vbn` under each mux keeps an empty mux's tail node near its working level. The stack from vdd is load, pair, select switch and tail, the shortest stack that still selects the phase at the pair. The select resistors, the pass devices and the bleed tails are there for code changes (Code steps).

We drive the select switches rail to rail and size them for deep triode (128 fins, 50 to 60 mV at the full current). The input pairs are 64 fins so that the pair source stays high enough for the tail at ss. The loads are 250 Ohm, which leaves swing margin at ss with R and C at -10%, and a 16.8 fF cap on each output keeps the output pole near 8 ps, which smooths the residual steps between phases.

## Sizing

| Device | Fins | Reason |
|---|---|---|
| Rloadp, Rloadn | 250 Ohm | 0.96 mA full steer gives 0.24 V a side, 0.48 Vppd |
| Cshapep, Cshapen | 16.8 fF | 4.2 ps with the load, the RC of the earlier 210 Ohm and 20 fF |
| Nck*n, Nck*p | 64 | full steer of 0.96 mA at a gate-source voltage near 0.46 V at ss |
| Nsel* | 128 | deep triode, 52 mV at tt and 58 mV at ss at the full current |
| Ntaila*, Ntailb* | 12 | 10 uA a fin from `vbn`, 120 uA a cell |
| gate drivers, `wb` inverters | 1 | static, settle within a few hundred ps of a code change |
| Ngate*pass | 2 | NMOS from `vbn` with the complementary bit on its gate, so a tail turns on as its other tail turns off |
| Rsel* | 20 kOhm | about 90 ps with the select gate, 99% within 0.55 ns at ss, well inside the word clock before a cell enters that mux |
| Nbleeda, Nbleedb | 4 | about 40 uA on each tail node, 4% of the full current |

The tails take `vbn` from the lane's bias block, `vbn5` for the data interpolator and `vbn6` for the edge one, each a 2-fin diode carrying the mirrored 20 uA reference. Operating points from a DC run of one interpolator on `vbn5` of the bias block with the lane's reference, ck0 and ck1 high (own runs, transistors, with the earlier 210 Ohm loads and without the bleed tails):

| Corner | Code | vbn (V) | tail node (V) | pair source (V) | supply current (mA) |
|---|---|---|---|---|---|
| ss | 0 | 0.417 | 0.154 | 0.210 | 0.73 |
| ss | 4 | 0.417 | 0.238 | 0.279 | 0.82 |
| tt | 0 | 0.403 | 0.196 | 0.249 | 0.90 |
| tt | 4 | 0.403 | 0.282 | 0.319 | 0.96 |
| ff | 0 | 0.386 | 0.251 | 0.301 | 1.03 |
| ff | 4 | 0.386 | 0.332 | 0.366 | 1.07 |

At ss the tails lose about 11% of their current when one mux carries all eight cells, because the tail drain is then at 0.154 V, below where these tails saturate at 85 °C. The weight of a cell then varies a little with the code, which stays well inside the INL limit, so we kept it. The same loss sets the smallest output swing (see Results).

## Code map

`rxlane.codes.pi_bits(code)` gives the bits. Pair k = code // 8 mixes phases k and k+1. In an even pair mux B carries f cells and in an odd pair 8 - f, so a coarse change only switches the mux that carries no current.

| Bits | Selects |
|---|---|
| sela0, sela1, sela2, sela3 | ck0, ck2, ck4, ck6 on mux A |
| selb0, selb1, selb2, selb3 | ck1, ck3, ck5, ck7 on mux B |
| wb7..wb0 | thermometer, a 1 moves that cell to mux B |

## Testbench

`benches/pi.py` simulates the whole clock path in one ngspice run. Eight bench phases (50 Ohm, 20 ps linear ramps) drive eight `clk_inbuf`, which drive two interpolators, one at the data code and one at the data code plus 16 as the edge interpolator does. The lane's bias block, driven by the lane's reference (20 uA with 100 kOhm returned to vdd, as in every Python bench), feeds the data interpolator from `vbn5` and the edge interpolator from `vbn6`, as `rx_lane` does. Each interpolator has its own `cml2cmos`, and each converter output is loaded with six clock pins of 4 fF plus wire. All 64 codes are applied in turn through 1 kOhm, five clock periods each, after a lead of nine periods, with a largest step of 1 ps. Three periods a code were tried to cut the bench's time for CI: the last two periods then differed by 0.46 ps at ss and the INL read 3.49° against 3.05° (both with the earlier bench bias), so the windows stay at five periods. A code changes at the start of its window, and only the last two rising crossings of `out` before the window ends are used, so no crossing in the measurement sees a code change. The instant of a code is the rising crossing of `out` (vdd/2) after the latest rising crossing of ck0 at its source. The last two periods agree within 0.13 ps at every corner, which shows the window is long enough.

The bench prints the following figures:

| Figure | Meaning |
|---|---|
| `codes_per_turn` | 64 divided by the number of turns that one pass through the codes makes, including the step from code 63 back to 0, equal for both interpolators or else 0 |
| `inl_deg` | worst deviation from a line of slope 5.625 degrees with the best offset, worst of the two interpolators |
| `dnl_min_lsb`, `dnl_max_lsb`, `monotonic` | steps of the data interpolator |
| `swing_min_vppd`, `swing_max_vppd` | differential peak-to-peak swing at the `cml2cmos` inputs over the last period of each code window, smallest and largest over both interpolators and every code |
| `duty_min_pct`, `duty_max_pct` | duty cycle of `out` and `outb` of the data converter |
| `inbuf_rise_ps`, `out_rise_ps` and falls | 10-90% edges of ck0 after `clk_inbuf` and of the data `out` |
| `current_pi_data_ma`, `current_pi_edge_ma` | mean supply current of each interpolator over the sweep |
| `power_*_mw` | mean power of the eight `clk_inbuf`, the data interpolator and the data `cml2cmos` |
| `cpu_s` | CPU seconds of the ngspice run |

`tests/test_pi_bench.py` checks these measurements on waveforms with known answers, and checks that a wave that is missing, cut short or not a number stops the bench. Run it with `python3 benches/pi.py --corner ss --folder DIR`. Under `signoff` it reads the corner header and netlist from the environment, and it stops when the netlist holds no bias block, so the bench's cells must include `bias`.

## Results

All figures are from transistors (schematic with estimated wire loads), with the tails fed by the lane's bias block, on the design in `circuits/pi.sp` (250 Ohm loads, pass devices on the tail gates, 20 kOhm select gates, bleed tails). They come from our own runs of `signoff sim signoff/rxlane.toml pi --corner CORNER -j 1` at tt, ss and ff (each also runs `wscale` = 2), and of the same command at ss with `--at rscale=0.9 --at cscale=0.9 --at wscale=1`, the crossed corner of R and C low, each on one core.

| Figure | tt | ss | ff | ss, `wscale` = 2 | ss, R and C at -10% |
|---|---|---|---|---|---|
| codes_per_turn | 64 | 64 | 64 | 64 | 64 |
| inl_deg | 1.09 | 2.88 | 2.02 | 3.31 | 2.85 |
| DNL min / max (LSB) | -0.27 / 0.37 | -0.44 / 0.94 | -0.38 / 0.33 | -0.53 / 1.05 | -0.45 / 0.93 |
| monotonic | yes | yes | yes | yes | yes |
| swing_min_vppd | 0.475 | 0.422 | 0.488 | 0.422 | 0.351 |
| swing_max_vppd | 0.510 | 0.477 | 0.510 | 0.476 | 0.396 |
| supply current of each interpolator (mA) | 0.935 | 0.754 | 1.078 | 0.749 | 0.767 |
| pi power (mW) | 0.65 | 0.50 | 0.79 | 0.50 | 0.51 |
| duty min / max (%) | 49.9 / 50.4 | 50.2 / 50.7 | 49.8 / 50.2 | 50.3 / 50.9 | 50.5 / 50.8 |
| code 0 instant (ps after ck0) | 59.0 | 79.8 | 46.3 | | |
| cpu_s | 407 | 523 | 475 | 414 | 368 |

Before the present design (210 Ohm loads, no bleed, plain gate drivers) the same rows read INL 0.62, 2.70, 2.00 and 3.20 degrees, DNL up to 0.08, 0.60, 0.29 and 0.69 LSB, and a smallest swing of 0.383, 0.333, 0.405 and 0.332 Vppd at tt, ss, ff and ss with doubled wire loads, from the earlier runs of this note (CONFIG a copy of `signoff/rxlane.toml` with `bias` added to the pi bench's cells). At ss with R and C at -10% the smallest swing was 0.276 Vppd (`make crossed-corners`).

The specification holds INL at most 15 degrees at ss, so the margin is large. At tt the fine steps run from 0.73 to 1.37 LSB (1.9 to 3.6 ps). At ss each pair's steps grow from 0.58 LSB at its first step to 1.06 LSB at f = 6, and the step across each pair boundary is 1.94 LSB (5.0 ps). Most of that bend was there before (1.7 to 4.1 ps), and the bleed adds to it, because the empty mux still carries about 4% of the current on its phase. The code map of the model comes from the block's own simulation, so the logic trains on these steps.

The project's rows hold the swing at the `cml2cmos` inputs to at least 0.3 Vppd at tt, ss and ff, and at ss with doubled wire loads. The smallest swing comes at f = 0, where one mux carries all eight cells and the tails lose current to the low tail node (see Sizing). With 250 Ohm loads the margin is 41% at ss and 17% at ss with R and C at -10%. With the load resistors halved on a copy of the project the smallest swing at ss was 0.173 Vppd over data codes 0 to 7 and edge codes 16 to 23 (an 8-code run of the bench, `--codes 8`, on the 210 Ohm design), so the row fails as it should.

The `clk_inbuf` rise is 27.9 ps at ss and 28.9 ps with doubled wire loads.

At ff with R and C at +10% (the other crossed corner of R and C, same command with `--at rscale=1.1 --at cscale=1.1 --at wscale=1`, own run, 64 codes a turn) the swing runs from 0.588 to 0.613 Vppd, with INL 1.58 degrees and a duty cycle of 49.9 to 50.3%. At tt with doubled wire loads (the same tt run) the bench gives INL 1.32 degrees and a swing of at least 0.475 Vppd. The sweep costs 360 to 520 CPU seconds a corner on this machine.

## Code instants at tt

Time of the rising crossing of the data `out` after the rising crossing of ck0 at its source, in ps, unwrapped (subtract 166.67 ps for the same edge one period earlier), from the tt run of the Results section.

| Pair | f=0 | f=1 | f=2 | f=3 | f=4 | f=5 | f=6 | f=7 |
|---|---|---|---|---|---|---|---|---|
| 0 (codes 0-7) | 58.98 | 60.94 | 63.29 | 66.00 | 68.83 | 71.54 | 74.03 | 76.27 |
| 1 (codes 8-15) | 79.85 | 81.77 | 84.12 | 86.84 | 89.66 | 92.38 | 94.86 | 97.11 |
| 2 (codes 16-23) | 100.67 | 102.60 | 104.95 | 107.67 | 110.50 | 113.22 | 115.70 | 117.94 |
| 3 (codes 24-31) | 121.50 | 123.44 | 125.79 | 128.50 | 131.33 | 134.05 | 136.53 | 138.78 |
| 4 (codes 32-39) | 142.34 | 144.28 | 146.64 | 149.36 | 152.19 | 154.90 | 157.40 | 159.65 |
| 5 (codes 40-47) | 163.21 | 165.11 | 167.47 | 170.20 | 173.03 | 175.75 | 178.24 | 180.49 |
| 6 (codes 48-55) | 184.05 | 185.95 | 188.31 | 191.03 | 193.87 | 196.59 | 199.07 | 201.32 |
| 7 (codes 56-63) | 204.89 | 206.79 | 209.15 | 211.86 | 214.69 | 217.41 | 219.89 | 222.13 |

The bench writes the same table for its corner to `code_instants_ps.txt` in its run folder. These instants end at the `cml2cmos` output with a 24.9 fF stand-in load, not at a slicer clock pin.

## Code steps

`benches/pi_step.py` runs both interpolators on transistors while the controller in `rtl/rx_pi.sv` walks their codes, and checks every period of ckd and cke for a glitch.

### Method

The code sequence comes from the RTL. `tests/logic/pi_step_tb.sv` holds a data controller (preset pair 0) and an edge controller (preset pair 2) on one word clock. The data target steps up by one from code 0 through all 64 codes back to 0, then down by one through all 64 codes, and the edge target is the data target plus the separation of 16. The next step starts at the first word clock in which both controllers are settled, and a step that is not settled within 4 word clocks stops the testbench with an error. A fine step takes one word clock and a coarse step two (the select of the empty mux first, then the cell), so the 128 steps take 142 word clocks, and every word clock moves exactly one cell or one select of each interpolator. The bench runs this testbench under Icarus (`iverilog -g2012`, `vvp`) on every run, and it fails on any output it cannot read.

The controllers run on clk_word, which is clk_1g5 divided by two. A word clock is therefore 8 periods of the data clock (1.333 ns). Their registers change on its rising edge, which the deck places on a rising crossing of ck0 at its source, every eighth period after a lead of 12 periods. The code pins follow through 1 kOhm with 10 ps edges. In the lane clk_word is derived from ckd, and a change keeps one place relative to ckd. In this deck the place moves by about one code a step, and each sweep takes a change once through every place in the period. Every glitch is therefore listed with the delay of its crossing after the word clock edge.

The deck is the clock chain of the block characterisation: eight bench phases through 50 Ohm, eight `clk_inbuf`, both interpolators with their `cml2cmos`, and the slicers and deserialisers as the clock capacitance measured in the same run. The largest step is 2 ps. The upward and the downward sweep are two transients run side by side, and the downward one starts from the state in which the upward one ended.

Every rising crossing of ckd and cke at vdd/2 is followed from period to period, each one searched for from half a period to one and a half periods after the one before. The move of a period is its length less one period, in codes (period/64, 2.60 ps). A period counts as a glitch when:

- its crossing is missing, or it has more than one,
- the crossing moves against the step by more than 0.1 code, five times the spread at a settled code (0.02 code at tt),
- the crossing moves by more than 2 codes either way.

The bench prints every period with both codes and both crossings after the latest rising ck0 crossing at its source, then each glitch, then the figures. The same lines go to `pi_step_periods.txt` in the run folder. `tests/test_pi_step.py` checks the glitch finder on edge trains with known glitches, the reading of the Icarus output and the schedule.

With `--down-words N` the bench runs only the first N word clocks of the downward sweep, which start from code 0 with the step to 63. Forty word clocks take the data interpolator from 0 down to 28 and the edge one from 16 down to 44, so each passes once through codes 63 to 49, where at ss its crossing comes 40 to 75 ps after the word clock edge. A run at ss costs about 220 CPU s against about 1,000 s for both sweeps.

### Results before the mend

All figures are from transistors (`wscale` = 1) on the interpolator with 210 Ohm loads, 1-fin PMOS-only gate pull-ups, select gates driven directly and no bleed. They come from our own runs of `python3 benches/pi_step.py --corner ss --corner tt --cores 2 --folder /work/runs/pistep` and of the same command with `--corner ff` alone.

| Figure | tt | ss | ff |
|---|---|---|---|
| glitches_data (ckd) | 8 | 19 | 5 |
| glitches_edge (cke) | 9 | 21 | 10 |
| missing or extra crossings | 0 | 0 | 0 |
| moves of more than 2 codes | 0 | 4 | 0 |
| largest move later in one period (codes) | 1.19 | 1.78 | 1.27 |
| largest move earlier in one period (codes) | 1.56 | 2.29 | 1.45 |
| largest move against the step (codes) | 0.29 | 0.39 | 0.22 |
| pi_step_cpu_s | 1021 | 1069 | 968 |

No crossing went missing at any corner. Almost every glitch is a short move against the step, and they fall into two groups that are the same at all three corners and in both interpolators:

- A downward fine step whose crossing comes 36 to 56 ps after the word clock edge (40 to 75 ps at ss). The crossing first moves late by 0.10 to 0.29 codes (up to 0.39 at ss) and then early by the step. In the upward sweep the same late move adds to the step and is not counted. These are 12 of the glitches at tt, 24 at ss and 8 at ff.
- The word clock of a coarse step in which the select of the empty mux changes, when the crossing comes 22 to 70 ps after the edge. The crossing then moves against the step by 0.12 to 0.32 codes, although that mux carries no cell. At other places in the period the select change moves it by less than 0.1 code. These are 5 of the glitches at tt, 7 at ss and 3 at ff.

At ss, at the steps from 0 to 63 and from 56 to 55 of each interpolator, the second period after the edge moves early by 2.17 to 2.29 codes (4 glitches). There the code step itself is up to 1.7 codes, and the recovery from the late move comes on top of it. At ss and ff the third period after some downward steps moves late again by 0.10 to 0.14 codes as the crossing settles (5 glitches at ss, 4 at ff).

The glitches follow the crossing's delay after the word clock edge, not the code. We checked this at tt with the bench's own functions, called from `scratch/shifted.py` in our run folder, on two short downward stretches (data codes 0 to 55 and 34 to 23) with every word clock edge half a period later. The glitches moved from codes 63 to 58 to codes 31 to 26, and from the coarse step at 56 to the one at 24. They kept the same 35 to 56 ps delay after the edge and the same size within 0.003 code. Where a change of the lane's registers falls relative to ckd depends on the logic's clock-to-output delay, which no bench here simulates, so it is open whether the lane's own steps fall in this window.

The sweep costs about 1,000 CPU seconds a corner (two transients of about 500 s each, 9 minutes on two cores). Mismatch, `wscale` = 2 and code pins driven by the logic's own output stage were not run.

### Cause

We wrote the tail nodes, `vbn5`, four cell gates, two pair sources and the data interpolator's outputs in a short run at ss (`scratch/step_diag.py` in our run folder, which calls the bench's own functions with more nodes written). Three things dip the current into the loads for 30 to 100 ps after a change:

- A fine step turns one tail off within about 10 ps, through the 1-fin NMOS pull-down, while the other tail's gate rises from vss to `vbn` through a 1-fin PMOS whose source is only at `vbn` (about 0.42 V). That rise takes about 60 ps at ss, so for that time the interpolator runs one cell short (12.5% of its current).
- When the first cell enters a mux, that mux's tail node must fall from about 0.48 V, where it floats while the mux is empty, to about 0.3 V. The cell's current discharges the node first, so the pair sees it late.
- When the select of an empty mux changes, the falling gate of the 128-fin switch kicks its pair's source down by about 80 mV. That pair then draws current from the outputs until the node recovers, about 100 ps.

`cml2cmos` takes `out` from the `inn` side, with the other side only through the keeper. A dip in the interpolator's current lifts both outputs, and that side crosses its threshold later, so each of these moves the crossing late by 0.1 to 0.3 code. On a downward step that is a move against the step. On an upward step it adds to the step and is not counted.

### Mend

Each attempt changed `circuits/pi.sp` only and was measured with `python3 benches/pi_step.py --corner ss --down-words 40 --cores 1` (own runs through `scratch/step_diag.py`, which writes the extra nodes as well, transistors, `wscale` = 1, 212 to 227 CPU s each). Every run holds the 250 Ohm loads and the regulated CTLE mirror of the bias block, which leaves `vbn5` and `vbn6` unchanged.

| Run | Change | Glitches, ckd / cke | Largest move against the step (codes) | Largest move earlier (codes) |
|---|---|---|---|---|
| 0 | none (250 Ohm loads only) | 14 / 15 | 0.315 | 2.10 |
| 1 | 1-fin NMOS pass pull-up on every tail gate | 3 / 4 | 0.208 | 1.97 |
| 2 | run 1 and 20 kOhm in every select gate | 4 / 4 | 0.186 | 1.80 |
| 3 | run 2 and a 2-fin bleed tail on each mux | 2 / 3 | 0.120 | 1.58 |
| 4 | run 1 and the 2-fin bleed, no select resistors | 2 / 3 | 0.149 | 1.78 |
| 5 | 2-fin pass devices, 20 kOhm select gates, 4-fin bleed | 0 / 0 | 0.088 | 1.42 |

The pass devices removed the fine-step glitches but for those next to a coarse step. The select resistors removed the select-change glitch, but three fine steps came back at 0.11 code, probably because the tail ripple now reaches the select gates through their own capacitance. The bleed halved the first-cell glitch. Run 5 is the design now in `circuits/pi.sp`. The bleed carries about 40 uA on each tail, so the idle mux holds about 4% of the current on its phase, which adds about half a code to the step at each pair boundary in the plain weight picture (Results give the measured DNL).

Retiming the code change in `rtl/rx_pi.sv` was not tried. Both edges of clk_word come from rising edges of ckd, so the RTL alone cannot move a change to another place in the ckd period.

### Results after the mend

An own run of `python3 benches/pi_step.py --corner ss --cores 1` on the design in `circuits/pi.sp` (both sweeps, 142 word clocks, 1138 periods, transistors, `wscale` = 1, 575 CPU s) found no glitch in either clock.

| Figure | ss |
|---|---|
| glitches_data (ckd) / glitches_edge (cke) | 0 / 0 |
| missing or extra crossings | 0 |
| moves of more than 2 codes | 0 |
| largest move later in one period (codes) | 1.38 |
| largest move earlier in one period (codes) | 1.42 |
| largest move against the step (codes) | 0.088 |

Short runs of `python3 benches/pi_step.py --corner tt --down-words 40 --cores 1` and the same with `--corner ff` (own runs, transistors, 175 and 200 CPU s) found no glitch either, with the largest move against the step 0.074 code at tt and 0.090 code at ff. Both sweeps at tt and ff, mismatch, `wscale` = 2 and code pins driven by the logic's own output stage were not run on the mended design.

## Design failures and fixes

- At ss with R and C at -10% (`make crossed-corners`, the crossed-corner note) the smallest swing was 0.276 Vppd against the 0.3 Vppd row, because the loads follow rscale and the tail current from the bias block does not. We raised the loads from 210 to 250 Ohm and cut the output caps from 20 to 16.8 fF, which keeps their RC. An 8-code run at that crossing (`--codes 8` with the crossing's header, data codes 0 to 7 and edge codes 16 to 23) gave 0.328 Vppd, and the full bench 0.326 Vppd before the code-step mend (`signoff sim` at ss with `--at rscale=0.9 --at cscale=0.9 --at wscale=1`, own run, transistors, 399 CPU s, INL 2.36 degrees, 64 codes a turn). A tail current that follows 1/R from a replica in the bias block would hold I·R over rscale, but at ss, where rscale is 1.1, it would also take back the 10% of swing that the larger loads give there today, so it needs the same margin. We chose the plain margin.
- The first ff sweep stopped with no output crossing in a measured period. The code sources switched 40 ps before each window, inside the last period of the previous window, and at ff a crossing fell after the switch. The code now changes at the start of its window and the measurement takes the last two crossings before the window ends.
- The `clk_inbuf` edge spread too far over corners for the 20 to 30 ps window. The fix is in its own note.
- The bench fed each interpolator from a 2-fin diode of its own with 20 uA and 100 kOhm from vdd. That diode carried 22.2 uA at ss where the lane's bias block gives 18.5 uA, so INL, swing and power came from tails about 20% hotter than in the lane (19% at ss, 9% at tt and 3% at ff in the current of a 12-fin tail at 0.3 V, own DC runs). The bench now takes the bias block and the lane's reference. At ss the swing fell from 0.362 to 0.335 Vppd over data codes 0 to 7 and edge codes 16 to 23 and the supply current of an interpolator from 0.758 to 0.713 mA (two 8-code runs of the bench at ss, before and after). The swing fell less than the tail current because at ss the tails already run short of headroom. The circuit needed no change.

## Not yet run

- Mismatch, since the bench has no seeded `delvtrand`.
- The load of a real slicer and `deser4`, which were not in `circuits/` when this was run.
