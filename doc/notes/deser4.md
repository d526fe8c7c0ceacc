# deser4

The deserialiser turns one 6 Gb/s half-rate slicer stream into a 4-bit word at 1.5 GHz. It is built from twelve identical static master-slave flip-flops (transmission-gate latches with clocked keepers) and a few inverters, 202 devices in all.

- A retime flip-flop captures d on rising clk. In the lane this is where an edge stream moves onto the data clock.
- A 4-bit shift register on rising clk follows it (shift0 newest, shift3 oldest).
- An output register loads shift3..shift0 into q3..q0 on rising div_in, so q3 holds the oldest bit.
- Two divide-by-2 stages ripple from rising clkb (6 GHz to 3 GHz to 1.5 GHz). A third flip-flop on clkb retimes the 1.5 GHz output, and a 4n/6p inverter pair drives clk_1g5.

## Ports

| port | direction | use |
|---|---|---|
| d | in | rail-to-rail slicer output, one bit every 166.7 ps |
| clk | in | 6 GHz rail-to-rail clock whose rising edge drives the retime and shift flip-flops |
| clkb | in | complement of clk, whose rising edges the divider counts |
| div_in | in | load clock of the output register, tied to the same instance's clk_1g5 in the lane |
| q3..q0 | out | word with q3 the oldest bit, changing 10 to 32 ps after rising div_in |
| clk_1g5 | out | 1.5 GHz word clock, 50% duty |
| vdd, vss | supply | |

## Sizing

Sizes come from the FO4 cell of the delay table (2n/3p). With 15 to 20 ps clock edges every flip-flop has a clk-to-q of 11 to 13 ps at ss, so nothing needed more than the unit.

| device | fins | reason |
|---|---|---|
| input and pass gates | 2n + 2p | charge a latch node well inside half a 6 GHz period |
| latch and output inverters | 2n/3p | FO4 unit, about 1.5 fF of load each |
| keeper inverter and keeper gate | 1n + 1p | only hold the node, and never fight the input because they are clocked |
| clk_1g5 driver | 4n/6p | div_in, the logic clock (2 fF) and wire |

## Load timing

The load edge must sit inside the window in which the shift register is stable. The shift bits change about 13 ps after each rising clk and then hold for 166.7 ps. Rising clkb comes 83 ps after rising clk, and the divider retime flip-flop and the two buffer inverters add 24 ps at tt. Taken straight from the ripple chain, the edge would have carried two more clk-to-q delays and moved towards the next shift, so the retime flip-flop removes them. The load edge then lands 102 to 115 ps after rising clk at every corner.

The margins below are measured from the last shift-bit change before the load edge and to the first one after it. The load flip-flops are the same cell as the retime flip-flop, which needs 11 ps of set-up and no hold at ss, so both margins are large.

## Start-up and word alignment

The divider has no reset. Because every latch is static, each node is driven at the operating point and the divider latches settle at a rail (within 5 mV) instead of at a metastable midpoint. The first clk_1g5 edge comes at 0.31 ns at every corner. With clk high at time zero (the other clock phase) it comes at 0.56 ns and clk_1g5 is steady from its second period on.

The start state sets which four consecutive bits form a word. It is fixed for a given deck, so any bench can find the alignment once by search.

- Concatenate the sampled words with q3 first. This gives the serial stream with a constant delay, whatever the word boundary.
- Correlate it with the sent PRBS7 over a window of lags shorter than 127 bits and keep the lag with no errors.
- Search each instance on its own. Every instance runs its own divider, and an instance wired with clk and clkb swapped (an edge stream) has its clk_1g5 half a clk period away from the data instances.

In our bench the newest bit of a word reaches the logic's sampling edge 1.08 ns (6.5 clk periods) after it appears on d, at every corner.

## Results

Bench: `benches/deser4.py`. A seeded PRBS7 (x^7 + x^6 + 1, seed 0x5b) of 200 bits drives d from 50 Ohm with 15 ps edges, 25 ps after rising clk. The clocks come from 50 Ohm sources with 15 ps edges. Each q has 1 fF and clk_1g5 2 fF besides the block's own wire loads. Words are sampled at rising clk_1g5 after six settling words and compared after the alignment search.

| figure | tt | ss | ff |
|---|---|---|---|
| bit errors | 0 | 0 | 0 |
| bits compared | 180 | 180 | 180 |
| supply power (mW) | 0.026 | 0.023 | 0.030 |
| clk pin capacitance (fF, each phase) | 1.47 | 1.31 | 1.71 |
| clk_1g5 frequency (GHz) | 1.50 | 1.50 | 1.50 |
| clk_1g5 duty (%) | 50.3 | 50.4 | 50.3 |
| load edge after rising clk (ps) | 107 | 115 | 102 |
| load set-up margin (ps) | 94 | 99 | 92 |
| load hold margin (ps) | 69 | 63 | 72 |
| clk_1g5 to q (ps) | 14 to 22 | 20 to 31 | 10 to 17 |
| first clk_1g5 edge, clk low at start (ns) | 0.31 | 0.31 | 0.30 |
| first clk_1g5 edge, clk high at start (ns) | 0.56 | 0.56 | 0.55 |

With doubled wire loads (wscale = 2) at tt the bench gives 0 errors in 180 bits, 0.034 mW, and load margins of 96 ps and 67 ps.

The supply power is well within the 0.3 mW budget for one deserialiser. The clock pins add about 1.5 fF on each phase, which costs the driving cml2cmos about 4 uW per phase at 6 GHz.

### First flip-flop set-up and hold at ss

The transition of d is stepped across the clk edge by 1 ps a cycle over 242 cycles, both polarities. A test fails on a wrong bit, a glitch on the retimed output or a clk-to-q more than 10% above nominal. Times are between the 50% points of d and clk.

| figure | ss |
|---|---|
| largest set-up needed | 11 ps |
| largest hold needed | 0 ps (d may change at the clk edge) |
| clk-to-q | 12.7 ps |

The lane gives this flip-flop 1 to 1.5 UI (83 to 125 ps) of set-up and 42 to 83 ps of hold, so the window is far wider than it needs.

## Design failures

- The first version used dynamic TSPC flip-flops. The operating point did not converge in ngspice with the whole block present (gmin and source stepping and the transient operating point all failed), although each part converged on its own. Many TSPC nodes are held only by leakage at DC, and the divide-by-2 loop has an odd number of inversions through them. We replaced every flip-flop with a static master-slave, which keeps every node driven, and the operating point converged at once at all three corners.

## Not run

- Mismatch, supply noise and clock duty error were not simulated.
- The wscale = 2 run was made at tt only.
- The set-up and hold of the first flip-flop were measured at ss only. The load flip-flops were not characterised on their own, since they are the same cell.
- The block has not yet been run inside the lane with the real slicer and cml2cmos.
