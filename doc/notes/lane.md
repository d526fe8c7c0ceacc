# Lane bench

`benches/lane.py` is the lane16 and lane5 bench. At its corner it simulates the blocks, builds the model from them, trains the logic on that model from reset, runs the whole transistor lane through the channel on the codes the logic found, and compares the deserialised bits with those sent. It then puts the model beside the transistors on the same bits and codes.

| Step | What runs | What it gives |
|---|---|---|
| blocks | `model/characterise.py` for the bench's channel at its corner (the decks are listed in the model note) | the block data: pulses of every CTLE and delay code, the interpolators' clock map, the tap, the slicer thresholds |
| training | `model/train.py`: the logic in `rtl/` on Verilator, its loops closed around the bit-level model of that block data | every code on the logic's pins once `trained` is set, and the training time in word clocks |
| lane | channel and `rx_lane` with every block, on the trained codes | errors, bits, summer eyes, energy per bit, ngspice's CPU seconds a bit |
| model beside the lane | `model.lane.summer_wave` on the bits sent, at the trained codes | the model's summer eyes (`model_error_pct`), and the data clock's crossing at the slicers against the model's instant for the trained code (`clock_instant_miss_codes`, DR6) |

The error count takes its offset from the model: the data clock's crossing for the trained code, moved by whole UIs to within half a UI of the pulse's peak less the aperture, names the sent bit that each decision holds. The summer eyes label each clock crossing the same way, so a bit slip shows as errors and a shut eye rather than being aligned away. The model's eye is sampled at its own clock crossings, with no noise or jitter, the other path's decisions taken as right.

`--ctle N` holds the CTLE at code N while the logic trains the rest: every CTLE code of the block data passes code N's pulses, as if the code pins were strapped, and the lane runs at code N (`make lane-ctle0`).

## Results

| Run | CTLE | dly | tap | pi | training (word clocks) | errors / bits | eye height | eye width | model eye height | model error | clock instant miss | energy |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lane16 tt, own run | 1 | 2 | 3 | 1 | 72294 | 0 / 128 | 129.3 mV | 0.875 UI | 129.1 mV | 0.16% | 0.14 codes | 0.560 pJ/bit |

Each row is a transistor run of `benches/lane.py` on codes the logic trained on that run's own model. The own run at tt was made outside signoff with the block decks still simulating the four slicers as transistors; the bench now loads the summers with the slicers' measured capacitance (model note), which moved no pulse by more than 0.01% rms. The results of the CI run are in the README's table.

## Simulation cost

The lane transient runs on about 1,700 BSIM-CMG devices with a largest step of 2 ps (1 ps at ff), and the bench prints its CPU seconds a simulated bit. In the own run above it was 3.71 CPU s a bit with eight or more other ngspice runs sharing the machine's eight cores; the same deck alone ran at 1.3 to 1.5 CPU s a bit in earlier runs, so the machine's load sets most of the spread. The specification's plan allows 1 CPU s a bit and the review asked for at most 1.2 at tt; the lane does not meet it (`lane_cost_per_bit` on the pending list). What was tried, each on the same lane16 deck at tt with the trained codes, four copies side by side:

| Attempt | Result |
|---|---|
| 1. The channel as a fitted macromodel of 112 states in place of the 348-section ladder (channel note) | the channel alone 16 times faster, the lane transient about the same: the transistors take 88 to 90% of it |
| 2. Looser tolerances: `reltol=2e-3`, or `trtol=10`, or Gear integration | 692, 699 and 727 CPU s against 698 s as it is; every run took the same 9,015 time points, one every 2 ps: the step sits at its largest all the way |
| 3. A larger largest step | 4 ps stalls ("timestep too small") at tt, 2 ps at ff. Bisected on the clock-map deck: without the four StrongARM slicers it ran through at 4 ps; with only the data even slicer it stalled. One slicer clocked from a bench phase on its own ran at 4 ps and stalled at 8 ps, naming its clock node, or the clock source's current when driven without the 50 Ω; there Gear, `chgtol=1e-16`, `abstol=1e-9`, `itl4=200` and 10 fF more on the clock node all stalled too. On the ff clock deck at 2 ps, `abstol=1e-10`, `gmin=1e-10`, `vntol=1e-5` and `xmu=0.4` each crawled to under 2 ns in six minutes and `itl4=100` stalled where the deck always does. A single clock input buffer, or one transistor of the slicer's clock load alone, ran through at 8 ps. |

So the step is held by the slicers' regeneration, and the cost a bit follows the device count times 42 time points a UI. The block decks of the model were cut instead (model note): they now load the summers and three clock lines with the slicers' measured capacitance, which cut a characterisation from about 1,300 to 500 CPU s at tt.

The bench phases are sine waves with a sixth of the third harmonic, which gives a rail-to-rail edge of about 25 ps and no breakpoints. With trapezoidal pulses the solver restarted at every corner of the eight phases and the run took about 50% longer. KLU is used in every deck.

## Design failures

- **Coupling capacitors charged to the first bit.** With the transmitter idling at its first bit, the operating point charged the 100 nF capacitors to that level, and the receiver saw the whole PRBS offset by half its swing for the whole run (the time constant is 10 µs). The transmitter now idles at its common mode before the first bit.
- **CTLE code chosen with a negative h1.** On the short channel the first code search picked code 2, with h1 at −53 mV, which the tap cannot cancel because its current only subtracts. The search is gone; the logic's CTLE search on the model judges each code by its own eye measure.
- **Time step collapse at ff.** At ff (0 °C) the clock-map and lane transients stalled at a 2 ps largest step with "timestep too small", at the mid-crossing of a clock input (ck0) and later at a channel node. It happened with either solver, with trapezoidal or Gear integration, with tighter tolerances and with more capacitance at ck0 (5 fF and 20 fF were tried again with the present clock deck; both stalled at ck0). At tt a 4 ps largest step stalls the same way. The TT models at 0 °C ran through and the FF models at 25 °C stalled later, so it follows the FF model card. A largest step of 1.5 ps or 1 ps runs through. The bench takes 1 ps at ff and 2 ps elsewhere. We have not found the cause. A first version ran a stalled transient again at 1 ps, but a run whose log holds a simulator abort is void, so the bench no longer does that.
- **Lane supply cut.** See the note on the rx_lane supply port.
- **No transient operating point at tt.** With the two-stage delay buffer and the phases at their t = 0 levels, the lane transient's operating point failed at tt (gmin and source stepping, "trouble with node xlane.xctle1.sourcep"), although a plain `op` with the phases at mid-rail converged. A 1 TΩ shunt on every node (`rshunt=1e12`, under a picoampere a node) lets it converge, and the lane deck carries it. A 1 GΩ shunt and Gear integration did not help.
- **No operating point at ss 0 °C and ff 85 °C.** The four deserialisers' dividers had no reset; see the deserialiser note. One reset divider, held through the operating point, fixed it, and `benches/lane_op.py` shows the operating point and 2 ns of transient at both process ends and both temperature ends.
