# Clock input buffer

Each `clk_inbuf` is two inverters and a series resistor, so `out` has the same polarity as `in`. It drives one input of each interpolator. That load is the gates of two 64-fin pair devices in each pi, about 8 fF with the wire.

The interpolator needs input edges of 20 to 30 ps so that it interpolates rather than switches. An inverter sized for 23 ps at tt gave 30.3 ps at ss and 17.3 ps at ff, because inverter delay spreads by about 1.6 from ss to ff while the window allows only 1.5. We therefore made the driver strong (12/17 fins) and let a 1.2 kOhm resistor and the pi gates set the edge. The resistor spreads only by `rscale`, so the edge now spreads from 21.5 to 28.3 ps.

| Device | Fins | Reason |
|---|---|---|
| Nfirstdown, Nfirstup | 4, 6 | fan-out of 3 into the driver, light load on the 50 Ohm source |
| Noutdown, Noutup | 12, 17 | about 0.6 kOhm on, small against the resistor |
| Rseries | 1.2 kOhm | sets the edge with about 8 fF of pi gates |

## Results

Measured by `benches/pi.py` on ck0, with both interpolators as the load. Edges are 10-90%. Power is for all eight buffers, from their own supply.

| Figure | tt | ss | ff |
|---|---|---|---|
| rise (ps) | 24.5 | 28.3 | 22.1 |
| fall (ps) | 23.6 | 26.6 | 21.5 |
| power of eight (mW) | 0.22 | 0.18 | 0.26 |

The budget is 0.8 mW for eight, so there is room to drive larger interpolator pairs if the ss tail headroom is ever widened.

The bench phases are linear 20 ps ramps (0-100%) behind 50 Ohm. A faster or slower bench edge moves the first inverter only, and the resistor stage sets the output edge.
