import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from channel import channel, macromodel  # noqa: E402
from rxlane import spice  # noqa: E402

# BENCH SET-UP

UI = 1 / 12e9
EDGE = 15e-12
SWING = 0.6             # Vppd at the source, behind 50 ohm a side
SOURCE_COMMON = 0.35
LOAD_COMMON = 0.56
PULSE_START = 50e-12

F_MAX = 100e9           # spectrum kept for the reference pulse
WINDOW = 20.48e-9       # period of the reference pulse
STEP = 0.5e-12

PEAK_TOLERANCE = 0.05
RMS_TOLERANCE = 0.03
COMPARE_BEFORE = 0.25e-9
COMPARE_SPAN = 1e-9

AC_POINTS = 200
AC_LOW = 0.1e9
AC_HIGH = 20e9

# Same steps as the lane transient
LANE_STEP = 0.5e-12
LANE_LARGEST_STEP = 2e-12


class ChannelFileError(ValueError):
    pass


def check_channel_file(name, path=None):
    """Read a written channel netlist and refuse one that is missing or not ours."""
    path = Path(path) if path else macromodel.path(name)
    if not path.is_file():
        raise ChannelFileError(f"{path}: no channel file")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    subckt = f"channel_{name}"
    if not lines or lines[0] != macromodel.GENERATED:
        raise ChannelFileError(f"{path}: not a file written by channel/macromodel.py")
    if not re.search(rf"(?im)^\.subckt {subckt} txp txn rxp rxn vss\s*$", text) or \
            not re.search(rf"(?im)^\.ends {subckt}\s*$", text):
        raise ChannelFileError(f"{path}: no complete subcircuit {subckt}")
    return path


# GENERATED NETLIST AGAINST A FRESH FIT

VALUE_TOLERANCE = 1e-4  # relative, on every number of a netlist line

NUMBER = re.compile(r"(?<![\w.])[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?![\w.])")


def split_line(line):
    """Text between the numbers of one netlist line, and the numbers."""
    return NUMBER.split(line.strip()), [float(x) for x in NUMBER.findall(line)]


def netlist_differences(expected, actual, tolerance=VALUE_TOLERANCE):
    """Lines of two netlists that differ in names, nodes or layout, or in a
    number by more than the relative tolerance. Comment lines are skipped."""
    def elements(text):
        return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]

    expected_lines = elements(expected)
    actual_lines = elements(actual)
    differences = []
    if not expected_lines or not actual_lines:
        differences.append("no element lines")
    if len(expected_lines) != len(actual_lines):
        differences.append(f"{len(expected_lines)} element lines against {len(actual_lines)}")
    for number, (left, right) in enumerate(zip(expected_lines, actual_lines), 1):
        left_text, left_values = split_line(left)
        right_text, right_values = split_line(right)
        if left_text != right_text:
            differences.append(f"line {number}: {left!r} against {right!r}")
        elif not np.allclose(right_values, left_values, rtol=tolerance, atol=0):
            differences.append(f"line {number}: values {left!r} against {right!r}")
    return differences


# DECKS

def source_lines(analysis):
    """Sources of 50 ohm a side at the transmitter, 50 ohm loads at the receiver.

    The ac decks drive one end in the differential ("diff") or common ("common")
    mode, and "reverse" swaps source and load so the receiver end is driven.
    """
    low = SOURCE_COMMON - SWING / 4
    high = SOURCE_COMMON + SWING / 4
    width = UI - EDGE
    driven, loaded = ("rx", "tx") if analysis == "reverse" else ("tx", "rx")
    if analysis == "tran":
        plus = f"pulse({low} {high} {PULSE_START} {EDGE} {EDGE} {width} 1)"
        minus = f"pulse({high} {low} {PULSE_START} {EDGE} {EDGE} {width} 1)"
    elif analysis == "common":
        plus = minus = f"dc {SOURCE_COMMON} ac 1"
    else:
        plus = f"dc {SOURCE_COMMON} ac 1"
        minus = f"dc {SOURCE_COMMON} ac -1"
    return [f"Vsp sp 0 {plus}", f"Vsn sn 0 {minus}",
            f"Rsp sp {driven}p 50", f"Rsn sn {driven}n 50",
            f"Vload vl 0 {LOAD_COMMON}",
            f"Rlp {loaded}p vl 50", f"Rln {loaded}n vl 50"]


def deck(name, path, analysis, control):
    return "\n".join([
        f"* channel_{name} {analysis}",
        f".include {Path(path).resolve()}",
        f"Xchannel txp txn rxp rxn 0 channel_{name}",
        *source_lines(analysis),
        ".control",
        "set wr_singlescale",
        *control,
        ".endc",
        ".end", ""])


# NETLIST IN NGSPICE

def simulate_ac(name, folder, analysis="diff", path=None):
    """ngspice ac of the written channel: frequencies and the complex
    transmission and reflection at the driven end, in the driven mode."""
    path = check_channel_file(name, path)
    folder = Path(folder)
    if analysis not in ("diff", "common", "reverse"):
        raise ValueError(f"unknown ac analysis {analysis!r}")
    near, far = ("rx", "tx") if analysis == "reverse" else ("tx", "rx")
    combine = "+" if analysis == "common" else "-"
    control = [f"save v({near}p) v({near}n) v({far}p) v({far}n)",
               f"ac lin {AC_POINTS} {AC_LOW} {AC_HIGH}",
               f"let through = v({far}p) {combine} v({far}n)",
               f"let back = v({near}p) {combine} v({near}n) - 1",
               "wrdata ac.txt real(through) imag(through) real(back) imag(back)"]
    spice.run(deck(name, path, analysis, control), folder, f"{name}_{analysis}")
    data = spice.read_table(folder / "ac.txt")
    if data.shape != (AC_POINTS, 5):
        raise spice.SimulationError(f"{folder / 'ac.txt'}: expected {AC_POINTS} rows of 5 columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def simulate_sdd21(name, folder, path=None):
    f, through, _ = simulate_ac(name, folder, "diff", path)
    return f, through


def operating_point(name, folder, path=None):
    """DC volts at the pins and at the line side of the coupling capacitors."""
    path = check_channel_file(name, path)
    folder = Path(folder)
    nodes = ("txp", "txn", "xchannel.ap", "xchannel.an", "rxp", "rxn")
    control = ["op", "print " + " ".join(f"v({node})" for node in nodes) + " > op.txt"]
    spice.run(deck(name, path, "common", control), folder, f"{name}_op")
    text = (folder / "op.txt").read_text() if (folder / "op.txt").exists() else ""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*v\(([\w.]+)\)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if set(values) != set(nodes):
        raise spice.SimulationError(f"{folder / 'op.txt'}: operating point not printed")
    return values


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate_pulse(name, folder, stop=None, step=STEP, largest=None, path=None):
    """ngspice transient of the written channel: time, differential volts, seconds."""
    path = check_channel_file(name, path)
    folder = Path(folder)
    if stop is None:
        stop = channel.delay(name) + PULSE_START + 2e-9
    control = ["save v(rxp) v(rxn)",
               f"tran {step} {stop}" + (f" 0 {largest}" if largest else ""),
               "let vdiff = v(rxp) - v(rxn)",
               "wrdata pulse.txt vdiff"]
    started = child_seconds()
    spice.run(deck(name, path, "tran", control), folder, f"{name}_tran")
    seconds = child_seconds() - started
    data = spice.read_table(folder / "pulse.txt")
    if data.shape[1] != 2 or data[-1, 0] < 0.99 * stop:
        raise spice.SimulationError(f"{folder / 'pulse.txt'}: transient incomplete")
    if not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{folder / 'pulse.txt'}: pulse has non-finite values")
    return data[:, 0], data[:, 1], seconds


# MODEL PULSE

def source_spectrum(f):
    """Spectrum of the differential source pulse, a UI wide at half height."""
    delay = PULSE_START + EDGE / 2 + UI / 2
    return SWING * UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * delay)


def pulse_through(response, dc, step=STEP):
    """Receiver pulse for a response sampled at k/WINDOW, k = 1 up to F_MAX."""
    df = 1 / WINDOW
    count = len(response)
    f = np.arange(1, count + 1) * df
    points = int(round(WINDOW / step))
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[0] = dc * source_spectrum(0.0)
    spectrum[1:count + 1] = response * source_spectrum(f)

    # A matched source sends half its EMF into the line.
    v = np.fft.irfft(spectrum / 2, n=points) / step
    return np.arange(points) * step, v


def model_pulse(name, step=STEP):
    """Pulse at the receiver pads from the scikit-rf model, by inverse FFT."""
    count = int(round(F_MAX * WINDOW))
    f = np.arange(1, count + 1) / WINDOW

    # The coupling capacitors hold their charge over the window, so the DC
    # bin is the line's own DC gain instead of the zero of the capacitors.
    line_dc = channel.R_DC * channel.length(name)
    dc = 2 * channel.Z_REFERENCE / (2 * channel.Z_REFERENCE + line_dc)
    return pulse_through(channel.sdd21(name, f), dc, step)


# FIGURES

def compare(name, folder, path=None):
    """Pulse of the channel netlist in ngspice against the model: a dict of figures."""
    t_model, v_model = model_pulse(name)
    peak_index = int(np.argmax(v_model))
    t_peak = t_model[peak_index]
    t_sim, v_sim, seconds = simulate_pulse(name, folder, path=path)

    window = (t_model >= t_peak - COMPARE_BEFORE) & (t_model < t_peak - COMPARE_BEFORE + COMPARE_SPAN)
    if t_model[window][-1] > t_sim[-1]:
        raise spice.SimulationError(f"{folder}: transient ends before the comparison window")
    sim = np.interp(t_model[window], t_sim, v_sim)
    model = v_model[window]
    model_peak = model.max()
    sim_peak = sim.max()
    return {
        "model_peak_mv": 1e3 * model_peak,
        "spice_peak_mv": 1e3 * sim_peak,
        "peak_error_pct": 100 * (sim_peak / model_peak - 1),
        "rms_error_pct": 100 * np.sqrt(np.mean((sim - model) ** 2)) / model_peak,
        "peak_time_ps": 1e12 * t_peak,
        "spice_peak_time_ps": 1e12 * t_model[window][np.argmax(sim)],
        "tran_seconds": seconds,
    }


def passes(figures):
    return abs(figures["peak_error_pct"]) <= 100 * PEAK_TOLERANCE and \
        figures["rms_error_pct"] <= 100 * RMS_TOLERANCE


def ac_figures(name, folder, path=None):
    """Loss at the Nyquist frequency and worst errors against the model, 0.1 to 20 GHz."""
    network = None
    figures = {}
    for analysis, through_index, back_index in (("diff", (1, 0), (0, 0)),
                                                ("common", (3, 2), (2, 2)),
                                                ("reverse", (0, 1), (1, 1))):
        f, through, back = simulate_ac(name, Path(folder) / analysis, analysis, path)
        if network is None:
            network = channel.network(name, f)
        model_through = network.s[:, through_index[0], through_index[1]]
        model_back = network.s[:, back_index[0], back_index[1]]
        label = {"diff": "sdd21", "common": "scc21", "reverse": "sdd12"}[analysis]
        figures[f"{label}_max_error_db"] = float(np.abs(20 * np.log10(np.abs(through / model_through))).max())
        figures[f"{label}_max_error"] = float(np.abs(through - model_through).max())
        reflection = {"diff": "sdd11", "common": "scc11", "reverse": "sdd22"}[analysis]
        figures[f"{reflection}_max_error"] = float(np.abs(back - model_back).max())
        if analysis == "diff":
            k = int(np.argmin(np.abs(f - channel.F_NYQUIST)))
            if abs(f[k] - channel.F_NYQUIST) > 1e6:
                raise spice.SimulationError(f"{folder}: no ac point at {channel.F_NYQUIST:.3g} Hz")
            figures["sdd21_nyquist_loss_db"] = float(-20 * np.log10(np.abs(through[k])))
            figures["model_nyquist_loss_db"] = float(-20 * np.log10(np.abs(model_through[k])))
    return figures


def transient_cost(name, folder, stop=20e-9):
    """CPU seconds and late ringing (V) of a transient of the channel alone,
    with the lane's steps. The ringing is the largest pulse over the last 5 ns."""
    t, v, seconds = simulate_pulse(name, folder, stop=stop, step=LANE_STEP, largest=LANE_LARGEST_STEP)
    return seconds, float(np.abs(v[t > stop - 5e-9]).max())


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder for the ngspice output")
    parser.add_argument("--cost", action="store_true",
                        help="also time a 20 ns transient with the lane's steps")
    args = parser.parse_args()
    for name in channel.TARGET_LOSS_DB:
        folder = Path(args.folder) / name
        figures = compare(name, folder)
        figures.update(ac_figures(name, folder))
        point = operating_point(name, folder / "op")
        figures["op_line_side_v"] = point["xchannel.ap"]
        figures["op_receiver_v"] = point["rxp"]
        if args.cost:
            seconds, ringing = transient_cost(name, folder / "cost")
            figures["tran_20ns_seconds"] = seconds
            figures["ringing_after_15ns_mv"] = 1e3 * ringing
        for key, number in figures.items():
            print(f"{name}_{key} = {number:.5g}")
