Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases by hand and with small NumPy models and ran no circuit simulation. A second review of the plan
and the specification added five cases (R1 to R5). The table keeps each fault that held for the plan,
the fix taken into the design, and the test or run that covers it. A covering test that is not built
yet stands on the project's pending list under the key given.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - DR1
     - Offset trim with the summer's main pair off sees only the slicer, at inputs near the supply,
       and misses the CTLE, buffer and summer offsets (about 20 to 25 mV sigma against a 20 mV eye at ss).
     - high
     - Trim at the mission operating point with the tap at zero while both interpolators rotate
       through all 64 codes. No calibration switch in the signal path.
     - Logic bench case ``dr1_trained_twice`` (trims equal both times) and ``make dr1-path-offset``:
       ten seeds with ``delvtrand`` on every front-end and slicer device, trimmed by the logic on
       the model, worst path residual 3.15 / 1.85 / 2.39 mV at tt / ss / ff against 10 mV (own
       runs at 980912c, transistors, path-offset note).
   * - DR2
     - The model carried a fixed residual offset and no map from trim code to threshold, so the trim
       search on the model ran to the rail and the failing-calibration case looked normal.
     - high
     - The model's threshold is the raw offset less the slicer bench's threshold for the code, swept at
       the corner.
     - Logic bench cases ``dr2_offsets_trimmed`` (−37, 0, +12, +25 mV, each within one step, trim_sat
       clear) and ``dr2_calibration_beyond_reach`` (trim_sat on that slicer only); the model takes the
       threshold against code from the slicer's DAC weights at its corner, and in the ``slicer``
       bench each mismatched slicer trims on its own table from two transistor trips.
   * - DR3
     - Eight word clocks of latency gave a three-code limit cycle, and two 3 ps notches could not clear
       a coarse boundary by the dither plus one code.
     - high
     - Latency at most 6 word clocks, proportional step at most 1/4 code, updates spaced past the
       vote window plus latency, delay steps designed for 3.8 to 6 ps, tap 90% settled in 0.4 UI at tt.
     - Logic bench cases ``dr3_delay_step_3p0``, ``3p8``, ``6p0`` (dil_done within two notches, no
       coarse change), ``dr3_limit_cycle_noise_free`` (one code peak to peak) and
       ``dr3_ctle0_transmitter_on_time`` (CTLE held at 0, transmitter on time: cleared at delay 0,
       no coarse change); the model bench's ``coarse_changes`` row at every corner. Pulse-edge delay
       steps 3.65 to 5.68 ps over tt, ss, ff, ss with doubled wire loads and the four crossings
       (own runs, delay buffer note); only ss with R and C at −10% falls below 3.8 ps, inside the
       3.0 ps case.
   * - DR4
     - Each delay notch adds load and cuts bandwidth, so the eye at delay codes 0 and 4 is smaller than
       at code 2, and a model that treats a notch as a pure shift misses the transistors.
     - high
     - Pulse responses for every CTLE and delay code pair, h1 re-adapted after each notch, ss eye
       budget held at codes 0 and 4.
     - The model bench prints the statistical eye at every delay code with the tap re-chosen; the
       transistor lane16 at ss trained to delay code 0 in CI and ran error-free there (113.5 mV).
       ``make lane-ss-dly4`` (own run at ss on the present circuits, transmitter 108 ps late): the
       loop ended at delay code 4, tap re-trained to 3, 0 errors in 128 bits, summer eye 88.0 mV
       and 0.875 UI, model within 0.09% (lane note). The run before the CTLE's redesign
       (transmitter 132 ps late) gave 81.7 mV.
   * - DR5
     - With the termination common mode at 0.45 V the stage 1 tails fall into triode on a 0.6 Vppd
       PRBS and the stage compresses by 10% or more.
     - high
     - Termination common mode 0.8 VDD, tails 0.2 V quiescent, model pulses fitted to full-amplitude
       PRBS transients.
     - The ``ctle`` bench in signoff at ss and ff, 0.6 Vppd PRBS7 through both channels at every
       code: rows ``ctle_tail_margin`` (smallest tail Vds less the kit model's vdssat) and
       ``ctle_compression`` (stage 2 output against a tenth-swing copy of the path, the 16 dB
       channel at every code and the 5 dB channel at code 0). Both missed at ss with the first
       CTLE (stage 1 tails 26 mV under vdssat, 6 to 10% compression). After the redesign in the
       CTLE note (the DC loss in stage 1 with 1.5 kOhm of degeneration, 672-fin tails at a low
       current density, branch nodes biased from the sources, a common-mode bleed) own runs gave
       32.0 / 115.7 mV of tail margin and 3.77 / 1.47% compression at ss / ff.
   * - DR6
     - The model's time base held the data path only, so a code trained on the model put the
       transistor lane's sample near the crossings.
     - high
     - Each code maps to the instant measured from ck0 to the slicer clock pin at the corner.
     - The lane benches run on the codes the logic trained on the model of their corner and print
       the data clock's crossing at the slicers against the model's instant for the trained code;
       the project's rows ``clock_instant_model`` (lane16, every corner) and
       ``clock_instant_model_short`` (lane5, tt) hold it within one code. ``make lane-ss-sweep``
       (own run at ss on the present circuits, transistors): every data code from 6 below to 6
       above the trained code 60 was error-free on 32 bits each, 416 in all, so the trained code
       sits at the centre of at least ±6 codes (the run before the CTLE's redesign gave the same
       around code 59).
   * - DR7
     - With no input or a constant input the CDR declared lock and the PRBS checker locked on all
       zeros, so the sequence set trained with no signal.
     - medium
     - Lock needs a minimum count of transitions, the checker refuses a stream with no transition in
       64 bits, and the signal detect before the trim holds the sequence with no_signal until a
       signal comes (L20).
     - Logic bench cases ``dr7_constant_zero``, ``dr7_constant_one``, ``dr7_no_input``,
       ``dr7_prbs31_long_channel`` and ``dr7_prbs7_short_channel``.
   * - DR8
     - The edge slicers double as error slicers, and a plus or minus 80 mV trim could not reach the
       data level of 93 to 178 mV.
     - high
     - One slicer cell with a sign plus 6-bit threshold, reach at least 250 mV each way in steps of at
       most 4 mV.
     - Logic bench cases ``dr8_short_channel_ff`` and ``dr8_long_channel_ss_edge_offset``. The
       ``slicer`` bench prints the reach each way: 236.1 / 222.3 / 252.6 mV at tt / ss / ff.
       The model's largest data level plus the worst seed's offset needs 211.7 / 188.9 / 214.2 mV.
       Six bits cannot give 250 mV in steps of at most 4 mV under the 0.80·vdd reference; a
       seventh magnitude bit gives 270.9 mV at ss in steps of at most 2.42 mV on a copy of the
       cell, but widens the code in the lane, the logic and the model, so it stays pending
       (``dr8_slicer_reach``, three attempts in the slicer note).
   * - R1
     - The logic's clock is divided from the data interpolator's output, so a synchronous reset with
       no phase selected leaves the clock stopped and the lane dead.
     - high
     - The reset is asynchronous and presets both interpolators to a valid phase pair and weight, so
       the data clock runs while reset is held.
     - Icarus reset test in the logic bench (clocks stopped, preset checked, no unknown output) and
       the Verilator case ``reset_with_clocks_stopped``.
   * - R2
     - The summer eye is measured at one delay code, while the worst code depends on the transmitter's
       phase and can end at code 0 or 4.
     - medium
     - At ss the transistor and statistical eyes are measured at delay codes 0 and 4 with h1
       re-adapted, and the worse figure is printed.
     - lane16 at ss ended at delay code 0 on the logic's own training (transistor eye 113.5 mV,
       0.850 UI, with the CTLE before its redesign), and at delay code 4 with the transmitter
       108 ps late on the present circuits (``make lane-ss-dly4``, 88.0 mV, 0.875 UI, 0 errors in
       128 bits).
   * - R3
     - A majority vote on PRBS7 is biased by the 64 to 63 imbalance (about 6.5 mV), and the residual
       row never simulates the code the logic found.
     - medium
     - Vote on equal numbers of rising and falling transitions at each phase, and re-simulate each
       mismatched slicer's trip point at the trimmed code.
     - The trim vote weighs samples at rising and falling transitions equally and ends with a
       half-step vote that moves each slicer to the nearer of its two codes (logic note). The
       ``slicer`` bench searches each of its 20 mismatched slicers a second time near its expected
       trim code, trains the logic on a model with each seed's own threshold against code, and
       takes every slicer's trip on transistors at the code the logic trimmed it to: worst residual
       2.37 / 1.96 / 3.02 mV at tt / ss / ff against 10 mV (own runs, slicer note). The project's
       row ``slicer_trim_nearest`` holds the model's trip at the trim code within 0.75 of a step;
       the trim without its half step gives 0.88. The half step counts its two codes apart and
       takes the code whose own vote lies nearer a tie, so a silent input ends on the nearest
       code (``dr7_no_input``). The vote counts every sample with its neighbours 2 UI and 12 UI
       away, because either spacing alone fixes pairs of PRBS7 bits that the post-cursors weigh
       and moved the vote's centre with the data (slicer note). Own runs at 31a37c3: 0.575 /
       0.523 / 0.566 of a step and 2.12 / 1.96 / 2.20 mV at tt / ss / ff, and 0.447 of a step
       and 1.65 mV at ff with R and C at +10%.
   * - R4
     - With every stream captured on rising ckd, edge_odd at separation 32 is sampled at the capturing
       edge and the deserialiser takes a bit two UI old, so h1 trains on the wrong data.
     - high
     - edge_even is captured on rising ckd and edge_odd on rising ckdb (1.5 UI of set-up at
       separation 16, 1 UI at 32). The lane netlist is wired so.
     - ``make lane-sep32`` (own run at tt, transistors): with the edge interpolator 32 codes from
       the data one, the edge words held the data bits one bit later with 0 errors in 128 bits,
       and 65 of 128 disagreed at shifts of 0 and 2 bits, with the CTLE before and after its
       redesign.
   * - R5
     - The channel and termination formed a DC path with no transmitter common mode stated, and a
       driver centred at 0.35 V would pull the CTLE input far below its 0.53 V range.
     - high
     - Series 100 nF coupling capacitors at the transmitter end of both channel models, settled by the
       operating point, and the lane bench's transmitter centred at 0.35 V.
     - lane16 runs with the transmitter at 0.35 V common mode through the coupled channel.
   * - L1
     - ``.ci/run`` failed on a clean clone: unpinned packages fitted the channel in the sixth digit
       differently, and the test compared the generated netlist with a fresh fit as text.
     - high
     - Every Python package pinned to an exact version, pip too. The channel test compares the
       committed netlist with a fresh fit element by element, names and nodes equal and values
       within 1e-4.
     - ``tests/test_channel.py``; ``.ci/run`` on a clean clone with an empty HOME.
   * - L2
     - The whole lane had no operating point at ss 0 °C or ff 85 °C. Each deserialiser's divider had
       no reset, and at the operating point the cml2cmos outputs sit near 0.5 V, so every divide-by-2
       flip-flop was a loop of three half-on inversions with no stable DC state.
     - high
     - One reset divider (``div4``) for all four deserialisers, held in reset through the operating
       point. At ff the transient still needs a 1 ps largest step, which is a separate stall in the
       channel and device models.
     - ``lane_op`` bench, the project's row ``lane_operating_point`` at ss and ff, 0 and 85 °C.
   * - L3
     - Four free-running dividers brought the four word clocks up in any relative phase, and the
       bench, not the circuit, aligned the words.
     - high
     - One divide-by-4 chain from the data clock, reset by the logic's asynchronous reset, loads
       every deserialiser on the same edge and gives one ``clk_1g5``.
     - ``benches/deser4.py`` (0 errors in 240 bits at each separation, ss and ff), every lane run.
   * - L4
     - The error count took the best of every offset, so a garbled stream scored well under half
       (27 of 128 for the crossed odd slicer).
     - medium
     - The offset is fixed once from the deserialisers' latency and the arrival time, and every
       compared bit counts at that offset.
     - ``tests/test_measure.py``, ``tests/test_lane_bench.py``; the crossed-slicer fault now gives
       64 errors of 128 at tt.
   * - L5
     - The searched tap codes were 0 to 3 of 31, so no run showed the DFE loop closing at speed with
       a real h1.
     - medium
     - A lane16 run at tt with the CTLE held at code 0 and the tap trained by the logic on the
       model (``benches/lane.py --ctle 0``).
     - ``make lane-ctle0`` (own run at tt, transistors, transmitter on time: tap trained to code
       10, 0 errors in 128 bits, summer eye 49.78 mV and 0.738 UI, model 48.62 mV). The delay loop
       clears at CTLE 0 since its clearance is taken from code 8k
       (``dr3_ctle0_transmitter_on_time``).
   * - L6
     - A lane16 run cost about 2.7 CPU s a simulated bit.
     - medium
     - Three attempts, recorded in the lane note: the channel macromodel (16 times cheaper alone,
       the lane about the same), looser tolerances and Gear (the same 9,015 time points, the step
       at its 2 ps largest all the way), and a larger step, which the StrongARM slicers' regeneration
       stalls (bisected). The lane transient stays at about 3.5 CPU s a bit at tt (3.39 to 3.62 in
       CI, 3.53 in a run nearly alone) and 6.1 at ff. A fourth, a 3 ps largest step, stalled at
       the channel's receiver end. The deserialisers and the slicers' DAC gates take 86% of the
       load time; a deserialiser without latch keepers failed the operating point. The block decks
       were cut instead: a characterisation fell from about 1,300 to 500 CPU s at tt, and to
       367 CPU s with the pulse decks at 4 ps and the clock map without slicer transistors.
     - Pending: ``lane_cost_per_bit``. The lane bench prints ``lane_cpu_s_per_bit``.
   * - L7
     - The lane drove the bias block 20 µA with 100 kΩ to ground (16 µA at ss) while every block
       bench added 100 kΩ from vdd (22.7 µA), so the lane's tails ran about 30% low.
     - high
     - One reference in ``rxlane/bench.py`` for every Python bench: 20 µA into the bias block and
       100 kΩ returned to vdd. The slicer's threshold reference is re-centred on the summer's output
       common mode.
     - Every lane, model and CTLE bench run.
   * - L8
     - Each delay notch was also a bandwidth notch: 40 GHz at code 0 and 4.25 GHz at code 4 at ss.
     - high
     - The delay buffer is redesigned (see the delay buffer note) and each step is measured as the
       shift of the 12 Gb/s pulse through channel and CTLE.
     - ``delay`` bench rows; ``benches/delay_pulse.py``; the model bench prints the eye at every
       delay code.
   * - L9
     - The slicer timing deck fixed the TT models, 25 °C and 0.70 V, yet ss and ff figures were
       quoted from it.
     - low
     - The deck takes its corner from the header and was run at tt, ss and ff.
     - ``benches/slicer_timing.sp`` through ``signoff sim``.
   * - L10
     - The coarse-change row could not fail. Every counted window began with the lock point at
       8k−0.5, and a pair changes only from 8k−1 to 8k+1, which a half-code dither never spans.
       With the delay loop's ``clear`` forced to 1 the model bench still counted 0 changes.
     - high
     - The window starts with the lock point on code 8k, and the model's transmitter wanders
       1.5 ps peak (about ±0.58 code) with a period of 32768 UI in every training. With the wander
       the delay loop ran out of notches at ss, so it now turns round and carries on from the
       other side of its start code when the delay runs out one way. The clearance is taken from
       code 8k itself with the dither plus half a code, which leaves two codes between the
       measured extreme and a pair change on either side.
     - Logic bench: ``dr3_delay_step_3p0``, ``3p8`` and ``6p0`` (no coarse change after
       ``dil_done``) and ``dr3_delay_loop_held_off`` (delay held at 2 in manual mode, 15 changes in
       250,000 UI). Planted fault ``dil_never_steps`` (the three DR3 cases fail with 15 changes
       each). The model bench's ``coarse_changes`` row at every corner; ``train()`` on the block
       data at tt, ss and ff gave 0 changes in 10^6 UI, and 62, 61 and 60 with the delay held
       (model, logic note); with the clearance from 8k, 0 again at all three.
   * - L11
     - With the line inverted the PRBS checker never locked, and training ended in ``fail`` and
       ``search_timeout`` after 53,306 word clocks.
     - high
     - The checker locks to either polarity and records it in POLARITY (bit 0 of register 0x1D).
       The word pin is corrected to true data.
     - Logic bench: ``dr7_inverted_line_prbs7`` and ``dr7_inverted_line_prbs31`` train, read
       POLARITY 1 and find the recurrence on the word pin; the true-polarity cases read 0.
   * - L12
     - LOCK_INTERVAL accepted 14 and 15, where one interval reaches the 16,384-word-clock lock
       time-out, and an interval lowered mid-run left the counters past their new end.
     - medium
     - The register takes 8 to 12 and clamps a write outside. The lock, delay-loop and training
       time-outs double with each step of the interval above 2^10, every end compares with ``>=``,
       and a delay-loop measurement keeps the interval it started with.
     - Logic bench: ``registers_and_manual_codes`` (15 reads back 12) and
       ``lock_interval_written_during_training`` (12, then 8 written while counting; trained).
   * - L13
     - The delay rows were measured on a 15 ps square edge (4.08 to 4.27 ps at ss), while the
       lane's own step, the shift of the pulse's edge through the 16 dB channel and the CTLE at
       code 2, was 6.18 ps for the first notch at ss with the redesigned CTLE.
     - high
     - The ``delay`` bench is ``benches/delay_pulse.py`` and takes ``step_min_ps``,
       ``step_max_ps`` and ``monotonic`` from the pulse edge. Bit 0 is 21% smaller and every step
       capacitor is half ideal and half gate capacitance, sized on the pulse edge.
     - ``delay`` rows at ss and at ss with doubled wire loads: 4.72 to 5.15 ps and 4.67 to
       5.08 ps (own runs, delay buffer note). With the first notch's capacitor doubled on a copy
       the first step is 9.67 ps at ss.
   * - L14
     - At ss the summer's main tail sat 8 mV into triode (0.78 mA against its mirror's 0.93 mA),
       the delay buffer's tails kept 8 to 9 mV over vdssat, and the large-signal check probed only
       the CTLE tails.
     - medium
     - Summer tails at 3.5 µA/fin from 6-fin diodes on vbn3 and vbn4 (vdssat 0.12 V at ss),
       320 Ω loads and a common-mode bleed (summer note). Delay buffer tails at 2.4 µA/fin from a
       local diode fed with a copy of vbn2 (delay buffer note). The ``ctle`` bench probes the
       delay buffer's four tails and both summers' main tails and DAC cells in its full-swing
       transient, the summers at tap code 31 with their fb pins switching.
     - Project rows ``summer_tail_margin``, ``delay_tail_margin`` and ``summer_dac_margin`` (at
       least 30 mV at ss and ff). In the CI run of 8381875: summer main tails 86.7 / 153.7 mV and
       delay buffer tails 34.9 / 114.0 mV at ss / ff (42.0 mV at ss before the CTLE's regulated
       bias mirror, which runs the CTLE a few percent hotter at ss). The DAC cells dipped 57.7 mV under vdssat at ss at each
       fb crossing, where both tap devices were nearly off; after four attempts on the summer the
       cause was found in the slicer's output stage and mended there (L16).
   * - L15
     - The interpolator bench fed each interpolator from a diode of its own (22.2 µA at ss against
       the bias block's 18.5 µA), and no row held the swing into cml2cmos.
     - medium
     - The bench takes the lane's bias block and the one reference of the bench conventions, with
       vbn5 on the data and vbn6 on the edge interpolator, and prints the smallest differential
       swing at the cml2cmos inputs over both interpolators and every code. The circuit is
       unchanged.
     - Project rows ``interpolator_swing`` (at least 0.3 Vppd at tt, ss and ff) and
       ``interpolator_swing_wire2x``: 0.383 / 0.333 / 0.405 Vppd and 0.332 Vppd with doubled wire
       loads (own runs, interpolator note). With the loads halved on a copy the swing is 0.173 Vppd
       at ss. At ss with R and C at −10% the swing is 0.276 Vppd. 250 Ω loads with the glitch mend,
       and an idle resistor in cml2cmos that kept the whole lane's operating point off its keeper's
       balance point, gave 0.351 Vppd there (own run of
       ``scripts/crossed_corners.py --bench pi --crossing ss_rc_low``). The mend's clock map made
       the model count 124 errors at tt, so the mend and the resistor were taken out and the loads
       stay at 210 Ω. With the tails set across Rset (L27) the crossing gives 0.308 Vppd and the
       locked corners 0.346 Vppd at ss (crossed-corner table of 76cf194, own run at ss).
   * - L16
     - The tap DAC cells were judged on fb pins driven by ideal ramps that crossed at mid-rail, while
       the slicer's outputs crossed at 0.21 to 0.30 of vdd, the falling side leading. Driven by the
       odd data slicer at tap code 31 the cells fell 107 mV under vdssat at ss and h1 overshot by
       10 to 17.5%.
     - high
     - The slicer's output stage breaks before it makes (12-fin pull-ups, 1-fin pull-downs, 1-fin
       keepers), so q and qb cross at 0.75 to 0.81 of vdd. ``benches/summer_tap.sp`` and the
       ``ctle`` bench's DAC probe drive the fb pins from a data slicer cell of the other path,
       clocked by a bench phase through 50 Ω and loaded with a deser4 and the lane's wire loads.
       The falling output is now 6.9 to 15.4 ps slower than the rising one, which only the
       deserialiser sees (slicer note).
     - Project row ``summer_dac_margin`` at ss and ff, also in the crossed-corner table's code;
       summer deck at ss / ff: 56.0 / 159.2 mV against −108.1 / −61.5 mV with the former stage,
       overshoot 2.6 / 4.1% against 12.6 / 20.0% (own runs, summer note). Slicer rows at tt, ss
       and ff, deser4 bench at ss and ff (0 errors), block data made again (``make cases``).
       Figures of the CI run in the README.
   * - L17
     - No CI run exercised the DFE loop at a real h1, since lane16 trains the tap to 0 to 2 codes.
       The tap only subtracts, and at the CTLE codes where h1 is negative it stays at 0 while its
       current flows through the dump pair.
     - medium
     - A signoff bench ``dfe16`` runs lane16 at ss with the CTLE held at code 0, where the logic
       trains the tap to 8, and prints the DFE loop's spare: the edge slicer's clock crossing less
       the instant at which the summer's differential tap current has settled within 5% of its
       step, the smallest over every change of the tap (``measure.tap_spares``). The tap stays
       unsigned: the logic's CTLE choice leaves h1 positive or within 1 mV of zero on both
       channels, and a signed tap would add 1.3 mV of statistical eye at ss on the 16 dB channel
       while loading the DFE loop (summer note, ``make tap-sign``).
     - Project rows ``dfe_errors``, ``dfe_bits``, ``dfe_model_agreement``, ``dfe_tap_trained`` and
       ``dfe_loop_spare`` at ss; ``tests/test_measure.py`` (the spare on stepped currents).
       Own run at b7b0b76 (transistors): 0 errors in 128 bits, tap 8, summer eye 30.81 mVppd,
       model 2.12% off, spare −4.43 ps (−2.18 ps with the former output stage). CI run of
       894f438: 0 / 128, tap 8, 30.16 mVppd, model 1.95% off, spare −4.58 ps, so
       ``dfe_loop_spare`` is pending with its attempts (summer note).
   * - L18
     - The CTLE compression row judged the 5 dB channel at code 0 only, while the logic trains code
       2 there at ff, where stage 2 compresses 13.18%. The delay bench took its pulse at CTLE code
       2 only.
     - low
     - ``ctle_compression`` judges every code of the 16 dB channel and the 5 dB channel's trained
       codes at each corner (code 0, and code 2 at ff). The delay bench takes its pulses at CTLE
       codes 2 and 3 and its rows the worse of the two.
     - At ff the row fails at 12.22% (5 dB channel, code 2, stage 1 alone 4.00%); stage 2 scaled
       by 1.5 gave 12.14%, since the pairs' linear range limits it (pending
       ``rxlane:spec:ctle_compression``, CTLE note). Delay steps at ss 4.139 to 4.769 ps (own run).
       CI run of 894f438: 12.22% at ff, 3.878% at ss.
   * - L19
     - The CTLE tails kept 27.65 mV over vdssat at ss and 23.4 mV at ss and 0 °C, and their row
       held them to 0 mV. The bias block's regulation amplifier tail sat 38 to 53 mV in triode.
     - low
     - Stage 1's input pair at 640 fins lifts the tails' drains. The amplifier's tail has a diode of
       its own, and the mirror's PMOS devices have 8 fins with 300 Ω in their sources, so the
       amplifier's output device also leaves triode; 0.25 pF on the regulated gate.
     - Project rows ``ctle_tail_margin`` (ss, ff) and ``ctle_tail_margin_cold`` (ss at 0 °C), at
       least 30 mV: 42.93 / 36.86 / 135.6 mV (own runs). ``make bias-loop``: loop gain 24.3 to
       29.3 dB, phase margin 91.8 to 93.4°, amplifier tail 15 to 31 mV over vdssat, no overshoot
       on a 70 mV supply step (bias note).
   * - L20
     - A transmitter that started during the offset trim corrupted it. Idle until word clock 16k,
       20k, 24k or 28k, the ``do`` trim ended at +8, +4, +2 and +1 codes with ``trim_sat`` clear and
       ``trained`` set; at ss with 16k the eye widths fell to 0, 7, 16, 16 codes with
       ``search_timeout`` set beside ``trained``. Constant zeros for the first 20k word clocks left
       every trim at −24 and the training in FAIL for good, with PRBS7 present.
     - high
     - The signal detect runs over a whole turn before the trim and again, a turn at a time, until
       a signal comes (``no_signal`` while it waits). During the trim it keeps running on slicers
       the trim engine does not drive (rx_trim's ``under_trim``; the engine trims one slicer at
       a time, so one pair is always free), and a turn without the signal drops the trim. A failed training retries from the detect after
       2^14 word clocks, counted in EVENTS, and a training that ends with a failure flag set
       fails rather than raise ``trained``.
     - Logic bench: ``l20_idle_until_4k``, ``l20_idle_until_16k``, ``l20_idle_until_28k``,
       ``l20_zeros_until_20k`` and ``l20_idle_until_16k_ss`` (trims equal to those of a training
       with the transmitter on from reset, no retry, no failure flag); ``dr2_calibration_beyond_reach``
       (fails again on its retry); ``dr7_constant_zero``, ``dr7_constant_one`` and
       ``dr7_no_input`` (waiting in the detect, nothing trimmed). Logic note.
   * - L21
     - A loss of signal after training left no trace. Idle for 10,000 word clocks after
       ``trained``, the sequencer stayed in DONE with ``no_signal`` clear, ``locked`` was high for
       about 900 of them, the data code wandered ±31 codes and PRBS_ERRORS read 120, and once PRBS7
       returned the status read as if nothing had happened.
     - medium
     - Two lock intervals in a row out of lock after training drop ``trained`` and send the lane
       to the signal detect, which waits with ``no_signal`` and then re-locks on the held codes.
       Sticky ``lost_lock``, ``lost_signal`` and ``prbs_unlocked`` in EVENTS (0x1E) and the
       checker's word clocks out of lock in UNLOCKED_TIME (0x1F), cleared by the clear-counters
       write or a new training. The policy (hold the codes, re-lock, retrain only through a
       retry) is in the logic note.
     - Logic bench: ``l21_outage_after_trained`` (sticky bits set, UNLOCKED_TIME at least the
       outage less a lock interval, trained and locked again on the same codes, all cleared by
       the clear-counters write).
   * - L22
     - The flow bench's locked-mode power was taken with the offset trim still counting. The manual
       write landed a word clock after the start that follows reset, so the trim counted from word
       clock 200 to 1,200 in both modes (7.133 mW locked as the bench ran it and 6.779 mW with the
       trim idle, on the clock-tree netlist of a copy).
     - medium
     - The power testbench writes the manual mode while reset is asserted and holds the write
       across the release, so no training engine starts in the locked mode. The bench fails when
       fewer than 95% of the pins take their activity from the VCD, and prints the routed
       netlist's registers and clock gates beside the cells and area.
     - An own Icarus run of the RTL under the testbench: no engine clocked in the locked mode,
       1,198 trim clocks in training. Own flow runs flow1 and flow2 (routed netlist): 100% of the
       pins annotated in both modes, 2,749 registers and 6 clock gates. Tests
       ``test_annotation_floor`` and ``test_register_count_*``.
   * - L23
     - No register was clock-gated. Synthesis gave 2,742 flip-flops, 1,749 of them in the offset
       trim; 2,029 (74%) in the trim, the delay loop, the adaptation, the signal detect and the
       eye scan stayed clocked at 750 MHz once trained, and the logic's 7.06 mW locked exceeded
       the transistor lane's 6.73 mW.
     - medium
     - Each of those engines and the PRBS generator takes its clock through the kit's ICG cell in
       ``rx_logic``, on from its start pulse to the word clock after its done pulse (loopback for
       the generator), with its input words held at zero while it is off; the flow allows the ICG
       cells. One trim engine trims the slicers in turn (de, do, ee, eo) and drives
       ``under_trim``, so the other pair is free for the signal detect; its search votes turn at
       8 word clocks a code and its half step at 64, so the trim takes 31,940 word clocks. The
       clock tree is built from BUFx4f to BUFx12f.
     - Yosys: 1,460 flip-flops, 465 in the trim. Own flow run flowB (routed netlist at tt):
       3.245 mW in training and 2.077 mW locked, 1,524 registers, 6 clock gates, no route
       violation, positive slack at both libraries; the 2.0 mW locked aim is missed after four
       attempts (pending ``logic_power_locked``, flow note). ``slicer`` bench at tt / ss / ff (own
       runs, transistors, trims from the logic on the model): ``residual_offset_mv`` 2.37 / 1.96 /
       2.08, ``trim_miss_steps`` 0.579 / 0.585 / 0.577; at ss again after the detect went before
       the trim, 1.96 mV and 0.497. ``tests/test_trim.py``; logic bench 31 of 31.
   * - L24
     - The documents had drifted from the RTL: 3,100 registers quoted against 2,742 synthesised,
       the word domain's reset described as released two clk_1g5 cycles after reset where the RTL
       releases it a period before the first rising word clock, and the trim's length given as
       33,058 word clocks against the bench's 33,085.
     - low
     - The figures were taken again from the runs that make them: the register count from the
       routed netlist (printed by the flow bench), the reset release from ``rx_gearbox`` (logic
       note), and the trim's length from the constants that the slicer and logic benches compute
       and test (slicer note, logic note).
     - ``tests/test_slicer_bench.py`` (the detect and trim lengths), the flow bench's
       ``register_count``, the CI run named in the README.
   * - L25
     - The CI run took 336 CPU minutes, and the logic flow ran twice in it (its bench and the layout
       fault ``early_derate_above_one``), about 40% of the whole. A two-core machine would need at
       least 168 minutes, past CI's 120.
     - high
     - The flow bench reads the constraints it is given before the flow and stops with the figures
       it found, where the derate, the clk_1g5 period or the clock uncertainty is easier than the
       specification's, so the layout fault fails before synthesis. One trim engine halves the
       logic's cells, and the flow runs on four threads. The lane and model benches at one corner
       share their block decks through a store keyed by the decks' text, the lane benches run one
       transient and the interpolator bench a largest step of 2 ps. The run is still 3.3 CPU
       minutes over 200, which stays pending (``ci_cpu_minutes``).
     - ``tests/test_flow_bench.py`` (the constraint reader and the early stop) and
       ``tests/test_spice.py`` (the deck store). ``.ci/run`` on a clean clone of 44da1b2 under
       ``time``: 204.7 CPU minutes and 36.2 minutes of wall time on eight cores, the layout fault
       caught in the faults' 381 s; on cc3be59, with the flow on two threads, 203.3 CPU minutes
       and 45.3 minutes of wall time; on 894f438, with the DFE bench added and other simulations
       running beside it, 204.6 CPU minutes and 51.5 minutes of wall time, SIGNOFF OPEN; on
       57ae48d, with the tracking bias, 223.5 CPU minutes and 48.9 minutes, SIGNOFF OPEN, the DFE
       bench 1,512 CPU s of it against 344 (README).
   * - L26
     - At ff, 85 °C and 0.665 V and at ss with R and C at −10%, lane16 at nominal wire loads had not
       finished after 45 minutes. The operating point warned of singular matrices at keeper and hold
       nodes (an edge slicer's keeper, both converters' outputs, a deserialiser's front hold), and
       the transient's steps collapsed from the start. The crossed-corner table ran only
       ``lane_op``.
     - high
     - The named nodes were examined on the lane bench's own deck behind the crossing headers (first
       1.5 ns, converter note). At the operating point both converters sit on their balance point,
       all four clocks at 0.47 V, and every StrongARM and keeper is balanced with them, but every
       node has a DC path; the warnings come from the first Newton attempts and name other nodes in
       every run, runs that finish among them. The stall followed the codes and the solver: the
       converter's idle resistor, cutting the keepers or doubling the wire loads moved it from one
       code set to another, while every stalled deck ran through with ``klu`` and a 10 GΩ shunt,
       plain ``klu`` or the sparse solver. No circuit change mended every code set, so none went in.
       The lane bench now tries ``klu rshunt=1e10`` first, then the 1 TΩ shunt and the sparse solver
       where the operating point fails, ``lane_op`` solves with ``klu rshunt=1e10`` (plain ``klu``
       stalled it at ff and 85 °C on the tracking bias), and ``make crossed-corners`` runs lane16
       and the model bench at every crossing.
     - ``tests/test_lane_bench.py`` (the solver settings and their order). Crossed-corner table of
       76cf194 (``make crossed-corners``, transistors): lane16 at nominal wire loads ran to the end at
       all four crossings, 0 errors in 128 bits each, 526 to 868 CPU s, model within 0.96%; the
       model bench at all four, no PRBS error in 1,048,576 bits.
   * - L27
     - At ss with R and C at −10% and doubled wire loads the summer eye fell to 42.32 mVppd against
       109.25 at ss, since the resistor-loaded stages kept their tail currents while their loads
       shrank. The interpolators' swing there was 0.276 Vppd against the 0.3 Vppd row.
     - medium
     - Every tail is now set by the reference diode's voltage across Rset, a resistor of the loads'
       kind: the bias amplifier holds Rset's top at V(iref) and every output PMOS sits on its gate,
       so I·R holds over ``rscale`` and the tails no longer move with the supply (±0.5% against
       ±4.9% before). The delay buffer's output keeps 360 Ω in its source, which holds its current
       at ss to the former one (bias note). Block data made again (``make cases``).
     - ``bias_dc.sp`` at the corners and crossings (bias note): outputs 19 to 22% up at ss with R
       and C at −10%. Own runs (transistors): interpolator swing 0.308 Vppd there and 0.346 Vppd at
       ss; lane16 at ss with R and C at −10% and doubled wire loads 0 / 128, 69.98 mVppd, model
       0.65% off; lane16 at ss 0 / 128, 106.15 mVppd (102.98 with doubled wire loads); ``ctle`` at
       ss with every row met (delay buffer tails 33.62 mV). Crossed-corner table of 76cf194: at ss
       with R and C at −10% lane16 0 / 128 with a 68.74 mVppd summer eye, the statistical eye
       51.49 mV and 0.765 UI (model), the interpolator swing 0.308 Vppd; at ff with R and C at +10%
       213.2 mVppd. The tap DAC cells miss their 30 mV by under 1 mV at ss with R and C at −10%
       (pending ``crossed_summer_dac_rc_low``). The CI run in the README.
   * - L28
     - At ss, 45 mV on one edge slicer hid the signal; the lane never trained.
     - high
     - A slicer must see the signal past both its swapped thresholds; the edge centre steps each turn.
     - ``l28_`` cases; ``make slicer-offsets``, ``make dr1-path-offset``.
