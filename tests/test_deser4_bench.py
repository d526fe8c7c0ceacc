import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxlane import measure, prbs

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("deser4_bench", ROOT / "benches" / "deser4.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UI = bench.UI
VDD = 0.7


def test_margins_take_the_smaller_in_either_order():
    changes = np.array([7.0, 12.0, 18.0, 25.0])
    assert bench.margins(np.array([10.0, 20.0]), changes) == (2.0, 2.0)
    assert bench.margins(np.array([20.0, 10.0]), changes) == (2.0, 2.0)
    assert bench.margins(np.array([10.0]), changes) == (3.0, 2.0)
    assert bench.margins(np.array([20.0]), changes) == (2.0, 5.0)


def test_margins_without_changes_fail():
    with pytest.raises(measure.MeasurementError):
        bench.margins(np.array([10.0, 20.0]), np.array([]))


def _slicer_waves(separation=16, delay=25e-12):
    """Clocks at the slicers and slicer outputs that hold known decisions.

    Sample n (every UI from 1 ns) is data n; ckd samples the even n, ckdb the
    odd n, and the edge clocks sample separation/32 UI later. Each output
    changes delay after its clock.
    """
    step = UI / 40
    time = np.arange(0, 12e-9, step)
    start = 1e-9
    offsets = {"ckd": 0.0, "ckdb": UI, "cke": separation / 32 * UI,
               "ckeb": UI + separation / 32 * UI}
    waves = {}
    for clock, offset in offsets.items():
        phase = (time - start - offset) % (2 * UI)
        waves[f"v({clock})"] = np.where((phase < UI) & (time >= start + offset), VDD, 0.0)
    decisions = {}
    for stream, (output, clock, _) in bench.WIRING.items():
        bits = prbs.prbs(7, 80, seed={"de": 0x11, "do": 0x22, "ee": 0x33, "eo": 0x44}[stream])
        index = np.floor((time - start - offsets[clock] - delay) / (2 * UI)).astype(int)
        wave = np.where(index >= 0, bits[np.clip(index, 0, 79)], 0)
        waves[f"v({output})"] = VDD * wave
        decisions[stream] = bits
    return time, waves, decisions, start


@pytest.mark.parametrize("separation", [16, 32])
def test_expected_words_follow_the_logic_interface(separation):
    time, waves, decisions, start = _slicer_waves(separation)
    # the newest odd sample of word w is odd sample 10 + 4 w, at start + (2 (10 + 4 w) + 1) UI
    edges = np.array([start + (2 * (10 + 4 * w) + 1) * UI + 8 * UI + 40e-12 for w in range(3)])
    words, latency = bench.expected_words(time, waves, edges, VDD)
    assert latency == pytest.approx(8 * UI + 40e-12, abs=2e-12)   # square edges cross mid-step
    for w, word in enumerate(words):
        newest = 10 + 4 * w
        for k in range(4):
            pair = newest - k             # bit k of the word comes from sample pair newest - k
            assert word["de"][k] == decisions["de"][pair]
            assert word["do"][k] == decisions["do"][pair]
            assert word["ee"][k] == decisions["ee"][pair]
            assert word["eo"][k] == decisions["eo"][pair]


def test_expected_words_need_earlier_clock_edges():
    time, waves, _, start = _slicer_waves()
    assert bench.expected_words(time, waves, np.array([start + 10 * UI]), VDD) is None
