#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxlane import codes, corners, spice  # noqa: E402
from rxlane.bench import BIAS, print_figures, supplies  # noqa: E402
from rxlane.measure import crossings  # noqa: E402

PERIOD = 1 / 6e9
PHASES = 8
EDGE = 20e-12
SOURCE_DELAY = 50e-12
LEAD_PERIODS = 9
CODE_PERIODS = 5
EDGE_SEPARATION = 16
LOAD_PINS = 6
STEP = 2e-12
BLOCKS = ("clk_inbuf", "pi", "cml2cmos", "bias")
BIAS_OUTPUTS = {"data": "vbn5", "edge": "vbn6"}   # as rx_lane feeds the interpolators


class BenchError(RuntimeError):
    pass


# MEASUREMENT

def last_edges(rising, start, periods):
    """The last two rising crossings of a window, which a code change cannot reach."""
    stop = start + periods * PERIOD
    found = rising[(rising >= stop - 3 * PERIOD) & (rising < stop)][-2:]
    if len(found) != 2 or abs(found[1] - found[0] - PERIOD) > 0.02 * PERIOD:
        raise BenchError(f"window at {start * 1e9:.3f} ns: output not periodic "
                         f"at its end ({len(found)} rising crossings)")
    return found


def window_instants(time, out, reference, vdd, starts, periods=CODE_PERIODS):
    """Delay of the last two rising crossings of out in every code window.

    Returns an array (codes, 2), each delay taken after the latest rising
    reference crossing and reduced to one period.
    """
    rising = crossings(time, out, vdd / 2, rising=True)
    references = crossings(time, reference, vdd / 2, rising=True)
    if len(rising) == 0 or len(references) == 0:
        raise BenchError("no rising crossing of the output or of ck0")
    delays = np.empty((len(starts), 2))
    for row, start in enumerate(starts):
        for column, edge in enumerate(last_edges(rising, start, periods)):
            earlier = references[references <= edge]
            if len(earlier) == 0:
                raise BenchError("output crossing ahead of the first ck0 edge")
            delays[row, column] = (edge - earlier[-1]) % PERIOD
    return delays


def unwrap_degrees(delays, period=PERIOD):
    """Phase of each code in degrees, unwrapped along the code order."""
    phase = np.asarray(delays, dtype=float) / period * 360.0
    if phase.ndim != 1 or len(phase) < 2:
        raise BenchError("need the phase of at least two codes")
    steps = (np.diff(phase) + 180.0) % 360.0 - 180.0
    return np.concatenate(([phase[0]], phase[0] + np.cumsum(steps)))


def linearity(phase):
    """codes_per_turn, INL and DNL of a full turn of codes, all in degrees.

    The closing step from the last code back to the first is counted, so the
    turn count is an integer. INL is measured against a line of slope
    360/len(phase) degrees with its offset chosen to minimise the worst error.
    """
    phase = np.asarray(phase, dtype=float)
    count = len(phase)
    lsb = 360.0 / count
    closing = (phase[0] - phase[-1] + 180.0) % 360.0 - 180.0
    turns = int(round((phase[-1] - phase[0] + closing) / 360.0))
    per_turn = count / turns if turns else 0.0
    error = phase - lsb * np.arange(count)
    inl = (error.max() - error.min()) / 2
    steps = np.append(np.diff(phase), closing)
    dnl = steps / lsb - 1.0
    return {"codes_per_turn": per_turn, "inl_deg": inl,
            "dnl_min_lsb": dnl.min(), "dnl_max_lsb": dnl.max(),
            "monotonic": int(np.all(steps > 0))}


def duty_cycles(time, wave, level, starts, periods=CODE_PERIODS):
    """High time over period between the last two rising crossings of each window."""
    rising = crossings(time, wave, level, rising=True)
    falling = crossings(time, wave, level, rising=False)
    duties = []
    for start in starts:
        first, second = last_edges(rising, start, periods)
        fall = falling[(falling > first) & (falling < second)]
        if len(fall) != 1:
            raise BenchError(f"window at {start * 1e9:.3f} ns: incomplete period")
        duties.append((fall[0] - first) / (second - first))
    return np.array(duties)


def window_swing(time, wave, starts, periods=CODE_PERIODS):
    """Peak-to-peak value of the last period of every window."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or not np.all(np.isfinite(wave)):
        raise BenchError("swing wave missing, garbled or not on the time axis")
    swings = []
    for start in starts:
        low = start + (periods - 1) * PERIOD
        inside = (time >= low) & (time < low + PERIOD)
        if np.count_nonzero(inside) < 10 or time[inside][-1] < low + 0.9 * PERIOD:
            raise BenchError(f"window at {start * 1e9:.3f} ns: too few points")
        swings.append(np.ptp(wave[inside]))
    return np.array(swings)


def swing_figures(time, data_wave, edge_wave, starts, periods=CODE_PERIODS):
    """Smallest and largest differential swing into cml2cmos, both interpolators, every code."""
    swings = np.concatenate((window_swing(time, data_wave, starts, periods),
                             window_swing(time, edge_wave, starts, periods)))
    return {"swing_min_vppd": swings.min(), "swing_max_vppd": swings.max()}


def edge_times(time, wave, vdd, start, stop):
    """Mean 10-90% rise and fall times inside [start, stop)."""
    inside = (time >= start) & (time < stop)
    t, v = time[inside], wave[inside]
    low, high = 0.1 * vdd, 0.9 * vdd
    rise_low = crossings(t, v, low, True)
    rise_high = crossings(t, v, high, True)
    fall_high = crossings(t, v, high, False)
    fall_low = crossings(t, v, low, False)
    rise = [rise_high[rise_high > x][0] - x for x in rise_low if np.any(rise_high > x)]
    fall = [fall_low[fall_low > x][0] - x for x in fall_high if np.any(fall_low > x)]
    if not rise or not fall:
        raise BenchError("no complete edge on the buffered phase")
    return float(np.mean(rise)), float(np.mean(fall))


# DECK

def code_plan(count=64, first=0):
    data = [(first + k) % codes.PI_CODES for k in range(count)]
    edge = [(c + EDGE_SEPARATION) % codes.PI_CODES for c in data]
    return data, edge


def window_starts(count):
    lead = SOURCE_DELAY + LEAD_PERIODS * PERIOD
    return lead + CODE_PERIODS * PERIOD * np.arange(count)


def bit_sources(prefix, code_list, starts, vdd):
    """PWL sources, each through 1 kOhm, for one interpolator's control bits."""
    names = ([f"sela{k}" for k in range(3, -1, -1)]
             + [f"selb{k}" for k in range(3, -1, -1)]
             + [f"wb{k}" for k in range(7, -1, -1)])
    levels = [sum(map(list, codes.pi_bits(c)), []) for c in code_list]
    lines = []
    for column, name in enumerate(names):
        points = [(0.0, levels[0][column])]
        for row in range(1, len(code_list)):
            if levels[row][column] != levels[row - 1][column]:
                points.append((starts[row], levels[row - 1][column]))
                points.append((starts[row] + EDGE, levels[row][column]))
        pwl = " ".join(f"{t * 1e12:.3f}p {value * vdd:.4f}" for t, value in points)
        lines.append(f"V{prefix}{name} {prefix}{name}_src 0 PWL({pwl})")
        lines.append(f"R{prefix}{name} {prefix}{name}_src {prefix}{name} {{1k*rscale}}")
    return lines


def pi_pins(prefix):
    bits = ([f"{prefix}sela{k}" for k in range(3, -1, -1)]
            + [f"{prefix}selb{k}" for k in range(3, -1, -1)]
            + [f"{prefix}wb{k}" for k in range(7, -1, -1)])
    return " ".join(f"ck{k}" for k in range(7, -1, -1)) + " " + " ".join(bits)


def deck(header, netlist, vdd, code_count=64, first=0):
    data, edge = code_plan(code_count, first)
    starts = window_starts(code_count)
    stop = starts[-1] + CODE_PERIODS * PERIOD
    lines = ["* pi bench: eight phases, clk_inbuf, data and edge interpolators, cml2cmos",
             header, netlist]

    lines.append("* SUPPLIES")
    for name in ("inbuf", "pidata", "piedge", "cmosdata", "cmosedge"):
        lines.append(f"Vdd{name} vdd{name} 0 {{vdd}}")

    lines.append("* BENCH PHASES")
    high = PERIOD / 2 - EDGE
    for k in range(PHASES):
        if k < 4:
            shape = f"0 {{vdd}} {(SOURCE_DELAY + k * PERIOD / 8) * 1e12:.4f}p"
        else:
            shape = f"{{vdd}} 0 {(SOURCE_DELAY + (k - 4) * PERIOD / 8) * 1e12:.4f}p"
        lines.append(f"Vck{k} cksrc{k} 0 PULSE({shape} {EDGE * 1e12:.1f}p {EDGE * 1e12:.1f}p "
                     f"{high * 1e12:.4f}p {PERIOD * 1e12:.4f}p)")
        lines.append(f"Rck{k} cksrc{k} ckin{k} 50")
        lines.append(f"Xinbuf{k} ckin{k} ck{k} vddinbuf 0 clk_inbuf")

    lines.append("* BIAS")
    lines += supplies(vdd)
    lines.append(BIAS)
    for net in BIAS_OUTPUTS.values():
        lines.append(f"Cw_{net} {net} 0 {{0.15f*cscale*wscale}}")

    lines.append("* CODES")
    lines += bit_sources("d", data, starts, vdd)
    lines += bit_sources("e", edge, starts, vdd)

    lines.append("* INTERPOLATORS AND CONVERTERS")
    load = f"{{{LOAD_PINS}*(4f+0.15f*wscale)*cscale}}"
    for path, prefix in (("data", "d"), ("edge", "e")):
        lines.append(f"Xpi{path} {pi_pins(prefix)} {prefix}outp {prefix}outn {BIAS_OUTPUTS[path]} "
                     f"vddpi{path} 0 pi")
        lines.append(f"Xcmos{path} {prefix}outp {prefix}outn {prefix}ck {prefix}ckb "
                     f"vddcmos{path} 0 cml2cmos")
        lines.append(f"Cload{prefix}ck {prefix}ck 0 {load}")
        lines.append(f"Cload{prefix}ckb {prefix}ckb 0 {load}")

    lines += [
        ".control",
        f"tran {STEP * 1e12:.2f}p {stop * 1e12:.3f}p 0 {STEP * 1e12:.2f}p",
        "wrdata pi_waves.txt v(cksrc0) v(ck0) v(dck) v(dckb) v(eck) "
        "v(doutp)-v(doutn) v(eoutp)-v(eoutn) "
        "i(vddinbuf) i(vddpidata) i(vddpiedge) i(vddcmosdata)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", data, edge, starts, stop


def local_netlist():
    return "".join((ROOT / "circuits" / f"{block}.sp").read_text() for block in BLOCKS)


# RUN

def measure(folder, vdd, data, edge, starts, stop):
    time, (source, buffered, out, outb, out_edge, swing_data, swing_edge,
           i_inbuf, i_pi, i_pi_edge, i_cmos) = spice.wrdata_columns(folder / "pi_waves.txt", 11)
    figures = {}

    delays = window_instants(time, out, source, vdd, starts)
    settle = np.abs((delays[:, 1] - delays[:, 0] + PERIOD / 2) % PERIOD - PERIOD / 2)
    order = np.argsort(data)
    phase = unwrap_degrees(delays[order, 1])
    figures.update(linearity(phase))

    edge_delays = window_instants(time, out_edge, source, vdd, starts)
    edge_order = np.argsort(edge)
    edge_figures = linearity(unwrap_degrees(edge_delays[edge_order, 1]))
    figures["inl_data_deg"] = figures["inl_deg"]
    figures["inl_edge_deg"] = edge_figures["inl_deg"]
    figures["codes_per_turn_edge"] = edge_figures["codes_per_turn"]
    figures["inl_deg"] = max(figures["inl_deg"], edge_figures["inl_deg"])
    figures["codes_per_turn"] = (figures["codes_per_turn"]
                                 if figures["codes_per_turn"] == edge_figures["codes_per_turn"]
                                 else 0.0)
    figures["settle_ps"] = settle.max() * 1e12

    figures.update(swing_figures(time, swing_data, swing_edge, starts))

    duty = np.concatenate((duty_cycles(time, out, vdd / 2, starts),
                           duty_cycles(time, outb, vdd / 2, starts)))
    figures["duty_min_pct"] = 100 * duty.min()
    figures["duty_max_pct"] = 100 * duty.max()

    lead = starts[0] - 4 * PERIOD
    figures["inbuf_rise_ps"], figures["inbuf_fall_ps"] = (
        1e12 * x for x in edge_times(time, buffered, vdd, lead, starts[0]))
    figures["out_rise_ps"], figures["out_fall_ps"] = (
        1e12 * x for x in edge_times(time, out, vdd, lead, starts[0]))

    span = (time >= starts[0]) & (time <= stop)

    def supply_ma(current):
        return -np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0]) * 1e3

    figures["current_pi_data_ma"] = supply_ma(i_pi)
    figures["current_pi_edge_ma"] = supply_ma(i_pi_edge)
    figures["power_inbuf_mw"] = vdd * supply_ma(i_inbuf)
    figures["power_pi_mw"] = vdd * supply_ma(i_pi)
    figures["power_cml2cmos_mw"] = vdd * supply_ma(i_cmos)

    table = np.column_stack((np.sort(data), phase / 360.0 * PERIOD * 1e12))
    return figures, table


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def run(folder, header, netlist, vdd, code_count):
    if not re.search(r"(?im)^\.subckt\s+bias\s", netlist):
        raise BenchError("the netlist holds no bias block, which feeds the interpolators as in the lane")
    text, data, edge, starts, stop = deck(header, netlist, vdd, code_count)
    before = cpu_seconds()
    spice.run(text, folder, "pi")
    cpu = cpu_seconds() - before
    figures, table = measure(folder, vdd, data, edge, starts, stop)
    figures["cpu_s"] = cpu
    return figures, table


def main():
    parser = argparse.ArgumentParser(description="interpolator bench")
    parser.add_argument("--corner", action="append", choices=("tt", "ss", "ff"))
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--codes", type=int, default=codes.PI_CODES)
    parser.add_argument("--folder", type=Path, help="run folder, one subfolder a corner")
    args = parser.parse_args()

    signoff = corners.from_environment()
    if signoff:
        jobs = [(signoff["corner"], signoff["dir"], signoff["header"],
                 signoff["netlist"], signoff["vdd"])]
    else:
        if args.folder is None:
            parser.error("--folder is needed outside signoff")
        jobs = []
        for name in args.corner or ["tt"]:
            entry = corners.corner(name, args.wscale)
            jobs.append((name, args.folder / name, corners.header(name, args.wscale),
                         local_netlist(), entry["vdd"]))

    for name, folder, header, netlist, vdd in jobs:
        try:
            figures, table = run(Path(folder), header, netlist, vdd, args.codes)
        except (spice.SimulationError, BenchError) as error:
            print(f"pi bench failed at {name}: {error}", file=sys.stderr)
            return 1
        np.savetxt(Path(folder) / "code_instants_ps.txt", table, fmt=["%d", "%.3f"],
                   header="code instant_ps")
        print_figures(figures, name if len(jobs) > 1 else None)
    return 0


if __name__ == "__main__":
    sys.exit(main())
