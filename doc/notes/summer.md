# Summer

## Design

The summer is a resistor-loaded main pair with a tap pair and a dump pair on the same two loads. The main pair (80 fins a side) takes `inp` and `inn` from the delay buffer and runs from a 100-fin tail, 1.0 mA with the bench reference. The tap pair (28 fins a side) takes `fbp` and `fbn`, the rail-to-rail outputs of the other path's data slicer. A high `fbp` steers the tap current into `outp`, so the summer subtracts h1 when the previous bit was a one. The 230 Ω loads put the output common mode at 0.545 V at tt.

The tap current comes from a 5-bit binary DAC of current cells on `vbn` with 16, 8, 4, 2 and 1 fins for `tap4` to `tap0`, about 10 uA a fin. Every bit has a second, equal cell on the dump node. The code switches the gates of the two cells between `vbn` and vss through transmission gates, so exactly one of them conducts. The dump pair splits the current of the bits that are off equally between the loads. The output common mode therefore moves by less than 0.2 mV over the 32 codes, and the supply current does not depend on the code.

We take h1 as half the differential output change between the two states of the fb inputs, so the output is the main cursor less h1 times the previous decision (±1).

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | delay buffer output, common mode 0.52 to 0.60 V over the corners |
| fbp, fbn | in | rail-to-rail decision of the other path, about 0.6 fF each |
| outp, outn | out | two slicer inputs |
| tap4..tap0 | in | h1 code, binary, rail to rail |
| vbn | in | vbn3 (even) or vbn4 (odd) |
| vdd, vss | supply | |

| Device | Size | Reason |
|---|---|---|
| Load | 230 Ω | 0.67 mA a side, output at 0.545 V at tt |
| Main pair | 80 fins | 6 uA/fin, gm/ID 13, gain 1.4 at tt |
| Main tail | 100 fins | 1.0 mA |
| Tap pair | 28 fins | 310 uA at Vgs 0.45 V leaves the DAC cells 0.21 V at ss |
| Dump pair | 14 fins | half the tap pair for half its current |
| DAC cells | 16, 8, 4, 2, 1 fins, twice | 310 uA full scale, 2.5 mV of h1 a step |
| Gate switches, inverters | 1 fin | static code |

## Results

`benches/summer_tap.sp` drives the main inputs at 0.55 V through 50 Ω and the fb inputs from two complementary 50 Ω sources with 15 ps ramps that cross at mid-rail. The tap code goes in through 1 kΩ. Two slicers load the output with their clocks held low. Settling is measured at code 31, from the crossing of `fbp` and `fbn` to the last crossing of 90% of the output step. The band figure is the last time the output is more than 10% away from its final value. Both fb directions give the same figures, and the tables show one.

| Figure | tt | ss | ff | ss, wscale 2 |
|---|---|---|---|---|
| h1, code 1 (mV) | 2.51 | 2.64 | 2.36 | 2.64 |
| h1, code 31 (mV) | 73.8 | 73.5 | 70.7 | 73.5 |
| h1 monotonic | 1 | 1 | 1 | 1 |
| Largest step error (LSB) | 0.05 | 0.14 | 0.04 | 0.14 |
| Output common mode, code 0 and 31 (V) | 0.545 | 0.507 | 0.587 | 0.507 |
| Tap settled to 90% after the fb crossing (ps) | 4.6 | 5.6 | 3.7 | 5.6 |
| Tap within 10% of final (ps) | 4.5 | 5.6 | 3.6 | 5.6 |
| Tap overshoot (%) | 7.0 | 3.5 | 9.8 | 3.1 |
| Tap 10 to 90% (ps) | 8.4 | 9.6 | 7.5 | 9.7 |
| Main-path gain (dB) | 2.69 | 1.14 | 3.56 | 1.14 |
| Supply current (mA) | 1.35 | 1.24 | 1.43 | 1.24 |

With a slicer clock-to-q of 20 to 25 ps the tap is 90% settled 25 to 30 ps after the data clock edge at tt, inside the 33 ps budget. At ss the 41.7 ps budget leaves 36 ps for the slicer's clock-to-q.

The main-path bandwidth printed by the bench is above 450 GHz at every corner, because each output carries only about 1.5 fF. It is measured from the input pins, so it leaves out the source, and the path bandwidth is set by the delay buffer ahead of the summer (39 GHz at code 0, 4.3 GHz at code 4).

## Open points

- The output common mode at ff is 0.587 V, above the 0.50 to 0.55 V range. A fixed tail current through the load follows vdd (±35 mV) and rscale (±10%), so the range cannot hold at both ss and ff. We centred tt at 0.545 V and kept ss above 0.5 V.
- The bench reference (20 uA with 100 kΩ across it) gives the tails about 10.3 uA/fin at tt. The bias block gives 9.44, so in the lane the currents are about 9% lower. That makes h1 full scale about 67 mV at tt and 67 mV at ss, and raises the output common mode by about 13 mV (0.558 V at tt, 0.600 V at ff).
- The fb ramps cross at mid-rail, which is where the tap node dips most. The slicer's real output stage may cross elsewhere, and its edges are slower than 15 ps if it carries more than the 2.2 fF it was sized for.
- We measured only small-signal main-path gain. Compression of the main pair at the full CTLE swing was not run.

## Design failures and fixes

- The first DAC had series select switches of the cell's size in the cell drains and a 22-fin tap pair. At ss the cells sat at 0.13 V, h1 full scale fell to 60.7 mV and the largest step error was 0.25 LSB. A 28-fin tap pair and switches of twice the cell raised h1 to 69 mV at ss.
- That DAC overshot. At tt the output step peaked at 118 to 120% and stayed more than 10% off its final value until 10 ps after the fb crossing. When `fbp` and `fbn` cross at mid-rail the tap node falls from 0.27 V to 0.07 V, and its recharge, including 60 fins of switch capacitance, flows through the side that has just turned on. Switching the cell gates instead of their drains removed that capacitance from the tap node. The overshoot fell to 7% and the band time to 4.5 ps.
