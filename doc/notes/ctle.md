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

Note that the bench reference (20 uA with 100 kΩ across it) delivers 23 uA at tt, which is where the 56-fin tails reach 1.2 mA a stage. Fed by the bias block in the lane's front end the same tails carry 0.95 mA (ss) to 1.23 mA (ff) a stage (Results).

## Results

All figures come from own runs of `python3 benches/ctle.py --corner CORNER --folder /work/runs/ctle` at tt, ss and ff (transistors, 103 to 119 CPU s a corner). Every deck of the bench holds the front end of the model's pulse decks: rx_term, both stages, the delay buffer at delay code 2 and the two summers at tap code 0, each summer output loaded with two slicers' measured input capacitance, and the bias block fed by the one 20 µA reference of `rxlane/bench.py`. Until this version the bench fed each stage from a diode reference of its own (23 µA at tt, 1.16 to 1.23 mA a stage), and its figures in this note are replaced. Gain is measured from the lane's input pins (`inp`, `inn`, the rx_term nodes) to the stage 2 output (`c2p`, `c2n`, the delay buffer's input), not to the delay buffer output. Peaking is the gain at 6 GHz over the gain at 10 MHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| Peaking, code 0 (dB) | 4.2 | 4.6 | 3.4 |
| Peaking, code 1 (dB) | 10.1 | 9.9 | 9.2 |
| Peaking, code 2 (dB) | 13.3 | 12.3 | 12.9 |
| Peaking, code 3, `peaking_db` (dB) | 15.1 | 13.5 | 15.1 |
| Peaking of stage 1 alone, code 3 (dB) | 7.5 | 6.6 | 7.6 |
| Peak frequency, code 3 (GHz) | 7.5 | 6.0 | 9.5 |
| DC gain (dB) | −9.7 | −10.6 | −9.4 |
| Gain at 6 GHz, code 3 (dB) | +5.4 | +2.9 | +5.8 |
| Gain at 6 GHz, code 0 (dB) | −5.5 | −6.0 | −6.0 |
| Termination common mode (V) | 0.555 | 0.527 | 0.583 |
| Stage 1 output common mode (V) | 0.614 | 0.583 | 0.648 |
| Stage 2 output common mode (V) | 0.570 | 0.541 | 0.605 |
| Quiescent tail Vds, stage 1 / stage 2 (V) | 0.250 / 0.305 | 0.225 / 0.278 | 0.284 / 0.346 |
| Tail vdssat (kit model, operating point) (V) | 0.155 | 0.174 | 0.141 |
| Tail current, stage 1 / stage 2 (mA) | 1.10 / 1.13 | 0.95 / 0.98 | 1.23 / 1.26 |
| Summers' input capacitance a side, both together, 6 GHz (fF) | 9.1 | 7.8 | 10.5 |

The bench no longer sweeps the supply: the stage current fed by the bias block moved ±6.8% over 0.665 to 0.735 V at ss in the earlier bench, which the bias note and the pending row `bias_supply_flatness` carry.

## Large-signal check (DR5)

Method. One transient a channel (`channel/channel_long.sp`, `channel/channel_short.sp`, the lane's macromodels with the coupling capacitors and pads in them) sends seeded PRBS7 from the bench transmitter (`rxlane.bench.transmitter`: 0.6 Vppd into a matched load, 50 Ω a side, 15 ps edges, common mode 0.35 V) into the front end above. The CTLE code steps 0, 1, 2, 3 through switched code sources (as in `model/characterise.py`); the first window opens 8 bits after the channel's delay and each later one 12 bits after its code switched, and each window compares one whole PRBS7 period (127 bits, the run of seven ones included). The same deck holds a second copy of the whole path, transmitter resistors, channel, reference and bias block included, driven by the same bits at a tenth of the swing and solved on the same time points; ten times its output is the superposition of the small-signal pulse response for those bits, so no interpolation or pulse fit stands between the two. The largest step is `rxlane.bench.FRONT_END_STEP` (4 ps); nothing stalled at any corner.

- Tail margin: for each tail (`ntailp`, `ntailn` of each stage), the smallest Vds − vdssat over the compared bits at the simulator's own time points, with vdssat the kit model's own `vdssat` saved at every time point of the transient (the OSDI BSIM-CMG model gives it in transient as `@n.xlarge.xctle1.ntailp[vdssat]`). The bench prints it per stage, channel and code (`tail_margin_stage1_long_code0_mv`, ...), the smallest over codes and both sides (`tail_margin_stage1_long_mv`, ...) and the smallest of all (`tail_margin_min_mv`, must be ≥ 0).
- Compression: the largest difference between the large-signal stage 2 output and the superposition over one window's bits, each bit sampled at the superposition's eye centre (the phase, in 1/32 UI, of the largest mean magnitude), as a percentage of the large-signal output's peak in that window. Expansion counts as well. The bench prints it per channel and code (`compression_long_code0_pct`, ...), the same at the stage 1 output (`compression_stage1_long_code0_pct`), the largest over codes (`compression_long_pct`, `compression_short_pct`) and over both channels (`compression_max_pct`, must be < 5).

The summers stand in the transients as their input capacitance at 6 GHz, which the ac deck measures at the operating point with the summer cells in (7.8 to 10.5 fF a side for both). At ss, `--summers cells` (the cells in both copies, 339 CPU s against 103 s) gave every printed figure the same to four digits (own run, `python3 benches/ctle.py --corner ss --summers cells --folder /work/runs/ctle/cells`). The same ss run at a 2 ps largest step moved every tail margin by at most 0.5 mV and every compression by at most 0.12 points (own one-off run at 2 ps, 203 CPU s).

Runs: `python3 benches/ctle.py --corner ss --folder /work/runs/ctle` and the same with `--corner ff`, transistors, both channels, 103.2 and 118.5 CPU s (`ctle_cpu_s`, the ac deck and slicer loads included).

| Figure (stage 2 output unless named) | code 0 | code 1 | code 2 | code 3 |
|---|---|---|---|---|
| Tail margin, stage 1, long, ss / ff (mV) | −13.5 / 72.5 | −14.5 / 72.2 | −15.1 / 72.0 | −15.9 / 71.5 |
| Tail margin, stage 2, long, ss / ff (mV) | 70.8 / 168.5 | 70.7 / 168.4 | 70.6 / 168.3 | 70.2 / 168.2 |
| Tail margin, stage 1, short, ss / ff (mV) | −22.1 / 63.4 | −24.3 / 62.1 | −25.3 / 61.1 | −26.3 / 60.2 |
| Tail margin, stage 2, short, ss / ff (mV) | 66.6 / 163.2 | 64.7 / 161.9 | 63.2 / 158.7 | 62.0 / 157.1 |
| Compression, long, ss / ff (%) | 6.2 / 3.6 | 6.1 / 3.6 | 6.1 / 4.1 | 9.3 / 5.6 |
| Compression at stage 1, long, ss / ff (%) | 5.0 / 2.8 | 5.1 / 2.8 | 5.4 / 2.9 | 7.3 / 2.9 |
| Compression, short, ss / ff (%) | 10.2 / 5.3 | 28.8 / 19.5 | 48.2 / 42.6 | 67.5 / 68.0 |
| Compression at stage 1, short, ss / ff (%) | 7.9 / 4.3 | 18.4 / 10.2 | 32.1 / 21.4 | 44.9 / 34.4 |
| Stage 2 output, long, ss / ff (Vppd) | 0.144 / 0.153 | 0.152 / 0.152 | 0.209 / 0.187 | 0.262 / 0.249 |
| Stage 2 output, short, ss / ff (Vppd) | 0.193 / 0.182 | 0.316 / 0.347 | 0.382 / 0.433 | 0.420 / 0.478 |

| Row figure | ss | ff | Limit |
|---|---|---|---|
| `tail_margin_min_mv` | −26.3 (stage 1, short, code 3) | 60.2 (stage 1, short, code 3) | ≥ 0 |
| `compression_long_pct` | 9.3 (code 3) | 5.6 (code 3) | < 5 |
| `compression_short_pct` | 67.5 (code 3) | 68.0 (code 3) | < 5 |
| `compression_max_pct` | 67.5 | 68.0 | < 5 |
| `peaking_db` | 13.5 | 15.1 | ≥ 12 at ss (stretch) |

Both checks miss at ss, and compression misses at ff; the circuits were not changed. At ss every stage 1 tail falls below its vdssat at every code on both channels: the smallest margin comes at the end of PRBS7's run of seven ones, where the input on one side sits lowest and the source follows it, Vds falling from 0.225 V to 0.149 V (short) and 0.158 V (long) against 0.174 V. In a DC sweep of one 56-fin tail on vbn0 at ss (own one-off deck, bias block on the bench reference), the current at 0.149 V is 88.6% of that at the quiescent 0.225 V, and 93.6% at vdssat itself. Stage 2's tails keep 62 mV or more at ss. Compression is above 5% at ss at every code on both channels, including the codes the logic trains (long channel at codes 1 and 2, short channel at code 0), and the stage 1 output alone compresses by 5.0 to 7.9% there; at ff the long channel passes at codes 0 to 2 (3.6 to 4.1%) and the short channel misses even at code 0 (5.3%). At codes 1 to 3 the 5 dB channel is over-equalised (at code 3 the superposition's peak is 1.66 times the output's at ss, 1.64 at ff), and those figures measure the stage 2 output against its current limit rather than a mission case. tt (same command, 115.5 CPU s): tail margin 12.5 mV, compression 4.3 to 8.2% long, 6.9 to 72.7% short.

## Open points

- DR5 is open (see the large-signal check): at ss the stage 1 tails fall up to 26 mV below the kit model's vdssat, and compression at the stage 2 output is 6.1 to 10.2% at the codes the logic trains (9.3% and 67.5% at code 3), against 5%. Most of it comes from stage 1, whose quiescent tail Vds (0.225 V at ss) leaves 51 mV above vdssat. The model already fits its pulses by least squares to full-swing PRBS7 transients, so its average compression is in the block data; the lane's eye and agreement rows are the check on what is left.
- With the bias block in place of the bench diode the stage current moves ±6.8% over supply at ss, against a ±5% budget (see `doc/notes/bias.md`).
- Stage 1 output common mode is 0.583 V at ss fed from the bias block (0.614 V at tt, 0.648 V at ff), above the 0.57 V limit. Once the bias current is settled the load resistors want a second look.
- Peaking at code 0 is 3.4 to 4.6 dB, which suits the 5 dB channel. The step from code 0 to code 1 (about 6 dB) is larger than the steps above it, because peaking saturates as the degeneration capacitance grows.

## Design failures and fixes

- The first cut peaked at 18 to 40 GHz, because the output pole sat far above 6 GHz. We added 60 fF and 40 fF load capacitors, which move the code 3 peak to 6 GHz at ss for about 1.5 dB of high-frequency gain.
- With 360 Ω and 40 fF of fixed degeneration, code 0 gave 0.6 dB and code 3 only 10.8 dB at ss. Raising the resistor to 480 Ω and the fixed capacitor to 60 fF, with 65 fF units, gives 4.3 to 13.6 dB.
- The first transient started with the coupling capacitors charged to the first bit, which offset the whole run by half the swing. The transmitter now rests at its common mode for the operating point and ramps into the first bit.
- A transient took more than ten times the Newton iterations when the 100 nF coupling capacitors met the pad and termination at one node. A 1 mΩ resistor between pad and termination in the stand-in brings a 151-bit run down from several minutes to about 20 s.

## Running the bench

```
python3 benches/ctle.py --corner ss --folder /work/runs/ctle       # everything, both channels, about 100 CPU s
python3 benches/ctle.py --corner ss --channel long                 # one channel (default folder build/ctle)
python3 benches/ctle.py --corner ss --summers cells                # the summer cells in the transients, about 340 CPU s
```

Under signoff the bench reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR` (the netlist must hold rx_term, ctle_stage1, ctle_stage2, delay_buf, summer, slicer and bias) and prints `peaking_db`, `tail_margin_min_mv`, `compression_max_pct` and `ctle_cpu_s` with the other figures. It runs two ngspice decks at once (`--cores`). `tests/test_ctle_bench.py` checks its measurements on waveforms with known answers and refuses missing or garbled input.

## Seen while choosing a planted fault

A copy of the project with the first stage's degeneration capacitor written as 60 pF (which shorts the degeneration above a few MHz, leaving that stage flat at its full gain) was run through `benches/model.py --corner ss` outside signoff. The logic trained on the 16 dB channel at CTLE code 3, and the statistical eyes that the bench printed at the five delay codes (model, tap and sample chosen on the model) were 117.1 to 139.9 mV, against 83.6 to 99.8 mV for the design as it is. The eye at ss is therefore held by gain rather than by equalisation, and a first stage with less degeneration may open it; the compression at 0.6 Vppd would have to be checked first (DR5 now runs, see the large-signal check: stage 1 already compresses by 5 to 8% at ss). The fault was not kept, since it did not fail a row.
