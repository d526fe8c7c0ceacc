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

## Problems found

- The first ff sweep stopped with no output crossing in a measured period. The code sources switched 40 ps before each window, inside the last period of the previous window, and at ff a crossing fell after the switch. The code now changes at the start of its window and the measurement takes the last two crossings before the window ends.
- The `clk_inbuf` edge spread too far over corners for the 20 to 30 ps window. The fix is in its own note.

## Not yet run

- Mismatch, since the bench has no seeded `delvtrand`.
- The load of a real slicer and `deser4`, which were not in `circuits/` when this was run.
