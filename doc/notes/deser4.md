# deser4 and div4

The four slicer streams are deserialised by four `deser4` blocks that share one divider, `div4`. Every flip-flop is a static master-slave with transmission-gate latches and clocked keepers, so every node is driven by the input gate or by the keeper whatever the clock level. All four words are loaded on the same edge, so they line up by construction and no bench or logic has to search for the word boundary.

- `deser4` takes its stream into the ckd domain in a first flip-flop, shifts it through four flip-flops on rising ckd and loads them into a 4-bit output register on rising load. 146 devices.
- `div4` divides ckd by 4 with two ripple stages, retimes the result onto rising ckdb and drives load and its complement clk_1g5. An asynchronous reset clears it, and a two-flop synchroniser on ckd releases it. 114 devices.

## Ports

### deser4

| port | direction | use |
|---|---|---|
| d | in | slicer output, one bit every 166.7 ps |
| clkfirst, clkfirstb | in | clock pair of the first flip-flop, ckd or ckdb |
| clk, clkb | in | ckd and ckdb, for the shift register |
| load | in | div4's load, rising once a word |
| q3..q0 | out | word, q3 the oldest bit |
| vdd, vss | supply | |

### div4

| port | direction | use |
|---|---|---|
| ckd, ckdb | in | data clock pair from cml2cmos |
| rst_n | in | asynchronous reset, active low, from the logic |
| load | out | word load clock of the four deser4, rising a flip-flop delay after rising ckdb |
| clk_1g5 | out | word clock to the logic, the complement of load |
| vdd, vss | supply | |

## Clocking in the lane

| stream | slicer clock | first flip-flop | first-stage window |
|---|---|---|---|
| data even (qde) | rising ckd | rising ckd one period later | 2 UI less the slicer delay of set-up, the slicer delay of hold |
| data odd (qdo) | rising ckdb | rising ckd | 1 UI of set-up |
| edge even (qee) | rising cke | rising ckd | 1.5 UI (separation 16) or 1 UI (32) of set-up |
| edge odd (qeo) | rising ckeb | rising ckdb | 1.5 UI or 1 UI of set-up |

After the first flip-flop every stream is in the ckd domain, one ckd period deeper for the even data than the plain path would be. That is what makes the words agree with the logic's interface. The odd-edge bit of a word (e_odd[0], between d_odd[0] and the next even bit) is the last to be decided, and it reaches the ckd domain one period after the data and even-edge bits of the same word. Taking the even data bit on the following rising ckd rather than on ckdb delays it by exactly that period. Its path from the slicer to the first flip-flop is then an ordinary register-to-register path on one clock net, whose hold margin is the slicer's clock-to-q.

The shift registers all change just after rising ckd and hold for 2 UI. The load edge comes a flip-flop delay after rising ckdb, in the middle of that window. clk_1g5 is the complement of load, so the logic samples each word 4 UI after it was loaded and 4 UI before the next.

On each rising clk_1g5 the word holds, in the order the bits were sent, d_even[3], d_odd[3], d_even[2], ..., d_odd[0] on qde3, qdo3, ..., qdo0. e_even[k] on qee[k] is the edge sample between d_even[k] and d_odd[k], and e_odd[k] on qeo[k] the one between d_odd[k] and the next even bit.

## Latency

d_odd[0], the newest data bit of a word, is decided on a rising ckdb 8 UI plus the load delay (30 to 55 ps) before the word's rising clk_1g5. Of this, 4 UI is the wait for the load edge, and 4 UI is the distance from the load to the logic's sampling edge. The oldest bit, d_even[3], was decided 7 UI earlier. The benches take d_odd[0] as the decision on the rising ckdb nearest 8.5 UI before rising clk_1g5, which holds for a load delay anywhere between −0.5 and 1.5 UI. In the whole lane at tt the gap was 8 UI + 37 ps on every word. The lane bench takes the offset between sent and received bits from this rule and the transmitter-to-sample delay of its pulse search, once, and then counts every bit at that offset.

## Reset and start-up

The reset is asserted asynchronously and clears every divider flip-flop. The master inverter of each cleared flip-flop is a NAND and the slave's output inverter a NOR, so the master output is forced high and the output low while rst_n is low, whatever the clocks do. Under reset load is low and clk_1g5 high. The synchroniser's first flip-flop has its input tied to vdd, so the divider is released by the second rising ckd after rst_n rises and first toggles on the third. The first load edge follows the next rising ckdb, and the first rising clk_1g5 comes 4 UI after that, 0.81 to 0.84 ns after the release.

At the operating point the cml2cmos outputs sit near 0.5 V (both ckd and ckdb), because their input is AC coupled and every inverter in them is self-biased at its threshold. Every clocked latch then has its input gate and its keeper half on. Because every node is on a driven path, each latch of the shift and output registers is an even loop with a defined solution, where a node held only by leakage would leave the solver a near-singular matrix. A divide-by-2 flip-flop is different: it closes a loop of three inversions through two half-open latches, which has no stable DC state. The reset breaks those loops, so the benches hold rst_n low through the operating point and release it with a 20 ps edge (0.3 ns in the lane benches).

## Results

Bench: `benches/deser4.py`. Two cml2cmos are driven by 50 Ohm sources shaped like the interpolator output (0.2 Vpp a side, fundamental plus a sixth of the third harmonic), the edge pair delayed by the separation. They clock the four slicers (threshold code 0), the divider and the four deserialisers, wired as in rx_lane. Both summer stand-ins carry the same 12 Gb/s PRBS7 at ±50 mV a side from 50 Ohm with 20 ps edges. Each q has 1 fF, clk_1g5 2 fF, and the data slicer outputs 2 fF for the summer tap gates. The bench reads every q on every rising clk_1g5 after two settling words and compares it with the decision that the slicer itself made on the sample named by the latency rule, so edge samples taken right on a transition are checked too.

Set-up is the time from the last change of a flip-flop's input to its clock edge, and hold the time from the edge to the next change, both between 50% points. The flip-flop cell needs 11 ps of set-up and no hold at ss (its own row below).

Run: `benches/deser4.py --corner ss ff --separation 16 32 --window ss ff`, ss at 0.665 V and 85 °C, ff at 0.735 V and 0 °C. Margins are the smaller over the run, and over both separations where a row does not name one. The run was repeated after the slicer's reference common mode moved to 0.80 vdd, and no figure moved by more than 0.2 ps.

| figure | ss | ff |
|---|---|---|
| bit errors, separation 16 and 32 | 0 and 0 | 0 and 0 |
| bits compared, each run | 240 | 240 |
| d_odd[0] decision to rising clk_1g5 (ps) | 718 (8 UI + 51) | 697 (8 UI + 30) |
| first rising clk_1g5 after the release (ns) | 0.84 | 0.81 |
| q set-up to rising clk_1g5 (ps) | 321 | 326 |
| q hold after rising clk_1g5 (ps) | 334 | 334 |
| shift register set-up to rising load (ps) | 100 | 94 |
| shift register hold after rising load (ps) | 60 | 68 |
| first stage, data even, set-up and hold (ps) | 142 and 21.8 | 152 and 12.5 |
| first stage, data odd (ps) | 58 and 105 | 69 and 96 |
| first stage, edge even and edge odd, separation 16 (ps) | 107 and 54 | 115 and 49 |
| first stage, edge even and edge odd, separation 32 (ps) | 67 and 96 | 73 and 91 |
| first stage of edge odd into the ckd shift register (ps) | 68 and 97 | 74 and 91 |
| shift register hold, ckd to ckd (ps) | 11.2 | 6.5 |
| supply power, divider and four deserialisers (mW) | 0.064 | 0.084 |
| clock pin load, ckd and ckdb (fF) | 4.2 and 4.8 | 5.3 and 6.4 |
| flip-flop cell set-up, hold, clock-to-q (ps) | 11, 0, 12.7 | 8, 0, 8.5 |

The tightest margin is the hold of the even data stream's first flip-flop, 12.5 ps at ff against a cell that needs none. It is the slicer's clock-to-q, measured from ckd at the slicer pin, on a path with no clock skew because the slicer and the flip-flop share the ckd net. The shift register's own hold is the flip-flop's clock-to-q, as in any shift register on one clock.

The power is a small part of the 1.2 mW budget for the four deserialisers. The clock pins load each cml2cmos output with about 5 fF, less than the 6 fF of the four earlier blocks with their own dividers. The data bits of the bench are placed from a guessed cml2cmos delay, and the data samples landed 0.68 UI (ss) and 0.49 UI (ff) into their bits, clear of the transitions.

## Design failures

- **No operating point for the whole lane at the slow process at 0 °C or the fast process at 85 °C.** The earlier deserialisers each had their own divider with no reset. At the operating point both clocks sit near 0.5 V (see above), and the divider flip-flops then form loops of three inversions through half-open latches. At tt the operating point took 8 minutes of gmin stepping and ended with a divider slave node at 0.17 V, held between its pass gate and its keeper. At ss 0 °C and ff 85 °C every stepping method failed and the solution diverged. Cutting the lane showed it: the data path alone and the clock path with the deserialisers each converged, and the whole lane converged in 2 to 4 s at both corners once the divider flip-flops alone had their clocks tied to the rails, while tying the slicer clocks instead left ss 0 °C failing. The fix is one divider with an asynchronous reset that clears every divider flip-flop, held through the operating point. Without the reset the new divider fails the operating point at tt as well.
- The first version of the block used dynamic TSPC flip-flops, whose nodes are held only by leakage at DC. With the whole block present the operating point did not converge, so every flip-flop became a static master-slave.
- At ff, 85 °C and 0.665 V and at ss with R and C at −10%, the whole lane's operating point warns of singular matrices at hold nodes, the front hold node of the even edge stream among them. The warnings come from the first Newton attempts, the operating point converges, and the lane's stall at those crossings followed the codes and the solver settings, not these nodes (converter note, Design failures). Cutting the master or slave keepers of every flip-flop moved the stall to other codes.

## Not run

- Mismatch, supply noise and clock duty error were not simulated.
- The bench ran at ss and ff (and the flip-flop cell at ss only). The tt corner and doubled wire loads were not run on this bench.
- A reset release close to a rising ckd was not simulated. The synchroniser makes the start one ckd period earlier or later, which moves the word boundary by 2 UI and leaves the alignment of the four words unchanged.
