#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import corners, spice  # noqa: E402

PERIOD = 1e-12 * 1000 / 6      # 6 GHz half-rate clock
EDGE = 15e-12
DATA_DELAY = 25e-12            # d moves this long after the rising clk
FIRST_EDGE = 200e-12
SEED = 0x5b
BITS = 200
SETTLE_WORDS = 6


# STIMULUS AND DECK

def prbs7(count, seed=SEED):
    state = seed & 0x7f
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7f
        bits.append(new)
    return bits


def pwl(times_levels):
    return " ".join(f"{t:.5e} {v}" for t, v in times_levels)


def data_wave(transitions, vdd, start_level=0):
    points = [(0.0, start_level * vdd)]
    level = start_level
    for time, new in transitions:
        if new == level:
            continue
        points.append((time, level * vdd))
        points.append((time + EDGE, new * vdd))
        level = new
    return pwl(points)


def clock_lines(vdd, inverted=False):
    high = PERIOD / 2 - EDGE
    low, high_level = (vdd, 0) if inverted else (0, vdd)
    return (f"Vclk clk_src vss PULSE({low} {high_level} {FIRST_EDGE - EDGE / 2:.5e} {EDGE:.3e} "
            f"{EDGE:.3e} {high:.5e} {PERIOD:.5e})\n"
            f"Vclkb clkb_src vss PULSE({high_level} {low} {FIRST_EDGE - EDGE / 2:.5e} {EDGE:.3e} "
            f"{EDGE:.3e} {high:.5e} {PERIOD:.5e})\n"
            "Rclk clk_src clk 50\n"
            "Rclkb clkb_src clkb 50\n")


def deck(header, netlist, vdd, d_wave, stop, probes, name, inverted=False):
    return f"""* deser4 {name}
{header}
{netlist}

* SUPPLY AND CLOCKS
Vdd vdd 0 {vdd}
Vss vss 0 0
{clock_lines(vdd, inverted)}
* DATA
Vd d_src vss PWL({d_wave})
Rd d_src d 50

* DEVICE UNDER TEST
Xdut d clk clkb clk_1g5 q3 q2 q1 q0 clk_1g5 vdd vss deser4

* LOADS
Cq3 q3 vss {{1f*cscale}}
Cq2 q2 vss {{1f*cscale}}
Cq1 q1 vss {{1f*cscale}}
Cq0 q0 vss {{1f*cscale}}
Cword clk_1g5 vss {{2f*cscale}}

.option method=gear
.control
tran 0.2p {stop:.5e} 0 0.5p
wrdata {name}.txt {" ".join(probes)}
.endc
.end
"""


# WAVEFORM HELPERS

def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def all_crossings(time, wave, level):
    return np.sort(np.concatenate([crossings(time, wave, level, True),
                                   crossings(time, wave, level, False)]))


def clock_edges(stop):
    count = int((stop - FIRST_EDGE) / PERIOD) + 1
    return FIRST_EDGE + PERIOD * np.arange(count)


# PRBS RUN

def prbs_run(corner, header, netlist, vdd, folder):
    bits = prbs7(BITS)
    edges = clock_edges(FIRST_EDGE + PERIOD * (BITS + 2))
    wave = data_wave([(edges[k] + DATA_DELAY, bit) for k, bit in enumerate(bits)], vdd)
    stop = edges[BITS] + PERIOD
    probes = ["v(clk_1g5)", "v(q3)", "v(q2)", "v(q1)", "v(q0)", "i(Vdd)",
              "v(xdut.shift3)", "v(xdut.shift2)", "v(xdut.shift1)", "v(xdut.shift0)", "v(clk)", "i(Vclk)",
              "v(xdut.divide_a_master)", "v(xdut.divide_b_master)", "v(xdut.divide_retime_master)",
              "v(xdut.divide_a_slave)", "v(xdut.divide_b_slave)", "v(xdut.divide_retime_slave)"]
    name = f"prbs_{corner}"
    spice.run(deck(header, netlist, vdd, wave, stop, probes, name), folder, name)
    time, columns = spice.wrdata_columns(folder / f"{name}.txt", len(probes))
    word_clock, q3, q2, q1, q0, supply, s3, s2, s1, s0, clk, clock_current = columns[:12]
    divider = columns[12:]
    half = vdd / 2

    # word clock
    rises = crossings(time, word_clock, half, True)
    falls = crossings(time, word_clock, half, False)
    if len(rises) < SETTLE_WORDS + 16:
        raise spice.SimulationError(f"{name}: clk_1g5 has only {len(rises)} rising edges")
    late = rises[SETTLE_WORDS:]
    word_period = np.mean(np.diff(late))
    high = np.mean([falls[falls > edge][0] - edge for edge in late[:-1]])
    duty = 100 * high / word_period

    # words sampled on the word clock
    outputs = [q3, q2, q1, q0]
    received = []
    for edge in late:
        received += [int(np.interp(edge, time, q) > half) for q in outputs]
    received = np.array(received)
    sent = np.array(bits)
    # the newest bit in the first word was sent on the last clk edge before it
    newest = int((late[0] - FIRST_EDGE) // PERIOD)
    best = None
    for lag in range(newest - 3 - 24, newest - 2):
        start = max(0, -lag)
        stop_index = min(len(received), len(sent) - lag)
        errors = int(np.sum(received[start:stop_index] != sent[start + lag:stop_index + lag]))
        if best is None or errors < best[0]:
            best = (errors, stop_index - start, lag)
    errors, compared, lag = best

    # load window against the shift register
    clk_rises = crossings(time, clk, half, True)
    shift_changes = np.sort(np.concatenate([all_crossings(time, s, half) for s in (s3, s2, s1, s0)]))
    setup_margin, hold_margin = [], []
    for edge in late:
        last_change = shift_changes[shift_changes < edge]
        next_change = shift_changes[shift_changes > edge]
        if len(last_change) and len(next_change):
            setup_margin.append(edge - last_change[-1])
            hold_margin.append(next_change[0] - edge)
    load_after_clk = np.mean([edge - clk_rises[clk_rises < edge][-1] for edge in late])

    # word clock to q
    q_changes = np.sort(np.concatenate([all_crossings(time, q, half) for q in outputs]))
    q_delay = [q_changes[q_changes > edge][0] - edge for edge in late if np.any(q_changes > edge)]
    q_delay = [value for value in q_delay if value < word_period / 2]

    # supply power over whole words
    window = (time >= late[0]) & (time <= late[-1])
    power = -vdd * np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])

    # clk pin charge per rising edge, driven by cml2cmos in the lane
    charges = []
    for edge in clk_rises[clk_rises > late[0]][:8]:
        span = (time > edge - PERIOD / 4) & (time < edge + PERIOD / 4)
        charges.append(-np.trapezoid(clock_current[span], time[span]))
    clock_pin = np.mean(charges) / vdd

    # distance of the divider latches from a rail at the operating point
    start_distance = min(min(wave[0], vdd - wave[0]) for wave in divider)

    return {
        "errors": errors,
        "bits": compared,
        "latency_ps": 1e12 * (late[0] - (FIRST_EDGE + (3 + lag) * PERIOD + DATA_DELAY)),
        "power_mw": 1e3 * power,
        "word_clock_ghz": 1e-9 / word_period,
        "word_clock_duty_pct": duty,
        "first_word_clock_ns": 1e9 * rises[0],
        "load_after_clk_ps": 1e12 * load_after_clk,
        "load_setup_margin_ps": 1e12 * min(setup_margin),
        "load_hold_margin_ps": 1e12 * min(hold_margin),
        "q_delay_min_ps": 1e12 * min(q_delay) if q_delay else float("nan"),
        "q_delay_max_ps": 1e12 * max(q_delay) if q_delay else float("nan"),
        "clk_pin_ff": 1e15 * clock_pin,
        "clock_drive_mw": 1e3 * clock_pin * vdd ** 2 / PERIOD,
        "divider_start_rail_mv": 1e3 * start_distance,
    }


# START-UP WITH CLK HIGH AT THE OPERATING POINT

def startup_run(corner, header, netlist, vdd, folder):
    stop = 3e-9
    probes = ["v(clk_1g5)", "v(xdut.divide_a_master)", "v(xdut.divide_b_master)",
              "v(xdut.divide_retime_master)", "v(xdut.divide_a_slave)", "v(xdut.divide_b_slave)",
              "v(xdut.divide_retime_slave)"]
    name = f"startup_{corner}"
    spice.run(deck(header, netlist, vdd, "0 0", stop, probes, name, inverted=True), folder, name)
    time, columns = spice.wrdata_columns(folder / f"{name}.txt", len(probes))
    rises = crossings(time, columns[0], vdd / 2, True)
    periods = np.diff(rises)
    steady = np.all(np.abs(periods[1:] - 4 * PERIOD) < 5e-12) if len(periods) > 2 else False
    return {
        "inverted_start_first_word_clock_ns": 1e9 * rises[0] if len(rises) else float("nan"),
        "inverted_start_word_clocks": len(rises),
        "inverted_start_steady": int(steady),
        "inverted_start_rail_mv": 1e3 * min(min(wave[0], vdd - wave[0]) for wave in columns[1:]),
    }


# SET-UP AND HOLD OF THE FIRST FLIP-FLOP

# d toggles once a cycle, and its transition is stepped across the clk edge by 1 ps a cycle.
# A transition before the edge tests set-up and one after it tests hold, so one run gives both.
def window_run(corner, header, netlist, vdd, folder):
    sweep = list(np.round(np.arange(-70e-12, 50.5e-12, 1e-12), 14))
    # a quiet cycle between the passes flips the polarity of every offset
    offsets = sweep + [None] + sweep
    edges = clock_edges(FIRST_EDGE + PERIOD * (len(offsets) + 4))
    transitions, tests = [], []
    level = 0
    for k, offset in enumerate(offsets):
        edge = edges[k + 2]
        if offset is None:
            continue
        level = 1 - level
        transitions.append((edge + offset - EDGE / 2, level))
        tests.append((edge, offset, level if offset < 0 else 1 - level))
    wave = data_wave(transitions, vdd)
    stop = edges[len(offsets) + 3]
    probes = ["v(xdut.retimed)", "v(clk)"]
    name = f"window_{corner}"
    spice.run(deck(header, netlist, vdd, wave, stop, probes, name), folder, name)
    time, (retimed, clk) = spice.wrdata_columns(folder / f"{name}.txt", len(probes))

    half = vdd / 2
    changes = all_crossings(time, retimed, half)
    nominal = {}
    setup_fail, hold_fail = [], []
    for edge, offset, want in tests:
        sample = int(np.interp(edge + PERIOD * 0.9, time, retimed) > half)
        after = changes[(changes > edge) & (changes < edge + PERIOD * 0.9)]
        previous = int(np.interp(edge, time, retimed) > half)
        expected_count = 0 if want == previous else 1
        delay = after[0] - edge if len(after) else None
        if want not in nominal and delay is not None:
            nominal[want] = delay
        # a test fails on a wrong bit, a glitch or a clk-to-q push-out beyond 10%
        slow = delay is not None and delay > 1.1 * nominal[want]
        if sample != want or len(after) != expected_count or slow:
            (setup_fail if offset < 0 else hold_fail).append(offset)
    setup = -min(setup_fail) if setup_fail else 0.0
    hold = max(hold_fail) if hold_fail else 0.0
    return {"first_setup_ps": 1e12 * setup, "first_hold_ps": 1e12 * hold,
            "first_clk_to_q_ps": 1e12 * max(nominal.values())}


def print_figures(figures, suffix=""):
    for key, value in figures.items():
        print(f"{key}{suffix} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", nargs="*", default=["tt", "ss", "ff"])
    parser.add_argument("--window", nargs="*", default=["ss"])
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--folder", default="/tmp/deser4")
    args = parser.parse_args()

    signoff = corners.from_environment()
    if signoff:
        figures = prbs_run(signoff["corner"], signoff["header"], signoff["netlist"],
                           signoff["vdd"], signoff["dir"])
        for run in (startup_run, window_run):
            figures.update(run(signoff["corner"], signoff["header"], signoff["netlist"],
                               signoff["vdd"], signoff["dir"]))
        print_figures(figures)
        return

    netlist = (ROOT / "circuits" / "deser4.sp").read_text()
    folder = Path(args.folder)
    for corner in args.corner:
        vdd = corners.corner(corner)["vdd"]
        header = corners.header(corner, args.wscale)
        for run in (prbs_run, startup_run):
            print_figures(run(corner, header, netlist, vdd, folder), f"_{corner}")
    for corner in args.window:
        vdd = corners.corner(corner)["vdd"]
        header = corners.header(corner, args.wscale)
        print_figures(window_run(corner, header, netlist, vdd, folder), f"_{corner}")


if __name__ == "__main__":
    main()
