import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from rxlane import bench, measure, prbs

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

UI = 1 / 12e9
VDD = 0.7


ARRIVAL = 431e-12


def _lane_waves(sent, words=24, first_odd=23, delta=30e-12, flips=(), order=(3, 2, 1, 0),
                swap=False):
    """clk_1g5, ckdb at the slicers and the data words of a lane whose deserialisers
    hold d_odd[0] = sent[first_odd + 8 w] on rising clk_1g5 w.

    ckdb rises at the centre of every odd sent bit, and rising clk_1g5 follows the
    newest odd bit of its word by 8 UI + delta. Each word changes 4 UI before its
    edge; order lists which bit each q pin carries, q3 first.
    """
    step = UI / 20
    first_edge = lane.TX_START + ARRIVAL + first_odd * UI + 8 * UI + delta
    time = np.arange(0, first_edge + (words + 1) * 8 * UI, step)
    ckdb_phase = (time - lane.TX_START - ARRIVAL - UI) % (2 * UI)
    waves = {"v(xlane.ckdb)": np.where(ckdb_phase < UI, VDD, 0.0)}
    word_phase = (time - first_edge) % (8 * UI)
    # high through the reset, as the divider holds it
    waves["v(clk_1g5)"] = np.where((word_phase < 4 * UI) | (time < lane.RESET_RELEASE), VDD, 0.0)
    received = sent.copy()
    received[list(flips)] ^= 1
    for stream in ("de", "do"):
        source = ("do" if stream == "de" else "de") if swap else stream
        parity = 0 if source == "do" else 1     # an even bit is one older than its odd bit
        levels = {k: np.zeros_like(time) for k in range(4)}
        for w in range(words):
            newest = first_odd + 8 * w - parity
            start = first_edge + w * 8 * UI - 4 * UI
            span = (time >= start) & (time < start + 8 * UI)
            for pin, bit in zip((3, 2, 1, 0), order):
                levels[pin][span] = VDD * received[newest - 2 * bit]
        for k in range(4):
            waves[f"v(q{stream}{k})"] = levels[k]
    return time, waves


def test_words_compare_clean_at_the_latency_offset():
    sent = prbs.prbs(7, 400)
    time, waves = _lane_waves(sent)
    offset, errors, bits = lane.compare_words(time, waves, sent, VDD, UI, ARRIVAL)
    # the first word whose oldest bit is past the 16-bit preamble starts at bit 16
    assert (offset, errors, bits) == (16, 0, 128)


def test_words_count_flipped_bits():
    sent = prbs.prbs(7, 400)
    time, waves = _lane_waves(sent, flips=(20, 41, 143))
    assert lane.compare_words(time, waves, sent, VDD, UI, ARRIVAL)[1:] == (3, 128)


@pytest.mark.parametrize("fault", [dict(order=(0, 1, 2, 3)), dict(swap=True),
                                   dict(delta=30e-12 + 2 * UI)])
def test_words_out_of_order_score_near_half(fault):
    sent = prbs.prbs(7, 400)
    time, waves = _lane_waves(sent, **fault)
    errors, bits = lane.compare_words(time, waves, sent, VDD, UI, ARRIVAL)[1:]
    assert 0.3 < errors / bits < 0.7


def test_words_with_a_slipped_word_clock_fail():
    sent = prbs.prbs(7, 400)
    time, waves = _lane_waves(sent)
    clock = waves["v(clk_1g5)"]
    edges = lane.measure.crossings(time, clock, VDD / 2, rising=True)
    clock[(time > edges[5] - UI) & (time < edges[5] + 2 * UI)] = 0.0
    with pytest.raises(measure.MeasurementError):
        lane.compare_words(time, waves, sent, VDD, UI, ARRIVAL)


def test_words_too_few_fail():
    sent = prbs.prbs(7, 400)
    time, waves = _lane_waves(sent, words=12)
    with pytest.raises(measure.MeasurementError):
        lane.compare_words(time, waves, sent, VDD, UI, ARRIVAL)


def test_best_sample_reads_known_cursors():
    time = np.linspace(0, 40 * UI, 40001)
    peak = 10.3 * UI
    cursors = {-1: 0.010, 0: 0.080, 1: 0.030, 2: -0.006}
    pulse = np.zeros_like(time)
    for k, value in cursors.items():
        pulse += value * np.exp(-0.5 * ((time - peak - k * UI) / (0.08 * UI)) ** 2)
    opening, instant, main, h1 = lane.best_sample(time, pulse, UI)
    assert instant == pytest.approx(peak, abs=0.03 * UI)
    assert main == pytest.approx(0.080, rel=0.02)
    assert h1 == pytest.approx(0.030, rel=0.05)
    assert opening == pytest.approx(2 * (0.080 - 0.016), rel=0.05)


def test_summer_eye_labels_and_measures():
    sent = prbs.prbs(7, 300)
    latency = 7
    time = np.arange(0, 290 * UI, UI / 50)
    index = np.clip(((time - lane.TX_START) / UI).astype(int) - latency, 0, len(sent) - 1)
    diff = np.where(sent[index] == 1, 0.06, -0.05)
    clock = np.where(((time - lane.TX_START - 0.5 * UI) % (2 * UI)) < UI, VDD, 0.0)
    waves = {"v(xlane.sep)": diff / 2, "v(xlane.sen)": -diff / 2, "v(xlane.ckd)": clock}
    window = (lane.TX_START + 20 * UI, 280 * UI)
    height, width, centre = lane.summer_eye(time, waves, sent, "e", "v(xlane.ckd)",
                                            VDD, UI, window)
    assert height == pytest.approx(0.11, abs=1e-3)
    assert width > 0.9


def _two_cursor_pulse(h1):
    time = np.linspace(0, 40 * UI, 40001)
    peak = 10.0 * UI
    pulse = np.zeros_like(time)
    for k, value in {0: 0.080, 1: h1}.items():
        pulse += value * np.exp(-0.5 * ((time - peak - k * UI) / (0.08 * UI)) ** 2)
    return time, pulse


def test_best_sample_charges_h1_beyond_the_tap_reach():
    time, pulse = _two_cursor_pulse(0.070)
    assert lane.best_sample(time, pulse, UI)[0] == pytest.approx(0.160, rel=0.03)
    assert lane.best_sample(time, pulse, UI, tap_range=0.05)[0] == pytest.approx(0.120, rel=0.05)


def test_best_sample_cannot_cancel_negative_h1():
    time, pulse = _two_cursor_pulse(-0.030)
    assert lane.best_sample(time, pulse, UI)[0] == pytest.approx(0.100, rel=0.05)


def test_worse_eye_in_either_order():
    tall_narrow = (0.120, 0.40, 0.0)
    short_wide = (0.080, 0.70, 0.1)
    assert lane.worse_eye(tall_narrow, short_wide) == (0.080, 0.40)
    assert lane.worse_eye(short_wide, tall_narrow) == (0.080, 0.40)


def test_lane_pins_follow_the_lane_ports():
    text = (ROOT / "circuits" / "rx_lane.sp").read_text()
    ports = re.search(r"(?s)\.subckt rx_lane (.*?)\n\n", text).group(1).replace("\n+", " ").split()
    assert ports == ["vdd", "vss"] + bench.LANE_PINS[2:]
