import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model.blocks import BlockData
from tests.logic import closed_loop

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

RATE = 12e9
UI = 1 / RATE
PERIOD = 2 * UI
STEP = 0.5e-12
MAIN = 100e-12                       # main cursor, a whole number of code steps after ck0


def plateau(time, centre, value, half=8e-12, ramp=4e-12):
    return value * np.clip((half + ramp - np.abs(time - centre)) / ramp, 0.0, 1.0)


def blocks(h1=0.020, tap_lsb=0.002, main=0.100, threshold_step=0.004):
    time = STEP * np.arange(int(20 * UI / STEP))
    pulse = plateau(time, MAIN, main) + plateau(time, MAIN + UI, h1)
    instants = (np.arange(64) * PERIOD / 64) % PERIOD
    return BlockData(
        corner="tt", channel="long", rate=RATE, pulse_start=0.0, pulse_step=STEP,
        pulses=np.broadcast_to(pulse, (4, 5, len(time))).copy(),
        pulse_direct=np.ones((4, 5), dtype=bool), tap_start=0.0, tap_step=1e-12,
        tap_wave=np.ones(200), tap_amplitude=tap_lsb * np.arange(32),
        pi_instants=np.array([instants, (instants + UI) % PERIOD, instants, (instants + UI) % PERIOD]),
        aperture=0.0, threshold_volts=threshold_step * np.arange(-63, 64))


class Codes:
    def __init__(self, pi_data, ctle=2, dly=2):
        self.pi_data, self.ctle, self.dly = pi_data, ctle, dly


MAIN_CODE = round(MAIN / (PERIOD / 64)) % 64


# MODEL OPTIMUM AND IDEAL TRIM

def test_h1_optimum_cancels_a_known_postcursor():
    assert closed_loop.h1_optimum(blocks(h1=0.020, tap_lsb=0.002), Codes(MAIN_CODE)) == 10
    assert closed_loop.h1_optimum(blocks(h1=0.010, tap_lsb=0.002), Codes(MAIN_CODE)) == 5
    assert closed_loop.h1_optimum(blocks(h1=0.020, tap_lsb=0.004), Codes(MAIN_CODE)) == 5


def test_h1_optimum_follows_a_slow_tap():
    data = blocks(h1=0.020, tap_lsb=0.002)
    data.tap_wave[:] = 0.5
    assert closed_loop.h1_optimum(data, Codes(MAIN_CODE)) == 20


def test_cancelling_code_cancels_the_offset_with_the_right_sign():
    data = blocks(threshold_step=0.004)
    assert data.cancelling_code(25.0) == -6
    assert data.cancelling_code(-25.0) == 6
    assert data.cancelling_code(0.0) == data.zero_offset_code() == 0
    assert data.cancelling_code(-300.0) == 63


def test_delay_step_shifts_every_code_from_code_two():
    data = closed_loop.with_delay_step(blocks(), 3.0e-12)
    peaks = [data.pulse_time[np.argmax(data.pulses[0, dly])] for dly in range(5)]
    centre = blocks().pulse_time[np.argmax(blocks().pulses[0, 2])]
    assert np.allclose(np.diff(peaks), 3.0e-12, atol=STEP)
    assert abs(peaks[2] - centre) <= STEP


def test_missing_block_data_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(closed_loop, "CASES", tmp_path)
    with pytest.raises(AssertionError):
        closed_loop.blocks_for("tt", "long")


# BENCH PARSING

def test_reset_figures_are_read_back():
    text = "reset_unknown_outputs = 3\nreset_preset_errors = 0\n"
    assert bench.reset_unknowns(text) == (3, 0)
    assert bench.reset_unknowns("reset_preset_errors = 2\nreset_unknown_outputs = 0\n") == (0, 2)


@pytest.mark.parametrize("text", ["", "reset_unknown_outputs = 3\n", "reset_unknown_outputs = x\nreset_preset_errors = 0\n"])
def test_missing_or_garbled_reset_figures_fail(text):
    with pytest.raises(bench.BenchError):
        bench.reset_unknowns(text)


def test_case_results_reads_passes_and_failures(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite name="s" tests="3">'
                   '<testcase name="a"/><testcase name="b"><failure message="m"/></testcase>'
                   '<testcase name="c"><error message="e"/></testcase></testsuite></testsuites>')
    assert bench.case_results(xml) == [("a", True), ("b", False), ("c", False)]
    with pytest.raises(bench.BenchError):
        bench.case_results(tmp_path / "missing.xml")


def test_long_cases_start_first_and_none_is_lost():
    names = ["a", "dr3_x", "b", "dr1_y"]
    assert bench.run_order(names, first=("dr3_x", "dr1_y")) == ["dr3_x", "dr1_y", "a", "b"]
    with pytest.raises(bench.BenchError):
        bench.run_order(["a", "b"], first=("dr3_gone",))


def test_every_case_named_to_start_first_is_a_case_of_the_bench():
    order = bench.run_order(bench.case_names())
    assert sorted(order) == sorted(bench.case_names())
    assert order[:len(bench.LONGEST_FIRST)] == list(bench.LONGEST_FIRST)


def test_case_names_are_found_in_order(tmp_path):
    source = tmp_path / "cases.py"
    source.write_text("@cocotb.test()\nasync def first(dut):\n    pass\n\n"
                      "@cocotb.test()\nasync def second(dut):\n    pass\n")
    assert bench.case_names(source) == ["first", "second"]
    source.write_text("def helper():\n    pass\n")
    with pytest.raises(bench.BenchError):
        bench.case_names(source)


# KNOWN MISSES

def test_known_misses_are_read_with_their_reasons(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("# case and reason\n\ncase_a   the trim ends two codes off\ncase_b why  # note\n")
    assert bench.known_misses(listed) == {"case_a": "the trim ends two codes off", "case_b": "why"}


@pytest.mark.parametrize("text", ["case_a\n", "case_a one\ncase_a two\n"])
def test_a_known_miss_without_a_reason_or_twice_fails(tmp_path, text):
    listed = tmp_path / "misses.txt"
    listed.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.known_misses(listed)


def test_a_missing_list_of_misses_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.known_misses(tmp_path / "none.txt")


def test_a_listed_miss_is_no_failure_and_a_listed_pass_passes():
    rows = [("a", True), ("b", False), ("c", False), ("d", True)]
    lines, failed = bench.verdicts(rows, {"b": "known", "d": "was known"})
    assert [(name, verdict) for name, verdict, _ in lines] == \
        [("a", "pass"), ("b", "miss"), ("c", "FAIL"), ("d", "pass")]
    assert failed == 1
    assert lines[1][2] == "known" and lines[3][2] == "listed as a known miss"


def test_every_known_miss_is_a_case_of_the_bench():
    assert set(bench.known_misses()) <= set(bench.case_names())


# STOP AT THE FIRST FAILURE

def fake_case(results):
    return lambda name: [(name, results[name])]


def test_a_failure_stops_the_cases_not_yet_started():
    results = {"a": True, "b": False, "c": True, "d": True}
    rows, not_run = bench.run_cases(list(results), fake_case(results), 1, {}, keep_going=False)
    assert rows == {"a": [("a", True)], "b": [("b", False)]}
    assert not_run == ["c", "d"]


def test_keep_going_and_known_misses_run_every_case():
    results = {"a": True, "b": False, "c": True}
    rows, not_run = bench.run_cases(list(results), fake_case(results), 1, {}, keep_going=True)
    assert set(rows) == {"a", "b", "c"} and not_run == []
    rows, not_run = bench.run_cases(list(results), fake_case(results), 1, {"b": "known"},
                                    keep_going=False)
    assert set(rows) == {"a", "b", "c"} and not_run == []


def test_a_case_that_cannot_run_still_fails_the_bench():
    def broken(name):
        raise bench.BenchError(f"{name}: no results")
    with pytest.raises(bench.BenchError):
        bench.run_cases(["a", "b"], broken, 2, {}, keep_going=False)
