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


def test_summer_eye_labels_each_crossing_by_the_arrival():
    sent = prbs.prbs(7, 300)
    latency = 7
    time = np.arange(0, 290 * UI, UI / 50)
    index = np.clip(((time - lane.TX_START) / UI).astype(int) - latency, 0, len(sent) - 1)
    diff = np.where(sent[index] == 1, 0.06, -0.05)
    # crossings at the centre of every other bit: bit n sits 7.5 UI after its launch
    instants = lane.TX_START + (0.5 + 2 * np.arange(12, 140)) * UI
    height, width, centre = measure.eye(*lane.eye_part(time, diff, instants, sent, UI, 7.5 * UI), UI)
    assert height == pytest.approx(0.11, abs=1e-3)
    assert width > 0.9 and abs(centre) < 0.05
    # one bit late, the labels no longer match and the eye is shut
    assert measure.eye(*lane.eye_part(time, diff, instants, sent, UI, 6.5 * UI), UI)[0] < 0
    # an arrival between bits is refused
    with pytest.raises(measure.MeasurementError):
        lane.eye_part(time, diff, instants, sent, UI, 7.0 * UI)


def _square(time, period, delay):
    return np.where(((time - delay) % period) < period / 2, VDD, 0.0)


def test_clock_instant_reads_the_delay_after_ck0():
    period = 2 * UI
    time = np.arange(0, 60 * period, period / 400)
    source = _square(time, period, lane.TX_START)
    for delay in (37e-12, 151e-12):
        clock = _square(time, period, lane.TX_START + delay)
        measured = lane.clock_instant(time, clock, source, VDD, period, (5 * period, 50 * period))
        assert measured == pytest.approx(delay, abs=0.3e-12)


def test_clock_instant_averages_across_the_period_wrap():
    period = 2 * UI
    time = np.arange(0, 60 * period, period / 400)
    source = _square(time, period, lane.TX_START)
    clock = _square(time, period, lane.TX_START + period - 0.2e-12)
    measured = lane.clock_instant(time, clock, source, VDD, period, (5 * period, 50 * period))
    assert lane.instant_miss(measured, period - 0.2e-12, period) == pytest.approx(0.0, abs=0.3e-12)


def test_instant_miss_wraps_and_keeps_its_sign():
    period = 2 * UI
    assert lane.instant_miss(10e-12, 7e-12, period) == pytest.approx(3e-12)
    assert lane.instant_miss(7e-12, 10e-12, period) == pytest.approx(-3e-12)
    assert lane.instant_miss(1e-12, period - 2e-12, period) == pytest.approx(3e-12)
    assert lane.instant_miss(period - 2e-12, 1e-12, period) == pytest.approx(-3e-12)


def test_too_few_crossings_fail():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(measure.MeasurementError):
        lane.crossings_in(time, np.zeros_like(time), VDD, (0, 1e-9))

def test_worse_eye_in_either_order():
    tall_narrow = (0.120, 0.40, 0.0)
    short_wide = (0.080, 0.70, 0.1)
    assert lane.worse_eye(tall_narrow, short_wide) == (0.080, 0.40)
    assert lane.worse_eye(short_wide, tall_narrow) == (0.080, 0.40)


def test_lane_pins_follow_the_lane_ports():
    text = (ROOT / "circuits" / "rx_lane.sp").read_text()
    ports = re.search(r"(?s)\.subckt rx_lane (.*?)\n\n", text).group(1).replace("\n+", " ").split()
    supplies = list(bench.LANE_SUPPLIES.values())
    assert ports[:len(supplies) + 1] == ["vss"] + supplies
    assert bench.LANE_PINS[:len(supplies) + 1] == ["0", *supplies]
    assert ports[len(supplies) + 1:] == bench.LANE_PINS[len(supplies) + 1:]


def test_every_lane_block_takes_its_group_supply():
    text = (ROOT / "circuits" / "rx_lane.sp").read_text().replace("\n+", " ")
    groups = {"rx_term": "frontend", "ctle_stage1": "frontend", "ctle_stage2": "frontend",
              "delay_buf": "frontend", "summer": "summers", "slicer": "slicers",
              "clk_inbuf": "clkin", "pi": "pi", "cml2cmos": "pi", "deser4": "deser",
              "div4": "deser", "bias": "bias"}
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == 28
    for words in instances:
        assert words[-3:-1] == [bench.LANE_SUPPLIES[groups[words[-1]]], "vss"], words[0]
    assert not re.search(r"(?m)\bvdd\b(?!_)", text.split("\n", 3)[3])


def test_words_compare_a_segment_of_eight_words():
    sent = prbs.prbs(7, 400)
    time, waves = _lane_waves(sent, words=12)
    assert lane.compare_words(time, waves, sent, VDD, UI, ARRIVAL, words=8) == (16, 0, 64)


def test_error_free_range_holds_the_trained_code():
    offsets = list(range(-3, 4))
    assert lane.error_free_range(offsets, [5, 0, 0, 0, 0, 1, 0]) == (-2, 1)
    assert lane.error_free_range(offsets, [0, 1, 0, 0, 0, 0, 0]) == (-1, 3)
    assert lane.error_free_range(offsets, [0] * 7) == (-3, 3)
    assert lane.error_free_range(offsets, [0, 0, 0, 2, 0, 0, 0]) is None


def test_edge_words_one_bit_late_are_found_at_shift_one():
    sent = prbs.prbs(7, 400)
    time, waves = _lane_waves(sent)
    # edge words holding the data bits one bit later, as at separation 32
    late = np.roll(sent, -1)
    _, edge_waves = _lane_waves(late)
    for stream, source in (("ee", "de"), ("eo", "do")):
        for k in range(4):
            waves[f"v(q{stream}{k})"] = edge_waves[f"v(q{source}{k})"]
    assert lane.compare_words(time, waves, sent, VDD, UI, ARRIVAL, streams=("ee", "eo"),
                              shift=1)[1:] == (0, 128)
    for shift in (0, 2):
        errors, bits = lane.compare_words(time, waves, sent, VDD, UI, ARRIVAL,
                                          streams=("ee", "eo"), shift=shift)[1:]
        assert 32 < errors < 96 and bits == 128


def test_only_a_failed_operating_point_is_solved_again():
    failed_op = ("lane_0.sp: Error: Transient op failed, timestep too small; Error: The operating "
                 "point could not be simulated successfully.; doAnalyses: TRAN:  Timestep too small; "
                 "initial timepoint: trouble with node \"xlane.xctle1.sourcep\"")
    stalled = ("lane_0.sp: doAnalyses: TRAN:  Timestep too small; time = 6.155e-10, "
               "timestep = 3.75e-24: trouble with node \"inp\"")
    assert lane.OPERATING_POINT_FAILED.search(failed_op)
    assert not lane.OPERATING_POINT_FAILED.search(stalled)
    assert bench.SOLVER_OPTIONS[0] == "klu rshunt=1e10" and len(set(bench.SOLVER_OPTIONS)) == 3


def test_a_failed_operating_point_runs_again_in_a_folder_of_its_own(monkeypatch, tmp_path):
    folders = []

    def fake_run(text, folder):
        folders.append((folder, text.count(".option klu rshunt=1e12")))
        if len(folders) == 1:
            raise lane.spice.SimulationError("Error: The operating point could not be simulated "
                                             "successfully.")
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "lane.txt").write_text("")

    monkeypatch.setattr(lane, "run", fake_run)
    monkeypatch.setattr(lane, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(lane, "LIBRARY", "", raising=False)
    monkeypatch.setattr(lane, "LARGEST_STEP", "2p", raising=False)
    monkeypatch.setattr(lane, "ARGS", type("Args", (), {"channel": "long", "tx_offset": 0.0})(),
                        raising=False)
    read = []

    def fake_columns(path, count):
        read.append(path)
        return np.arange(3.0), [np.full(3, 1e-3)] * count

    monkeypatch.setattr(lane.spice, "wrdata_columns", fake_columns)
    codes = lane.lane_model.Codes(ctle=1, dly=2, tap=3, thresholds=dict(de=0, do=0, ee=0, eo=0),
                                  pi_data=2, pi_edge=18)
    _, waves = lane.lane_run(0.7, UI, codes, [0, 1, 1, 0], "lane_0")
    assert [folder for folder, _ in folders] == ["lane_0", "lane_0_retry"]
    assert folders[1][1] == 1
    assert read == [tmp_path / "lane_0_retry" / name for name in ("lane.txt", "supplies.txt")]
    assert set(waves) == (set(bench.LANE_VECTORS)
                          | {f"i({meter})" for meter in bench.LANE_METERS.values()})


def test_supply_currents_on_another_time_axis_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "run", lambda text, folder: None)
    monkeypatch.setattr(lane, "WORK", tmp_path, raising=False)
    monkeypatch.setattr(lane, "LIBRARY", "", raising=False)
    monkeypatch.setattr(lane, "LARGEST_STEP", "2p", raising=False)
    monkeypatch.setattr(lane, "ARGS", type("Args", (), {"channel": "long", "tx_offset": 0.0})(),
                        raising=False)
    monkeypatch.setattr(lane.spice, "wrdata_columns",
                        lambda path, count: (np.arange(3.0 if path.name == "lane.txt" else 4.0),
                                             [np.zeros(3)] * count))
    codes = lane.lane_model.Codes(ctle=1, dly=2, tap=3, thresholds=dict(de=0, do=0, ee=0, eo=0),
                                  pi_data=2, pi_edge=18)
    with pytest.raises(lane.spice.SimulationError, match="differ in time"):
        lane.lane_run(0.7, UI, codes, [0, 1, 1, 0], "lane_0")


def test_bits_to_send_cover_preamble_words_arrival_and_latency():
    count = lane.bits_to_send(UI, 10 * UI, 8)
    expected = lane.PREAMBLE_BITS + 64 + lane.SPARE_BITS + 10 + lane.DESER_LATENCY / UI
    assert expected - 1e-6 <= count < expected + 1
    assert lane.bits_to_send(UI, 10 * UI, 16) - count == 64
