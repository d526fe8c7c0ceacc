# Phase interpolator

The interpolator is a current-mode design with resistor loads. Mux A holds four NMOS pairs, one for each even phase, and mux B four pairs for the odd phases. Because ck(k) and ck(k+4) are complementary, a pair for phase k has ck(k) on the device that pulls outn and ck(k+4) on the one that pulls outp, so outp follows the selected phase. The pair for ck4 is the same pair as for ck0 with its gates swapped, which keeps the polarity switch out of the output.

Each mux has one select switch under every pair (`sela`/`selb` on its gate), and the selected pair's sources reach the mux tail node through it. Eight unit cells feed the two tail nodes. A cell has one tail on each mux, 12 fins each, and the gate of the idle one is pulled to vss. The gate drivers are inverters whose high supply is `vbn`, so a cell is steered without a switch in series with its tail. A cell whose `wb` bit is 1 feeds mux B. The stack from vdd is load, pair, select switch and tail, the shortest stack that still selects the phase at the pair.

We drive the select switches rail to rail and size them for deep triode (128 fins, 50 to 60 mV at the full current). The input pairs are 64 fins so that the pair source stays high enough for the tail at ss. A 20 fF cap on each output puts the output pole near 8 ps, which smooths the residual steps between phases.

## Sizing

| Device | Fins | Reason |
|---|---|---|
| Rloadp, Rloadn | 210 Ohm | 0.96 mA full steer gives 0.2 V a side, 0.4 Vppd |
| Nck*n, Nck*p | 64 | full steer of 0.96 mA at a gate-source voltage near 0.46 V at ss |
| Nsel* | 128 | deep triode, 52 mV at tt and 58 mV at ss at the full current |
| Ntaila*, Ntailb* | 12 | 10 uA a fin from `vbn`, 120 uA a cell |
| gate drivers, `wb` inverters | 1 | static, settle within a few hundred ps of a code change |

The tails take `vbn` from the lane's bias block, `vbn5` for the data interpolator and `vbn6` for the edge one, each a 2-fin diode carrying the mirrored 20 uA reference. Operating points from a DC run of one interpolator on `vbn5` of the bias block with the lane's reference, ck0 and ck1 high (own runs, transistors):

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

`benches/pi.py` simulates the whole clock path in one ngspice run. Eight bench phases (50 Ohm, 20 ps linear ramps) drive eight `clk_inbuf`, which drive two interpolators, one at the data code and one at the data code plus 16 as the edge interpolator does. The lane's bias block, driven by the lane's reference (20 uA with 100 kOhm returned to vdd, as in every Python bench), feeds the data interpolator from `vbn5` and the edge interpolator from `vbn6`, as `rx_lane` does. Each interpolator has its own `cml2cmos`, and each converter output is loaded with six clock pins of 4 fF plus wire. All 64 codes are applied in turn through 1 kOhm, five clock periods each, after a lead of nine periods, with a largest step of 2 ps. At ss the bench gave the same figures at 1 ps and 2 ps within 0.01° of INL, 0.0003 LSB of DNL, 0.1 mV of swing and 0.1 ps of every edge, and took 264 against 175 CPU s (own runs of `benches/pi.py --corner ss` side by side, transistors), so the bench runs at 2 ps. Three periods a code were tried to cut the bench's time for CI: the last two periods then differed by 0.46 ps at ss and the INL read 3.49° against 3.05° (both with the earlier bench bias), so the windows stay at five periods. A code changes at the start of its window, and only the last two rising crossings of `out` before the window ends are used, so no crossing in the measurement sees a code change. The instant of a code is the rising crossing of `out` (vdd/2) after the latest rising crossing of ck0 at its source. The last two periods agree within 0.13 ps at every corner, which shows the window is long enough.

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

All figures are from transistors (schematic with estimated wire loads), with the tails fed by the lane's bias block. They come from our own runs of `signoff sim CONFIG pi --corner ss` (which also runs `wscale` = 2), `--corner tt` and `--corner ff --at wscale=1`, each on one core, where CONFIG is a copy of `signoff/rxlane.toml` with `bias` added to the cells of the pi bench and the two swing rows added.

| Figure | tt | ss | ff | ss, `wscale` = 2 |
|---|---|---|---|---|
| codes_per_turn | 64 | 64 | 64 | 64 |
| inl_deg | 0.62 | 2.70 | 2.00 | 3.20 |
| DNL min / max (LSB) | -0.16 / 0.08 | -0.35 / 0.60 | -0.32 / 0.29 | -0.42 / 0.69 |
| monotonic | yes | yes | yes | yes |
| swing_min_vppd | 0.383 | 0.333 | 0.405 | 0.332 |
| swing_max_vppd | 0.433 | 0.396 | 0.440 | 0.395 |
| supply current of each interpolator (mA) | 0.879 | 0.711 | 1.011 | 0.705 |
| pi power (mW) | 0.62 | 0.47 | 0.74 | 0.47 |
| duty min / max (%) | 49.9 / 50.3 | 50.5 / 50.9 | 49.6 / 50.0 | 50.7 / 51.1 |
| code 0 instant (ps after ck0) | 59.4 | 81.1 | 46.5 | |
| cpu_s | 599 | 867 | 712 | 705 |

The specification holds INL at most 15 degrees at ss, so the margin is large. At tt the fine steps follow a mild S shape (2.2 to 2.8 ps). At ss the steps grow from 1.7 ps at f = 1 to 4.1 ps at f = 7, in even and odd pairs alike, so the bend follows the early and late phase rather than mux A and B. We have not separated the cause further. At ff the steps run from 1.8 to 3.4 ps.

The project's rows hold the swing at the `cml2cmos` inputs to at least 0.3 Vppd at tt, ss and ff, and at ss with doubled wire loads. The smallest swing comes at f = 0, where one mux carries all eight cells and the tails lose current to the low tail node (see Sizing). At ss the smallest swing at each fine weight f runs from 0.333 Vppd at f = 0 through 0.357 at f = 7 to 0.394 at f = 3, and at tt from 0.383 to 0.431 Vppd, so the loss of current outweighs the smaller sum of two phases 45 degrees apart at f = 4. We read these from the waves of the same runs with the bench's own window measurement. The margin at ss is 11%. With the load resistors halved on a copy of the project the smallest swing at ss is 0.173 Vppd over data codes 0 to 7 and edge codes 16 to 23 (an 8-code run of the bench, `--codes 8`), so the row fails as it should.

The `clk_inbuf` rise is 28.0 ps at ss and 29.0 ps with doubled wire loads.

At tt with doubled wire loads (the same tt run) the bench gives INL 0.74 degrees and a swing of at least 0.382 Vppd. The sweep costs 600 to 870 CPU seconds a corner, about 10 to 15 minutes of one core.

## Code instants at tt

Time of the rising crossing of the data `out` after the rising crossing of ck0 at its source, in ps, unwrapped (subtract 166.67 ps for the same edge one period earlier), from the tt run of the Results section.

| Pair | f=0 | f=1 | f=2 | f=3 | f=4 | f=5 | f=6 | f=7 |
|---|---|---|---|---|---|---|---|---|
| 0 (codes 0-7) | 59.43 | 61.66 | 64.13 | 66.75 | 69.50 | 72.26 | 74.92 | 77.49 |
| 1 (codes 8-15) | 80.28 | 82.53 | 84.98 | 87.61 | 90.35 | 93.11 | 95.77 | 98.33 |
| 2 (codes 16-23) | 101.12 | 103.37 | 105.82 | 108.45 | 111.19 | 113.94 | 116.60 | 119.16 |
| 3 (codes 24-31) | 121.96 | 124.20 | 126.65 | 129.28 | 132.02 | 134.78 | 137.44 | 140.00 |
| 4 (codes 32-39) | 142.81 | 145.03 | 147.48 | 150.11 | 152.85 | 155.61 | 158.28 | 160.84 |
| 5 (codes 40-47) | 163.65 | 165.83 | 168.30 | 170.93 | 173.68 | 176.44 | 179.11 | 181.69 |
| 6 (codes 48-55) | 184.49 | 186.67 | 189.13 | 191.77 | 194.53 | 197.28 | 199.95 | 202.51 |
| 7 (codes 56-63) | 205.31 | 207.51 | 209.98 | 212.61 | 215.36 | 218.12 | 220.78 | 223.34 |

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

### Results

All figures are from transistors (`wscale` = 1). They come from our own runs of `python3 benches/pi_step.py --corner ss --corner tt --cores 2 --folder /work/runs/pistep` and of the same command with `--corner ff` alone.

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

The glitches follow the crossing's delay after the word clock edge, not the code. We checked this at tt with the bench's own functions, called from `scratch/shifted.py` in our run folder, on two short downward stretches (data codes 0 to 55 and 34 to 23) with every word clock edge half a period later. The glitches moved from codes 63 to 58 to codes 31 to 26, and from the coarse step at 56 to the one at 24. They kept the same 35 to 56 ps delay after the edge and the same size within 0.003 code. We have not separated the cause within the interpolator. Where a change of the lane's registers falls relative to ckd depends on the logic's clock-to-output delay, which no bench here simulates, so it is open whether the lane's own steps fall in this window.

The sweep costs about 1,000 CPU seconds a corner (two transients of about 500 s each, 9 minutes on two cores). Mismatch, `wscale` = 2 and code pins driven by the logic's own output stage were not run.

## Attempts on the swing at R and C low and on the code-step glitches

Both were tried on `circuits/pi.sp` and taken out again, so the design above is unchanged. The runs are own runs on transistors at `wscale` = 1.

### Swing at ss with R and C at -10%

The smallest swing there is 0.276 Vppd against the 0.3 Vppd row (`make crossed-corners`), because the loads follow rscale and the tail current from the bias block does not. We raised the loads from 210 to 250 Ohm and cut the output caps from 20 to 16.8 fF, which keeps their RC. The full bench at that crossing gave 0.326 Vppd and INL 2.36 degrees (`signoff sim signoff/rxlane.toml pi --corner ss --at rscale=0.9 --at cscale=0.9 --at wscale=1`), and with the glitch mend below 0.351 Vppd, with 0.475 / 0.422 / 0.488 Vppd at tt / ss / ff. A tail current that follows 1/R would hold I·R over rscale, but at ss, where rscale is 1.1, it takes back the swing that larger loads give, so it needs the same margin.

The 250 Ohm design failed in the block characterisation at tt: `model/characterise.py --corner tt` stopped with "cke code 28: 0 rising crossings in its window" (with the glitch mend as well, "ckdb code 11"), while ss and ff passed. Each code's one-period slot started exactly on a ck0 crossing, and edge code 44 crossed 0.09 ps before its slot opened while still drifting late, so its next crossing fell just after the slot closed. The clock map now takes the last rising crossing in the window that lies more than half a period after the code switch, and stops when there is none or more than two (own runs of the map's deck at tt: the old map fails on both designs, the new one passes, with INL 1.39 to 1.75 degrees). That fix stays in the characterisation.

### Code-step glitches

`benches/pi_step.py --down-words N` runs only the first N word clocks of the downward sweep, which start from code 0 with the step to 63. Forty word clocks pass each interpolator once through codes 63 to 49, where at ss its crossing comes 40 to 75 ps after the word clock edge, in about 220 CPU s against about 1,000 s for both sweeps.

#### Cause

We wrote the tail nodes, `vbn5`, four cell gates, two pair sources and the data interpolator's outputs in a short run at ss (`scratch/step_diag.py` in our run folder, which calls the bench's own functions with more nodes written). Three things dip the current into the loads for 30 to 100 ps after a change:

- A fine step turns one tail off within about 10 ps, through the 1-fin NMOS pull-down, while the other tail's gate rises from vss to `vbn` through a 1-fin PMOS whose source is only at `vbn` (about 0.42 V). That rise takes about 60 ps at ss, so for that time the interpolator runs one cell short (12.5% of its current).
- When the first cell enters a mux, that mux's tail node must fall from about 0.48 V, where it floats while the mux is empty, to about 0.3 V. The cell's current discharges the node first, so the pair sees it late.
- When the select of an empty mux changes, the falling gate of the 128-fin switch kicks its pair's source down by about 80 mV. That pair then draws current from the outputs until the node recovers, about 100 ps.

`cml2cmos` takes `out` from the `inn` side, with the other side only through the keeper. A dip in the interpolator's current lifts both outputs, and that side crosses its threshold later, so each of these moves the crossing late by 0.1 to 0.3 code. On a downward step that is a move against the step. On an upward step it adds to the step and is not counted.

#### Attempts

Each attempt changed `circuits/pi.sp` only and was measured with `python3 benches/pi_step.py --corner ss --down-words 40 --cores 1` (212 to 227 CPU s each), on the 250 Ohm loads above.

| Run | Change | Glitches, ckd / cke | Largest move against the step (codes) | Largest move earlier (codes) |
|---|---|---|---|---|
| 0 | none (250 Ohm loads only) | 14 / 15 | 0.315 | 2.10 |
| 1 | 1-fin NMOS pass pull-up on every tail gate | 3 / 4 | 0.208 | 1.97 |
| 2 | run 1 and 20 kOhm in every select gate | 4 / 4 | 0.186 | 1.80 |
| 3 | run 2 and a 2-fin bleed tail on each mux | 2 / 3 | 0.120 | 1.58 |
| 4 | run 1 and the 2-fin bleed, no select resistors | 2 / 3 | 0.149 | 1.78 |
| 5 | 2-fin pass devices, 20 kOhm select gates, 4-fin bleed | 0 / 0 | 0.088 | 1.42 |

Run 5 gave no glitch over both sweeps at ss (`benches/pi_step.py --corner ss --cores 1`, 575 CPU s, largest move against the step 0.088 code) and none in 40 word clocks at tt and ff. Its 20 kOhm select gates settle in about 0.55 ns, longer than the clock map's two-period window, and the tt characterisation failed with it as described above. The bleed also raises the step at each pair boundary to 1.94 LSB at ss. Run 4 (no select resistors) is the candidate for a next attempt once the clock map measures against its reference, with a crossing that moves no more than 0.15 code.

## Design failures and fixes

- The first ff sweep stopped with no output crossing in a measured period. The code sources switched 40 ps before each window, inside the last period of the previous window, and at ff a crossing fell after the switch. The code now changes at the start of its window and the measurement takes the last two crossings before the window ends.
- The `clk_inbuf` edge spread too far over corners for the 20 to 30 ps window. The fix is in its own note.
- The bench fed each interpolator from a 2-fin diode of its own with 20 uA and 100 kOhm from vdd. That diode carried 22.2 uA at ss where the lane's bias block gives 18.5 uA, so INL, swing and power came from tails about 20% hotter than in the lane (19% at ss, 9% at tt and 3% at ff in the current of a 12-fin tail at 0.3 V, own DC runs). The bench now takes the bias block and the lane's reference. At ss the swing fell from 0.362 to 0.335 Vppd over data codes 0 to 7 and edge codes 16 to 23 and the supply current of an interpolator from 0.758 to 0.713 mA (two 8-code runs of the bench at ss, before and after). The swing fell less than the tail current because at ss the tails already run short of headroom. The circuit needed no change.

## Not yet run

- Mismatch, since the bench has no seeded `delvtrand`.
- The load of a real slicer and `deser4`, which were not in `circuits/` when this was run.

## The mended design in the whole lane

With the clock map fixed, the 250 Ohm loads and attempt 5's glitch mend were taken into `circuits/pi.sp` and the block data made again. On that design the pi bench held every row at tt, ss and ff (INL 1.09 / 2.88 / 2.02 degrees, smallest swing 0.475 / 0.422 / 0.488 Vppd, 0.422 Vppd at ss with doubled wire loads), the crossing at ss with R and C at -10% gave 0.351 Vppd, `benches/pi_step.py --cores 1` found no glitch at tt, ss or ff (largest move against the step 0.090 code), the model bench held every row at all three corners, and lane16 at ss gave 0 errors in 128 bits and a summer eye of 100.51 mVppd (own runs, transistors). In the CI run of a9553be, however, `lane_op` at ss and 0 °C stopped with "Transient op failed, timestep too small", after gmin and source stepping had failed with singular-matrix warnings at deserialiser, cml2cmos and bias nodes; the same bench had converged there with the former interpolator. We had no time left to find which of the pass devices, bleed tails or select resistors the whole lane's operating point trips on, so `circuits/pi.sp` and the block data are back at the 210 Ohm design and both items stay pending. The model bench at ss with doubled wire loads also trained CTLE code 1 instead of 2 on the mended design, with a statistical eye of 51.43 mV against 80.45 mV; its cause was not found either.

A third attempt on the swing took the 250 Ohm loads and 16.8 fF caps alone, without the glitch mend, on a copy of 90979c4. The whole lane then found its operating point at ss at 0 and 85 °C (`signoff sim signoff/rxlane.toml lane_op --corner ss`, op_ok 1 at both, supply 7.868 and 8.003 mA, transistors), and the same loads gave 0.326 Vppd at ss with R and C at -10% in the first attempt above. So the mend's pass devices, bleed tails or select resistors, not the loads, trip the lane's operating point at ss and 0 °C. The loads alone were not landed, because that needs the block data made again and a whole CI run, which did not fit in the time left.

