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
     - Pending: ``dr1_path_offset_run``.
   * - DR2
     - The model carried a fixed residual offset and no map from trim code to threshold, so the trim
       search on the model ran to the rail and the failing-calibration case looked normal.
     - high
     - The model's threshold is the raw offset less the slicer bench's threshold for the code, swept at
       the corner.
     - Pending: ``dr2_trim_cases``, ``model_bench``.
   * - DR3
     - Eight word clocks of latency gave a three-code limit cycle, and two 3 ps notches could not clear
       a coarse boundary by the dither plus one code.
     - high
     - Latency at most 6 word clocks, proportional step at most 1/4 code, updates spaced past the
       vote window plus latency, delay steps designed for 3.8 to 6 ps, tap 90% settled in 0.4 UI at tt.
     - Pending: ``dr3_boundary_cases``, ``rxlane:spec:coarse_changes``.
   * - DR4
     - Each delay notch adds load and cuts bandwidth, so the eye at delay codes 0 and 4 is smaller than
       at code 2, and a model that treats a notch as a pure shift misses the transistors.
     - high
     - Pulse responses for every CTLE and delay code pair, h1 re-adapted after each notch, ss eye
       budget held at codes 0 and 4.
     - Pending: ``dr4_delay_code_eye``.
   * - DR5
     - With the termination common mode at 0.45 V the stage 1 tails fall into triode on a 0.6 Vppd
       PRBS and the stage compresses by 10% or more.
     - high
     - Termination common mode 0.8 VDD, tails 0.2 V quiescent, model pulses fitted to full-amplitude
       PRBS transients.
     - Partly run: the CTLE bench's PRBS transient through a lossless stand-in, with 0.63 Vppd
       at the termination at ss, gave a smallest stage 1 tail Vds of 0.135 V. Pending:
       ``ctle_large_signal_bench`` through both channels with the compression figure.
   * - DR6
     - The model's time base held the data path only, so a code trained on the model put the
       transistor lane's sample near the crossings.
     - high
     - Each code maps to the instant measured from ck0 to the slicer clock pin at the corner.
     - The lane bench measures ckd at the data slicer's clock pin against ck0 for every code it
       tries and picks the code from that map. Pending: ``dr6_clock_instant_check``.
   * - DR7
     - With no input or a constant input the CDR declared lock and the PRBS checker locked on all
       zeros, so the sequence set trained with no signal.
     - medium
     - Lock needs a minimum count of transitions, the checker refuses a stream with no transition in
       64 bits, and no_signal holds the sequence until its time-out.
     - Pending: ``dr7_no_signal_cases``.
   * - DR8
     - The edge slicers double as error slicers, and a plus or minus 80 mV trim could not reach the
       data level of 93 to 178 mV.
     - high
     - One slicer cell with a sign plus 6-bit threshold, reach at least 250 mV each way in steps of at
       most 4 mV.
     - The slicer trip bench prints the reach each way at tt, ss and ff. Pending: ``dr8_dlev_cases``.
   * - R1
     - The logic's clock is divided from the data interpolator's output, so a synchronous reset with
       no phase selected leaves the clock stopped and the lane dead.
     - high
     - The reset is asynchronous and presets both interpolators to a valid phase pair and weight, so
       the data clock runs while reset is held.
     - Pending: ``review_reset_starts_clock``.
   * - R2
     - The summer eye is measured at one delay code, while the worst code depends on the transmitter's
       phase and can end at code 0 or 4.
     - medium
     - At ss the transistor and statistical eyes are measured at delay codes 0 and 4 with h1
       re-adapted, and the worse figure is printed.
     - Pending: ``review_delay_codes_0_4_eye``.
   * - R3
     - A majority vote on PRBS7 is biased by the 64 to 63 imbalance (about 6.5 mV), and the residual
       row never simulates the code the logic found.
     - medium
     - Vote on equal numbers of rising and falling transitions at each phase, and re-simulate each
       mismatched slicer's trip point at the trimmed code.
     - Pending: ``review_trim_vote_balance``.
   * - R4
     - With every stream captured on rising ckd, edge_odd at separation 32 is sampled at the capturing
       edge and the deserialiser takes a bit two UI old, so h1 trains on the wrong data.
     - high
     - edge_even is captured on rising ckd and edge_odd on rising ckdb (1.5 UI of set-up at
       separation 16, 1 UI at 32). The lane netlist is wired so.
     - Pending: ``review_separation_32_alignment``.
   * - R5
     - The channel and termination formed a DC path with no transmitter common mode stated, and a
       driver centred at 0.35 V would pull the CTLE input far below its 0.53 V range.
     - high
     - Series 100 nF coupling capacitors at the transmitter end of both channel models, settled by the
       operating point, and the lane bench's transmitter centred at 0.35 V.
     - lane16 runs with the transmitter at 0.35 V common mode through the coupled channel.
