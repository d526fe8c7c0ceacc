import argparse
import hashlib
import os
import re
import shlex
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.blocks import CLOCKS, BlockData  # noqa: E402
from rxlane import corners, measure, prbs, spice  # noqa: E402
from rxlane.codes import threshold_bits  # noqa: E402
from rxlane.bench import (BIAS, CHANNELS, CODE_OHMS, FRONT_END_STEP, LANE_BLOCKS,  # noqa: E402
                          LANE_SUPPLIES, SOURCE_OHMS, TX_START, clock_sources, code_levels,
                          code_sources, largest_step, supplies, transmitter)

RATE = 12e9
# The lane's bit rates that the decks are drawn for: the clock is half the rate and
# the word clock an eighth of it, so the interpolators, dividers and slicers run at
# 7 GHz and 1.75 GHz at 14 Gb/s.
RATES = (12e9, 14e9)
SEED = 0x5A
CODE_EDGE = 10e-12

# PULSES
POINTS_PER_UI = 32
FIT_BITS = 127            # one whole PRBS7 period in each fitted window
WARM_UI = 8               # PRBS at the summer before the first fitted window
SETTLE_UI = 12            # after each code switch, before the next window
FIT_BEFORE_UI = 8         # fitted span around the channel's delay
FIT_AFTER_UI = 40
PULSE_BEFORE_UI = 5       # stored span around the main cursor
PULSE_AFTER_UI = 30
FITTED_DELAY = 2          # every CTLE code is fitted at this delay code
CHECK = (3, 0)            # the largest swing, where compression changes most with the delay
FORM_LIMIT = 0.05
SUMMER_CURVE_STEP = 2e-3
SUMMER_CURVE_SAMPLES = 20
SUMMER_LAG_LIMIT = 5e-12
AC_SWEEP = "ac dec 20 1e8 1e11"

# CLOCK MAP
LEAD_PERIODS = 8       # bias and the cml2cmos coupling settle first
WINDOW_PERIODS = 2        # a code is measured at the last crossing of its window
DESER_LOAD_PERIODS = 8
# The map deck holds no slicer transistor, only the slicers' measured clock load:
# 2 ps runs through at ff too, and the map moved by at most 0.21 ps at tt and
# 0.32 ps at ff against a deck with the data even slicer in (model note).
CLOCK_MAP_STEP = "2p"
# The aperture deck: the data even slicer clocked through the real chain at a fixed
# code, while the edges of a square wave on its input step past its clock's crossing.
APERTURE_CODE = 0
APERTURE_SPAN = 16e-12    # input edges from this long before the clock crossing to as long after
APERTURE_STEP = 1e-12     # by this much a period
VERNIER_SWING = 0.1       # Vppd on the data slicer while the edges pass its clock
VERNIER_EDGE = 20e-12
APERTURE_MISPLACED = 3

# TAP
TAP_CODE = 31
TAP_BEFORE_UI = 0.25
TAP_POINTS_PER_UI = 64
TAP_SKIP_STEPS = 2
TAP_PERIODS = 14

# SLICER THRESHOLD
GAIN_CODES = (8, -8)
GAIN_SPREAD = 0.15
GAIN_STEP = 0.5e-3
TRIP_CODES = (32,)
CHECK_CODE = -42          # bits 32, 8 and 2 with the negative sign
CHECK_LIMIT = 1e-3
TRIP_GAIN_GUESS = 1.03    # reference to threshold, from the slicer bench at tt
TRIP_STEP = 0.25e-3
TRIP_LEAD = 5


class CharacterisationError(RuntimeError):
    pass


@dataclass
class Setting:
    corner: str
    vdd: float
    header: str
    netlist: str
    step: str
    work: Path
    rate: float = RATE
    seconds: dict = field(default_factory=dict)   # ngspice's own time of each deck
    files: dict = field(default_factory=dict)     # text of every file read, taken once
    shared: list = field(default_factory=list)    # decks whose outputs another run made

    @property
    def ui(self):
        return 1.0 / self.rate

    @property
    def period(self):
        return 2.0 / self.rate

    def read(self, name):
        """A project file's text as it was the first time a deck read it, so that
        every deck of one characterisation sees the same netlists."""
        if name not in self.files:
            self.files[name] = (ROOT / name).read_text()
        return self.files[name]

    def library(self, channel=None):
        text = self.header + self.netlist
        if channel is not None:
            text += self.read(f"channel/{CHANNELS[channel]}.sp")
        return text


def check_rate(rate):
    """The rate as a float, or CharacterisationError where the decks are not drawn for it."""
    try:
        value = float(rate)
    except (TypeError, ValueError):
        raise CharacterisationError(f"bit rate {rate!r} is not a number") from None
    if not any(abs(value - known) < 1e3 for known in RATES):
        raise CharacterisationError(f"bit rate {value:g} b/s: the decks are drawn for "
                                    + " and ".join(f"{known:g}" for known in RATES))
    return value


def make_setting(corner="tt", wscale=None, work=None, environment=None, rate=RATE):
    rate = check_rate(rate)
    if environment is not None:
        name = environment["corner"]
        setting = Setting(name, environment["vdd"], environment["header"],
                          environment["netlist"], largest_step(name),
                          Path(work or environment["dir"] / "characterise"), rate)
    else:
        files = {f"circuits/{block}.sp": (ROOT / "circuits" / f"{block}.sp").read_text()
                 for block in LANE_BLOCKS}
        setting = Setting(corner, corners.corner(corner)["vdd"], corners.header(corner, wscale),
                          "".join(files.values()), largest_step(corner),
                          Path(work or ROOT / "build" / "characterise" / corner), rate,
                          files=files)
    for channel in CHANNELS.values():
        setting.read(f"channel/{channel}.sp")
    setting.read("circuits/rx_lane.sp")
    setting.work.mkdir(parents=True, exist_ok=True)
    return setting


# DECKS
def deck(title, library, body, control):
    return (f"* {title}\n{library}\n.option klu\n{body}\n.control\n{control}\nrusage\n.endc\n"
            ".end\n")


ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")


# The lane and model benches at one corner share their block decks through this store.
DECK_STORE = Path(os.environ.get("RXLANE_DECK_STORE", ROOT / "build" / "decks"))


def run(setting, name, text):
    folder = setting.work / name
    if folder.exists():
        shutil.rmtree(folder)
    log, simulated = spice.run_shared(text, folder, name, DECK_STORE)
    if not simulated:
        setting.shared.append(name)
    found = ELAPSED.findall(log)
    if found:
        setting.seconds[name] = float(found[-1])
    return log


def pins(prefix, width):
    return " ".join(f"{prefix}{k}" for k in range(width - 1, -1, -1))


def wire_loads(nets):
    return [f"cw_{net} {net} 0 {{0.15f*cscale*wscale}}" for net in nets]


def switched_code_sources(schedule, prefixes):
    """Code pins through 1 kOhm whose levels follow schedule, a list of (time, levels)."""
    lines = []
    first = schedule[0][1]
    for pin in sorted(name for name in first if name.startswith(prefixes)):
        points = [(0.0, first[pin])]
        for (start, levels), (_, previous) in zip(schedule[1:], schedule):
            if levels[pin] != previous[pin]:
                points += [(start, previous[pin]), (start + CODE_EDGE, levels[pin])]
        if len(points) == 1:
            lines.append(f"vc_{pin} s_{pin} 0 dc {first[pin]}")
        else:
            lines.append(prbs.pwl_source(f"vc_{pin}", f"s_{pin}", "0", points))
        lines.append(f"rc_{pin} s_{pin} {pin} {CODE_OHMS}")
    return lines


def phase_sources(vdd, ui, phases):
    """The bench phases named in phases, each from its own 50 Ohm source."""
    keep = tuple(f"{kind}{k} " for k in phases for kind in ("vck", "vckh", "rck"))
    return [line for line in clock_sources(vdd, ui) if line.startswith(keep)]


def differential_source(name, plus, minus, points, common):
    """A differential waveform of (time, volts) points about common, 50 Ohm a side."""
    high = [(t, common + v / 2) for t, v in points]
    low = [(t, common - v / 2) for t, v in points]
    return [prbs.pwl_source(f"v{name}p", f"{name}sp", "0", high),
            prbs.pwl_source(f"v{name}n", f"{name}sn", "0", low),
            f"r{name}p {name}sp {plus} {SOURCE_OHMS}",
            f"r{name}n {name}sn {minus} {SOURCE_OHMS}"]


def lane_instances(lane, prefixes, nets):
    """Instance lines of the rx_lane netlist lane whose names start with
    prefixes, each net renamed through nets (vss to ground, every group supply
    to vdd), so that a deck wires those cells as the lane does."""
    lines, current = [], ""
    for raw in lane.splitlines():
        if raw.startswith("+"):
            current += " " + raw[1:].strip()
            continue
        if current:
            lines.append(current)
        current = raw.strip()
    lines.append(current)
    nets = dict({port: "vdd" for port in LANE_SUPPLIES.values()}, **nets, vss="0")
    found = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith(prefixes):
            found.append(" ".join([words[0]] + [nets.get(w, w) for w in words[1:-1]] + [words[-1]]))
    if not found:
        raise CharacterisationError(f"rx_lane has no instance named {prefixes}")
    return found


def front_end(loads, summers="cells"):
    """The data path from pads to the summers' outputs. Each summer output
    carries two slicers held in reset, as their measured input capacitance
    (slicer_loads) rather than 127 devices each.

    summers "sensed" feeds the summer cells through 0 V sources (vsump, vsumn)
    whose current gives their input load; a number puts that capacitance (F)
    on each delay buffer output in place of the summers and their loads.
    """
    lines = [
        BIAS,
        "xterm inp inn vcm vdd 0 rx_term",
        "xctle1 inp inn c1p c1n ctle1 ctle0 vbn0 vdd 0 ctle_stage1",
        "xctle2 c1p c1n c2p c2n ctle1 ctle0 vbn1 vdd 0 ctle_stage2",
        f"xdelay c2p c2n dbp dbn {pins('dly', 4)} vbn2 vdd 0 delay_buf",
    ]
    nets = ("vcm", "c1p", "c1n", "c2p", "c2n", "dbp", "dbn")
    if summers not in ("cells", "sensed"):
        return (lines + wire_loads(nets)
                + [f"csummersp dbp 0 {summers:.4e}", f"csummersn dbn 0 {summers:.4e}"])
    inputs = "sump sumn" if summers == "sensed" else "dbp dbn"
    lines += [f"xsumeven {inputs} 0 vdd sep sen {pins('tap', 5)} vbn3 vdd 0 summer",
              f"xsumodd {inputs} 0 vdd sop son {pins('tap', 5)} vbn4 vdd 0 summer"]
    for net in ("sep", "sen", "sop", "son"):
        lines.append(f"cslicers_{net} {net} 0 {2 * loads['input']:.4e}")
    lines += wire_loads(nets + ("sep", "sen", "sop", "son"))
    if summers == "sensed":
        lines += ["vsump dbp sump 0", "vsumn dbn sumn 0"]
    return lines


# SLICER LOADS
SLICER_LOAD_PERIODS = 8


def slicer_loads(setting):
    """A slicer's load on its input and on its clock, as capacitances.

    Input: the slicer held in reset (clock low, as in the pulse decks), its
    inputs at the summer's common mode of 0.8 vdd and driven differentially by
    +-0.5 V of small signal; C = Im(I) / (2 pi f 0.5 V) on one side at the
    clock frequency, half the bit rate.
    Clock: the slicer clocked by a bench phase through 50 Ohm with 20 mV on its
    inputs; the charge its clock pin draws over a rising edge, over the swing.
    """
    vdd, ui = setting.vdd, setting.ui
    frequency = setting.rate / 2
    common = 0.8 * vdd
    thresholds = " ".join(["0"] * 7)
    ac_lines = [f"vdd_lane vdd 0 {vdd}",
                f"vinp inp 0 dc {common} ac 0.5", f"vinn inn 0 dc {common} ac -0.5",
                f"xslicer inp inn 0 {thresholds} q qb vdd 0 slicer",
                "cl_q q 0 1f", "cl_qb qb 0 1f"]
    ac_control = (f"ac lin 1 {frequency:g} {frequency:g}\n"
                  "print imag(i(vinp)) > input.txt")
    run(setting, "slicer_input", deck("slicer input load in reset", setting.library(),
                                      "\n".join(ac_lines), ac_control))
    current = printed_values(setting.work / "slicer_input" / "input.txt", 1)[0]
    capacitance = abs(current) / (2 * np.pi * frequency * 0.5)

    stop = TX_START + SLICER_LOAD_PERIODS * setting.period
    clock_lines = supplies(vdd)[:1] + phase_sources(vdd, ui, (0,)) + [
        f"vinp inp 0 dc {common + 0.01}", f"vinn inn 0 dc {common - 0.01}",
        f"xslicer inp inn ck0 {thresholds} q qb vdd 0 slicer", "cl_q q 0 1f", "cl_qb qb 0 1f"]
    clock_control = (f"tran 0.5p {stop:.6e} 0 {setting.step}\n"
                     "wrdata clock.txt v(ck0) i(vck0)")
    run(setting, "slicer_clock", deck("slicer clock load", setting.library(),
                                      "\n".join(clock_lines), clock_control))
    time, (clock, clock_current) = spice.wrdata_columns(
        setting.work / "slicer_clock" / "clock.txt", 2)
    loads = {"input": float(capacitance),
             "clock": edge_capacitance(time, clock, clock_current, vdd, setting.period)}
    if not (0.05e-15 < loads["input"] < 100e-15 and 0.05e-15 < loads["clock"] < 100e-15):
        raise CharacterisationError(f"slicer loads out of any sense: input "
                                    f"{loads['input'] * 1e15:.3f} fF, clock "
                                    f"{loads['clock'] * 1e15:.3f} fF")
    return loads


# PULSE FIT
def channel_delay(channel):
    from channel.channel import delay
    return delay(channel)


def fitted_combinations():
    return [(ctle, FITTED_DELAY) for ctle in range(4)] + [CHECK]


def pulse_plan(setting, channel):
    """PRBS7 symbols and the code schedule: the first window opens once the
    channel has delivered WARM_UI bits, and each later one SETTLE_UI after its
    codes switch."""
    ui = setting.ui
    combinations = fitted_combinations()
    first = int(np.ceil(channel_delay(channel) / ui)) + WARM_UI
    starts = [first + k * (FIT_BITS + SETTLE_UI) for k in range(len(combinations))]
    count = starts[-1] + FIT_BITS + 1
    switches = [0.0] + [TX_START + (start - SETTLE_UI) * ui for start in starts[1:]]
    return {
        "symbols": 2.0 * prbs.prbs(7, count, SEED) - 1.0,
        "schedule": list(zip(switches, combinations)),
        "stop": TX_START + count * ui,
        "windows": [(TX_START + start * ui, TX_START + (start + FIT_BITS) * ui) for start in starts],
    }


def pulse_transient(setting, channel, loads):
    """PRBS7 through the channel and the front end while the CTLE and delay
    codes step through the fitted combinations."""
    vdd, ui = setting.vdd, setting.ui
    plan = pulse_plan(setting, channel)
    schedule = [(start, code_levels(vdd, ctle, 0, 0, delay=dly))
                for start, (ctle, dly) in plan["schedule"]]
    body = (transmitter(plan["symbols"], ui, channel) + supplies(vdd) + front_end(loads)
            + code_sources(schedule[0][1], ("tap",))
            + switched_code_sources(schedule, ("ctle", "dly")))
    control = (f"tran 0.5p {plan['stop']:.6e} 0 {FRONT_END_STEP}\n"
               "wrdata pulse.txt v(sep)-v(sen) v(sop)-v(son) v(dbp)-v(dbn)")
    name = f"pulse_{channel}"
    run(setting, name, deck(f"PRBS7 pulses, {channel} channel", setting.library(channel),
                            "\n".join(body), control))
    time, waves = spice.wrdata_columns(setting.work / name / "pulse.txt", 3)
    return plan, time, waves


def symbol(symbols, index):
    """Transmitted symbol n: idle (0) before the first bit, held after the last."""
    index = np.asarray(index)
    return np.where(index < 0, 0.0, symbols[np.clip(index, 0, len(symbols) - 1)])


def fit_pulse(time, wave, symbols, ui, window, start, count, points_per_ui=POINTS_PER_UI):
    """Least-squares pulse p on the grid start + j*ui/points_per_ui (j < count).

    Symbol n leaves the transmitter at TX_START + n*ui. For every phase r of the
    grid and every whole UI m in the window,
        y(TX_START + start + r*step + m*ui) = c_r + sum_q s[m - q] * p(start + r*step + q*ui),
    one convolution a phase with the same symbol matrix. Returns the pulse, the
    offset c (mean over phases) and the rms residual.
    """
    if count % points_per_ui:
        raise ValueError("the fitted span must be whole UIs")
    step = ui / points_per_ui
    spans = count // points_per_ui
    first = int(np.ceil((window[0] - TX_START - start) / ui))
    last = int(np.floor((window[1] - TX_START - start - ui) / ui))
    rows = np.arange(first, last + 1)
    if len(rows) < 2 * spans:
        raise measure.MeasurementError(f"{len(rows)} UIs in the window for {spans} unknowns")
    instants = (TX_START + start + rows[:, None] * ui + step * np.arange(points_per_ui)[None, :])
    samples = measure.sample(time, wave, instants.ravel()).reshape(instants.shape)
    matrix = np.column_stack([symbol(symbols, rows - q) for q in range(spans)]
                             + [np.ones(len(rows))])
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    residual = samples - matrix @ solution
    pulse = solution[:spans].reshape(-1)        # index q*points_per_ui + r
    return pulse, float(solution[spans].mean()), float(np.sqrt(np.mean(residual ** 2)))


def ac_responses(setting, channel, loads):
    """Small-signal response at the delay buffer output of every CTLE and delay
    code, from the transmitter."""
    vdd, ui = setting.vdd, setting.ui
    sources = transmitter(np.zeros(1), ui, channel)
    sources[0] += " ac 0.5"
    sources[1] += " ac -0.5"
    combinations = [(ctle, dly) for ctle in range(4) for dly in range(5)]
    control = []
    for ctle, dly in combinations:
        levels = code_levels(vdd, ctle, 0, 0, delay=dly)
        for pin in sorted(p for p in levels if p.startswith(("ctle", "dly"))):
            control.append(f"alter vc_{pin} dc {levels[pin]}")
        control += [AC_SWEEP, f"wrdata ac_{ctle}_{dly}.txt v(dbp)-v(dbn)"]
    body = (sources + supplies(vdd) + front_end(loads)
            + code_sources(code_levels(vdd, 0, 0, 0), ("ctle", "dly", "tap")))
    name = f"ac_{channel}"
    run(setting, name, deck(f"small-signal responses, {channel} channel",
                            setting.library(channel), "\n".join(body), "\n".join(control)))
    responses = {}
    for ctle, dly in combinations:
        data = spice.read_table(setting.work / name / f"ac_{ctle}_{dly}.txt")
        if data.shape[1] < 3:
            raise spice.SimulationError(f"ac_{ctle}_{dly}: no complex response written")
        responses[(ctle, dly)] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
    return responses


def form_pulse(pulse, step, frequency, ratio):
    """The pulse through a small-signal ratio: p' = IFFT(FFT(p) * R(f))."""
    phase = np.unwrap(np.angle(ratio))
    if np.max(np.abs(np.diff(phase))) > np.pi / 2:
        raise CharacterisationError("the small-signal ratio turns too fast to unwrap")
    count = 1 << int(np.ceil(np.log2(2 * len(pulse))))
    grid = np.fft.rfftfreq(count, step)
    magnitude = np.exp(np.interp(np.log(np.maximum(grid, frequency[0])), np.log(frequency),
                                 np.log(np.abs(ratio))))
    angle = np.interp(grid, np.concatenate(([0.0], frequency)), np.concatenate(([0.0], phase)))
    spectrum = np.fft.rfft(pulse, count) * magnitude * np.exp(1j * angle)
    return np.fft.irfft(spectrum, count)[:len(pulse)]


def compare_pulses(formed, direct):
    """Peak error and rms difference, each as a fraction of the direct pulse."""
    peak = abs(formed.max() - direct.max()) / direct.max()
    rms = np.sqrt(np.mean((formed - direct) ** 2)) / np.sqrt(np.mean(direct ** 2))
    return float(peak), float(rms)


def cursors(time, pulse, ui, before=1, after=3):
    """Cursors at the pulse's peak, from before UIs ahead to after UIs behind."""
    peak = time[int(np.argmax(pulse))]
    return {k: float(np.interp(peak + k * ui, time, pulse)) for k in range(-before, after + 1)}


def summer_curve(time, delayed, summer, windows, step=SUMMER_CURVE_STEP):
    """The summer as a static curve behind a small delay: y(t) = f(x(t - lag)).

    x is the delay buffer output and y the summer output. The lag is the one
    that leaves the least rms residual about the curve, which is the mean of
    y in each 2 mV bin of x. Returns the lag, the bin centres and means, and
    the residual.
    """
    instants = np.concatenate([np.arange(start, stop, 0.1e-12) for start, stop in windows])
    wanted = measure.sample(time, summer, instants)
    best = None
    for lag in np.arange(0.0, SUMMER_LAG_LIMIT, 0.25e-12):
        given = np.interp(instants - lag, time, delayed)
        edges = np.arange(given.min(), given.max() + step, step)
        bins = np.digitize(given, edges)
        counts = np.bincount(bins, minlength=len(edges) + 1)
        sums = np.bincount(bins, weights=wanted, minlength=len(edges) + 1)
        filled = np.nonzero(counts >= SUMMER_CURVE_SAMPLES)[0]
        centres = edges[filled - 1] + step / 2
        means = sums[filled] / counts[filled]
        residual = np.sqrt(np.mean((np.interp(given, centres, means) - wanted) ** 2))
        if best is None or residual < best[3]:
            best = (float(lag), centres, means, float(residual))
    return best


def through_summer(delayed_pulse, curve, ui, start, points_per_ui=POINTS_PER_UI):
    """Summer pulse for a delay buffer pulse: three periods of PRBS7 through the
    linear path and the summer's curve, the pulse fitted on the last period."""
    lag, centres, means, _ = curve
    step = ui / points_per_ui
    count = len(delayed_pulse)
    grid = start + step * np.arange(count)
    symbols = np.tile(2.0 * prbs.prbs(7, FIT_BITS, SEED) - 1.0, 3)
    train = np.zeros(len(symbols) * points_per_ui)
    train[::points_per_ui] = symbols
    lagged = np.interp(grid - lag, grid, delayed_pulse, left=0.0, right=0.0)
    given = np.convolve(train, lagged)[:len(train)]
    time = TX_START + start + step * np.arange(len(train))
    window = (time[-1] - (FIT_BITS + 1) * ui, time[-1] - ui / 2)
    return fit_pulse(time, np.interp(given, centres, means), symbols, ui, window, start, count)[0]


def finish_pulses(setting, channel, transient, responses):
    """All 20 pulses of a channel.

    Each CTLE code is fitted at one delay code, at the summer and at the delay
    buffer output. Another delay code moves the delay buffer pulse by the
    small-signal ratio of the two codes, and the summer, whose compression is
    what changes with the swing, is applied as its measured curve. One formed
    pulse is checked against its own fit.
    """
    ui = setting.ui
    step = ui / POINTS_PER_UI
    plan, time, (even, odd, delayed) = transient

    # fit every window on a wide span, then keep the span around the main cursor
    start = np.floor((channel_delay(channel) / ui - FIT_BEFORE_UI) * POINTS_PER_UI) * step
    count = (FIT_BEFORE_UI + FIT_AFTER_UI) * POINTS_PER_UI
    fitted, fitted_delayed, figures = {}, {}, {}
    for (_, combo), window in zip(plan["schedule"], plan["windows"]):
        pulse, offset, residual = fit_pulse(time, even, plan["symbols"], ui, window, start, count)
        odd_pulse, _, _ = fit_pulse(time, odd, plan["symbols"], ui, window, start, count)
        fitted_delayed[combo] = fit_pulse(time, delayed, plan["symbols"], ui, window, start,
                                          count)[0]
        fitted[combo] = pulse
        label = f"fit_{combo[0]}_{combo[1]}"
        figures[f"{label}_residual_mv"] = residual * 1e3
        figures[f"{label}_offset_mv"] = offset * 1e3
        figures[f"{label}_odd_summer_rms_pct"] = 100 * compare_pulses(odd_pulse, pulse)[1]
    curve = summer_curve(time, delayed, even, plan["windows"])
    figures.update(summer_lag_ps=curve[0] * 1e12, summer_curve_residual_mv=curve[3] * 1e3,
                   summer_input_peak_mv=1e3 * max(abs(curve[1][0]), abs(curve[1][-1])))
    peak = int(np.argmax(fitted[(0, FITTED_DELAY)]))
    keep = slice(peak - PULSE_BEFORE_UI * POINTS_PER_UI, peak + PULSE_AFTER_UI * POINTS_PER_UI)
    if keep.start < 0 or keep.stop > count:
        raise CharacterisationError(f"{channel}: the main cursor lies at the edge of the fitted span")
    pulse_start = start + keep.start * step

    pulses = np.zeros((4, 5, keep.stop - keep.start))
    for (ctle, dly), (frequency, response) in responses.items():
        base = responses[(ctle, FITTED_DELAY)][1]
        delayed_pulse = form_pulse(fitted_delayed[(ctle, FITTED_DELAY)], step, frequency,
                                   response / base)
        pulses[ctle, dly] = through_summer(delayed_pulse, curve, ui, start)[keep]
    formed_check = pulses[CHECK].copy()
    for combo, pulse in fitted.items():
        pulses[combo] = pulse[keep]
    peak_error, rms_error = compare_pulses(formed_check, pulses[CHECK])
    figures.update(check_peak_pct=100 * peak_error, check_rms_pct=100 * rms_error)
    print(f"{setting.corner} {channel}: pulse formed at ctle {CHECK[0]} dly {CHECK[1]} against its "
          f"own fit: peak {100 * peak_error:.2f}%, rms {100 * rms_error:.2f}% "
          f"(limit {100 * FORM_LIMIT:.0f}%); summer curve within {curve[3] * 1e3:.2f} mV rms "
          f"behind {curve[0] * 1e12:.2f} ps", flush=True)
    if max(peak_error, rms_error) > FORM_LIMIT:
        raise CharacterisationError(
            f"{channel}: the pulse formed at ctle {CHECK[0]} dly {CHECK[1]} misses its own fit "
            f"by {100 * peak_error:.1f}% peak, {100 * rms_error:.1f}% rms")
    direct = np.zeros((4, 5), dtype=bool)
    for combo in fitted:
        direct[combo] = True
    return pulse_start, step, pulses, direct, figures


# CLOCK MAP AND APERTURE
def deserialiser_clock_load(setting):
    """Charge that the deserialisers and their divider, wired as in rx_lane, draw
    from ckd and ckdb on a rising edge, as a capacitance on each."""
    vdd, ui, period = setting.vdd, setting.ui, setting.period
    stop = TX_START + DESER_LOAD_PERIODS * period
    instances = lane_instances(setting.read("circuits/rx_lane.sp"), ("xdes", "xdivider"),
                               {"ckd": "ck0", "ckdb": "ck4", "rst_n": "rstn", "deven": "din",
                                "dodd": "din", "eeven": "din", "eodd": "din"})
    outputs = sorted({word for line in instances for word in line.split()[1:-1]
                      if word.startswith(("q", "clk_1g5"))})
    lines = supplies(vdd)[:1] + phase_sources(vdd, ui, (0, 4)) + instances + [
        "vdin dins 0 dc 0", "rdin dins din 1k", f"vrstn rstns 0 dc {vdd}", "rrstn rstns rstn 1k",
    ] + [f"cl_{net} {net} 0 1f" for net in outputs]
    control = (f"tran 0.5p {stop:.6e} 0 {setting.step}\n"
               "wrdata load.txt v(ck0) i(vck0) v(ck4) i(vck4)")
    run(setting, "deser_load", deck("deserialiser clock load", setting.library(),
                                    "\n".join(lines), control))
    time, (clock, current, inverse, inverse_current) = spice.wrdata_columns(
        setting.work / "deser_load" / "load.txt", 4)
    return {"ckd": edge_capacitance(time, clock, current, vdd, period),
            "ckdb": edge_capacitance(time, inverse, inverse_current, vdd, period)}


def edge_capacitance(time, voltage, current, vdd, period):
    """Mean charge into the node over a rising edge, over the voltage it rose by."""
    rising = measure.crossings(time, voltage, vdd / 2, rising=True)
    rising = rising[(rising > time[0] + 2 * period) & (rising < time[-1] - period)]
    values = []
    for edge in rising:
        span = (time > edge - period / 2) & (time < edge)
        low = time[span][np.argmin(voltage[span])]
        span = (time > edge) & (time < edge + period / 2)
        high = time[span][np.argmax(voltage[span])]
        inside = (time >= low) & (time <= high)
        charge = np.trapezoid(current[inside], time[inside])
        values.append(abs(charge) / (np.interp(high, time, voltage) - np.interp(low, time, voltage)))
    if not values:
        raise measure.MeasurementError("no rising clock edge at the deserialisers")
    return float(np.mean(values))


def clock_schedule(setting):
    period = setting.period
    window = WINDOW_PERIODS * period
    first = TX_START + LEAD_PERIODS * period
    return [(0.0, 0)] + [(first + code * window, code) for code in range(64)]


def clock_chain(setting, deserialisers, loads, simulated=()):
    """Bench phases, clock input buffers, both interpolators and their cml2cmos, loaded
    as in the lane: the deserialisers' and the slicers' measured clock capacitance on
    every clock net but those in simulated, whose slicer the deck holds itself."""
    vdd, ui = setting.vdd, setting.ui
    lines = clock_sources(vdd, ui) + supplies(vdd) + [BIAS]
    for k in range(8):
        lines.append(f"xin{k} ck{k} cb{k} vdd 0 clk_inbuf")
    phases = " ".join(f"cb{k}" for k in range(7, -1, -1))
    for side, bias in (("d", "vbn5"), ("e", "vbn6")):
        controls = " ".join(pins(f"{side}{name}", width)
                            for name, width in (("sela", 4), ("selb", 4), ("wb", 8)))
        lines.append(f"xpi{side} {phases} {controls} pi{side}p pi{side}n {bias} vdd 0 pi")
        lines.append(f"xc2c{side} pi{side}p pi{side}n ck{side} ck{side}b vdd 0 cml2cmos")
    for clock in CLOCKS:
        if clock not in simulated:
            lines.append(f"cslicer_{clock} {clock} 0 {loads['clock']:.4e}")
    for clock in ("ckd", "ckdb"):
        lines.append(f"cdeser_{clock} {clock} 0 {deserialisers[clock]:.4e}")
    lines += wire_loads([f"cb{k}" for k in range(8)] + ["pidp", "pidn", "piep", "pien"]
                        + list(CLOCKS))
    return lines


def clock_transient(setting, deserialisers, loads):
    """Both interpolators through all 64 codes, loaded as in the lane, every slicer
    as its measured clock capacitance."""
    vdd, period = setting.vdd, setting.period
    schedule = clock_schedule(setting)
    stop = schedule[-1][0] + WINDOW_PERIODS * period
    lines = clock_chain(setting, deserialisers, loads)
    plan = [(start, code_levels(vdd, 0, 0, code)) for start, code in schedule]
    lines += switched_code_sources(plan, ("dsel", "esel", "dwb", "ewb"))
    control = (f"tran 0.5p {stop:.6e} 0 {CLOCK_MAP_STEP}\n"
               "wrdata clock.txt v(cks0) v(ckd) v(ckdb) v(cke) v(ckeb)")
    run(setting, "clock", deck("interpolator map", setting.library(), "\n".join(lines), control))
    return spice.wrdata_columns(setting.work / "clock" / "clock.txt", 5)


def aperture_plan(phase, period, span=APERTURE_SPAN, step=APERTURE_STEP, lead=LEAD_PERIODS):
    """Input levels, the mid-crossings of their edges, the first edge's and the stop time
    of the aperture deck.

    The clock crosses at TX_START + phase + n * period. Edge k is at
    TX_START + phase + k * period - span + (k - lead) * step, so that after the
    lead the edges step from span before the clock's crossing to span after it.
    """
    count = lead + int(round(2 * span / step)) + 1
    levels = [(-1) ** k * VERNIER_SWING / 2 for k in range(count + 2)]
    first = TX_START + phase - span - lead * step
    starts = first + np.arange(len(levels)) * (period + step)
    stop = TX_START + phase + (count + 0.5) * period
    return levels, starts, first, stop


def aperture_transient(setting, deserialisers, loads, phase):
    """The data even slicer on ckd at APERTURE_CODE, its input's edges stepping past
    the clock's crossing, which lies phase after TX_START in every period."""
    vdd, period = setting.vdd, setting.period
    levels, starts, first, stop = aperture_plan(phase, period)
    lines = clock_chain(setting, deserialisers, loads, simulated=("ckd",))
    lines += code_sources(code_levels(vdd, 0, 0, APERTURE_CODE), ("dsel", "esel", "dwb", "ewb"))
    vernier = prbs.pwl_points(levels, period + APERTURE_STEP, VERNIER_EDGE,
                              first - VERNIER_EDGE / 2)
    lines += differential_source("vernier", "sep", "sen", vernier, 0.8 * vdd)
    lines.append("xsde sep sen ckd 0 0 0 0 0 0 0 qde qbde vdd 0 slicer")
    lines += wire_loads(["sep", "sen"])
    control = (f"tran 0.5p {stop:.6e} 0 {setting.step}\n"
               "wrdata aperture.txt v(ckd) v(qde)")
    run(setting, "aperture", deck("slicer aperture", setting.library(), "\n".join(lines),
                                  control))
    time, (clock, decision) = spice.wrdata_columns(setting.work / "aperture" / "aperture.txt", 2)
    return time, clock, decision, levels, starts


def crossing_phase(time, wave, vdd, period, start, stop):
    """Phase after TX_START, within one period, of the last rising crossing in [start, stop)."""
    rising = measure.crossings(time, wave, vdd / 2, rising=True)
    rising = rising[(rising >= start) & (rising < stop)]
    if len(rising) == 0:
        raise measure.MeasurementError("no rising clock crossing in the window")
    return float((rising[-1] - TX_START) % period)


def clock_map(time, source, clocks, vdd, period, schedule):
    """Rising crossing of each clock after ck0's latest rising crossing at its
    source, the last one in each code's window."""
    waves = [np.asarray(source)] + [np.asarray(wave) for wave in clocks]
    if any(len(wave) != len(time) or not np.all(np.isfinite(wave)) for wave in waves):
        raise measure.MeasurementError("clock map: a wave is short or not a number")
    if len(time) == 0 or time[-1] < schedule[-1][0] + WINDOW_PERIODS * period - 1e-12:
        raise measure.MeasurementError("clock map: the transient ends before the last window")
    references = measure.crossings(time, source, vdd / 2, rising=True)
    instants = np.zeros((len(clocks), 64))
    for row, wave in enumerate(clocks):
        rising = measure.crossings(time, wave, vdd / 2, rising=True)
        for start, code in schedule[1:]:
            # Take the window's last crossing, not the one in a fixed one-period slot.
            # A slot would start on a ck0 crossing, so a clock that crosses with ck0
            # would sit on its edge, and a settling tail of 0.1 ps could leave it empty.
            inside = rising[(rising > start + period / 2)
                            & (rising <= start + WINDOW_PERIODS * period)]
            earlier = references[references <= inside[-1]] if len(inside) in (1, 2) else []
            if len(earlier) == 0:
                raise measure.MeasurementError(f"{CLOCKS[row]} code {code}: "
                                               f"{len(inside)} rising crossings in its window")
            instants[row, code] = (inside[-1] - earlier[-1]) % period
    return instants


def aperture(time, clock, decision, levels, starts, vdd, period):
    """Decision instant after the clock crossing, from a square wave whose edges
    pass the clock.

    Input level k starts at starts[k], the mid-crossing of its edge. A decision
    that shows the new level was taken after the input's edge, so the aperture
    lies between the latest edge offset decided new and the earliest decided old.
    """
    starts = np.asarray(starts)
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    edges = edges[(edges > TX_START + 2 * period) & (edges < time[-1] - period)]
    offsets, newer = [], []
    for edge in edges:
        index = int(np.argmin(np.abs(starts - edge)))
        change = starts[index]
        decided = np.interp(edge + period / 2, time, decision) > vdd / 2
        offsets.append(edge - change)
        newer.append(decided == (levels[index] > 0))
    offsets, newer = -np.array(offsets), np.array(newer)
    order = np.argsort(offsets)
    offsets, newer = offsets[order], newer[order]
    # the split with the fewest decisions on the wrong side
    wrong = [np.count_nonzero(~newer[:k]) + np.count_nonzero(newer[k:]) for k in range(len(newer) + 1)]
    split = int(np.argmin(wrong))
    if split in (0, len(newer)):
        raise measure.MeasurementError("the clock never passed the input edge")
    return float((offsets[split - 1] + offsets[split]) / 2), int(wrong[split])


def linearity_deg(instants, period):
    phase = np.unwrap(instants / period * 2 * np.pi) * 180 / np.pi
    error = phase - 360.0 / len(phase) * np.arange(len(phase))
    return float((error.max() - error.min()) / 2)


def characterise_clock(setting, loads):
    """Each interpolator code's clock instants, from a deck with every slicer as its
    clock load, then the data slicer's aperture, from a deck that holds it."""
    deserialisers = deserialiser_clock_load(setting)
    time, (source, ckd, ckdb, cke, ckeb) = clock_transient(setting, deserialisers, loads)
    schedule = clock_schedule(setting)
    instants = clock_map(time, source, (ckd, ckdb, cke, ckeb), setting.vdd, setting.period,
                         schedule)
    # the edge interpolator ran 16 codes ahead of the data one
    instants[2:] = np.roll(instants[2:], 16, axis=1)
    window = {code: start for start, code in schedule[1:]}[APERTURE_CODE]
    phase = crossing_phase(time, ckd, setting.vdd, setting.period,
                           window, window + WINDOW_PERIODS * setting.period)
    time, clock, decision, levels, starts = aperture_transient(setting, deserialisers, loads,
                                                               phase)
    delay, misplaced = aperture(time, clock, decision, levels, starts, setting.vdd,
                                setting.period)
    if misplaced > APERTURE_MISPLACED:
        raise measure.MeasurementError(f"{misplaced} data slicer decisions disagree with the "
                                       f"aperture of {delay * 1e12:.2f} ps")
    figures = {"aperture_ps": delay * 1e12, "aperture_misplaced": misplaced,
               "deserialiser_load_ckd_ff": deserialisers["ckd"] * 1e15,
               "deserialiser_load_ckdb_ff": deserialisers["ckdb"] * 1e15}
    for row, name in enumerate(CLOCKS):
        figures[f"{name}_code0_ps"] = instants[row, 0] * 1e12
        figures[f"{name}_inl_deg"] = linearity_deg(instants[row], setting.period)
    print(f"{setting.corner} clock: ckd code 0 at {figures['ckd_code0_ps']:.1f} ps, INL "
          + ", ".join(f"{name} {figures[name + '_inl_deg']:.2f}" for name in CLOCKS)
          + f" deg, aperture {figures['aperture_ps']:.2f} ps", flush=True)
    return instants, delay, figures


# TAP
def tap_step_transient(setting):
    """The odd data slicer, clocked by a bench phase, steers the even summer's
    tap from its real outputs; its own input toggles every two periods."""
    vdd, ui, period = setting.vdd, setting.ui, setting.period
    stop = TX_START + TAP_PERIODS * period
    levels = code_levels(vdd, 0, TAP_CODE, 0)
    toggles = [(vdd if k % 2 else 0.0) for k in range(TAP_PERIODS // 2 + 2)]
    stimulus = prbs.pwl_points(toggles, 2 * period, 15e-12, TX_START - period / 2)
    inverse = [(t, vdd - v) for t, v in stimulus]
    lines = supplies(vdd) + [BIAS] + phase_sources(vdd, ui, (0, 4)) + [
        "xterm inp inn vcm vdd 0 rx_term",
        "xctle1 inp inn c1p c1n ctle1 ctle0 vbn0 vdd 0 ctle_stage1",
        "xctle2 c1p c1n c2p c2n ctle1 ctle0 vbn1 vdd 0 ctle_stage2",
        f"xdelay c2p c2n dbp dbn {pins('dly', 4)} vbn2 vdd 0 delay_buf",
        f"xsumeven dbp dbn dodd doddb sep sen {pins('tap', 5)} vbn3 vdd 0 summer",
        f"xsumodd dbp dbn fbp fbn sop son {pins('tap', 5)} vbn4 vdd 0 summer",
        f"xdataodd sop son ck0 {pins('thdo', 7)} dodd doddb vdd 0 slicer",
        f"xedgeeven sop son 0 {pins('thee', 7)} eeven eevenb vdd 0 slicer",
        f"xdataeven sep sen 0 {pins('thde', 7)} deven devenb vdd 0 slicer",
        f"xedgeodd sep sen 0 {pins('theo', 7)} eodd eoddb vdd 0 slicer",
        prbs.pwl_source("vfbp", "fbps", "0", stimulus),
        prbs.pwl_source("vfbn", "fbns", "0", inverse),
        f"rfbp fbps fbp {SOURCE_OHMS}", f"rfbn fbns fbn {SOURCE_OHMS}",
    ] + lane_instances(setting.read("circuits/rx_lane.sp"), ("xdesdo",),
                       {"ckd": "ck4", "ckdb": "ck0", "load": "dload"}) + [
        "vdload dloads 0 dc 0", "rdload dloads dload 1k"] + [
        f"cl_qdo{k} qdo{k} 0 1f" for k in range(4)]
    lines += wire_loads(("vcm", "c1p", "c1n", "c2p", "c2n", "dbp", "dbn", "sep", "sen", "sop",
                         "son", "dodd", "doddb", "eeven", "eevenb", "deven", "devenb", "eodd",
                         "eoddb"))
    lines += code_sources(levels, ("ctle", "dly", "tap", "th"))
    control = (f"tran 0.5p {stop:.6e} 0 {setting.step}\n"
               "wrdata tap.txt v(sep)-v(sen) v(ck0) v(dodd)")
    run(setting, "tap_step", deck("tap step from a clocked decision", setting.library(),
                                  "\n".join(lines), control))
    time, waves = spice.wrdata_columns(setting.work / "tap_step" / "tap.txt", 3)
    return time, waves


def tap_waveform(time, summer, clock, decision, vdd, ui):
    """Mean normalised summer step against time from the deciding clock crossing."""
    period = 2 * ui
    edges = measure.crossings(time, clock, vdd / 2, rising=True)
    changes = np.sort(np.concatenate((measure.crossings(time, decision, vdd / 2, True),
                                      measure.crossings(time, decision, vdd / 2, False))))
    grid = (np.arange(int((2 * period - TAP_BEFORE_UI * ui) / ui * TAP_POINTS_PER_UI))
            / TAP_POINTS_PER_UI - TAP_BEFORE_UI) * ui
    steps, amplitudes = [], []
    for change in changes[TAP_SKIP_STEPS:]:
        edge = edges[edges < change][-1]
        if change - edge > ui or edge + 2 * period > time[-1]:
            continue
        before = np.interp(edge - TAP_BEFORE_UI * ui, time, summer)
        after = np.interp(edge + 2 * period - ui / 8, time, summer)
        steps.append((np.interp(edge + grid, time, summer) - before) / (after - before))
        amplitudes.append(abs(after - before) / 2)
    if len(steps) < 2:
        raise measure.MeasurementError(f"only {len(steps)} tap steps seen")
    return grid, np.mean(steps, axis=0), float(np.mean(amplitudes)), float(
        np.max(np.abs(steps[0] - steps[1])))


def tap_scale(setting):
    """h1 of every tap code from operating points with the fb inputs held each way,
    and the summer output common mode."""
    vdd = setting.vdd
    levels = code_levels(vdd, 0, 0, 0)
    lines = supplies(vdd) + [BIAS] + [
        "xterm inp inn vcm vdd 0 rx_term",
        "xctle1 inp inn c1p c1n ctle1 ctle0 vbn0 vdd 0 ctle_stage1",
        "xctle2 c1p c1n c2p c2n ctle1 ctle0 vbn1 vdd 0 ctle_stage2",
        f"xdelay c2p c2n dbp dbn {pins('dly', 4)} vbn2 vdd 0 delay_buf",
        f"xsumeven dbp dbn fbp fbn sep sen {pins('tap', 5)} vbn3 vdd 0 summer",
        "vfbp fbps 0 dc 0", "vfbn fbns 0 dc 0", "rfbp fbps fbp 1k", "rfbn fbns fbn 1k",
    ] + wire_loads(("vcm", "c1p", "c1n", "c2p", "c2n", "dbp", "dbn", "sep", "sen"))
    lines += code_sources(levels, ("ctle", "dly", "tap"))
    control = []
    for code in range(32):
        new = code_levels(vdd, 0, code, 0)
        control += [f"alter vc_tap{k} dc {new[f'tap{k}']}" for k in range(5)]
        for state in (0, 1):
            control += [f"alter vfbp dc {vdd if state else 0.0}",
                        f"alter vfbn dc {0.0 if state else vdd}", "op",
                        "print v(sep)-v(sen) >> tap.txt", "print v(sep)+v(sen) >> tap.txt"]
    run(setting, "tap_scale", deck("tap full scale against code", setting.library(),
                                   "\n".join(lines), "\n".join(control)))
    values = printed_values(setting.work / "tap_scale" / "tap.txt", 32 * 2 * 2).reshape(32, 2, 2)
    amplitude = (values[:, 0, 0] - values[:, 1, 0]) / 2
    if np.any(np.diff(amplitude) <= 0) or amplitude[-1] <= 0:
        raise CharacterisationError("tap amplitude does not rise with its code")
    return amplitude, float(values[0, :, 1].mean() / 2)


def printed_values(path, count):
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: nothing printed")
    values = [float(line.split("=")[1]) for line in path.read_text().splitlines() if "=" in line]
    if len(values) != count:
        raise spice.SimulationError(f"{path}: {len(values)} values printed, {count} expected")
    return np.array(values)


def characterise_tap(setting):
    time, (summer, clock, decision) = tap_step_transient(setting)
    grid, wave, step_amplitude, spread = tap_waveform(time, summer, clock, decision, setting.vdd,
                                                      setting.ui)
    amplitude, common = tap_scale(setting)
    settled = grid[np.nonzero(np.abs(wave - 1) > 0.1)[0][-1] + 1] if np.any(
        np.abs(wave - 1) > 0.1) else grid[0]
    figures = {"tap_full_scale_mv": amplitude[-1] * 1e3, "tap_code16_mv": amplitude[16] * 1e3,
               "tap_step_amplitude_mv": step_amplitude * 1e3,
               "tap_settled_10pct_ps": settled * 1e12,
               "tap_at_1ui": float(np.interp(setting.ui, grid, wave)),
               "tap_overshoot_pct": 100 * (wave.max() - 1), "tap_step_spread": spread,
               "summer_common_mode_v": common}
    print(f"{setting.corner} tap: full scale {figures['tap_full_scale_mv']:.1f} mV "
          f"(step {figures['tap_step_amplitude_mv']:.1f} mV), within 10% from "
          f"{figures['tap_settled_10pct_ps']:.1f} ps after the clock, "
          f"{100 * figures['tap_at_1ui']:.1f}% at 1 UI", flush=True)
    return grid, wave, amplitude, common, figures


# SLICER THRESHOLD
def threshold_pins(prefix, code, vdd):
    bits = dict(zip(range(6, -1, -1), threshold_bits(code)))
    return {f"{prefix}{k}": vdd if bits[k] else 0.0 for k in range(7)}


def reference_levels(setting):
    """v(refn) - v(refp) of the threshold DAC at every code, by superposition of
    each bit's weight for each sign, from operating points; and the error of
    that superposition at the combined check code."""
    vdd = setting.vdd
    common = 0.78 * vdd
    lines = [f"vdd_slicer vdd 0 {vdd}", f"vinp inps 0 dc {common}", f"vinn inns 0 dc {common}",
             f"rinp inps inp {SOURCE_OHMS}", f"rinn inns inn {SOURCE_OHMS}",
             "vclk clks 0 dc 0", f"rclk clks clk {SOURCE_OHMS}",
             f"xs inp inn clk {pins('thr', 7)} q qb vdd 0 slicer"]
    lines += code_sources(threshold_pins("thr", 0, vdd))
    simulated = [0] + [sign * (1 << bit) for bit in range(6) for sign in (1, -1)] + [CHECK_CODE]
    control = []
    for code in simulated:
        control += [f"alter vc_{pin} dc {level}"
                    for pin, level in threshold_pins("thr", code, vdd).items()]
        control += ["op", "print v(xs.refn)-v(xs.refp) >> ref.txt"]
    run(setting, "slicer_reference", deck("threshold reference against code", setting.library(),
                                          "\n".join(lines), "\n".join(control)))
    level = dict(zip(simulated, printed_values(setting.work / "slicer_reference" / "ref.txt",
                                               len(simulated))))

    def superposed(code):
        sign = 1 if code >= 0 else -1
        return level[0] + sum(level[sign * (1 << bit)] - level[0]
                              for bit in range(6) if abs(code) >> bit & 1)

    reference = np.array([superposed(code) for code in range(-63, 64)])
    return reference, float(level[CHECK_CODE] - superposed(CHECK_CODE))


def trip_transient(setting, name, codes, centres, halves, common, step=TRIP_STEP):
    """Each slicer, clocked by its own bench phase, sees a slow ramp across its
    expected trip point; returns the trip point of each."""
    vdd, ui, period = setting.vdd, setting.ui, setting.period
    cycles = [int(np.ceil(2 * half / step)) for half in halves]
    stop = TX_START + (TRIP_LEAD + max(cycles) + 2) * period
    lines = supplies(vdd)[:1] + phase_sources(vdd, ui, range(0, 2 * len(codes), 2))
    ramps = []
    for index, (code, centre, half, count) in enumerate(zip(codes, centres, halves, cycles)):
        phase = 2 * index
        begin = TX_START + phase * period / 8 + (TRIP_LEAD - 0.5) * period
        low = centre - half
        points = [(0.0, low), (begin, low), (begin + count * period, low + count * step)]
        ramps.append((low, begin, count))
        lines += differential_source(f"ramp{index}", f"in{index}p", f"in{index}n", points, common)
        lines.append(f"xs{index} in{index}p in{index}n ck{phase} {pins(f'thr{index}_', 7)} "
                     f"q{index} qb{index} vdd 0 slicer")
        lines += [f"cl_q{index} q{index} 0 {{2f*cscale}}", f"cl_qb{index} qb{index} 0 {{2f*cscale}}"]
        lines += code_sources(threshold_pins(f"thr{index}_", code, vdd))
        lines += wire_loads((f"q{index}", f"qb{index}"))
    control = (f"tran 0.5p {stop:.6e} 0 {setting.step}\n"
               "wrdata trip.txt " + " ".join(f"v(ck{2 * k}) v(q{k})" for k in range(len(codes))))
    run(setting, name, deck("slicer trip points", setting.library(), "\n".join(lines), control))
    time, waves = spice.wrdata_columns(setting.work / name / "trip.txt", 2 * len(codes))
    trips = []
    for index, (low, begin, count) in enumerate(ramps):
        edges = measure.crossings(time, waves[2 * index], vdd / 2, rising=True)
        edges = edges[(edges > begin) & (edges < begin + count * period)]
        ones = np.array([np.interp(edge + period / 2, time, waves[2 * index + 1]) > vdd / 2
                         for edge in edges])
        if len(ones) < 4 or ones[0] or not ones[-1]:
            raise measure.MeasurementError(
                f"slicer code {codes[index]}: trip outside its ramp from {low * 1e3:.2f} to "
                f"{(low + count * step) * 1e3:.2f} mV")
        # zeros counted, so decisions that alternate near the trip still place it at 50%
        inputs = low + (edges - begin) / period * step
        zeros = int(np.count_nonzero(~ones))
        trips.append(float(inputs[0] + (zeros - 0.5) * step))
    return np.array(trips)


def characterise_slicer(setting, common):
    """Trip point against code at the summer's output common mode: the DAC's
    reference from operating points, its gain to the trip point from ramps."""
    reference, superposition_error = reference_levels(setting)
    relative = reference - reference[63]

    # the gain follows the input common mode by about 0.6% a mV, so a first pass
    # on small codes finds it before the larger codes are ramped
    codes = list(GAIN_CODES)
    guess = TRIP_GAIN_GUESS * relative[np.array(codes) + 63]
    halves = GAIN_SPREAD * np.abs(guess) + 1.0e-3
    trips = trip_transient(setting, "slicer_trip_small", codes, guess, halves, common, GAIN_STEP)
    gain, offset = np.polyfit(relative[np.array(codes) + 63], trips, 1)
    larger = list(TRIP_CODES) + [CHECK_CODE]
    guess = offset + gain * relative[np.array(larger) + 63]
    halves = 0.01 * np.abs(guess) + 1.0e-3
    trips = np.concatenate((trips, trip_transient(setting, "slicer_trip_large", larger, guess,
                                                  halves, common)))
    codes += larger

    # trip = offset + gain * reference on every code but the check
    fit = np.array(codes[:-1]) + 63
    gain, offset = np.polyfit(relative[fit], trips[:-1], 1)
    thresholds = offset + gain * relative
    error = trips[-1] - thresholds[CHECK_CODE + 63]
    steps = np.diff(thresholds)
    figures = {"slicer_gain": gain, "slicer_offset_mv": offset * 1e3,
               "slicer_check_error_mv": error * 1e3,
               "slicer_check_error_pct": 100 * error / abs(trips[-1]),
               "slicer_superposition_error_mv": superposition_error * 1e3,
               "slicer_reach_positive_mv": (thresholds[-1] - thresholds[63]) * 1e3,
               "slicer_reach_negative_mv": (thresholds[63] - thresholds[0]) * 1e3,
               "slicer_step_max_mv": steps.max() * 1e3, "slicer_step_min_mv": steps.min() * 1e3,
               "slicer_common_mode_v": common}
    for code, trip in zip(codes, trips):
        figures[f"slicer_trip_{code:+d}_mv"] = trip * 1e3
    for bit in range(6):
        figures[f"slicer_bit{bit}_mv"] = (thresholds[63 + (1 << bit)] - thresholds[63]) * 1e3
        figures[f"slicer_bit{bit}_negative_mv"] = (thresholds[63] - thresholds[63 - (1 << bit)]) * 1e3
    print(f"{setting.corner} slicer: at {common:.3f} V common mode the gain from reference to "
          f"threshold is {gain:.4f}, code 0 trips at {thresholds[63] * 1e3:.3f} mV, code "
          f"{CHECK_CODE} at {trips[-1] * 1e3:.2f} mV against {thresholds[CHECK_CODE + 63] * 1e3:.2f}"
          f" mV predicted ({error * 1e3:+.3f} mV); DAC superposition error "
          f"{superposition_error * 1e3:+.4f} mV", flush=True)
    if abs(error) > CHECK_LIMIT:
        raise CharacterisationError(f"slicer threshold at code {CHECK_CODE} misses the "
                                    f"prediction by {error * 1e3:.2f} mV")
    return thresholds, figures


def tap_and_slicer(setting):
    tap = characterise_tap(setting)
    thresholds, figures = characterise_slicer(setting, tap[3])
    return tap, thresholds, figures


# WHOLE CHARACTERISATION
def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def netlist_sources(setting, environment, channel):
    """The netlists the decks read, each with the SHA-256 of the text they read."""
    def digest(text):
        return hashlib.sha256(text.encode()).hexdigest()

    used = ["circuits/rx_lane.sp", f"channel/{CHANNELS[channel]}.sp"]
    if environment is None:
        used += [f"circuits/{block}.sp" for block in LANE_BLOCKS]
        sources = {}
    else:
        sources = {"signoff netlist": digest(setting.netlist)}
    sources.update({name: digest(setting.files[name]) for name in used})
    return sources


def characterise_channels(corner="tt", channels=("long", "short"), cores=2, work=None,
                          environment=None, wscale=None, command=None, rate=RATE):
    """Block data of each channel at one corner and bit rate; the clock, tap and
    slicer decks, which no channel bears on, are run once for all."""
    setting = make_setting(corner, wscale, work, environment, rate)
    before = cpu_seconds()
    loads = slicer_loads(setting)
    print(f"{setting.corner} slicer loads: input {loads['input'] * 1e15:.3f} fF a side in reset, "
          f"clock {loads['clock'] * 1e15:.3f} fF", flush=True)
    # longest decks first, so that they overlap on the cores
    with ThreadPoolExecutor(max_workers=cores) as pool:
        transients = {}
        for index, channel in enumerate(channels):
            transients[channel] = pool.submit(pulse_transient, setting, channel, loads)
            if index == 0:
                clock = pool.submit(characterise_clock, setting, loads)
        responses = {channel: pool.submit(ac_responses, setting, channel, loads)
                     for channel in channels}
        rest = pool.submit(tap_and_slicer, setting)
        pulses = {channel: finish_pulses(setting, channel, transients[channel].result(),
                                         responses[channel].result()) for channel in channels}
        instants, delay, clock_figures = clock.result()
        (tap_grid, tap_wave, tap_amplitude, _, tap_figures), thresholds, slicer_figures = \
            rest.result()
    seconds = cpu_seconds() - before

    results = {}
    for channel in channels:
        pulse_start, step, pulse_array, direct_mask, pulse_figures = pulses[channel]
        time = pulse_start + step * np.arange(pulse_array.shape[2])
        figures = dict(pulse_figures, **clock_figures, **tap_figures, **slicer_figures)
        figures["cpu_seconds_all_channels"] = seconds
        figures["decks_taken_from_store"] = len(setting.shared)
        figures["slicer_input_load_ff"] = loads["input"] * 1e15
        figures["slicer_clock_load_ff"] = loads["clock"] * 1e15
        figures.update({f"deck_seconds_{name}": value for name, value in setting.seconds.items()})
        for ctle in range(4):
            for dly in range(5):
                for k, value in cursors(time, pulse_array[ctle, dly], setting.ui).items():
                    figures[f"pulse_{ctle}_{dly}_h{k:+d}_mv"] = value * 1e3
        meta = {
            "generated": (f"Generated by model/characterise.py from transistor simulations at "
                          f"corner {setting.corner}, {channel} channel; regenerate, do not edit"),
            "command": command or "",
            "corner": setting.corner, "channel": channel, "vdd": setting.vdd,
            "largest_step": setting.step, "pulse_largest_step": FRONT_END_STEP,
            "clock_map_largest_step": CLOCK_MAP_STEP,
            "netlists": netlist_sources(setting, environment, channel),
            "fitted_pulses": [list(combo) for combo in fitted_combinations()],
            "figures": figures,
        }
        results[channel] = BlockData(
            corner=setting.corner, channel=channel, rate=setting.rate, pulse_start=pulse_start,
            pulse_step=step, pulses=pulse_array, pulse_direct=direct_mask,
            tap_start=tap_grid[0], tap_step=tap_grid[1] - tap_grid[0], tap_wave=tap_wave,
            tap_amplitude=tap_amplitude, pi_instants=instants, aperture=delay,
            threshold_volts=thresholds, meta=meta)
    print(f"{setting.corner}: characterisation of {', '.join(channels)} took {seconds:.0f} CPU "
          f"seconds; {len(setting.shared)} decks taken from {DECK_STORE} "
          f"({', '.join(sorted(setting.shared)) or 'none'}); ngspice's own time of each deck: "
          + ", ".join(f"{name} {value:.0f} s" for name, value in sorted(setting.seconds.items())),
          flush=True)
    return results


def characterise(corner="tt", channel="long", cores=2, work=None, environment=None, wscale=None,
                 rate=RATE):
    """Block data of one corner and one channel from the corner's own block simulations."""
    return characterise_channels(corner, (channel,), cores, work, environment, wscale,
                                 rate=rate)[channel]


def main():
    parser = argparse.ArgumentParser(description="block data for the lane model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--channel", action="append", choices=sorted(CHANNELS))
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--wscale", type=float)
    parser.add_argument("--rate", type=float, default=RATE, help="bit rate, b/s")
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases",
                        help="folder for blocks_<corner>_<channel>.npz")
    parser.add_argument("--work", type=Path)
    args = parser.parse_args()
    channels = tuple(args.channel or ("long", "short"))
    command = " ".join(["python model/characterise.py", "--corner", shlex.quote(args.corner)]
                       + [f"--channel {channel}" for channel in channels]
                       + ([f"--wscale {args.wscale:g}"] if args.wscale else [])
                       + ([f"--rate {args.rate:g}"] if args.rate != RATE else []))
    results = characterise_channels(args.corner, channels, args.cores, args.work, None,
                                    args.wscale, command, args.rate)
    for channel, blocks in results.items():
        suffix = "" if args.rate == RATE else f"_{args.rate / 1e9:g}g"
        path = args.out / f"blocks_{args.corner}_{channel}{suffix}.npz"
        blocks.save(path)
        print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, CharacterisationError,
            OSError) as failure:
        print(f"characterisation failed: {failure}", file=sys.stderr)
        sys.exit(1)
