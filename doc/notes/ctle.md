# CTLE

## Design

The CTLE is two source-degenerated NMOS pairs in series, `ctle_stage1` and `ctle_stage2`, with one topology and two load resistors. Each side of a pair has its own tail on `vbn`, and the degeneration network sits between the two sources:

- a fixed resistor (480 Ω) and a fixed capacitor (60 fF),
- a bit 0 branch of two 130 fF capacitors with a 96-fin NMOS switch between them on `ctle0`,
- a bit 1 branch of two 260 fF capacitors with a 192-fin switch on `ctle1`.

The branch nodes between capacitor and switch are held at vss by 20 kΩ resistors, so an open switch has a defined DC level and a closed one sees the full supply on its gate. A closed branch adds 65 fF (bit 0) or 130 fF (bit 1) of differential degeneration capacitance, so the code steps are binary weighted. The switch on-resistance (55 Ω at tt) puts its series pole beyond 40 GHz.

A fixed capacitor on each output, together with the load resistor, places the peak close to 6 GHz. Without it the response kept rising to 18 GHz or more.

| Device | Stage 1 | Stage 2 | Reason |
|---|---|---|---|
| Load resistor | 157 Ω | 230 Ω | stage 1 drops just under 0.1 V at ss, stage 2 sets its output near 0.52 V |
| Load capacitor | 60 fF | 40 fF | peak near 6 GHz at ss |
| Input pair | 192 fins | 192 fins | 3 uA/fin, Vgs about 0.31 V, gm/ID 17 |
| Tail, each side | 56 fins | 56 fins | 0.6 mA a side with the 23 uA bench reference |
| Degeneration | 480 Ω, 60 fF | same | about 7 dB a stage at code 3 |

Note that the bench reference (20 uA with 100 kΩ across it) delivers 23 uA at tt, which is where the 56-fin tails reach 1.2 mA a stage. Fed by the bias block the same tails carry 1.02 to 1.17 mA.

## Results

All figures come from `benches/ctle.py`, from the rx_term input to the stage 2 output. The stage 2 load is the real `delay_buf` input with its codes at 0. Peaking is the gain at 6 GHz over the gain at 10 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| Peaking, code 0 (dB) | 4.1 | 4.3 | 3.4 |
| Peaking, code 1 (dB) | 10.2 | 9.8 | 9.2 |
| Peaking, code 2 (dB) | 13.4 | 12.3 | 12.9 |
| Peaking, code 3, `peaking_db` (dB) | 15.2 | 13.6 | 15.2 |
| Peak frequency, code 3 (GHz) | 7.5 | 6.0 | 9.5 |
| DC gain (dB) | −9.4 | −9.6 | −9.3 |
| Gain at 6 GHz, code 3 (dB) | +5.9 | +4.0 | +5.9 |
| Gain at 6 GHz, code 0 (dB) | −5.2 | −5.3 | −5.9 |
| Termination common mode (V) | 0.560 | 0.532 | 0.588 |
| Stage 1 output common mode (V) | 0.606 | 0.569 | 0.646 |
| Stage 2 output common mode (V) | 0.559 | 0.520 | 0.601 |
| Quiescent tail Vds, stage 1 / stage 2 (V) | 0.25 / 0.29 | 0.22 / 0.25 | 0.29 / 0.34 |
| Supply current, stage 1 / stage 2 (mA) | 1.20 / 1.23 | 1.16 / 1.19 | 1.23 / 1.26 |
| Stage 1 current over 0.665 to 0.735 V, bench reference | ±3.1% | ±3.5% | ±2.9% |
| Stage 1 current over 0.665 to 0.735 V, bias block | ±5.8% | ±6.8% | ±5.4% |

The large-signal run drives a seeded PRBS7 (0.6 Vppd open circuit, 50 Ω a side, 15 ps edges, common mode 0.35 V) through 100 nF coupling capacitors and 150 fF pads with no line between them. This lossless stand-in gives the CTLE the largest swing it can see, 0.30 Vppd at the termination. Compression compares the run with the same run at one tenth of the swing, scaled up, by a least-squares gain over 127 bits.

| Code | Smallest tail Vds, stage 1 (tt / ss / ff, V) | Smallest tail Vds, stage 2 (V) | Compression at stage 2 (tt / ss / ff) |
|---|---|---|---|
| 0 | 0.203 / 0.174 / 0.240 | 0.261 / 0.224 / 0.310 | 3.8 / 4.3 / 3.2% |
| 1 | 0.203 / 0.174 / 0.240 | 0.257 / 0.221 / 0.305 | 12.7 / 11.5 / 12.1% |
| 2 | 0.202 / 0.174 / 0.240 | 0.256 / 0.220 / 0.304 | 21.4 / 17.9 / 21.6% |
| 3 | 0.202 / 0.174 / 0.240 | 0.256 / 0.220 / 0.304 | 27.9 / 22.5 / 29.2% |

Both sides of every tail gave the same minimum within 1 mV. The output common mode moved by less than 2 mV from its quiescent value in every run. With the source doubled to 1.2 Vppd (0.63 Vppd at the termination) at ss, the smallest stage 1 tail Vds was 0.138 V at code 0 and 0.135 V at code 3, still above the 0.12 V a tail needs.

## Open points

- The tails stay saturated at every code and corner, but the stand-in run compresses by far more than 5% at codes 1 to 3. The degeneration capacitors short the resistor at high frequency, so on the full edges of the lossless input the pair works with the small linear range of a bare pair at gm/ID 17. Stage 2 then reaches 0.49 Vppd against its 0.55 Vppd limit (twice the tail current times the load). This case over-equalises by 10 dB or more and is not a mission case. The check that counts is the same run through `channel/channel_long.sp` (and `channel_short.sp` at low codes), which the bench picks up by itself once the files exist. Those runs and the pulse response have not been made yet.
- With the bias block in place of the bench diode the stage current moves ±6.8% over supply at ss, against a ±5% budget (see `doc/notes/bias.md`).
- Stage 1 output common mode is 0.569 V at ss with the bench reference. Fed from the bias block it carries 12% less current and should sit near 0.58 V, just above the 0.57 V limit. Once the bias current is settled the load resistors want a second look.
- Peaking at code 0 is 3.4 to 4.3 dB, which suits the 5 dB channel. The step from code 0 to code 1 (about 6 dB) is larger than the steps above it, because peaking saturates as the degeneration capacitance grows.

## Design failures and fixes

- The first cut peaked at 18 to 40 GHz, because the output pole sat far above 6 GHz. We added 60 fF and 40 fF load capacitors, which move the code 3 peak to 6 GHz at ss for about 1.5 dB of high-frequency gain.
- With 360 Ω and 40 fF of fixed degeneration, code 0 gave 0.6 dB and code 3 only 10.8 dB at ss. Raising the resistor to 480 Ω and the fixed capacitor to 60 fF, with 65 fF units, gives 4.3 to 13.6 dB.
- The first transient started with the coupling capacitors charged to the first bit, which offset the whole run by half the swing. The transmitter now rests at its common mode for the operating point and ramps into the first bit.
- A transient took more than ten times the Newton iterations when the 100 nF coupling capacitors met the pad and termination at one node. A 1 mΩ resistor between pad and termination in the stand-in brings a 151-bit run down from several minutes to about 20 s.

## Running the bench

```
python3 benches/ctle.py --corner ss --folder /tmp/ctle            # ac and operating point
python3 benches/ctle.py --corner ss --folder /tmp/ctle --prbs     # adds PRBS7 at every code
python3 benches/ctle.py --corner tt --folder /tmp/ctle --pulse    # pulse response, needs channel_long.sp
```

Under signoff the bench reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR` and prints `peaking_db` with the other figures.

## Seen while choosing a planted fault

A copy of the project with the first stage's degeneration capacitor written as 60 pF (which shorts the degeneration above a few MHz, leaving that stage flat at its full gain) was run through `benches/model.py --corner ss` outside signoff. The logic trained on the 16 dB channel at CTLE code 3, and the statistical eyes that the bench printed at the five delay codes (model, tap and sample chosen on the model) were 117.1 to 139.9 mV, against 83.6 to 99.8 mV for the design as it is. The eye at ss is therefore held by gain rather than by equalisation, and a first stage with less degeneration may open it; the compression at 0.6 Vppd (DR5, not run yet) would have to be checked first. The fault was not kept, since it did not fail a row.
