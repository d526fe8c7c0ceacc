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


# WORDS, ALIGNMENT AND ERRORS
def _words(sent, first, count):
    """Even and odd words of a stream that starts at sent[first], bit 3 oldest."""
    chunk = sent[first:first + 8 * count].reshape(count, 8)
    return chunk[:, 0::2][:, ::-1], chunk[:, 1::2][:, ::-1]


def test_serial_stream_puts_even_first_and_oldest_first():
    even = np.array([[0, 0, 0, 1], [1, 0, 0, 0]])    # rows by bit number: even[3], then even[0]
    odd = np.array([[0, 0, 1, 0], [0, 1, 0, 0]])     # odd[2], then odd[1]
    stream = measure.serial_stream(even, odd)
    assert stream.tolist() == [1, 0, 0, 1, 0, 0, 0, 0,
                               0, 0, 0, 0, 0, 1, 1, 0]


def test_serial_stream_rebuilds_the_sent_bits():
    sent = prbs.prbs(7, 300)
    even, odd = _words(sent, 13, 20)
    assert np.array_equal(measure.serial_stream(even, odd), sent[13:173])


@pytest.mark.parametrize("even, odd", [
    (np.zeros((3, 4)), np.zeros((2, 4))),
    (np.zeros((3, 3)), np.zeros((3, 3))),
    (np.array([[0, 1, 2, 0]]), np.zeros((1, 4))),
])
def test_serial_stream_refuses_bad_words(even, odd):
    with pytest.raises(measure.MeasurementError):
        measure.serial_stream(even, odd)


def test_sent_index_of_known_instants():
    start, arrival = 100e-12, 431e-12
    assert measure.sent_index(start + arrival + 37 * UI + 3e-12, start, arrival, UI) == 37
    assert measure.sent_index(start + arrival - 2 * UI, start, arrival, UI) == -2
    with pytest.raises(measure.MeasurementError):
        measure.sent_index(start + arrival + 5.5 * UI, start, arrival, UI)


def test_correct_stream_scores_zero():
    sent = prbs.prbs(7, 400)
    assert measure.count_errors(sent[40:296], sent, 40) == (0, 256)


def test_flipped_bits_counted_exactly():
    sent = prbs.prbs(7, 400)
    received = sent[40:296].copy()
    received[[0, 17, 255]] ^= 1
    assert measure.count_errors(received, sent, 40) == (3, 256)


def test_inverted_stream_scores_every_bit():
    sent = prbs.prbs(7, 400)
    assert measure.count_errors(1 - sent[40:296], sent, 40) == (256, 256)


def test_stream_one_bit_late_scores_about_half():
    # a PRBS7 against itself shifted by one differs in 64 of every 127 bits
    sent = prbs.prbs(7, 400)
    errors, bits = measure.count_errors(sent[39:293], sent, 40)
    assert 0.45 < errors / bits < 0.56
    errors, bits = measure.count_errors(sent[41:295], sent, 40)
    assert 0.45 < errors / bits < 0.56


def test_random_stream_scores_about_half():
    # 254 fair bits: 3.5 sigma is 0.11 either side of one half
    sent = prbs.prbs(7, 400)
    received = np.random.default_rng(7).integers(0, 2, 254)
    errors, bits = measure.count_errors(received, sent, 40)
    assert 0.39 < errors / bits < 0.61


def test_garbled_stream_fails():
    sent = prbs.prbs(7, 400)
    with pytest.raises(measure.MeasurementError):
        measure.count_errors(np.array([0, 1, 2, 1] * 10), sent, 0)
    with pytest.raises(measure.MeasurementError):
        measure.count_errors(np.array([], dtype=int), sent, 0)


def test_stream_outside_the_sent_bits_fails():
    sent = prbs.prbs(7, 100)
    with pytest.raises(measure.MeasurementError):
        measure.count_errors(sent[:50], sent, 60)
    with pytest.raises(measure.MeasurementError):
        measure.count_errors(sent[:50], sent, -1)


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


@pytest.mark.parametrize("order", [(0.05, 0.2), (0.2, 0.05)])
def test_joined_eye_is_the_worse_run_in_either_order(order):
    bits = prbs.prbs(7, 127)
    instants = (np.arange(2, 124) + 0.5) * UI
    parts = []
    for shift, amplitude in zip(order, (0.05, 0.03) if order[0] == 0.05 else (0.03, 0.05)):
        time, wave = _jittered_wave(bits, shift * UI, amplitude)
        parts.append((time, wave, instants, bits[2:124]))
    height, width, _ = measure.joined_eye(parts, UI)
    # the run with the smaller swing sets the height, the run with more jitter the width
    assert height == pytest.approx(0.06, abs=1e-9)
    assert width == pytest.approx(0.6, abs=0.03)
    alone = [measure.eye(*part, UI) for part in parts]
    assert width == pytest.approx(min(w for _, w, _ in alone), abs=1e-9)
    assert height == pytest.approx(min(h for h, _, _ in alone), abs=1e-9)


def test_joined_eye_needs_a_run():
    with pytest.raises(measure.MeasurementError):
        measure.joined_eye([], UI)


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


def test_group_energies_of_known_currents():
    time = np.linspace(0, 20e-9, 2001)
    meters = {"frontend": "vmeter_frontend", "slicers": "vmeter_slicers"}
    slicers = np.full_like(time, 0.5e-3)
    slicers[time > 10e-9] = 2e-3
    currents = {"i(vmeter_frontend)": np.full_like(time, 3e-3), "i(vmeter_slicers)": slicers,
                "i(vdd_lane)": -np.full_like(time, 9e-3)}
    found = measure.group_energies(time, currents, meters, 0.7, 2e-9, 12e-9, 120)
    assert list(found) == ["frontend", "slicers"]
    assert found["frontend"] == pytest.approx(0.7 * 3e-3 * 10e-9 / 120 * 1e12, rel=1e-3)
    assert found["slicers"] == pytest.approx(0.7 * (8e-9 * 0.5e-3 + 2e-9 * 2e-3) / 120 * 1e12,
                                             rel=1e-3)


def test_group_energies_refuse_a_missing_or_reversed_meter():
    time = np.linspace(0, 20e-9, 2001)
    meters = {"frontend": "vmeter_frontend", "bias": "vmeter_bias"}
    with pytest.raises(measure.MeasurementError, match="vmeter_bias"):
        measure.group_energies(time, {"i(vmeter_frontend)": np.ones_like(time)}, meters,
                               0.7, 0, 10e-9, 10)
    reversed_bias = {"i(vmeter_frontend)": np.ones_like(time), "i(vmeter_bias)": -np.ones_like(time)}
    with pytest.raises(measure.MeasurementError):
        measure.group_energies(time, reversed_bias, meters, 0.7, 0, 10e-9, 10)


def test_saturation_margins_point_by_point_and_refusals():
    margins = measure.saturation_margins([0.20, 0.12], [0.14, 0.14])
    assert margins == pytest.approx([0.06, -0.02])
    for vds, vdsat in (([0.2], [0.0]), ([0.2, 0.2], [0.1]), ([], []), ([float("nan")], [0.1])):
        with pytest.raises(measure.MeasurementError):
            measure.saturation_margins(vds, vdsat)


# DFE LOOP SPARE

def clock(time, first, period, vdd, ramp=2e-12):
    """A clock of the period rising through vdd/2 at first + k*period."""
    phase = np.mod(time - first + ramp / 2, period)
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - period / 2) / ramp, 0, 1)
    return vdd * (rising - falling)


def tap_current(time, starts, signs, delay, tau, amplitude=100e-6):
    current = np.full_like(time, -amplitude)
    level = -amplitude
    for start, sign in zip(starts, signs):
        target = sign * amplitude
        after = time >= start + delay
        current[after] = target + (level - target) * np.exp(-(time[after] - start - delay) / tau)
        level = target
    return current


@pytest.mark.parametrize("tau, spare", [(3e-12, 40e-12 - 20e-12 - 3e-12 * np.log(20)),
                                        (6e-12, 40e-12 - 20e-12 - 6e-12 * np.log(20))])
def test_tap_spare_has_its_known_value_for_rising_and_falling_steps(tau, spare):
    vdd, period = 0.7, 166.7e-12
    time = np.arange(0, 2e-9, 0.25e-12)
    decision = clock(time, 100e-12, period, vdd)
    edge = clock(time, 140e-12, period, vdd)
    data = clock(time, 183.3e-12, period, vdd)
    starts = 100e-12 + period * np.arange(10)
    signs = [1, -1, -1, 1, 1, -1, 1, -1, -1, 1]
    current = tap_current(time, starts, signs, 20e-12, tau)
    found = measure.tap_spares(time, current, decision, edge, data, vdd, (50e-12, 1.8e-9),
                               0.05)
    changes = sum(1 for a, b in zip([-1] + signs, signs) if a != b)
    assert len(found) == changes
    for start, settled, edge_at in found:
        assert edge_at - settled == pytest.approx(spare, abs=0.1e-12)


def test_tap_spare_follows_the_edge_clock_not_the_data_clock():
    vdd, period = 0.7, 166.7e-12
    time = np.arange(0, 1e-9, 0.25e-12)
    decision = clock(time, 100e-12, period, vdd)
    edge = clock(time, 130e-12, period, vdd)
    data = clock(time, 183.3e-12, period, vdd)
    starts = 100e-12 + period * np.arange(5)
    current = tap_current(time, starts, [1, -1, 1, -1, 1], 20e-12, 3e-12)
    found = measure.tap_spares(time, current, decision, edge, data, vdd, (50e-12, 0.9e-9), 0.05)
    assert all(edge_at - settled == pytest.approx(30e-12 - 20e-12 - 3e-12 * np.log(20),
                                                  abs=0.1e-12) for _, settled, edge_at in found)


def test_tap_spare_without_a_change_or_with_garbled_input_fails():
    vdd, period = 0.7, 166.7e-12
    time = np.arange(0, 1e-9, 0.25e-12)
    decision = clock(time, 100e-12, period, vdd)
    edge = clock(time, 140e-12, period, vdd)
    data = clock(time, 183.3e-12, period, vdd)
    with pytest.raises(measure.MeasurementError):
        measure.tap_spares(time, np.full_like(time, 1e-5), decision, edge, data, vdd,
                           (50e-12, 0.9e-9), 0.05)
    broken = tap_current(time, [100e-12], [1], 20e-12, 3e-12)
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.tap_spares(time, broken, decision, edge, data, vdd, (50e-12, 0.9e-9), 0.05)
    with pytest.raises(measure.MeasurementError):
        measure.tap_spares(time, broken[:-1], decision, edge, data, vdd, (50e-12, 0.9e-9), 0.05)
    with pytest.raises(measure.MeasurementError):
        measure.tap_spares(time, broken, np.zeros_like(time), edge, data, vdd,
                           (50e-12, 0.9e-9), 0.05)
