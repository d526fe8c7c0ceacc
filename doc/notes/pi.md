# Phase interpolator

The interpolator is a current-mode design with resistor loads. Mux A holds four NMOS pairs, one for each even phase, and mux B four pairs for the odd phases. Because ck(k) and ck(k+4) are complementary, a pair for phase k has ck(k) on the device that pulls outn and ck(k+4) on the one that pulls outp, so outp follows the selected phase. The pair for ck4 is the same pair as for ck0 with its gates swapped, which keeps the polarity switch out of the output.

Each mux has one select switch under every pair (`sela`/`selb` on its gate), and the selected pair's sources reach the mux tail node through it. Eight unit cells feed the two tail nodes. A cell has one tail on each mux, 12 fins each, and the gate of the idle one is pulled to vss. The gate drivers are inverters whose high supply is `vbn`, so a cell is steered without a switch in series with its tail. A cell whose `wb` bit is 1 feeds mux B. The stack from vdd is load, pair, select switch and tail, the shortest stack that still selects the phase at the pair.

We drive the select switches rail to rail and size them for deep triode (128 fins, 50 to 60 mV at the full current). The input pairs are 64 fins so that the pair source stays high enough for the tail at ss. A 20 fF cap on each output puts the output pole near 8 ps, which smooths the residual steps between phases.

A mend against the glitches of a code step (pass pull-ups on the tail gates, slow select gates, bleed tails and 250 Ohm loads) was tried and taken out again, because its clock map made the model fail at tt. It is described under Glitch mend, tried and taken out.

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

These runs came before the bench's largest step went from 1 to 2 ps (see Testbench) and before the redesign of the bias block's amplifier, which left the currents on `vbn2` to `vbn6` unchanged to 0.02% (bias note). In the CI run of 44da1b2, on the same circuit at the 2 ps step, signoff's pi bench gave 64 codes a turn, INL 2.687° at ss and 3.176° with doubled wire loads, and a smallest swing of 0.3828 / 0.333 / 0.4052 / 0.3317 Vppd at tt / ss / ff / ss with doubled wire loads (README).

The specification holds INL at most 15 degrees at ss, so the margin is large. At tt the fine steps follow a mild S shape (2.2 to 2.8 ps). At ss the steps grow from 1.7 ps at f = 1 to 4.1 ps at f = 7, in even and odd pairs alike, so the bend follows the early and late phase rather than mux A and B. We have not separated the cause further. At ff the steps run from 1.8 to 3.4 ps.

The project's rows hold the swing at the `cml2cmos` inputs to at least 0.3 Vppd at tt, ss and ff, and at ss with doubled wire loads. The smallest swing comes at f = 0, where one mux carries all eight cells and the tails lose current to the low tail node (see Sizing). At ss the smallest swing at each fine weight f runs from 0.333 Vppd at f = 0 through 0.357 at f = 7 to 0.394 at f = 3, and at tt from 0.383 to 0.431 Vppd, so the loss of current outweighs the smaller sum of two phases 45 degrees apart at f = 4. We read these from the waves of the same runs with the bench's own window measurement. The margin at ss is 11%. With the load resistors halved on a copy of the project the smallest swing at ss is 0.173 Vppd over data codes 0 to 7 and edge codes 16 to 23 (an 8-code run of the bench, `--codes 8`), so the row fails as it should.

At ss with R and C at -10% the smallest swing was 0.276 Vppd against the 0.3 Vppd row (`make crossed-corners`, crossed-corner note), because the loads followed rscale and the tail current from the bias block did not. The 250 Ohm loads tried against it are under Glitch mend, tried and taken out. The bias block now sets every tail across a resistor of the loads' kind (bias note), and the crossing gives 0.308 Vppd, 64 codes a turn and 3.52° of INL (crossed-corner table of 76cf194, transistors). At ss the pi bench gives 0.346 Vppd and 2.87° (0.345 Vppd and 3.36° with doubled wire loads), own run of `signoff sim signoff/rxlane.toml pi --corner ss` on the same circuits, transistors, 467 CPU s.

The `clk_inbuf` rise is 28.0 ps at ss and 29.0 ps with doubled wire loads.

At tt with doubled wire loads (the same tt run) the bench gives INL 0.74 degrees and a swing of at least 0.382 Vppd. The sweep cost 600 to 870 CPU seconds a corner in these runs, about 10 to 15 minutes of one core.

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

The step into each pair (code 8k-1 to 8k) is 2.76 to 2.81 ps, about as large as the largest fine step (2.18 to 2.76 ps).

The bench writes the same table for its corner to `code_instants_ps.txt` in its run folder. These instants end at the `cml2cmos` output with a 24.9 fF stand-in load, not at a slicer clock pin.

## In the block characterisation

`model/characterise.py` maps both interpolators through all 64 codes in its own clock deck, two periods a code, with every slicer and the deserialisers as their measured clock loads (model note). The map takes each code's instant from the last rising crossing in its window that lies more than half a period after the switch, which comes one to two periods after it, and stops when there is none or more than two (see Design failures and fixes).

On this design `model/characterise.py` gave INL 1.28 to 1.38, 3.64 to 3.78 and 2.24 to 2.40 degrees at tt, ss and ff (own runs, transistors), and its map at tt steps by about 3.0 ps at every eighth code. In the CI run of 8381875 the model bench trained CTLE code 3 on the long channel at ff (statistical eye 144.1 mV) and code 2 at ss with doubled wire loads (80.5 mV), and the long channel's eye was 111.9 mV at tt and 82.4 mV at ss. The block data in `tests/cases` was made on this design at a27e1b0.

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

`benches/pi_step.py --down-words N` runs only the first N word clocks of the downward sweep, which start from code 0 with the step to 63. Forty word clocks pass each interpolator once through codes 63 to 49, where at ss its crossing comes 40 to 75 ps after the word clock edge, in about 220 CPU s against about 1,000 s for both sweeps.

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

The glitches follow the crossing's delay after the word clock edge, not the code. We checked this at tt with the bench's own functions, called from `scratch/shifted.py` in our run folder, on two short downward stretches (data codes 0 to 55 and 34 to 23) with every word clock edge half a period later. The glitches moved from codes 63 to 58 to codes 31 to 26, and from the coarse step at 56 to the one at 24. They kept the same 35 to 56 ps delay after the edge and the same size within 0.003 code. Where a change of the lane's registers falls relative to ckd depends on the logic's clock-to-output delay, which no bench here simulates, so it is open whether the lane's own steps fall in this window. The glitches stand on the pending list (`pi_code_step_glitches`).

The sweep costs about 1,000 CPU seconds a corner (two transients of about 500 s each, 9 minutes on two cores). Mismatch, `wscale` = 2 and code pins driven by the logic's own output stage were not run.

### Cause

We wrote the tail nodes, `vbn5`, four cell gates, two pair sources and the data interpolator's outputs in a short run of this design at ss (`scratch/step_diag.py` in our run folder, which calls the bench's own functions with more nodes written). Three things dip the current into the loads for 30 to 100 ps after a change:

- A fine step turns one tail off within about 10 ps, through the 1-fin NMOS pull-down, while the other tail's gate rises from vss to `vbn` through a 1-fin PMOS whose source is only at `vbn` (about 0.42 V). That rise takes about 60 ps at ss, so for that time the interpolator runs one cell short (12.5% of its current).
- When the first cell enters a mux, that mux's tail node must fall from about 0.48 V, where it floats while the mux is empty, to about 0.3 V. The cell's current discharges the node first, so the pair sees it late.
- When the select of an empty mux changes, the falling gate of the 128-fin switch kicks its pair's source down by about 80 mV. That pair then draws current from the outputs until the node recovers, about 100 ps.

`cml2cmos` takes `out` from the `inn` side, with the other side only through the keeper. A dip in the interpolator's current lifts both outputs, and that side crosses its threshold later, so each of these moves the crossing late by 0.1 to 0.3 code. On a downward step that is a move against the step. On an upward step it adds to the step and is not counted.

## Glitch mend, tried and taken out

Against the three causes above we tried a mend on `circuits/pi.sp`, on top of 250 Ohm loads that had first been tried for the swing at ss with R and C at -10%. The mend went into the lane three times and was taken out three times. It was taken out first when the block characterisation failed at tt (9621b55 to 87d4bd0), then when the whole lane's operating point failed at ss and 0 °C (b06105a to 952b3b8), and last, with an idle resistor added to `cml2cmos`, when its clock map made the model count 124 errors at tt (a1afb03 to 82e5f77). `circuits/pi.sp` and `circuits/cml2cmos.sp` are now as at bac80de. The runs below are own runs on transistors at `wscale` = 1 unless stated otherwise.

### The mended design

Each tail gate had an NMOS pass device from `vbn`, driven by the opposite bit, so the tail that turned on rose about as fast as the other one fell. A 4-fin bleed tail on each mux, also on `vbn`, kept 40 uA in a mux that carried no cell, so its tail node stayed near its working level. The select gates were driven rail to rail through 20 kOhm. A select then took about 0.55 ns to settle, but its falling gate no longer kicked the pair's source low enough to draw current from the outputs. The bleed of the mux left empty at a coarse change moved by two phases with its select. The loads were 250 Ohm, and a 16.8 fF cap on each output kept the output pole near 8 ps.

| Device | Size | Reason |
|---|---|---|
| Rloadp, Rloadn | 250 Ohm | 0.96 mA full steer gives 0.24 V a side, 0.48 Vppd, with margin at ss with R at -10% |
| Cshapep, Cshapen | 16.8 fF | the same RC as 20 fF on 210 Ohm |
| Ngate*pass | 2 fins | a tail's gate rises to `vbn` while the other tail turns off |
| Nbleeda, Nbleedb | 4 fins | 40 uA in an empty mux holds its tail node up |
| Rsel0 to Rsel7 | 20 kOhm | a select gate moves slowly enough not to kick its pair's source |

The pass devices answered the first cause, the bleed the second and the select resistors the third. The mended design had 18 more transistors and 8 more resistors in each interpolator than the present one. Its circuits are at b06105a, and with the idle resistor in `cml2cmos` at a1afb03.

### Swing at ss with R and C at -10%

We raised the loads from 210 to 250 Ohm and cut the output caps from 20 to 16.8 fF, which keeps their RC. A tail current that follows 1/R would hold I·R over rscale, but at ss, where rscale is 1.1, it takes back the swing that larger loads give, so it would need the same margin. Three attempts were made:

| Attempt | Circuit | Smallest swing at ss, R and C at -10% (Vppd) | INL there (deg) | Outcome |
|---|---|---|---|---|
| 1 | 250 Ohm loads and 16.8 fF caps alone | 0.326 | 2.36 | characterisation lost a crossing at tt |
| 2 | attempt 1 with the glitch mend (b06105a) | 0.351 | | whole lane's operating point failed |
| 3 | attempt 2 with the idle resistor in `cml2cmos` (a1afb03) | 0.351 | 2.88 | clock map failed the model at tt |

Attempt 1 was run with `signoff sim signoff/rxlane.toml pi --corner ss --at rscale=0.9 --at cscale=0.9 --at wscale=1`, and attempt 3 with `scripts/crossed_corners.py --bench pi --crossing ss_rc_low --cores 1` (232 CPU s, 64 codes a turn). Attempt 1 went in at 4460f80 and came out at fc9e277, when the block characterisation lost a crossing at tt, which led to the clock map's fix (see Design failures and fixes). Later, on a copy of 90979c4 with attempt 1, the whole lane found its operating point at ss at 0 and 85 °C (`signoff sim signoff/rxlane.toml lane_op --corner ss`, op_ok 1 at both, supply 7.868 and 8.003 mA). So the mend's pass devices, bleed tails or select resistors, not the loads, tripped the lane's operating point at ss and 0 °C. The loads alone were not landed again, because that needed the block data made again and a whole CI run, which did not fit in the time left. In attempts 2 and 3 they left the lane with the mend.

### Attempts on the glitches

Each attempt changed `circuits/pi.sp` only and was measured with `python3 benches/pi_step.py --corner ss --down-words 40 --cores 1` (170 to 227 CPU s each), on the 250 Ohm loads.

| Run | Change | Glitches, ckd / cke | Largest move against the step (codes) | Largest move earlier (codes) |
|---|---|---|---|---|
| 0 | none (250 Ohm loads only) | 14 / 15 | 0.315 | 2.10 |
| 1 | 1-fin NMOS pass pull-up on every tail gate | 3 / 4 | 0.208 | 1.97 |
| 2 | run 1 and 20 kOhm in every select gate | 4 / 4 | 0.186 | 1.80 |
| 3 | run 2 and a 2-fin bleed tail on each mux | 2 / 3 | 0.120 | 1.58 |
| 4 | run 1 and the 2-fin bleed, no select resistors | 2 / 3 | 0.149 | 1.78 |
| 5 | 2-fin pass devices, 20 kOhm select gates, 4-fin bleed | 0 / 0 | 0.088 | 1.42 |
| 6 | run 5 without the select resistors | 0 / 1 | 0.101 | 1.60 |

Run 5 was the mend. It gave no glitch over both sweeps at ss (`benches/pi_step.py --corner ss --cores 1`, 575 CPU s, largest move against the step 0.088 code) and none in 40 word clocks at tt and ff. Run 4, named at first as the next candidate, left glitches in 40 word clocks. Run 6 (own run on a copy of the project, 169 CPU s) showed that the select resistors removed the last glitch, a late move of 0.101 code of cke two periods after its step from 56 to 55, 376 ps after the word clock edge, while the crossing settled.

### Interpolator bench on the mended design

`signoff sim signoff/rxlane.toml pi --corner tt,ss,ff -j 2` on the circuits of a1afb03, which also ran each corner with `wscale` = 2, gave:

| Figure | tt | ss | ff | ss, `wscale` = 2 |
|---|---|---|---|---|
| codes_per_turn | 64 | 64 | 64 | 64 |
| inl_deg | 1.07 | 2.89 | 1.99 | 3.31 |
| DNL min / max (LSB) | -0.28 / 0.37 | -0.45 / 0.95 | -0.39 / 0.32 | -0.53 / 1.04 |
| monotonic | yes | yes | yes | yes |
| swing_min_vppd | 0.475 | 0.422 | 0.488 | 0.422 |
| swing_max_vppd | 0.510 | 0.477 | 0.510 | 0.476 |
| supply current of each interpolator (mA) | 0.935 | 0.754 | 1.078 | 0.749 |
| pi power (mW) | 0.65 | 0.50 | 0.79 | 0.50 |
| duty min / max (%) | 49.8 / 50.6 | 50.0 / 51.2 | 49.7 / 50.3 | 50.1 / 51.3 |
| cpu_s | 236 | 230 | 260 | 269 |

The swing margin at ss was 41%. With doubled wire loads the bench gave INL 1.30 degrees and a swing of at least 0.475 Vppd at tt, and 1.68 degrees and 0.487 Vppd at ff, in the same run. The code 0 instant was 46.4 ps after ck0 at ff and 85.4 ps at ss with doubled wire loads (the bench's `code_instants_ps.txt`). The `clk_inbuf` rise was 28.0 ps at ss and 28.9 ps with doubled wire loads. With the slow select gates the data interpolator's last two periods still agreed within 0.08 ps at every corner (`settle_ps`). On the circuits of b06105a, without the idle resistor, the same bench gave INL 1.09 / 2.88 / 2.02 degrees at tt / ss / ff and a smallest swing of 0.475 / 0.422 / 0.488 Vppd, with 0.422 Vppd at ss with doubled wire loads.

The mended design's largest step came at every pair boundary (code 8k-1 to 8k). At ss with doubled wire loads it was 5.28 to 5.32 ps or 2.03 to 2.04 LSB, and the step after it was the smallest, 1.22 to 1.29 ps. The fine steps between them grew to 2.9 ps. In the attempts' runs the bleed had raised the boundary step at ss to 1.94 LSB. At ff the steps ran from 1.59 to 3.44 ps and the boundary step was 2.7 ps, so the boundary was not the largest there. In the characterisation's clock map at tt the data clock's boundary step was 1.06 to 1.11 LSB with the 250 Ohm loads alone, 1.37 to 1.41 LSB with the bleed, pass devices and select resistors, and 1.53 to 1.61 LSB with the bleed and pass devices alone (run 6). These are own runs of the map's deck on the circuits of b06105a, so we take the bleed, which moves by two phases at the boundary, to cause it. The pi bench at tt, whose windows are five periods long, gave a largest step of 1.37 LSB, close to the map's although its clock loads differ, so the map's two-period windows did not read the slow select gates far from settled.

The idle resistor widened the duty cycle's spread. On the circuits of b06105a the same bench gave 49.9 / 50.4, 50.2 / 50.7 and 49.8 / 50.2% at tt, ss and ff, so the largest duty cycle at ss grew by 0.45% (0.75 ps of a half period) with the resistor. INL moved by no more than 0.03 degrees and DNL by 0.01 LSB, and swing and current did not change at the table's rounding.

Code instants at tt of the a1afb03 run, in ps, as in Code instants at tt:

| Pair | f=0 | f=1 | f=2 | f=3 | f=4 | f=5 | f=6 | f=7 |
|---|---|---|---|---|---|---|---|---|
| 0 (codes 0-7) | 59.05 | 60.98 | 63.35 | 66.07 | 68.91 | 71.63 | 74.09 | 76.36 |
| 1 (codes 8-15) | 79.92 | 81.82 | 84.18 | 86.91 | 89.74 | 92.46 | 94.92 | 97.19 |
| 2 (codes 16-23) | 100.74 | 102.65 | 105.02 | 107.74 | 110.57 | 113.30 | 115.76 | 118.03 |
| 3 (codes 24-31) | 121.57 | 123.48 | 125.85 | 128.57 | 131.41 | 134.13 | 136.60 | 138.87 |
| 4 (codes 32-39) | 142.40 | 144.33 | 146.70 | 149.43 | 152.26 | 154.99 | 157.46 | 159.74 |
| 5 (codes 40-47) | 163.28 | 165.16 | 167.53 | 170.26 | 173.10 | 175.83 | 178.30 | 180.57 |
| 6 (codes 48-55) | 184.12 | 186.00 | 188.37 | 191.10 | 193.94 | 196.66 | 199.13 | 201.40 |
| 7 (codes 56-63) | 204.95 | 206.84 | 209.21 | 211.93 | 214.76 | 217.49 | 219.95 | 222.22 |

At tt the steps formed an S within each pair, 1.9 to 2.8 ps, and the step into each pair was 3.54 to 3.56 ps (1.37 LSB), against 2.76 to 2.81 ps on the present design.

### Code steps on the mended design

`python3 benches/pi_step.py --corner ss --cores 2` (and `--corner tt --cores 2`, `--corner ff --cores 1`) on the circuits of a1afb03 gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| glitches_data (ckd) | 0 | 0 | 0 |
| glitches_edge (cke) | 0 | 0 | 0 |
| missing or extra crossings | 0 | 0 | 0 |
| moves of more than 2 codes | 0 | 0 | 0 |
| largest move later in one period (codes) | 1.11 | 1.38 | 1.40 |
| largest move earlier in one period (codes) | 1.13 | 1.43 | 1.39 |
| largest move against the step (codes) | 0.074 | 0.087 | 0.091 |
| pi_step_cpu_s | 618 | 520 | 546 |

No period at any corner lost or doubled its crossing, and the largest move against the step stayed under the 0.1 code that counts as a glitch. The margin to it was smallest at ff. On the circuits of b06105a, without the idle resistor, the largest moves against the step were 0.076, 0.088 and 0.090 code, so the resistor changed them by no more than 0.002 code. The sweep cost 520 to 620 CPU seconds a corner. Mismatch, `wscale` = 2 and code pins driven by the logic's own output stage were not run.

### Block characterisation and model bench on the mended design

On the circuits of b06105a, without the idle resistor, the model bench ran at tt, ss and ff, each corner also with doubled wire loads, and every row of the bench was met (own runs of `signoff sim signoff/rxlane.toml model --corner tt`, and `ss`, `ff`, pinned to two cores, transistor blocks and the logic on their model). The clock map gave:

| Corner | ckd code 0 (ps after ck0) | INL ckd / ckdb / cke / ckeb (deg) | aperture (ps) |
|---|---|---|---|
| tt | 55.3 | 1.67 / 1.66 / 1.75 / 1.73 | 1.76 |
| ss | 72.4 | 3.55 / 3.45 / 3.61 / 3.52 | 2.87 |
| ff | 44.7 | 2.37 / 2.37 / 2.44 / 2.45 | 0.85 |

The tt row is from an own run of `model/characterise.py --corner tt --cores 1` on the same circuits, since the bench's log of that corner was not kept. With the idle resistor (circuits of a1afb03) `model/characterise.py --corner ss --cores 2` gave ckd code 0 at 72.5 ps, INL 3.57 / 3.42 / 3.63 / 3.50 degrees and an aperture of 2.87 ps (own run, transistors, 277 CPU s, block data written outside the project).

The bench's other figures on b06105a were 0 errors in 1,048,576 bits and 0 coarse-pair changes in 10^6 UI at every corner (model). The statistical eyes on the long channel were 134.1 mV and 0.806 UI at tt, 98.1 mV and 0.768 UI at ss and 107.1 mV and 0.762 UI at ff, and on the short channel 173.5, 127.4 and 221.5 mV. With doubled wire loads the long channel gave 110.1 mV at tt, 51.4 mV and 0.685 UI at ss and 144.9 mV at ff. lane16 at ss gave 0 errors in 128 bits and a summer eye of 100.51 mVppd (transistors).

In two of these runs the logic trained another CTLE code than on the present design in the CI run of 8381875: CTLE 2 instead of 3 on the long channel at ff (107.1 mV against 144.1 mV) and CTLE 1 instead of 2 at ss with doubled wire loads (51.4 mV against 80.5 mV). At tt and ss the long channel's eye grew, from 111.9 to 134.1 mV and from 82.4 to 98.1 mV. We ran the ss case with doubled wire loads on both designs side by side (own runs of `benches/model.py --corner ss --wscale 2 --cores 1`, model on transistor blocks). The present design trained CTLE 2 and gave 80.45 mV, as in the CI run, and the mended one CTLE 1 and 51.43 mV, with 42.7 to 55.8 mV at the other delay codes against 72.8 to 85.8 mV. The interpolator change therefore moved the training's choice of CTLE code there. Both eyes held the 25 mV row, but we did not find why the training settled on CTLE 1.

With the idle resistor (circuits of a1afb03) the same case trained CTLE 2 again and gave 73.59 mV and 0.771 UI, with 0 errors in 1,048,576 bits (own run of `benches/model.py --corner ss --wscale 2 --cores 1`, model on transistor blocks, 293 CPU s). Its clock map gave ckd code 0 at 78.1 ps and INL 3.92 to 4.14 degrees. We did not find what moved the training back to CTLE 2, so the choice is sensitive to small changes of the blocks.

The mend's extra devices sit in the clock and aperture decks. We timed both designs side by side on the same two cores:

| Run, side by side | present design (CPU s) | mended design (CPU s) | change |
|---|---|---|---|
| slicer loads, deserialiser load and clock deck at tt (`scratch/clockdeck.py`) | 77.5 | 85.8 | +10.8% |
| the same at ff | 83.7 | 89.2 | +6.6% |
| characterisation of the long channel at ss with doubled wire loads, in `benches/model.py` | 214 | 221 | +3.3% |
| whole model bench at ss with doubled wire loads | 277 | 257 | -7.0% |

The clock and aperture decks are about a third of a characterisation, so the whole grew by about 3%. The whole bench was faster because its training took another path. Runs made one after the other on the shared machine scatter far more, by -13% to +17% between our own characterisations of both channels at tt, ss and ff (`model/characterise.py --corner X --cores 1`: 269, 341 and 363 CPU s on the present design, 316, 298 and 346 CPU s on the mended one).

### Operating point of the whole lane

With the glitch mend, `lane_op` at ss and 0 °C failed in the CI run of a9553be ("Transient op failed, timestep too small", after gmin and source stepping had failed with singular-matrix warnings at deserialiser, `cml2cmos` and bias nodes). The same bench had converged there with the present interpolator. The mend was taken out, and we then found which part of it tripped the operating point and why.

#### Which part

We ran `benches/lane_op.py --corner ss --temp 0` on copies of the project at bac80de, each with one part of the mend alone in `circuits/pi.sp` (own runs, transistors, 46 to 55 CPU s each).

| pi.sp | op_ok | supply (mA) | operating-point supply (mA) |
|---|---|---|---|
| present design | 1 | 7.871 | 8.044 |
| 250 Ohm loads, 16.8 fF caps | 1 | 7.868 | 8.044 |
| 2-fin pass devices | 0 | | |
| 20 kOhm select gates | 1 | 7.869 | 8.044 |
| 4-fin bleed tails | 1 | 7.976 | 8.044 |
| whole mend (b06105a) | 0 | | |

With the pass devices alone the same bench converged at ss and 85 °C, at ff at 0 and 85 °C and at tt. At ss and 0 °C ngspice reported singular matrices at nodes of the deserialisers, the data `cml2cmos`, the divider and a select pin during dynamic gmin stepping, and then failed dynamic gmin, true gmin and source stepping and the transient operating point.

#### Cause

The pass devices add no node without a DC path and no loop. At the operating point of `lane_op` every bench phase sits at vdd/2, and `clk_inbuf` then drives every interpolator input to 2.6 mV (ss, 0 °C). No pair conducts, the outputs sit at vdd, and the pass devices carried no current. We ran only the operating point of the failing deck, 3 to 8 CPU s each, changing one thing at a time:

- With the pass devices in only the data or only the edge interpolator, or at 1 fin, it converged. With them only on mux A's gates, where all of them are off at this code, or on cell 0 alone, it failed. One off 2-fin device from `vbn` to a cell gate beside one on device was enough to fail.
- 1 GOhm from every pair source and both tail nodes to vss gives the nodes under the off pairs a DC path, and the pass variants still failed.
- Without the keepers of both converters, the present design, the pass devices, the whole mend and the smallest failing change all converged.

The converter is the cause. Its inputs are AC coupled and each first stage holds itself at its own threshold, so the second stage also sits at its threshold, where the cross-coupled keeper has a loop gain above one. Without a clock the converter is then a latch with three DC solutions, the two latched states and the balance point between them. A DC run of one converter at ss and 0 °C holds either latched state from a nodeset. The lane's operating point sat on the balance point, with `secondp` and `secondn` at 0.327 V and ckd and cke at 0.504 V, so the output drivers ran at mid-rail and the slicers and deserialisers saw a clock halfway between its levels. We read the failure as follows, without having traced the gmin steps themselves. The two halves are identical, so the solver approaches that point along a symmetric path on which the keeper's loop gain passes one and the matrix turns singular. Whether a gmin step lands close to that point depends on every other node of the lane, so a change anywhere can make the solver fail, and the pass devices were such a change at ss and 0 °C. The keeper's own size shows the same: with keepers of 1 and 1 or 2 and 2 fins every variant converged, and with 1 and 2 fins none did.

#### Idle resistor

A resistor from `secondp` to vss breaks the symmetry, so the solver's path no longer crosses the singular point. We ran the operating point alone at ss and ff at 0 and 85 °C and at tt, for six interpolators: the present design, the pass devices alone, the whole mend, the pass devices on mux A only and the two smallest failing changes above.

| cml2cmos | converged by dynamic gmin stepping | only by source stepping | failed |
|---|---|---|---|
| as now | 19 | 6, all at tt | 5, all at ss and 0 °C |
| 200 kOhm from `secondp` to vss | 30 | 0 | 0 |

At tt every interpolator, the present design among them, needed source stepping, so the present lane's operating point is near the edge as well. At ss and 0 °C, 500 kOhm also converged for all six interpolators and 1 MOhm failed on the present design, so we took 200 kOhm (`Ridle`). With it the converter settled latched at ss with `out` low (`secondp` at 0.035 V), and the operating-point supply fell from 8.044 to 6.934 mA. At tt and ff it settled near the balance point, moved off it by the resistor (ckd at 0.57 V). The resistor cost about 3 uA and the wider duty cycle given under Interpolator bench on the mended design.

`benches/lane_op.py` on the circuits of a1afb03 (own runs, transistors):

| Corner | op_ok | supply (mA) | operating-point supply (mA) | word clock edges | lane_op_cpu_s |
|---|---|---|---|---|---|
| ss, 0 °C | 1 | 7.970 | 6.934 | 2 | 59 |
| ss, 85 °C | 1 | 8.106 | 7.139 | 2 | 66 |
| ff, 0 °C | 1 | 10.993 | 15.694 | 2 | 105 |
| ff, 85 °C | 1 | 11.381 | 13.534 | 2 | 103 |
| tt, 25 °C | 1 | 9.498 | 8.729 | 2 | 41 |

The running supply at ss and 0 °C was 0.10 mA above the present design's, as with the bleed tails alone (7.976 mA). Every one of these runs reached its operating point by dynamic gmin stepping. The tt row, and a repeat at ss and 0 °C that gave the same figures, ran after comments were added to `circuits/pi.sp`.

The idle resistor left the lane with the mend. The lane's operating point therefore sits on the converter's balance point again, and at tt the solver reaches it only by source stepping (table above).

### Clock map at tt

With the idle resistor the mend went back in at a1afb03, and the block data in `tests/cases` was made again on it at b7b0b76. Its clock map at tt stepped by 3.6 to 3.7 ps at every eighth code, where the present design's map steps by about 3.0 ps. On the model the logic's PRBS checker then counted 124 errors at tt on the 16 dB channel, and 0 with the present design's clock map in the same block data (own runs, model). Two delay-loop cases of the logic bench, `dr3_delay_loop_held_off` and `dr3_ctle0_transmitter_on_time`, failed with it as well. The mend and the idle resistor were taken out at 82e5f77, and the block data was made again on the present design at a27e1b0.

## Design failures and fixes

- The first ff sweep stopped with no output crossing in a measured period. The code sources switched 40 ps before each window, inside the last period of the previous window, and at ff a crossing fell after the switch. The code now changes at the start of its window and the measurement takes the last two crossings before the window ends.
- With the 250 Ohm loads the block characterisation stopped at tt with "cke code 28: 0 rising crossings in its window", and with the glitch mend as well with "ckdb code 11", while ss and ff passed. The clock map took each code's crossing from a fixed slot, the last period of the code's two-period window, and each slot starts on a rising crossing of ck0 at its source. We ran the map's own deck at tt on both designs (`scratch/clockdeck.py` in our run folder, which calls the characterisation's functions with the chosen `pi.sp`, 55 and 67 s of ngspice, transistors). Edge code 44, which the map files under data code 28, crossed 166.57 ps after its switch, 0.09 ps before its slot opened, and was still settling late by 0.12 ps a period, so the next crossing came 0.03 ps after the slot closed. With the mend, ckdb at code 11 crossed 0.01 ps before its slot and 0.02 ps after it. Both clocks cross with ck0 at those codes, and the slow select gates play no part. The clock map now takes the last rising crossing in the window that lies more than half a period after the switch, and stops when there is none or more than two. The old map fails on both designs and the new one passes, with INL 1.39 to 1.75 degrees. The measured crossing still lies about one to two periods after the switch, as before, so the deck is unchanged. In the same two runs the data clock moved by at most 0.39 ps (250 Ohm loads alone) and 0.23 ps (with the mend) in the last period of a window that held two settled crossings. That fix stays in the characterisation.
- With the glitch mend, the whole lane's operating point at ss and 0 °C did not converge. The cause was the converter's keeper, and the fix an idle resistor in the converter (see Operating point of the whole lane). Both left the lane with the mend.
- With the glitch mend and the idle resistor, the clock map at tt stepped by 3.6 to 3.7 ps at every eighth code, and the model counted 124 errors at tt on the 16 dB channel. The mend was taken out (see Clock map at tt).
- The `clk_inbuf` edge spread too far over corners for the 20 to 30 ps window. The fix is in its own note.
- The bench fed each interpolator from a 2-fin diode of its own with 20 uA and 100 kOhm from vdd. That diode carried 22.2 uA at ss where the lane's bias block gives 18.5 uA, so INL, swing and power came from tails about 20% hotter than in the lane (19% at ss, 9% at tt and 3% at ff in the current of a 12-fin tail at 0.3 V, own DC runs). The bench now takes the bias block and the lane's reference. At ss the swing fell from 0.362 to 0.335 Vppd over data codes 0 to 7 and edge codes 16 to 23 and the supply current of an interpolator from 0.758 to 0.713 mA (two 8-code runs of the bench at ss, before and after). The swing fell less than the tail current because at ss the tails already run short of headroom. The circuit needed no change.

## Not yet run

- Mismatch, since the bench has no seeded `delvtrand`.
- The load of a real slicer and `deser4`, which were not in `circuits/` when this was run.
- The pi bench and `benches/pi_step.py` on the present design since the bias block's amplifier was redesigned.
