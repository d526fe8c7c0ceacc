#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import corners, measure, prbs, spice  # noqa: E402
from rxlane.bench import (CHANNELS, CLOCK_RAMP, LANE_BLOCKS, SOLVER_OPTIONS, TX_START,  # noqa: E402
                          process_cpu_seconds,
                          clock_sources, code_levels, lane_instance, lane_supplies, largest_step,
                          transmitter)

UI = 1 / 12e9
STOP = 2e-9
SEED = 0x5A
# mid-range codes, so that no block sits at the end of its range
CTLE, TAP, PI_CODE = 2, 16, 8


def header(corner, temp, wscale):
    text = corners.header(corner, wscale)
    if temp is not None:
        text = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
    return text


def library(environment, corner, temp, wscale, channel):
    if environment is not None:
        text = environment["header"] + environment["netlist"]
        missing = [block for block in LANE_BLOCKS
                   if not re.search(rf"(?im)^\.subckt\s+{block}\s", text)]
        if missing:
            raise spice.SimulationError("netlist lacks " + ", ".join(missing))
    else:
        text = header(corner, temp, wscale)
        for block in LANE_BLOCKS:
            text += (ROOT / "circuits" / f"{block}.sp").read_text()
    text += (ROOT / "circuits" / "rx_lane.sp").read_text()
    text += (ROOT / "channel" / f"{CHANNELS[channel]}.sp").read_text()
    return text


def lane_deck(text, vdd, channel, step=largest_step("tt")):
    """The whole lane with the reset held low through the operating point."""
    bits = prbs.prbs(7, int(np.ceil((STOP - TX_START) / UI)) + 2, SEED)
    levels = code_levels(vdd, CTLE, TAP, PI_CODE)
    lines = (transmitter(2.0 * bits - 1, UI, channel) + lane_supplies(vdd)
             + clock_sources(vdd, UI, ramp=CLOCK_RAMP))
    lines += lane_instance(levels, vdd)
    control = ("op\n"
               "print i(vdd_lane) > op.txt\n"
               f"tran 0.5p {STOP:.4e} 0 {step}\n"
               "wrdata tran.txt i(vdd_lane) v(clk_1g5)")
    # With plain klu the transient at ff and 85 C fell to femtosecond steps on the
    # tracking bias; the lane's first setting ran all four corners (converter note).
    return (f"* whole lane operating point and transient\n{text}\n.option {SOLVER_OPTIONS[0]}\n"
            + "\n".join(lines) + f"\n.control\n{control}\n.endc\n.end\n")


def op_current(path):
    values = [float(line.split("=")[1]) for line in Path(path).read_text().splitlines()
              if "=" in line]
    if len(values) != 1:
        raise spice.SimulationError(f"{path}: operating point current not printed")
    return values[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=None, help="C, in place of the corner's own")
    parser.add_argument("--wscale", type=float, default=None)
    parser.add_argument("--channel", choices=sorted(CHANNELS), default="long")
    parser.add_argument("--work", default=None)
    args = parser.parse_args()

    environment = corners.from_environment()
    if environment is not None:
        vdd = environment["vdd"]
        corner = environment["corner"]
        work = environment["dir"] / "lane_op"
    else:
        vdd = corners.corner(args.corner)["vdd"]
        corner = args.corner
        temp = args.temp if args.temp is not None else corners.corner(args.corner)["temp"]
        work = Path(args.work or ROOT / "build" / "lane_op" / f"{args.corner}_{temp:g}")

    try:
        text = library(environment, args.corner, args.temp, args.wscale, args.channel)
        spice.run(lane_deck(text, vdd, args.channel, largest_step(corner)), work,
                  "lane_op")
        op_supply = -op_current(work / "op.txt")
        time, (current, word_clock) = spice.wrdata_columns(work / "tran.txt", 2)
        if time[-1] < STOP * 0.999:
            raise spice.SimulationError(f"transient stopped at {time[-1] * 1e9:.3f} ns")
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"lane_op failed: {failure}", file=sys.stderr)
        print("op_ok = 0")
        sys.exit(1)

    # running supply over the last nanosecond, with the word clock going
    late = time >= STOP - 1e-9
    supply = -np.trapezoid(current[late], time[late]) / (time[late][-1] - time[late][0])
    edges = measure.crossings(time, word_clock, vdd / 2, rising=True)
    print("op_ok = 1")
    print(f"supply_ma = {supply * 1e3:.3f}")
    print(f"op_supply_ma = {op_supply * 1e3:.3f}")
    print(f"word_clock_edges = {len(edges)}")
    print(f"lane_op_cpu_s = {process_cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
