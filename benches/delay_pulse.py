#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import corners, spice  # noqa: E402
from rxlane.bench import (BIAS, CHANNELS, TX_START, code_levels, code_sources,  # noqa: E402
                          largest_step, supplies, transmitter)
from rxlane.measure import MeasurementError  # noqa: E402

BLOCKS = ("rx_term", "ctle_stage1", "ctle_stage2", "delay_buf", "summer", "slicer", "bias")
DELAY_CODES = (0, 1, 2, 3, 4)
BITS = 64
PULSE_BIT = 8
SETTLED_BITS = 6


# MEASUREMENT
def checked(time, pulse):
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.shape != pulse.shape or len(time) < 3:
        raise MeasurementError("pulse and time must be equal one-dimensional vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse))):
        raise MeasurementError("pulse holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    if pulse.max() <= 0:
        raise MeasurementError("the pulse has no positive peak")
    return time, pulse


def pulse_centre(time, pulse):
    """Midpoint of the two half-height crossings around the peak, and the peak height."""
    time, pulse = checked(time, pulse)
    top = int(np.argmax(pulse))
    height = pulse[top]
    half = height / 2
    before = np.nonzero(pulse[:top] < half)[0]
    after = np.nonzero(pulse[top:] < half)[0]
    if len(before) == 0 or len(after) == 0:
        raise MeasurementError("the pulse does not fall to half its height on both sides")
    low = before[-1]
    rise = np.interp(half, pulse[low:low + 2], time[low:low + 2])
    high = top + after[0]
    fall = np.interp(half, pulse[high - 1:high + 1][::-1], time[high - 1:high + 1][::-1])
    return (rise + fall) / 2, height


def edge_crossing(time, pulse, ui, resolution=0.02e-12):
    """Zero crossing of a lone rising transition, built from the single-bit pulse.

    The pulse is the answer to one bit of +1 over a zero level. Every bit from
    the pulse's own on is +1 and every bit before it -1, so the sum crosses zero
    where the lane's transitions cross, which is where the CDR locks.
    """
    time, pulse = checked(time, pulse)
    top = time[int(np.argmax(pulse))]
    grid = np.arange(max(top - 1.5 * ui, time[0]), top, resolution)
    count = int(np.ceil((time[-1] - time[0]) / ui)) + 1

    def shifted(offset):
        return np.interp(grid - offset, time, pulse, left=0.0, right=0.0)

    wave = sum(shifted(k * ui) for k in range(count)) - \
        sum(shifted(-k * ui) for k in range(1, count))
    rising = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    if len(rising) == 0:
        raise MeasurementError("the transition does not cross zero before the pulse peak")
    low = rising[-1]
    return float(np.interp(0.0, wave[low:low + 2], grid[low:low + 2]))


def step_figures(positions):
    """Steps between successive codes, their smallest and largest, and monotonicity.

    positions maps each delay code to a time and must hold every code from 0 up.
    """
    codes = sorted(positions)
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise MeasurementError(f"need positions for codes 0 to N, got {codes}")
    steps = np.diff([positions[code] for code in codes])
    return steps, float(steps.min()), float(steps.max()), bool(np.all(steps > 0))


# DECK
def front_end(levels):
    lines = [
        BIAS,
        "xterm inp inn vcm vdd 0 rx_term",
        "xctle1 inp inn c1p c1n ctle1 ctle0 vbn0 vdd 0 ctle_stage1",
        "xctle2 c1p c1n c2p c2n ctle1 ctle0 vbn1 vdd 0 ctle_stage2",
        "xdelay c2p c2n dbp dbn dly3 dly2 dly1 dly0 vbn2 vdd 0 delay_buf",
        "xsumeven dbp dbn 0 vdd sep sen tap4 tap3 tap2 tap1 tap0 vbn3 vdd 0 summer",
        "xsumodd dbp dbn vdd 0 sop son tap4 tap3 tap2 tap1 tap0 vbn4 vdd 0 summer",
    ]

    # slicer clocks held low, so that no kickback lands on the pulse
    for name, (plus, minus) in (("de", ("sep", "sen")), ("eo", ("sep", "sen")),
                                ("do", ("sop", "son")), ("ee", ("sop", "son"))):
        thresholds = " ".join(f"th{name}{k}" for k in range(6, -1, -1))
        lines.append(f"xs{name} {plus} {minus} 0 {thresholds} q{name} qb{name} vdd 0 slicer")
    for net in ("vcm", "c1p", "c1n", "c2p", "c2n", "dbp", "dbn", "sep", "sen", "sop", "son"):
        lines.append(f"cw_{net} {net} 0 {{0.15f*cscale*wscale}}")
    return "\n".join(lines + code_sources(levels, ("ctle", "dly", "tap", "th")))


def deck(library, vdd, ui, ctle, delay, step):
    symbols = np.zeros(BITS)
    symbols[PULSE_BIT] = 1
    stop = TX_START + BITS * ui
    body = "\n".join(transmitter(symbols, ui, "long") + supplies(vdd)) + "\n" + \
        front_end(code_levels(vdd, ctle, 0, 0, delay=delay))
    return (f"* single-bit pulse, ctle {ctle}, delay {delay}\n{library}\n.option klu\n{body}\n"
            f".control\ntran 0.5p {stop:.6e} 0 {step}\n"
            f"wrdata pulse.txt v(sep)-v(sen) v(dbp)-v(dbn)\n.endc\n.end\n")


def main():
    parser = argparse.ArgumentParser(
        description="Shift of the 12 Gb/s single-bit pulse against delay code, through the "
                    "long channel, termination, CTLE, delay buffer and summer.")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--wscale", type=float, default=None)
    parser.add_argument("--ctle", type=int, default=2)
    parser.add_argument("--rate", type=float, default=12.0, help="Gb/s")
    parser.add_argument("--out", help="folder for decks, logs and waveforms")
    args = parser.parse_args()

    environment = corners.from_environment()
    if environment is not None:
        library = environment["header"] + environment["netlist"]
        vdd, name, folder = environment["vdd"], environment["corner"], environment["dir"]
    else:
        if not args.out:
            parser.error("--out is needed outside signoff")
        library = corners.header(args.corner, args.wscale)
        for block in BLOCKS:
            library += (ROOT / "circuits" / f"{block}.sp").read_text()
        vdd, name, folder = corners.corner(args.corner)["vdd"], args.corner, Path(args.out)
    library += (ROOT / "channel" / f"{CHANNELS['long']}.sp").read_text()
    ui = 1e-9 / args.rate
    step = largest_step(name)

    centres, edges, heights = {}, {}, {}
    for delay in DELAY_CODES:
        where = Path(folder) / f"delay{delay}"
        spice.run(deck(library, vdd, ui, args.ctle, delay, step), where, "pulse")
        time, (summed, _) = spice.wrdata_columns(where / "pulse.txt", 2)
        quiet = time < TX_START + SETTLED_BITS * ui
        if not np.any(quiet):
            raise MeasurementError(f"{where}: no waveform before the pulse")
        pulse = summed - np.mean(summed[quiet])
        centres[delay], heights[delay] = pulse_centre(time, pulse)
        edges[delay] = edge_crossing(time, pulse, ui)
        print(f"delay {delay}: centre {centres[delay] * 1e12:8.2f} ps, "
              f"edge {edges[delay] * 1e12:8.2f} ps, peak {heights[delay] * 1e3:6.1f} mV",
              flush=True)

    for label, positions in (("pulse", centres), ("edge", edges)):
        steps, smallest, largest, monotonic = step_figures(positions)
        for code, value in enumerate(steps, start=1):
            print(f"{label}_step_code{code}_ps = {value * 1e12:.3f}")
        print(f"{label}_step_min_ps = {smallest * 1e12:.3f}")
        print(f"{label}_step_max_ps = {largest * 1e12:.3f}")
        print(f"{label}_monotonic = {int(monotonic)}")
    for delay in DELAY_CODES:
        print(f"pulse_peak_code{delay}_mv = {heights[delay] * 1e3:.2f}")
    print(f"pulse_peak_loss_db = {20 * np.log10(heights[0] / heights[DELAY_CODES[-1]]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, OSError) as failure:
        print(f"delay pulse bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
