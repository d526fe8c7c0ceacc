import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import characterise as ch
from rxlane import measure

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane_rate", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

VDD = 0.7


class Stop(Exception):
    pass


def deck_text(monkeypatch, builder, *arguments):
    """The text of the first deck a characterisation step would run."""
    written = []

    def record(setting, name, text):
        written.append(text)
        raise Stop

    monkeypatch.setattr(ch, "run", record)
    with pytest.raises(Stop):
        builder(*arguments)
    return written[0]


@pytest.mark.parametrize("rate", [12e9, 14e9, "14e9"])
def test_known_rates_are_taken(rate):
    assert ch.check_rate(rate) == float(rate)


@pytest.mark.parametrize("rate", [13e9, 6e9, 28e9, 0, -14e9, "fast", None])
def test_other_rates_fail(rate):
    with pytest.raises(ch.CharacterisationError):
        ch.check_rate(rate)


def test_setting_time_base_follows_the_rate(tmp_path):
    slow = ch.make_setting("tt", work=tmp_path / "slow")
    fast = ch.make_setting("tt", work=tmp_path / "fast", rate=14e9)
    assert slow.rate == 12e9
    assert slow.ui == pytest.approx(83.333e-12, rel=1e-4)
    assert slow.period == pytest.approx(166.667e-12, rel=1e-4)
    assert fast.ui == pytest.approx(71.429e-12, rel=1e-4)
    assert fast.period == pytest.approx(142.857e-12, rel=1e-4)


def test_bad_rate_fails_before_any_deck(tmp_path):
    with pytest.raises(ch.CharacterisationError):
        ch.make_setting("tt", work=tmp_path, rate=13e9)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("rate, clock", [(12e9, "6e+09"), (14e9, "7e+09")])
def test_slicer_input_load_is_taken_at_the_clock_frequency(monkeypatch, tmp_path, rate, clock):
    setting = ch.make_setting("tt", work=tmp_path, rate=rate)
    text = deck_text(monkeypatch, ch.slicer_loads, setting)
    assert f"ac lin 1 {clock} {clock}" in text


@pytest.mark.parametrize("rate, clock", [(12e9, 6e9), (14e9, 7e9)])
def test_clock_map_phases_run_at_half_the_rate(monkeypatch, tmp_path, rate, clock):
    setting = ch.make_setting("tt", work=tmp_path, rate=rate)
    loads = {"input": 1e-15, "clock": 2e-15}
    text = deck_text(monkeypatch, ch.clock_transient, setting, {"ckd": 1e-14, "ckdb": 1e-14},
                     loads)
    fundamental = [line for line in text.splitlines() if line.startswith("vck0 ")]
    harmonic = [line for line in text.splitlines() if line.startswith("vckh0 ")]
    assert f"{clock:.6e}" in fundamental[0] and f"{3 * clock:.6e}" in harmonic[0]
    assert "rck0 cks0 ck0 50" in text
    # 64 codes of two periods each after the lead, at this rate's period
    schedule = ch.clock_schedule(setting)
    assert schedule[-1][0] - schedule[1][0] == pytest.approx(63 * 2 * 2 / rate, rel=1e-9)


def test_bits_to_send_at_14g():
    arrival = 2.1e-9
    assert lane.bits_to_send(1 / 12e9, arrival, 8) == 124
    assert lane.bits_to_send(1 / 14e9, arrival, 8) == 130


def word_clock(ui, edges=12):
    """clk_1g5 rising every 8 UI after the reset, all q pins low."""
    step = ui / 16
    time = np.arange(0, lane.RESET_RELEASE + (edges + 1) * 8 * ui, step)
    phase = (time - lane.RESET_RELEASE - ui) % (8 * ui)
    waves = {"v(clk_1g5)": np.where(phase < 4 * ui, VDD, 0.0)}
    for stream in ("de", "do"):
        for k in range(4):
            waves[f"v(q{stream}{k})"] = np.zeros_like(time)
    return time, waves


def test_word_clock_at_1g75_is_read_at_14g_and_refused_at_12g():
    time, waves = word_clock(1 / 14e9)
    even, _, edges = lane.deserialised(time, waves, VDD, 1 / 14e9)
    assert np.diff(edges) == pytest.approx(8 / 14e9, rel=1e-3)
    assert even.shape == (len(edges), 4)
    with pytest.raises(measure.MeasurementError):
        lane.deserialised(time, waves, VDD, 1 / 12e9)


def test_lane_bench_refuses_an_unknown_rate(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--rate", "13e9",
                           "--work", str(tmp_path)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "bit rate" in done.stderr
    assert not any(tmp_path.iterdir())
