# Lane bench

`benches/lane.py` is the lane16, lane5 and lane14 bench. At its corner and bit rate it simulates the blocks, builds the model from them, trains the logic on that model from reset, runs the whole transistor lane through the channel on the codes the logic found, and compares the deserialised bits with those sent. It then puts the model beside the transistors on the same bits and codes.

| Step | What runs | What it gives |
|---|---|---|
| blocks | `model/characterise.py` for the bench's channel at its corner (the decks are listed in the model note) | the block data: pulses of every CTLE and delay code, the interpolators' clock map, the tap, the slicer thresholds |
| training | `model/train.py`: the logic in `rtl/` on Verilator, its loops closed around the bit-level model of that block data | every code on the logic's pins once `trained` is set, and the training time in word clocks |
| lane | channel and `rx_lane` with every block, on the trained codes | errors, bits, summer eyes, energy per bit, ngspice's CPU seconds a bit, and the DFE loop's spare where the tap trained above code 0 (`dfe_spare_ps`, `dfe_settle_ps`) |
| model beside the lane | `model.lane.summer_wave` on the bits sent, at the trained codes | the model's summer eyes (`model_error_pct`), and the data clock's crossing at the slicers against the model's instant for the trained code (`clock_instant_miss_codes`, DR6) |

With `--segments N` the 16 compared words are split over N lane transients that run side by side, each sending the PRBS from where the one before left its compared bits, with a preamble of its own, so that together they compare one run of the sequence; their errors and bits add up, and their summer eyes are taken as one eye over all their samples. Each segment repeats the preamble, the channel's delay and the deserialisers' latency, about 55 bits, so two segments cost about 30% more CPU than one transient and take about two thirds of its time. Signoff runs one segment, because CI's budget is set in CPU minutes for a machine that may have only two cores.

The DFE figures come from each summer's differential tap current, the drain current of `Ntapp` less that of `Ntapn`. After every rising crossing of the other path's data clock in the eye window (`ckdb` for the even summer, `ckd` for the odd one), the current's step runs from its value there to its value at the summer's own data sample after the next edge sample. Steps of at least half the largest are changes of the tap. For each change, the settled instant is the last one at which the current lies more than 5% of its step from its final value, and the spare is the edge slicer's clock crossing (`ckeb` for the even summer, `cke` for the odd one) less that instant. `dfe_spare_ps` is the smallest spare over both summers, `dfe_settle_ps` the longest settling after the decision's clock crossing, and `dfe_changes` the count. The current is taken rather than the summer output, because the output also carries the data, and rather than the tap node, whose dip says nothing about the steering. The bench prints the spare only with `--dfe` (the `dfe16` bench), and not at tap code 0. At the tap codes of 1 to 4 that lane16 trains, the summer output's own swing moves the tap devices' drain currents by more than 5% of the small step, so the figure there says nothing about the loop (−42.06 ps at tt in a clean-clone run of b7b0b76, transistors). `measure.tap_spares` is tested on stepped currents with known settling in `tests/test_measure.py`.

The error count takes its offset from the model: the data clock's crossing for the trained code, moved by whole UIs to within half a UI of the pulse's peak less the aperture, names the sent bit that each decision holds. The summer eyes label each clock crossing the same way, so a bit slip shows as errors and a shut eye rather than being aligned away. The model's eye is sampled at its own clock crossings, with no noise or jitter, the other path's decisions taken as right.

`--ctle N` holds the CTLE at code N while the logic trains the rest: every CTLE code of the block data passes code N's pulses, as if the code pins were strapped, and the lane runs at code N (`make lane-ctle0`).

Three more options serve runs outside signoff:

- `--tx-offset PS` launches the transmitter PS later in the model and in the lane alike. That moves the lock point, and with it the delay code where the data-delay loop ends (`make lane-ss-dly4`, DR4).
- `--separation 32` moves the edge interpolator to 32 codes from the data one after training, so each edge slicer samples the other path's summer at its data centre. The edge words must then hold the data bits one bit later, and the bench prints their errors at shifts of 0, 1 and 2 bits (`make lane-sep32`, R4).
- `--pi-sweep K` runs, in place of the compared run, one short transient for every data code from K below to K above the trained one, the edge interpolator left where it trained and four words compared in each, and prints the run of error-free codes around the trained one (`make lane-ss-sweep`, DR6).

## Results

| Run | CTLE | dly | tap | pi | training (word clocks) | errors / bits | eye height | eye width | model eye height | model error | clock instant miss | energy |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lane16 tt | 3 | 2 | 0 | 3 | 76422 | 0 / 128 | 155.32 mV | 0.863 UI | 158.43 mV | 2.00% | 0.036 codes | 0.5605 pJ/bit |
| lane16 ss | 2 | 0 | 1 | 60 | 101390 | 0 / 128 | 101.55 mV | 0.888 UI | 101.79 mV | 0.24% | 0.024 codes | 0.4541 pJ/bit |
| lane16 ff | 3 | 2 | 0 | 5 | 74694 | 0 / 128 | 169.73 mV | 0.900 UI | 170.57 mV | 0.49% | 0.026 codes | 0.6840 pJ/bit |
| lane16 ss, wscale 2 | 3 | 1 | 0 | 60 | 91346 | 0 / 128 | 110.24 mV | 0.838 UI | 109.85 mV | 0.36% | 0.014 codes | 0.4582 pJ/bit |
| lane5 tt | 0 | 2 | 1 | 60 | 75494 | 0 / 128 | 182.20 mV | 0.963 UI | 183.87 mV | 0.92% | 0.027 codes | 0.5600 pJ/bit |
| lane16 tt, CI run of cf4225f (earlier summer, delay buffer and trim) | 2 | 2 | 2 | 3 | 70086 | 0 / 128 | 136.3 mV | 0.900 UI | 136.9 mV | 0.45% | 0.04 codes | 0.601 pJ/bit |
| lane16 ss, CI run of cf4225f | 2 | 1 | 1 | 61 | 84146 | 0 / 128 | 98.7 mV | 0.888 UI | 98.8 mV | 0.14% | 0.07 codes | 0.485 pJ/bit |
| lane16 tt, CTLE held at 0 (own run, earlier CTLE) | 0 | 1 | 11 | 61 | 80658 | 0 / 128 | 52.7 mV | 0.725 UI | 53.2 mV | 0.94% | 0.04 codes | 0.566 pJ/bit |
| lane16 tt, CTLE held at 0, transmitter 20 ps late (own run, present circuits) | 0 | 0 | 10 | 5 | 129094 | 0 / 128 | 49.7 mV | 0.738 UI | 48.9 mV | 1.61% | 0.02 codes | 0.560 pJ/bit |
| lane16 tt, characterisation of c829693 (own run) | 1 | 2 | 3 | 2 | 72294 | 0 / 128 | 126.0 mV | 0.863 UI | 125.4 mV | 0.48% | 0.06 codes | 0.564 pJ/bit |
| lane16 ss, transmitter 132 ps late (own run, earlier CTLE) | 1 | 4 | 4 | 19 | 100334 | 0 / 128 | 81.7 mV | 0.875 UI | 80.3 mV | 1.77% | 0.00 codes | 0.455 pJ/bit |
| lane16 ss, transmitter 108 ps late (own run, present circuits) | 2 | 4 | 3 | 11 | 103518 | 0 / 128 | 88.0 mV | 0.875 UI | 88.1 mV | 0.09% | 0.02 codes | 0.453 pJ/bit |
| lane16 tt, separation 32 (own run) | 1 | 2 | 3 | 2 | 72294 | 0 / 128 | 120.4 mV | 0.875 UI | 125.4 mV | 4.09% | 0.27 codes | 0.564 pJ/bit |
| lane16 tt, separation 32, redesigned CTLE (own run at b982bd5) | 2 | 2 | 2 | 3 | 70086 | 0 / 128 | 132.0 mV | 0.900 UI | 136.9 mV | 3.72% | 0.20 codes | 0.601 pJ/bit |

Each row is a transistor run of `benches/lane.py` on codes the logic trained on that run's own model; every threshold trained to code 0 (the lane deck has no mismatch). The first five are signoff's runs in one `.ci/run` on a clean clone of commit 603f184, each with two segments, on the circuits of the corners work (summer and delay buffer tails, the delay buffer's notches) and the logic with the transmitter wander and the half-step trim. The two after them are the same runs at tt and ss in the CI run of cf4225f, before that work, with the redesigned CTLE (CTLE note). The CTLE's redesign cost the 16 dB channel's eye at ss about 15 mV (113.5 mV in the CI run of 633ffd2 with the earlier CTLE) and raised the energy per bit at tt from 0.564 to 0.601 pJ; every other row below was run with the earlier CTLE. The last is `make lane-ctle0` run outside signoff before the whole-lane decks ramped their phases (below), with the slicers loading the block decks as capacitance: with the CTLE at code 0 the long channel leaves h1 of about 20 mV, and the tap trained to code 11 of 31, so the direct feedback closes at speed with a real h1 (review case L5). At ss the logic's data-delay loop ended at delay code 0, the end of its range.

The three rows after it are own runs with two segments each, of the bench as committed in c829693 (tt and the ss run) and in 9a49b0d (separation 32), whose block decks run as c829693 has them (pulse decks at 4 ps, the clock map without slicer transistors, the aperture deck). At tt the codes and the eye were those of the CI run, and the model came within 0.48%.

- `make lane-ctle0` was run again on the present circuits (summer tails, delay buffer and trim of the corners work, block data regenerated). With the transmitter on time the logic's delay loop failed at CTLE code 0 (`dil_fail`): with the 1.5 ps transmitter wander the dither it measures leaves it no notch that clears the coarse boundary. The same training on the model passed without the wander and with the transmitter 20 or 40 ps late, so the target now launches it 20 ps late and the failure stands on the pending list (`dil_fail_ctle0_tt`). There the tap trained to code 10 of 31 and the lane ran 0 errors in 128 bits, with a summer eye of 49.7 mV and 0.738 UI on transistors against 48.9 mV from the model (1.61%), so the direct feedback closes at speed with a real h1 (L5).
- With the delay loop's clearance taken from code 8k (logic note), `make lane-ctle0` runs with the transmitter on time again. Own run of `benches/lane.py --channel long --corner tt --ctle 0 --cores 1` at 3d423fa on the present circuits: the logic trained on the run's own model in 131173 word clocks to delay 0, tap 10 and data code 61, and the lane ran 0 errors in 128 bits on transistors. The summer eye was 49.78 mV and 0.738 UI against 48.62 mV from the model (2.33%), the data clock missed the model's instant by 0.037 code, and the run took 0.5595 pJ/bit and 1.559 CPU s a bit.
- `make lane-ss-dly4` on the present circuits: trainings on the regenerated ss block data with the transmitter 0 to 108 ps late in 12 ps steps ended at delay code 4 first at 108 ps (codes 0, 2, 0, 1, 3, 1, 2, 0, 2 before it; model), so the target now launches the transmitter 108 ps late. The lane's own training there ended at CTLE 2, delay 4, tap 3 and data code 11, and the transistor lane ran 0 errors in 128 bits with a summer eye of 88.0 mV and 0.875 UI, the model within 0.09% (DR4, R2). The earlier run below was made with the CTLE before its redesign.
- With the transmitter 132 ps late at ss (`make lane-ss-dly4`), the logic's data-delay loop ended at delay code 4, the other end of its range, with the tap re-trained to code 4. The lane ran error-free there with a summer eye of 81.7 mV and 0.875 UI, against 113.5 mV at delay code 0 in the CI run, so the worse of the two ends is 81.7 mV against the 40 mV row (DR4, R2). The offset was found on the model alone: trainings on the committed ss block data with the transmitter 0 to 156 ps late in 12 ps steps ended at delay code 4 only at 132 ps.
- `make lane-ss-sweep` on the present circuits (own run, transistors): the logic trained CTLE 2, delay 0, tap 1 and data code 60 on the run's own ss model, and each of the 13 data codes from 54 to 2 (through 63 and 0) ran error-free on 32 compared bits, 416 in all, with the edge interpolator left at code 12. The error-free run again reaches both ends of the sweep, so the trained code lies at its centre within ±6 codes (DR6). The earlier run below was made with the CTLE before its redesign.
- The data code swept 6 codes each way at ss (`make lane-ss-sweep`, own run at a987319's bench): the logic trained ctle 2, dly 0, tap 0 and data code 59 on the run's own model, and each of the 13 codes from 53 to 1 (through 63 and 0) ran error-free on 32 compared bits, 416 in all. The error-free run reaches both ends of the sweep, so the trained code lies at its centre within the sweep's ±6 codes, ±15.6 ps (DR6). The transient at data code 0 took about 30 CPU minutes against about 5 for each other code; we have not looked into why.
- At separation 32 at tt (`make lane-sep32`) the edge words held the data bits one bit later with no error in 128 bits, and at shifts of 0 and 2 bits 65 of 128 disagreed, as an unrelated stream does (R4). The data words were error-free. The summer eye fell to 120.4 mV, 4.1% under the model, which leaves out the edge slicers' kickback at their new instant. Run again with the redesigned CTLE (the row after it), the edge words again matched with no error in 128 bits, 65 of 128 disagreed at shifts of 0 and 2, and the eye was 132.0 mV, 3.7% under the model.

## Energy per block group

`rx_lane` has a supply port for each block group, and the lane bench feeds each from the bench supply through its own 0 V meter (lane supply port note). Every group's energy is taken over the same window and bits as `energy_pj_per_bit`, which is still the whole lane's supply, and the bias group also carries the bench's 20 uA reference (about 0.0012 pJ/bit of its share). At tt on the 16 dB channel:

| Block group | Blocks | Figure | pJ/bit | Share |
|---|---|---|---|---|
| front end | rx_term, ctle_stage1, ctle_stage2, delay_buf | `energy_frontend_pj_per_bit` | 0.2844 | 50.7% |
| summers | both summers with their tap DACs | `energy_summers_pj_per_bit` | 0.1033 | 18.4% |
| slicers | four slicers | `energy_slicers_pj_per_bit` | 0.0138 | 2.5% |
| clock input buffers | eight clk_inbuf | `energy_clkin_pj_per_bit` | 0.0186 | 3.3% |
| interpolators | both pi and both cml2cmos | `energy_pi_pj_per_bit` | 0.1222 | 21.8% |
| deserialisers | four deser4 and div4 | `energy_deser_pj_per_bit` | 0.0067 | 1.2% |
| bias | bias and the reference | `energy_bias_pj_per_bit` | 0.0115 | 2.1% |
| whole lane | | `energy_pj_per_bit` | 0.5605 | 100% |

These figures come from an own run of `benches/lane.py --channel long --corner tt --cores 2 --segments 2` at d62f7f3, whose circuits are those of 603f184 with the group supplies added (transistors, codes from the logic trained on the run's own model). The run gave the CI run's lane figures again: 0 errors in 128 bits, codes 3, 2, 0 and 3, a summer eye of 155.32 mV and 0.863 UI, the model within 2.00%, and 0.5605 pJ/bit. The seven meters' charge after the first 2 ns of each transient matched the lane supply's within one part in 10^9. The training took 76373 word clocks against 76422 in the CI run. An own run of the bench at 7729c2e without the group supplies also took 76373, so the difference does not come from the meters. With one transient (`--cores 1 --segments 1`) the bench gave the same figures with and without the group supplies: 0 errors in 128 bits, 155.24 mV and 0.863 UI, the model within 2.05%, 0.5604 pJ/bit (own runs at 7729c2e and d62f7f3, transistors).

Apart from the lane's ports, the meters, the reference's return and the saved vectors, the lane deck at 12 Gb/s is the same text as before. The meters' currents go to `supplies.txt` beside `lane.txt`, whose columns are unchanged. lane_op at ss printed the same supply figures with and without the meters (7.861 mA running, 8.180 mA at the operating point, 2 word clock edges; own runs of `benches/lane_op.py --corner ss`, transistors).

## 14 Gb/s

The lane14 bench is the lane16 bench with `--rate 14e9`. The rate sets the bit time of everything the bench simulates or models, so the block decks, the model and the lane deck all run at 14 Gb/s:

| Item | 12 Gb/s | 14 Gb/s |
|---|---|---|
| UI, transmitter bit time | 83.33 ps | 71.43 ps |
| bench phases into clk_inbuf (ck0 to ck7) | 6 GHz | 7 GHz |
| phase edge, 10% to 90% of the swing | 29.4 ps | 25.2 ps |
| word clock (`clk_1g5`, one edge every 8 UI) | 1.5 GHz | 1.75 GHz |
| slicer input load taken at | 6 GHz | 7 GHz |

The phases keep their 50 Ω sources and their shape (a fundamental and a sixth of its third harmonic, rail to rail), so their edges are 6/7 as long as at 6 GHz. The interpolators' map, the aperture, the tap step and the deserialisers' clock load are measured on those phases, and the pulses are fitted on the 14 Gb/s PRBS. The transmitter's 15 ps edges, the largest step (2 ps, 1 ps at ff), the 16-bit preamble, the 128 compared bits and the 0.9 ns allowed for the deserialisers' latency (8.5 UI is 607 ps at 14 Gb/s) stay as they are. The bench takes 12 or 14 Gb/s and refuses any other rate before it runs a deck, because the decks' fixed times (aperture span, code edges, reset release, latency allowance) have been checked at those two only.

The 12 Gb/s decks are unchanged. A script in our run folder wrote the text of each kind of deck that the characterisation runs and of the lane deck (twelve for each channel) with ngspice stubbed out, on the tree before the rate was added and on the tree after it, with the rate left out and given as 12e9. All three sets were identical for both channels, and so is the bit count that `bits_to_send` gives. lane16 at tt, run by hand after the change (`benches/lane.py --channel long --corner tt --cores 2 --segments 2`, transistors), trained ctle 3, delay 2, tap 0 and data code 3 in 76422 word clocks and ran 0 errors in 128 bits with a summer eye of 155.32 mV and 0.863 UI (model 158.43 mV, 2.00%), 0.5605 pJ/bit, every figure as in the CI run of 603f184.

| Run | CTLE | dly | tap | pi | training (word clocks) | errors / bits | eye height | eye width | model eye height | model error | clock instant miss | energy | CPU s a bit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lane14 tt | 2 | 2 | 4 | 5 | 73814 | 0 / 128 | 121.22 mV | 0.888 UI | 121.47 mV | 0.21% | 0.029 codes | 0.4857 pJ/bit | 2.051 |
| lane14 ss (own run) | 2 | 4 | 5 | 5 | 103038 | 0 / 128 | 73.06 mV | 0.900 UI | 72.04 mV | 1.39% | 0.012 codes | 0.3926 pJ/bit | 1.785 |
| lane14 ff (own run) | 3 | 0 | 1 | 5 | 102958 | 0 / 128 | 163.97 mV | 0.888 UI | 164.10 mV | 0.07% | 0.035 codes | 0.5935 pJ/bit | 14.758 |

The tt row is `signoff sim signoff/rxlane.toml lane14 --corner tt` on the tree of 54fc35c (transistors, codes from the logic on that run's own model, two segments). It took 8.3 minutes of wall time and 13.3 CPU minutes, 213 CPU s of them the characterisation, with other simulations on the machine (load average about 9). The odd summer's eye was 124.5 mV and 0.900 UI (model 123.9 mV), and the data clock crossed the slicers 65.85 ps after ck0 against the model's 65.79 ps. At 14 Gb/s the logic trained one CTLE code lower than at 12 Gb/s and set the tap to code 4, where the 12 Gb/s run left it at 0. The tap deck gave a step of 69.8 mV, within 10% from 25.7 ps after the clock and 100.1% of it at 1 UI, so the feedback settles well inside the 71.4 ps bit. The interpolators' INL at 7 GHz was 1.78 to 1.92° against 1.28 to 1.38° at 6 GHz.

The ss and ff rows are own runs of `benches/lane.py --channel long --corner ss --rate 14e9 --cores 2 --segments 2` (and `--corner ff`) on the same tree (transistors), outside signoff, to see the margin at the process ends, where no row stands. At ss the lane ran error-free with a summer eye of 73.06 mV and 0.900 UI, against 101.55 mV and 0.888 UI for lane16 at ss in the CI run of 603f184. The delay loop ended at code 4, the end of its range, and the tap deck settled within 10% from 31.3 ps after the clock. The interpolators' INL at 7 GHz was 5.04 to 5.22° in the characterisation's clock map.

At ff the lane ran error-free with a summer eye of 163.97 mV and 0.888 UI, against 169.73 mV and 0.900 UI for lane16 at ff in the CI run of 603f184. Its lane transients cost 14.76 CPU s a bit at the 1 ps largest step, against 6.85 for lane16 at ff, and the run took 36 minutes of wall time (70.6 CPU minutes). We have not looked into why the cost a bit doubled at ff, while at tt it fell from 2.45 (lane16 run by hand, above) to 2.05.

## Simulation cost

The lane transient runs on about 1,700 BSIM-CMG devices with a largest step of 2 ps (1 ps at ff), and the bench prints its CPU seconds a simulated bit. In the CI run of a40d516 (one transient a run) it was 3.50, 3.39 and 3.62 CPU s a bit at tt, ss and tt (lane5) with the machine's eight cores full, 6.14 at ff (1 ps step), and 3.53 in the crossed-slicer fault run at tt, which ran with little else on the machine; so the load is not what sets it. With two segments (633ffd2) it was 3.47, 3.32, 3.48 and 6.33, and with the redesigned CTLE (cf4225f) 3.40, 3.24, 3.50 and 6.13 at tt, ss, tt (lane5) and ff. Earlier lanes, before the two-stage delay buffer and the reset divider, ran at 1.3 to 2.4. The review asked for at most 1.2 at tt; the lane does not meet it (`lane_cost_per_bit` on the pending list). What was tried, each on the same lane16 deck at tt with trained codes, four copies side by side:

| Attempt | Result |
|---|---|
| 1. The channel as a fitted macromodel of 112 states in place of the 348-section ladder (channel note) | the channel alone 16 times faster, the lane transient about the same: the transistors take 88 to 90% of it |
| 2. Looser tolerances: `reltol=2e-3`, or `trtol=10`, or Gear integration | 692, 699 and 727 CPU s against 698 s as it is (own runs); every run took the same 9,015 time points, one every 2 ps: the step sits at its largest all the way |
| 3. A larger largest step | 4 ps stalls ("timestep too small") at tt, 2 ps at ff. Bisected on the clock-map deck: without the four StrongARM slicers it ran through at 4 ps; with only the data even slicer it stalled. One slicer clocked from a bench phase on its own ran at 4 ps and stalled at 8 ps, naming its clock node, or the clock source's current when driven without the 50 Ω; there Gear, `chgtol=1e-16`, `abstol=1e-9`, `itl4=200` and 10 fF more on the clock node all stalled too. On the ff clock deck at 2 ps, `abstol=1e-10`, `gmin=1e-10`, `vntol=1e-5` and `xmu=0.4` each crawled to under 2 ns in six minutes and `itl4=100` stalled where the deck always does. A single clock input buffer, or one transistor of the slicer's clock load alone, ran through at 8 ps. |
| 4. A largest step of 3 ps, the lane16 tt deck of the CI run of c312c1d | stalled at 0.62 ns: "timestep too small ... trouble with node inp", the receiver end of the channel, before any bit had arrived |

Where the time goes, from 3 ns of the same deck run three ways side by side (own runs, 1619 time points and about 6,600 Newton iterations each, ngspice's load time): 101.9 s as it is; 45.3 s without the divider and the four deserialisers (698 devices); 70.6 s without the slicers' threshold DAC gates and leg drivers (384 devices, a run to time them only). The deserialisers and the DAC gates are 1,082 of the lane's 1,617 devices and 86% of its load time, about 81 ms a device against 49 ms for the front end, the interpolators and the slicers' own devices. A deserialiser with its latches' keepers taken out (288 devices fewer) failed the operating point (gmin stepping failed), as its first TSPC version had (deserialiser note), so the keepers stay.

So the largest step stays at 2 ps, where every lane run has gone through; above it the solver stalls, at the slicers in the bisection and at the channel's end at 3 ps. The cost a bit follows the device count, weighted as above, times 42 time points a UI. The block decks of the model were cut instead (model note): they now load the summers and three clock lines with the slicers' measured capacitance, which cut a characterisation from about 1,300 to 500 CPU s at tt.

The solver settings cost as much as the devices on some codes. The bench now solves with `klu rshunt=1e10` first, because `klu rshunt=1e12` stalled the whole lane at ff 85 °C 0.665 V and at ss with R and C at −10% (converter note). In the CI run of 57ae48d the DFE bench at ss (CTLE 0, tap 8) then took 1,512 CPU s, 7.89 CPU s a bit. The same deck with `klu rshunt=1e12` took 360 CPU s, with plain `klu` 369 s and with the sparse solver and rshunt 1e12 397 s (own runs, transistors, one core each, the deck of that CI run with its `.option` lines changed, the seed among them, which the deck does not use). No single setting has run every deck quickly: 1e12 stalls at the two crossings, 1e10 is four times slower on these codes, and plain `klu` stalled `lane_op` at ff and 85 °C. A retry when a transient stalls, judged by a count of iterations rather than by time, would let the bench start with the quickest setting; it is not built (pending `lane_cost_per_bit`).

The bench phases are sine waves with a sixth of the third harmonic, which gives a rail-to-rail edge of about 25 ps and no breakpoints. With trapezoidal pulses the solver restarted at every corner of the eight phases and the run took about 50% longer. KLU is used in every deck.

## Design failures

- **Coupling capacitors charged to the first bit.** With the transmitter idling at its first bit, the operating point charged the 100 nF capacitors to that level, and the receiver saw the whole PRBS offset by half its swing for the whole run (the time constant is 10 µs). The transmitter now idles at its common mode before the first bit.
- **CTLE code chosen with a negative h1.** On the short channel the first code search picked code 2, with h1 at −53 mV, which the tap cannot cancel because its current only subtracts. The search is gone; the logic's CTLE search on the model judges each code by its own eye measure.
- **Time step collapse at ff.** At ff (0 °C) the clock-map and lane transients stalled at a 2 ps largest step with "timestep too small", at the mid-crossing of a clock input (ck0) and later at a channel node. It happened with either solver, with trapezoidal or Gear integration, with tighter tolerances and with more capacitance at ck0 (5 fF and 20 fF were tried again with the present clock deck; both stalled at ck0). At tt a 4 ps largest step stalls the same way. The TT models at 0 °C ran through and the FF models at 25 °C stalled later, so it follows the FF model card. A largest step of 1.5 ps or 1 ps runs through. The bench takes 1 ps at ff and 2 ps elsewhere. We have not found the cause. A first version ran a stalled transient again at 1 ps, but a run whose log holds a simulator abort is void, so the bench no longer does that.
- **Lane supply cut.** See the note on the rx_lane supply port.
- **No transient operating point at tt.** With the two-stage delay buffer and the phases at their t = 0 levels, the lane transient's operating point failed at tt (gmin and source stepping, "trouble with node xlane.xctle1.sourcep"), although a plain `op` with the phases at mid-rail converged. A 1 TΩ shunt on every node (`rshunt=1e12`, under a picoampere a node) lets it converge, and the lane deck carries it. A 1 GΩ shunt and Gear integration did not help.
- **No transient operating point again, with the trained codes.** With the crossed-slicer fault planted, and the trained data code 2 at tt, the lane transient's operating point failed again ("trouble with node xchannel.ap"), shunt and all. With the phases at their t = 0 levels the clock path, the slicers and the deserialisers start half way through their edges; a plain operating point with every phase at mid-rail had converged where the transient's had not. The whole-lane decks (lane and lane_op) now grow the phases' swing from zero over 0.2 ns, so the transient's operating point has every phase at vdd/2; the failing deck then converged and ran, `lane_op` passed at ss and ff at 0 and 85 °C, and the swing is full 0.1 ns before the reset is released. `tests/test_spice.py` checks that the ramped phases start at mid-rail and join the plain ones after the ramp.
- **No transient operating point a third time, with the crossed-slicer fault and the redesigned CTLE.** In the CI run of 6edbb0f the fault run at tt (trained codes ctle 2, dly 2, tap 2, data code 3) failed its transient's operating point ("trouble with node xlane.xctle1.sourcep") after gmin and source stepping, while the same codes without the fault ran. Own runs of that deck's operating point with other solver settings: a shunt of 1e10 Ohm passed, 1e9 and 1e12 Ohm failed, ngspice's sparse solver in place of KLU passed, and gmin of 1e-10, more gmin and source steps, more iterations or `noopiter` failed. Newton passes or fails there on changes that small, so the lane deck now solves a failed operating point again, first with the 1e10 Ohm shunt and then with the sparse solver (about 1.6 times slower), each attempt in a run folder of its own with its own log, and says so on stderr. A transient that stalls after its operating point is not run again. The cause within the lane is not known.
- **No operating point at ss 0 °C and ff 85 °C.** The four deserialisers' dividers had no reset; see the deserialiser note. One reset divider, held through the operating point, fixed it, and `benches/lane_op.py` shows the operating point and 2 ns of transient at both process ends and both temperature ends.
