# Quarter-rate variant

The lane samples at half rate: two summers, four StrongARM slicers and two interpolators at 6 GHz. A quarter-rate lane would sample with 3 GHz clocks in four phases, so every clock block runs at half the frequency and every sampler has four UI to resolve. The variant is planned for later and nothing of it is built. We list what each block would have to change, so that the work can be sized.

## Blocks

| Block | Change at quarter rate |
|---|---|
| rx_term, ctle_stage1, ctle_stage2 | None in the circuit. The equaliser still has to open the eye at 6 GHz, because the data rate is the same. |
| delay_buf | Drives four summers instead of two, so its load doubles and its bandwidth falls. The notch capacitors would be resized to keep each step within 3.8 to 6 ps at every corner. |
| summer | Four summers, one per phase. The DFE tap still has to settle within one UI of the previous phase's decision, so the feedback loop is exactly as tight as at half rate. A speculative (loop-unrolled) tap would relax it but doubles the data slicers again. |
| slicer | Eight slicers (four data, four edge), each clocked at 3 GHz. Regeneration has twice the time, so the input pair can shrink and the kickback falls, but the trim and threshold registers double. |
| clk_inbuf | The eight bench phases would come at 3 GHz, or a divider would make the quadrature phases from the 6 GHz phases. |
| pi | Each interpolator has to deliver a quadrature pair (0 and 90 degrees at 3 GHz). Either four interpolators, or two with a divide-by-2 behind each. One code would then be 1/64 of a 333 ps period, 5.2 ps, twice the present step, so the code width would grow by one bit to keep 2.6 ps. |
| cml2cmos | Four per interpolator output pair, each with its own duty-cycle budget. A CMOS interpolator becomes possible at 3 GHz and would save the CML tails. |
| deser4, div4 | Each slicer stream is at 3 Gb/s, so the 1:4 becomes 1:2 for a 1.5 GHz word, or stays 1:4 for a 750 MHz word to the logic. |
| bias | Twice the summer and slicer tails, and new tails for the quadrature stages. |
| logic | The gearbox takes eight streams. The CDR votes on four data and four edge bits per sampling clock, the trim runs over eight slicers, and the register map grows for the new thresholds and codes. The training sequence itself is unchanged. |
| model | Four sampling instants per code, eight threshold tables and four summers' pulses. |

## What would improve and what would not

The clock buffers, interpolators and cml2cmos stages draw most of their current to reach 6 GHz, so halving their frequency is where the energy per bit would fall. The DFE feedback path and the front end's bandwidth are set by the data rate and gain nothing. The phase-to-phase skew of four clocks adds a new error term to the CDR's edge votes and needs a calibration the half-rate lane does not have.
