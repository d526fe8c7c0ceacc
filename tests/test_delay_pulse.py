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


def test_worst_steps_take_the_smaller_and_larger_over_ctle_codes():
    two = {0: 0.0, 1: 4.5e-12, 2: 10e-12, 3: 14e-12}
    three = {0: 1e-12, 1: 4.8e-12, 2: 10.3e-12, 3: 16e-12}
    smallest, largest, monotonic = bench.worst_steps({2: two, 3: three})
    assert (smallest, largest, monotonic) == pytest.approx((3.7e-12, 5.7e-12, True))
    assert bench.worst_steps({2: two}) == pytest.approx((4e-12, 5.5e-12, True))


def test_worst_steps_are_not_monotonic_when_one_code_steps_back():
    two = {0: 0.0, 1: 4.5e-12, 2: 10e-12}
    three = {0: 0.0, 1: 5e-12, 2: 3e-12}
    smallest, _, monotonic = bench.worst_steps({2: two, 3: three})
    assert smallest == pytest.approx(-2e-12)
    assert not monotonic


@pytest.mark.parametrize("positions", [
    {},
    {2: {0: 0.0, 1: 5e-12, 2: 10e-12}, 3: {0: 0.0, 1: 5e-12}},
    {2: {0: 0.0, 1: 5e-12, 2: 10e-12}, 3: {0: 0.0, 2: 10e-12, 3: 15e-12}},
    {2: {0: 0.0, 1: 5e-12}, 3: {}},
])
def test_worst_steps_refuse_missing_codes(positions):
    with pytest.raises(bench.MeasurementError):
        bench.worst_steps(positions)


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


# SMALL SIGNAL
FREQUENCY = np.logspace(8, 11, 241)


def one_pole(corner_hz, gain=0.9):
    return gain / np.abs(1 + 1j * FREQUENCY / corner_hz)


def test_bandwidth_gain_and_loss_of_one_pole():
    figures = bench.ac_figures(FREQUENCY, one_pole(8e9))
    assert figures["bandwidth_ghz"] == pytest.approx(8.0, rel=0.005)
    assert figures["gain_dc"] == pytest.approx(0.9, rel=1e-3)
    assert figures["loss_db"] == pytest.approx(10 * np.log10(1 + (6 / 8) ** 2), abs=0.01)


def test_a_pole_twice_as_high_doubles_the_bandwidth():
    low = bench.ac_figures(FREQUENCY, one_pole(6e9))["bandwidth_ghz"]
    high = bench.ac_figures(FREQUENCY, one_pole(12e9))["bandwidth_ghz"]
    assert high / low == pytest.approx(2.0, rel=0.01)


def test_gain_that_never_falls_by_3_db_fails():
    with pytest.raises(bench.MeasurementError):
        bench.ac_figures(FREQUENCY, one_pole(1e12))


@pytest.mark.parametrize("garble", ["nan", "zero", "backwards", "no_nyquist", "shape"])
def test_garbled_gain_fails(garble):
    frequency, gain = FREQUENCY.copy(), one_pole(8e9)
    if garble == "nan":
        gain[10] = np.nan
    elif garble == "zero":
        gain[10] = 0
    elif garble == "backwards":
        frequency = frequency[::-1]
    elif garble == "no_nyquist":
        frequency = np.logspace(8, 9.5, 241)
    else:
        gain = gain[:-1]
    with pytest.raises(bench.MeasurementError):
        bench.ac_figures(frequency, gain)


# TAIL MARGIN
def test_margin_is_the_smallest_difference_in_either_order():
    vds = np.array([0.20, 0.15, 0.18])
    vdsat = np.array([0.14, 0.13, 0.12])
    assert bench.tail_margin(vds, vdsat) == pytest.approx(0.02)
    assert bench.tail_margin(vds[::-1], vdsat[::-1]) == pytest.approx(0.02)


def test_margin_at_one_point_and_in_triode():
    assert bench.tail_margin(0.17, 0.14) == pytest.approx(0.03)
    assert bench.tail_margin(0.12, 0.14) == pytest.approx(-0.02)


@pytest.mark.parametrize("vds, vdsat", [
    (np.array([0.2, np.nan]), np.array([0.1, 0.1])),
    (np.array([0.2, 0.2]), np.array([0.1, 0.0])),
    (np.array([0.2, 0.2]), np.array([0.1])),
    (np.array([]), np.array([])),
])
def test_garbled_tail_voltages_fail(vds, vdsat):
    with pytest.raises(bench.MeasurementError):
        bench.tail_margin(vds, vdsat)


# PRINTED VALUES
def test_printed_values_are_read_once_each():
    log = "noise\noutput_cm_v = 0.534\nsupply_ma = 1.98\n"
    assert bench.read_printed(log, ["output_cm_v", "supply_ma"]) == \
        {"output_cm_v": pytest.approx(0.534), "supply_ma": pytest.approx(1.98)}


@pytest.mark.parametrize("log", [
    "output_cm_v = 0.534\n",
    "output_cm_v = 0.534\nsupply_ma = 1.98\nsupply_ma = 1.98\n",
    "output_cm_v = 0.534\nsupply_ma = nan\n",
    "output_cm_v = 0.534\nsupply_ma = 1.98e\n",
])
def test_missing_or_garbled_printed_values_fail(log):
    with pytest.raises(bench.MeasurementError):
        bench.read_printed(log, ["output_cm_v", "supply_ma"])


# WIRE SCALE
HEADER = "* ss\n.temp 85\n.param vdd=0.665\n.param rscale=1.1\n"


def test_header_wire_scale_is_kept_when_it_agrees():
    library = HEADER + ".param wscale=2\n"
    assert bench.with_wire_scale(library, 2.0) == library


def test_missing_wire_scale_is_added():
    assert bench.with_wire_scale(HEADER, 2.0).endswith(".param wscale=2\n")


@pytest.mark.parametrize("written", [".param wscale=1\n", ".param wscale=2\n.param wscale=1\n",
                                     ".param wscale=x\n"])
def test_wire_scale_that_disagrees_fails(written):
    with pytest.raises(bench.MeasurementError):
        bench.with_wire_scale(HEADER + written, 2.0)


# WHOLE BENCH ON STAND-IN SIMULATIONS
def stand_in(monkeypatch, tmp_path, small_signal):
    edges = {2: {0: 0.0, 1: 4.8e-12, 2: 9.9e-12, 3: 15.0e-12, 4: 19.7e-12},
             3: {0: 0.5e-12, 1: 4.9e-12, 2: 10.4e-12, 3: 15.6e-12, 4: 20.7e-12}}
    monkeypatch.setattr(bench, "pulse_positions", lambda library, vdd, ui, ctle, delay, step,
                        folder: (edges[ctle][delay] - 0.3e-12, edges[ctle][delay], 0.05))
    monkeypatch.setattr(bench, "small_signal", small_signal)
    monkeypatch.setattr(bench, "large_signal", lambda library, vdd, ui, channel, step, folder: {
        f"tail_margin_stage1_{channel}_mv": 61.0 if channel == "long" else 58.0,
        f"tail_margin_stage2_{channel}_mv": 69.0})
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr("sys.argv", ["delay_pulse.py", "--corner", "ss", "--out", str(tmp_path)])


def test_bench_prints_the_rows_from_the_edge(monkeypatch, tmp_path, capsys):
    stand_in(monkeypatch, tmp_path, lambda library, vdd, ctle, folder: {
        "tail_margin_stage1_op_mv": 78.0, "tail_margin_stage2_op_mv": 83.0})
    bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["step_min_ctle2_ps"]) == pytest.approx(4.7)
    assert float(printed["step_max_ctle2_ps"]) == pytest.approx(5.1)
    assert float(printed["step_min_ctle3_ps"]) == pytest.approx(4.4)
    assert float(printed["step_max_ctle3_ps"]) == pytest.approx(5.5)
    assert float(printed["step_min_ps"]) == pytest.approx(4.4)
    assert float(printed["step_max_ps"]) == pytest.approx(5.5)
    assert printed["monotonic"] == "1"
    assert float(printed["tail_margin_op_mv"]) == pytest.approx(78.0)
    assert float(printed["tail_margin_large_mv"]) == pytest.approx(58.0)
    assert float(printed["tail_margin_min_mv"]) == pytest.approx(58.0)


def test_bench_fails_when_a_simulation_fails(monkeypatch, tmp_path):
    def broken(library, vdd, ctle, folder):
        raise bench.spice.SimulationError("no operating point")

    stand_in(monkeypatch, tmp_path, broken)
    with pytest.raises(bench.spice.SimulationError):
        bench.main()
