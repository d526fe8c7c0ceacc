#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import corners, measure, prbs, spice  # noqa: E402

UI = 1 / 12e9
PERIOD = 2 * UI                # 6 GHz half-rate clock
SOURCE_OHMS = 50
CLOCK_PEAK = 0.8660            # peak of sin(x) + sin(3x)/6
PI_SWING = 0.1                 # each side of the interpolator output, peak
PI_DROP = 0.1                  # interpolator output common mode below vdd
DATA_SWING = 0.05              # each side of a summer output, peak
DATA_COMMON = 0.53
DATA_EDGE = 20e-12
C2C_DELAY = 25e-12             # guess of cml2cmos delay, only to centre the data bits on ckd
CLOCK_START = 100e-12          # first rising crossing of the data interpolator output
RESET_RELEASE = 0.43e-9
RESET_EDGE = 20e-12
STOP = 12e-9
SETTLE_WORDS = 2
SEED = 0x5B
BLOCKS = ("cml2cmos", "slicer", "div4", "deser4")
STREAMS = ("de", "do", "ee", "eo")
# slicer output, its clock and the first-stage clock of each deserialiser, as rx_lane wires them
WIRING = {"de": ("deven", "ckd", "ckd"), "do": ("dodd", "ckdb", "ckd"),
          "ee": ("eeven", "cke", "ckd"), "eo": ("eodd", "ckeb", "ckdb")}
# d_odd[0] is sampled on the rising ckdb nearest this long before rising clk_1g5
NEWEST_ODD_UI = 8.5


# STIMULUS

def clock_pair(name, plus, minus, vdd, delay):
    """Interpolator-like differential clock, rising through its common mode at delay."""
    common = vdd - PI_DROP
    amplitude = PI_SWING / CLOCK_PEAK
    phase = (-delay / PERIOD * 360) % 360
    lines = []
    for side, node, sign in (("p", plus, 1), ("n", minus, -1)):
        lines.append(f"v{name}{side} s{name}{side} h{name}{side} "
                     f"sin({common} {sign * amplitude:.5f} {1 / PERIOD:.6e} 0 0 {phase:.4f})")
        lines.append(f"v{name}{side}h h{name}{side} 0 sin(0 {sign * amplitude / 6:.5f} "
                     f"{3 / PERIOD:.6e} 0 0 {(3 * phase) % 360:.4f})")
        lines.append(f"r{name}{side} s{name}{side} {node} {SOURCE_OHMS}")
    return lines


def data_pair(name, plus, minus, bits, start):
    """A summer-like differential NRZ stream, bit k from start + k UI."""
    symbols = 2.0 * np.asarray(bits) - 1
    lines = []
    for side, node, sign in (("p", plus, 1), ("n", minus, -1)):
        points = prbs.pwl_points(list(DATA_COMMON + sign * DATA_SWING * symbols), UI, DATA_EDGE,
                                 start, DATA_COMMON)
        lines.append(prbs.pwl_source(f"v{name}{side}", f"s{name}{side}", "0", points))
        lines.append(f"r{name}{side} s{name}{side} {node} {SOURCE_OHMS}")
    return lines


def group_deck(library, vdd, separation, bits, data_start):
    """Both cml2cmos, the four slicers, the divider and the four deserialisers, as in rx_lane."""
    lines = [f"vdd_clock vdd 0 {vdd}", f"vdd_deser vdds 0 {vdd}"]
    lines += clock_pair("pid", "pidp", "pidn", vdd, CLOCK_START)
    lines += clock_pair("pie", "piep", "pien", vdd, CLOCK_START + separation / 64 * PERIOD)
    lines += data_pair("se", "sep", "sen", bits, data_start)
    lines += data_pair("so", "sop", "son", bits, data_start)
    lines += ["xc2cdata pidp pidn ckd ckdb vdd 0 cml2cmos",
              "xc2cedge piep pien cke ckeb vdd 0 cml2cmos"]
    for out, summer, clock in (("deven", "se", "ckd"), ("eodd", "se", "ckeb"),
                               ("dodd", "so", "ckdb"), ("eeven", "so", "cke")):
        lines.append(f"x{out} {summer}p {summer}n {clock} " + " ".join(["thr0"] * 7)
                     + f" {out} {out}b vdd 0 slicer")
    lines += ["vthr sthr 0 0", "rthr sthr thr0 1k"]
    # the summer tap-pair gates that deven and dodd also drive, 28 fins each
    lines += [f"ctap_{net} {net} 0 {{2f*cscale}}" for net in ("deven", "devenb", "dodd", "doddb")]
    lines.append(prbs.pwl_source("vrst", "srst", "0", [
        (0.0, 0.0), (RESET_RELEASE, 0.0), (RESET_RELEASE + RESET_EDGE, vdd)]))
    lines += ["rrst srst rst_n 1k",
              "xdivider ckd ckdb rst_n load clk_1g5 vdds 0 div4"]
    for stream in STREAMS:
        data, _, first = WIRING[stream]
        firstb = "ckdb" if first == "ckd" else "ckd"
        lines.append(f"xdes{stream} {data} {first} {firstb} ckd ckdb load "
                     + " ".join(f"q{stream}{k}" for k in range(3, -1, -1)) + f" vdds 0 deser4")
        lines += [f"cl_q{stream}{k} q{stream}{k} 0 {{1f*cscale}}" for k in range(4)]
    lines.append("cl_clk_1g5 clk_1g5 0 {2f*cscale}")
    for net in ("pidp", "pidn", "piep", "pien", "sep", "sen", "sop", "son", "ckd", "ckdb",
                "cke", "ckeb", "deven", "devenb", "dodd", "doddb", "eeven", "eevenb", "eodd",
                "eoddb", "rst_n", "load", "clk_1g5"):
        lines.append(f"cw_{net} {net} 0 {{0.15f*cscale*wscale}}")
    return lines


# GROUP RUN

def probes():
    vectors = ["v(ckd)", "v(ckdb)", "v(cke)", "v(ckeb)", "v(load)", "v(clk_1g5)", "i(vdd_deser)"]
    for stream in STREAMS:
        vectors.append(f"v({WIRING[stream][0]})")
        vectors += [f"v(xdes{stream}.front)"] + [f"v(xdes{stream}.shift{k})" for k in range(1, 5)]
        vectors += [f"v(q{stream}{k})" for k in range(3, -1, -1)]
    return vectors


def changes(time, wave, level):
    return np.sort(np.concatenate([measure.crossings(time, wave, level, True),
                                   measure.crossings(time, wave, level, False)]))


def margins(edges, change_times):
    """Smallest time from a change to the next edge, and from an edge to the next change."""
    setup, hold = [], []
    for edge in edges:
        before = change_times[change_times <= edge]
        after = change_times[change_times > edge]
        if len(before):
            setup.append(edge - before[-1])
        if len(after):
            hold.append(after[0] - edge)
    if not setup or not hold:
        raise measure.MeasurementError("no data change around the clock edges")
    return min(setup), min(hold)


def expected_words(time, waves, word_edges, vdd):
    """The slicers' own decisions for each word, in the order the logic expects.

    d_odd[0] is the decision on the rising ckdb nearest NEWEST_ODD_UI before rising
    clk_1g5, d_even[0] the one on the rising ckd before it, and so on back.
    Each edge bit is the decision on the first rising cke (ckeb) after its even (odd) bit.
    """
    half = vdd / 2
    rising = {clock: measure.crossings(time, waves[f"v({clock})"], half, True)
              for clock in ("ckd", "ckdb", "cke", "ckeb")}

    def decision(stream, instant):
        return int(np.interp(instant + UI, time, waves[f"v({WIRING[stream][0]})"]) > half)

    words, latencies = [], []
    for edge in word_edges:
        target = edge - NEWEST_ODD_UI * UI
        nearest = int(np.argmin(np.abs(rising["ckdb"] - target)))
        odd = rising["ckdb"][:nearest + 1]
        if len(odd) < 5 or abs(odd[-1] - target) > UI:
            return None
        latencies.append(edge - odd[-1])
        word = {stream: [0] * 4 for stream in STREAMS}
        for k in range(4):
            odd_instant = odd[-1 - k]
            even_instant = rising["ckd"][rising["ckd"] < odd_instant][-1]
            edge_even = rising["cke"][rising["cke"] > even_instant + 1e-12][0]
            edge_odd = rising["ckeb"][rising["ckeb"] > odd_instant + 1e-12][0]
            word["de"][k] = decision("de", even_instant)
            word["do"][k] = decision("do", odd_instant)
            word["ee"][k] = decision("ee", edge_even)
            word["eo"][k] = decision("eo", edge_odd)
        words.append(word)
    return words, np.array(latencies)


def group_run(corner, library, vdd, folder, separation):
    count = int(STOP / UI) + 8
    bits = prbs.prbs(7, count, SEED)
    # centre the even bits on rising ckd at the slicers
    data_start = CLOCK_START + C2C_DELAY - UI / 2 - 2 * PERIOD
    vectors = probes()
    body = "\n".join(group_deck(library, vdd, separation, bits, data_start))
    name = f"group_{corner}_sep{separation}"
    control = f"tran 0.5p {STOP:.4e} 0 1p\nwrdata {name}.txt {' '.join(vectors)}"
    text = f"* deserialisers and divider {name}\n{library}\n.option klu\n{body}\n" \
           f".control\n{control}\n.endc\n.end\n"
    spice.run(text, folder, name)
    time, columns = spice.wrdata_columns(folder / f"{name}.txt", len(vectors))
    waves = dict(zip(vectors, columns))
    half = vdd / 2

    # word clock after the reset release
    word_edges = measure.crossings(time, waves["v(clk_1g5)"], half, True)
    early = word_edges[word_edges < RESET_RELEASE]
    word_edges = word_edges[word_edges > RESET_RELEASE]
    if len(early) or len(word_edges) < SETTLE_WORDS + 8:
        raise measure.MeasurementError(f"{name}: {len(early)} word clock edges in reset, "
                                       f"{len(word_edges)} after it")
    periods = np.diff(word_edges)
    if np.any(np.abs(periods - 4 * PERIOD) > 5e-12):
        raise measure.MeasurementError(f"{name}: word clock period off 4 clock periods")
    checked = word_edges[SETTLE_WORDS:]

    # every bit the logic would sample, against the slicers' own decisions
    found = expected_words(time, waves, checked, vdd)
    if found is None:
        raise measure.MeasurementError(f"{name}: too few clock edges before the first word")
    expected, latencies = found
    errors = bits_compared = 0
    for edge, word in zip(checked, expected):
        for stream in STREAMS:
            for k in range(4):
                got = int(np.interp(edge, time, waves[f"v(q{stream}{k})"]) > half)
                errors += got != word[stream][k]
                bits_compared += 1

    # data decisions against the stimulus, to show the bench centres its bits
    ckd_rising = measure.crossings(time, waves["v(ckd)"], half, True)
    ckd_rising = ckd_rising[ckd_rising > 1e-9]
    position = ((ckd_rising - data_start) / UI) % 1.0

    # timing at the logic, the output register and each first stage
    q_changes = np.sort(np.concatenate([changes(time, waves[f"v(q{s}{k})"], half)
                                        for s in STREAMS for k in range(4)]))
    q_changes = q_changes[q_changes > checked[0] - 8 * UI]
    logic_setup, logic_hold = margins(checked, q_changes)
    loads = measure.crossings(time, waves["v(load)"], half, True)
    loads = loads[loads > checked[0] - 8 * UI]
    shift_changes = np.sort(np.concatenate([changes(time, waves[f"v(xdes{s}.shift{k})"], half)
                                            for s in STREAMS for k in range(1, 5)]))
    load_setup, load_hold = margins(loads, shift_changes)
    figures = {
        "errors": errors,
        "bits": bits_compared,
        "newest_bit_to_word_clock_ps": 1e12 * latencies.mean(),
        "newest_bit_spread_ps": 1e12 * np.ptp(latencies),
        "even_bit_position_ui": float(position.mean()),
        "logic_setup_ps": 1e12 * logic_setup,
        "logic_hold_ps": 1e12 * logic_hold,
        "load_setup_ps": 1e12 * load_setup,
        "load_hold_ps": 1e12 * load_hold,
        "first_word_clock_after_release_ns": 1e9 * (word_edges[0] - RESET_RELEASE),
    }
    for stream in STREAMS:
        data, _, first = WIRING[stream]
        edges = measure.crossings(time, waves[f"v({first})"], half, True)
        edges = edges[edges > checked[0] - 8 * UI]
        figures[f"first_{stream}_setup_ps"], figures[f"first_{stream}_hold_ps"] = \
            [1e12 * value for value in margins(edges, changes(time, waves[f"v({data})"], half))]
        edges = crossings_after(time, waves["v(ckd)"], half, checked[0] - 8 * UI)
        front = changes(time, waves[f"v(xdes{stream}.front)"], half)
        figures[f"shift_{stream}_setup_ps"], figures[f"shift_{stream}_hold_ps"] = \
            [1e12 * value for value in margins(edges, front)]
    window = (time >= checked[0]) & (time <= checked[-1])
    energy = -vdd * np.trapezoid(waves["i(vdd_deser)"][window], time[window])
    figures["deser_power_mw"] = 1e3 * energy / (checked[-1] - checked[0])
    return figures


def crossings_after(time, wave, level, start):
    edges = measure.crossings(time, wave, level, True)
    return edges[edges > start]


# CLOCK PIN LOAD

def clock_load_run(corner, library, vdd, folder):
    """Charge that the divider and four deserialisers take from ckd and ckdb each rising edge."""
    edge = 15e-12
    high = PERIOD / 2 - edge
    lines = [f"vdd_deser vdds 0 {vdd}",
             f"vckd sckd 0 pulse(0 {vdd} 0.2n {edge} {edge} {high:.5e} {PERIOD:.5e})",
             f"vckdb sckdb 0 pulse({vdd} 0 0.2n {edge} {edge} {high:.5e} {PERIOD:.5e})",
             f"rckd sckd ckd {SOURCE_OHMS}", f"rckdb sckdb ckdb {SOURCE_OHMS}",
             f"vrst srst 0 pwl(0 0 0.3n 0 {0.3e-9 + RESET_EDGE:.4e} {vdd})", "rrst srst rst_n 1k",
             "vd sd 0 0", "rd sd d 1k",
             "xdivider ckd ckdb rst_n load clk_1g5 vdds 0 div4",
             "cl_clk_1g5 clk_1g5 0 {2f*cscale}"]
    for stream in STREAMS:
        first = WIRING[stream][2]
        firstb = "ckdb" if first == "ckd" else "ckd"
        lines.append(f"xdes{stream} d {first} {firstb} ckd ckdb load "
                     + " ".join(f"q{stream}{k}" for k in range(3, -1, -1)) + " vdds 0 deser4")
    name = f"clock_load_{corner}"
    stop = 3e-9
    control = f"tran 0.2p {stop:.4e} 0 0.5p\nwrdata {name}.txt i(vckd) i(vckdb)"
    text = f"* clock pin load {name}\n{library}\n" + "\n".join(lines) + \
        f"\n.control\n{control}\n.endc\n.end\n"
    spice.run(text, folder, name)
    time, (ckd, ckdb) = spice.wrdata_columns(folder / f"{name}.txt", 2)
    result = {}
    for label, current, start in (("ckd", ckd, 0.2e-9), ("ckdb", ckdb, 0.2e-9 + PERIOD / 2)):
        charges = []
        for k in range(4, 12):
            rise = start + k * PERIOD
            span = (time > rise - PERIOD / 4) & (time < rise + PERIOD / 4)
            charges.append(-np.trapezoid(current[span], time[span]))
        result[f"{label}_pin_ff"] = 1e15 * np.mean(charges) / vdd
    return result


# SET-UP AND HOLD OF THE FLIP-FLOP CELL

# d toggles once a cycle, and its transition is stepped across the clock edge by 1 ps a cycle.
# A transition before the edge tests set-up and one after it tests hold, so one run gives both.
def window_run(corner, library, vdd, folder):
    edge_time = 15e-12
    first = 200e-12
    sweep = list(np.round(np.arange(-70e-12, 50.5e-12, 1e-12), 14))
    offsets = sweep + [None] + sweep       # a quiet cycle flips the polarity of every offset
    edges = first + PERIOD * np.arange(len(offsets) + 4)
    transitions, tests = [], []
    level = 0
    for k, offset in enumerate(offsets):
        clock_edge = edges[k + 2]
        if offset is None:
            continue
        level = 1 - level
        transitions.append((clock_edge + offset - edge_time / 2, level))
        tests.append((clock_edge, offset, level if offset < 0 else 1 - level))
    points = [(0.0, 0.0)]
    previous = 0
    for moment, new in transitions:
        points += [(moment, previous * vdd), (moment + edge_time, new * vdd)]
        previous = new
    stop = edges[len(offsets) + 3]
    high = PERIOD / 2 - edge_time
    lines = [f"vdd_deser vdds 0 {vdd}",
             f"vclk sclk 0 pulse(0 {vdd} {first - edge_time / 2:.5e} {edge_time} {edge_time} "
             f"{high:.5e} {PERIOD:.5e})",
             f"vclkb sclkb 0 pulse({vdd} 0 {first - edge_time / 2:.5e} {edge_time} {edge_time} "
             f"{high:.5e} {PERIOD:.5e})",
             "rclk sclk clk 50", "rclkb sclkb clkb 50",
             prbs.pwl_source("vd", "sd", "0", points), "rd sd d 50",
             "vload sload 0 0", "rload sload load 1k",
             "xdut d clk clkb clk clkb load q3 q2 q1 q0 vdds 0 deser4"]
    name = f"window_{corner}"
    text = (f"* flip-flop window {name}\n{library}\n" + "\n".join(lines)
            + f"\n.option method=gear\n.control\ntran 0.2p {stop:.5e} 0 0.5p\n"
              f"wrdata {name}.txt v(xdut.front) v(clk)\n.endc\n.end\n")
    spice.run(text, folder, name)
    time, (front, _) = spice.wrdata_columns(folder / f"{name}.txt", 2)
    half = vdd / 2
    front_changes = changes(time, front, half)
    nominal = {}
    setup_fail, hold_fail = [], []
    for clock_edge, offset, want in tests:
        sample = int(np.interp(clock_edge + PERIOD * 0.9, time, front) > half)
        late = clock_edge + PERIOD * 0.9
        after = front_changes[(front_changes > clock_edge) & (front_changes < late)]
        previous = int(np.interp(clock_edge, time, front) > half)
        expected_count = 0 if want == previous else 1
        delay = after[0] - clock_edge if len(after) else None
        if want not in nominal and delay is not None:
            nominal[want] = delay
        # a wrong bit, a glitch or a clock-to-q push-out beyond 10% fails the test
        slow = delay is not None and delay > 1.1 * nominal[want]
        if sample != want or len(after) != expected_count or slow:
            (setup_fail if offset < 0 else hold_fail).append(offset)
    if not nominal:
        raise measure.MeasurementError(f"{name}: the flip-flop never switched")
    return {"flop_setup_ps": 1e12 * (-min(setup_fail) if setup_fail else 0.0),
            "flop_hold_ps": 1e12 * (max(hold_fail) if hold_fail else 0.0),
            "flop_clk_to_q_ps": 1e12 * max(nominal.values())}


def print_figures(figures, suffix=""):
    for key, value in figures.items():
        print(f"{key}{suffix} = {value:.4g}")


def corner_library(corner, wscale):
    text = corners.header(corner, wscale)
    for block in BLOCKS:
        text += (ROOT / "circuits" / f"{block}.sp").read_text()
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", nargs="*", default=["ss", "ff"])
    parser.add_argument("--separation", nargs="*", type=int, default=[16, 32])
    parser.add_argument("--window", nargs="*", default=["ss", "ff"])
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default=str(ROOT / "build" / "deser4"))
    args = parser.parse_args()

    signoff = corners.from_environment()
    if signoff:
        library = signoff["header"] + signoff["netlist"]
        folder = signoff["dir"]
        figures = {}
        for separation in (16, 32):
            figures.update({f"{key}_sep{separation}": value for key, value in
                            group_run(signoff["corner"], library, signoff["vdd"], folder,
                                      separation).items()})
        figures.update(clock_load_run(signoff["corner"], library, signoff["vdd"], folder))
        figures.update(window_run(signoff["corner"], library, signoff["vdd"], folder))
        print_figures(figures)
        return

    folder = Path(args.folder)
    jobs = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner in args.corner:
            vdd = corners.corner(corner)["vdd"]
            library = corner_library(corner, args.wscale)
            for separation in args.separation:
                jobs.append((f"_{corner}_sep{separation}",
                             pool.submit(group_run, corner, library, vdd, folder, separation)))
            jobs.append((f"_{corner}", pool.submit(clock_load_run, corner, library, vdd, folder)))
        for corner in args.window:
            vdd = corners.corner(corner)["vdd"]
            library = corner_library(corner, args.wscale)
            jobs.append((f"_{corner}", pool.submit(window_run, corner, library, vdd, folder)))
        for suffix, job in jobs:
            print_figures(job.result(), suffix)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError) as failure:
        print(f"deser4 bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
