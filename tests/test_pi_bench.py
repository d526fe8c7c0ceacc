import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "pi_bench", Path(__file__).resolve().parent.parent / "benches" / "pi.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = bench.PERIOD
VDD = 0.7


def square(time, delay, duty=0.5, edge=5e-12):
    """Rail-to-rail clock whose rising mid-crossings fall at delay + n * PERIOD."""
    phase = (time - delay + edge / 2) % PERIOD
    high = duty * PERIOD
    wave = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return VDD * (wave - falling)


# LINEARITY

def test_ideal_turn():
    phase = bench.unwrap_degrees(np.arange(64) * PERIOD / 64)
    figures = bench.linearity(phase)
    assert figures["codes_per_turn"] == 64
    assert figures["inl_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"] == 1


def test_wrap_inside_the_turn():
    delays = (np.arange(64) * PERIOD / 64 + 0.7 * PERIOD) % PERIOD
    figures = bench.linearity(bench.unwrap_degrees(delays))
    assert figures["codes_per_turn"] == 64
    assert figures["inl_deg"] == pytest.approx(0, abs=1e-9)


def test_reversed_turn_is_not_64():
    delays = (-np.arange(64) * PERIOD / 64) % PERIOD
    figures = bench.linearity(bench.unwrap_degrees(delays))
    assert figures["codes_per_turn"] == -64
    assert figures["monotonic"] == 0


def test_two_turns():
    delays = (np.arange(64) * PERIOD / 32) % PERIOD
    assert bench.linearity(bench.unwrap_degrees(delays))["codes_per_turn"] == 32


@pytest.mark.parametrize("where", [5, 50])
def test_inl_of_one_bump(where):
    phase = np.arange(64) * 5.625
    phase[where] += 12.0
    figures = bench.linearity(phase)
    assert figures["inl_deg"] == pytest.approx(6.0)
    assert figures["dnl_max_lsb"] == pytest.approx(12.0 / 5.625)
    assert figures["dnl_min_lsb"] == pytest.approx(-12.0 / 5.625)


def test_unwrap_needs_two_codes():
    with pytest.raises(bench.BenchError):
        bench.unwrap_degrees([1e-12])


# WAVEFORMS

def grid(count):
    return np.arange(0, bench.window_starts(count)[-1] + 6 * PERIOD, 0.25e-12)


def test_instants_follow_the_output_not_its_inverse():
    time = grid(2)
    reference = square(time, bench.SOURCE_DELAY + bench.EDGE / 2)
    out = square(time, bench.SOURCE_DELAY + bench.EDGE / 2 + 40e-12)
    starts = bench.window_starts(2)
    delays = bench.window_instants(time, out, reference, VDD, starts)
    assert delays == pytest.approx(np.full((2, 2), 40e-12), abs=0.05e-12)
    inverted = bench.window_instants(time, VDD - out, reference, VDD, starts)
    assert inverted == pytest.approx(np.full((2, 2), 40e-12 + PERIOD / 2), abs=0.05e-12)


@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_duty(duty):
    time = grid(1)
    out = square(time, 30e-12, duty)
    duties = bench.duty_cycles(time, out, VDD / 2, bench.window_starts(1))
    assert duties == pytest.approx([duty], abs=0.002)


def test_swing():
    time = grid(1)
    wave = 0.2 * np.sin(2 * np.pi * time / PERIOD)
    assert bench.window_swing(time, wave, bench.window_starts(1)) == pytest.approx([0.4], rel=1e-3)


# SWING INTO CML2CMOS

def differential(time, amplitudes, common=0.0):
    """Sine of one amplitude in each code window, peak to peak twice the amplitude."""
    starts = bench.window_starts(len(amplitudes))
    amplitude = np.full_like(time, amplitudes[0])
    for start, value in zip(starts, amplitudes):
        amplitude[time >= start] = value
    return common + amplitude * np.sin(2 * np.pi * time / PERIOD)


def test_swing_is_peak_to_peak_of_each_code():
    time = grid(3)
    wave = differential(time, [0.15, 0.21, 0.18])
    swings = bench.window_swing(time, wave, bench.window_starts(3))
    assert swings == pytest.approx([0.30, 0.42, 0.36], rel=2e-3)


def test_swing_ignores_sign_and_common_mode():
    time = grid(2)
    wave = differential(time, [0.15, 0.2])
    starts = bench.window_starts(2)
    swapped = bench.window_swing(time, -wave + 0.5, starts)
    assert swapped == pytest.approx(bench.window_swing(time, wave, starts), abs=1e-9)


def test_swing_excludes_the_code_change():
    # A large first period after the change must not reach the figure
    time = grid(2)
    starts = bench.window_starts(2)
    wave = differential(time, [0.2, 0.1])
    wave[(time >= starts[1]) & (time < starts[1] + PERIOD)] *= 4
    assert bench.window_swing(time, wave, starts) == pytest.approx([0.4, 0.2], rel=2e-3)


@pytest.mark.parametrize("smaller", ["data", "edge"])
def test_smallest_swing_of_either_interpolator(smaller):
    time = grid(4)
    low = differential(time, [0.2, 0.2, 0.14, 0.2])
    high = differential(time, [0.22, 0.2, 0.21, 0.25])
    data, edge = (low, high) if smaller == "data" else (high, low)
    figures = bench.swing_figures(time, data, edge, bench.window_starts(4))
    assert figures["swing_min_vppd"] == pytest.approx(0.28, rel=2e-3)
    assert figures["swing_max_vppd"] == pytest.approx(0.50, rel=2e-3)


@pytest.mark.parametrize("case", ["empty", "nan", "short", "cut"])
def test_swing_of_a_missing_wave_fails(case):
    time = grid(2)
    wave = differential(time, [0.2, 0.2])
    if case == "empty":
        wave = np.array([])
    elif case == "nan":
        wave[len(wave) // 2] = np.nan
    elif case == "short":
        wave = wave[:-10]
    else:
        keep = time < bench.window_starts(2)[-1] + (bench.CODE_PERIODS - 0.5) * PERIOD
        time, wave = time[keep], wave[keep]
    with pytest.raises(bench.BenchError):
        bench.swing_figures(time, wave, differential(time, [0.2, 0.2]) if case != "short" else wave,
                            bench.window_starts(2))


# DECK

def test_interpolators_take_the_lane_bias():
    text = bench.deck("* header\n", ".subckt bias\n.ends\n", VDD, code_count=2)[0]
    assert "xbias iref vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vdd 0 bias" in text
    assert "iref vdd iref 2e-05" in text and "rref vdd iref 100000" in text
    pi_lines = [line for line in text.splitlines() if line.startswith("Xpi")]
    assert [line.split()[-4] for line in pi_lines] == ["vbn5", "vbn6"]
    assert "nmos_lvt" not in text


def test_netlist_without_bias_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(tmp_path, "* header\n", ".subckt pi\n.ends\n", VDD, 2)
    assert not (tmp_path / "pi.sp").exists()


def test_flat_output_fails():
    time = grid(1)
    flat = np.zeros_like(time)
    reference = square(time, 20e-12)
    with pytest.raises(bench.BenchError):
        bench.window_instants(time, flat, reference, VDD, bench.window_starts(1))
    with pytest.raises(bench.BenchError):
        bench.duty_cycles(time, flat, VDD / 2, bench.window_starts(1))


def test_edge_times():
    time = np.arange(0, 2e-9, 0.1e-12)
    wave = square(time, 100e-12, edge=25e-12)
    rise, fall = bench.edge_times(time, wave, VDD, 0, 2e-9)
    assert rise == pytest.approx(20e-12, abs=0.2e-12)
    assert fall == pytest.approx(20e-12, abs=0.2e-12)


def test_code_bits_follow_the_plan():
    data, edge = bench.code_plan(64)
    assert data[0] == 0 and edge[0] == 16 and edge[-1] == 15
    lines = bench.bit_sources("d", [0, 16], bench.window_starts(2), VDD)
    sela0 = next(line for line in lines if line.startswith("Vdsela0 "))
    sela1 = next(line for line in lines if line.startswith("Vdsela1 "))
    assert sela0.split("PWL(")[1].split()[1] == "0.7000" and sela0.endswith(" 0.0000)")
    assert sela1.split("PWL(")[1].split()[1] == "0.0000" and sela1.endswith(" 0.7000)")
