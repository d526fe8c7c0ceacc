"""The lane bench: block simulations at the corner, the logic trained on their
model, and the whole transistor lane on the codes the logic found.

1. model/characterise.py simulates the blocks at the bench's corner (pulses of
   every CTLE and delay code through this channel, the interpolators' clock map,
   the tap and the slicer thresholds) and builds the model's block data;
2. model/train.py trains the logic in rtl/ from reset on that model;
3. the whole lane runs on transistors with those codes: errors of every
   compared bit, the summer eyes, energy per bit;
4. the model makes the summer eye of the same bits at the same codes
   (model_error_pct), and the data clock's crossing at the slicers is compared
   with the model's instant for the trained code (DR6).
"""
import argparse
import dataclasses
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import lane as lane_model  # noqa: E402
from model.lane import describe  # noqa: E402
from model.characterise import RATE, CharacterisationError, characterise, check_rate  # noqa: E402
from model.train import TrainingError, train  # noqa: E402
from rxlane import corners, measure, prbs, spice  # noqa: E402
from rxlane import bench  # noqa: E402
from rxlane.bench import (CHANNELS, CLOCK_RAMP, LANE_BLOCKS, RESET_RELEASE,  # noqa: E402
                          TX_START, clock_sources, code_levels, lane_supplies, largest_step,
                          transmitter)


PREAMBLE_BITS = 16
# From a bit's decision to the clk_1g5 edge that loads the word holding it: at most
# 8.5 UI and a load delay of 30 to 55 ps (deser4 bench), with margin.
DESER_LATENCY = 0.9e-9
# The first compared word starts up to 7 bits past the preamble, so the bits sent
# run that far and one more past the compared ones.
SPARE_BITS = 8
COMPARED_PER_STREAM = 64
SEED = 0x5A
TRAIN_SEED = 1
MODEL_GRID = 32          # points a UI of the model's summer waveform
OPERATING_POINT_FAILED = re.compile(r"(?i)operating point could not be simulated|initial timepoint")
EDGE_SHIFTS = (0, 1, 2)  # bits from the data words' offset at which the edge words are compared
# DFE loop: each summer's tap follows the other path's data slicer, and its edge
# slicer samples it next, then its own data slicer
DFE_CLOCKS = {"even": ("ckdb", "ckeb", "ckd"), "odd": ("ckd", "cke", "ckdb")}
DFE_SETTLE_FRACTION = 0.05  # of the tap current's step, left at the edge sample


# NETLIST
def library(environment, channel):
    if environment is not None:
        text = environment["header"] + environment["netlist"]
    else:
        text = corners.header(ARGS.corner, ARGS.wscale)
        for block in LANE_BLOCKS:
            text += (ROOT / "circuits" / f"{block}.sp").read_text()
    text += (ROOT / "circuits" / "rx_lane.sp").read_text()
    text += (ROOT / "channel" / f"{CHANNELS[channel]}.sp").read_text()
    return text


def lane_instance(levels, vdd):
    return "\n".join(bench.lane_instance(levels, vdd))


def bench_sources(vdd, symbols, ui):
    """Transmitter through the channel, supply, reference and the eight bench phases."""
    lines = (transmitter(symbols, ui, ARGS.channel, start=TX_START + ARGS.tx_offset * 1e-12)
             + lane_supplies(vdd)
             + clock_sources(vdd, ui, ramp=CLOCK_RAMP))
    return "\n".join(lines)


def run(text, name):
    return spice.run(text, WORK / name, name)


# WHOLE LANE
# rx_lane's own blocks that no block deck uses, added where the library lacks them
LANE_ONLY_BLOCKS = ("div4",)
# d_odd[0] is decided on the rising ckdb nearest this long before rising clk_1g5
NEWEST_ODD_UI = 8.5


def lane_library():
    text = LIBRARY
    for block in LANE_ONLY_BLOCKS:
        if f".subckt {block} " not in text:
            text += (ROOT / "circuits" / f"{block}.sp").read_text()
    return text


def lane_levels(vdd, codes):
    """Every code pin of rx_lane at the trained codes."""
    thresholds = tuple(codes.thresholds[name] for name in ("de", "do", "ee", "eo"))
    return code_levels(vdd, codes.ctle, codes.tap, codes.pi_data, thresholds, delay=codes.dly,
                       pi_edge=codes.pi_edge)


def lane_run(vdd, ui, codes, bits, name="lane"):
    """The whole lane on the codes, in the run folder name; returns the waveforms,
    the block groups' supply currents among them by meter name."""
    stop = TX_START + len(bits) * ui
    body = bench_sources(vdd, 2.0 * np.asarray(bits) - 1, ui) + "\n" + \
        lane_instance(lane_levels(vdd, codes), vdd)
    vectors = bench.LANE_VECTORS
    meters = [f"i({meter})" for meter in bench.LANE_METERS.values()]
    control = (f"save {' '.join(vectors + tuple(meters))}\n"
               f"tran 0.5p {stop:.6e} 0 {LARGEST_STEP}\n"
               f"wrdata lane.txt {' '.join(vectors)}\n"
               f"wrdata supplies.txt {' '.join(meters)}")
    # The phases start at vdd/2 (CLOCK_RAMP): with them at their t = 0 levels the
    # transient's operating point failed at tt, and again with the odd slicer's
    # inputs crossed. A shunt on every node, drawing under a nanoampere, helped the
    # first of those and stays.
    for options, folder in zip(bench.SOLVER_OPTIONS, (name, f"{name}_retry", f"{name}_sparse")):
        text = (f"* lane\n{lane_library()}\n.option {options}\n{body}\n"
                f".control\n{control}\n.endc\n.end\n")
        try:
            run(text, folder)
            break
        except spice.SimulationError as failure:
            if not OPERATING_POINT_FAILED.search(str(failure)) or options == bench.SOLVER_OPTIONS[-1]:
                raise
            print(f"{name}: the transient's operating point failed with .option {options}; "
                  "the same deck runs again with the next solver settings", file=sys.stderr)
    time, columns = spice.wrdata_columns(WORK / folder / "lane.txt", len(vectors))
    waves = dict(zip(vectors, columns))
    metered, currents = spice.wrdata_columns(WORK / folder / "supplies.txt", len(meters))
    if len(metered) != len(time) or np.any(metered != time):
        raise spice.SimulationError(f"{folder}: supplies.txt and lane.txt differ in time")
    waves.update(zip(meters, currents))
    return time, waves


def deserialised(time, waves, vdd, ui, streams=("de", "do")):
    """Words of two streams read on every rising clk_1g5 after the reset, as the
    logic reads them, each row indexed by bit number, with the edge times."""
    edges = measure.crossings(time, waves["v(clk_1g5)"], vdd / 2, rising=True)
    edges = edges[edges > RESET_RELEASE]
    if len(edges) > 1 and np.any(np.abs(np.diff(edges) - 8 * ui) > 0.05 * ui):
        raise measure.MeasurementError("clk_1g5 does not run at one edge every 8 UI")
    words = {}
    for stream in streams:
        words[stream] = np.array(
            [[int(np.interp(edge, time, waves[f"v(q{stream}{k})"]) > vdd / 2) for k in range(4)]
             for edge in edges], dtype=np.int8).reshape(-1, 4)
    return words[streams[0]], words[streams[1]], edges


def compare_words(time, waves, sent, vdd, ui, arrival, words=2 * COMPARED_PER_STREAM // 8,
                  streams=("de", "do"), shift=0):
    """Errors of the data words against the sent bits, every bit at one offset.

    The offset comes from the deserialisers' fixed latency: d_odd[0] of a word is
    the decision on the rising ckdb at the slicers nearest NEWEST_ODD_UI before its
    rising clk_1g5 (8 UI and a load delay of 30 to 55 ps), and arrival (transmitter
    to summer sample, from the pulse search) names the sent bit of that instant.
    Words whose oldest bit is still in the preamble are left out. streams and shift
    compare other words, the edge ones for example, with the sent bits that many
    bits later than the data words' own.
    """
    even, odd, edges = deserialised(time, waves, vdd, ui, streams)
    odd_samples = measure.crossings(time, waves["v(xlane.ckdb)"], vdd / 2, rising=True)
    newest = []
    for edge in edges:
        nearest = odd_samples[np.argmin(np.abs(odd_samples - (edge - NEWEST_ODD_UI * ui)))]
        if abs(nearest - (edge - NEWEST_ODD_UI * ui)) > ui:
            newest.append(-1)       # a word from before the clocks were running
        else:
            newest.append(measure.sent_index(nearest, TX_START, arrival, ui))
    newest = np.array(newest)
    keep = newest - 7 >= PREAMBLE_BITS
    if not keep.any():
        raise measure.MeasurementError("no word after the preamble")
    first = int(np.argmax(keep))
    if len(edges) - first < words:
        raise measure.MeasurementError(
            f"{len(edges) - first} words after the preamble, {words} needed")
    offset = int(newest[first]) - 7 + shift
    received = measure.serial_stream(even[first:first + words], odd[first:first + words])
    errors, bits = measure.count_errors(received, sent, offset)
    return offset, errors, bits


def eye_part(time, wave, instants, sent, ui, arrival):
    """One run's share of a summer eye: its clock crossings, each labelled with the
    sent bit that arrives at it (arrival after its launch at TX_START + n*UI)."""
    labels = sent[[measure.sent_index(instant, TX_START, arrival, ui) for instant in instants]]
    return time, wave, instants, labels


def crossings_in(time, clock, vdd, window):
    instants = measure.crossings(time, clock, vdd / 2, rising=True)
    instants = instants[(instants > window[0]) & (instants < window[1])]
    if len(instants) < 2:
        raise measure.MeasurementError("fewer than two clock crossings in the eye window")
    return instants


def clock_instant(time, clock, source, vdd, period, window):
    """Mean instant of the clock's rising crossings after the latest rising
    crossing of ck0 at its source, within a period."""
    crossings = crossings_in(time, clock, vdd, window)
    references = measure.crossings(time, source, vdd / 2, rising=True)
    values = []
    for crossing in crossings:
        earlier = references[references <= crossing]
        if len(earlier) == 0:
            raise measure.MeasurementError("a data clock crossing before any ck0 edge")
        values.append((crossing - earlier[-1]) % period)
    values = np.unwrap(np.array(values) / period * 2 * np.pi) * period / (2 * np.pi)
    return float(np.mean(values)) % period


def instant_miss(measured, modelled, period):
    """Measured less modelled instant, wrapped into half a period either way."""
    return (measured - modelled + period / 2) % period - period / 2


def model_eye_parts(blocks, codes, sent, ui, window):
    """The model's summer waves on the sent bits at the trained codes, each sampled
    at the model's own clock crossings (no noise or jitter), as eye parts."""
    grid = np.arange(window[0] - ui, window[1] + ui, ui / MODEL_GRID)
    symbols = 2.0 * np.asarray(sent, dtype=float) - 1
    parts = {}
    for side, clock in (("even", "ckd"), ("odd", "ckdb")):
        wave = lane_model.summer_wave(blocks, codes, symbols, grid, side, start=TX_START)
        first = TX_START + blocks.instant(clock, codes.pi_data)
        count = int((window[1] - first) / blocks.period) + 1
        instants = first + blocks.period * np.arange(count)
        instants = instants[(instants > window[0]) & (instants < window[1])]
        parts[side] = eye_part(grid, wave, instants, sent, ui,
                               lane_model.arrival(blocks, codes, clock))
    return parts


def bits_to_send(ui, arrival, words):
    """Bits a transient sends so that words data words after the preamble reach the
    deserialisers' outputs."""
    span = TX_START + (PREAMBLE_BITS + 8 * words + SPARE_BITS) * ui + arrival + DESER_LATENCY
    return int(np.ceil((span - TX_START) / ui))


def error_free_range(offsets, errors):
    """Lowest and highest code offset of the error-free run that holds offset 0,
    or None where offset 0 itself has errors."""
    table = dict(zip(offsets, errors))
    if table.get(0) != 0:
        return None
    low = high = 0
    while table.get(low - 1) == 0:
        low -= 1
    while table.get(high + 1) == 0:
        high += 1
    return low, high


def pi_sweep(vdd, ui, blocks, codes):
    """DR6: the lane with the data interpolator moved by -K to +K codes from its trained
    code, the edge one left where it trained, a few words compared at each."""
    offsets = list(range(-ARGS.pi_sweep, ARGS.pi_sweep + 1))
    sequence = prbs.prbs(7, 4096, SEED)

    def point(offset):
        moved = dataclasses.replace(codes, pi_data=(codes.pi_data + offset) % 64)
        arrival = lane_model.arrival(blocks, moved)
        sent = sequence[:bits_to_send(ui, arrival, ARGS.sweep_words)]
        time, waves = lane_run(vdd, ui, moved, sent, f"sweep_{offset:+d}")
        _, wrong, compared = compare_words(time, waves, sent, vdd, ui, arrival, ARGS.sweep_words)
        return moved, wrong, compared

    with ThreadPoolExecutor(max_workers=ARGS.cores) as pool:
        results = list(pool.map(point, offsets))
    for offset, (moved, wrong, compared) in zip(offsets, results):
        print(f"pi {offset:+d} codes (data {moved.pi_data}, edge {moved.pi_edge}): "
              f"errors {wrong} of {compared}")
    errors = [wrong for _, wrong, _ in results]
    found = error_free_range(offsets, errors)
    print(f"pi_sweep_codes = {ARGS.pi_sweep}")
    print(f"pi_sweep_bits = {sum(compared for _, _, compared in results)}")
    if found is None:
        print("pi_sweep_error_free = 0")
        return
    low, high = found
    print("pi_sweep_error_free = 1")
    print(f"pi_sweep_low = {low}")
    print(f"pi_sweep_high = {high}")
    print(f"pi_sweep_centre = {(low + high) / 2:.1f}")


def worse_eye(first, second):
    """Smaller height and smaller width of two eyes, each (height, width, centre)."""
    return min(first[0], second[0]), min(first[1], second[1])


def main():
    global ARGS, WORK, LIBRARY, LARGEST_STEP
    parser = argparse.ArgumentParser()
    parser.add_argument("--channel", choices=sorted(CHANNELS), default="long")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wscale", type=float, default=None)
    parser.add_argument("--rate", type=float, default=RATE,
                        help="bit rate in b/s; the bench phases run at half of it")
    parser.add_argument("--ctle", type=int, choices=range(4), default=None,
                        help="hold the CTLE at this code while the logic trains the rest")
    parser.add_argument("--tx-offset", type=float, default=0.0,
                        help="launch the transmitter this many ps after the clocks' start, in "
                             "the model and the lane alike, to move where the delay loop ends")
    parser.add_argument("--separation", type=int, choices=(16, 32), default=16,
                        help="codes from the data to the edge interpolator; 32 checks the "
                             "edge words against the data bits one bit later")
    parser.add_argument("--pi-sweep", type=int, default=0,
                        help="instead of the compared run, move the data interpolator by up "
                             "to this many codes each way from its trained code")
    parser.add_argument("--sweep-words", type=int, default=4,
                        help="data words compared at each code of the sweep")
    parser.add_argument("--cores", type=int, default=3, help="block decks run side by side")
    parser.add_argument("--segments", type=int, default=1,
                        help="compared words split over this many lane transients side by side")
    parser.add_argument("--dfe", action="store_true",
                        help="print the DFE loop's spare from the summers' tap currents")
    parser.add_argument("--work", default=None)
    ARGS = parser.parse_args()
    rate = check_rate(ARGS.rate)

    environment = corners.from_environment()
    if environment is not None:
        vdd = environment["vdd"]
        WORK = environment["dir"] / "runs"
        corner_name = environment["corner"]
    else:
        vdd = corners.corner(ARGS.corner)["vdd"]
        corner_name = ARGS.corner
        suffix = "" if rate == RATE else f"_{rate / 1e9:g}g"
        WORK = Path(ARGS.work or ROOT / "build" / "lane" / f"{ARGS.channel}_{ARGS.corner}{suffix}")
    WORK.mkdir(parents=True, exist_ok=True)
    LARGEST_STEP = largest_step(corner_name)
    LIBRARY = library(environment, ARGS.channel)

    # BLOCKS AND TRAINING
    blocks = characterise(corner_name, ARGS.channel, ARGS.cores, WORK / "characterise",
                          environment, ARGS.wscale, rate)
    ui, period = blocks.ui, blocks.period
    if not 0 <= ARGS.tx_offset * 1e-12 < period:
        raise measure.MeasurementError(f"a transmitter offset of {ARGS.tx_offset} ps is outside "
                                       "one clock period")
    # the model launches every symbol at TX_START + n*UI, so a later transmitter is
    # a later pulse
    blocks = dataclasses.replace(blocks, pulse_start=blocks.pulse_start + ARGS.tx_offset * 1e-12)
    result = train(blocks, seed=TRAIN_SEED, ctle=ARGS.ctle, work=WORK)
    codes = result.codes
    held = f" with the CTLE held at code {ARGS.ctle}" if ARGS.ctle is not None else ""
    if ARGS.tx_offset:
        held += f", the transmitter {ARGS.tx_offset:g} ps late"
    print(f"trained on the model{held} from reset in {result.word_clocks} word clocks "
          f"({result.cpu_seconds:.0f} CPU s): {describe(codes)}; dlev {result.dlev}")

    if ARGS.pi_sweep:
        pi_sweep(vdd, ui, blocks, result.codes)
        return
    if ARGS.separation == 32:
        # R4: each edge slicer then samples the other path's summer at its data
        # centre, so the edge words must hold the data bits one bit later
        codes = dataclasses.replace(codes, pi_edge=(codes.pi_data + 32) % 64)
        print(f"edge interpolator at code {codes.pi_edge}, separation 32")

    # WHOLE LANE ON THE TRAINED CODES
    # The compared words are split over segments transients run side by side; each
    # sends the PRBS from where the one before left its compared bits, with a
    # preamble of its own, so that together they compare one run of the sequence.
    words = 2 * COMPARED_PER_STREAM // 8
    if ARGS.segments < 1 or words % ARGS.segments:
        raise measure.MeasurementError(f"{words} words do not split into {ARGS.segments} segments")
    per_segment = words // ARGS.segments
    arrival = lane_model.arrival(blocks, codes)
    count = bits_to_send(ui, arrival, per_segment)
    sequence = prbs.prbs(7, count + 8 * per_segment * (ARGS.segments - 1), SEED)
    sents = [sequence[8 * per_segment * s:8 * per_segment * s + count]
             for s in range(ARGS.segments)]
    names = ["lane"] if ARGS.segments == 1 else [f"lane_{s}" for s in range(ARGS.segments)]
    before = os.times()
    with ThreadPoolExecutor(max_workers=ARGS.segments) as pool:
        runs = list(pool.map(lambda job: lane_run(vdd, ui, codes, *job), zip(sents, names)))
    after = os.times()
    cpu = (after.children_user + after.children_system
           - before.children_user - before.children_system)

    errors = bits = 0
    edge_errors = {shift: [0, 0] for shift in EDGE_SHIFTS}
    parts = {"even": [], "odd": []}
    model_parts = {"even": [], "odd": []}
    energy_pj = energy_bits = 0.0
    group_pj = dict.fromkeys(bench.LANE_METERS, 0.0)
    instants_measured = []
    spares = []
    for (time, waves), sent, name in zip(runs, sents, names):
        offset, wrong, compared = compare_words(time, waves, sent, vdd, ui, arrival, per_segment)
        print(f"{name}: first compared bit {offset} of its own stream, errors {wrong} of {compared}")
        errors, bits = errors + wrong, bits + compared
        if ARGS.separation == 32:
            for shift in EDGE_SHIFTS:
                _, wrong, compared = compare_words(time, waves, sent, vdd, ui, arrival,
                                                   per_segment, ("ee", "eo"), shift)
                edge_errors[shift][0] += wrong
                edge_errors[shift][1] += compared
        window = (TX_START + PREAMBLE_BITS * ui + arrival, time[-1] - 2 * ui)
        for side, clock in (("even", "ckd"), ("odd", "ckdb")):
            letter = side[0]
            wave = waves[f"v(xlane.s{letter}p)"] - waves[f"v(xlane.s{letter}n)"]
            instants = crossings_in(time, waves[f"v(xlane.{clock})"], vdd, window)
            parts[side].append(eye_part(time, wave, instants, sent, ui,
                                        lane_model.arrival(blocks, codes, clock)))
        for side, part in model_eye_parts(blocks, codes, sent, ui, window).items():
            model_parts[side].append(part)
        carried = (window[1] - window[0]) / ui
        energy_pj += measure.energy_per_bit(time, -waves["i(vdd_lane)"], vdd, window[0],
                                                window[1], carried) * carried
        energy_bits += carried
        groups = measure.group_energies(time, waves, bench.LANE_METERS, vdd, window[0],
                                        window[1], carried)
        for group, value in groups.items():
            group_pj[group] += value * carried
        instants_measured.append(clock_instant(time, waves["v(xlane.ckd)"], waves["v(cks0)"],
                                               vdd, period, window))
        if ARGS.dfe and codes.tap:
            for summer, clocks in DFE_CLOCKS.items():
                current = (waves[f"@n.xlane.xsum{summer}.ntapp[ids]"]
                           - waves[f"@n.xlane.xsum{summer}.ntapn[ids]"])
                spares += measure.tap_spares(time, current,
                                             *(waves[f"v(xlane.{clock})"] for clock in clocks),
                                             vdd, window, DFE_SETTLE_FRACTION)
    energy = energy_pj / energy_bits
    eyes = {side: measure.joined_eye(parts[side], ui) for side in parts}
    modelled = {side: measure.joined_eye(model_parts[side], ui) for side in model_parts}
    for label, found in (("transistors", eyes), ("model", modelled)):
        for side, eye in found.items():
            print(f"summer eye {side}, {label}: {eye[0] * 1e3:.1f} mV, {eye[1]:.3f} UI, "
                  f"centre {eye[2]:+.3f} UI")
    height, width = worse_eye(eyes["even"], eyes["odd"])
    model_height, _ = worse_eye(modelled["even"], modelled["odd"])
    model_error = 100 * abs(model_height - height) / abs(height) if height else float("inf")

    # DR6: the data clock at the slicers against the model's instant for its code
    measured = float(np.mean(instants_measured))
    miss = instant_miss(measured, blocks.instant("ckd", codes.pi_data), period)
    print(f"data clock at the slicers: {measured * 1e12:.2f} ps after ck0, model "
          f"{blocks.instant('ckd', codes.pi_data) * 1e12:.2f} ps for code {codes.pi_data}")

    print(f"bit_rate_gbps = {rate / 1e9:g}")
    print(f"ctle_code = {codes.ctle}")
    print(f"delay_code = {codes.dly}")
    print(f"tap_code = {codes.tap}")
    print(f"pi_code = {codes.pi_data}")
    print(f"training_word_clocks = {result.word_clocks}")
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.3f}")
    print(f"model_eye_height_mv = {model_height * 1e3:.2f}")
    print(f"model_error_pct = {model_error:.2f}")
    print(f"clock_instant_miss_ps = {miss * 1e12:.3f}")
    print(f"clock_instant_miss_codes = {abs(miss) / (period / 64):.3f}")
    if spares:
        settle = max(settled - start for start, settled, _ in spares)
        print(f"DFE loop: {len(spares)} changes of the tap; its current settles within "
              f"{DFE_SETTLE_FRACTION:.0%} of its step at most {settle * 1e12:.1f} ps after the "
              "decision's clock crossing")
        print(f"dfe_changes = {len(spares)}")
        print(f"dfe_settle_ps = {settle * 1e12:.2f}")
        print(f"dfe_spare_ps = {min(edge - settled for _, settled, edge in spares) * 1e12:.2f}")
    elif ARGS.dfe:
        print("DFE loop: the tap trained to code 0, so no spare is measured")
    print(f"energy_pj_per_bit = {energy:.4f}")
    for group, value in group_pj.items():
        print(f"energy_{group}_pj_per_bit = {value / energy_bits:.4f}")
    print(f"lane_cpu_s_per_bit = {cpu / sum(len(sent) for sent in sents):.3f}")
    print(f"lane_bench_cpu_s = {bench.process_cpu_seconds():.0f}")
    if ARGS.separation == 32:
        for shift, (wrong, compared) in edge_errors.items():
            print(f"edge_errors_shift_{shift} = {wrong}")
        print(f"edge_alignment_errors = {edge_errors[1][0]}")
        print(f"edge_alignment_bits = {edge_errors[1][1]}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, CharacterisationError,
            TrainingError, OSError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
