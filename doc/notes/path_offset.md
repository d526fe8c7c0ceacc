# Path offset at the slicers (DR1)

The trim runs at the mission operating point with the tap held at zero, so each slicer trims against the offset of its whole path: the offset that the CTLE stages, the delay buffer and its summer leave at the summer output, plus the slicer's own. `benches/path_offset.py` (`make dr1-path-offset`) puts `delvtrand` on every transistor of the front end and of the four slicers for a fixed set of seeds, finds each path's offset on transistors, lets the logic trim it on the model as the sequencer does, and gives the residual at each slicer against the 10 mV that the slicer's own residual row asks for.

## Method

- **Seeds.** Lane seed k (1 to 10) draws `numpy.random.default_rng([k, i]).normal(0, 10 mV)` once for each transistor of copy i of the front end, in netlist order: ctle_stage1, ctle_stage2, delay_buf, the even summer and the odd summer. Its four slicers are the slicer bench's seeds 4k−3 to 4k on the data even, data odd, edge even and edge odd slicers, which is how the slicer bench groups its seeds into trainings. rx_term has no transistors, and the bias block is left nominal. The sigma is the slicer bench's 10 mV on every device, whatever its size.
- **Front-end offset.** One deck a lane seed holds the bias block, rx_term and the seed's copies, wired as in rx_lane with their wire loads, tap code 0 and delay code 2. The pads are left open at DC, as they are behind the channel's coupling capacitors. Operating points at CTLE codes 0 to 3, with the fb pins held each way through 1 kΩ, give v(sep) − v(sen) and v(sop) − v(son). The offset of each summer is the mean of the two fb states, and the largest move between the states is printed (`front_end_fb_move_mv`).
- **Slicer trips and trim.** The bench calls the slicer bench's `run_corner` with all 40 slicer seeds and the front end's offset at each slicer's input, at CTLE code 2, the code the sequencer holds through the trim. The slicer's raw trip, its second search and its own table come from transistors exactly as in the slicer bench (slicer note). The training then gives the model's slicer an offset equal to minus the front end's, so the logic trims the path, and it stops after the trim at word clock 37,210 (the slicer bench's `TRIM_STOP`, which leaves room for four more turns of the signal detect).
- **Residual.** The path's residual is the slicer's transistor trip at its trim code less the front end's offset at its input. The residual at the other CTLE codes keeps the trim and moves by the front end's change of offset with the code.
- **Checks.** The nominal front end must give no offset, and a copy with +10 mV on the even summer's `Nmainp` alone must move that summer's output by 5 to 30 mV, or the bench fails. The slicer bench's own checks (its `Nin1` copy, the table's check code, the trim's end) run as in that bench.

The bench prints a table of every slicer (front-end offset, own raw offset, path offset, trim code, residual, worst residual over the CTLE codes) and the figures below. The seeds it names in `path_offset_before_seed`, `path_residual_seed` and `path_trim_miss_seed` are slicer seeds, lane seed k holding 4k−3 to 4k.

`tests/test_path_offset.py` checks the summer offsets from printed operating points (known answer, the mean over the fb states, even and odd kept apart), the map from summers to slicers, the residual at the other CTLE codes and its sign, the draws and the seeded copies, and refuses a short or garbled print and a missing seed. `tests/test_slicer_bench.py` checks the path residual (the trip less the front end's offset, and the slicer's own trip without one) and the offsets handed to each slicer of a training.

## Results

Own runs of `build/venv/bin/python benches/path_offset.py --corner C --cores 1 --out <run folder>` at 980912c, tt, ss and ff side by side, one core each, where the signal detect judges each edge slicer against both of its thresholds and steps the edge pair's centre (logic note). Front-end offsets and trips come from transistors, and trim codes from the logic on the model (the committed long-channel block data of the corner) with each slicer's own table and its front-end offset. The decks were those of an earlier run of the same commit's circuits, served from the deck store, so the CPU times are mostly the trainings'.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Front-end offset at the summer output, rms / worst of 20 summers | 39.9 / 94.2 mV | 31.2 / 75.8 mV | 46.0 / 104.9 mV | |
| Slicers' own raw offset, rms of 40 | 30.3 mV | 32.0 mV | 28.9 mV | |
| Path offset before the trim, worst of 40 slicers | 113.3 mV (slicer seed 13, de) | 112.9 mV (slicer seed 13, de) | 111.6 mV (slicer seed 13, de) | |
| Path residual after the trim, worst | 3.15 mV (slicer seed 26) | 1.85 mV (slicer seed 36) | 2.39 mV (slicer seed 38) | at most 10 mV |
| Path residual at any CTLE code, the trim held, worst | 3.19 mV | 1.85 mV | 2.45 mV | |
| Model's path trip at the trim code, worst | 0.66 of a step | 0.52 of a step | 0.57 of a step | |
| Output shift of the +10 mV `Nmainp` check | 13.7 mV | 12.0 mV | 14.7 mV | 5 to 30 |
| Move of the summer offset between fb states, worst | 0.007 mV | 0.040 mV | 0.004 mV | |
| CPU time of the bench | 169 s | 127 s | 135 s | |

Every one of the 40 paths ended within 3.19 mV of zero at every corner. The front end's offset is as large as the slicer's own or larger, and it grows with the front end's gain from ss to ff (the `Nmainp` check shows the summer's share). The trim reach of about ±220 mV covers the largest path offset with room to spare. The offset barely moves with the CTLE code, because the code switches capacitors and leaves the DC gain alone.

The front end moves the slicers of a lane together: lane seed 7 puts all four paths between −26 and −87 mV at every corner (edge slicers −49 / −54 mV at ss, −70 / −72 mV at tt, −81 / −87 mV at ff). Before the detect stepped its centre, that lane waited in the detect at every corner, and so did lane seed 8 at ss (edge slicers +81 and +49 mV), and the bench stopped there. In this run lane seed 7's trim ended one turn late at every corner and lane seed 8's two turns late at ss, on the detect's second and third centres; the other trainings found the signal on the first.

## What the run leaves out

- The front end's offset is a DC operating point, taken into the model as a fixed offset at the slicer. A mismatch that changes the gain or the compression of the front end under signal is not in it.
- The offset is taken at delay code 2 and tap code 0. The trained delay code and tap are not applied to the front-end decks.
- 10 mV on every device is pessimistic for the large CTLE devices (384 and 672 fins), as it is in the slicer bench.
- The trim runs on the model, not on transistors, and on the long channel's block data only. The slicer bench's open items (step error of the mismatch decks, whole trainings with the half step) hold here too.
- The make target runs ss and tt. ff ran once with the same command.
