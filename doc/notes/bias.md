# Bias

## Design

Every tail current is set by a voltage across a resistor of the loads' kind, so that the I·R of each resistor-loaded stage holds over `rscale`. The bench reference of 20 uA enters `iref` into a diode made of two stacked 4-fin NMOS devices. At 5 uA/fin that diode's voltage moves by less than 1% over 0 to 85 °C and over supply, and by about 6% over process (0.438 V at ss, 0.412 V at tt, 0.390 V at ff). A five-transistor amplifier (2-fin NMOS pair, 2-fin PMOS loads, a 6-fin tail of about 9 uA) drives the node `regulated` until `replica`, the drain of an 8-fin PMOS on `regulated`, sits at that voltage across Rset (19.9 kOhm). The PMOS then carries V(iref)/Rset, 20 uA at ss, and every output PMOS sits on `regulated` under vdd as it does, so the outputs carry the same current whatever the supply. The loop's dominant pole is 0.25 pF on `regulated` (Regulation loop).

Each output is an 8-fin PMOS into a diode-connected NMOS device. The diodes have 2 fins, except those of the CTLE (24 fins on `vbn0` and 4 fins on `vbn1`) and the summers (6 fins on `vbn3` and `vbn4`). The CTLE's stage 1 tails then run at about 0.9 uA/fin, where their vdssat is low enough for the large-signal check (CTLE note), the stage 2 tails at about 5 uA/fin, and the summer tails at about 3.5 uA/fin, where their vdssat is 0.12 V at ss (summer note). The delay buffer takes a 2-fin copy of `vbn2` into a local diode of its own (delay buffer note). The `vbn2` output has 360 Ohm in its source, which holds the delay buffer's current at ss to that of the former plain mirror (Results). Every output has 1 pF to vss.

| Output | Tails fed | Diode | Source resistor |
|---|---|---|---|
| vbn0 | ctle_stage1 | 24 fins | none |
| vbn1 | ctle_stage2 | 4 fins | none |
| vbn2 | delay_buf | 2 fins | 360 Ohm |
| vbn3 | summer, even | 6 fins | none |
| vbn4 | summer, odd | 6 fins | none |
| vbn5 | pi, data | 2 fins | none |
| vbn6 | pi, edge | 2 fins | none |

The amplifier keeps its own bias from the bench reference, through a stacked sink, a 3-fin PMOS diode on `mirror` and a 1-fin PMOS into a 4-fin diode (about 6 uA), so that its tail runs at 1.5 uA/fin with a vdssat near 0.1 V. Biased from the loop's own output, the loop would have a second state with no current at all. The amplifier has room to work only if `regulated` sits well above its tail. The 8-fin PMOS devices need about 0.33 V of Vsg at ss, which puts `regulated` near 0.34 V.

Rset is the only resistor that sets a current, and it follows `rscale` as the loads do. With R and C at −10% at ss the tails carry about 19 to 22% more than at ss, and at ff with R and C at +10% about 13 to 15% less than at ff (Results), so the swing and gain of each stage stay near those of the corner. Process still moves V(iref) by about 6% each way, which raises I·R at ss and lowers it at ff.

## Results

`benches/bias_dc.sp` sweeps the supply over 0.665, 0.70 and 0.735 V at each corner. Each output drives a 10-fin replica tail held at 0.2 V, near the quiescent tail Vds of the CTLE at ss. The reference includes the 100 kΩ across the bench source. The operating point of the same deck gives each output device's current into its diode. The figures come from own runs of that deck with the corner header, or the crossing's header of `scripts/crossed_corners.py`, and the bias block in front of it (transistors).

| Figure | tt | ss | ff | ss, R and C −10% | ff, R and C +10% |
|---|---|---|---|---|---|
| V(iref) (V) | 0.4123 | 0.4376 | 0.3901 | 0.4376 | 0.3901 |
| Supply current at 0.70 V (uA) | 231.4 | 226.5 | 240.0 | 260.9 | 209.2 |
| Output current into its diode, vbn0 (uA) | 22.53 | 22.30 | 23.65 | 27.20 | 19.54 |
| Output current into its diode, vbn1 (uA) | 21.54 | 21.14 | 22.59 | 25.54 | 18.68 |
| Output current into its diode, vbn2 (uA) | 18.78 | 18.49 | 19.53 | 22.20 | 16.03 |
| Output current into its diode, vbn3 and vbn4 (uA) | 21.84 | 21.51 | 22.89 | 26.10 | 18.92 |
| Output current into its diode, vbn5 and vbn6 (uA) | 20.82 | 20.11 | 21.88 | 23.86 | 18.14 |
| Replica tail current at 0.70 V, vbn0 (uA/fin) | 0.907 | 0.895 | 0.949 | 1.085 | 0.786 |
| Replica tail current at 0.70 V, vbn2 (uA/fin) | 8.53 | 8.24 | 8.94 | 9.75 | 7.40 |
| Replica tail current over supply, every output | ±0.02 to ±0.33% | ±0.11 to ±0.50% | ±0.21 to ±0.33% | ±0.07 to ±0.61% | ±0.24 to ±0.31% |

The spread is half the difference between the currents at 0.735 and 0.665 V over the current at 0.70 V. At ss with R and C at −10% the outputs carry 19 to 22% more than at ss, against the 22% that holds I·R, and at ff with R and C at +10% 17 to 18% less than at ff. At ss at 0 °C the outputs stay within 1.3% of ss, and at ff at 85 °C and 0.665 V within 2.6% of ff. `vbn2` and the interpolators' outputs track a little less than `vbn0`, because their 2-fin diodes run at 10 uA/fin and leave their output PMOS less Vds.

The former design took the bench reference through a stacked sink and a 3-fin PMOS diode on `mirror` into 3-fin PMOS output devices, and only the CTLE outputs through a regulated mirror with a copy of the reference stack in place of Rset. Its currents did not follow `rscale`, and its plain outputs moved ±4.0 to ±4.9% over supply. At ss the output currents were 22.55, 21.44, 18.48, 20.21 and 18.48 uA in the order of the table. On `vbn0`, `vbn2`, `vbn3` and `vbn5` they were 22.31, 20.93, 22.09 and 20.93 uA at tt and 22.70, 22.75, 23.72 and 22.75 uA at ff (own operating points of the same deck on the circuits of 894f438). The new block therefore gives the delay buffer its former current at ss and 10% and 14% less at tt and ff, the summers 6% more at ss and 1% and 3% less at tt and ff, and the interpolators 9% more at ss, 0.5% less at tt and 4% less at ff. Without the 360 Ohm source resistor the delay buffer's current at ss rose by 8.8%, and the `ctle` bench at ss gave `delay_tail_margin` 26.34 mV against its 30 mV row (own run, transistors, 389 CPU s).

### Regulation loop

`benches/bias_loop.py` measures the loop on the cell itself. It opens the loop at the gate of the amplifier's input on the replica (`Namplifierp`), closes it again through 1 MH for the operating point, and drives that gate through 1 F with 1 V of AC. The loop gain is minus the replica's voltage over the gate's. The same deck without the break gives the amplifier's headroom at the operating point (Vds less the kit model's vdssat for its tail, its input on the replica and its output device) and the offset between `iref` and the replica. A 70 mV supply step in 10 ps up and back 40 ns later shows the replica tails on `vbn0` and `vbn1` (10 fins at 0.2 V, as in `bias_dc.sp`). `tests/test_bias_loop.py` checks its measurements on one- and two-pole loops and on exponential and underdamped steps, and refuses garbled input and a cell it cannot open.

Own runs of `python3 benches/bias_loop.py --corner CORNER [--temp T]` (transistors):

| Figure | tt | ss | ss, 0 °C | ff | ff, 85 °C |
|---|---|---|---|---|---|
| Loop gain at DC (dB) | 39.0 | 33.5 | 37.8 | 40.6 | 37.2 |
| Unity-gain frequency (MHz) | 293 | 149 | 225 | 433 | 305 |
| Phase margin (degrees) | 89.9 | 90.8 | 90.2 | 89.6 | 90.1 |
| Offset, `iref` less the replica (mV) | 0.24 | 0.77 | 0.70 | 0.10 | −0.28 |
| Amplifier tail, Vds over vdssat (mV) | 23.9 | 31.0 | 31.4 | 18.2 | 15.4 |
| Amplifier output device, Vds over vdssat (mV) | 170.8 | 100.5 | 102.6 | 232.6 | 239.5 |
| `vbn0` tail, step up (%) | 0.30 | −0.99 | −0.47 | 0.62 | 0.61 |
| `vbn1` tail, step up (%) | 0.56 | −0.21 | 0.07 | 0.73 | 0.77 |
| Largest overshoot past the final value, step up (% of the tail current) | 0.26 | 0.15 | 0.24 | 0.10 | 0.05 |
| Settling within 10% of the step, `vbn0` / `vbn1`, step up (ns) | 10.5 / 11.3 | 10.4 / 18.4 | 11.3 / 21.5 | 6.4 / 7.7 | 7.9 / 9.2 |

Rset in place of the replica stack raises the loop gain by 9 to 11 dB, since `replica` now has 22 kOhm to vss instead of the stack's 1/gm, and the unity-gain frequency rises with it, with no loss of phase margin. The supply steps now move the tails by less than 1%, so the bench's overshoot, which it gives as a share of the step, reaches 85% of a 0.30% step at tt. The table gives it as a share of the tail current instead.

The former design (replica stack) gave a loop gain of 28.4, 24.3, 27.4, 29.3 and 27.0 dB in the same columns, 53 to 119 MHz, phase margins of 92 to 93 degrees, offsets of 0.14 to 1.44 mV and tail steps of 1.1 to 2.7%. The amplifier before that gave a loop gain of 22.5, 10.0, 14.7, 25.3 and 23.5 dB, phase margins of 93 to 108 degrees and offsets of 4.1 to 13.9 mV, with its tail 38 to 53 mV under vdssat and its output device 9.8 mV under vdssat at ss.

The dominant pole is 0.25 pF on `regulated`. With 0.5 pF (own runs of the same bench) the phase margin was the same, but at ss the `vbn0` tail overshot its final value by 10% of its 1.09% step at 3 ns, dipped 24% of the step under it at 10 ns and then settled from below (0.36% of the tail current from top to bottom). The supply reaches the output PMOS at once, through its source and through the capacitor on `regulated`, while the loop and the reference resistor follow. With 1 pF the overshoot grew to 46% of the step, and with 0.25 pF it is gone at every corner, so it came from that early path and not from the loop's own poles.

## Open points

- The replica tail at 0.2 V carries about 15% less than 10 uA/fin on `vbn2` and about 9% less on `vbn5` and `vbn6`, because the 2-fin output diodes sit at a Vds near 0.42 V. Tail sizes in the blocks on those outputs should count on that.
- V(iref) still moves about 6% each way over process, so I·R is about 6% higher at ss and 5% lower at ff than at tt. A reference with no process term would need a bandgap, which the lane does not have.

## Design failures and fixes

- The amplifier's 1-fin tail on `iref` sat 38 to 53 mV under its vdssat at every corner (Vds 0.13 V against a vdssat of 0.19 V at ss), and at ss its output device was 9.8 mV under vdssat too, because the 3-fin PMOS on `regulated` needed 0.43 V of Vsg and pulled the output down to 0.24 V. The loop gain was 10 dB at ss and the replica sat 13.9 mV under `iref`. The tail alone on a diode of its own (6 fins at 1.5 uA/fin) left triode, but the output device stayed in it at ss and the gain stayed low. With 6-fin PMOS devices on `regulated` the output device kept 67 mV at ss and the offset fell to 3.6 mV, with 8 fins 92 mV and 1.4 mV, with 12 fins 123 mV and −1.0 mV (own operating points of the bias block). We took 8 fins. The regulation then gave the CTLE about 4.5% more current at ss than before, which 300 Ohm source resistors took back, until Rset replaced the replica stack (Design).
- With the faster amplifier and 0.5 pF on `regulated`, the `vbn0` tail overshot and then dipped under its final value once on a 70 mV supply step at ss, because the supply's direct path through the output PMOS arrived before the loop's correction. 0.25 pF removed it at every corner with the phase margin unchanged (Regulation loop).
- The CTLE stage currents moved ±5.3% and ±5.6% over supply at ss against the ±5% budget, with the plain mirror (about ±1.5% from the 100 kΩ across the bench reference, ±3.4% from the mirrors and ±2% from the CTLE tail Vds). Two cascoded mirrors for `vbn0` and `vbn1` did not help (own runs of the bias deck at tt and ss, transistors). With a cascode gate one Vsg and 5 or 10 kΩ times about 10 uA below vdd, the reference PMOS went into triode and its stacked sink down to 0.17 V, and the replica moved ±6.7% and ±7.0% (5 kΩ) or ±6.3% and ±6.7% (10 kΩ) at ss, 14 to 9% below its current. With the cascode gates on vss the cascodes sit too close to their drains (the `vbn1` one at 0.13 V at ss), and the replica moved ±4.4% and ±5.3% at ss. The regulated mirror (Design) fixed it: ±3.0% and ±3.7% on the CTLE stages at ss.

- At ss with R and C at −10% and doubled wire loads the summer eye fell to 42.32 mVppd against 109.25 at ss (design review), and the interpolators' swing there was 0.276 Vppd against the 0.3 Vppd row, because the loads followed `rscale` while the tails followed the bench reference. Rset now sets every tail (Design). With it, `scripts/crossed_corners.py --bench pi --crossing ss_rc_low --cores 1` gave 0.308 Vppd, 64 codes a turn and 3.52° of INL (own run, transistors, 195 CPU s), and `signoff sim signoff/rxlane.toml pi --corner ss` gave 0.346 Vppd and 2.87° at ss (0.345 Vppd with doubled wire loads).
- With every output on the regulated gate and no source resistor, the delay buffer carried 8.8% more at ss than on the former plain mirror, whose current fell with the 0.665 V supply, and `delay_tail_margin` fell to 26.34 mV against 30 (own run of the `ctle` bench at ss, transistors). 360 Ohm in `vbn2`'s source brought the current back and the row to 33.62 mV (Results).
- A first cut with single devices everywhere gave ±4.6% (tt) and ±5.2% (ss) on the replica. Stacking the reference and sink brought this to ±4.2% and ±4.9%.
- Stacking the PMOS devices as well, or adding 2 to 6 kΩ of source degeneration to every mirror device, made things worse (±5.8 to ±7.6% at ss), because the PMOS outputs lose headroom at 0.665 V.
