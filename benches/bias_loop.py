#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import corners, spice  # noqa: E402
from rxlane.bench import IREF, REF_OHMS  # noqa: E402
from rxlane.measure import MeasurementError, saturation_margins  # noqa: E402

CELL = "bias"
SENSE = "namplifierp"       # amplifier input on the replica stack
SENSED = "replica"
AMPLIFIER = {"tail": ("namplifiertail", "amplifiertail", None),
             "sense": (SENSE, "amplifierload", "amplifiertail"),
             "output": ("namplifiern", "regulated", "amplifiertail")}
REPLICA_FINS = 10           # each CTLE output drives a replica tail held at 0.2 V
REPLICA_VDS = 0.2

# AC
AC_SWEEP = "ac dec 50 1k 100g"

# SUPPLY STEP
STEP_V = 0.07
STEP_EDGE = 10e-12
STEP_AT = 20e-9
STEP_HOLD = 40e-9
SETTLE_BAND = 0.1           # of the step, for the settling time


class BenchError(RuntimeError):
    pass


# MEASUREMENTS

def loop_figures(frequency, magnitude, phase):
    """DC gain (dB), unity-gain frequency (Hz) and phase margin (degrees) of a
    loop gain given as magnitude and phase in radians. The phase is unwrapped
    from its lowest frequency, where a negative feedback loop sits near zero."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 3 or \
            magnitude.shape != frequency.shape or phase.shape != frequency.shape:
        raise MeasurementError("frequency, magnitude and phase must be equal vectors of "
                               "three points or more")
    if not all(np.all(np.isfinite(vector)) for vector in (frequency, magnitude, phase)):
        raise MeasurementError("a loop gain point is not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise MeasurementError("frequency must increase and the magnitude be positive")
    decibel = 20 * np.log10(magnitude)
    degrees = np.degrees(np.unwrap(phase))
    if abs(degrees[0]) > 45:
        raise MeasurementError(f"the loop's phase starts at {degrees[0]:.1f} degrees, "
                               "so it is no negative feedback loop")
    if decibel[0] <= 0:
        raise MeasurementError("the loop gain is below one at the lowest frequency")
    below = np.nonzero(decibel < 0)[0]
    if len(below) == 0:
        raise MeasurementError("the loop gain does not fall below one inside the sweep")
    high = below[0]
    logarithm = np.log(frequency)
    crossing = np.interp(0.0, decibel[high - 1:high + 1][::-1], logarithm[high - 1:high + 1][::-1])
    phase_there = np.interp(crossing, logarithm[high - 1:high + 1], degrees[high - 1:high + 1])
    return {"dc_gain_db": float(decibel[0]), "unity_mhz": float(np.exp(crossing) / 1e6),
            "phase_margin_deg": float(180 + phase_there)}


def step_figures(time, wave, start, stop, band=SETTLE_BAND):
    """Response of wave to a step at start, judged until stop: the change, the
    overshoot past the final value, the crossings of that value by more than band
    times the change (ringing) and the time to stay within that band."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 3:
        raise MeasurementError("time and wave must be equal vectors of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("a waveform point is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    if not time[0] < start < stop <= time[-1]:
        raise MeasurementError("the step window lies outside the run")
    before = float(np.interp(start, time, wave))
    after = float(np.interp(stop, time, wave))
    change = after - before
    if change == 0:
        raise MeasurementError("the wave does not move with the step")
    window = (time > start) & (time <= stop)
    normal = (wave[window] - after) / change        # 0 at the end, -1 before the step
    # a crossing counts once the wave has gone past the band on the far side
    sides = np.sign(normal[np.abs(normal) > band])
    crossings = int(np.count_nonzero(np.diff(sides) != 0))
    outside = time[window][np.abs(normal) > band]
    return {"change": change,
            "overshoot_pct": float(100 * max(0.0, normal.max())),
            "crossings": crossings,
            "settle_ns": float((outside[-1] - start) * 1e9) if len(outside) else 0.0}


# NETLIST

def cell_text(netlist, cell=CELL):
    """Lines of one subcircuit of the netlist, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        tokens = line.lower().split()
        if tokens[:2] == [".subckt", cell]:
            inside = True
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
            if tokens[:1] == [".ends"]:
                return lines
    raise BenchError(f"the netlist holds no complete subcircuit {cell}")


def opened(netlist, cell=CELL, sense=SENSE, sensed=SENSED):
    """The cell as `{cell}_open`, with the sense device's gate moved from the
    sensed net to a new first port `loopgate` and the sensed net brought out as
    the second port, so that a deck can break the loop there."""
    lines = cell_text(netlist, cell)
    header = lines[0].split()
    if sensed in (token.lower() for token in header[2:]):
        raise BenchError(f"{sensed} is already a port of {cell}")
    found = 0
    for index, line in enumerate(lines[1:], start=1):
        tokens = line.split()
        if tokens and tokens[0].lower() == sense:
            if len(tokens) < 5 or tokens[2].lower() != sensed:
                raise BenchError(f"the gate of {sense} is not on {sensed}")
            tokens[2] = "loopgate"
            lines[index] = " ".join(tokens)
            found += 1
    if found != 1:
        raise BenchError(f"{cell} holds {found} devices named {sense}")
    lines[0] = " ".join(header[:1] + [f"{cell}_open", "loopgate", sensed] + header[2:])
    lines[-1] = f".ends {cell}_open"
    return "\n".join(lines)


# DECKS

def surroundings(instance):
    return [f"iref vdd iref {IREF}", f"rref vdd iref {REF_OHMS:g}", instance] + [
        line for output in (0, 1) for line in (
            f"vreplica{output} drain{output} 0 {REPLICA_VDS}",
            f"nreplica{output} drain{output} vbn{output} 0 0 nmos_lvt nfin={REPLICA_FINS}")]


def loop_deck(library, netlist, vdd):
    body = [opened(netlist), f"vsupply vdd 0 {vdd}"]
    body += surroundings("xbias loopgate replica iref vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vdd 0 "
                         "bias_open")
    # the inductor closes the loop for the operating point and opens it above a few mHz
    body += ["lbreak replica loopgate 1e6", "vtest test 0 dc 0 ac 1", "cbreak test loopgate 1"]
    control = [AC_SWEEP, "let loop = -v(replica) / v(loopgate)", "wrdata loop.txt mag(loop) ph(loop)"]
    return f"* bias loop gain\n{library}\n" + "\n".join(body) + \
        "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def operating_values():
    values = {"regulation_offset_mv": "1000*(v(iref)-v(xbias.replica))",
              "supply_ua": "-1e6*i(vsupply)"}
    for name, (device, drain, source) in AMPLIFIER.items():
        values[f"{name}_vds_v"] = f"v(xbias.{drain})" + (f"-v(xbias.{source})" if source else "")
        values[f"{name}_vdsat_v"] = f"@n.xbias.{device}[vdssat]"
    return values


def step_deck(library, vdd):
    rise = STEP_AT + STEP_EDGE
    fall = STEP_AT + STEP_HOLD
    supply = (f"vsupply vdd 0 pwl(0 {vdd} {STEP_AT:.4e} {vdd} {rise:.4e} {vdd + STEP_V} "
              f"{fall:.4e} {vdd + STEP_V} {fall + STEP_EDGE:.4e} {vdd})")
    body = [supply] + surroundings("xbias iref vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vdd 0 bias")
    control = ["op"]
    for key, expression in operating_values().items():
        control += [f"let {key} = {expression}", f'echo "{key} = $&{key}"']
    control += [f"tran 10p {STEP_AT + 2 * STEP_HOLD:.4e}",
                "let tail0 = 0-i(vreplica0)", "let tail1 = 0-i(vreplica1)",
                "wrdata step.txt tail0 tail1 v(xbias.regulated)"]
    return f"* bias supply step\n{library}\n" + "\n".join(body) + \
        "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def read_printed(log, keys):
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


# RUN

def measure(library, netlist, vdd, folder):
    figures = {}
    spice.run(loop_deck(library, netlist, vdd), folder / "loop", "loop")
    frequency, (magnitude, phase) = spice.wrdata_columns(folder / "loop" / "loop.txt", 2)
    for key, value in loop_figures(frequency, magnitude, phase).items():
        figures[f"loop_{key}"] = value

    log = spice.run(step_deck(library, vdd), folder / "step", "step")
    values = read_printed(log, list(operating_values()))
    figures["regulation_offset_mv"] = values["regulation_offset_mv"]
    figures["supply_ua"] = values["supply_ua"]
    for name in AMPLIFIER:
        margin = saturation_margins(values[f"{name}_vds_v"], values[f"{name}_vdsat_v"])[0]
        figures[f"amplifier_{name}_margin_mv"] = 1e3 * float(margin)
    time, waves = spice.wrdata_columns(folder / "step" / "step.txt", 3)
    for name, wave in zip(("tail0", "tail1"), waves[:2]):
        for edge, (start, stop) in (("up", (STEP_AT, STEP_AT + STEP_HOLD)),
                                    ("down", (STEP_AT + STEP_HOLD, STEP_AT + 2 * STEP_HOLD))):
            found = step_figures(time, wave, start, stop)
            figures[f"{name}_step_{edge}_pct"] = 100 * found["change"] / np.interp(start, time, wave)
            figures[f"{name}_overshoot_{edge}_pct"] = found["overshoot_pct"]
            figures[f"{name}_crossings_{edge}"] = found["crossings"]
            figures[f"{name}_settle_{edge}_ns"] = found["settle_ns"]
    return figures


def main():
    parser = argparse.ArgumentParser(description="loop gain, amplifier headroom and supply "
                                                 "step of the bias block's regulated mirror")
    parser.add_argument("--corner", default="ss", choices=sorted(corners.corners()))
    parser.add_argument("--temp", type=float, help="in place of the corner's temperature")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bias_loop")
    args = parser.parse_args()

    environment = corners.from_environment()
    if environment is not None:
        library, netlist = environment["header"], environment["netlist"]
        vdd, folder = environment["vdd"], environment["dir"]
    else:
        library = corners.header(args.corner)
        if args.temp is not None:
            library = re.sub(r"(?m)^\.temp .*$", f".temp {args.temp:g}", library)
        netlist = (ROOT / "circuits" / f"{CELL}.sp").read_text()
        vdd = corners.corner(args.corner)["vdd"]
        folder = args.out / (args.corner if args.temp is None else f"{args.corner}_{args.temp:g}c")
    library += "\n" + netlist
    figures = measure(library, netlist, vdd, Path(folder))
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, BenchError, OSError) as failure:
        print(f"bias loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
