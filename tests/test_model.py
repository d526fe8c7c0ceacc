import dataclasses
import itertools
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from model import characterise, search
from model.blocks import BlockData, BlockDataError
from model import lane as lane_model
from model.lane import BitModel, Codes
from model.stateye import statistical_eye
from rxlane import measure, prbs
from rxlane.bench import TX_START

UI = 1 / 12e9
PERIOD = 2 * UI
CASES = Path(__file__).resolve().parent / "cases"
ZERO = {"de": 0, "do": 0, "ee": 0, "eo": 0}


# SYNTHETIC BLOCKS
def make_blocks(cursors, main=12 * UI, tap=0.0, tap_delay=20e-12, odd_shift=0.0, even_shift=0.0):
    """Block data whose pulse passes straight through the given cursors (linear
    between them), sampled at its main cursor by interpolator code 0."""
    step = UI / 32
    time = np.arange(0, main + 24 * UI, step)
    ks = np.arange(-4, 20)
    pulse = np.interp(time, main + ks * UI, [cursors.get(int(k), 0.0) for k in ks], left=0, right=0)
    tap_time = np.arange(-UI / 4, 2 * PERIOD, UI / 64)
    codes = np.arange(64)
    data = (codes * PERIOD / 64) % PERIOD
    instants = np.array([(data + even_shift) % PERIOD, (data + UI + odd_shift) % PERIOD,
                         data, (data + UI) % PERIOD])
    return BlockData("synthetic", "none", 1 / UI, 0.0, step, np.tile(pulse, (4, 5, 1)),
                     np.ones((4, 5), dtype=bool), tap_time[0], UI / 64,
                     (tap_time >= tap_delay).astype(float), np.linspace(0.0, tap, 32), instants,
                     0.0, 2e-3 * np.arange(-63, 64))


def codes(tap=0, pi_data=0, pi_edge=16, thresholds=None):
    return Codes(ctle=0, dly=2, tap=tap, thresholds=dict(thresholds or ZERO), pi_data=pi_data,
                 pi_edge=pi_edge)


def expected_height(cursors, sigma, ber):
    """Twice the level below which the 1s fall with probability ber."""
    others = [value for k, value in cursors.items() if k != 0]
    means = [cursors[0] + np.dot(signs, others)
             for signs in itertools.product((1, -1), repeat=len(others))]

    def below(level):
        return np.mean([ndtr((level - mean) / sigma) for mean in means]) - ber

    return 2 * brentq(below, -1.0, 1.0, xtol=1e-9)


# STATISTICAL EYE
def test_known_cursors_give_expected_height():
    cursors = {0: 0.1, 1: 0.05, 2: 0.01, -1: 0.005}
    blocks = make_blocks(cursors, tap=0.05)
    eye = statistical_eye(blocks, codes(tap=31), noise_mv=0.7, jitter_fs=0.0)
    cancelled = {0: 0.1, 2: 0.01, -1: 0.005}
    assert eye["height_mv"] == pytest.approx(1e3 * expected_height(cancelled, 0.7e-3, 1e-12),
                                             abs=0.05)
    without = statistical_eye(blocks, codes(tap=0), noise_mv=0.7, jitter_fs=0.0)
    assert without["height_mv"] == pytest.approx(1e3 * expected_height(cursors, 0.7e-3, 1e-12),
                                                 abs=0.05)


def test_clean_eye_is_peak_distortion():
    blocks = make_blocks({0: 0.1, 1: 0.02, 3: -0.01})
    eye = statistical_eye(blocks, codes(), noise_mv=0.0, jitter_fs=0.0)
    assert eye["height_mv"] == pytest.approx(2 * (100 - 20 - 10), abs=0.1)


def test_jitter_and_noise_only_close_the_eye():
    blocks = make_blocks({0: 0.1, 1: 0.02})
    clean = statistical_eye(blocks, codes(), noise_mv=0.0, jitter_fs=0.0)
    noisy = statistical_eye(blocks, codes(), noise_mv=0.7, jitter_fs=0.0)
    jittered = statistical_eye(blocks, codes(), noise_mv=0.0, jitter_fs=300.0)
    assert clean["height_mv"] == pytest.approx(160.0, abs=0.1)
    assert noisy["height_mv"] == pytest.approx(
        1e3 * expected_height({0: 0.1, 1: 0.02}, 0.7e-3, 1e-12), abs=0.05)
    # each edge of the eye moves in by the jitter that half the patterns exceed at 1e-12
    assert clean["width_ui"] - jittered["width_ui"] == pytest.approx(
        2 * 6.93 * 300e-15 / UI, abs=0.01)


def test_shifted_pulse_moves_the_eye_by_the_shift():
    cursors = {0: 0.1, 1: 0.03, 2: 0.01, -1: 0.01}
    shift = 7e-12
    first = statistical_eye(make_blocks(cursors), codes(), jitter_fs=0.0)
    later = statistical_eye(make_blocks(cursors, main=12 * UI + shift), codes(), jitter_fs=0.0)
    assert later["centre_ui"] - first["centre_ui"] == pytest.approx(shift / UI, abs=0.01)
    assert later["width_ui"] == pytest.approx(first["width_ui"], abs=0.01)


def test_inverted_pulse_closes_the_eye():
    eye = statistical_eye(make_blocks({0: -0.1, 1: -0.02}), codes())
    assert eye["height_mv"] < 0 and eye["width_ui"] == 0


def test_tap_at_h1_opens_the_eye_and_of_the_wrong_sign_closes_it():
    right = statistical_eye(make_blocks({0: 0.05, 1: 0.035, 2: 0.02}, tap=0.035), codes(tap=31),
                            jitter_fs=0.0)
    none = statistical_eye(make_blocks({0: 0.05, 1: 0.035, 2: 0.02}, tap=0.035), codes(tap=0))
    wrong = statistical_eye(make_blocks({0: 0.05, 1: -0.035, 2: 0.02}, tap=0.035), codes(tap=31))
    assert right["height_mv"] == pytest.approx(
        1e3 * expected_height({0: 0.05, 2: 0.02}, 0.7e-3, 1e-12), abs=0.5)
    assert right["width_ui"] > 0.4
    assert none["height_mv"] < 0 and none["width_ui"] == 0
    assert wrong["height_mv"] < none["height_mv"] - 60


def test_late_tap_narrows_the_eye_from_the_left():
    fast = statistical_eye(make_blocks({0: 0.1, 1: 0.04}, tap=0.04, tap_delay=10e-12),
                           codes(tap=31))
    slow = statistical_eye(make_blocks({0: 0.1, 1: 0.04}, tap=0.04, tap_delay=60e-12),
                           codes(tap=31))
    assert slow["width_ui"] < fast["width_ui"] - 0.1
    assert slow["centre_ui"] > fast["centre_ui"]


@pytest.mark.parametrize("worse", ["even", "odd"])
def test_worse_summer_is_reported_in_either_order(worse):
    shift = {"even_shift": 0.3 * UI} if worse == "even" else {"odd_shift": 0.3 * UI}
    eye = statistical_eye(make_blocks({0: 0.1, 1: 0.03, -1: 0.02}, **shift), codes())
    better = "odd" if worse == "even" else "even"
    assert eye[worse]["height_mv"] < eye[better]["height_mv"] - 5
    assert eye["height_mv"] == eye[worse]["height_mv"]


def test_bathtub_is_low_in_the_eye_and_half_outside():
    eye = statistical_eye(make_blocks({0: 0.1, 1: 0.03}), codes())
    centre = np.argmin(np.abs(eye["offsets_ui"] - eye["centre_ui"]))
    assert eye["ber"][centre] < 1e-15
    assert eye["ber"][0] > 0.1 and eye["ber"][-1] > 0.1


# BIT MODEL
def run_model(model, symbols, tap_codes):
    """Decisions in UI order, oldest first, for whole cycles of symbols."""
    streams = {"data": [], "edge": []}
    for start in range(0, len(symbols), 8):
        out = model.cycle(tap_codes, symbols[start:start + 8])
        for k in range(3, -1, -1):
            streams["data"] += [out["d_even"][k], out["d_odd"][k]]
            streams["edge"] += [out["e_even"][k], out["e_odd"][k]]
    return {name: np.array(values) for name, values in streams.items()}


def test_bit_model_decisions_by_hand():
    # bit n is sampled at its main cursor and the edge after it 15 codes later,
    # a fraction f of a UI on, where the pulse lies between its cursors
    cursors = {-1: -0.022, 0: 0.05, 1: 0.032, 2: 0.006}
    f = 15 / 32
    blocks = make_blocks(cursors)
    model = BitModel(blocks, noise_mv=0.0, jitter_fs=0.0)
    symbols = np.array([1, 1, -1, 1, -1, -1, 1, 1, 1, -1, 1, 1, -1, 1, -1, -1] * 6, dtype=float)
    out = run_model(model, symbols, codes(pi_edge=15))
    latency = model.latency_ui

    # output position p carries symbol p - latency, found in s at p + 4
    s = np.concatenate((np.zeros(latency + 4), symbols, np.zeros(4)))
    n = np.arange(len(out["data"])) + 4
    h = {k: cursors.get(k, 0.0) for k in range(-3, 5)}
    data = sum(h[k] * s[n - k] for k in range(-2, 4))
    edge = sum(((1 - f) * h[k] + f * h[k + 1]) * s[n - k] for k in range(-2, 4))
    settled = slice(latency + 3, len(symbols))
    assert np.abs(data[settled]).min() > 1e-3 and np.abs(edge[settled]).min() > 1e-3
    assert np.array_equal(out["data"][settled], (data[settled] > 0).astype(int))
    assert np.array_equal(out["edge"][settled], (edge[settled] > 0).astype(int))


def test_bit_model_dfe_acts_on_its_own_decisions():
    blocks = make_blocks({0: 0.05, 1: 0.035, 2: 0.02}, tap=0.035)
    symbols = 2.0 * prbs.prbs(7, 8 * 40) - 1
    errors = {}
    for tap in (0, 31):
        model = BitModel(blocks, noise_mv=0.0, jitter_fs=0.0)
        out = run_model(model, symbols, codes(tap=tap))
        latency = model.latency_ui
        sent = (symbols[:len(out["data"]) - latency] > 0).astype(int)
        errors[tap] = int(np.count_nonzero(out["data"][latency:][16:] != sent[16:]))
    assert errors[31] == 0 and errors[0] > 20


def test_bit_model_thresholds_and_offsets_move_the_trip_point():
    blocks = make_blocks({0: 0.05})
    symbols = np.ones(64)
    for offsets, code, expected in (({"de": 0.0}, 0, 1), ({"de": 60.0}, 0, 0),
                                    ({"de": 0.0}, 30, 0), ({"de": 60.0}, -10, 1)):
        model = BitModel(blocks, offsets_mv=offsets, noise_mv=0.0, jitter_fs=0.0)
        thresholds = dict(ZERO, de=code)
        last = [model.cycle(codes(thresholds=thresholds), symbols[k:k + 8]) for k in range(0, 64, 8)]
        assert set(last[-1]["d_even"].tolist()) == {expected}
        assert set(last[-1]["d_odd"].tolist()) == {1}


def test_bit_model_oldest_bit_comes_first():
    blocks = make_blocks({0: 0.05})
    model = BitModel(blocks, noise_mv=0.0, jitter_fs=0.0)
    symbols = -np.ones(8 * 12)
    symbols[40] = 1
    out = run_model(model, symbols, codes())
    assert np.flatnonzero(out["data"]).tolist() == [40 + model.latency_ui]


def test_bit_model_noise_is_seeded():
    blocks = make_blocks({0: 0.002})
    symbols = np.zeros(8 * 20)
    first = run_model(BitModel(blocks, seed=3), symbols, codes())
    again = run_model(BitModel(blocks, seed=3), symbols, codes())
    other = run_model(BitModel(blocks, seed=4), symbols, codes())
    assert np.array_equal(first["data"], again["data"])
    assert not np.array_equal(first["data"], other["data"])
    assert 0.3 < first["data"].mean() < 0.7


def test_bit_model_refuses_bad_symbols_and_slicers():
    model = BitModel(make_blocks({0: 0.05}))
    with pytest.raises(ValueError):
        model.cycle(codes(), np.ones(7))
    with pytest.raises(ValueError):
        model.cycle(codes(), 2 * np.ones(8))
    with pytest.raises(ValueError):
        BitModel(make_blocks({0: 0.05}), offsets_mv={"dx": 1.0})


def test_phase_unwraps_across_the_last_code():
    blocks = make_blocks({0: 0.05})
    model = BitModel(blocks, noise_mv=0.0, jitter_fs=0.0)
    symbols = np.ones(8)
    model.cycle(codes(pi_data=62), symbols)
    start = model.phase
    model.cycle(codes(pi_data=1), symbols)
    assert model.phase - start == pytest.approx(3 * PERIOD / 64)



@pytest.mark.parametrize("wander_ps", [2.0, 0.04])
def test_transmitter_lag_moves_the_edge_sample_toward_the_older_bit(wander_ps):
    # the edge slicer sits exactly between two alternating bits; a late
    # transmitter gives it the older bit and an early one the newer bit
    blocks = make_blocks({0: 0.05})
    model = BitModel(blocks, noise_mv=0.0, jitter_fs=0.0, wander_ps=wander_ps, wander_period_ui=32)
    symbols = np.tile([1.0, -1.0], 8 * 6)
    outputs = [model.cycle(codes(pi_edge=16), symbols[8 * k:8 * k + 8]) for k in range(12)]
    assert model.transmitter_lag() == pytest.approx(0.0, abs=1e-18)
    for late, early in ((5, 7), (9, 11)):
        assert np.array_equal(outputs[late]["e_even"], outputs[late]["d_even"])
        assert np.array_equal(outputs[early]["e_even"], outputs[early]["d_odd"])
        assert not np.array_equal(outputs[late]["d_even"], outputs[late]["d_odd"])


def test_transmitter_lag_is_the_stated_sine():
    model = BitModel(make_blocks({0: 0.05}), wander_ps=1.5, wander_period_ui=64)
    lags = []
    for _ in range(8):
        lags.append(model.transmitter_lag())
        model.cycles += 1
    expected = 1.5e-12 * np.sin(2 * np.pi * 8 * np.arange(8) / 64)
    assert np.allclose(lags, expected, atol=1e-18)
    assert BitModel(make_blocks({0: 0.05})).transmitter_lag() == 0.0
    with pytest.raises(ValueError):
        BitModel(make_blocks({0: 0.05}), wander_ps=1.0, wander_period_ui=0)


# BLOCK DATA FILES
def test_block_data_round_trip(tmp_path):
    blocks = make_blocks({0: 0.1, 1: 0.02}, tap=0.05)
    blocks.meta = {"generated": "test"}
    blocks.save(tmp_path / "blocks.npz")
    again = BlockData.load(tmp_path / "blocks.npz")
    assert np.allclose(again.pulses, blocks.pulses, atol=1e-7)
    assert np.array_equal(again.pi_instants, blocks.pi_instants)
    assert again.meta == blocks.meta and again.corner == "synthetic"


def test_missing_block_data_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        BlockData.load(tmp_path / "absent.npz")


def test_garbled_block_data_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not a zip archive at all")
    with pytest.raises(BlockDataError):
        BlockData.load(path)


def test_block_data_without_a_field_fails(tmp_path):
    make_blocks({0: 0.1}).save(tmp_path / "whole.npz")
    with np.load(tmp_path / "whole.npz") as data:
        fields = {key: data[key] for key in data.files if key != "tap_amplitude"}
    np.savez(tmp_path / "short.npz", **fields)
    with pytest.raises(BlockDataError):
        BlockData.load(tmp_path / "short.npz")


def test_block_data_with_a_bad_value_fails():
    blocks = make_blocks({0: 0.1})
    with pytest.raises(BlockDataError):
        BlockData(**{**blocks.__dict__, "pulses": blocks.pulses * np.nan})
    with pytest.raises(BlockDataError):
        BlockData(**{**blocks.__dict__, "pi_instants": blocks.pi_instants + PERIOD})


@pytest.mark.parametrize("path", sorted(CASES.glob("blocks_*.npz")), ids=lambda p: p.stem)
def test_generated_block_data(path):
    blocks = BlockData.load(path)
    corner, channel = path.stem.split("_")[1:]
    assert (blocks.corner, blocks.channel) == (corner, channel)
    assert blocks.meta["generated"].startswith("Generated by model/characterise.py")
    assert path.stat().st_size < 400e3
    main = blocks.pulses.max(axis=2)
    assert np.all((main > 0.03) & (main < 0.4))
    assert 0.03 < blocks.tap_amplitude[31] < 0.12 and np.all(np.diff(blocks.tap_amplitude) > 0)
    phase = np.unwrap(blocks.pi_instants[0] / PERIOD * 2 * np.pi) / (2 * np.pi)
    assert phase[-1] - phase[0] == pytest.approx(63 / 64, abs=0.05)
    assert np.all(np.diff(blocks.threshold_volts) > 0)
    assert blocks.threshold(0) == pytest.approx(0.0, abs=1e-3)


# CHARACTERISATION MEASUREMENTS
def test_fit_recovers_a_known_pulse():
    step = UI / characterise.POINTS_PER_UI
    start = 3 * UI
    count = 8 * characterise.POINTS_PER_UI
    grid = start + step * np.arange(count)
    pulse = (0.1 * np.exp(-((grid - 5 * UI) / (0.6 * UI)) ** 2)
             - 0.01 * np.exp(-((grid - 7.5 * UI) / UI) ** 2))
    symbols = 2.0 * prbs.prbs(7, 200) - 1
    time = np.arange(0, 200 * UI, UI / 40)
    wave = 0.003 + sum(s * np.interp(time - TX_START - n * UI, grid, pulse, left=0, right=0)
                       for n, s in enumerate(symbols))
    fitted, offset, residual = characterise.fit_pulse(time, wave, symbols, UI,
                                                      (TX_START + 40 * UI, TX_START + 190 * UI),
                                                      start, count)
    assert np.max(np.abs(fitted - pulse)) < 2e-4
    assert offset == pytest.approx(0.003, abs=1e-4) and residual < 1e-4


def test_fit_needs_enough_bits():
    time = np.arange(0, 40 * UI, UI / 40)
    with pytest.raises(measure.MeasurementError):
        characterise.fit_pulse(time, np.zeros_like(time), np.ones(40), UI,
                               (TX_START, TX_START + 10 * UI), 0.0, 8 * 32)


def test_formed_pulse_follows_its_ratio():
    step = UI / 32
    grid = step * np.arange(1024)
    pulse = np.exp(-((grid - 10 * UI) / UI) ** 2)
    frequency = np.logspace(8, 11, 61)
    same = characterise.form_pulse(pulse, step, frequency, np.ones_like(frequency))
    delayed = characterise.form_pulse(pulse, step, frequency,
                                      np.exp(-2j * np.pi * frequency * 4 * step))
    halved = characterise.form_pulse(pulse, step, frequency, 0.5 * np.ones_like(frequency))
    assert np.allclose(same, pulse, atol=1e-9)
    assert np.argmax(delayed) - np.argmax(pulse) == 4
    assert np.allclose(halved, pulse / 2, atol=1e-9)


def test_pulse_comparison_names_the_right_errors():
    direct = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    peak, rms = characterise.compare_pulses(1.1 * direct, direct)
    assert peak == pytest.approx(0.1) and rms == pytest.approx(0.1)
    peak, rms = characterise.compare_pulses(np.roll(direct, 1), direct)
    assert peak == 0 and rms > 0.5


def test_aperture_from_the_walking_clock():
    vdd, aperture = 0.7, 6e-12
    time = np.arange(0, 130 * PERIOD, 0.25e-12)
    walk = TX_START + np.arange(130) * PERIOD + 0.9 * PERIOD * np.arange(130) / 130
    clock = np.zeros_like(time)
    for edge in walk:
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = vdd
    levels = [(-1) ** k * 0.05 for k in range(140)]
    decisions = np.zeros_like(time)
    for edge in walk:
        level = levels[int(np.floor((edge + aperture - TX_START) / PERIOD - 0.5))]
        decisions[(time >= edge + 20e-12) & (time < edge + PERIOD + 20e-12)] = vdd * (level > 0)
    starts = TX_START + (np.arange(len(levels)) + 0.5) * PERIOD
    found, misplaced = characterise.aperture(time, clock, decisions, levels, starts, vdd, PERIOD)
    assert found == pytest.approx(aperture, abs=1e-12) and misplaced == 0


@pytest.mark.parametrize("aperture", [2.4e-12, -3.0e-12])
def test_aperture_from_edges_stepping_past_a_fixed_clock(aperture):
    vdd, phase = 0.7, 55e-12
    levels, starts, first, stop = characterise.aperture_plan(phase, PERIOD)
    assert starts[0] == pytest.approx(first)
    time = np.arange(0, stop, 0.25e-12)
    edges = TX_START + phase + np.arange(int(stop / PERIOD) + 1) * PERIOD
    edges = edges[edges < stop]
    # after the lead the edges step from 16 ps before the clock to 16 ps after it
    lead = characterise.LEAD_PERIODS
    offsets = starts[lead:lead + 33] - edges[lead:lead + 33]
    assert offsets[0] == pytest.approx(-16e-12) and offsets[-1] == pytest.approx(16e-12)
    clock = np.zeros_like(time)
    decisions = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = vdd
        index = int(np.searchsorted(starts, edge + aperture)) - 1
        decisions[(time >= edge + 20e-12) & (time < edge + PERIOD + 20e-12)] = vdd * (levels[index] > 0)
    found, misplaced = characterise.aperture(time, clock, decisions, levels, starts, vdd, PERIOD)
    assert found == pytest.approx(aperture, abs=0.51e-12) and misplaced == 0


def test_crossing_phase_of_a_known_clock():
    vdd = 0.7
    time = np.arange(0, 10 * PERIOD, 0.25e-12)
    clock = vdd * (((time - TX_START - 40e-12) % PERIOD) < PERIOD / 2)
    assert characterise.crossing_phase(time, clock, vdd, PERIOD, 4 * PERIOD, 6 * PERIOD) == \
        pytest.approx(40e-12, abs=0.3e-12)
    with pytest.raises(measure.MeasurementError):
        characterise.crossing_phase(time, np.zeros_like(time), vdd, PERIOD, 0, 6 * PERIOD)


def test_clock_map_reads_each_window():
    vdd = 0.7
    schedule = [(0.0, 0)] + [(TX_START + 4 * PERIOD + k * 2 * PERIOD, k) for k in range(64)]
    time = np.arange(0, schedule[-1][0] + 2 * PERIOD, 0.25e-12)
    source = vdd * (((time - TX_START) % PERIOD) < PERIOD / 2)
    clock = np.zeros_like(time)
    for start, code in schedule:
        delay = 40e-12 + code * PERIOD / 64
        inside = (time >= start) & (time < start + 2 * PERIOD)
        clock[inside] = vdd * (((time[inside] - TX_START - delay) % PERIOD) < PERIOD / 2)
    instants = characterise.clock_map(time, source, [clock], vdd, PERIOD, schedule)
    expected = (40e-12 + np.arange(64) * PERIOD / 64) % PERIOD
    assert np.allclose(instants[0], expected, atol=0.5e-12)
    with pytest.raises(measure.MeasurementError):
        characterise.clock_map(time, source, [np.zeros_like(time)], vdd, PERIOD, schedule)


def clock_from_edges(time, edges, vdd):
    clock = np.zeros_like(time)
    for edge in edges:
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = vdd
    return clock


def settling_clock(time, schedule, delays, drift):
    """Rising edges at each code's delay after ck0, drifting late by drift a period
    from the code's switch on."""
    edges = []
    for (start, code), (stop, _) in zip(schedule[1:], schedule[2:] + [(np.inf, 0)]):
        stop = min(stop, start + characterise.WINDOW_PERIODS * PERIOD)
        first = int(np.ceil((start - TX_START - delays[code]) / PERIOD))
        for count in range(4):
            edge = TX_START + (first + count) * PERIOD + delays[code] + count * drift
            if start <= edge < stop:
                edges.append(edge)
    return np.array(edges)


def test_clock_map_takes_a_crossing_that_sits_on_ck0s_crossing():
    vdd = 0.7
    window = characterise.WINDOW_PERIODS * PERIOD
    schedule = [(0.0, 0)] + [(TX_START + 4 * PERIOD + k * window, k) for k in range(64)]
    time = np.arange(0, schedule[-1][0] + window, 0.02e-12)
    source = vdd * (((time - TX_START) % PERIOD) < PERIOD / 2)
    # code 28 crosses 0.1 ps before ck0 and settles 0.12 ps a period, as the
    # edge interpolator did at tt with 250 Ohm loads
    delays = (np.arange(64) - 28) * PERIOD / 64 - 0.1e-12
    edges = settling_clock(time, schedule, delays, 0.12e-12)
    starts = np.array([start for start, _ in schedule[1:]])
    assert np.any(np.abs(edges - starts[28] - PERIOD) < 0.2e-12)
    clock = clock_from_edges(time, edges, vdd)
    instants = characterise.clock_map(time, source, [clock], vdd, PERIOD, schedule)
    assert instants[0, 28] == pytest.approx(PERIOD - 0.1e-12, abs=0.1e-12)
    assert instants[0, 29] == pytest.approx(PERIOD / 64 - 0.1e-12, abs=0.3e-12)
    expected = delays % PERIOD
    assert np.allclose(instants[0], expected, atol=0.3e-12)

    # a clock that stops after code 40's switch, and one with an extra pulse in a window
    stopped = clock_from_edges(time, edges[edges < starts[40] + PERIOD / 2], vdd)
    with pytest.raises(measure.MeasurementError, match="code 40"):
        characterise.clock_map(time, source, [stopped], vdd, PERIOD, schedule)
    extra = clock.copy()
    extra[(time > starts[12] + 1.4 * PERIOD) & (time < starts[12] + 1.45 * PERIOD)] = vdd
    with pytest.raises(measure.MeasurementError, match="code 12"):
        characterise.clock_map(time, source, [extra], vdd, PERIOD, schedule)


def test_clock_map_refuses_a_wave_cut_short_or_not_a_number():
    vdd = 0.7
    schedule = [(0.0, 0)] + [(TX_START + 4 * PERIOD + k * 2 * PERIOD, k) for k in range(64)]
    time = np.arange(0, schedule[-1][0] + 2 * PERIOD, 0.25e-12)
    source = vdd * (((time - TX_START) % PERIOD) < PERIOD / 2)
    clock = vdd * (((time - TX_START - 40e-12) % PERIOD) < PERIOD / 2)
    assert characterise.clock_map(time, source, [clock], vdd, PERIOD, schedule).shape == (1, 64)
    cut = time < schedule[-1][0] + PERIOD
    with pytest.raises(measure.MeasurementError):
        characterise.clock_map(time[cut], source[cut], [clock[cut]], vdd, PERIOD, schedule)
    garbled = clock.copy()
    garbled[len(time) // 2] = np.nan
    with pytest.raises(measure.MeasurementError):
        characterise.clock_map(time, source, [garbled], vdd, PERIOD, schedule)
    with pytest.raises(measure.MeasurementError):
        characterise.clock_map(time, source[:-1], [clock], vdd, PERIOD, schedule)


def test_linearity_of_an_ideal_and_a_bent_map():
    ideal = (30e-12 + np.arange(64) * PERIOD / 64) % PERIOD
    assert characterise.linearity_deg(ideal, PERIOD) == pytest.approx(0.0, abs=1e-9)
    bent = ideal + 2e-12 * np.sin(np.arange(64) / 64 * 2 * np.pi)
    assert characterise.linearity_deg(bent % PERIOD, PERIOD) == pytest.approx(
        2e-12 / PERIOD * 360, rel=0.01)


def test_tap_waveform_of_a_known_step():
    vdd = 0.7
    time = np.arange(0, 16 * PERIOD, 0.25e-12)
    clock = vdd * (((time - TX_START) % PERIOD) < PERIOD / 2)
    changes = TX_START + np.arange(1, 8) * 2 * PERIOD
    decision = np.zeros_like(time)
    summer = np.full_like(time, 0.06)
    level = 0
    for change in changes:
        level ^= 1
        decision[time >= change + 20e-12] = vdd * level
        target = -0.06 if level else 0.06
        ramp = np.clip((time - change - 20e-12) / 10e-12, 0, 1)
        summer = np.where(time >= change, summer * (1 - ramp) + target * ramp, summer)
    grid, wave, amplitude, spread = characterise.tap_waveform(time, summer, clock, decision, vdd, UI)
    assert amplitude == pytest.approx(0.06, rel=1e-3)
    assert np.interp(25e-12, grid, wave) == pytest.approx(0.5, abs=0.02)
    assert np.interp(UI, grid, wave) == pytest.approx(1.0, abs=1e-3)
    assert wave[0] == pytest.approx(0.0, abs=1e-3) and spread < 0.05


# CODE SEARCH
def test_pi_code_lands_nearest_the_instant_modulo_a_ui():
    blocks = make_blocks({0: 0.1})
    code = PERIOD / 64
    assert search.pi_code_at(blocks, 10.3 * code) == 10
    assert search.pi_code_at(blocks, 9.7 * code) == 10
    assert search.pi_code_at(blocks, 10.3 * code + 5 * UI) == 10


def test_tap_code_from_h1():
    assert search.tap_code_for(make_blocks({0: 0.1, 1: 0.03}, tap=0.062), 0, 2, 12 * UI) == 15
    assert search.tap_code_for(make_blocks({0: 0.1, 1: -0.03}, tap=0.062), 0, 2, 12 * UI) == 0


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_widest_eye_wins_in_either_order(order):
    wider = {"a": {"width_ui": 0.5, "height_mv": 10.0}, "b": {"width_ui": 0.6, "height_mv": 5.0}}
    taller = {"a": {"width_ui": 0.5, "height_mv": 10.0}, "b": {"width_ui": 0.5, "height_mv": 12.0}}
    assert search.widest({key: wider[key] for key in order}) == "b"
    assert search.widest({key: taller[key] for key in order}) == "b"


def test_search_takes_the_ctle_code_with_the_widest_eye():
    base = make_blocks({0: 0.1, 1: 0.03}, tap=0.062)
    pulses = np.stack([make_blocks({0: 0.1, 1: 0.03, 2: h2, -1: h2}).pulses[0]
                       for h2 in (0.04, 0.03, 0.005, 0.02)])
    blocks = BlockData(**{**base.__dict__, "pulses": pulses})
    found, eye, tried = search.search_codes(blocks)
    assert found.ctle == 2 and found.dly == 2 and found.tap == 15
    assert found.pi_data % 32 == 0 and found.pi_edge == (found.pi_data + 16) % 64
    assert eye["width_ui"] == max(other["width_ui"] for _, other in tried.values())


def test_summer_curve_finds_its_lag_and_shape():
    time = np.arange(0, 2e-9, 0.05e-12)
    given = 0.2 * np.sin(2 * np.pi * 5.3e9 * time) * np.cos(2 * np.pi * 0.7e9 * time)
    summer = 0.21 * np.tanh(np.interp(time - 1e-12, time, given) / 0.15)
    lag, centres, means, residual = characterise.summer_curve(time, given, summer,
                                                              [(0.1e-9, 1.9e-9)])
    assert lag == pytest.approx(1e-12, abs=0.1e-12) and residual < 1e-3
    assert np.interp(0.1, centres, means) == pytest.approx(0.21 * np.tanh(0.1 / 0.15), abs=1e-3)
    assert np.interp(-0.1, centres, means) == pytest.approx(-0.21 * np.tanh(0.1 / 0.15), abs=1e-3)


def test_straight_summer_passes_the_pulse_and_a_saturating_one_compresses_it():
    step = UI / characterise.POINTS_PER_UI
    start = 2 * UI
    grid = start + step * np.arange(10 * characterise.POINTS_PER_UI)
    pulse = 0.1 * np.exp(-((grid - 5 * UI) / (0.7 * UI)) ** 2)
    line = np.linspace(-0.3, 0.3, 301)
    straight = characterise.through_summer(pulse, (0.0, line, line, 0.0), UI, start)
    assert np.max(np.abs(straight - pulse)) < 1e-6
    clipped = characterise.through_summer(pulse, (0.0, line, np.clip(line, -0.06, 0.06), 0.0),
                                          UI, start)
    assert clipped.max() < 0.07


def test_edge_capacitance_of_a_known_capacitor():
    vdd, capacitance, resistance = 0.7, 5e-15, 50.0
    time = np.arange(0, 12 * PERIOD, 0.05e-12)
    drive = vdd * (np.sin(2 * np.pi * time / PERIOD) > 0)
    voltage = np.zeros_like(time)
    for k in range(1, len(time)):
        voltage[k] = voltage[k - 1] + (drive[k] - voltage[k - 1]) * (time[k] - time[k - 1]) / (
            resistance * capacitance)
    current = capacitance * np.gradient(voltage, time)
    assert characterise.edge_capacitance(time, voltage, current, vdd, PERIOD) == pytest.approx(
        capacitance, rel=0.01)
    with pytest.raises(measure.MeasurementError):
        characterise.edge_capacitance(time, np.zeros_like(time), current, vdd, PERIOD)


def test_lane_instances_follow_the_lane():
    lane = (".subckt rx_lane a b vss\nxdesde deven ckd ckdb\n+ load q3 vdd vss deser4\n"
            "xdivider ckd ckdb rst_n load vdd vss div4\nr1 a b 1k\n.ends rx_lane\n")
    found = characterise.lane_instances(lane, ("xdes",), {"ckd": "ck4", "load": "held"})
    assert found == ["xdesde deven ck4 ckdb held q3 vdd 0 deser4"]
    with pytest.raises(characterise.CharacterisationError):
        characterise.lane_instances(lane, ("xabsent",), {})
    grouped = lane.replace("vdd vss deser4", "vdd_deser vss deser4")
    assert characterise.lane_instances(grouped, ("xdes",), {}) == [
        "xdesde deven ckd ckdb load q3 vdd 0 deser4"]


def test_front_end_loads_each_summer_output_with_two_slicers():
    lines = characterise.front_end({"input": 0.3e-15, "clock": 2e-15})
    loads = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cslicers_")}
    assert loads == pytest.approx({"sep": 0.6e-15, "sen": 0.6e-15, "sop": 0.6e-15, "son": 0.6e-15})
    assert not any(line.split()[-1] == "slicer" for line in lines)


# THE SUMMER ON A KNOWN BIT SEQUENCE
def test_arrival_is_the_crossing_moved_to_the_peak():
    blocks = make_blocks({0: 0.05}, main=12 * UI)
    assert lane_model.arrival(blocks, codes(pi_data=0)) == pytest.approx(12 * UI, abs=1e-15)
    # code 8 crosses an eighth of a period later, within half a UI of the peak
    later = lane_model.arrival(blocks, codes(pi_data=8))
    assert later == pytest.approx(12 * UI + PERIOD / 8, abs=1e-15)
    # ckdb crosses a UI after ckd and decides the next symbol, at the same arrival
    assert lane_model.arrival(blocks, codes(pi_data=0), "ckdb") == pytest.approx(12 * UI, abs=1e-15)
    late = make_blocks({0: 0.05}, main=12.4 * UI)
    assert lane_model.arrival(late, codes(pi_data=0)) == pytest.approx(12 * UI, abs=1e-15)
    assert lane_model.arrival(late, codes(pi_data=48)) == pytest.approx(12.5 * UI, abs=1e-15)


@pytest.mark.parametrize("side, clock_offset", [("even", 0.0), ("odd", UI)])
def test_summer_wave_cancels_h1_with_the_tap_at_h1(side, clock_offset):
    cursors = {0: 0.05, 1: 0.035}
    blocks = make_blocks(cursors, tap=0.035)
    symbols = 2.0 * prbs.prbs(7, 120) - 1
    instants = np.arange(20, 50) * PERIOD + clock_offset
    index = np.rint((instants - 12 * UI) / UI).astype(int)
    cancelled = lane_model.summer_wave(blocks, codes(tap=31), symbols, instants, side)
    assert cancelled == pytest.approx(0.05 * symbols[index], abs=1e-9)
    untouched = lane_model.summer_wave(blocks, codes(tap=0), symbols, instants, side)
    assert untouched == pytest.approx(0.05 * symbols[index] + 0.035 * symbols[index - 1], abs=1e-9)
    # the tap of the other sign doubles h1
    doubled = lane_model.summer_wave(blocks, codes(tap=31), -symbols, instants, side)
    assert doubled == pytest.approx(-0.05 * symbols[index], abs=1e-9)


def test_summer_wave_starts_late_and_refuses_a_bad_side():
    blocks = make_blocks({0: 0.05})
    symbols = np.ones(40)
    # the first symbol leaves at 2 UI and peaks 12 UI later; nothing arrives before
    wave = lane_model.summer_wave(blocks, codes(), symbols, np.array([5 * UI, 14 * UI]), "even",
                                  start=2 * UI)
    assert wave == pytest.approx([0.0, 0.05], abs=1e-9)
    with pytest.raises(ValueError):
        lane_model.summer_wave(blocks, codes(), symbols, np.array([UI]), "both")


def test_front_end_with_summers_as_capacitance():
    lines = characterise.front_end({"input": 0.27e-15}, 9e-15)
    assert not any(line.startswith("xsum") for line in lines)
    assert not any(line.split()[1] in ("sep", "sen", "sop", "son") for line in lines)
    assert "csummersp dbp 0 9.0000e-15" in lines and "csummersn dbn 0 9.0000e-15" in lines
    assert any(line.startswith("xdelay c2p c2n dbp dbn") for line in lines)


def test_front_end_with_summer_cells_plain_and_sensed():
    plain = characterise.front_end({"input": 0.27e-15})
    assert sum(line.startswith("xsum") and " dbp dbn " in line for line in plain) == 2
    assert "cslicers_sep sep 0 5.4000e-16" in plain
    sensed = characterise.front_end({"input": 0.27e-15}, "sensed")
    assert sum(line.startswith("xsum") and " sump sumn " in line for line in sensed) == 2
    assert "vsump dbp sump 0" in sensed and "vsumn dbn sumn 0" in sensed
    assert not any(line.startswith("vsump") for line in plain)



# TAP SIGN

def test_reversed_tap_adds_what_the_lane_tap_subtracts():
    from model import tap_sign
    from model.blocks import BlockData
    from model.search import codes_for
    from model.stateye import cursor_table
    blocks = BlockData.load(CASES / "blocks_ss_long.npz")
    codes, _ = codes_for(blocks, 2, 2)
    codes = dataclasses.replace(codes, tap=8)
    offsets = np.array([0.0])
    plain, ks, _ = cursor_table(blocks, dataclasses.replace(codes, tap=0), "even", offsets)
    lane, _, _ = cursor_table(blocks, codes, "even", offsets)
    reversed_table, _, _ = cursor_table(tap_sign.negative_tap(blocks), codes, "even", offsets)
    # the tap at code 0 is 12 uV, not zero
    assert np.allclose(reversed_table - plain, plain - lane, atol=1e-4)
    h1 = int(np.nonzero(ks == 1)[0][0])
    assert (plain - lane)[0, h1] == pytest.approx(blocks.tap_amplitude[8], rel=0.1)
