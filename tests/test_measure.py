import numpy as np
import pytest

from rxlane import measure, prbs

UI = 83.333e-12


# PRBS
def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_prbs_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs(7, 10, seed=0)


def test_pwl_edges_and_levels():
    levels = prbs.nrz_levels([0, 1, 1, 0], 0.3, -0.3)
    points = prbs.pwl_points(levels, UI, 15e-12)
    assert points[0] == (0.0, -0.3)
    assert points[1] == (UI, -0.3)
    assert points[2] == pytest.approx((UI + 15e-12, 0.3))
    assert points[3] == pytest.approx((3 * UI, 0.3))
    assert points[4] == pytest.approx((3 * UI + 15e-12, -0.3))


def test_pwl_idles_before_start():
    points = prbs.pwl_points([0.5, 0.1], UI, 10e-12, start=1e-10, idle=0.35)
    assert points[:3] == [(0.0, 0.35), (1e-10, 0.35), (1e-10 + 10e-12, 0.5)]
    assert points[-1][1] == 0.1


# ALIGNMENT AND ERRORS
def test_align_finds_offset_and_counts_errors():
    sent = prbs.prbs(7, 300)
    received = sent[5:205].copy()
    received[[40, 90]] ^= 1
    offset, errors, bits = measure.align(received, sent, skip=20, compare=150)
    assert (offset, errors, bits) == (5, 2, 150)


def test_align_error_outside_window_not_counted():
    sent = prbs.prbs(7, 300)
    received = sent[5:205].copy()
    received[3] ^= 1
    assert measure.align(received, sent, skip=20, compare=150)[1] == 0


def test_align_half_rate_stream():
    sent = prbs.prbs(7, 400)
    odd = sent[7::2][:150].copy()
    odd[100] ^= 1
    offset, errors, _ = measure.align(odd, sent, skip=10, compare=100, stride=2)
    assert (offset, errors) == (7, 1)


def test_align_inverted_stream_is_all_errors_at_true_offset():
    sent = prbs.prbs(7, 300)
    received = 1 - sent[5:205]
    offset, errors, _ = measure.align(received, sent, skip=20, compare=127,
                                      max_offset=8)
    assert errors > 30


@pytest.mark.parametrize("bad", [[0, 1, 2, 1], [0, 1, -1, 0]])
def test_align_garbled_stream_fails(bad):
    with pytest.raises(measure.MeasurementError):
        measure.align(np.array(bad * 50), prbs.prbs(7, 300), 0, 100)


def test_align_short_stream_fails():
    with pytest.raises(measure.MeasurementError):
        measure.align(prbs.prbs(7, 50), prbs.prbs(7, 300), 10, 127)


# EYE
def test_eye_opening_takes_inner_levels_in_either_order():
    values = np.array([0.20, 0.10, -0.05, -0.08])
    bits = np.array([1, 1, 0, 0])
    assert measure.eye_opening(values, bits) == pytest.approx(0.15)
    assert measure.eye_opening(values[::-1], bits[::-1]) == pytest.approx(0.15)


def test_eye_opening_swapped_labels_close_the_eye():
    values = np.array([0.20, 0.10, -0.05, -0.08])
    assert measure.eye_opening(values, np.array([0, 0, 1, 1])) < -0.1


def test_eye_opening_needs_both_symbols():
    with pytest.raises(measure.MeasurementError):
        measure.eye_opening([0.1, 0.2], [1, 1])


def _jittered_wave(bits, shift, amplitude=0.05):
    """Sharp NRZ whose transitions land shift early or late, alternately."""
    step = UI / 200
    time = np.arange(0, len(bits) * UI, step)
    wave = np.empty_like(time)
    boundaries = np.arange(len(bits) + 1) * UI
    moved = boundaries.copy()
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            moved[k] += shift if k % 2 else -shift
    index = np.searchsorted(moved, time, side="right") - 1
    index = np.clip(index, 0, len(bits) - 1)
    wave[:] = np.where(np.asarray(bits)[index] == 1, amplitude, -amplitude)
    return time, wave


def test_eye_width_of_known_jitter():
    bits = prbs.prbs(7, 127)
    time, wave = _jittered_wave(bits, 0.2 * UI)
    instants = (np.arange(2, 124) + 0.5) * UI
    height, width, centre = measure.eye(time, wave, instants, bits[2:124], UI)
    assert height == pytest.approx(0.1)
    assert width == pytest.approx(0.6, abs=0.03)
    assert abs(centre) < 0.2


def test_eye_width_open_and_closed():
    bits = prbs.prbs(7, 127)
    time, wave = _jittered_wave(bits, 0.05 * UI)
    instants = (np.arange(2, 124) + 0.5) * UI
    width = measure.eye(time, wave, instants, bits[2:124], UI)[1]
    assert width == pytest.approx(0.9, abs=0.03)
    closed = measure.eye(time, -wave, instants, bits[2:124], UI)
    assert closed[0] < 0 and closed[1] == 0.0


def test_sample_outside_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        measure.sample([0, 1e-9], [0, 1], [2e-9])


# CROSSINGS
def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-9, 10001)
    wave = np.sin(2 * np.pi * 3e9 * time + 0.3)
    rising = measure.crossings(time, wave, 0.0, rising=True)
    falling = measure.crossings(time, wave, 0.0, rising=False)
    period = 1 / 3e9
    assert rising[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi) * period, rel=1e-3)
    assert falling[0] == pytest.approx((np.pi - 0.3) / (2 * np.pi) * period, rel=1e-3)


# ENERGY
def test_energy_per_bit_of_known_current():
    time = np.linspace(0, 20e-9, 2001)
    current = np.full_like(time, 1e-3)
    current[time > 10e-9] = 3e-3
    value = measure.energy_per_bit(time, current, 0.7, 2e-9, 12e-9, 120)
    expected = 0.7 * (8e-9 * 1e-3 + 2e-9 * 3e-3) / 120 * 1e12
    assert value == pytest.approx(expected, rel=1e-3)


def test_energy_wrong_sign_or_window_fails():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, -np.ones_like(time), 0.7, 0, 10e-9, 10)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, np.ones_like(time), 0.7, 0, 30e-9, 10)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, np.ones_like(time), 0.7, 0, 10e-9, 0)
