import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "delay_pulse", Path(__file__).resolve().parent.parent / "benches" / "delay_pulse.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UI = 83.333e-12
TIME = np.arange(0, 3e-9, 0.1e-12)


def gaussian(centre, width=30e-12, height=0.08):
    return height * np.exp(-0.5 * ((TIME - centre) / width) ** 2)


def trapezoid(start, edge=20e-12):
    """One bit with linear edges: rises from start, falls one UI later."""
    rise = np.clip((TIME - start) / edge, 0, 1)
    fall = np.clip((TIME - start - UI) / edge, 0, 1)
    return 0.1 * (rise - fall)


# PULSE CENTRE
def test_centre_of_a_symmetric_pulse():
    centre, height = bench.pulse_centre(TIME, gaussian(1.2e-9))
    assert centre == pytest.approx(1.2e-9, abs=0.01e-12)
    assert height == pytest.approx(0.08, rel=1e-4)


def test_centre_moves_with_the_pulse():
    first, _ = bench.pulse_centre(TIME, gaussian(1.2e-9))
    second, _ = bench.pulse_centre(TIME, gaussian(1.2e-9 + 4.5e-12))
    assert second - first == pytest.approx(4.5e-12, abs=0.01e-12)


def test_centre_of_a_skewed_pulse_is_between_its_half_points():
    # half height at 1.0 ns on the rising side and 1.1 ns on the falling side
    pulse = np.interp(TIME, [0, 0.95e-9, 1.05e-9, 1.15e-9, 3e-9], [0, 0, 1, 0, 0])
    centre, height = bench.pulse_centre(TIME, pulse)
    assert centre == pytest.approx(1.05e-9, abs=0.01e-12)
    assert height == pytest.approx(1.0)


def test_centre_needs_both_half_points():
    pulse = np.clip((TIME - 2e-9) / 1e-9, 0, None)
    with pytest.raises(bench.MeasurementError):
        bench.pulse_centre(TIME, pulse)


# TRANSITION CROSSING
def test_edge_of_a_one_bit_pulse_is_its_rising_midpoint():
    # the transition built from a trapezoid is one rising edge from -0.1 to +0.1
    edge = bench.edge_crossing(TIME, trapezoid(1.0e-9), UI)
    assert edge == pytest.approx(1.0e-9 + 10e-12, abs=0.05e-12)


def test_edge_moves_with_the_pulse():
    first = bench.edge_crossing(TIME, trapezoid(1.0e-9), UI)
    second = bench.edge_crossing(TIME, trapezoid(1.0e-9 + 5e-12), UI)
    assert second - first == pytest.approx(5e-12, abs=0.05e-12)


def test_edge_counts_the_tail():
    # a postcursor of half the main cursor holds the transition back
    pulse = trapezoid(1.0e-9) + 0.5 * trapezoid(1.0e-9 + UI)
    clean = bench.edge_crossing(TIME, trapezoid(1.0e-9), UI)
    assert bench.edge_crossing(TIME, pulse, UI) - clean == pytest.approx(5e-12, abs=0.05e-12)


def test_inverted_pulse_fails():
    with pytest.raises(bench.MeasurementError):
        bench.edge_crossing(TIME, -trapezoid(1.0e-9), UI)


# STEPS
def test_steps_and_extremes_in_either_order():
    rising = {0: 0.0, 1: 4e-12, 2: 10e-12, 3: 15e-12}
    steps, smallest, largest, monotonic = bench.step_figures(rising)
    assert np.allclose(steps, [4e-12, 6e-12, 5e-12])
    assert (smallest, largest, monotonic) == pytest.approx((4e-12, 6e-12, True))
    falling = {0: 0.0, 1: 6e-12, 2: 10e-12, 3: 15e-12}
    _, smallest, largest, _ = bench.step_figures(falling)
    assert (smallest, largest) == pytest.approx((4e-12, 6e-12))


def test_a_step_back_is_not_monotonic():
    _, smallest, _, monotonic = bench.step_figures({0: 0.0, 1: 5e-12, 2: 3e-12})
    assert smallest == pytest.approx(-2e-12)
    assert not monotonic


def test_missing_code_fails():
    with pytest.raises(bench.MeasurementError):
        bench.step_figures({0: 0.0, 1: 5e-12, 3: 15e-12})
    with pytest.raises(bench.MeasurementError):
        bench.step_figures({0: 0.0})


# GARBLED INPUT
@pytest.mark.parametrize("time, pulse", [
    (TIME, np.full_like(TIME, np.nan)),
    (TIME[:-1], gaussian(1.2e-9)),
    (TIME[::-1], gaussian(1.2e-9)),
    (TIME, -gaussian(1.2e-9)),
    (TIME[:2], gaussian(1.2e-9)[:2]),
])
def test_garbled_waveforms_fail(time, pulse):
    with pytest.raises(bench.MeasurementError):
        bench.pulse_centre(time, pulse)
    with pytest.raises(bench.MeasurementError):
        bench.edge_crossing(time, pulse, UI)
