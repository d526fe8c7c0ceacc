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
| lane16 tt | 3 | 1 | 1 | 0 / 128 | 113.8 mV | 0.775 UI | 0.407 pJ/bit |
| lane16 tt, wscale 2 (signoff sim) | 3 | 0 | 1 | 0 / 128 | 116.4 mV | 0.788 UI | 0.412 pJ/bit |
| lane16 ss | 2 | 3 | 30 | 0 / 128 | 75.9 mV | 0.825 UI | 0.348 pJ/bit |
| lane16 ss, wscale 2 | 2 | 3 | 29 | 0 / 128 | 74.4 mV | 0.825 UI | 0.355 pJ/bit |
| lane16 ff | 3 | 0 | 3 | 0 / 128 | 134.1 mV | 0.825 UI | 0.473 pJ/bit |
| lane5 tt | 1 | 0 | 17 | 0 / 128 | 131.8 mV | 0.663 UI | 0.407 pJ/bit |

All are transistor runs of `benches/lane.py`. The eye is the worse of the two summers, sampled at the data slicers' clock crossings.

## Simulation cost

A lane16 run at tt takes about 14 minutes on one core, and longer at ff, where the transients take a 1 ps largest step (below): 4 minutes of block decks and 10 minutes for the 18.3 ns lane transient (1,700 BSIM-CMG devices and the 348-section channel). The bench phases are sine waves with a sixth of the third harmonic, which gives a rail-to-rail edge of about 25 ps and no breakpoints. With trapezoidal pulses the solver restarted at every corner of the eight phases and the run took about 50% longer. KLU is used in every deck.

## Design failures

- **Coupling capacitors charged to the first bit.** With the transmitter idling at its first bit, the operating point charged the 100 nF capacitors to that level, and the receiver saw the whole PRBS offset by half its swing for the whole run (the time constant is 10 µs). The transmitter now idles at its common mode before the first bit.
- **CTLE code chosen with a negative h1.** On the short channel the search first picked code 2, with h1 at −53 mV, which the tap cannot cancel because its current only subtracts. The estimate now charges the part of h1 outside the tap's range.
- **Time step collapse at ff.** At ff (0 °C) the clock-map and lane transients stalled at a 2 ps largest step with "timestep too small", at the mid-crossing of a clock input (ck0) and later at a channel node. It happened with either solver, with trapezoidal or Gear integration, with tighter tolerances and with more capacitance at ck0. The TT models at 0 °C ran through and the FF models at 25 °C stalled later, so it follows the FF model card. A largest step of 1.5 ps or 1 ps runs through. The bench takes 1 ps at ff and 2 ps elsewhere. We have not found the cause. A first version ran a stalled transient again at 1 ps, but a run whose log holds a simulator abort is void, so the bench no longer does that.
- **Lane supply cut.** See the note on the rx_lane supply port.
