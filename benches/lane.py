import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import corners, measure, prbs, spice  # noqa: E402
from rxlane import bench  # noqa: E402
from rxlane.bench import (BIAS, CHANNELS, RESET_RELEASE, SOURCE_OHMS,  # noqa: E402
                          TX_START, clock_sources, code_levels, code_sources, supplies,
                          transmitter)


LEAF_BLOCKS = ("rx_term", "ctle_stage1", "ctle_stage2", "delay_buf", "summer",
               "slicer", "clk_inbuf", "pi", "cml2cmos", "deser4", "div4", "bias")
PREAMBLE_BITS = 16
DESER_LATENCY = 1.3e-9  # deserialiser input to load edge, with margin, from the deser4 bench
COMPARED_PER_STREAM = 64
SEED = 0x5A
# Largest transient step. At ff the kit's models stalled every clock-map and lane
# transient at 2 ps ("timestep too small" at a clock input, then a channel node),
# with either solver and either integration method; 1 ps runs through.
STEPS = {"ff": "1p"}
DEFAULT_STEP = "2p"
LARGEST_STEP = DEFAULT_STEP
FRONT_END_CODES = ("ctle", "dly", "tap", "th")
CLOCK_CODES = ("dsel", "esel", "dwb", "ewb")


# NETLIST
def library(environment, channel):
    if environment is not None:
        text = environment["header"] + environment["netlist"]
    else:
        text = corners.header(ARGS.corner, ARGS.wscale)
        for block in LEAF_BLOCKS:
            text += (ROOT / "circuits" / f"{block}.sp").read_text()
    text += (ROOT / "circuits" / "rx_lane.sp").read_text()
    text += (ROOT / "channel" / f"{CHANNELS[channel]}.sp").read_text()
    return text


def lane_instance(levels, vdd):
    return "\n".join(bench.lane_instance(levels, vdd))


def bench_sources(vdd, symbols, ui, clocks=True):
    """Transmitter through the channel, supply, reference and the eight bench phases."""
    lines = transmitter(symbols, ui, ARGS.channel) + supplies(vdd)
    lines.extend(clock_sources(vdd, ui) if clocks else [])
    return "\n".join(lines)


def deck(title, body, control):
    return f"* {title}\n{LIBRARY}\n.option klu\n{body}\n.control\n{control}\n.endc\n.end\n"


def run(text, name):
    return spice.run(text, WORK / name, name)


# FRONT-END PULSE AND CODE SEARCH
def front_end(levels):
    """The data path from pads to slicers, with the slicers held in reset as loads."""
    def pins(prefix, width):
        return " ".join(f"{prefix}{k}" for k in range(width - 1, -1, -1))

    lines = [
        BIAS,
        "xterm inp inn vcm vdd 0 rx_term",
        "xctle1 inp inn c1p c1n ctle1 ctle0 vbn0 vdd 0 ctle_stage1",
        "xctle2 c1p c1n c2p c2n ctle1 ctle0 vbn1 vdd 0 ctle_stage2",
        f"xdelay c2p c2n dbp dbn {pins('dly', 4)} vbn2 vdd 0 delay_buf",
        f"xsumeven dbp dbn 0 vdd sep sen {pins('tap', 5)} vbn3 vdd 0 summer",
        f"xsumodd dbp dbn 0 vdd sop son {pins('tap', 5)} vbn4 vdd 0 summer",
    ]
    for name, (plus, minus) in (("de", ("sep", "sen")), ("eo", ("sep", "sen")),
                                ("do", ("sop", "son")), ("ee", ("sop", "son"))):
        lines.append(f"xs{name} {plus} {minus} 0 {pins('th' + name, 7)} q{name} qb{name} vdd 0 slicer")
    for net in ("vcm", "c1p", "c1n", "c2p", "c2n", "dbp", "dbn", "sep", "sen", "sop", "son"):
        lines.append(f"cw_{net} {net} 0 {{0.15f*cscale*wscale}}")
    return "\n".join(lines + code_sources(levels, FRONT_END_CODES))


def pulse_response(vdd, ui, ctle):
    symbols = np.zeros(40)
    symbols[8] = 1
    stop = TX_START + 40 * ui
    body = bench_sources(vdd, symbols, ui, clocks=False) + "\n" + \
        front_end(code_levels(vdd, ctle, 0, 0))
    control = (f"tran 0.5p {stop:.6e} 0 1p\n"
               f"wrdata pulse.txt v(sep)-v(sen)")
    run(deck(f"pulse ctle {ctle}", body, control), f"pulse_{ctle}")
    time, (wave,) = spice.wrdata_columns(WORK / f"pulse_{ctle}" / "pulse.txt", 1)
    baseline = wave[0]
    return time, wave - baseline, TX_START + 8 * ui


def best_sample(time, pulse, ui, tap_range=np.inf):
    """Sampling instant and cursors that give the widest eye with one DFE tap.

    The tap cancels h1 only between zero and tap_range, the summer's full scale.
    """
    peak = time[int(np.argmax(pulse))]
    best = None
    for instant in np.linspace(peak - 0.35 * ui, peak + 0.35 * ui, 29):
        taps = np.arange(-3, int((time[-1] - instant) / ui))
        cursors = np.interp(instant + taps * ui, time, pulse)
        main = cursors[taps == 0][0]
        h1 = cursors[taps == 1][0]
        residual = np.abs(cursors[(taps != 0) & (taps != 1)]).sum() + \
            abs(h1 - np.clip(h1, 0, tap_range))
        opening = 2 * (main - residual)
        if best is None or opening > best[0]:
            best = (opening, instant, main, h1)
    return best


def tap_full_scale(vdd):
    """Half the summer's output step between the two decisions, at full tap code."""
    levels = code_levels(vdd, 0, 31, 0)
    result = {}
    for state in (0, 1):
        body = ("\n".join(supplies(vdd) + [BIAS] + code_sources(levels, ("tap",))) + "\n"
                f"vinp inps 0 dc {0.55}\nrinp inps dip {SOURCE_OHMS}\n"
                f"vinn inns 0 dc {0.55}\nrinn inns din {SOURCE_OHMS}\n"
                "xsum dip din fbp fbn outp outn "
                + " ".join(f"tap{k}" for k in range(4, -1, -1)) + " vbn3 vdd 0 summer\n"
                f"vfbp fbps 0 dc {vdd if state else 0}\nrfbp fbps fbp 1k\n"
                f"vfbn fbns 0 dc {0 if state else vdd}\nrfbn fbns fbn 1k\n"
                "xload1 outp outn 0 " + " ".join(["0"] * 7) + " l1 l1b vdd 0 slicer\n"
                "xload2 outp outn 0 " + " ".join(["0"] * 7) + " l2 l2b vdd 0 slicer\n")
        name = f"tap_{state}"
        run(deck(f"tap full scale {state}", body,
                 "op\nprint v(outp)-v(outn) > tap.txt"), name)
        text = (WORK / name / "tap.txt").read_text()
        values = [float(line.split("=")[1]) for line in text.splitlines() if "=" in line]
        if len(values) != 1:
            raise spice.SimulationError(f"{name}: tap output not printed")
        result[state] = values[0]
    step = (result[0] - result[1]) / 2
    if step <= 0:
        raise spice.SimulationError(
            f"tap feedback has the wrong sign: {result[0]:.4f} V against {result[1]:.4f} V")
    return step


# INTERPOLATOR CODE-TO-INSTANT MAP
DESER_CLOCK_PIN = 1.5e-15   # each deserialiser clock pin, from the deser4 bench
WINDOW_PERIODS = 3


def clock_path(vdd, ui, code_list):
    """Eight input buffers, both interpolators and their cml2cmos, loaded by the
    four slicers' clock pins and the deserialisers' clock pins.

    The interpolator codes step through code_list, one window of
    WINDOW_PERIODS clock periods each.
    """
    period = 2 * ui
    window = WINDOW_PERIODS * period
    lines = clock_sources(vdd, ui)
    lines += supplies(vdd) + [BIAS]
    for k in range(8):
        lines.append(f"xin{k} ck{k} cb{k} vdd 0 clk_inbuf")
        lines.append(f"cw_cb{k} cb{k} 0 {{0.15f*cscale*wscale}}")
    phases = " ".join(f"cb{k}" for k in range(7, -1, -1))
    for side, bias in (("d", "vbn5"), ("e", "vbn6")):
        controls = " ".join(f"{side}{n}{k}" for n, w in (("sela", 4), ("selb", 4), ("wb", 8))
                            for k in range(w - 1, -1, -1))
        lines.append(f"xpi{side} {phases} {controls} pi{side}p pi{side}n {bias} vdd 0 pi")
        lines.append(f"xc2c{side} pi{side}p pi{side}n ck{side} ck{side}b vdd 0 cml2cmos")
        for net in (f"pi{side}p", f"pi{side}n", f"ck{side}", f"ck{side}b"):
            lines.append(f"cw_{net} {net} 0 {{0.15f*cscale*wscale}}")
    lines += ["vslcm slcms 0 dc 0.55", "rslp slcms slp 1k", "rsln slcms sln 1k"]
    for name, clock in (("de", "ckd"), ("do", "ckdb"), ("ee", "cke"), ("eo", "ckeb")):
        lines.append(f"xs{name} slp sln {clock} 0 0 0 0 0 0 0 q{name} qb{name} vdd 0 slicer")
    for clock in ("ckd", "ckdb"):
        lines.append(f"cdeser_{clock} {clock} 0 {4 * DESER_CLOCK_PIN:.3e}")

    # code pins step from window to window
    levels = [code_levels(vdd, 0, 0, code) for code in code_list]
    for pin in (name for name in levels[0] if name.startswith(CLOCK_CODES)):
        points = [(0.0, levels[0][pin])]
        for index in range(1, len(code_list)):
            start = TX_START + index * window
            points.append((start, levels[index - 1][pin]))
            points.append((start + 10e-12, levels[index][pin]))
        points.append((TX_START + len(code_list) * window, levels[-1][pin]))
        lines.append(prbs.pwl_source(f"vc_{pin}", f"s_{pin}", "0", points))
        lines.append(f"rc_{pin} s_{pin} {pin} 1k")
    return "\n".join(lines), window


def clock_instants(vdd, ui, code_list, name):
    """Rising crossing of ckd at the data slicers' clock pin after ck0's, mod 2 UI."""
    period = 2 * ui
    body, window = clock_path(vdd, ui, code_list)
    stop = TX_START + len(code_list) * window
    control = (f"tran 0.5p {stop:.6e} 0 {LARGEST_STEP}\n"
               f"wrdata clock.txt v(ckd) v(cks0)")
    run(deck("interpolator map", body, control), name)
    time, (ckd, source) = spice.wrdata_columns(WORK / name / "clock.txt", 2)
    instants = {}
    for index, code in enumerate(code_list):
        end = TX_START + (index + 1) * window
        keep = (time > end - period - 1e-12) & (time <= end)
        pin = measure.crossings(time[keep], ckd[keep], vdd / 2, rising=True)
        ref = measure.crossings(time[keep], source[keep], vdd / 2, rising=True)
        if len(pin) == 0 or len(ref) == 0:
            raise spice.SimulationError(f"interpolator code {code}: no clock edge at the slicer")
        instants[code] = float((pin[0] - ref[0]) % period)
    return instants


def choose_pi_code(vdd, ui, target):
    """Code whose ckd edge lands nearest the target instant, mod 1 UI."""
    period = 2 * ui
    coarse = list(range(0, 64, 8))
    instants = clock_instants(vdd, ui, coarse, "clock_coarse")

    def miss(instant):
        return (instant - target + ui / 2) % ui - ui / 2

    # the ideal map moves 1/64 of the period a code; start from the nearest coarse point
    start = min(coarse, key=lambda c: abs(miss(instants[c])))
    guess = int(round(start - miss(instants[start]) / (period / 64))) % 64
    fine = sorted({(guess + k) % 64 for k in range(-3, 4)} - set(instants))
    instants.update(clock_instants(vdd, ui, fine, "clock_fine"))
    code = min(instants, key=lambda c: abs(miss(instants[c])))
    return code, instants, miss(instants[code])


# WHOLE LANE
# rx_lane's own blocks that no block deck uses, added where the library lacks them
LANE_ONLY_BLOCKS = ("div4",)
# d_odd[0] is decided on the rising ckdb nearest this long before rising clk_1g5
NEWEST_ODD_UI = 8.5


def lane_library():
    text = LIBRARY
    for block in LANE_ONLY_BLOCKS:
        if f".subckt {block} " not in text:
            text += (ROOT / "circuits" / f"{block}.sp").read_text()
    return text


def lane_run(vdd, ui, ctle, tap, pi_code, bits):
    stop = TX_START + len(bits) * ui
    body = bench_sources(vdd, 2.0 * np.asarray(bits) - 1, ui) + "\n" + \
        lane_instance(code_levels(vdd, ctle, tap, pi_code), vdd)
    streams = [f"q{s}{k}" for s in ("de", "do") for k in range(3, -1, -1)]
    vectors = ["v(xlane.sep)", "v(xlane.sen)", "v(xlane.sop)", "v(xlane.son)",
               "v(xlane.ckd)", "v(xlane.ckdb)", "v(clk_1g5)"] + \
        [f"v({name})" for name in streams] + ["i(vdd_lane)"]
    control = (f"save {' '.join(vectors)}\n"
               f"tran 0.5p {stop:.6e} 0 {LARGEST_STEP}\n"
               f"wrdata lane.txt {' '.join(vectors)}")
    # A 1 TOhm shunt on every node, drawing under a picoampere, gives the transient's
    # operating point a path at tt, where gmin and source stepping both failed with
    # the phases at their t = 0 levels.
    text = (f"* lane\n{lane_library()}\n.option klu rshunt=1e12\n{body}\n"
            f".control\n{control}\n.endc\n.end\n")
    run(text, "lane")
    time, columns = spice.wrdata_columns(WORK / "lane" / "lane.txt", len(vectors))
    return time, dict(zip(vectors, columns))


def deserialised(time, waves, vdd, ui):
    """Even and odd data words read on every rising clk_1g5 after the reset, as the
    logic reads them, each row indexed by bit number, with the edge times."""
    edges = measure.crossings(time, waves["v(clk_1g5)"], vdd / 2, rising=True)
    edges = edges[edges > RESET_RELEASE]
    if len(edges) > 1 and np.any(np.abs(np.diff(edges) - 8 * ui) > 0.05 * ui):
        raise measure.MeasurementError("clk_1g5 does not run at one edge every 8 UI")
    words = {}
    for stream in ("de", "do"):
        words[stream] = np.array(
            [[int(np.interp(edge, time, waves[f"v(q{stream}{k})"]) > vdd / 2) for k in range(4)]
             for edge in edges], dtype=np.int8).reshape(-1, 4)
    return words["de"], words["do"], edges


def compare_words(time, waves, sent, vdd, ui, arrival):
    """Errors of the data words against the sent bits, every bit at one offset.

    The offset comes from the deserialisers' fixed latency: d_odd[0] of a word is
    the decision on the rising ckdb at the slicers nearest NEWEST_ODD_UI before its
    rising clk_1g5 (8 UI and a load delay of 30 to 55 ps), and arrival (transmitter
    to summer sample, from the pulse search) names the sent bit of that instant.
    Words whose oldest bit is still in the preamble are left out.
    """
    even, odd, edges = deserialised(time, waves, vdd, ui)
    odd_samples = measure.crossings(time, waves["v(xlane.ckdb)"], vdd / 2, rising=True)
    newest = []
    for edge in edges:
        nearest = odd_samples[np.argmin(np.abs(odd_samples - (edge - NEWEST_ODD_UI * ui)))]
        if abs(nearest - (edge - NEWEST_ODD_UI * ui)) > ui:
            newest.append(-1)       # a word from before the clocks were running
        else:
            newest.append(measure.sent_index(nearest, TX_START, arrival, ui))
    newest = np.array(newest)
    keep = newest - 7 >= PREAMBLE_BITS
    if not keep.any():
        raise measure.MeasurementError("no word after the preamble")
    first = int(np.argmax(keep))
    words = 2 * COMPARED_PER_STREAM // 8
    if len(edges) - first < words:
        raise measure.MeasurementError(
            f"{len(edges) - first} words after the preamble, {words} needed")
    offset = int(newest[first]) - 7
    received = measure.serial_stream(even[first:first + words], odd[first:first + words])
    errors, bits = measure.count_errors(received, sent, offset)
    return offset, errors, bits


def summer_eye(time, waves, sent, side, clock, vdd, ui, window):
    plus = waves[f"v(xlane.s{side}p)"]
    minus = waves[f"v(xlane.s{side}n)"]
    diff = plus - minus
    instants = measure.crossings(time, waves[clock], vdd / 2, rising=True)
    instants = instants[(instants > window[0]) & (instants < window[1])]
    values = measure.sample(time, diff, instants)
    decided = (values > 0).astype(np.int8)
    # label each instant with the sent bit whose centre it is nearest
    index = np.rint((instants - TX_START) / ui - 0.5).astype(int)
    best = None
    for lag in range(0, 60):
        where = index - lag
        if where.min() < 0:
            break
        errors = int(np.count_nonzero(decided != sent[where]))
        if best is None or errors < best[1]:
            best = (lag, errors)
    labels = sent[index - best[0]]
    return measure.eye(time, diff, instants, labels, ui)


def worse_eye(first, second):
    """Smaller height and smaller width of two eyes, each (height, width, centre)."""
    return min(first[0], second[0]), min(first[1], second[1])


def main():
    global ARGS, WORK, LIBRARY, LARGEST_STEP
    parser = argparse.ArgumentParser()
    parser.add_argument("--channel", choices=sorted(CHANNELS), default="long")
    parser.add_argument("--rate", type=float, default=12.0, help="Gb/s")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wscale", type=float, default=None)
    parser.add_argument("--work", default=None)
    ARGS = parser.parse_args()

    environment = corners.from_environment()
    if environment is not None:
        vdd = environment["vdd"]
        WORK = environment["dir"] / "runs"
        corner_name = environment["corner"]
    else:
        vdd = corners.corner(ARGS.corner)["vdd"]
        corner_name = ARGS.corner
        WORK = Path(ARGS.work or ROOT / "build" / "lane" / f"{ARGS.channel}_{ARGS.corner}")
    WORK.mkdir(parents=True, exist_ok=True)
    LARGEST_STEP = STEPS.get(corner_name, DEFAULT_STEP)
    LIBRARY = library(environment, ARGS.channel)
    ui = 1e-9 / ARGS.rate

    # CTLE code from the single-bit pulse at the summer output, with the tap's reach;
    # the five block decks are independent, so they run side by side
    with ThreadPoolExecutor(max_workers=5) as pool:
        scale = pool.submit(tap_full_scale, vdd)
        pulses = {ctle: pool.submit(pulse_response, vdd, ui, ctle) for ctle in range(4)}
        full_scale = scale.result()
        searched = {}
        for ctle, job in pulses.items():
            time, pulse, start = job.result()
            searched[ctle] = best_sample(time, pulse, ui, full_scale) + (start,)
            opening, instant, main, h1, _ = searched[ctle]
            print(f"search ctle {ctle}: opening {opening * 1e3:.1f} mV, main {main * 1e3:.1f} mV, "
                  f"h1 {h1 * 1e3:.1f} mV")
    ctle = max(searched, key=lambda c: searched[c][0])
    opening, instant, main, h1, start = searched[ctle]

    # tap code from h1 and the summer's full-scale tap
    tap = int(np.clip(round(h1 / full_scale * 31), 0, 31))
    print(f"search tap: full scale {full_scale * 1e3:.1f} mV, h1 {h1 * 1e3:.1f} mV, code {tap}")

    # interpolator code whose data clock edge lands on the best instant
    target = (instant - TX_START) % ui
    pi_code, instants, miss = choose_pi_code(vdd, ui, target)
    print("search pi: " + ", ".join(f"{c}:{instants[c] * 1e12:.1f}" for c in sorted(instants)))
    print(f"search pi: target {target * 1e12:.1f} ps mod UI, code {pi_code}, "
          f"miss {miss * 1e12:.1f} ps")

    # whole lane with the searched codes
    arrival = instant - start
    span = TX_START + (PREAMBLE_BITS + 2 * COMPARED_PER_STREAM + 16) * ui + arrival + DESER_LATENCY
    count = int(np.ceil((span - TX_START) / ui))
    sent = prbs.prbs(7, count, SEED)
    time, waves = lane_run(vdd, ui, ctle, tap, pi_code, sent)
    offset, errors, bits = compare_words(time, waves, sent, vdd, ui, arrival)
    print(f"words: first sent bit {offset}, errors {errors} of {bits}")
    window = (TX_START + PREAMBLE_BITS * ui + arrival, time[-1] - 2 * ui)
    even = summer_eye(time, waves, sent, "e", "v(xlane.ckd)", vdd, ui, window)
    odd = summer_eye(time, waves, sent, "o", "v(xlane.ckdb)", vdd, ui, window)
    energy = measure.energy_per_bit(time, -waves["i(vdd_lane)"], vdd, window[0], window[1],
                                    (window[1] - window[0]) / ui)
    print(f"summer eye even: {even[0] * 1e3:.1f} mV, {even[1]:.3f} UI, centre {even[2]:+.3f} UI")
    print(f"summer eye odd: {odd[0] * 1e3:.1f} mV, {odd[1]:.3f} UI, centre {odd[2]:+.3f} UI")

    print(f"ctle_code = {ctle}")
    print(f"tap_code = {tap}")
    print(f"pi_code = {pi_code}")
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    height, width = worse_eye(even, odd)
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.3f}")
    print(f"energy_pj_per_bit = {energy:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
