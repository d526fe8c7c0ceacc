#!/usr/bin/env python3
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.characterise import (CharacterisationError, channel_delay, deck, front_end,  # noqa: E402
                                make_setting, run, slicer_loads, switched_code_sources)
from rxlane import corners, measure, prbs, spice  # noqa: E402
from rxlane.bench import (CHANNELS, CLOCK_PEAK, FRONT_END_STEP, SOURCE_OHMS,  # noqa: E402
                          TX_START, code_levels, code_sources, supplies, transmitter)

RATE = 12e9
UI = 1 / RATE
CODES = (0, 1, 2, 3)
TOP_CODE = 3
SEED = 0x5A
STAGES = (1, 2)
# Codes judged for compression at each corner: every code of the 16 dB channel, and on the
# 5 dB channel the codes the logic trains on the model there (code 2 at ff). The other
# short-channel codes over-equalise it and are printed but not judged.
TRAINED_CODES = {"tt": {"long": CODES, "short": (0,)},
                 "ss": {"long": CODES, "short": (0,)},
                 "ff": {"long": CODES, "short": (0, 2)}}
SIDES = ("p", "n")
# the cells that the decks hold; signoff lists them in the bench's cell key
CELLS = ("rx_term", "ctle_stage1", "ctle_stage2", "delay_buf", "summer", "slicer", "deser4", "bias")

# AC
AC_SWEEP = "ac dec 40 10meg 40g"
PEAK_FREQUENCY = 6e9

# TRANSIENT
WINDOW_BITS = 127         # one whole PRBS7 period compared at each code
WARM_UI = 8               # bits through the channel before the first window
SETTLE_UI = 12            # after each code switch, before its window
SMALL_RATIO = 10          # the reference copy runs at a tenth of the swing
PHASES = 32               # sampling phases a UI searched for the eye centre

# TAIL PROBES
# Devices are named as in their cells; the drain and source nets are read from the netlist.
DELAY_TAILS = ("ntailp1", "ntailn1", "ntailp2", "ntailn2")
SUMMERS = {"even": "xsumeven", "odd": "xsumodd"}
SUMMER_TAILS = {"main": ("ntail",), "dac": tuple(f"ntapcell{bit}" for bit in range(4, -1, -1))}
TAP_CODE = 31             # every DAC cell carries its current into the tap pair
# In the large-signal decks the fb pins carry the other path's decisions from ideal sources,
# rail to rail through 50 Ohm, a slicer's clock to q after the end of each bit.
FB_EDGE = 15e-12
FB_LATENCY = 25e-12
# Each summer's fb pins are driven by a data slicer cell of the other path, clocked as the bit
# ends at the pins, so its decision follows by the slicer's own clock to q as in the lane.
DECISION_VPPD = 0.01      # at the decision slicers' inputs, the amplitude of the loop budget
DECISION_EDGE = 15e-12
# the deciding slicer, its clock and its deserialiser's first-stage clocks, as rx_lane wires them
DECIDERS = {"xsumeven": ("dodd", "ckdb", ("ckd", "ckdb", "ckd", "ckdb")),
            "xsumodd": ("deven", "ckd", ("ckd", "ckdb", "ckd", "ckdb"))}
WIRE = "{0.15f*cscale*wscale}"

# DAC DECK
# The DAC cells are judged with the fb pins on clocked slicer cells, which hold the deck to
# the clocked step, so this deck runs one channel, the end codes and a quarter of PRBS7 at each.
DAC_CHANNEL = "long"
DAC_CODES = (0, TOP_CODE)
DAC_BITS = 31


class BenchError(RuntimeError):
    pass


# MEASUREMENTS

def ac_figures(frequency, gain, at=PEAK_FREQUENCY):
    """Gain at the lowest frequency (DC), at `at`, their ratio and the peak, in dB and GHz."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise measure.MeasurementError("gain and frequency must be one-dimensional, of one "
                                       "length and two points or more")
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
        raise measure.MeasurementError("a gain is not finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("frequency must increase")
    if not frequency[0] < at <= frequency[-1]:
        raise measure.MeasurementError(f"{at / 1e9:g} GHz lies outside the sweep")
    decibel = 20 * np.log10(gain)
    at_frequency = float(np.interp(np.log(at), np.log(frequency), decibel))
    return {
        "dc_gain_db": float(decibel[0]),
        "gain_6g_db": at_frequency,
        "peaking_db": at_frequency - float(decibel[0]),
        "peak_ghz": float(frequency[int(np.argmax(decibel))] / 1e9),
    }


def checked(time, *waves):
    """Time and waves as arrays; refused if garbled."""
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if time.ndim != 1 or len(time) < 2:
        raise measure.MeasurementError("a waveform needs two time points or more")
    if any(wave.shape != time.shape for wave in waves):
        raise measure.MeasurementError("waveform vectors differ in length")
    if not all(np.all(np.isfinite(vector)) for vector in [time] + waves):
        raise measure.MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("time must increase")
    return time, waves


def inside(time, window):
    """Mask of the time points in window (start, stop), which must lie in the run."""
    start, stop = window
    if not stop > start:
        raise measure.MeasurementError(f"window ({start:g}, {stop:g}) is empty")
    if start < time[0] or stop > time[-1]:
        raise measure.MeasurementError(f"window ({start:g}, {stop:g}) lies outside the run")
    mask = (time >= start) & (time <= stop)
    if not mask.any():
        raise measure.MeasurementError(f"no time point in window ({start:g}, {stop:g})")
    return mask


def tail_margin(time, vds, vdsat, window):
    """Smallest Vds - vdsat in the window, at the simulator's own points, and its instant."""
    time, (vds, vdsat) = checked(time, vds, vdsat)
    margin = np.where(inside(time, window), measure.saturation_margins(vds, vdsat), np.inf)
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(time[worst])


def whole_bits(window, ui=UI):
    bits = int(np.floor((window[1] - window[0]) / ui + 1e-9))
    if bits < 1:
        raise measure.MeasurementError("the window holds no whole UI")
    return bits


def eye_centre(time, wave, window, ui=UI, phases=PHASES):
    """Phase after the window's start, within one UI, at which the wave's mean
    magnitude over the window's whole UIs is largest."""
    offsets = np.arange(phases) * ui / phases
    instants = window[0] + np.arange(whole_bits(window, ui))[:, None] * ui + offsets[None, :]
    magnitude = np.abs(measure.sample(time, wave, instants.ravel())).reshape(instants.shape)
    return float(offsets[int(np.argmax(magnitude.mean(axis=0)))])


def compression(time, large, reference, window, ui=UI, phases=PHASES):
    """Largest |large - reference| over the window's bits, each sampled at the
    reference's eye centre, in percent of the large wave's peak in the window.

    reference is the superposition of the pulse response for the same bits (the
    small-swing copy scaled up). Returns the percentage and the phase used.
    """
    time, (large, reference) = checked(time, large, reference)
    peak = np.max(np.abs(large[inside(time, window)]))
    if peak <= 0:
        raise measure.MeasurementError("the large-signal output has no swing in the window")
    phase = eye_centre(time, reference, window, ui, phases)
    instants = window[0] + phase + np.arange(whole_bits(window, ui)) * ui
    gap = measure.sample(time, large, instants) - measure.sample(time, reference, instants)
    return float(100 * np.max(np.abs(gap)) / peak), phase


def read_printed(log, keys):
    """The values that a deck echoed as `key = value`, every key once."""
    found = {}
    for line in log.splitlines():
        key, equals, value = line.partition(" = ")
        key = key.strip()
        if equals and key in keys:
            if key in found:
                raise measure.MeasurementError(f"{key} printed twice")
            try:
                found[key] = float(value)
            except ValueError:
                raise measure.MeasurementError(f"{key} printed as {value.strip()!r}") from None
            if not np.isfinite(found[key]):
                raise measure.MeasurementError(f"{key} printed as {value.strip()!r}")
    missing = [key for key in keys if key not in found]
    if missing:
        raise measure.MeasurementError(f"not printed: {', '.join(missing)}")
    return found


def trained_compression(figures, channels, corner):
    """(channel, code) and value of the largest compression over the codes each
    channel is trained to at the corner."""
    if corner not in TRAINED_CODES:
        raise BenchError(f"no trained codes for corner {corner}")
    trained = TRAINED_CODES[corner]
    unknown = [channel for channel in channels if channel not in trained]
    if unknown:
        raise BenchError(f"no trained codes for {', '.join(unknown)}")
    picked = {}
    for channel in channels:
        for code in trained[channel]:
            key = f"compression_{channel}_code{code}_pct"
            if key not in figures:
                raise measure.MeasurementError(f"not measured: {key}")
            picked[(channel, code)] = figures[key]
    return worst(picked, smallest=False)


def worst(figures, smallest=True):
    """(key, value) of the smallest, or the largest, of several figures."""
    if not figures:
        raise measure.MeasurementError("no figure to choose from")
    values = {key: float(value) for key, value in figures.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise measure.MeasurementError("a figure is not finite")
    key = (min if smallest else max)(values, key=values.get)
    return key, values[key]


# PLAN

def window_plan(delay, codes=CODES, ui=UI, bits=WINDOW_BITS, warm=WARM_UI, settle=SETTLE_UI):
    """Bits to send, the code schedule [(time, code)] and each code's compared
    window (start, stop), in the receiver's time.

    The first window opens once the channel (delay seconds) has delivered warm
    bits, and each later one settle bits after its code switched.
    """
    if not (np.isfinite(delay) and delay >= 0) or not codes or bits < 1 or warm < 0 or settle < 0:
        raise BenchError("a plan needs a delay of zero or more, codes, bits and no negative lead")
    if len(set(codes)) != len(codes):
        raise BenchError("a code appears twice in the plan")
    first = int(np.ceil(delay / ui - 1e-9)) + warm
    starts = [first + k * (bits + settle) for k in range(len(codes))]
    count = starts[-1] + bits + 1
    switches = [0.0] + [TX_START + (start - settle) * ui for start in starts[1:]]
    return {"count": count,
            "schedule": list(zip(switches, codes)),
            "windows": {code: (TX_START + s * ui, TX_START + (s + bits) * ui)
                        for code, s in zip(codes, starts)},
            "stop": TX_START + count * ui}


# DECKS

def ac_and_op(setting, loads):
    """The operating point at the top code, the summers' input capacitance at 6 GHz,
    and the gain from the pins to each stage's output at every code."""
    vdd = setting.vdd
    sources = transmitter(np.zeros(1), UI, "short")
    sources[0] += " ac 0.5"
    sources[1] += " ac -0.5"
    body = (sources + supplies(vdd) + front_end(loads, "sensed")
            + code_sources(code_levels(vdd, TOP_CODE, 0, 0), ("ctle", "dly", "tap")))
    values = {"vcm_v": "v(vcm)", "stage1_cm_v": "(v(c1p)+v(c1n))/2",
              "stage2_cm_v": "(v(c2p)+v(c2n))/2"}
    for stage in STAGES:
        values[f"stage{stage}_ma"] = (f"1000*(@n.xctle{stage}.ntailp[ids]"
                                      f"+@n.xctle{stage}.ntailn[ids])")
        values[f"stage{stage}_tail_vds_v"] = f"v(xctle{stage}.sourcep)"
        values[f"stage{stage}_tail_vdsat_v"] = f"@n.xctle{stage}.ntailp[vdssat]"
    control = ["op"]
    for key, expression in values.items():
        control += [f"let {key} = {expression}", f'echo "{key} = $&{key}"']
    control += [f"ac lin 1 {PEAK_FREQUENCY:g} {PEAK_FREQUENCY:g}",
                f"let summer_load = imag(i(vsump) / v(dbp)) / (2 * pi * {PEAK_FREQUENCY:g})",
                'echo "summer_load = $&summer_load"']
    for code in CODES:
        levels = code_levels(vdd, code, 0, 0)
        control += [f"alter vc_{pin} dc {levels[pin]}" for pin in levels if pin.startswith("ctle")]
        control += [AC_SWEEP,
                    "let second = mag((v(c2p) - v(c2n)) / (v(inp) - v(inn)))",
                    "let first = mag((v(c1p) - v(c1n)) / (v(inp) - v(inn)))",
                    f"wrdata ac_{code}.txt second first"]
    log = run(setting, "ac", deck("ctle ac and operating point", setting.library("short"),
                                  "\n".join(body), "\n".join(control)))
    printed = read_printed(log, list(values) + ["summer_load"])
    summer_load = printed.pop("summer_load")
    if not 0.1e-15 < summer_load < 100e-15:
        raise BenchError(f"summer input load {summer_load * 1e15:.3f} fF is out of any sense")
    figures = dict(printed, summer_input_load_ff=summer_load * 1e15)
    for code in CODES:
        frequency, (second, first) = spice.wrdata_columns(setting.work / "ac" / f"ac_{code}.txt", 2)
        for key, value in ac_figures(frequency, second).items():
            figures[f"{key}_code{code}"] = value
        figures[f"stage1_peaking_db_code{code}"] = ac_figures(frequency, first)["peaking_db"]
    for key in ("peaking_db", "dc_gain_db", "gain_6g_db", "peak_ghz"):
        figures[key] = figures[f"{key}_code{TOP_CODE}"]
    return figures, summer_load


def tail_probes(copy="xlarge"):
    """Drain voltage and vdssat of every CTLE tail, keyed by (stage, side)."""
    return {(stage, side): (f"v({copy}.xctle{stage}.source{side})",
                            f"@n.{copy}.xctle{stage}.ntail{side}[vdssat]")
            for stage in STAGES for side in SIDES}


def device_nets(netlist, cell, device):
    """Drain and source nets of a device inside a subcircuit of the netlist.

    The source is None where it is the cell's vss port, which the front end ties
    to ground; any other port as a source is refused.
    """
    lines = []
    for line in netlist.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, ports = False, []
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            inside, ports = True, tokens[2:]
        elif inside and tokens[0] == ".ends":
            break
        elif inside and tokens[0] == device:
            if len(tokens) < 5:
                raise BenchError(f"{device} in {cell} has too few nets")
            drain, source = tokens[1], tokens[3]
            if drain in ports:
                raise BenchError(f"the drain of {device} in {cell} is a port")
            if source == "vss":
                return drain, None
            if source in ports:
                raise BenchError(f"the source of {device} in {cell} is the port {source}")
            return drain, source
    raise BenchError(f"no device {device} in subcircuit {cell}")


def block_groups(kinds):
    """The probed groups: the delay buffer's tails if "delay" is in kinds, and each summer's
    main tail ("main") or DAC cells ("dac")."""
    groups = ["delay"] if "delay" in kinds else []
    groups += [f"summer_{side}_{kind}" for side in SUMMERS for kind in SUMMER_TAILS if kind in kinds]
    if not groups or set(kinds) - {"delay", *SUMMER_TAILS}:
        raise BenchError(f"no such group of tails among {', '.join(kinds)}")
    return groups


def block_probes(netlist, groups, copy="xlarge"):
    """Drain-source voltage, the nets to save and vdssat of the tails in groups (from
    block_groups), keyed by (group, device)."""
    found = {}
    wanted = [("delay", "xdelay", "delay_buf", DELAY_TAILS)]
    wanted += [(f"summer_{side}_{kind}", instance, "summer", devices)
               for side, instance in SUMMERS.items() for kind, devices in SUMMER_TAILS.items()]
    wanted = [entry for entry in wanted if entry[0] in groups]
    for group, instance, cell, devices in wanted:
        for device in devices:
            drain, source = device_nets(netlist, cell, device)
            nets = [f"{copy}.{instance}.{drain}"]
            vds = f"v({nets[0]})"
            if source is not None:
                nets.append(f"{copy}.{instance}.{source}")
                vds += f"-v({nets[1]})"
            found[(group, device)] = (vds, nets, f"@n.{copy}.{instance}.{device}[vdssat]")
    return found


def switched_summers(lines, nets):
    """The front end's summer instances with their fb pins on nets[instance] (fbp, fbn)."""
    switched, seen = [], set()
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0] in nets:
            if tokens[-1] != "summer" or len(tokens) != 16:
                raise BenchError(f"{tokens[0]} is no summer instance of the expected pins")
            tokens[3:5] = nets[tokens[0]]
            seen.add(tokens[0])
            line = " ".join(tokens)
        switched.append(line)
    if seen != set(nets):
        raise BenchError(f"the front end lacks {', '.join(sorted(set(nets) - seen))}")
    return switched


def ideal_decisions(symbols, vdd, delay):
    """Each summer's fb pins, rail to rail through 50 Ohm, carrying the other path's
    decisions: the even summer the odd bits, the odd summer the even bits, each held
    for two UI from FB_LATENCY after the end of its bit."""
    lines, nets = [], {}
    for parity, (side, instance) in enumerate((("even", "xsumeven"), ("odd", "xsumodd"))):
        bits = symbols[1 - parity::2]
        start = TX_START + delay + (2 - parity) * UI + FB_LATENCY
        for pin, sign in (("p", 1), ("n", -1)):
            net = f"fb{side}{pin}"
            levels = [vdd if sign * bit > 0 else 0.0 for bit in bits]
            lines.append(prbs.pwl_source(f"v{net}", f"s_{net}", "0",
                                         prbs.pwl_points(levels, 2 * UI, FB_EDGE, start)))
            lines.append(f"r{net} s_{net} {net} {SOURCE_OHMS}")
        nets[instance] = (f"fb{side}p", f"fb{side}n")
    return lines, nets


def decision_clocks(vdd, rising):
    """ckd rising through vdd/2 at `rising` and ckdb half a period later, each a bench
    phase (fundamental and a sixth of its third harmonic) through 50 Ohm."""
    period = 2 * UI
    amplitude = vdd / 2 / CLOCK_PEAK
    lines = []
    for name, at in (("ckd", rising), ("ckdb", rising + UI)):
        phase = (-at / period * 360) % 360
        lines += [f"v{name} {name}_s {name}_h sin({vdd / 2} {amplitude:.5f} {1 / period:.6e} 0 0 "
                  f"{phase:.4f})",
                  f"v{name}h {name}_h 0 sin(0 {amplitude / 6:.5f} {3 / period:.6e} 0 0 "
                  f"{(3 * phase) % 360:.4f})",
                  f"r{name} {name}_s {name} {SOURCE_OHMS}",
                  f"cw_{name} {name} 0 {WIRE}"]
    return lines


def decision_sources(symbols, vdd, delay):
    """Each summer's fb pins on the outputs of the other path's data slicer: the even
    summer's on the odd bits' slicer (clocked by ckdb), the odd summer's on the even bits'
    (ckd). A slicer's clock rises as its bit ends at the pins, and its input carries the
    bit from the falling edge before, at DECISION_VPPD about 0.8 vdd through 50 Ohm. q
    also drives a deser4 and both outputs a wire, as in the lane."""
    first_end = TX_START + delay + UI
    lines = decision_clocks(vdd, first_end)
    nets = {}
    common = 0.8 * vdd
    for parity, instance in enumerate(("xsumodd", "xsumeven")):
        decision, clock, deser_clocks = DECIDERS[instance]
        bits = symbols[parity::2]
        start = first_end + parity * UI - UI
        for pin, sign in (("p", 1), ("n", -1)):
            levels = [common + sign * bit * DECISION_VPPD / 2 for bit in bits]
            lines.append(prbs.pwl_source(f"v{decision}{pin}", f"s_{decision}{pin}", "0",
                                         prbs.pwl_points(levels, 2 * UI, DECISION_EDGE,
                                                         start - DECISION_EDGE)))
            lines.append(f"r{decision}{pin} s_{decision}{pin} in_{decision}{pin} {SOURCE_OHMS}")
        lines.append(f"x{decision} in_{decision}p in_{decision}n {clock} {' '.join(['0'] * 7)} "
                     f"{decision} {decision}b vdd 0 slicer")
        lines.append(f"xdes{decision} {decision} {' '.join(deser_clocks)} 0 "
                     f"{' '.join(f'{decision}_word{k}' for k in range(3, -1, -1))} vdd 0 deser4")
        lines += [f"cw_{decision} {decision} 0 {WIRE}", f"cw_{decision}b {decision}b 0 {WIRE}"]
        nets[instance] = (decision, f"{decision}b")
    return lines, dict(sorted(nets.items()))


def path_lines(symbols, vdd, channel, loads, summers, levels):
    """The path from the transmitter's 50 Ohm on, with its own reference and code
    sources; the transmitter's two sources stand outside."""
    lines = [line for line in transmitter(symbols, UI, channel) if not line.startswith("vtx")]
    return (lines + supplies(vdd)[1:] + front_end(loads, summers)
            + code_sources(levels[0][1], ("tap", "dly"))
            + switched_code_sources(levels, ("ctle",)))


def driven_copy(copy, symbols, channel):
    """The transmitter's two sources, renamed for one copy of the path, and the copy."""
    sources = [line for line in transmitter(symbols, UI, channel) if line.startswith("vtx")]
    if len(sources) != 2:
        raise BenchError("the bench transmitter no longer has two sources named vtx")
    lines = [line.replace(" txsp ", f" txsp_{copy} ", 1).replace(" txsn ", f" txsn_{copy} ", 1)
             .replace("vtx", f"vtx{copy}_", 1) for line in sources]
    return lines + [f"x{copy} txsp_{copy} txsn_{copy} vdd ctle_path_{copy}"]


def saved_blocks(netlist, groups):
    """The block probes of groups, their waves to write and the nets to save."""
    blocks = block_probes(netlist, groups)
    probes, saved = [], []
    for vds, nets, vdssat in blocks.values():
        probes += [vds, vdssat]
        saved += nets + [vdssat]
    return blocks, probes, saved


def transient(setting, name, title, channel, body, saved, probes, stop, step):
    """One transient deck in the run folder name; returns the time and the probes' waves."""
    control = "\n".join(["save " + " ".join(saved), f"tran 0.5p {stop:.6e} 0 {step}",
                         "wrdata tran.txt " + " ".join(probes)])
    run(setting, name, deck(title, setting.library(channel), "\n".join(body), control))
    return spice.wrdata_columns(setting.work / name / "tran.txt", len(probes))


def large_signal(setting, channel, loads, small_summers):
    """PRBS7 at 0.6 Vppd, and at a tenth of it in a second copy of the path,
    through one channel while the code steps through CODES.

    The large copy holds both summers as cells at tap code TAP_CODE with their fb
    pins on ideal_decisions, so that the delay buffer's and the summers' main tails
    can be probed. The small copy holds them as small_summers (their capacitance,
    or "cells" with static fb pins).
    """
    vdd = setting.vdd
    delay = channel_delay(channel)
    plan = window_plan(delay)
    symbols = 2.0 * prbs.prbs(7, plan["count"], SEED) - 1
    levels = [(start, code_levels(vdd, code, TAP_CODE, 0)) for start, code in plan["schedule"]]
    feedback, fb_nets = ideal_decisions(symbols, vdd, delay)

    large = path_lines(symbols, vdd, channel, loads, "cells", levels)
    small = path_lines(symbols, vdd, channel, loads, small_summers, levels)
    body = supplies(vdd)[:1]
    body += ([".subckt ctle_path_large txsp txsn vdd"]
             + switched_summers(large, fb_nets) + feedback + [".ends ctle_path_large"])
    body += [".subckt ctle_path_small txsp txsn vdd"] + small + [".ends ctle_path_small"]
    body += driven_copy("large", symbols, channel)
    body += driven_copy("small", symbols / SMALL_RATIO, channel)

    probes = ["v(xlarge.c2p)-v(xlarge.c2n)", "v(xsmall.c2p)-v(xsmall.c2n)",
              "v(xlarge.c1p)-v(xlarge.c1n)", "v(xsmall.c1p)-v(xsmall.c1n)"]
    probes += [probe for pair in tail_probes().values() for probe in pair]
    saved = [f"{copy}.{net}" for copy in ("xlarge", "xsmall")
             for net in ("c1p", "c1n", "c2p", "c2n")]
    saved += [probe[2:-1] if probe.startswith("v(") else probe
              for pair in tail_probes().values() for probe in pair]
    blocks, block_waves, block_nets = saved_blocks(setting.netlist, block_groups(("delay", "main")))
    probes += block_waves
    saved = list(dict.fromkeys(saved + block_nets))
    time, waves = transient(setting, f"large_{channel}", f"ctle large signal, {channel} channel",
                            channel, body, saved, probes, plan["stop"], FRONT_END_STEP)
    ctle = 4 + 2 * len(tail_probes())
    tails = dict(zip(blocks, zip(waves[ctle::2], waves[ctle + 1::2])))
    return plan, time, waves[:ctle], tails


def dac_signal(setting, channel, loads, bits=DAC_BITS, codes=DAC_CODES):
    """The large copy alone, PRBS7 at 0.6 Vppd through one channel while the code steps
    through codes, bits at each, with both summers at tap code TAP_CODE and their fb pins
    on decision_sources. Returns the plan, the time and the DAC cells' waves."""
    vdd = setting.vdd
    delay = channel_delay(channel)
    plan = window_plan(delay, codes=codes, bits=bits)
    symbols = 2.0 * prbs.prbs(7, plan["count"], SEED) - 1
    levels = [(start, code_levels(vdd, code, TAP_CODE, 0)) for start, code in plan["schedule"]]
    feedback, fb_nets = decision_sources(symbols, vdd, delay)

    large = path_lines(symbols, vdd, channel, loads, "cells", levels)
    body = supplies(vdd)[:1]
    body += ([".subckt ctle_path_large txsp txsn vdd"]
             + switched_summers(large, fb_nets) + feedback + [".ends ctle_path_large"])
    body += driven_copy("large", symbols, channel)

    blocks, probes, saved = saved_blocks(setting.netlist, block_groups(("dac",)))
    # The deciding slicers are clocked, so the deck takes the corner's largest step for such
    # decks (1 ps at ff, where FRONT_END_STEP stopped with a timestep too small).
    time, waves = transient(setting, f"dac_{channel}", f"ctle tap dac, {channel} channel",
                            channel, body, dict.fromkeys(saved), probes, plan["stop"], setting.step)
    return plan, time, dict(zip(blocks, zip(waves[::2], waves[1::2])))


def large_signal_figures(channel, plan, time, waves):
    """Tail margins and compression of one channel's transient, at every code."""
    large, small, large1, small1 = waves[:4]
    tails = dict(zip(tail_probes(), zip(waves[4::2], waves[5::2])))
    figures = {}
    for stage in STAGES:
        margins = {}
        for code, window in plan["windows"].items():
            margins[code] = worst({side: tail_margin(time, *tails[(stage, side)], window)[0]
                                   for side in SIDES})[1]
            figures[f"tail_margin_stage{stage}_{channel}_code{code}_mv"] = 1e3 * margins[code]
        figures[f"tail_margin_stage{stage}_{channel}_mv"] = 1e3 * worst(margins)[1]
    output = {}
    for code, window in plan["windows"].items():
        output[code] = compression(time, large, SMALL_RATIO * small, window)[0]
        figures[f"compression_{channel}_code{code}_pct"] = output[code]
        figures[f"compression_stage1_{channel}_code{code}_pct"] = compression(
            time, large1, SMALL_RATIO * small1, window)[0]
        figures[f"stage2_vppd_{channel}_code{code}"] = float(np.ptp(large[inside(time, window)]))
    figures[f"compression_{channel}_pct"] = worst(output, smallest=False)[1]
    return figures


def block_figures(channel, plan, time, tails, groups):
    """Tail margins of the delay buffer and the summers in one channel's transient.

    tails maps (group, device) to its Vds and vdssat waves, and groups (from
    block_groups) are those the deck probed. Prints the smallest margin of every
    delay buffer tail and of every summer group over the codes, and the smallest of
    each block (delay, summer main tails, summer DAC cells) at every code.
    """
    if not tails:
        raise measure.MeasurementError("no tail of the delay buffer or the summers was probed")
    missing = set(groups) - {group for group, _ in tails}
    if missing:
        raise measure.MeasurementError(f"not probed: {', '.join(sorted(missing))}")
    stray = {group for group, _ in tails} - set(groups)
    if stray:
        raise measure.MeasurementError(f"not of this deck: {', '.join(sorted(stray))}")
    margins = {code: {key: tail_margin(time, vds, vdssat, window)[0]
                      for key, (vds, vdssat) in tails.items()}
               for code, window in plan["windows"].items()}
    figures = {}
    for device in sorted({device for group, device in tails if group == "delay"}):
        figures[f"delay_tail_margin_{device[1:]}_{channel}_mv"] = 1e3 * worst(
            {code: found[("delay", device)] for code, found in margins.items()})[1]
    for group in groups:
        if group.startswith("summer_"):
            figures[f"summer_tail_margin_{group[7:]}_{channel}_mv"] = 1e3 * worst(
                {(code, key): value for code, found in margins.items()
                 for key, value in found.items() if key[0] == group})[1]
    blocks = {"delay_tail_margin": "delay", "summer_tail_margin": "_main",
              "summer_dac_margin": "_dac"}
    for block, mark in blocks.items():
        if not any(mark in group for group in groups):
            continue
        for code, found in margins.items():
            figures[f"{block}_{channel}_code{code}_mv"] = 1e3 * worst(
                {key: value for key, value in found.items() if mark in key[0]})[1]
        figures[f"{block}_{channel}_mv"] = min(
            figures[f"{block}_{channel}_code{code}_mv"] for code in margins)
    return figures


def smallest_over_channels(figures, channels, dac_channels):
    """The rows' figures: the smallest tail margin of each block over the channels,
    and of the DAC cells over the channels their own deck ran."""
    picked = {}
    for name, pattern, over in (
            ("tail_margin_min_mv", "tail_margin_stage{stage}_{channel}_mv", channels),
            ("delay_tail_margin_min_mv", "delay_tail_margin_{channel}_mv", channels),
            ("summer_main_margin_min_mv", "summer_tail_margin_{side}_main_{channel}_mv", channels),
            ("summer_dac_margin_min_mv", "summer_tail_margin_{side}_dac_{channel}_mv",
             dac_channels)):
        if not over:
            raise measure.MeasurementError(f"no channel for {name}")
        keys = {pattern.format(stage=stage, side=side, channel=channel)
                for stage in STAGES for side in SUMMERS for channel in over}
        absent = sorted(key for key in keys if key not in figures)
        if absent:
            raise measure.MeasurementError(f"not measured: {', '.join(absent)}")
        picked[name] = worst({key: figures[key] for key in keys})[1]
    picked["summer_tail_margin_min_mv"] = min(picked["summer_main_margin_min_mv"],
                                              picked["summer_dac_margin_min_mv"])
    return picked


# RUN

def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def measure_corner(setting, channels, cores, small_summers="capacitance",
                   dac_channels=(DAC_CHANNEL,), dac_bits=DAC_BITS):
    loads = slicer_loads(setting)
    figures, summer_load = ac_and_op(setting, loads)
    load = summer_load if small_summers == "capacitance" else "cells"
    main_groups = block_groups(("delay", "main"))
    dac_groups = block_groups(("dac",))
    with ThreadPoolExecutor(max_workers=cores) as pool:
        # the clocked DAC decks first, since they take longest
        dac_jobs = {channel: pool.submit(dac_signal, setting, channel, loads, dac_bits)
                    for channel in dac_channels}
        jobs = {channel: pool.submit(large_signal, setting, channel, loads, load)
                for channel in channels}
        for channel, job in jobs.items():
            plan, time, waves, tails = job.result()
            figures.update(large_signal_figures(channel, plan, time, waves))
            figures.update(block_figures(channel, plan, time, tails, main_groups))
        for channel, job in dac_jobs.items():
            plan, time, tails = job.result()
            figures.update(block_figures(channel, plan, time, tails, dac_groups))
    figures.update(smallest_over_channels(figures, channels, dac_channels))
    figures["compression_max_pct"] = trained_compression(figures, channels, setting.corner)[1]
    figures["slicer_input_load_ff"] = loads["input"] * 1e15
    return figures


def main():
    parser = argparse.ArgumentParser(description="CTLE peaking and its large-signal check (DR5)")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.corners()))
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--folder", "--work", type=Path, default=ROOT / "build" / "ctle",
                        help="run folder outside signoff, one subfolder a corner")
    parser.add_argument("--channel", action="append", choices=sorted(CHANNELS),
                        help="once for each channel; default both")
    parser.add_argument("--small-summers", choices=("capacitance", "cells"),
                        default="capacitance",
                        help="the summers in the tenth-swing copy; the full-swing copy holds cells")
    parser.add_argument("--dac-channel", action="append", choices=sorted(CHANNELS),
                        help="once for each channel of the DAC deck; default the 16 dB one")
    parser.add_argument("--dac-bits", type=int, default=DAC_BITS,
                        help="bits a code in the DAC deck")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    environment = corners.from_environment()
    if environment is not None:
        setting = make_setting(environment=environment, work=environment["dir"])
    else:
        setting = make_setting(args.corner, args.wscale, args.folder / args.corner)
    missing = [cell for cell in CELLS if f".subckt {cell} " not in setting.netlist.lower()]
    if missing:
        raise BenchError(f"the netlist lacks {', '.join(missing)}")
    before = cpu_seconds()
    channels = tuple(dict.fromkeys(args.channel or ("long", "short")))
    dac_channels = tuple(dict.fromkeys(args.dac_channel or (DAC_CHANNEL,)))
    figures = measure_corner(setting, channels, args.cores, args.small_summers, dac_channels,
                             args.dac_bits)
    figures["ctle_cpu_s"] = cpu_seconds() - before
    for key, value in figures.items():
        print(f"{key} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError, CharacterisationError,
            BenchError, OSError) as failure:
        print(f"ctle bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
