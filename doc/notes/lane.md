# Lane bench

`benches/lane.py` is the lane16 and lane5 bench. At its corner it first simulates the blocks it needs for the codes, then runs the whole transistor deck through the channel and compares the deserialised bits with those sent.

| Step | Deck | What it gives |
|---|---|---|
| pulse, one per CTLE code | channel, rx_term, both CTLE stages, delay_buf, both summers, four slicers held in reset | pulse at the even summer's output, its best instant and cursors |
| tap | bias, one summer with fb held each way, two slicers as loads | the summer's full-scale h1 |
| clock map | eight clk_inbuf, both pi and cml2cmos, four slicer clock pins, the deserialiser clock pins as 1.5 fF each | rising ckd at the slicer pin after ck0, for the codes tried |
| lane | channel and `rx_lane` with every block | errors, bits, summer eye, energy |

The four pulse decks and the tap deck are independent and run side by side. The CTLE code with the widest one-tap eye wins. The eye estimate is twice the main cursor less every other cursor, and less the part of h1 that the tap cannot cancel (below zero or beyond full scale). The interpolator code is the one whose ckd edge lands nearest the pulse's best instant, modulo one UI.

## Results

| Run | CTLE | tap | pi | errors / bits | eye height | eye width | energy |
|---|---|---|---|---|---|---|---|
| lane16 tt, with the shunt | 3 | 1 | 30 | 0 / 128 | 179.2 mV | 0.763 UI | 0.564 pJ/bit |
| lane16 ff | 3 | 0 | 31 | 0 / 128 | 210.9 mV | 0.788 UI | 0.672 pJ/bit |
| lane16 ss | 2 | 2 | 29 | 0 / 128 | 108.2 mV | 0.838 UI | 0.455 pJ/bit |
| lane16 ss, wscale 2 | 2 | 2 | 27 | 0 / 128 | 108.2 mV | 0.838 UI | 0.459 pJ/bit |
| lane5 tt | 1 | 0 | 47 | 0 / 128 | 198.7 mV | 0.625 UI | 0.560 pJ/bit |

All are transistor runs of `benches/lane.py` in one `.ci/run` on a clean clone of commit 9010f00, with the reset divider, the two-stage delay buffer, the slicer reference at 0.80·vdd and the channel macromodel. The eye is the worse of the two summers, sampled at the data slicers' clock crossings. In that run lane16 at tt stopped at its transient's operating point (below); the tt row is a later run of the same bench outside signoff with the 1 TΩ shunt in the lane deck. The ff row ran before the shunt was added.

## Simulation cost

The channel is now a fitted macromodel of 112 states in place of the 348-section ladder. On its own it runs 16 times faster (0.66 s against 10.6 s for 219 bits of PRBS7), but the lane transient costs about the same, because ngspice spends 88 to 90% of it in the 1,700 BSIM-CMG devices, about 184 Newton iterations a bit. One 219-bit lane16 transient at tt took 338 and 445 CPU s with the macromodel and 346 to 624 s with the ladder, 1.5 to 2.9 CPU s a bit as the machine's load changed. A 2.5 ps largest step with looser tolerances saved 18% of the iterations with the same decisions; it is not in the bench yet. Larger steps stall with "timestep too small". The figures are from runs of the lane deck with the committed channel and circuits of that time, recorded in the channel note.

The bench phases are sine waves with a sixth of the third harmonic, which gives a rail-to-rail edge of about 25 ps and no breakpoints. With trapezoidal pulses the solver restarted at every corner of the eight phases and the run took about 50% longer. KLU is used in every deck.

## Design failures

- **Coupling capacitors charged to the first bit.** With the transmitter idling at its first bit, the operating point charged the 100 nF capacitors to that level, and the receiver saw the whole PRBS offset by half its swing for the whole run (the time constant is 10 µs). The transmitter now idles at its common mode before the first bit.
- **CTLE code chosen with a negative h1.** On the short channel the search first picked code 2, with h1 at −53 mV, which the tap cannot cancel because its current only subtracts. The estimate now charges the part of h1 outside the tap's range.
- **Time step collapse at ff.** At ff (0 °C) the clock-map and lane transients stalled at a 2 ps largest step with "timestep too small", at the mid-crossing of a clock input (ck0) and later at a channel node. It happened with either solver, with trapezoidal or Gear integration, with tighter tolerances and with more capacitance at ck0. The TT models at 0 °C ran through and the FF models at 25 °C stalled later, so it follows the FF model card. A largest step of 1.5 ps or 1 ps runs through. The bench takes 1 ps at ff and 2 ps elsewhere. We have not found the cause. A first version ran a stalled transient again at 1 ps, but a run whose log holds a simulator abort is void, so the bench no longer does that.
- **Lane supply cut.** See the note on the rx_lane supply port.
- **No transient operating point at tt.** With the two-stage delay buffer and the phases at their t = 0 levels, the lane transient's operating point failed at tt (gmin and source stepping, "trouble with node xlane.xctle1.sourcep"), although a plain `op` with the phases at mid-rail converged. A 1 TΩ shunt on every node (`rshunt=1e12`, under a picoampere a node) lets it converge, and the lane deck carries it. A 1 GΩ shunt and Gear integration did not help.
- **No operating point at ss 0 °C and ff 85 °C.** The four deserialisers' dividers had no reset; see the deserialiser note. One reset divider, held through the operating point, fixed it, and `benches/lane_op.py` shows the operating point and 2 ns of transient at both process ends and both temperature ends.
