# Delay buffer

## Design

`delay_buf` is a resistor-loaded NMOS pair with split tails. A 240 Ω resistor between the two sources brings the gain down to about one (0.95 to 1.12 over the corners and an input common mode of 0.5 to 0.6 V). Each side has a 50-fin tail on `vbn`, so the stage takes 1.0 mA with the bench reference, and the 280 Ω loads put the output common mode at 0.555 V at tt.

Four switched capacitor pairs sit on the outputs, one pair for each of `dly3` to `dly0`. The code is a thermometer that fills from `dly0`, so code n closes bits 0 to n−1. In each branch the step capacitor runs from the output to a node x, and an 80-fin NMOS switch runs from x to vss, so the switch always has the full supply on its gate. With the switch open, x floats and the step capacitor only sees the small drain capacitance of the switch.

The step capacitor is part ideal capacitor and part NMOS gate capacitance, with the gate on the output and source and drain on x. An ideal capacitor follows `cscale`, so an all-ideal step moves by the RC product, 1.21 at ss and 0.81 at ff, a spread of 1.49 against the 1.58 that the 3.8 to 6 ps window allows. Gate capacitance moves the other way (0.84 of its tt value at ss and 1.24 at ff, measured at a 0.55 V gate). With about 45% of each step in the gate, the steps at the three corners lie within 15% of each other.

The first notch shows less delay than the later ones, because while the buffer is fast its pole is partly hidden behind the input edge and the summer. The bits are therefore graded, with bit 0 largest.

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | CTLE stage 2 output, common mode 0.5 to 0.6 V |
| outp, outn | out | main pairs of both summers |
| dly3..dly0 | in | delay code, thermometer, rail to rail |
| vbn | in | vbn2 |
| vdd, vss | supply | |

| Device | Size | Reason |
|---|---|---|
| Load | 280 Ω | output at 0.555 V at tt, 0.516 V at ss |
| Input pair | 100 fins | 5 uA/fin, gm/ID 13, leaves the tail 0.16 V at a 0.5 V input |
| Degeneration | 240 Ω | takes gm times the load from 1.8 to unity gain |
| Tails | 2 × 50 fins | 1.0 mA |
| Step capacitor, bits 0 to 3 | 16.6, 15.3, 14.5, 14.3 fF ideal with 216, 200, 190, 186 gate fins | about 4.8 ps a notch at tt |
| Switch | 80 fins | 67 Ω at tt, so the branch time constant stays under 3 ps |

## Results

`benches/delay.sp` drives a 1 ns square wave of 0.3 Vppd differential at a 0.55 V common mode through 50 Ω a side with 15 ps edges. The buffer drives both summers with their tap code at zero, and each summer drives two slicers with their clocks held low. Delay runs from the differential crossing at the buffer input pins to the differential crossing at the even summer output, averaged over the rising and the falling edge. Bandwidth is the buffer's own, from its input pins to its output.

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| Delay, code 0 (ps) | 4.87 | 4.95 | 4.73 | 5.17 |
| Delay, code 4 (ps) | 24.05 | 25.16 | 23.31 | 25.23 |
| Steps, codes 1 to 4 (ps) | 4.72, 4.91, 4.80, 4.76 | 4.79, 5.24, 5.12, 5.06 | 4.66, 4.72, 4.62, 4.58 | 4.73, 5.21, 5.09, 5.03 |
| `step_min_ps` | 4.72 | 4.79 | 4.58 | 4.73 |
| `step_max_ps` | 4.91 | 5.24 | 4.72 | 5.21 |
| `monotonic` | 1 | 1 | 1 | 1 |
| Bandwidth, code 0 (GHz) | 39.2 | 40.2 | 39.3 | 38.0 |
| Bandwidth, code 4 (GHz) | 4.53 | 4.25 | 4.70 | 4.25 |
| Output common mode (V) | 0.555 | 0.516 | 0.598 | 0.516 |
| Supply current (mA) | 1.03 | 0.97 | 1.09 | 0.97 |

Every step is inside 3.8 to 6 ps at every corner, with at least 0.76 ps to spare at either end.

## Open points

- The output common mode at ff is 0.598 V, above the 0.57 V the summer inputs were planned for. The fixed tail current through the load follows vdd and rscale, and we kept ss above 0.5 V. The summer main pair still has 0.15 V or more across its tail at every corner.
- The bias block gives about 9% less current than the bench reference, which raises the output common mode by about 13 mV in the lane. The delay steps are set by R and C and barely move with the current.
- Each notch cuts the buffer bandwidth, from 39 GHz at code 0 to about 4.5 GHz at code 4. The lane's pulse responses carry this at every code.
- The gate part of a step capacitor changes by about ±7% over ±70 mV of output swing, so large signals see a slightly different step than the crossing does.
- The slicer clocks are held low in the bench. Kickback from clocked slicers is not in these figures.

## Design failures and fixes

- A first cut with a 24 fF ideal capacitor behind a 20-fin switch (270 Ω at tt) gave steps of 2.9, 2.9, 4.4 and 4.5 ps at tt. The switch resistance hid part of the capacitor while the output was still fast. An 80-fin switch brought the steps to 3.8 to 4.3 ps.
- With ideal capacitors only, the steps spread from 3.10 ps at ff to 5.17 ps at ss, below 3.8 ps at ff, as the RC product predicts. A 40-fin switch, meant to slow the steps at ss, made the code-to-code spread larger than what it saved over corners (2.98 to 5.31 ps). Putting about 45% of each step into gate capacitance fixed it.
- With equal bits the steps rose with code, from 3.84 to 4.28 ps at tt. Grading the bits gave 4.72 to 4.91 ps.
