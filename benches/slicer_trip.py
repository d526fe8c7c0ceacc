#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rxlane import corners, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 166.667e-12
LEAD = 8                                   # cycles before the ramp starts
CODES = [-63, -62, -48, -32, -31, -16, -8, -4, -1, 0, 1, 4, 8, 15, 16, 31, 32, 48, 62, 63]
COARSE = (4e-3, 0.5e-3)                    # half window and step a cycle, V
FINE = (0.4e-3, 0.1e-3)
SUMMER_COMMON_MODE = 0.80                 # summer output over vdd, tails fed from the bias block


def code_levels(code):
    magnitude = abs(code)
    bits = {6: int(code < 0)}
    for k in range(6):
        bits[k] = (magnitude >> k) & 1
    return bits


def deck(header, netlist, code, start, step, cycles, cm, timestep):
    bits = code_levels(code)
    ramp_begin = LEAD * PERIOD + PERIOD / 2
    ramp_end = ramp_begin + cycles * PERIOD
    stop = ramp_end + PERIOD
    low, high = start, start + cycles * step
    code_lines = "\n".join(
        f"Vthr{k} thr{k}_source 0 {{{bits[k]}*vdd}}\nRthr{k} thr{k}_source thr{k} 1k"
        for k in range(6, -1, -1))
    return f"""slicer trip point, code {code}
{header}
{netlist}
.option method=gear reltol=1e-4

* SUPPLY
Vslicer vdd 0 {{vdd}}

* CLOCK
Vclk clk_source 0 pulse(0 {{vdd}} {PERIOD / 2:.6e} 18p 18p {PERIOD / 2 - 18e-12:.6e} {PERIOD:.6e})
Rclk clk_source clk 50

* RAMP
* The differential input is held, then rises by one step a clock cycle.
Vinp inp_source 0 pwl(0 {cm + low / 2:.6f} {ramp_begin:.6e} {cm + low / 2:.6f} {ramp_end:.6e} {cm + high / 2:.6f})
Vinn inn_source 0 pwl(0 {cm - low / 2:.6f} {ramp_begin:.6e} {cm - low / 2:.6f} {ramp_end:.6e} {cm - high / 2:.6f})
Rinp inp_source inp 50
Rinn inn_source inn 50

* CODE
{code_lines}

* DEVICE UNDER TEST AND LOAD
Xslicer inp inn clk thr6 thr5 thr4 thr3 thr2 thr1 thr0 q qb vdd 0 slicer
Cq q 0 {{2f*cscale}}
Cqb qb 0 {{2f*cscale}}
Cq_wire q 0 {{0.15f*cscale*wscale}}
Cqb_wire qb 0 {{0.15f*cscale*wscale}}

.control
tran {timestep} {stop:.6e}
wrdata trip.txt v(q) v(qb) v(clk)
.endc
.end
"""


def decisions(folder, cycles):
    time, (q, qb, clk) = spice.wrdata_columns(Path(folder) / "trip.txt", 3)
    vdd = np.max(clk)
    result = []
    for k in range(cycles + 1):
        edge = (LEAD + k + 1) * PERIOD
        sample = edge + PERIOD / 2 - 10e-12
        qs = np.interp(sample, time, q)
        qbs = np.interp(sample, time, qb)
        if abs(qs - qbs) < 0.5 * vdd:
            raise spice.SimulationError(f"{folder}: no clear decision at {sample * 1e9:.3f} ns")
        result.append(qs > qbs)
    return np.array(result)


def ramp(header, netlist, code, centre, window, folder, cm, timestep):
    half, step = window
    cycles = int(round(2 * half / step))
    start = centre - half
    scale = 1

    # A window that misses the trip is followed by one twice as wide, centred on the end nearer the
    # trip. Windows that only touch can alternate forever, because the first decisions of a run sit
    # slightly off the settled trip. The bracketed trip is then ramped again at the normal step.
    while True:
        width = 2 * half * scale
        spice.run(deck(header, netlist, code, start, step * scale, cycles, cm, timestep),
                  folder, "trip")
        ones = decisions(folder, cycles)
        if not ones[0] and ones[-1]:
            if scale == 1:
                break
            start = start + (int(np.sum(~ones)) - 0.5) * step * scale - half
            scale = 1
        else:
            if scale >= 256:
                raise spice.SimulationError(f"{folder}: no trip found near {centre * 1e3:.1f} mV")
            centre = start if ones[0] else start + width
            scale *= 2
            start = centre - half * scale

    # The input at edge k is start + k*step. Counting the zeros puts the trip at the 50% point even
    # if decisions alternate near it, and the band from the first one to the last zero is kept.
    zeros = int(np.sum(~ones))
    band = (len(ones) - 1 - int(np.argmax(ones[::-1] == 0)) - int(np.argmax(ones))) * step
    return start + (zeros - 0.5) * step, max(band, 0.0)


def sweep(corner_name, header, netlist, folder, codes, cm, timestep):
    trips = {}
    bands = {}
    vdd = float(re.search(r"\.param vdd=([0-9.]+)", header).group(1))
    if cm is None:
        cm = SUMMER_COMMON_MODE * vdd
    order = [0, 63, -63] + sorted((c for c in codes if c not in (0, 63, -63)), key=abs)
    for code in order:
        known = sorted(trips)
        if len(known) >= 3:
            centre = float(np.interp(code, known, [trips[c] for c in known]))
        else:
            centre = trips.get(0, 0.0) + code * 5.4e-3 * vdd
        where = Path(folder) / corner_name / f"code{code:+03d}"
        coarse, _ = ramp(header, netlist, code, centre, COARSE, where, cm, timestep)
        trips[code], bands[code] = ramp(header, netlist, code, coarse, FINE, where, cm, timestep)
        print(f"{corner_name} code {code:+3d}: trip {trips[code] * 1e3:8.3f} mV", flush=True)
    return trips, bands


def figures(trips):
    codes = sorted(trips)
    zero = trips[0]
    reach = min(trips[63] - zero, zero - trips[-63])
    steps = []
    for a, b in zip(codes, codes[1:]):
        steps.append((a, b, (trips[b] - trips[a]) / (b - a)))
    largest = max(step for _, _, step in steps)
    monotonic = all(step > 0 for _, _, step in steps)
    return reach, largest, monotonic, steps


def main():
    parser = argparse.ArgumentParser(
        description="Slicer threshold against code, from slow input ramps clocked at 6 GHz.")
    parser.add_argument("--corner", action="append", help="tt, ss or ff (default: all three)")
    parser.add_argument("--out", help="folder for decks, logs and waveforms")
    parser.add_argument("--cm", type=float, help="input common mode, V (default 0.80*vdd)")
    parser.add_argument("--timestep", default="0.5p")
    parser.add_argument("--codes", help="comma-separated signed codes")
    args = parser.parse_args()
    codes = [int(c) for c in args.codes.split(",")] if args.codes else CODES
    for needed in (-63, 0, 63):
        if needed not in codes:
            codes.append(needed)

    signoff = corners.from_environment()
    if signoff:
        runs = [(signoff["corner"], signoff["header"], signoff["netlist"], signoff["dir"])]
    else:
        if not args.out:
            parser.error("--out is needed outside signoff")
        netlist = (ROOT / "circuits" / "slicer.sp").read_text()
        runs = [(name, corners.header(name), netlist, Path(args.out))
                for name in (args.corner or ["tt", "ss", "ff"])]

    for name, header, netlist, folder in runs:
        trips, bands = sweep(name, header, netlist, folder, codes, args.cm, args.timestep)
        reach, largest, monotonic, steps = figures(trips)

        # STEP TABLE
        print(f"\n{name}: trip points and steps (a span wider than one code gives its average step)")
        print(f"{'code':>5} {'trip_mv':>9}")
        for code in sorted(trips):
            print(f"{code:+5d} {trips[code] * 1e3:9.3f}")
        print(f"{'from':>5} {'to':>5} {'step_mv':>8}")
        for a, b, step in steps:
            print(f"{a:+5d} {b:+5d} {step * 1e3:8.3f}")

        suffix = "" if signoff else f"_{name}"
        print(f"trim_range_mv{suffix} = {reach * 1e3:.2f}")
        print(f"trim_step_mv{suffix} = {largest * 1e3:.3f}")
        print(f"reach_positive_mv{suffix} = {(trips[63] - trips[0]) * 1e3:.2f}")
        print(f"reach_negative_mv{suffix} = {(trips[0] - trips[-63]) * 1e3:.2f}")
        print(f"offset_code0_mv{suffix} = {trips[0] * 1e3:.3f}")
        print(f"monotonic{suffix} = {int(monotonic)}")
        print(f"decision_band_mv{suffix} = {max(bands.values()) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        sys.exit(f"simulation failed: {error}")
