"""Known answers for the measurements of benches/bias_loop.py, and refusals of garbled input."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxlane.measure import MeasurementError

SPEC = importlib.util.spec_from_file_location(
    "bias_loop", Path(__file__).resolve().parent.parent / "benches" / "bias_loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FREQUENCY = np.logspace(3, 11, 801)


def loop(gain, *poles):
    response = gain * np.ones_like(FREQUENCY, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * FREQUENCY / pole
    return np.abs(response), np.angle(response)


# LOOP GAIN

def test_one_pole_loop():
    figures = bench.loop_figures(FREQUENCY, *loop(100, 1e6))
    assert figures["dc_gain_db"] == pytest.approx(40, abs=0.01)
    assert figures["unity_mhz"] == pytest.approx(100, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(90.6, abs=0.3)


def test_two_pole_loop():
    # unity where |T| = 1: f = 78.6 MHz, phase -atan(78.6) - atan(0.786)
    figures = bench.loop_figures(FREQUENCY, *loop(100, 1e6, 100e6))
    assert figures["unity_mhz"] == pytest.approx(78.6, rel=0.01)
    assert figures["phase_margin_deg"] == pytest.approx(180 - 89.27 - 38.17, abs=0.5)


def test_a_third_pole_takes_margin():
    two = bench.loop_figures(FREQUENCY, *loop(100, 1e6, 100e6))
    three = bench.loop_figures(FREQUENCY, *loop(100, 1e6, 100e6, 200e6))
    assert three["phase_margin_deg"] < two["phase_margin_deg"] - 15


@pytest.mark.parametrize("garble", ["nan", "positive_feedback", "never_unity", "below_one",
                                    "reversed", "short"])
def test_garbled_loop_gain_fails(garble):
    frequency = FREQUENCY
    magnitude, phase = loop(100, 1e6)
    if garble == "nan":
        magnitude[10] = np.nan
    elif garble == "positive_feedback":
        phase = phase + np.pi
    elif garble == "never_unity":
        magnitude, phase = loop(1e9, 1e3)
        frequency, magnitude, phase = FREQUENCY[:100], magnitude[:100], phase[:100]
    elif garble == "below_one":
        magnitude = magnitude / 1000
    elif garble == "reversed":
        frequency = frequency[::-1]
    elif garble == "short":
        frequency, magnitude, phase = frequency[:2], magnitude[:2], phase[:2]
    with pytest.raises(MeasurementError):
        bench.loop_figures(frequency, magnitude, phase)


# SUPPLY STEP

TIME = np.linspace(0, 60e-9, 6001)
START, STOP = 10e-9, 50e-9


def test_exponential_step_settles_without_ringing():
    tau = 2e-9
    wave = 1.0 + 0.05 * np.where(TIME > START, 1 - np.exp(-(TIME - START) / tau), 0)
    found = bench.step_figures(TIME, wave, START, STOP)
    assert found["change"] == pytest.approx(0.05, rel=1e-3)
    assert found["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert found["crossings"] == 0
    assert found["settle_ns"] == pytest.approx(2 * np.log(10), abs=0.02)


def test_falling_step_is_judged_the_same_way():
    tau = 2e-9
    wave = 1.0 - 0.05 * np.where(TIME > START, 1 - np.exp(-(TIME - START) / tau), 0)
    found = bench.step_figures(TIME, wave, START, STOP)
    assert found["change"] == pytest.approx(-0.05, rel=1e-3)
    assert found["crossings"] == 0
    assert found["settle_ns"] == pytest.approx(2 * np.log(10), abs=0.02)


def test_underdamped_step_rings():
    zeta, omega = 0.2, 2 * np.pi * 0.5e9
    damped = omega * np.sqrt(1 - zeta ** 2)
    t = np.clip(TIME - START, 0, None)
    response = 1 - np.exp(-zeta * omega * t) * (
        np.cos(damped * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    found = bench.step_figures(TIME, 0.3 + 0.02 * response, START, STOP)
    assert found["overshoot_pct"] == pytest.approx(
        100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)), abs=0.5)
    assert found["crossings"] >= 3


@pytest.mark.parametrize("garble", ["flat", "nan", "outside", "reversed", "unequal"])
def test_garbled_step_fails(garble):
    time = TIME
    wave = 1.0 + 0.05 * (TIME > START)
    start, stop = START, STOP
    if garble == "flat":
        wave = np.ones_like(TIME)
    elif garble == "nan":
        wave[100] = np.nan
    elif garble == "outside":
        stop = 70e-9
    elif garble == "reversed":
        time = TIME[::-1]
    elif garble == "unequal":
        wave = wave[:-1]
    with pytest.raises(MeasurementError):
        bench.step_figures(time, wave, start, stop)


# LOOP BREAK

CELL = """* other cell
.subckt other a b
Nx a replica b b nmos_lvt nfin=1
.ends other
.subckt bias iref out vdd vss
Nreplica replica replica vss vss nmos_lvt nfin=4
Namplifierp load replica
+ tail vss nmos_lvt nfin=2
Namplifiern out iref tail vss nmos_lvt nfin=2
.ends bias
"""


def test_opened_cell_moves_only_the_sense_gate():
    text = bench.opened(CELL)
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_open loopgate replica iref out vdd vss"
    assert "Namplifierp load loopgate tail vss nmos_lvt nfin=2" in lines
    assert "Nreplica replica replica vss vss nmos_lvt nfin=4" in lines
    assert "Namplifiern out iref tail vss nmos_lvt nfin=2" in lines
    assert lines[-1] == ".ends bias_open"
    assert "other" not in text


@pytest.mark.parametrize("garble", [
    CELL.replace("Namplifierp", "Namplifierx"),
    CELL.replace("Namplifierp load replica", "Namplifierp load iref"),
    CELL.replace(".ends bias\n", ""),
    CELL.replace(".subckt bias iref", ".subckt bias replica iref"),
    CELL.replace("Namplifiern out", "Namplifierp out"),
])
def test_opened_refuses_a_cell_it_cannot_break(garble):
    with pytest.raises(bench.BenchError):
        bench.opened(garble)
