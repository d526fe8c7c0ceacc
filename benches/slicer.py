#!/usr/bin/env python3
import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import characterise as ch  # noqa: E402
from model.blocks import BlockData, BlockDataError  # noqa: E402
from model.train import (DETECT_CENTRES, DETECT_WORD_CLOCKS, TRIM_START, TRIM_WORD_CLOCKS,  # noqa: E402, F401
                         TrainingError, train)
from rxlane import corners, measure, spice  # noqa: E402
from rxlane.bench import SOURCE_OHMS, TX_START, code_sources, largest_step, supplies  # noqa: E402

RATE = 12e9
UI = 1 / RATE
PERIOD = 2 * UI
COMMON = 0.80                 # summer output common mode over vdd, as the characterisation
CASES = ROOT / "tests" / "cases"
SLICERS = ("de", "do", "ee", "eo")

# MISMATCH
SEEDS = tuple(range(1, 21))
SIGMA = 10e-3                 # delvtrand of every device, V
CHECK_DEVICE = "Nin1"         # the delvtrand check: this device alone moved by CHECK_SHIFT
CHECK_SHIFT = 50e-3
CHECK_BAND = (0.5, 1.5)       # trip shift over CHECK_SHIFT that shows delvtrand acting
RESIDUAL_LIMIT_MV = 10        # the locked row, to mark seeds in the printed table only
# A seed's threshold gain against the table's is read from its trip at one more
# code. Seeds range from 0.88 to 1.16 of the table; a ratio outside GAIN_BAND
# is not a slicer's and fails the bench.
GAIN_BAND = (0.5, 1.5)
# The gain ratio follows the mean delvtrand of the threshold pair less that of
# the main pair, at about 0.85% a mV (slicer note). Only the code of the second
# search is chosen with it, so that the trim lands on that code more often.
REFERENCE_PAIR = ("Nref1", "Nref2")
INPUT_PAIR = ("Nin1", "Nin2")
RATIO_PER_VOLT = 8.5

# SUCCESSIVE APPROXIMATION
# From the first counted clock cycle the input moves, in every cycle, against
# the slicer's last decision by a step that shrinks by RATIO a cycle down to
# FLOOR, until the steps add up to reach and the last is at FLOOR, and it
# takes DITHER more decisions at FLOOR: the search covers centre +- reach.
# A ratio above 1/2 leaves room to recover from a wrong decision: the steps
# after one of size s add up to 1.22 s at 0.55. The first decisions need a
# little of it: the threshold pair's kickback moves the reference nodes
# (8.3 kOhm and 40 fF, 0.33 ns) over the first nanosecond, at code 63 by
# 0.56 mV at the second clock edge and 0.34 mV at the third, less at smaller
# codes. A slicer whose trip lies outside its search is searched again once,
# over RETRY_SCALE times the reach, from the end it ran into.
LEAD = 2                      # clock cycles before the first counted decision
RATIO = 0.55
FLOOR = 0.5e-3
DITHER = 0
RAW_REACH = 60e-3             # raw offsets, from zero
NEAR_REACH = 6e-3             # trip points predicted from a seed's draws or its own table
RETRY_SCALE = 2
# Largest step of the mismatch decks. With a seed's mismatch the trip moves
# with the step where the nominal slicer's does not. Against 0.25 ps, four
# seeds' trips were within 0.23 mV at 0.5 ps, 0.65 mV at 1 ps and 5.6 mV at
# 2 ps at tt (seed 15), and within 1.04 mV at 1 ps at ff; at ss 1 ps was within
# 0.46 mV of 0.5 ps and 2 ps 1.7 mV off (slicer note). The table of threshold
# against code, from the nominal slicer, moved by 0.2% between 2 ps and 1 ps
# at tt and keeps the project's largest step.
MISMATCH_STEP = "1p"
# The input moves only while the clock is low, from WINDOW[0] to WINDOW[1] of a
# period after the bench phase rises at its source, when the last decision is
# held on q and qb and the next evaluation has not begun.
WINDOW = (0.55, 0.85)
WINDOW_EDGE = 5e-12

# TRAINING
# A training stopped at TRIM_STOP has ended the trim (model/train.py gives its
# length) and costs far less than a whole one; with the seven-vote trim, whole
# trainings of three groups of offsets gave the same trims (slicer note). The
# stop leaves room for a detect on every one of its centres.
TRIM_STOP = TRIM_WORD_CLOCKS + (DETECT_CENTRES - 1) * DETECT_WORD_CLOCKS + 60    # and the hand-over


class BenchError(RuntimeError):
    pass


class NoTrip(measure.MeasurementError):
    """Every decision of a record the same: the trip lies beyond its inputs,
    above them when every decision was 0 (above is True)."""

    def __init__(self, message, above, edge):
        super().__init__(message)
        self.above = above
        self.edge = edge


# PER-SEED SUBCIRCUITS

def extract_subcircuit(netlist, name="slicer"):
    """The text of one .subckt block, from its .subckt line to its .ends line."""
    lines = netlist.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
                start = index
        elif words and words[0].lower() == ".ends":
            return "\n".join(lines[start:index + 1]) + "\n"
        elif words and words[0].lower() == ".subckt":
            raise BenchError(f"subcircuit {name} holds a nested .subckt")
    if start is None:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    raise BenchError(f"subcircuit {name} has no .ends")


def device_names(subcircuit):
    """Names of the subcircuit's transistors (N lines), in netlist order."""
    return [line.split()[0] for line in subcircuit.splitlines()
            if line[:1] in ("N", "n")]


def with_delvtrand(subcircuit, name, shifts):
    """The subcircuit renamed to name, delvtrand=shift (V) on each transistor
    that shifts (a dict by device name) names; each of them must be there once
    and carry no delvtrand yet."""
    wanted = {device.lower(): value for device, value in shifts.items()}
    done = set()
    out = []
    for line in subcircuit.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = " ".join([words[0], name] + words[2:])
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        elif line[:1] in ("N", "n") and words[0].lower() in wanted:
            device = words[0].lower()
            if device in done:
                raise BenchError(f"device {words[0]} appears twice")
            if "delvtrand" in line.lower():
                raise BenchError(f"device {words[0]} already carries a delvtrand")
            body, comment = (line.split("$", 1) + [None])[:2]
            line = f"{body.rstrip()} delvtrand={wanted[device]:.9e}"
            if comment is not None:
                line += f" ${comment}"
            done.add(device)
        out.append(line)
    missing = set(wanted) - done
    if missing:
        raise BenchError(f"no transistor named {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def mismatch_draws(seed, count, sigma=SIGMA):
    """count threshold shifts of a seed, N(0, sigma), from numpy's default_rng(seed)."""
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def seed_name(seed):
    return f"slicer_s{seed:02d}"


def seed_subcircuit(subcircuit, seed, sigma=SIGMA):
    """A copy of the slicer for one seed, every transistor with its own
    delvtrand; returns the text and the shifts by device name."""
    names = device_names(subcircuit)
    if not names:
        raise BenchError("the slicer subcircuit holds no transistor")
    shifts = dict(zip(names, mismatch_draws(seed, len(names), sigma)))
    return with_delvtrand(subcircuit, seed_name(seed), shifts), shifts


# SUCCESSIVE APPROXIMATION DECK

def sar_steps(reach):
    """Steps of a search over centre +- reach: from reach * (1 - RATIO), shrinking
    by RATIO a cycle down to FLOOR, until they add up to reach and the last is
    at FLOOR, then DITHER more at FLOOR."""
    first = reach * (1 - RATIO)
    steps = []
    while sum(steps) < reach or steps[-1] > FLOOR:
        steps.append(max(first * RATIO ** len(steps), FLOOR))
    return steps + [FLOOR] * DITHER


def sar_decisions(reach):
    """Decisions of a search: one at the centre and one after each step."""
    return 1 + len(sar_steps(reach))


def sar_plan(slicers):
    count = max(sar_decisions(s["reach"]) for s in slicers)
    begin = TX_START + LEAD * PERIOD
    return {"decisions": count, "begin": begin,
            "window": begin + WINDOW[0] * PERIOD,
            "stop": begin + (count - 1) * PERIOD + 0.8 * PERIOD}


def sar_lines(slicers, vdd, plan):
    """Each slicer from its own 50 Ohm input pair and its own 50 Ohm from bench
    phase 0, its outputs loaded with 2 fF and wire loads.

    The differential input of slicer k is centre + v(ctl_k). In each window of
    the clock's low phase a bench current into a 1 F capacitor moves ctl_k by
    step(t) against the slicer's decision held on q and qb, step(t) shrinking
    by RATIO a period from reach * (1 - RATIO) down to FLOOR. The controller is
    bench instrumentation: it only reads q and qb, and the slicer sees it
    through the 50 Ohm sources.
    """
    common = COMMON * vdd
    width = (WINDOW[1] - WINDOW[0]) * PERIOD - WINDOW_EDGE
    area = width + WINDOW_EDGE
    lines = supplies(vdd)[:1]
    lines += [line for line in ch.phase_sources(vdd, UI, (0,)) if not line.startswith("rck")]
    lines.append(f"vgate gate 0 pulse(0 1 {plan['window']:.6e} {WINDOW_EDGE:.3e} "
                 f"{WINDOW_EDGE:.3e} {width:.6e} {PERIOD:.6e})")
    for k, s in enumerate(slicers):
        first = s["reach"] * (1 - RATIO)
        # window n (from 0) moves the input by first * RATIO**n; the count n
        # steps in the middle of the gaps between windows, where the gate is 0
        count = f"floor(max(time - {plan['window'] - PERIOD / 2:.6e}, 0) / {PERIOD:.6e})"
        step = f"max({first:.6e} * exp(-{math.log(1 / RATIO):.6f} * {count}), {FLOOR:.3e})"
        lines += [
            f"rck_{k} cks0 ck_{k} {SOURCE_OHMS}",
            f"cctl_{k} ctl_{k} 0 1",
            f"rctl_{k} ctl_{k} 0 1e12",
            f"bctl_{k} 0 ctl_{k} i = -v(gate) * {step} * tanh((v(q_{k}) - v(qb_{k})) / "
            f"{0.05 * vdd:.4f}) / {area:.6e}",
            f"binp_{k} inps_{k} 0 v = {common:.6f} + ({s['centre']:.6e} + v(ctl_{k})) / 2",
            f"binn_{k} inns_{k} 0 v = {common:.6f} - ({s['centre']:.6e} + v(ctl_{k})) / 2",
            f"rinp_{k} inps_{k} inp_{k} {SOURCE_OHMS}",
            f"rinn_{k} inns_{k} inn_{k} {SOURCE_OHMS}",
            f"xs_{k} inp_{k} inn_{k} ck_{k} {ch.pins(f'thr{k}_', 7)} q_{k} qb_{k} vdd 0 "
            f"{s['subckt']}",
            f"cl_q_{k} q_{k} 0 {{2f*cscale}}",
            f"cl_qb_{k} qb_{k} 0 {{2f*cscale}}",
        ]
        lines += code_sources(ch.threshold_pins(f"thr{k}_", s["code"], vdd))
        lines += ch.wire_loads((f"q_{k}", f"qb_{k}", f"ck_{k}"))
    return lines


def sar_vectors(count):
    return ["v(ck_0)"] + [f"v(inps_{k})-v(inns_{k}) v(q_{k})-v(qb_{k})" for k in range(count)]


def read_record(path, count):
    """The single-scale wrdata file of a successive-approximation deck: time,
    the clock and, for each slicer, its differential input at the sources
    (before their 50 Ohm) and its differential output."""
    try:
        data = spice.read_table(path)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 2 + 2 * count or data.shape[0] < 2:
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns, expected {2 + 2 * count}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise spice.SimulationError(f"{path}: garbled time or values")
    time, clock = data[:, 0], data[:, 1]
    return time, clock, [data[:, 2 + 2 * k] for k in range(count)], \
        [data[:, 3 + 2 * k] for k in range(count)]


def decisions(time, clock, differential, output, vdd, begin, stop, period=PERIOD):
    """The input at each rising crossing of the clock between begin and stop,
    and the decision held on the outputs half a period later."""
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    edges = edges[(edges >= begin - period / 4) & (edges + period / 2 <= min(stop, time[-1]))]
    if len(edges) < 2:
        raise measure.MeasurementError(f"{len(edges)} clock edges in the record")
    inputs = np.interp(edges, time, differential)
    held = np.interp(edges + period / 2, time, output)
    unclear = np.abs(held) < 0.5 * vdd
    if np.any(unclear):
        raise measure.MeasurementError(
            f"no clear decision at {', '.join(f'{t * 1e9:.3f}' for t in edges[unclear][:3])} ns")
    return inputs, held > 0


def trip_point(inputs, ones):
    """Trip point of a decision record, the input that splits the decisions with
    fewest on the wrong side (the middle of the span of such splits), and the
    band from the lowest input decided 1 to the highest decided 0 where they
    overlap. Works for ramps either way and for successive approximations."""
    inputs = np.asarray(inputs, dtype=float)
    ones = np.asarray(ones, dtype=bool)
    if inputs.shape != ones.shape or inputs.ndim != 1 or len(inputs) < 2:
        raise measure.MeasurementError("inputs and decisions must be equal one-dimensional "
                                       "records of two or more")
    if not np.all(np.isfinite(inputs)):
        raise measure.MeasurementError("an input of the record is not finite")
    if ones.all() or not ones.any():
        above = not ones.any()
        edge = float(inputs.max() if above else inputs.min())
        raise NoTrip(f"no trip: every decision {int(ones[0])} from {inputs.min() * 1e3:.2f} to "
                     f"{inputs.max() * 1e3:.2f} mV", above, edge)
    levels = np.unique(inputs)
    cuts = np.concatenate(([levels[0] - 1.0], (levels[:-1] + levels[1:]) / 2, [levels[-1] + 1.0]))
    wrong = np.array([np.count_nonzero(ones & (inputs < cut)) + np.count_nonzero(~ones & (inputs > cut))
                      for cut in cuts])
    best = np.nonzero(wrong == wrong.min())[0]
    if best[0] == 0 or best[-1] == len(cuts) - 1:
        # the split with fewest wrong lies beyond every input: the decisions
        # that disagree with it are too few to place a trip inside the record
        above = best[-1] == len(cuts) - 1
        edge = float(levels[-1] if above else levels[0])
        raise NoTrip(f"no trip inside the record from {levels[0] * 1e3:.2f} to "
                     f"{levels[-1] * 1e3:.2f} mV: {wrong.min()} decisions disagree with a trip "
                     f"{'above' if above else 'below'} it", above, edge)
    trip = float((cuts[best[0]] + cuts[best[-1]]) / 2)
    band = float(max(0.0, inputs[~ones].max() - inputs[ones].min()))
    return trip, band


def sar_deck(setting, name, library, slicers):
    """Run one successive-approximation deck; for each slicer its trip point and
    decision band, or the NoTrip that its record gave."""
    plan = sar_plan(slicers)
    body = sar_lines(slicers, setting.vdd, plan)
    control = (f"set wr_singlescale\ntran 0.5p {plan['stop']:.6e} 0 {setting.step}\n"
               f"wrdata {name}.txt " + " ".join(sar_vectors(len(slicers))))
    ch.run(setting, name, ch.deck(f"slicer trip points by successive approximation, {name}",
                                  library, "\n".join(body), control))
    time, clock, inputs, outputs = read_record(setting.work / name / f"{name}.txt", len(slicers))
    results = []
    for k, s in enumerate(slicers):
        x, ones = decisions(time, clock, inputs[k], outputs[k], setting.vdd, plan["begin"],
                            plan["stop"])
        if len(x) != plan["decisions"]:
            raise measure.MeasurementError(f"{name}: {len(x)} decisions of {s['label']}, "
                                           f"{plan['decisions']} expected")
        try:
            results.append(trip_point(x, ones))
        except NoTrip as missed:
            results.append(missed)
    return results


def sar_trips(setting, name, library, slicers):
    """Trip point and decision band of each slicer. Slicers whose trip lay
    outside their search run again in a second deck, from the end their search
    ran into, over RETRY_SCALE times the reach; a trip still not found fails."""
    results = sar_deck(setting, name, library, slicers)
    missed = [k for k, result in enumerate(results) if isinstance(result, NoTrip)]
    if missed:
        again = []
        for k in missed:
            side = 1 if results[k].above else -1
            reach = RETRY_SCALE * slicers[k]["reach"]
            again.append(dict(slicers[k], centre=results[k].edge + side * reach / 2, reach=reach))
            print(f"{name}: {slicers[k]['label']}: {results[k]}; searched again from "
                  f"{again[-1]['centre'] * 1e3:.1f} mV, +-{reach * 1e3:.0f} mV", flush=True)
        for k, result in zip(missed, sar_deck(setting, f"{name}_again", library, again)):
            if isinstance(result, NoTrip):
                raise measure.MeasurementError(f"{name}, {slicers[k]['label']}: {result}")
            results[k] = result
    return results


# FIGURES

def threshold_figures(codes, thresholds):
    """Reach each way from code 0, the smaller of them, and the largest step
    between adjacent codes, from a table of threshold against code in any order."""
    codes = np.asarray(codes)
    thresholds = np.asarray(thresholds, dtype=float)
    order = np.argsort(codes)
    codes, thresholds = codes[order], thresholds[order]
    if codes.shape != thresholds.shape or not np.array_equal(codes, np.arange(-63, 64)):
        raise measure.MeasurementError("the threshold table must hold every code -63..63 once")
    if not np.all(np.isfinite(thresholds)):
        raise measure.MeasurementError("a threshold of the table is not finite")
    zero = thresholds[63]
    steps = np.diff(thresholds)
    plus, minus = thresholds[-1] - zero, zero - thresholds[0]
    return {"trim_range_mv": min(plus, minus) * 1e3, "trim_step_mv": float(np.abs(steps).max()) * 1e3,
            "reach_plus_mv": plus * 1e3, "reach_minus_mv": minus * 1e3,
            "trim_step_min_mv": float(steps.min()) * 1e3, "monotonic": int(np.all(steps > 0))}


def nearest_code(trips):
    """The code, -63..63, whose trip in a table of 127 lies nearest zero."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (127,) or not np.all(np.isfinite(trips)):
        raise measure.MeasurementError("a table of trips must hold 127 finite values")
    return int(np.argmin(np.abs(trips))) - 63


def expected_ratio(shifts):
    """A seed's threshold gain over the table's, as its draws suggest."""
    missing = [name for name in REFERENCE_PAIR + INPUT_PAIR if name not in shifts]
    if missing:
        raise BenchError(f"no delvtrand drawn for {', '.join(missing)}")
    pairs = [np.mean([shifts[name] for name in pair]) for pair in (REFERENCE_PAIR, INPUT_PAIR)]
    return 1.0 + RATIO_PER_VOLT * float(pairs[0] - pairs[1])


def own_table(raw, code, trip, thresholds):
    """A seed's trip against code, and its gain over the table's: the table's
    shape from code 0 scaled to pass through the seed's trips raw at code 0 and
    trip at code. At code 0 there is no second point and the ratio is 1."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (127,) or not np.all(np.isfinite(thresholds)):
        raise measure.MeasurementError("the threshold table must hold 127 finite values")
    if not -63 <= code <= 63:
        raise measure.MeasurementError(f"code {code} outside -63..63")
    relative = thresholds - thresholds[63]
    if code == 0:
        ratio = 1.0
    else:
        ratio = (trip - raw) / relative[code + 63]
        if not np.isfinite(ratio) or not GAIN_BAND[0] <= ratio <= GAIN_BAND[1]:
            raise measure.MeasurementError(
                f"trips of {raw * 1e3:.2f} mV at code 0 and {trip * 1e3:.2f} mV at code {code} "
                f"give {ratio:.3f} times the table's gain")
    return raw + ratio * relative, float(ratio)


def steps_from_zero(table, code):
    """A slicer's trip at code in its own table, in its mean steps."""
    table = np.asarray(table, dtype=float)
    if table.shape != (127,) or not np.all(np.isfinite(table)) or not -63 <= code <= 63:
        raise measure.MeasurementError("a table of 127 finite trips and a code in -63..63 needed")
    step = (table[-1] - table[0]) / 126
    if step <= 0:
        raise measure.MeasurementError("the table does not rise with the code")
    return float(table[code + 63] / step)


def residual_searches(trims, known):
    """Seeds whose trip at their trim code is still to be searched, known
    giving each seed's codes already searched."""
    return [seed for seed, code in trims.items() if code not in known[seed]]


def path_residuals(known, trims, front):
    """Each seed's residual (V) on its path: its slicer's trip at its trim code,
    from known (seed's searched codes and trips), less the front end's offset
    at the slicer's input."""
    missing = [seed for seed in trims if trims[seed] not in known.get(seed, {}) or seed not in front]
    if missing:
        raise measure.MeasurementError(f"no trip at the trim code or no front-end offset for seeds "
                                       f"{', '.join(map(str, missing))}")
    return {seed: known[seed][code] - front[seed] for seed, code in trims.items()}


def worst(values):
    """Index and value of the largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("worst of an empty or garbled list")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def training_groups(seeds):
    """Seeds four a training, one on each of the data even, data odd, edge even
    and edge odd slicers."""
    seeds = list(seeds)
    return [dict(zip(SLICERS, seeds[k:k + 4])) for k in range(0, len(seeds), 4)]


# BLOCK DATA AND TRAINING

def load_blocks(corner, cases=None):
    """The committed block data of the corner, long channel."""
    path = Path(CASES if cases is None else cases) / f"blocks_{corner}_long.npz"
    if not path.exists():
        raise BenchError(f"no block data for corner {corner}: {path} is missing")
    return BlockData.load(path)


def train_group(blocks, group, tables_mv, work, stop=None, offsets_mv=None):
    """Trim codes the logic finds on the model with each seed's own table of
    trip against code on its slicer, and a word on how the training ended.
    offsets_mv moves a seed's trip by that much more (the model's slicer
    offset), as the front end's offset at the summer output does.

    With stop, the training ends at that word clock, after the trim (the
    registers are written once, when the trim ends); the trim's end is checked
    on the word clocks run and on the data slicers' pins, which carry the trims
    from then on. A whole training that fails after the trim (trim_sat on a
    seed beyond the reach, say) still leaves the trims in its registers; they
    are taken and the failure is reported."""
    tables = {slicer: tables_mv[seed] for slicer, seed in group.items()}
    options = {} if stop is None else {"max_word_clocks": stop}
    if offsets_mv:
        options["offsets_mv"] = {slicer: float(offsets_mv[seed]) for slicer, seed in group.items()}
    work.mkdir(parents=True, exist_ok=True)
    try:
        result = train(blocks, thresholds_mv=tables, work=work, **options)
        trims, status = result.trims, "trained"
    except TrainingError as failure:
        details = failure.details
        if details is None or "trims" not in details:
            raise
        trims = details["trims"]
        if stop is None:
            status = str(failure)
        else:
            pins = details["codes"]["thresholds"]
            if (details["word_clocks"] < TRIM_WORD_CLOCKS
                    or any(pins[name] != trims[name] for name in ("de", "do"))):
                raise BenchError(f"the trim had not ended at word clock {details['word_clocks']}: "
                                 f"trims {trims}, pins {pins}") from None
            saturated = [name for name, bit in zip(SLICERS, details["trim_sat"]) if bit]
            status = (f"trim ended, stopped at word clock {details['word_clocks']}"
                      + (f"; trim_sat on {', '.join(saturated)}" if saturated else ""))
    return {seed: int(trims[slicer]) for slicer, seed in group.items()}, status


# ONE CORNER

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_corner(corner, header, netlist, vdd, work, cores=2, seeds=SEEDS, cases=None,
               stop=None, path_offsets=None):
    """The mismatch run of one corner. path_offsets gives, by seed, the front
    end's offset (V) at the input of that seed's slicer; the trim then cancels
    the path's offset, the slicer's trip less the front end's, and the offsets
    before and after the trim are the path's."""
    before = cpu_seconds()
    front = {seed: float((path_offsets or {}).get(seed, 0.0)) for seed in seeds}
    blocks = load_blocks(corner, CASES if cases is None else cases)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    subcircuit = extract_subcircuit(netlist)
    setting = ch.Setting(corner, vdd, header, netlist, largest_step(corner), work)
    fine = ch.Setting(corner, vdd, header, netlist, MISMATCH_STEP, work, seconds=setting.seconds)
    common = COMMON * vdd

    copies = {seed: seed_subcircuit(subcircuit, seed) for seed in seeds}
    check = with_delvtrand(subcircuit, "slicer_check", {CHECK_DEVICE: CHECK_SHIFT})
    library = (setting.library() + "".join(text for text, _ in copies.values()) + check)
    (work / "seed_subcircuits.sp").write_text("".join(text for text, _ in copies.values()))

    # RAW TRIPS AND THE TABLE
    raw_slicers = [{"label": f"seed {seed}", "subckt": seed_name(seed), "code": 0, "centre": 0.0,
                    "reach": RAW_REACH} for seed in seeds]
    # the delvtrand check: the nominal slicer with CHECK_SHIFT on one device alone
    raw_slicers.append({"label": f"{CHECK_DEVICE} {CHECK_SHIFT * 1e3:+.0f} mV",
                        "subckt": "slicer_check", "code": 0, "centre": 0.0, "reach": RAW_REACH})
    # A deck's cost grows by less than its slicers, so every search of a step is one deck.
    with ThreadPoolExecutor(max_workers=cores) as pool:
        raw_job = pool.submit(sar_trips, fine, "raw", library, raw_slicers)
        table_job = pool.submit(ch.characterise_slicer, setting, common)
        raw = raw_job.result()
        thresholds, table = table_job.result()
    raw_offsets = {seed: raw[k][0] for k, seed in enumerate(seeds)}
    relative = thresholds - thresholds[63]

    # against the nominal slicer's code 0 in the table, from ramps
    shift = raw[len(seeds)][0] - thresholds[63]
    if not CHECK_BAND[0] <= abs(shift) / CHECK_SHIFT <= CHECK_BAND[1]:
        raise BenchError(f"delvtrand of {CHECK_DEVICE} {CHECK_SHIFT * 1e3:.0f} mV moved the "
                         f"trip point by {shift * 1e3:.2f} mV")

    # EACH SEED'S OWN TABLE
    # Each seed is searched again at the code that its draws and the table name
    # for it, which is the code its trim will land on or next to. A seed left at
    # code 0 keeps the table's gain.
    expected = {seed: expected_ratio(copies[seed][1]) for seed in seeds}
    gain_codes = {seed: nearest_code(raw_offsets[seed] - front[seed] + expected[seed] * relative)
                  for seed in seeds}
    measured = [seed for seed in seeds if gain_codes[seed] != 0]
    gain_slicers = [{"label": f"seed {seed}", "subckt": seed_name(seed), "code": gain_codes[seed],
                     "centre": float(raw_offsets[seed]
                                     + expected[seed] * relative[gain_codes[seed] + 63]),
                     "reach": NEAR_REACH} for seed in measured]
    known = {seed: {0: raw_offsets[seed]} for seed in seeds}
    bands = [band for _, band in raw]
    if gain_slicers:
        for seed, (trip, band) in zip(measured, sar_trips(fine, "gain", library, gain_slicers)):
            known[seed][gain_codes[seed]] = trip
            bands.append(band)
    tables, ratios = {}, {}
    for seed in seeds:
        code = gain_codes[seed]
        tables[seed], ratios[seed] = own_table(raw_offsets[seed], code, known[seed][code],
                                               thresholds)

    # TRIM CODES
    groups = training_groups(seeds)
    tables_mv = {seed: tables[seed] * 1e3 for seed in seeds}
    with ThreadPoolExecutor(max_workers=cores) as pool:
        # The model's slicer decides 1 above its table plus its offset, and a
        # front-end offset at the summer output moves the path's trip the other way.
        offsets_mv = {seed: -front[seed] * 1e3 for seed in seeds} if path_offsets else None
        training_jobs = [pool.submit(train_group, blocks, group, tables_mv, work / f"train{k}", stop,
                                     offsets_mv)
                         for k, group in enumerate(groups)]
        trims, statuses = {}, []
        for job in training_jobs:
            found, status = job.result()
            trims.update(found)
            statuses.append(status)

    # RESIDUALS
    # A trim on a code already searched takes that search's trip; the rest
    # are searched at their trim codes.
    again = residual_searches(trims, known)
    residual_slicers = [{"label": f"seed {seed}", "subckt": seed_name(seed), "code": trims[seed],
                         "centre": float(tables[seed][trims[seed] + 63]), "reach": NEAR_REACH}
                        for seed in again]
    if residual_slicers:
        for seed, (trip, band) in zip(again, sar_trips(fine, "residual", library, residual_slicers)):
            known[seed][trims[seed]] = trip
            bands.append(band)
    residuals = path_residuals(known, trims, front)
    paths = {seed: tables[seed] - front[seed] for seed in seeds}

    figures = threshold_figures(np.arange(-63, 64), thresholds)
    figures.update({
        "gain": table["slicer_gain"], "check_error_mv": table["slicer_check_error_mv"],
        "table_offset_mv": thresholds[63] * 1e3,
        "delvtrand_check_shift_mv": shift * 1e3,
    })
    index, value = worst([raw_offsets[s] - front[s] for s in seeds])
    figures["offset_before_mv"] = abs(value) * 1e3
    figures["offset_before_seed"] = seeds[index]
    index, value = worst([residuals[s] for s in seeds])
    figures["residual_offset_mv"] = abs(value) * 1e3
    figures["residual_offset_seed"] = seeds[index]
    index, value = worst([steps_from_zero(paths[s], trims[s]) for s in seeds])
    figures["trim_miss_steps"] = abs(value)
    figures["trim_miss_seed"] = seeds[index]
    figures["own_gain_ratio_min"] = min(ratios.values())
    figures["own_gain_ratio_max"] = max(ratios.values())
    figures["raw_offset_rms_mv"] = float(np.sqrt(np.mean(np.square(
        [raw_offsets[s] - front[s] for s in seeds])))) * 1e3
    figures["decision_band_mv"] = max(bands) * 1e3
    figures["residual_searches"] = len(again)
    figures["seeds"] = len(seeds)
    figures["slicer_cpu_s"] = cpu_seconds() - before
    per_seed = [{"seed": seed, "raw": raw_offsets[seed] * 1e3, "gain_code": gain_codes[seed],
                 "ratio": ratios[seed], "gain": ratios[seed] * table["slicer_gain"],
                 "front": front[seed] * 1e3,
                 "trim": trims[seed], "miss": steps_from_zero(paths[seed], trims[seed]),
                 "residual": residuals[seed] * 1e3,
                 "searched": "residual" if seed in again else ("raw" if trims[seed] == 0 else "gain")}
                for seed in seeds]
    return figures, per_seed, statuses, groups, setting.seconds


def report(corner, figures, per_seed, statuses, groups, seconds):
    print(f"{corner}: the slicer of each seed; raw, gain and residual from transistors, trim from "
          "the logic on the model with the seed's own table")
    print(f"{'seed':>4} {'slicer':>6} {'raw_mv':>9} {'at':>4} {'ratio':>6} {'gain':>7} {'trim':>5} "
          f"{'steps':>6} {'residual_mv':>12}  search")
    where = {seed: slicer for group in groups for slicer, seed in group.items()}
    for row in per_seed:
        flag = "" if abs(row["residual"]) <= RESIDUAL_LIMIT_MV else f"  over {RESIDUAL_LIMIT_MV} mV"
        print(f"{row['seed']:4d} {where[row['seed']]:>6} {row['raw']:9.3f} {row['gain_code']:+4d} "
              f"{row['ratio']:6.3f} {row['gain']:7.4f} {row['trim']:+5d} {row['miss']:+6.2f} "
              f"{row['residual']:12.3f}  {row['searched']}{flag}")
    for k, (group, status) in enumerate(zip(groups, statuses)):
        print(f"training {k} (seeds {', '.join(f'{s}:{seed}' for s, seed in group.items())}): "
              f"{status}")
    print("ngspice's own time of each deck: "
          + ", ".join(f"{name} {value:.0f} s" for name, value in sorted(seconds.items())))
    for row in per_seed:
        print(f"seed{row['seed']:02d}_raw_offset_mv = {row['raw']:.3f}")
        print(f"seed{row['seed']:02d}_own_gain = {row['gain']:.4f}")
        print(f"seed{row['seed']:02d}_trim_code = {row['trim']:d}")
        print(f"seed{row['seed']:02d}_residual_mv = {row['residual']:.3f}")
    for key, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{key} = {value:d}")
        else:
            print(f"{key} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="slicer threshold against code and mismatch run")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--out", type=Path, help="run folder, one subfolder a corner")
    parser.add_argument("--cores", type=int, default=2, help="ngspice runs and trainings at once")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first N of the 20 seeds")
    parser.add_argument("--full-training", action="store_true",
                        help="train to the end rather than stop after the trim")
    args = parser.parse_args(argv)

    signoff = corners.from_environment()
    if signoff:
        corner, header, netlist = signoff["corner"], signoff["header"], signoff["netlist"]
        vdd, work = signoff["vdd"], Path(signoff["dir"]) / "slicer"
    else:
        if args.out is None:
            parser.error("--out is needed outside signoff")
        corner = args.corner
        header = corners.header(corner, args.wscale)
        netlist = (ROOT / "circuits" / "slicer.sp").read_text()
        vdd = corners.corner(corner)["vdd"]
        work = args.out / corner
    if not 1 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds takes 1 to {len(SEEDS)}")
    try:
        results = run_corner(corner, header, netlist, vdd, work, args.cores, SEEDS[:args.seeds],
                             stop=None if args.full_training else TRIM_STOP)
    except (BenchError, BlockDataError, ch.CharacterisationError, spice.SimulationError,
            measure.MeasurementError, TrainingError, OSError) as error:
        print(f"slicer bench failed at {corner}: {error}", file=sys.stderr)
        return 1
    report(corner, *results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
