# CML to CMOS converter

Each input is AC coupled through 30 fF into an inverter with a 20 kOhm feedback resistor. The feedback holds the input at the inverter's own threshold, so the duty cycle does not depend on the interpolator's common mode or on the NMOS to PMOS ratio at a corner. A second inverter on each side follows, and a cross-coupled pair of small inverters between the two second-stage outputs keeps `out` and `outb` complementary. The keeper is a third of the second stage, so it aligns the two sides without latching them. The output drivers are 24/32 fins. `out` is taken from the `inn` side, so `out` rises when `inp` - `inn` rises.

Without a clock the second stage sits at its threshold, where the keeper's loop gain is above one, so the converter is a latch with a balance point between its two states. A 200 kOhm resistor from `secondp` to vss breaks that symmetry. Without it the whole lane's operating point settled on the balance point, and small changes elsewhere in the lane made the solver fail there (interpolator note, Operating point of the whole lane).

The coupling corner is far below 6 GHz. After power-up the coupled nodes settle in about 1 ns, which the bench covers with its nine-period lead.

| Device | Fins | Reason |
|---|---|---|
| Ccoupp, Ccoupn | 30 fF | keeps 95% of the swing against about 1 fF of gate |
| Rfbp, Rfbn | 20 kOhm | high-pass corner far below 6 GHz |
| Nfirst*, first stage | 2, 3 | smallest stage, same 2:3 ratio as the chain for a common threshold |
| Nsecond*, second stage | 6, 8 | fan-out of 3 |
| Nkeep*, keeper | 2, 3 | a third of the second stage |
| Nout*, drivers | 24, 32 | edge near 20 ps into 25 fF at tt |
| Ridle | 200 kOhm | 3 to 4 uA while `secondp` is high, 2.5 times the current of 500 kOhm, the weakest value that held the lane's operating point |

## Results

The table below predates the idle resistor. With it, `signoff sim signoff/rxlane.toml pi --corner tt,ss,ff -j 2` on the circuits of a1afb03 gave a duty cycle of 49.8 to 50.6% at tt, 50.0 to 51.2% at ss and 49.7 to 50.3% at ff, out edges of 20.2 / 21.0, 32.0 / 31.3 and 13.7 / 14.7 ps (rise / fall) and 0.21, 0.20 and 0.22 mW (own run, transistors). Against the same design without the resistor the largest duty cycle at ss grew from 50.7 to 51.2%.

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
