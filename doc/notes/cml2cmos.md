# CML to CMOS converter

Each input is AC coupled through 30 fF into an inverter with a 20 kOhm feedback resistor. The feedback holds the input at the inverter's own threshold, so the duty cycle does not depend on the interpolator's common mode or on the NMOS to PMOS ratio at a corner. A second inverter on each side follows, and a cross-coupled pair of small inverters between the two second-stage outputs keeps `out` and `outb` complementary. The keeper is a third of the second stage, so it aligns the two sides without latching them. The output drivers are 24/32 fins. `out` is taken from the `inn` side, so `out` rises when `inp` - `inn` rises.

Without a clock the second stage sits at its threshold, where the keeper's loop gain is above one, so the converter is a latch with a balance point between its two states. The whole lane's operating point settles on that point. At ff, 85 °C and 0.665 V both converters have `secondp` and `secondn` at 0.3255 V and all four clocks at 0.4686 V, so every slicer and deserialiser starts from a clock halfway between its levels. With the glitch-mended interpolator this made the operating point fail at ss and 0 °C, and a 200 kOhm idle resistor from `secondp` to vss was added (interpolator note, Operating point of the whole lane). It went out again with that interpolator, and the converter has no idle resistor now.

The coupling corner is far below 6 GHz. After power-up the coupled nodes settle in about 1 ns, which the bench covers with its nine-period lead.

| Device | Fins | Reason |
|---|---|---|
| Ccoupp, Ccoupn | 30 fF | keeps 95% of the swing against about 1 fF of gate |
| Rfbp, Rfbn | 20 kOhm | high-pass corner far below 6 GHz |
| Nfirst*, first stage | 2, 3 | smallest stage, same 2:3 ratio as the chain for a common threshold |
| Nsecond*, second stage | 6, 8 | fan-out of 3 |
| Nkeep*, keeper | 2, 3 | a third of the second stage |
| Nout*, drivers | 24, 32 | edge near 20 ps into 25 fF at tt |

## Results

The table below is from the converter without the idle resistor, as it stands now. With the resistor, `signoff sim signoff/rxlane.toml pi --corner tt,ss,ff -j 2` on the circuits of a1afb03 gave a duty cycle of 49.8 to 50.6% at tt, 50.0 to 51.2% at ss and 49.7 to 50.3% at ff, out edges of 20.2 / 21.0, 32.0 / 31.3 and 13.7 / 14.7 ps (rise / fall) and 0.21, 0.20 and 0.22 mW (own run, transistors). Against the same design without the resistor the largest duty cycle at ss grew from 50.7 to 51.2%.

Measured by `benches/pi.py`, both converters, every code. Each output is loaded with six clock pins of 4 fF plus 0.15 fF of wire each. Duty cycle is over `out` and `outb` of both converters.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty min (%) | 49.8 | 50.3 | 49.5 |
| duty max (%) | 50.3 | 50.8 | 50.0 |
| out rise, 10-90 (ps) | 20.1 | 32.0 | 13.5 |
| out fall, 10-90 (ps) | 20.9 | 31.4 | 14.7 |
| power (mW) | 0.21 | 0.20 | 0.22 |

With the interpolator at 0.66 mW, one interpolator and its converter draw 1.24 mA at tt against the 1.5 mA budget.

The output edge is 32 ps at ss. If the slicer needs a sharper clock at ss, the drivers can grow to about 32/44 fins for roughly 0.05 mW more, within the budget. We have not run that change.

## Design failures

- **The whole lane stalled at two crossings.** At ff, 85 °C and 0.665 V and at ss with R and C at −10%, lane16 at nominal wire loads had not finished after 45 minutes. We rebuilt the lane bench's deck (its sources, `.option klu rshunt=1e12`, largest step 1 ps at ff and 2 ps at ss) behind the crossing headers of `scripts/crossed_corners.py` and ran its first 1.5 ns, limited to 60 or 300 CPU s (own runs, transistors, one core each). The operating point converges in 3 to 4 s by dynamic gmin stepping at both crossings. Its singular-matrix warnings come from the first Newton attempts and name other nodes in every run, runs that finish among them. A stalled transient took steps of 5 to 20 fs with about 25 Newton iterations a point, and its accepted waveforms showed no ringing at any node.
- The stall depends on the codes and on the solver, not on one node. The table gives the simulated time reached and the CPU time at ff, 85 °C and 0.665 V, with the CTLE at 2, the tap at 16, the delay at 2 and the edge interpolator 16 codes after the data one unless named. With the idle resistor back, the clocks start at the rails and the slicers clocked high sit at their StrongARM balance point (`latp` = `latn` = 0.342 V), but two of five code sets still stalled. Cutting the deserialiser's keepers or doubling every wire load also moved the stall from one code set to another. The same stalled decks ran through with `.option klu` alone, with `klu rshunt=1e10` or with the sparse solver and rshunt 1e12.

| Data code, other change | As now | With 200 kOhm idle resistor | `klu`, `klu rshunt=1e10`, sparse |
|---|---|---|---|
| 8 | 12 ps in 300 s | 1.5 ns in 56 s | 1.5 ns in 53, 51 and 65 s |
| 8, tap 0 | 1.8 ps in 60 s | | 1.5 ns in 60 and 57 s (first two) |
| 0 | 1.36 ns in 60 s | 1.36 ns in 60 s | |
| 16 | 1.5 ns in 52 s | 37 ps in 60 s | 1.5 ns in 72, 65 and 69 s, with the resistor |
| 37, edge 53, CTLE 3, tap 0 (trained on the ff block data) | 1.5 ns in 49 s | | |
| 48 | | 1.31 ns in 60 s | |
| 56 | | 38 ps in 60 s | |
| 8, wire loads doubled | 9.5 ps in 300 s | | |
| 8, at ss with R and C at −10% | 71 ps in 60 s | 1.5 ns in 42 s | 1.5 ns in 31 s (`klu`) |
| 8, wire loads doubled, at ss with R and C at −10% | 1.5 ns in 135 s | | |
| 62, edge 14, tap 1 (trained on the ss block data), at ss with R and C at −10% | 1.5 ns in 36 s | | |

No change to the converter, slicer or deserialiser mended every code set, so none went in. The idle resistor would cost 0.45% of duty cycle at ss for no gain in these runs. The lane bench tried `klu rshunt=1e12` first and turned to its other solver settings only when the operating point failed, so a stalled transient never reached them. It now tries `klu rshunt=1e10` first, then 1e12 and the sparse solver, and `make crossed-corners` runs the whole lane at each crossing (crossed-corner note). With the tracking bias (bias note), `lane_op` with plain `klu` at ff and 85 °C, on the same codes (CTLE 2, tap 16, data code 8), had not finished its 2 ns after 20 minutes in the CI run of 6b3ce40, while `klu rshunt=1e10` and the sparse solver with 1e12 ran it and the other three corners to the end (own runs of the bench's deck, transistors), so `lane_op` now solves with `klu rshunt=1e10`.
