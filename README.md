# rapidlock receiver lane

A 12 Gb/s NRZ receiver lane for the host side of an optical module, on ASAP7 low-threshold FinFETs at 0.70 V (0.665 to 0.735 V, 0 to 85 °C). It takes the host ASIC's signal through a 5 dB or 16 dB channel, equalises it with a two-stage CTLE and a half-rate one-tap DFE, recovers the clock with two current-mode interpolators fed by eight bench phases at 6 GHz, and deserialises each half-rate stream 1:4 in transistors. Every analog block is a hand-written SPICE subcircuit sized from gm/ID and delay tables swept from the kit's models.

The training and CDR logic is not built yet. The lane benches take their codes from a search on the corner's own block simulations (see below), and every part still open is listed in `signoff/pending`.

## Block diagram

```
 channel ─ inp/inn ─ rx_term ─ ctle_stage1 ─ ctle_stage2 ─ delay_buf ─┬─ summer even ─┬─ slicer data even ─┐
 (100 nF coupling,                                                   │  (tap ← d odd) └─ slicer edge odd  ─┤
  150 fF pads)                                                       └─ summer odd  ─┬─ slicer data odd  ─┤
                                                                        (tap ← d even) └─ slicer edge even ─┤
 ck[7:0] ─ clk_inbuf ×8 ─┬─ pi data ─ cml2cmos ─ ckd/ckdb ── data slicers, deserialiser clocks        ▼
                         └─ pi edge ─ cml2cmos ─ cke/ckeb ── edge slicers                  deser4 ×4 ─ 16 lines at 1.5 GHz
 iref ─ bias ─ vbn0..vbn6: CTLE, delay buffer, summers and tap DACs, interpolators
```

`circuits/rx_lane.sp` joins the blocks as drawn. An edge slicer samples the summer of the bit after its edge. The edge streams are captured on rising ckd (edge even) and rising ckdb (edge odd), which leaves 1.5 UI of set-up at a separation of 16 codes and 1 UI at 32.

## Results

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| PRBS7 errors / bits compared, 16 dB channel, tt | 0 / 128 | 0 / at least 127 | lane16 at tt | transistors |
| PRBS7 errors / bits compared, 16 dB channel, ss | 0 / 128 | 0 / at least 127 | lane16 at ss | transistors |
| PRBS7 errors / bits compared, 16 dB channel, ff | 0 / 128 | 0 / at least 127 | lane16 at ff | transistors |
| PRBS7 errors / bits compared, 5 dB channel, tt | 0 / 128 | 0 / at least 127 | lane5 at tt | transistors |
| Summer eye height and width, 16 dB channel, ss | 75.9 mVppd, 0.825 UI | at least 40 mVppd, 0.30 UI | lane16 at ss | transistors |
| Summer eye height and width, 16 dB channel, ss with doubled wire loads | 74.4 mVppd, 0.825 UI | at least 40 mVppd, 0.30 UI | lane16 at ss, wscale 2 | transistors |
| Summer eye height and width, 16 dB channel, tt | 113.8 mVppd, 0.775 UI | | lane16 at tt | transistors |
| Summer eye height and width, 5 dB channel, tt | 131.8 mVppd, 0.663 UI | | lane5 at tt | transistors |
| Energy per bit, whole lane with clock buffers, tt | 0.407 pJ/bit | at most 1.6 | lane16 at tt | transistors |
| Interpolator codes per turn, ss | 64 | 64 | pi at ss | transistors |
| Interpolator INL, ss / ss with doubled wire loads | 3.05° / 3.56° | at most 15° | pi at ss | transistors |
| Delay step, ss, smallest to largest | 4.79 to 5.24 ps, monotonic | 3 to 6 ps | delay at ss | transistors |
| Delay step, ss with doubled wire loads | 4.73 to 5.21 ps, monotonic | 3 to 6 ps | delay at ss, wscale 2 | transistors |
| Slicer trim range, smaller way, tt / ss / ff | 235.8 / 221.8 / 250.5 mV | at least 40 mV | make slicer | transistors |
| Slicer largest trim step, tt / ss / ff | 3.76 / 3.53 / 4.005 mV | at most 6 mV | make slicer | transistors |
| CTLE peaking at 6 GHz over DC, top code, ss | 13.6 dB | stretch: at least 12 dB | benches/ctle.py at ss | transistors |
| SDD21 at 6 GHz, short / long channel | 5.00 / 16.00 dB | 5.0 / 16.0 | tests/test_channel.py | scikit-rf model |

The lane figures come from signoff's run of `benches/lane.py` (`--channel long` for lane16, `--channel short` for lane5) in `.ci/run` on a clean clone, on the transistor deck: about 200 bits of seeded PRBS7 sent, a 16-bit preamble, then 64 bits of each data stream compared at the deserialiser outputs. The pi figures come from `benches/pi.py` and the delay figures from the delay deck through `signoff sim`, the slicer figures from `make slicer`, and the CTLE peaking from the CTLE bench. A short transient proves no low error rate: the count of bits is the whole claim. The eye at the summer output at tt is in `doc/plots/eye_lane16_tt.png` and the channel loss in `doc/plots/channel_loss.png`.

The block figures in `doc/notes` come from transistor simulations of the schematics with their wire loads, each note naming its bench. The channel note's figures come from the scikit-rf model and its ngspice ladder.

The statistical model, the logic, its flow, the slicer mismatch run and the model agreement row are not built yet. Their rows stand in `signoff/pending` with the reason.

## Codes used by the lane benches

Until the training logic runs on the model, the lane bench finds its codes at its own corner:

- the CTLE code, from a single-bit pulse through the channel and the front end at every code, keeping the code with the widest one-tap eye;
- the tap code, from h1 of that pulse and the summer's full-scale tap measured at the corner;
- the interpolator code, from the map of code to the rising edge of ckd at the data slicer's clock pin after ck0, chosen to land on the pulse's best instant;
- the delay code at 2 and every threshold at code 0.

This stands on the pending list as `training_codes_from_search`.

## Set-up and commands

The project needs the `signoff` command on the machine's PATH, ngspice, and the ASAP7 kit under `$PDK_ROOT`. Only a run whose last line says SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make lane     # the whole lane on transistors at tt, 16 dB channel; prints its figures
make test     # pytest, then signoff run on every configuration in signoff/, then the pending list
```

Both install what they need first (Debian packages and a Python environment in `build/venv`). `.ci/run` calls `make test`, which took 22 minutes on 8 cores, most of it the lane benches at four corners and the planted fault's lane run.

Other targets: `make lane-ss`, `make lane-ff`, `make lane-short`, `make slicer` (threshold against code at tt, ss and ff), `make plots` (rewrites both plots in `doc/plots` from a fresh tt lane run), `make sizing` (gm/ID and delay tables into `sizing/tables`), `make channel` (rewrites the ladder netlists), `make pending`. The tables, the ladder netlists and the plots are generated files, committed with their generators.

## Bench conventions

- The transmitter sends 0.6 Vppd into a matched load (1.2 Vppd open circuit) from 50 Ω a side with 15 ps edges, centred at 0.35 V. The 100 nF coupling capacitors in the channel models are settled by the operating point.
- The eight phases come from 50 Ω sources as a fundamental plus a sixth of its third harmonic, rail to rail, with edges of about 25 ps and no corner for the solver to stop at. The 20 µA reference is a current source with 100 kΩ across it.
- Code pins are driven from rail sources through 1 kΩ. Deserialiser outputs are loaded with 1 fF and their word clocks with 2 fF, standing in for the logic's input registers.
- Every local net carries `0.15f*cscale*wscale`, and every ideal R and C carries `rscale` or `cscale`. The channel models are bench elements and are not scaled.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file, and rx_lane.sp which joins them |
| benches | ngspice decks and the Python lane, interpolator and deserialiser benches |
| channel | scikit-rf channel models and the ladder writer, with its generated netlists |
| sizing | the gm/ID and delay sweep and its generated tables |
| rxlane | corner headers, the ngspice runner, PRBS and the lane's measurements |
| signoff | rxlane.toml, the locked rxlane.limits.toml, pending |
| tests | pytest, planted faults in tests/faults, own inputs in tests/cases |
| doc | design review table, design notes, plots |
