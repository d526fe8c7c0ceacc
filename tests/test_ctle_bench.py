"""Known answers for the measurements of benches/ctle.py, and refusals of garbled input."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxlane.bench import TX_START
from rxlane.measure import MeasurementError

SPEC = importlib.util.spec_from_file_location(
    "ctle_bench", Path(__file__).resolve().parent.parent / "benches" / "ctle.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UI = bench.UI
STEP = 0.25e-12


def grid(bits, start=0.0):
    return start + np.arange(int(np.ceil(bits * UI / STEP)) + 1) * STEP


def nrz(time, symbols, level, edge=20e-12, start=0.0):
    """Symbols at level volts, linear edges of `edge` centred on each bit boundary,
    so that every bit is flat from edge/2 after its start to edge/2 before its end."""
    wave = np.full(len(time), symbols[0] * level, dtype=float)
    for k in range(1, len(symbols)):
        boundary = start + k * UI
        ramp = np.clip((time - boundary + edge / 2) / edge, 0, 1)
        wave += (symbols[k] - symbols[k - 1]) * level * ramp
    return wave


SYMBOLS = np.array([1, -1, -1, 1, 1, 1, -1, 1, -1, -1, 1, -1, 1, 1, -1, -1], dtype=float)


# AC

def test_ac_figures_of_a_zero_and_a_pole():
    frequency = np.logspace(7, 10.6, 400)
    zero, pole = 1e9, 10e9
    gain = 0.3 * np.abs((1 + 1j * frequency / zero) / (1 + 1j * frequency / pole))
    figures = bench.ac_figures(frequency, gain)
    expected = 20 * np.log10(abs((1 + 6j) / (1 + 0.6j)) / abs((1 + 0.01j) / (1 + 0.001j)))
    assert figures["peaking_db"] == pytest.approx(expected, abs=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(0.3), abs=0.01)
    assert figures["peak_ghz"] == pytest.approx(frequency[-1] / 1e9)


def test_ac_figures_peak_inside_the_sweep():
    frequency = np.logspace(7, 10.6, 400)
    gain = 1 / np.abs(1 - (frequency / 7e9) ** 2 + 1j * frequency / 7e9 / 3)
    resonance = 7 * np.sqrt(1 - 2 / 36)
    assert bench.ac_figures(frequency, gain)["peak_ghz"] == pytest.approx(resonance, rel=0.01)


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "backwards", "no_6g", "shape"])
def test_ac_figures_refuses_garbled_input(garble):
    frequency = np.logspace(7, 10.6, 50)
    gain = np.ones(50)
    if garble == "nan":
        gain[3] = np.nan
    elif garble == "negative":
        gain[3] = -1
    elif garble == "short":
        gain = gain[:-1]
    elif garble == "backwards":
        frequency = frequency[::-1]
    elif garble == "no_6g":
        frequency = np.logspace(7, 9.5, 50)
    elif garble == "shape":
        gain = np.ones((50, 2))
    with pytest.raises(MeasurementError):
        bench.ac_figures(frequency, gain)


# TAIL MARGIN

def dip(time, at, depth, width=20e-12):
    return depth * np.exp(-((time - at) / width) ** 2)


def test_tail_margin_known_minimum():
    time = grid(40)
    vds = 0.25 - dip(time, 2.0e-9, 0.08) - dip(time, 0.29e-9, 0.02)
    vdsat = np.full(len(time), 0.15)
    margin, instant = bench.tail_margin(time, vds, vdsat, (time[0], time[-1]))
    assert margin == pytest.approx(0.25 - 0.08 - 0.15, abs=1e-6)
    assert instant == pytest.approx(2.0e-9, abs=STEP)


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_tail_margin_takes_vdsat_at_that_instant(order):
    """The lowest Vds is not the smallest margin where vdsat is higher elsewhere,
    whichever comes first."""
    time = grid(40)
    low_vds, high_vdsat = order
    vds = 0.25 - dip(time, low_vds, 0.06) - dip(time, high_vdsat, 0.03)
    vdsat = 0.15 + dip(time, high_vdsat, 0.05)
    margin, instant = bench.tail_margin(time, vds, vdsat, (time[0], time[-1]))
    assert margin == pytest.approx(0.25 - 0.03 - 0.20, abs=1e-6)
    assert instant == pytest.approx(high_vdsat, abs=STEP)


def test_tail_margin_ignores_what_lies_outside_the_window():
    time = grid(40)
    vds = 0.25 - dip(time, 0.5e-9, 0.2) - dip(time, 2.5e-9, 0.05)
    vdsat = np.full(len(time), 0.15)
    margin, instant = bench.tail_margin(time, vds, vdsat, (1.5e-9, time[-1]))
    assert margin == pytest.approx(0.05, abs=1e-6)
    assert instant == pytest.approx(2.5e-9, abs=STEP)


@pytest.mark.parametrize("garble", ["nan", "length", "backwards", "outside", "empty",
                                    "vdsat_zero", "one_point"])
def test_tail_margin_refuses_garbled_input(garble):
    time = grid(10)
    vds = np.full(len(time), 0.25)
    vdsat = np.full(len(time), 0.15)
    window = (time[1], time[-2])
    if garble == "nan":
        vds[5] = np.nan
    elif garble == "length":
        vdsat = vdsat[:-1]
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "outside":
        window = (time[1], time[-1] + 1e-12)
    elif garble == "empty":
        window = (time[5], time[5])
    elif garble == "vdsat_zero":
        vdsat[3] = 0
    elif garble == "one_point":
        time, vds, vdsat = time[:1], vds[:1], vdsat[:1]
        window = (0, 1e-12)
    with pytest.raises(MeasurementError):
        bench.tail_margin(time, vds, vdsat, window)


def test_tail_margin_refuses_a_window_between_points():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        bench.tail_margin(time, np.ones(3), np.ones(3) * 0.1, (0.2e-9, 0.8e-9))


# COMPRESSION

def compressed(wave, peak, loss):
    """A cubic that takes `peak` to peak * (1 - loss) and is monotonic below it."""
    return wave * (1 - loss * (wave / peak) ** 2)


def test_eye_centre_of_a_rectified_sine():
    time = grid(20)
    wave = np.sin(np.pi * time / UI)
    assert bench.eye_centre(time, wave, (0.0, 16 * UI)) == pytest.approx(UI / 2)


def test_compression_known_answer():
    time = grid(len(SYMBOLS))
    reference = nrz(time, SYMBOLS, 0.2)
    large = compressed(reference, 0.2, 0.1)
    value, phase = bench.compression(time, large, reference, (0.0, 16 * UI))
    assert value == pytest.approx(100 * 0.02 / 0.18, rel=1e-6)
    assert 10e-12 <= phase <= UI - 10e-12


def test_compression_of_a_linear_wave_is_zero():
    time = grid(len(SYMBOLS))
    reference = nrz(time, SYMBOLS, 0.2)
    assert bench.compression(time, reference, reference, (0.0, 16 * UI))[0] == pytest.approx(0)


def test_compression_counts_expansion_too():
    time = grid(len(SYMBOLS))
    reference = nrz(time, SYMBOLS, 0.2)
    value, _ = bench.compression(time, 1.05 * reference, reference, (0.0, 16 * UI))
    assert value == pytest.approx(100 * 0.01 / 0.21, rel=1e-6)


def test_compression_is_over_the_large_peak_in_its_window():
    """Bits outside the window, however compressed, do not count."""
    time = grid(len(SYMBOLS))
    reference = nrz(time, SYMBOLS, 0.2)
    large = np.where(time < 8 * UI, 0.5 * reference, compressed(reference, 0.2, 0.04))
    value, _ = bench.compression(time, large, reference, (8 * UI, 16 * UI))
    assert value == pytest.approx(100 * 0.008 / 0.192, rel=1e-6)


@pytest.mark.parametrize("garble", ["flat", "nan", "length", "outside", "short_window"])
def test_compression_refuses_garbled_input(garble):
    time = grid(len(SYMBOLS))
    reference = nrz(time, SYMBOLS, 0.2)
    large = 0.9 * reference
    window = (0.0, 16 * UI)
    if garble == "flat":
        large = np.zeros(len(time))
    elif garble == "nan":
        reference[100] = np.nan
    elif garble == "length":
        large = large[1:]
    elif garble == "outside":
        window = (0.0, 17 * UI)
    elif garble == "short_window":
        window = (0.0, UI / 2)
    with pytest.raises(MeasurementError):
        bench.compression(time, large, reference, window)


# CHOOSING THE WORST

@pytest.mark.parametrize("figures", [{"a": 1.0, "b": -2.0}, {"b": -2.0, "a": 1.0}])
def test_worst_picks_the_smallest_in_either_order(figures):
    assert bench.worst(figures) == ("b", -2.0)
    assert bench.worst(figures, smallest=False) == ("a", 1.0)


@pytest.mark.parametrize("figures", [{}, {"a": 1.0, "b": np.nan}])
def test_worst_refuses_nothing_or_nan(figures):
    with pytest.raises(MeasurementError):
        bench.worst(figures)


# TRAINED CODES

def compressions(long, short):
    figures = {f"compression_long_code{code}_pct": value for code, value in enumerate(long)}
    figures.update({f"compression_short_code{code}_pct": value
                    for code, value in enumerate(short)})
    return figures


def test_trained_compression_leaves_out_the_over_equalised_short_codes():
    figures = compressions([3.1, 2.0, 4.2, 2.5], [3.9, 29.0, 48.0, 67.0])
    assert bench.trained_compression(figures, ("long", "short")) == (("long", 2), 4.2)


@pytest.mark.parametrize("channels", [("long", "short"), ("short", "long")])
def test_trained_compression_takes_short_code0_when_it_is_larger(channels):
    figures = compressions([3.1, 2.0, 4.2, 2.5], [4.6, 1.0, 1.0, 1.0])
    assert bench.trained_compression(figures, channels) == (("short", 0), 4.6)


@pytest.mark.parametrize("long", [[4.9, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 4.9]])
def test_trained_compression_takes_every_long_code(long):
    figures = compressions(long, [2.0, 9.0, 9.0, 9.0])
    assert bench.trained_compression(figures, ("long", "short"))[1] == 4.9


def test_trained_compression_of_one_channel():
    figures = compressions([3.1, 2.0, 4.2, 2.5], [3.9, 29.0, 48.0, 67.0])
    assert bench.trained_compression(figures, ("short",)) == (("short", 0), 3.9)


@pytest.mark.parametrize("garble", ["missing", "nan", "unknown_channel", "no_channel"])
def test_trained_compression_refuses_missing_input(garble):
    figures = compressions([3.1, 2.0, 4.2, 2.5], [3.9, 29.0, 48.0, 67.0])
    channels = ("long", "short")
    if garble == "missing":
        del figures["compression_long_code3_pct"]
    elif garble == "nan":
        figures["compression_short_code0_pct"] = np.nan
    elif garble == "unknown_channel":
        channels = ("long", "medium")
    elif garble == "no_channel":
        channels = ()
    with pytest.raises((MeasurementError, bench.BenchError)):
        bench.trained_compression(figures, channels)


# PRINTED VALUES

def test_read_printed():
    log = "noise\nvcm_v = 5.5e-01\nstage1_ma = 1.1\nother = 3\n"
    assert bench.read_printed(log, ["vcm_v", "stage1_ma"]) == {"vcm_v": 0.55, "stage1_ma": 1.1}


@pytest.mark.parametrize("log", ["vcm_v = 0.5\n", "vcm_v = 0.5\nstage1_ma = \n",
                                 "vcm_v = 0.5\nstage1_ma = nan\n",
                                 "vcm_v = 0.5\nvcm_v = 0.5\nstage1_ma = 1\n"])
def test_read_printed_refuses_missing_or_garbled(log):
    with pytest.raises(MeasurementError):
        bench.read_printed(log, ["vcm_v", "stage1_ma"])


# PLAN

def test_window_plan_known_answer():
    plan = bench.window_plan(0.0, codes=(0, 3), bits=10, warm=2, settle=3)
    assert plan["count"] == 26
    assert plan["schedule"] == [(0.0, 0), (pytest.approx(TX_START + 12 * UI), 3)]
    assert plan["windows"][0] == pytest.approx((TX_START + 2 * UI, TX_START + 12 * UI))
    assert plan["windows"][3] == pytest.approx((TX_START + 15 * UI, TX_START + 25 * UI))
    assert plan["stop"] == pytest.approx(TX_START + 26 * UI)


def test_window_plan_waits_for_the_channel():
    plan = bench.window_plan(2.0e-9, codes=(1,), bits=127, warm=8, settle=12)
    assert plan["windows"][1][0] == pytest.approx(TX_START + (24 + 8) * UI)
    assert plan["windows"][1][1] - plan["windows"][1][0] == pytest.approx(127 * UI)


def test_every_window_opens_settle_bits_after_its_code_switched():
    plan = bench.window_plan(1.9e-9)
    switches = [time for time, _ in plan["schedule"]] + [plan["stop"]]
    for k, (switch, code) in enumerate(plan["schedule"]):
        start, stop = plan["windows"][code]
        if k:
            assert start - switch == pytest.approx(bench.SETTLE_UI * UI)
        assert stop <= switches[k + 1]


@pytest.mark.parametrize("arguments", [dict(delay=-1e-9), dict(delay=np.nan),
                                       dict(delay=0.0, codes=()), dict(delay=0.0, bits=0),
                                       dict(delay=0.0, codes=(1, 1))])
def test_window_plan_refuses_nonsense(arguments):
    with pytest.raises(bench.BenchError):
        bench.window_plan(**arguments)


# ONE CHANNEL'S FIGURES

def synthetic_channel(worse_side_by_code):
    """A transient of two codes in the order the deck writes its probes: stage 2
    large and small, stage 1 large and small, then Vds and vdsat of each tail."""
    codes = tuple(worse_side_by_code)
    plan = bench.window_plan(0.0, codes=codes, bits=len(SYMBOLS), warm=0, settle=4)
    time = grid(plan["count"] + 2)
    symbols = np.tile(SYMBOLS, 3)[:plan["count"] + 2]
    reference = nrz(time, symbols, 0.2, start=TX_START)
    losses = {code: 0.02 + 0.03 * k for k, code in enumerate(codes)}
    large = reference.copy()
    for code, (start, stop) in plan["windows"].items():
        here = (time >= start - 2 * UI) & (time <= stop + 2 * UI)
        large[here] = compressed(reference[here], 0.2, losses[code])
    waves = [large, reference / bench.SMALL_RATIO, reference / 2, reference / 2 / bench.SMALL_RATIO]
    dips = {}
    for k, (code, side) in enumerate(worse_side_by_code.items()):
        start, stop = plan["windows"][code]
        dips[(code, side)] = (start + 5.3 * UI, 0.05 + 0.01 * k)
    for stage in bench.STAGES:
        for side in bench.SIDES:
            vds = 0.25 + 0.05 * (stage - 1) - sum(
                dip(time, at, depth) for (_, dipped), (at, depth) in dips.items()
                if dipped == side)
            waves += [vds, np.full(len(time), 0.15)]
    return plan, time, waves, losses


@pytest.mark.parametrize("worse", [{0: "p", 3: "n"}, {3: "n", 0: "p"}, {0: "n", 3: "p"}])
def test_channel_figures_pick_the_worst_tail_and_code(worse):
    plan, time, waves, losses = synthetic_channel(worse)
    figures = bench.large_signal_figures("long", plan, time, waves)
    codes = list(worse)
    for k, code in enumerate(codes):
        depth = 0.05 + 0.01 * k
        assert figures[f"tail_margin_stage1_long_code{code}_mv"] == pytest.approx(
            1e3 * (0.10 - depth), abs=0.01)
        assert figures[f"tail_margin_stage2_long_code{code}_mv"] == pytest.approx(
            1e3 * (0.15 - depth), abs=0.01)
    assert figures["tail_margin_stage1_long_mv"] == pytest.approx(1e3 * 0.04, abs=0.01)
    assert figures["tail_margin_stage2_long_mv"] == pytest.approx(1e3 * 0.09, abs=0.01)
    for code in codes:
        loss = losses[code]
        assert figures[f"compression_long_code{code}_pct"] == pytest.approx(
            100 * 0.2 * loss / (0.2 * (1 - loss)), rel=1e-6)
        assert figures[f"compression_stage1_long_code{code}_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["compression_long_pct"] == pytest.approx(100 * 0.05 / 0.95, rel=1e-6)
