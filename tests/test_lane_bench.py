import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxlane import measure, prbs

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

UI = 1 / 12e9
VDD = 0.7


def _deserialiser_waves(sent, phase, latency_words=2, flips=(), order=(3, 2, 1, 0)):
    """Load clock and q3..q0 of one stream that carries sent[2j + phase]."""
    stream = sent[phase::2].copy()
    for index in flips:
        stream[index] ^= 1
    word = 8 * UI
    count = len(stream) // 4
    time = np.arange(0, (count + latency_words + 1) * word, UI / 20)
    clock = np.where((time % word) < word / 2, VDD, 0.0)
    waves = {"v(clkde)": clock}
    for position, k in enumerate(order):
        level = np.zeros_like(time)
        for w in range(count):
            start = (w + latency_words) * word + 0.1 * word
            level[(time >= start) & (time < start + word)] = VDD * stream[4 * w + position]
        waves[f"v(qde{k})"] = level
    return time, waves


def test_deserialised_stream_compares_clean():
    sent = prbs.prbs(7, 700)
    time, waves = _deserialiser_waves(sent, phase=1)
    received, instants = lane.deserialised(time, waves, "de", VDD, UI)
    offset, errors, bits = measure.align(received, sent, 20, 64, stride=2, max_offset=len(sent))
    assert errors == 0 and bits == 64
    assert offset % 2 == 1


def test_deserialised_counts_flipped_bits():
    sent = prbs.prbs(7, 700)
    time, waves = _deserialiser_waves(sent, phase=0, flips=(30, 41, 70))
    received, _ = lane.deserialised(time, waves, "de", VDD, UI)
    assert measure.align(received, sent, 20, 64, stride=2, max_offset=len(sent))[1] == 3


def test_deserialised_wrong_bit_order_fails_compare():
    sent = prbs.prbs(7, 700)
    time, waves = _deserialiser_waves(sent, phase=0, order=(0, 1, 2, 3))
    received, _ = lane.deserialised(time, waves, "de", VDD, UI)
    assert measure.align(received, sent, 20, 64, stride=2, max_offset=len(sent))[1] > 5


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
