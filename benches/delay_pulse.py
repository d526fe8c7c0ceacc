#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import bench, corners, prbs, spice  # noqa: E402
from rxlane.bench import (BIAS, CHANNELS, TX_START, code_levels, code_sources,  # noqa: E402
                          largest_step, supplies, transmitter)
from rxlane.measure import MeasurementError, saturation_margins  # noqa: E402

BLOCKS = ("rx_term", "ctle_stage1", "ctle_stage2", "delay_buf", "summer", "slicer", "bias")
DELAY_CODES = (0, 1, 2, 3, 4)
# The logic trains CTLE code 2 or 3 on the 16 dB channel, so the pulses run at both and
# the rows take the worse.
CTLE_CODES = (2, 3)
BITS = 64
PULSE_BIT = 8
SETTLED_BITS = 6

# Trapezoidal integration stalled the pulse at delay code 1 (25 Newton iterations a
# step, short of 1 ns after 5 minutes), so the decks use Gear, which takes 2.
OPTIONS = ".option klu method=gear"

# SMALL SIGNAL
AC_SWEEP = "ac dec 40 100meg 100g"
NYQUIST = 6e9

# LARGE SIGNAL
# PRBS7 at the transmitter's full swing through each channel at the CTLE code the
# logic trains there. The short channel at code 0 puts the largest swing on the buffer.
LARGE_CODES = {"long": 2, "short": 0}
LARGE_DELAY_CODE = 4
LARGE_BITS = 127
LARGE_SEED = 0x5A
WARM_BITS = 8
TAILS = {"stage1": ("ntailp1", "ntailn1"), "stage2": ("ntailp2", "ntailn2")}
TAIL_DRAINS = {"ntailp1": "sp1", "ntailn1": "sn1", "ntailp2": "sp2", "ntailn2": "sn2"}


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


def worst_steps(positions):
    """Smallest and largest step and monotonicity over several CTLE codes.

    positions maps each CTLE code to the positions of its delay codes, all of one set.
    """
    if not positions:
        raise MeasurementError("no CTLE code to judge")
    sets = {ctle: sorted(found) for ctle, found in positions.items()}
    if len({tuple(codes) for codes in sets.values()}) != 1:
        raise MeasurementError(f"the CTLE codes hold different delay codes: {sets}")
    figures = {ctle: step_figures(found)[1:] for ctle, found in positions.items()}
    return (min(found[0] for found in figures.values()),
            max(found[1] for found in figures.values()),
            all(found[2] for found in figures.values()))


def ac_figures(frequency, gain, at=NYQUIST):
    """Gain at the lowest frequency, the -3 dB bandwidth and the loss at `at` in dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise MeasurementError("gain and frequency must be equal one-dimensional vectors")
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
        raise MeasurementError("a gain is not finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must increase")
    if not frequency[0] < at <= frequency[-1]:
        raise MeasurementError(f"{at / 1e9:g} GHz lies outside the sweep")
    decibel = 20 * np.log10(gain)
    logarithm = np.log(frequency)
    corner = decibel[0] - 10 * np.log10(2)
    below = np.nonzero(decibel < corner)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("the gain does not fall by 3 dB inside the sweep")
    high = below[0]
    bandwidth = np.exp(np.interp(corner, decibel[high - 1:high + 1][::-1],
                                 logarithm[high - 1:high + 1][::-1]))
    return {"gain_dc": float(gain[0]),
            "bandwidth_ghz": float(bandwidth / 1e9),
            "loss_db": float(decibel[0] - np.interp(np.log(at), logarithm, decibel))}


def tail_margin(vds, vdsat):
    """Smallest drain voltage over the saturation voltage, at the simulator's own points."""
    return float(np.min(saturation_margins(vds, vdsat)))


def read_printed(log, keys):
    """The values that a deck echoed as `key = value`, every key exactly once."""
    found = {}
    for line in log.splitlines():
        key, equals, value = line.partition(" = ")
        key = key.strip()
        if not equals or key not in keys:
            continue
        if key in found:
            raise MeasurementError(f"{key} printed twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise MeasurementError(f"{key} printed as {value.strip()!r}") from None
        if not np.isfinite(found[key]):
            raise MeasurementError(f"{key} printed as {value.strip()!r}")
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return found


# DECKS
def with_wire_scale(library, wscale):
    """The library with its wire-load scale set to wscale.

    signoff's header sets wscale as a parameter, and $SIGNOFF_WSCALE names it too.
    A header without it gets one, and a header that disagrees is refused.
    """
    values = re.findall(r"(?im)^\s*\.param\s+wscale\s*=\s*(\S+)\s*$", library)
    if not values:
        return f"{library}\n.param wscale={wscale:g}\n"
    try:
        written = [float(value) for value in values]
    except ValueError:
        raise MeasurementError(f"wscale written as {values}") from None
    if any(value != wscale for value in written):
        raise MeasurementError(f"the header sets wscale to {values}, the environment {wscale:g}")
    return library


def front_end(levels, buffer_supply="vdd"):
    lines = [
        BIAS,
        "xterm inp inn vcm vdd 0 rx_term",
        "xctle1 inp inn c1p c1n ctle1 ctle0 vbn0 vdd 0 ctle_stage1",
        "xctle2 c1p c1n c2p c2n ctle1 ctle0 vbn1 vdd 0 ctle_stage2",
        f"xdelay c2p c2n dbp dbn dly3 dly2 dly1 dly0 vbn2 {buffer_supply} 0 delay_buf",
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


def pulse_deck(library, vdd, ui, ctle, delay, step):
    symbols = np.zeros(BITS)
    symbols[PULSE_BIT] = 1
    stop = TX_START + BITS * ui
    body = "\n".join(transmitter(symbols, ui, "long") + supplies(vdd)) + "\n" + \
        front_end(code_levels(vdd, ctle, 0, 0, delay=delay))
    return (f"* single-bit pulse, ctle {ctle}, delay {delay}\n{library}\n{OPTIONS}\n{body}\n"
            f".control\ntran 0.5p {stop:.6e} 0 {step}\n"
            f"wrdata pulse.txt v(sep)-v(sen) v(dbp)-v(dbn)\n.endc\n.end\n")


def operating_values():
    """Names and ngspice expressions of the quiescent figures."""
    values = {"output_cm_v": "(v(dbp)+v(dbn))/2",
              "input_cm_v": "(v(c2p)+v(c2n))/2",
              "middle_cm_v": "(v(xdelay.midp)+v(xdelay.midn))/2",
              "supply_ma": "1000*i(vbuffer)"}
    for tail, drain in TAIL_DRAINS.items():
        values[f"{tail}_vds_v"] = f"v(xdelay.{drain})"
        values[f"{tail}_vdsat_v"] = f"@n.xdelay.{tail}[vdssat]"
    return values


def small_signal_deck(library, vdd, ctle):
    """Operating point at code 0, then the gain of each stage at every code."""
    sources = transmitter(np.zeros(1), 1e-10, "long")
    sources[0] += " ac 0.5"
    sources[1] += " ac -0.5"
    body = sources + supplies(vdd) + ["vbuffer vdd vdd_buffer 0"]
    body.append(front_end(code_levels(vdd, ctle, 0, 0, delay=0), "vdd_buffer"))
    control = ["op"]
    for key, expression in operating_values().items():
        control += [f"let {key} = {expression}", f'echo "{key} = $&{key}"']
    for delay in DELAY_CODES:
        levels = code_levels(vdd, ctle, 0, 0, delay=delay)
        control += [f"alter vc_{pin} dc {levels[pin]}" for pin in sorted(levels)
                    if pin.startswith("dly")]
        control += [AC_SWEEP,
                    "let input = v(c2p)-v(c2n)",
                    "let middle = v(xdelay.midp)-v(xdelay.midn)",
                    "let output = v(dbp)-v(dbn)",
                    "let buffer = mag(output/input)",
                    "let first = mag(middle/input)",
                    "let second = mag(output/middle)",
                    f"wrdata ac{delay}.txt buffer first second"]
    return (f"* delay buffer operating point and gain, ctle {ctle}\n{library}\n{OPTIONS}\n"
            + "\n".join(body) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


def large_signal_deck(library, vdd, ui, channel, step):
    """PRBS7 at full swing through one channel, with every tail's drain and vdssat."""
    from channel.channel import delay as channel_delay
    warm = int(np.ceil(channel_delay(channel) / ui)) + WARM_BITS
    symbols = 2.0 * prbs.prbs(7, warm + LARGE_BITS, LARGE_SEED) - 1
    stop = TX_START + len(symbols) * ui
    body = "\n".join(transmitter(symbols, ui, channel) + supplies(vdd)) + "\n" + \
        front_end(code_levels(vdd, LARGE_CODES[channel], 0, 0, delay=LARGE_DELAY_CODE))
    probes = []
    for tail, drain in TAIL_DRAINS.items():
        probes += [f"v(xdelay.{drain})", f"@n.xdelay.{tail}[vdssat]"]
    saved = [f"xdelay.{drain}" for drain in TAIL_DRAINS.values()]
    saved += [f"@n.xdelay.{tail}[vdssat]" for tail in TAIL_DRAINS]
    return (f"* delay buffer tails under PRBS7, {channel} channel\n{library}\n{OPTIONS}\n"
            f"{body}\n.control\nsave {' '.join(saved)}\n"
            f"tran 0.5p {stop:.6e} 0 {step}\nwrdata tails.txt {' '.join(probes)}\n"
            ".endc\n.end\n"), \
        TX_START + warm * ui


# MEASUREMENT RUNS
def pulse_positions(library, vdd, ui, ctle, delay, step, folder):
    where = Path(folder) / f"ctle{ctle}" / f"delay{delay}"
    spice.run(pulse_deck(library, vdd, ui, ctle, delay, step), where, "pulse")
    time, (summed, _) = spice.wrdata_columns(where / "pulse.txt", 2)
    quiet = time < TX_START + SETTLED_BITS * ui
    if not np.any(quiet):
        raise MeasurementError(f"{where}: no waveform before the pulse")
    pulse = summed - np.mean(summed[quiet])
    centre, height = pulse_centre(time, pulse)
    return centre, edge_crossing(time, pulse, ui), height


def small_signal(library, vdd, ctle, folder):
    where = Path(folder) / "small_signal"
    log = spice.run(small_signal_deck(library, vdd, ctle), where, "small_signal")
    values = read_printed(log, list(operating_values()))
    figures = {key: values[key] for key in ("output_cm_v", "input_cm_v", "middle_cm_v")}
    figures["supply_ma"] = values["supply_ma"]
    if not 0 < figures["supply_ma"] < 100:
        raise MeasurementError(f"buffer supply current of {figures['supply_ma']:g} mA")
    for stage, tails in TAILS.items():
        figures[f"tail_margin_{stage}_op_mv"] = 1e3 * min(
            tail_margin(values[f"{tail}_vds_v"], values[f"{tail}_vdsat_v"]) for tail in tails)
    for delay in DELAY_CODES:
        frequency, gains = spice.wrdata_columns(where / f"ac{delay}.txt", 3)
        for name, gain in zip(("buffer", "stage1", "stage2"), gains):
            result = ac_figures(frequency, gain)
            figures[f"{name}_bw_code{delay}_ghz"] = result["bandwidth_ghz"]
            if name == "buffer":
                figures[f"buffer_loss_6ghz_code{delay}_db"] = result["loss_db"]
                if delay == 0:
                    figures["buffer_gain_dc"] = result["gain_dc"]
    return figures


def large_signal(library, vdd, ui, channel, step, folder):
    where = Path(folder) / f"large_{channel}"
    text, start = large_signal_deck(library, vdd, ui, channel, step)
    spice.run(text, where, "large")
    time, waves = spice.wrdata_columns(where / "tails.txt", 2 * len(TAIL_DRAINS))
    window = time >= start
    if not np.any(window):
        raise MeasurementError(f"{where}: the transient ends before its window")
    drains = dict(zip(TAIL_DRAINS, zip(waves[0::2], waves[1::2])))
    return {f"tail_margin_{stage}_{channel}_mv":
            1e3 * min(tail_margin(drains[tail][0][window], drains[tail][1][window])
                      for tail in tails)
            for stage, tails in TAILS.items()}


def main():
    parser = argparse.ArgumentParser(
        description="Shift of the 12 Gb/s single-bit pulse's edge against delay code, through "
                    "the long channel, termination, CTLE, delay buffer and summer, with the "
                    "buffer's small-signal figures and tail margins.")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--wscale", type=float, default=None)
    parser.add_argument("--ctle", type=int, action="append", choices=range(4),
                        help="CTLE code of the pulses, once for each; default 2 and 3")
    parser.add_argument("--rate", type=float, default=12.0, help="Gb/s")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", help="folder for decks, logs and waveforms")
    args = parser.parse_args()

    environment = corners.from_environment()
    if environment is not None:
        library = environment["header"] + environment["netlist"]
        vdd, name, folder = environment["vdd"], environment["corner"], environment["dir"]
        missing = [block for block in BLOCKS if f".subckt {block} " not in library.lower()]
        if missing:
            raise MeasurementError(f"the netlist lacks {', '.join(missing)}")
        library = with_wire_scale(library, environment["wscale"])
    else:
        if not args.out:
            parser.error("--out is needed outside signoff")
        library = corners.header(args.corner, args.wscale)
        for block in BLOCKS:
            library += (ROOT / "circuits" / f"{block}.sp").read_text()
        vdd, name, folder = corners.corner(args.corner)["vdd"], args.corner, Path(args.out)
    library += (ROOT / "channel" / f"{CHANNELS['long']}.sp").read_text()
    library += (ROOT / "channel" / f"{CHANNELS['short']}.sp").read_text()
    ui = 1e-9 / args.rate
    step = largest_step(name)
    ctle_codes = tuple(dict.fromkeys(args.ctle or CTLE_CODES))

    with ThreadPoolExecutor(max_workers=args.cores) as pool:
        pulses = {(ctle, delay): pool.submit(pulse_positions, library, vdd, ui, ctle, delay,
                                             step, folder)
                  for ctle in ctle_codes for delay in DELAY_CODES}
        quiescent = pool.submit(small_signal, library, vdd, ctle_codes[0], folder)
        large = [pool.submit(large_signal, library, vdd, ui, channel, step, folder)
                 for channel in LARGE_CODES]
        centres, edges, heights = ({ctle: {} for ctle in ctle_codes} for _ in range(3))
        try:
            for (ctle, delay), job in pulses.items():
                centres[ctle][delay], edges[ctle][delay], heights[ctle][delay] = job.result()
            figures = quiescent.result()
            for job in large:
                figures.update(job.result())
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise

    for ctle in ctle_codes:
        for delay in DELAY_CODES:
            print(f"ctle {ctle}, delay {delay}: centre {centres[ctle][delay] * 1e12:8.2f} ps, "
                  f"edge {edges[ctle][delay] * 1e12:8.2f} ps, "
                  f"peak {heights[ctle][delay] * 1e3:6.1f} mV")
    for label, positions in (("edge", edges), ("pulse", centres)):
        # the lane's own step is the edge's, which the CDR locks to
        prefix = "" if label == "edge" else "pulse_"
        for ctle in ctle_codes:
            steps, smallest, largest, monotonic = step_figures(positions[ctle])
            for code, value in enumerate(steps, start=1):
                print(f"{label}_step_ctle{ctle}_code{code}_ps = {value * 1e12:.3f}")
            print(f"{prefix}step_min_ctle{ctle}_ps = {smallest * 1e12:.3f}")
            print(f"{prefix}step_max_ctle{ctle}_ps = {largest * 1e12:.3f}")
        smallest, largest, monotonic = worst_steps(positions)
        print(f"{prefix}step_min_ps = {smallest * 1e12:.3f}")
        print(f"{prefix}step_max_ps = {largest * 1e12:.3f}")
        print(f"{prefix}monotonic = {int(monotonic)}")
    for ctle in ctle_codes:
        for delay in DELAY_CODES:
            print(f"pulse_peak_ctle{ctle}_code{delay}_mv = {heights[ctle][delay] * 1e3:.2f}")
        loss = 20 * np.log10(heights[ctle][0] / heights[ctle][DELAY_CODES[-1]])
        print(f"pulse_peak_loss_ctle{ctle}_db = {loss:.3f}")

    stages = [key for key in figures if key.startswith("tail_margin_stage")]
    figures["tail_margin_op_mv"] = min(figures[key] for key in stages if key.endswith("_op_mv"))
    figures["tail_margin_large_mv"] = min(figures[key] for key in stages
                                          if not key.endswith("_op_mv"))
    figures["tail_margin_min_mv"] = min(figures["tail_margin_op_mv"],
                                        figures["tail_margin_large_mv"])
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    print(f"delay_cpu_s = {bench.process_cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, OSError) as failure:
        print(f"delay pulse bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
