#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.characterise import (CLOCK_MAP_STEP, clock_chain, cpu_seconds, deck,  # noqa: E402
                                deserialiser_clock_load, make_setting, run, slicer_loads,
                                switched_code_sources)
from rxlane import codes, corners, icarus, measure, spice  # noqa: E402
from rxlane.bench import PI_SEPARATION, TX_START, print_figures  # noqa: E402

TESTBENCH = ROOT / "tests" / "logic" / "pi_step_tb.sv"
RTL = ROOT / "rtl" / "rx_pi.sv"
WORD_PERIODS = 8          # clk_word is clk_1g5 divided by two in rx_gearbox
LEAD_PERIODS = 12         # bias and the cml2cmos coupling settle before the first change
BASELINE_PERIODS = 2      # tracked before the first change
BACKWARD_LIMIT = 0.1      # codes, five times the spread of a settled code
JUMP_LIMIT = 2.0          # codes
CODE_PINS = ("dsel", "esel", "dwb", "ewb")


class BenchError(RuntimeError):
    pass


# RTL SEQUENCE
class Word(NamedTuple):
    index: int
    direction: int        # +1 while the target steps up, -1 down
    data: tuple           # sela, selb, wb
    edge: tuple


WORD_LINE = re.compile(r"word (\d+) (up|down) (\d+) ([01]{4}) ([01]{4}) ([01]{8}) "
                       r"(\d+) ([01]{4}) ([01]{4}) ([01]{8})")
DONE_LINE = re.compile(r"done (\d+)")


def state_code(state):
    """Interpolator code of (sela, selb, wb) given as integers."""
    sela, selb, wb = state
    bits = [[(value >> k) & 1 for k in range(width - 1, -1, -1)]
            for value, width in ((sela, 4), (selb, 4), (wb, 8))]
    try:
        return codes.pi_code(*bits)
    except ValueError as error:
        raise BenchError(f"no code has sela {sela:04b} selb {selb:04b} wb {wb:08b}: "
                         f"{error}") from error


def parse_trace(text):
    """Register state of both interpolators at every word clock, as the Icarus
    testbench prints it. Raises BenchError on any other line, a gap in the word
    count, a missing or wrong closing line or a state that no code has."""
    words, done = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if done is not None:
            raise BenchError(f"output after the closing line: {line!r}")
        match = WORD_LINE.fullmatch(line)
        if match:
            fields = match.groups()
            index = int(fields[0])
            if index != len(words):
                raise BenchError(f"word {index} where word {len(words)} was due")
            data = tuple(int(value, 2) for value in fields[3:6])
            edge = tuple(int(value, 2) for value in fields[7:10])
            for state in (data, edge):
                state_code(state)
            words.append(Word(index, 1 if fields[1] == "up" else -1, data, edge))
            continue
        match = DONE_LINE.fullmatch(line)
        if match is None:
            raise BenchError(f"unparsed line from the logic testbench: {line!r}")
        done = int(match.group(1))
    if done is None:
        raise BenchError("the logic testbench did not finish")
    if not words or done != words[-1].index:
        raise BenchError(f"the logic testbench closed at word {done} after "
                         f"{len(words)} words")
    return words


def rtl_trace(folder, separation=PI_SEPARATION):
    """Compile and run the Icarus testbench around rx_pi; return its words."""
    try:
        printed = icarus.run("pi_step_tb", [RTL, TESTBENCH], folder, {"SEPARATION": separation})
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from None
    return parse_trace(printed)


def changes(before, after):
    """Cells and selects that differ between two states of one interpolator."""
    moved = []
    if before[0] != after[0]:
        moved.append("sela")
    if before[1] != after[1]:
        moved.append("selb")
    moved += ["cell"] * bin(before[2] ^ after[2]).count("1")
    return moved


def check_one_change(words):
    """Raise unless every word clock moves exactly one cell or one select of
    each interpolator."""
    for previous, word in zip(words, words[1:]):
        for name, before, after in (("data", previous.data, word.data),
                                    ("edge", previous.edge, word.edge)):
            moved = changes(before, after)
            if len(moved) != 1:
                raise BenchError(f"word {word.index}: the {name} interpolator changes "
                                 f"{', '.join(moved) or 'nothing'}")


def sweeps(words):
    """The words of the upward sweep and of the downward one; each segment starts
    from the state that the word before it left."""
    turn = next((k for k, word in enumerate(words) if word.direction < 0), len(words))
    if turn < 2 or turn == len(words):
        raise BenchError("the logic testbench did not step both ways")
    return [("up", words[:turn]), ("down", words[turn - 1:])]


def downward_only(parts, count):
    """The downward sweep alone, cut to its first count word clocks after the state it
    starts from, for a short run at a fixed cost."""
    if count < 1:
        raise BenchError(f"a short run needs at least one word clock, not {count}")
    down = dict(parts)["down"]
    if count >= len(down):
        raise BenchError(f"the downward sweep has only {len(down) - 1} word clocks")
    return [("down", down[:count + 1])]


# DECK
def pin_levels(word, vdd):
    levels = {}
    for side, state in (("d", word.data), ("e", word.edge)):
        for name, value, width in zip(("sela", "selb", "wb"), state, (4, 4, 8)):
            for k in range(width):
                levels[f"{side}{name}{k}"] = vdd if (value >> k) & 1 else 0.0
    return levels


def change_times(count, period):
    """Rising word clock edges: one at the end of the lead, then every WORD_PERIODS
    periods, each on a rising crossing of ck0 at its source."""
    return TX_START + (LEAD_PERIODS + WORD_PERIODS * np.arange(count)) * period


def schedule(words, vdd, period):
    """Code pin levels from t = 0 at the first word's state, then one word a word clock."""
    times = change_times(len(words) - 1, period)
    return ([(0.0, pin_levels(words[0], vdd))]
            + [(float(t), pin_levels(word, vdd)) for t, word in zip(times, words[1:])])


def step_transient(setting, name, words, deserialisers, loads):
    period = setting.period
    plan = schedule(words, setting.vdd, period)
    stop = plan[-1][0] + WORD_PERIODS * period
    lines = clock_chain(setting, deserialisers, loads) + switched_code_sources(plan, CODE_PINS)
    control = (f"tran 0.5p {stop:.6e} 0 {CLOCK_MAP_STEP}\n"
               "wrdata step.txt v(cks0) v(ckd) v(cke)")
    run(setting, name, deck(f"interpolators stepping, {name} sweep", setting.library(),
                            "\n".join(lines), control))
    return spice.wrdata_columns(setting.work / name / "step.txt", 3)


# MEASUREMENT
def track_edges(rising, start, stop, period):
    """One rising crossing a period, from the first at or after start.

    Each period's crossing is looked for from half a period to one and a half
    periods after the previous one. Returns the crossing times and the number
    found in each period; a period with none takes the time one period after the
    previous, and one with several keeps the crossing nearest to that time.
    """
    rising = np.asarray(rising, dtype=float)
    first = rising[(rising >= start) & (rising < start + period)]
    if len(first) == 0:
        raise measure.MeasurementError(f"no rising crossing within a period of "
                                       f"{start * 1e9:.3f} ns")
    times, found = [first[0]], [1]
    for _ in range(int((stop - start) / period) + 1):
        expected = times[-1] + period
        if expected + period / 2 > stop:
            break
        inside = rising[(rising >= expected - period / 2) & (rising < expected + period / 2)]
        found.append(len(inside))
        times.append(inside[np.argmin(np.abs(inside - expected))] if len(inside) else expected)
    return np.array(times), np.array(found)


def moves(times, found, period):
    """Move of each period's crossing from the one before, in codes; NaN for the
    first period and next to a missing crossing."""
    code = period / codes.PI_CODES
    step = np.full(len(times), np.nan)
    step[1:] = (np.diff(times) - period) / code
    missing = np.asarray(found) == 0
    step[missing] = np.nan
    step[1:][missing[:-1]] = np.nan
    return step


def find_glitches(times, found, directions, period, backward=BACKWARD_LIMIT, jump=JUMP_LIMIT):
    """Periods whose crossing is missing, doubled, moves against the step's
    direction by more than backward codes or by more than jump codes either way.
    Returns (period index, what happened, move in codes) for each, and the moves."""
    step = moves(times, found, period)
    glitches = []
    for index, (count, move, direction) in enumerate(zip(found, step, directions)):
        kinds = []
        if count == 0:
            kinds.append("missing")
        elif count > 1:
            kinds.append("extra")
        if direction * move < -backward:
            kinds.append("backward")
        if abs(move) > jump:
            kinds.append("jump")
        if kinds:
            glitches.append((index, " and ".join(kinds), move))
    return glitches, step


def instants(times, references, period):
    """Time after the latest rising reference crossing, within one period."""
    references = np.asarray(references)
    latest = np.searchsorted(references, times, side="right") - 1
    if np.any(latest < 0):
        raise measure.MeasurementError("a clock crossing comes before the first ck0 edge")
    return (np.asarray(times) - references[latest]) % period


def largest_moves(step, directions):
    """Largest move later and earlier in one period, and against the step, in codes."""
    step = np.asarray(step, dtype=float)
    valid = ~np.isnan(step)
    if not np.any(valid):
        raise measure.MeasurementError("no period-to-period move measured")
    against = -(np.asarray(directions) * step)[valid]
    return (float(max(step[valid].max(), 0.0)), float(max(-step[valid].min(), 0.0)),
            float(max(against.max(), 0.0)))


def measure_sweep(waves, words, vdd, period):
    """Both clocks followed period by period through one sweep, each period with
    the word in effect at its crossing."""
    time, (source, data_clock, edge_clock) = waves
    references = measure.crossings(time, source, vdd / 2, rising=True)
    edges = change_times(len(words) - 1, period)
    start = edges[0] - BASELINE_PERIODS * period
    rows = {}
    for name, wave, side in (("ckd", data_clock, "data"), ("cke", edge_clock, "edge")):
        rising = measure.crossings(time, wave, vdd / 2, rising=True)
        times, found = track_edges(rising, start, time[-1], period)
        changed = np.searchsorted(edges, times, side="right")
        current = [words[k] for k in changed]
        directions = np.array([word.direction for word in current])
        glitches, step = find_glitches(times, found, directions, period)
        rows[name] = {"times": times, "found": found, "step": step, "directions": directions,
                      "glitches": glitches, "instants": instants(times, references, period),
                      "codes": [state_code(getattr(word, side)) for word in current],
                      "after_change": np.where(changed > 0,
                                               times - edges[np.maximum(changed - 1, 0)],
                                               np.nan)}
    return rows


# REPORT
def period_table(sweep, rows, first_index):
    data, edge = rows["ckd"], rows["cke"]
    count = min(len(data["times"]), len(edge["times"]))
    lines = []
    for k in range(count):
        lines.append(f"{sweep:<4} {first_index + k:5d} {data['times'][k] * 1e9:9.4f} "
                     f"{data['codes'][k]:3d} {edge['codes'][k]:3d} "
                     f"{data['instants'][k] * 1e12:8.2f} {edge['instants'][k] * 1e12:8.2f} "
                     f"{data['step'][k]:+7.3f} {edge['step'][k]:+7.3f} "
                     f"{data['found'][k]:2d} {edge['found'][k]:2d}")
    return lines, count


TABLE_HEAD = ("sweep period  time_ns ckd cke  ckd_ps   cke_ps  ckd_move cke_move "
              "ckd_n cke_n")


def run_corner(setting, cores, words, down_words=None):
    with ThreadPoolExecutor(max_workers=max(1, cores)) as pool:
        loads = pool.submit(slicer_loads, setting)
        deserialisers = pool.submit(deserialiser_clock_load, setting)
        loads, deserialisers = loads.result(), deserialisers.result()
        parts = sweeps(words)
        if down_words is not None:
            parts = downward_only(parts, down_words)
        transients = [pool.submit(step_transient, setting, f"pi_step_{sweep}", part,
                                  deserialisers, loads) for sweep, part in parts]
        waves = [transient.result() for transient in transients]

    table, notes = [TABLE_HEAD], []
    totals = {"ckd": 0, "cke": 0}
    steps, directions, index = [], [], 0
    for (sweep, part), wave in zip(parts, waves):
        rows = measure_sweep(wave, part, setting.vdd, setting.period)
        lines, count = period_table(sweep, rows, index)
        table += lines
        for name, row in rows.items():
            totals[name] += len(row["glitches"])
            steps.append(row["step"])
            directions.append(row["directions"])
            for period, kind, move in row["glitches"]:
                notes.append(f"glitch {name} {sweep} period {index + period} at "
                             f"{row['times'][period] * 1e9:.4f} ns, "
                             f"{row['after_change'][period] * 1e12:.1f} ps after the word "
                             f"clock edge, code {row['codes'][max(period - 1, 0)]} to "
                             f"{row['codes'][period]}: {kind}, move {move:+.3f} codes")
        index += count
    later, earlier, against = largest_moves(np.concatenate(steps), np.concatenate(directions))
    figures = {"glitches_data": totals["ckd"], "glitches_edge": totals["cke"],
               "glitches": totals["ckd"] + totals["cke"],
               "largest_move_up_codes": later, "largest_move_down_codes": earlier,
               "largest_backward_codes": against,
               "pi_step_words": sum(len(part) - 1 for _, part in parts),
               "pi_step_periods": index}
    return figures, table, notes


def main():
    parser = argparse.ArgumentParser(description="interpolators stepping code by code")
    parser.add_argument("--corner", action="append", choices=("tt", "ss", "ff"))
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--folder", type=Path, help="run folder, one subfolder a corner")
    parser.add_argument("--down-words", type=int,
                        help="run only the first N word clocks of the downward sweep")
    args = parser.parse_args()

    environment = corners.from_environment()
    if environment:
        jobs = [(environment["corner"], Path(environment["dir"]))]
    else:
        if args.folder is None:
            parser.error("--folder is needed outside signoff")
        jobs = [(name, args.folder / name) for name in args.corner or ["tt"]]

    for name, folder in jobs:
        try:
            before = cpu_seconds()
            words = rtl_trace(folder / "rtl")
            check_one_change(words)
            setting = make_setting(name, args.wscale, folder, environment)
            figures, table, notes = run_corner(setting, args.cores, words, args.down_words)
        except (spice.SimulationError, measure.MeasurementError, BenchError, OSError) as error:
            print(f"pi step bench failed at {name}: {error}", file=sys.stderr)
            return 1
        figures["pi_step_cpu_s"] = cpu_seconds() - before
        (folder / "pi_step_periods.txt").write_text("\n".join(table + notes) + "\n")
        print("\n".join(table))
        print("\n".join(notes))
        print_figures(figures, name if len(jobs) > 1 else None)
    return 0


if __name__ == "__main__":
    sys.exit(main())
