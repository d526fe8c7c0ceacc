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

The two CTLE outputs (`vbn0`, `vbn1`) take their PMOS gate from a regulated mirror instead of the diode. A copy of the reference stack (two 4-fin NMOS devices) is fed by an 8-fin PMOS on the node `regulated`, and a five-transistor amplifier (2-fin NMOS pair, 2-fin PMOS loads, a 6-fin tail of about 9 uA) drives `regulated` until the copy sits at the voltage of `iref`. That PMOS then carries the reference current with its drain at a fixed voltage and its source on vdd, as the output PMOS devices do, so the supply no longer changes their ratio. The copy also takes the reference current as it is, so the sink's drain, which follows vdd, drops out as well. The output PMOS devices have 8 fins too, each with 300 Ohm in its source, which holds the CTLE currents at ss within 2.5% of those of the earlier 3-fin mirror with 150 Ohm. The loop's dominant pole is 0.25 pF on `regulated` (Regulation loop).

The amplifier has room to work only if `regulated` sits well above its tail. The 8-fin PMOS devices need about 0.33 V of Vsg at ss, which puts `regulated` near 0.34 V, and the amplifier's tail takes its gate from a 4-fin diode of its own, fed by a 1-fin PMOS on `mirror` (about 6 uA), so that it runs at 1.5 uA/fin with a vdssat near 0.1 V.

The other outputs keep the plain diode mirror, so the delay buffer, the summers and the interpolators see exactly the bias they saw before (`bias_dc.sp` gives the same currents on `vbn2` to `vbn6` as before the amplifier's redesign, to 0.02%).

## Results

`benches/bias_dc.sp` sweeps the supply over 0.665, 0.70 and 0.735 V at each corner. Each output drives a 10-fin replica tail held at 0.2 V, near the quiescent tail Vds of the CTLE at ss. The reference includes the 100 kΩ across the bench source. The figures come from own runs of that deck with the corner header and the bias block in front of it (transistors).

| Figure | tt | ss | ff |
|---|---|---|---|
| Supply current at 0.70 V (uA) | 236.0 | 229.2 | 241.7 |
| Replica tail current at 0.70 V, vbn2, vbn5 and vbn6 (uA/fin) | 9.44 | 8.66 | 9.98 |
| Replica tail current over supply, vbn2, vbn5 and vbn6 | ±4.2% | ±4.9% | ±4.0% |
| Replica tail current at 0.70 V, vbn1 (uA/fin) | 4.99 | 4.98 | 5.03 |
| Replica tail current over supply, vbn1 | ±1.2% | ±0.9% | ±1.3% |
| Replica tail current at 0.70 V, vbn3 and vbn4 (uA/fin) | 3.47 | 3.31 | 3.59 |
| Replica tail current over supply, vbn3 and vbn4 | ±3.9% | ±4.4% | ±3.9% |
| Replica tail current at 0.70 V, vbn0 (uA/fin) | 0.898 | 0.915 | 0.902 |
| Replica tail current over supply, vbn0 | ±1.1% | ±0.5% | ±1.2% |

With the earlier amplifier (3-fin mirror PMOS devices, 150 Ohm, a 1-fin tail on `iref`) the same deck gave 0.922, 0.930 and 0.921 uA/fin on `vbn0` (±1.1%, ±1.8%, ±1.2%), 5.10, 4.98 and 5.15 uA/fin on `vbn1` (±1.4%, ±2.4%, ±1.4%) and a supply current of 227.1, 219.3 and 232.6 uA. The new amplifier's bias branch adds about 9 uA.

With the plain mirror on the CTLE outputs the deck gave 0.917, 0.893 and 0.946 uA/fin on `vbn0` (±3.7%, ±4.1%, ±3.8%), 5.07, 4.80 and 5.27 uA/fin on `vbn1` (±4.0%, ±4.5%, ±3.9%) and a supply current of 196.7, 188.4 and 203.1 uA. The regulated mirror adds about 30 uA. Its currents also spread less over the corners, so at ss the CTLE runs about 5% hotter at 0.665 V than before and at ff about 2.5% cooler.

In the CTLE bench's ac deck (own runs at 0.665, 0.70 and 0.735 V, the CTLE note's front end with the bias block and the earlier amplifier, transistors) the stage currents move as follows.

| Stage current | tt at 0.70 V (mA) | over supply, tt | ss at 0.70 V (mA) | ss at 0.665 V (mA) | over supply, ss |
|---|---|---|---|---|---|
| Stage 1, regulated mirror | 1.295 | ±2.5% | 1.301 | 1.255 | ±3.0% |
| Stage 1, plain mirror | 1.288 | ±5.1% | 1.251 | 1.183 | ±5.3% |
| Stage 2, regulated mirror | 1.185 | ±2.6% | 1.159 | 1.109 | ±3.7% |
| Stage 2, plain mirror | 1.178 | ±5.0% | 1.120 | 1.055 | ±5.6% |

The spread is half the difference between the currents at 0.735 and 0.665 V over the current at 0.70 V. The tt currents moved by 0.5% (stage 1) and 0.6% (stage 2). What is left at ss is mostly the 100 kΩ across the bench reference and the tail Vds, which follows the termination common mode (0.8·vdd).

### Regulation loop

`benches/bias_loop.py` measures the loop on the cell itself. It opens the loop at the gate of the amplifier's input on the replica (`Namplifierp`), closes it again through 1 MH for the operating point, and drives that gate through 1 F with 1 V of AC. The loop gain is minus the replica's voltage over the gate's. The same deck without the break gives the amplifier's headroom at the operating point (Vds less the kit model's vdssat for its tail, its input on the replica and its output device) and the offset between `iref` and the replica. A 70 mV supply step in 10 ps up and back 40 ns later shows the replica tails on `vbn0` and `vbn1` (10 fins at 0.2 V, as in `bias_dc.sp`). `tests/test_bias_loop.py` checks its measurements on one- and two-pole loops and on exponential and underdamped steps, and refuses garbled input and a cell it cannot open.

Own runs of `python3 benches/bias_loop.py --corner CORNER [--temp T]` (transistors):

| Figure | tt | ss | ss, 0 °C | ff | ff, 85 °C |
|---|---|---|---|---|---|
| Loop gain at DC (dB) | 28.4 | 24.3 | 27.4 | 29.3 | 27.0 |
| Unity-gain frequency (MHz) | 87.3 | 52.9 | 70.1 | 119.1 | 95.2 |
| Phase margin (degrees) | 92.0 | 93.4 | 92.3 | 91.8 | 92.4 |
| Offset, `iref` less the replica (mV) | 0.59 | 1.44 | 1.09 | 0.30 | 0.14 |
| Amplifier tail, Vds over vdssat (mV) | 23.7 | 30.6 | 31.1 | 18.1 | 15.1 |
| Amplifier output device, Vds over vdssat (mV) | 164.7 | 92.1 | 96.4 | 228.8 | 233.1 |
| `vbn0` tail, step up (%) | 2.29 | 1.09 | 1.64 | 2.62 | 2.50 |
| `vbn1` tail, step up (%) | 2.50 | 1.79 | 2.09 | 2.70 | 2.63 |
| Overshoot, both tails, both steps (% of the step) | 0.00 | 0 | 0 | 0.00 | 0.00 |
| Crossings of the final value, both tails, both steps | 0 | 0 | 0 | 0 | 0 |
| Settling within 10% of the step, `vbn0` / `vbn1`, step up (ns) | 9.8 / 12.0 | 16.6 / 17.6 | 12.8 / 15.1 | 7.0 / 8.8 | 8.4 / 10.3 |

The earlier amplifier gave a loop gain of 22.5, 10.0, 14.7, 25.3 and 23.5 dB in the same columns, phase margins of 93 to 108 degrees and offsets of 4.1 to 13.9 mV, with its tail 38 to 53 mV under vdssat and its output device 9.8 mV under vdssat at ss.

The dominant pole is 0.25 pF on `regulated`. With 0.5 pF (own runs of the same bench) the phase margin was the same, but at ss the `vbn0` tail overshot its final value by 10% of its 1.09% step at 3 ns, dipped 24% of the step under it at 10 ns and then settled from below (0.36% of the tail current from top to bottom). The supply reaches the output PMOS at once, through its source and through the capacitor on `regulated`, while the loop and the reference resistor follow. With 1 pF the overshoot grew to 46% of the step, and with 0.25 pF it is gone at every corner, so it came from that early path and not from the loop's own poles.

## Open points

- The replica tail at 0.2 V carries about 8% less than 10 uA/fin because the 2-fin output diodes sit at a Vds near 0.42 V. Tail sizes in the blocks on those outputs should count on about 9.4 uA/fin at tt.
- The delay buffer, summer and interpolator outputs still move ±4.0 to ±4.9% over supply on the replica. The regulated mirror could feed them too, but their currents at tt would move by about 4% unless each output gets its own source resistor, and their blocks' data would change with them. We have not done it.

## Design failures and fixes

- The amplifier's 1-fin tail on `iref` sat 38 to 53 mV under its vdssat at every corner (Vds 0.13 V against a vdssat of 0.19 V at ss), and at ss its output device was 9.8 mV under vdssat too, because the 3-fin PMOS on `regulated` needed 0.43 V of Vsg and pulled the output down to 0.24 V. The loop gain was 10 dB at ss and the replica sat 13.9 mV under `iref`. The tail alone on a diode of its own (6 fins at 1.5 uA/fin) left triode, but the output device stayed in it at ss and the gain stayed low. With 6-fin PMOS devices on `regulated` the output device kept 67 mV at ss and the offset fell to 3.6 mV, with 8 fins 92 mV and 1.4 mV, with 12 fins 123 mV and −1.0 mV (own operating points of the bias block). We took 8 fins. The regulation then gave the CTLE about 4.5% more current at ss than before, which the 300 Ohm source resistors take back (Design).
- With the faster amplifier and 0.5 pF on `regulated`, the `vbn0` tail overshot and then dipped under its final value once on a 70 mV supply step at ss, because the supply's direct path through the output PMOS arrived before the loop's correction. 0.25 pF removed it at every corner with the phase margin unchanged (Regulation loop).
- The CTLE stage currents moved ±5.3% and ±5.6% over supply at ss against the ±5% budget, with the plain mirror (about ±1.5% from the 100 kΩ across the bench reference, ±3.4% from the mirrors and ±2% from the CTLE tail Vds). Two cascoded mirrors for `vbn0` and `vbn1` did not help (own runs of the bias deck at tt and ss, transistors). With a cascode gate one Vsg and 5 or 10 kΩ times about 10 uA below vdd, the reference PMOS went into triode and its stacked sink down to 0.17 V, and the replica moved ±6.7% and ±7.0% (5 kΩ) or ±6.3% and ±6.7% (10 kΩ) at ss, 14 to 9% below its current. With the cascode gates on vss the cascodes sit too close to their drains (the `vbn1` one at 0.13 V at ss), and the replica moved ±4.4% and ±5.3% at ss. The regulated mirror (Design) fixed it: ±3.0% and ±3.7% on the CTLE stages at ss.

- A first cut with single devices everywhere gave ±4.6% (tt) and ±5.2% (ss) on the replica. Stacking the reference and sink brought this to ±4.2% and ±4.9%.
- Stacking the PMOS devices as well, or adding 2 to 6 kΩ of source degeneration to every mirror device, made things worse (±5.8 to ±7.6% at ss), because the PMOS outputs lose headroom at 0.665 V.
