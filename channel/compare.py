import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from channel import channel, ladder  # noqa: E402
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


class LadderFileError(ValueError):
    pass


def check_ladder_file(name, path=None):
    """Read a written ladder and refuse one that is missing or not ours."""
    path = Path(path) if path else ladder.path(name)
    if not path.is_file():
        raise LadderFileError(f"{path}: no ladder file")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    subckt = f"channel_{name}"
    if len(lines) < 2 or lines[1] != ladder.GENERATED:
        raise LadderFileError(f"{path}: not a file written by channel/ladder.py")
    if not re.search(rf"(?im)^\.subckt {subckt} txp txn rxp rxn vss\s*$", text) or \
            not re.search(rf"(?im)^\.ends {subckt}\s*$", text):
        raise LadderFileError(f"{path}: no complete subcircuit {subckt}")
    return path


def source_lines(ac=False):
    low = SOURCE_COMMON - SWING / 4
    high = SOURCE_COMMON + SWING / 4
    width = UI - EDGE
    if ac:
        plus = f"dc {SOURCE_COMMON} ac 1"
        minus = f"dc {SOURCE_COMMON} ac -1"
    else:
        plus = f"pulse({low} {high} {PULSE_START} {EDGE} {EDGE} {width} 1)"
        minus = f"pulse({high} {low} {PULSE_START} {EDGE} {EDGE} {width} 1)"
    return [f"Vtxp sp 0 {plus}", f"Vtxn sn 0 {minus}",
            "Rtxp sp txp 50", "Rtxn sn txn 50",
            f"Vload vl 0 {LOAD_COMMON}",
            "Rrxp rxp vl 50", "Rrxn rxn vl 50"]


def deck(name, path, analysis):
    return "\n".join([
        f"* channel_{name} {analysis}",
        f".include {Path(path).resolve()}",
        f"Xchannel txp txn rxp rxn 0 channel_{name}",
        *source_lines(ac=analysis == "ac"),
        ".control",
        "set wr_singlescale",
        *analysis_lines(analysis),
        ".endc",
        ".end", ""])


def analysis_lines(analysis):
    if analysis == "ac":
        return ["save v(rxp) v(rxn)",
                "ac lin 200 0.1e9 20e9",
                "let sdd21 = v(rxp) - v(rxn)",
                "wrdata sdd21.txt real(sdd21) imag(sdd21)"]
    stop, step = analysis
    return ["save v(rxp) v(rxn)",
            f"tran {step} {stop}",
            "let vdiff = v(rxp) - v(rxn)",
            "wrdata pulse.txt vdiff"]


# LADDER IN NGSPICE

def simulate_sdd21(name, folder, path=None):
    """ngspice ac of the written ladder: frequencies and complex SDD21."""
    path = check_ladder_file(name, path)
    folder = Path(folder)
    spice.run(deck(name, path, "ac"), folder, f"{name}_ac")
    data = spice.read_table(folder / "sdd21.txt")
    if data.shape[1] != 3:
        raise spice.SimulationError(f"{folder / 'sdd21.txt'}: expected 3 columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate_pulse(name, folder, stop=None, step=STEP, path=None):
    """ngspice transient of the written ladder: time, differential volts, seconds."""
    path = check_ladder_file(name, path)
    folder = Path(folder)
    if stop is None:
        stop = channel.delay(name) + PULSE_START + 2e-9
    started = child_seconds()
    spice.run(deck(name, path, (stop, step)), folder, f"{name}_tran")
    seconds = child_seconds() - started
    data = spice.read_table(folder / "pulse.txt")
    if data.shape[1] != 2 or data[-1, 0] < 0.99 * stop:
        raise spice.SimulationError(f"{folder / 'pulse.txt'}: transient incomplete")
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


def compare(name, folder, path=None):
    """Pulse of the ladder in ngspice against the model: a dict of figures."""
    t_model, v_model = model_pulse(name)
    peak_index = int(np.argmax(v_model))
    t_peak = t_model[peak_index]
    t_sim, v_sim, seconds = simulate_pulse(name, folder, path=path)
    if not np.all(np.isfinite(v_sim)):
        raise spice.SimulationError(f"{folder}: pulse has non-finite values")

    window = (t_model >= t_peak - COMPARE_BEFORE) & (t_model < t_peak - COMPARE_BEFORE + COMPARE_SPAN)
    if t_model[window][-1] > t_sim[-1]:
        raise spice.SimulationError(f"{folder}: transient ends before the comparison window")
    sim = np.interp(t_model[window], t_sim, v_sim)
    model = v_model[window]
    model_peak = model.max()
    sim_peak = sim.max()
    return {
        "model_peak_mv": 1e3 * model_peak,
        "ladder_peak_mv": 1e3 * sim_peak,
        "peak_error_pct": 100 * (sim_peak / model_peak - 1),
        "rms_error_pct": 100 * np.sqrt(np.mean((sim - model) ** 2)) / model_peak,
        "peak_time_ps": 1e12 * t_peak,
        "ladder_peak_time_ps": 1e12 * t_model[window][np.argmax(sim)],
        "tran_seconds": seconds,
    }


def passes(figures):
    return abs(figures["peak_error_pct"]) <= 100 * PEAK_TOLERANCE and \
        figures["rms_error_pct"] <= 100 * RMS_TOLERANCE


def transient_cost(name, folder, stop=20e-9, step=0.2e-12):
    """CPU seconds of a transient with the lane's step, ladder alone."""
    return simulate_pulse(name, folder, stop=stop, step=step)[2]


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder for the ngspice output")
    parser.add_argument("--cost", action="store_true", help="also time a 20 ns transient at 0.2 ps")
    args = parser.parse_args()
    for name in channel.TARGET_LOSS_DB:
        folder = Path(args.folder) / name
        figures = compare(name, folder)
        for key, number in figures.items():
            print(f"{name}_{key} = {number:.3f}")
        f, s = simulate_sdd21(name, folder)
        model = channel.sdd21(name, f)
        error = 20 * np.log10(np.abs(s / model))
        for target in (3e9, 6e9, 12e9, 20e9):
            k = int(np.argmin(np.abs(f - target)))
            print(f"{name}_ladder_loss_{target / 1e9:.0f}ghz_db = {-20 * np.log10(abs(s[k])):.3f}")
        print(f"{name}_ladder_max_error_db = {np.abs(error).max():.3f}")
        if args.cost:
            print(f"{name}_tran_20ns_seconds = {transient_cost(name, Path(args.folder) / (name + '_cost')):.1f}")
