# Bias

## Design

The bench reference of 20 uA enters `iref` into a diode made of two stacked 4-fin NMOS devices. A matching stacked sink copies it into a 3-fin PMOS diode, and 3-fin PMOS devices mirror that current into seven diode-connected NMOS devices, one for each `vbn` output (the two of the CTLE through the regulated mirror below). The diodes have 2 fins, except those of the CTLE (24 fins on `vbn0` and 4 fins on `vbn1`) and the summers (6 fins on `vbn3` and `vbn4`). The CTLE's stage 1 tails then run at about 0.9 uA/fin, where their vdssat is low enough for the large-signal check (CTLE note), the stage 2 tails at about 5 uA/fin, and the summer tails at about 3.5 uA/fin, where their vdssat is 0.12 V at ss (summer note). The delay buffer takes a 2-fin copy of `vbn2` into a local diode of its own (delay buffer note). Every output has 1 pF to vss, and the PMOS gate has 0.5 pF to vdd.

| Output | Tails fed | Diode |
|---|---|---|
| vbn0 | ctle_stage1 | 24 fins |
| vbn1 | ctle_stage2 | 4 fins |
| vbn2 | delay_buf | 2 fins |
| vbn3 | summer, even | 6 fins |
| vbn4 | summer, odd | 6 fins |
| vbn5 | pi, data | 2 fins |
| vbn6 | pi, edge | 2 fins |

The reference and sink are stacked because the sink drain follows vdd. A stack of two moves less with its drain than a single device and costs no headroom there, since the sink has about 0.28 V.

The two CTLE outputs (`vbn0`, `vbn1`) take their PMOS gate from a regulated mirror instead of the diode. A copy of the reference stack (two 4-fin NMOS devices) is fed by a 3-fin PMOS on the node `regulated`, and a five-transistor amplifier (2-fin NMOS pair, 2-fin PMOS loads, a 1-fin tail on `iref` of about 10 uA) drives `regulated` until the copy sits at the voltage of `iref`. That PMOS then carries the reference current with its drain at a fixed voltage and its source on vdd, as the output PMOS devices do, so the supply no longer changes their ratio. The copy also takes the reference current as it is, so the sink's drain, which follows vdd, drops out as well. A 150 Ohm resistor in each output's source brings the tt current back within 1% of the plain mirror, because the copy's PMOS sits at a smaller Vsd (about 0.27 V at tt) than the diode did. The loop's dominant pole is 0.5 pF on `regulated`. A supply step of 70 mV in 10 ps at ss settles without overshoot on `vbn0`, `vbn1` and `regulated` (own transient of the bias deck).

The other outputs keep the plain diode mirror, so the delay buffer, the summers and the interpolators see exactly the bias they saw before.

## Results

`benches/bias_dc.sp` sweeps the supply over 0.665, 0.70 and 0.735 V at each corner. Each output drives a 10-fin replica tail held at 0.2 V, near the quiescent tail Vds of the CTLE at ss. The reference includes the 100 kΩ across the bench source. The figures come from own runs of that deck with the corner header and the bias block in front of it (transistors).

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply current at 0.70 V (uA) | 227 | 219 | 233 |
| Replica tail current at 0.70 V, vbn2, vbn5 and vbn6 (uA/fin) | 9.44 | 8.66 | 9.98 |
| Replica tail current over supply, vbn2, vbn5 and vbn6 | ±4.2% | ±4.9% | ±4.0% |
| Replica tail current at 0.70 V, vbn1 (uA/fin) | 5.10 | 4.98 | 5.15 |
| Replica tail current over supply, vbn1 | ±1.4% | ±2.4% | ±1.4% |
| Replica tail current at 0.70 V, vbn3 and vbn4 (uA/fin) | 3.47 | 3.31 | 3.59 |
| Replica tail current over supply, vbn3 and vbn4 | ±3.9% | ±4.4% | ±3.9% |
| Replica tail current at 0.70 V, vbn0 (uA/fin) | 0.922 | 0.930 | 0.921 |
| Replica tail current over supply, vbn0 | ±1.1% | ±1.8% | ±1.2% |

With the plain mirror on the CTLE outputs the same deck gave 0.917, 0.893 and 0.946 uA/fin on `vbn0` (±3.7%, ±4.1%, ±3.8%), 5.07, 4.80 and 5.27 uA/fin on `vbn1` (±4.0%, ±4.5%, ±3.9%) and a supply current of 196.7, 188.4 and 203.1 uA. The regulated mirror adds about 30 uA. Its currents also spread less over the corners, so at ss the CTLE runs about 5% hotter at 0.665 V than before and at ff about 2.5% cooler.

In the CTLE bench's ac deck (own runs at 0.665, 0.70 and 0.735 V, the CTLE note's front end with the bias block, transistors) the stage currents move as follows.

| Stage current | tt at 0.70 V (mA) | over supply, tt | ss at 0.70 V (mA) | ss at 0.665 V (mA) | over supply, ss |
|---|---|---|---|---|---|
| Stage 1, regulated mirror | 1.295 | ±2.5% | 1.301 | 1.255 | ±3.0% |
| Stage 1, plain mirror | 1.288 | ±5.1% | 1.251 | 1.183 | ±5.3% |
| Stage 2, regulated mirror | 1.185 | ±2.6% | 1.159 | 1.109 | ±3.7% |
| Stage 2, plain mirror | 1.178 | ±5.0% | 1.120 | 1.055 | ±5.6% |

The spread is half the difference between the currents at 0.735 and 0.665 V over the current at 0.70 V. The tt currents moved by 0.5% (stage 1) and 0.6% (stage 2). What is left at ss is mostly the 100 kΩ across the bench reference and the tail Vds, which follows the termination common mode (0.8·vdd).

## Open points

- The replica tail at 0.2 V carries about 8% less than 10 uA/fin because the 2-fin output diodes sit at a Vds near 0.42 V. Tail sizes in the blocks on those outputs should count on about 9.4 uA/fin at tt.
- The delay buffer, summer and interpolator outputs still move ±4.0 to ±4.9% over supply on the replica. The regulated mirror could feed them too, but their currents at tt would move by about 4% unless each output gets its own source resistor, and their blocks' data would change with them. We have not done it.

## Design failures and fixes

- The CTLE stage currents moved ±5.3% and ±5.6% over supply at ss against the ±5% budget, with the plain mirror (about ±1.5% from the 100 kΩ across the bench reference, ±3.4% from the mirrors and ±2% from the CTLE tail Vds). Two cascoded mirrors for `vbn0` and `vbn1` did not help (own runs of the bias deck at tt and ss, transistors). With a cascode gate one Vsg and 5 or 10 kΩ times about 10 uA below vdd, the reference PMOS went into triode and its stacked sink down to 0.17 V, and the replica moved ±6.7% and ±7.0% (5 kΩ) or ±6.3% and ±6.7% (10 kΩ) at ss, 14 to 9% below its current. With the cascode gates on vss the cascodes sit too close to their drains (the `vbn1` one at 0.13 V at ss), and the replica moved ±4.4% and ±5.3% at ss. The regulated mirror (Design) fixed it: ±3.0% and ±3.7% on the CTLE stages at ss.

- A first cut with single devices everywhere gave ±4.6% (tt) and ±5.2% (ss) on the replica. Stacking the reference and sink brought this to ±4.2% and ±4.9%.
- Stacking the PMOS devices as well, or adding 2 to 6 kΩ of source degeneration to every mirror device, made things worse (±5.8 to ±7.6% at ss), because the PMOS outputs lose headroom at 0.665 V.
