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

Operating points from a DC run with ck0 and ck1 high:

| Corner | Code | vbn (V) | tail node (V) | pair source (V) | supply current (mA) |
|---|---|---|---|---|---|
| ss | 0 | 0.428 | 0.145 | 0.203 | 0.78 |
| ss | 4 | 0.428 | 0.229 | 0.270 | 0.89 |
| tt | 0 | 0.399 | 0.203 | 0.255 | 0.89 |
| tt | 4 | 0.399 | 0.287 | 0.324 | 0.94 |
| ff | 0 | 0.374 | 0.269 | 0.316 | 0.94 |

At ss the tails lose about 13% of their current when one mux carries all eight cells, because the tail drain is then at 0.145 V, below where these tails saturate at 85 °C. The weight of a cell then varies a little with the code, which stays well inside the INL limit, so we kept it.

## Code map

`rxlane.codes.pi_bits(code)` gives the bits. Pair k = code // 8 mixes phases k and k+1. In an even pair mux B carries f cells and in an odd pair 8 - f, so a coarse change only switches the mux that carries no current.

| Bits | Selects |
|---|---|
| sela0, sela1, sela2, sela3 | ck0, ck2, ck4, ck6 on mux A |
| selb0, selb1, selb2, selb3 | ck1, ck3, ck5, ck7 on mux B |
| wb7..wb0 | thermometer, a 1 moves that cell to mux B |

## Testbench

`benches/pi.py` simulates the whole clock path in one ngspice run. Eight bench phases (50 Ohm, 20 ps linear ramps) drive eight `clk_inbuf`, which drive two interpolators, one at the data code and one at the data code plus 16 as the edge interpolator does. Each interpolator has its own `vbn` diode and its own `cml2cmos`, and each converter output is loaded with six clock pins of 4 fF plus wire. All 64 codes are applied in turn through 1 kOhm, five clock periods each, after a lead of nine periods, with a largest step of 1 ps (0.5 ps in the runs that made the tables below). Three periods a code were tried to cut the bench's time for CI: the last two periods then differed by 0.46 ps at ss and the INL read 3.49° against 3.05°, so the windows stay at five periods. A code changes at the start of its window, and only the last two rising crossings of `out` before the window ends are used, so no crossing in the measurement sees a code change. The instant of a code is the rising crossing of `out` (vdd/2) after the latest rising crossing of ck0 at its source. The last two periods agree within 0.13 ps at every corner, which shows the window is long enough.

The bench prints `codes_per_turn` (64 divided by the number of turns that one pass through the codes makes, including the step from code 63 back to 0), `inl_deg` (worst deviation from a line of slope 5.625 degrees with the best offset, worst of the two interpolators), DNL in LSB, the pi differential swing, the duty cycle of `out` and `outb`, the `clk_inbuf` edges and the power of each block. `tests/test_pi_bench.py` checks these measurements on waveforms with known answers. Run it with `python3 benches/pi.py --corner ss`. Under `signoff` it reads the corner header and netlist from the environment.

## Results

All figures are from transistors (schematic with estimated wire loads, `wscale` = 1).

| Figure | tt | ss | ff |
|---|---|---|---|
| codes_per_turn | 64 | 64 | 64 |
| inl_deg | 0.72 | 3.05 | 2.02 |
| DNL min / max (LSB) | -0.18 / 0.11 | -0.35 / 0.72 | -0.33 / 0.29 |
| monotonic | yes | yes | yes |
| pi swing, min over codes (Vppd) | 0.40 | 0.36 | 0.41 |
| pi power (mW) | 0.66 | 0.53 | 0.76 |
| code 0 instant (ps after ck0) | 59.3 | 80.5 | 46.4 |

The specification holds INL at most 15 degrees at ss, so the margin is large. At tt the fine steps follow a mild S shape (2.1 to 2.9 ps). At ss the steps grow from 1.7 ps at f = 0 to 4.5 ps at f = 7, in even and odd pairs alike, so the bend follows the early and late phase rather than mux A and B. We have not separated the cause further. At ff the steps run from 1.7 to 3.4 ps.

With every wire load doubled (`wscale` = 2) at ss the bench gives 64 codes a turn, INL 3.56 degrees, DNL from -0.42 to 0.82 LSB, a swing of at least 0.36 Vppd and a duty cycle from 50.4 to 50.9%. The `clk_inbuf` rise grows to 29.2 ps.

The sweep takes about 8 minutes of one core at each corner.

## Code instants at tt

Time of the rising crossing of the data `out` after the rising crossing of ck0 at its source, in ps, unwrapped (subtract 166.67 ps for the same edge one period earlier).

| Pair | f=0 | f=1 | f=2 | f=3 | f=4 | f=5 | f=6 | f=7 |
|---|---|---|---|---|---|---|---|---|
| 0 (codes 0-7) | 59.25 | 61.45 | 63.86 | 66.47 | 69.21 | 71.97 | 74.64 | 77.24 |
| 1 (codes 8-15) | 80.10 | 82.31 | 84.71 | 87.31 | 90.06 | 92.81 | 95.48 | 98.08 |
| 2 (codes 16-23) | 100.94 | 103.14 | 105.55 | 108.14 | 110.89 | 113.64 | 116.32 | 118.91 |
| 3 (codes 24-31) | 121.77 | 123.97 | 126.38 | 128.98 | 131.72 | 134.48 | 137.15 | 139.75 |
| 4 (codes 32-39) | 142.63 | 144.80 | 147.21 | 149.81 | 152.56 | 155.31 | 157.99 | 160.60 |
| 5 (codes 40-47) | 163.47 | 165.60 | 168.02 | 170.63 | 173.38 | 176.15 | 178.83 | 181.44 |
| 6 (codes 48-55) | 184.31 | 186.44 | 188.86 | 191.47 | 194.22 | 196.99 | 199.67 | 202.26 |
| 7 (codes 56-63) | 205.13 | 207.29 | 209.71 | 212.31 | 215.06 | 217.82 | 220.50 | 223.09 |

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

## Problems found

- The first ff sweep stopped with no output crossing in a measured period. The code sources switched 40 ps before each window, inside the last period of the previous window, and at ff a crossing fell after the switch. The code now changes at the start of its window and the measurement takes the last two crossings before the window ends.
- The `clk_inbuf` edge spread too far over corners for the 20 to 30 ps window. The fix is in its own note.

## Not yet run

- Mismatch, since the bench has no seeded `delvtrand`.
- The load of a real slicer and `deser4`, which were not in `circuits/` when this was run.
