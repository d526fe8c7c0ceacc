import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "pi_step", Path(__file__).resolve().parent.parent / "benches" / "pi_step.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 1 / 6e9
CODE = PERIOD / 64
OFFSET = 60e-12


def staircase(first_code, count, direction=1, periods=8, offset=OFFSET):
    """Rising crossings of a clock whose code moves by one every word clock."""
    index = np.arange(count * periods)
    code = first_code + direction * (index // periods)
    return offset + index * PERIOD + code * CODE, np.full(len(index), direction)


def glitches(times, directions):
    tracked, found = bench.track_edges(times, times[0] - PERIOD / 4, times[-1] + PERIOD / 4,
                                       PERIOD)
    return bench.find_glitches(tracked, found, directions[:len(tracked)], PERIOD)


# GLITCH FINDER

@pytest.mark.parametrize("direction", [1, -1])
def test_clean_staircase_has_no_glitch(direction):
    times, directions = staircase(20, 12, direction)
    found, step = glitches(times, directions)
    assert found == []
    assert np.nanmax(np.abs(step)) == pytest.approx(1.0)


def test_wrap_from_63_to_0_is_no_glitch():
    # code 0 lies 1 ps after ck0, so code 63 is the last before ck0's next edge
    times, directions = staircase(58, 12, offset=1e-12)
    references = np.arange(len(times) + 2) * PERIOD
    delays = bench.instants(times, references, PERIOD)
    wrap = np.nonzero(np.diff(delays) < -PERIOD / 2)[0]
    assert len(wrap) == 1 and delays[wrap[0]] == pytest.approx(1e-12 + 63 * CODE)
    assert np.count_nonzero(np.histogram(times, references)[0] == 0) == 1
    assert glitches(times, directions)[0] == []


@pytest.mark.parametrize("direction", [1, -1])
def test_backward_move_is_found(direction):
    times, directions = staircase(20, 6, direction)
    times[21:] -= direction * 0.5 * CODE
    found, step = glitches(times, directions)
    assert [(index, kind) for index, kind, _ in found] == [(21, "backward")]
    assert step[21] == pytest.approx(-direction * 0.5)


def test_move_along_the_step_is_not_backward():
    times, directions = staircase(20, 6, -1)
    times[21:] -= 0.5 * CODE
    assert glitches(times, directions)[0] == []


def test_small_backward_move_is_not_found():
    times, directions = staircase(20, 6)
    times[21:] -= 0.05 * CODE
    assert glitches(times, directions)[0] == []


def test_jump_of_three_codes_is_found():
    times, directions = staircase(20, 6)
    times[19:] += 3 * CODE
    found, _ = glitches(times, directions)
    assert [(index, kind) for index, kind, _ in found] == [(19, "jump")]


def test_jump_of_under_two_codes_is_not_found():
    times, directions = staircase(20, 6)
    times[19:] += 0.8 * CODE
    assert glitches(times, directions)[0] == []


def test_missing_edge_is_found():
    times, directions = staircase(20, 6)
    found, step = glitches(np.delete(times, 30), directions)
    assert [(index, kind) for index, kind, _ in found] == [(30, "missing")]
    assert np.isnan(step[30]) and np.isnan(step[31])


def test_extra_edge_is_found():
    times, directions = staircase(20, 6)
    runt = times[30] + 0.6 * PERIOD
    found, _ = glitches(np.sort(np.append(times, runt)), directions)
    assert [(index, kind) for index, kind, _ in found] == [(31, "extra")]


def clock(time, delay, edge=10e-12):
    """Rail-to-rail clock rising through 0.35 V at delay + n * PERIOD, delay an array."""
    phase = (time - delay + edge / 2) % PERIOD
    return 0.7 * (np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1))


def test_sweep_measured_with_its_words():
    words = bench.parse_trace(GOOD)
    changes = bench.change_times(2, PERIOD)
    time = np.arange(0.0, changes[-1] + bench.WORD_PERIODS * PERIOD, 0.25e-12)
    code = np.searchsorted(changes, time, side="right")
    data = bench.TX_START + 60e-12 + np.array([0, 1, 0])[code] * CODE
    edge = data + 16 * CODE
    waves = time, (clock(time, bench.TX_START), clock(time, data), clock(time, edge))
    rows = bench.measure_sweep(waves, words, 0.7, PERIOD)
    for name, first in (("ckd", 0), ("cke", 16)):
        row = rows[name]
        assert row["glitches"] == []
        moved = np.nonzero(np.abs(np.nan_to_num(row["step"])) > 0.5)[0]
        assert row["step"][moved] == pytest.approx([1.0, -1.0], abs=0.01)
        assert [row["codes"][k] for k in moved] == [first + 1, first]
        assert row["after_change"][moved] * 1e12 == pytest.approx(
            (60e-12 + (first + 1) * CODE) % PERIOD * 1e12 + np.array([0.0, -CODE * 1e12]),
            abs=0.01)
        assert row["instants"][0] * 1e12 == pytest.approx(60 + first * CODE * 1e12, abs=0.01)
        assert list(row["directions"][moved]) == [1, -1]


def test_no_crossing_fails():
    with pytest.raises(bench.measure.MeasurementError):
        bench.track_edges(np.array([]), 0.0, 10 * PERIOD, PERIOD)


def test_instants_against_the_latest_reference():
    references = np.array([0.0, PERIOD, 2 * PERIOD])
    delays = bench.instants(np.array([PERIOD + 20e-12, 2 * PERIOD + 150e-12]), references,
                            PERIOD)
    assert delays * 1e12 == pytest.approx([20.0, 150.0])
    with pytest.raises(bench.measure.MeasurementError):
        bench.instants(np.array([-5e-12]), references, PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_moves_in_both_orders(order):
    step = np.array([np.nan, 1.5, 0.8, -0.3, -1.2, 0.02])[::order]
    directions = np.array([1, 1, 1, 1, -1, -1])[::order]
    up, down, against = bench.largest_moves(step, directions)
    assert (up, down, against) == pytest.approx((1.5, 1.2, 0.3))


def test_largest_moves_need_a_move():
    with pytest.raises(bench.measure.MeasurementError):
        bench.largest_moves(np.array([np.nan, np.nan]), np.array([1, 1]))


# ICARUS OUTPUT

GOOD = """word 0 up 0 0001 0001 00000000 16 0010 0010 00000000
word 1 up 1 0001 0001 00000001 17 0010 0010 00000001
word 2 down 0 0001 0001 00000000 16 0010 0010 00000000
done 2
"""


def test_trace_is_read():
    words = bench.parse_trace(GOOD)
    assert [word.index for word in words] == [0, 1, 2]
    assert [word.direction for word in words] == [1, 1, -1]
    assert words[1].data == (0b0001, 0b0001, 0b00000001)
    assert [bench.state_code(word.edge) for word in words] == [16, 17, 16]


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("done 2\n", ""),
    GOOD.replace("done 2", "done 3"),
    GOOD.replace("word 1 up 1 0001", "word 1 up 1 00x1"),
    GOOD.replace("word 2 down", "word 3 down"),
    GOOD + "word 3 down 0 0001 0001 00000000 16 0010 0010 00000000\n",
    GOOD.replace("done 2", "sorry: not supported\ndone 2"),
    GOOD.replace("word 1 up 1 0001 0001", "word 1 up 1 0011 0001"),
    GOOD.replace("00000001 17", "00000010 17"),
])
def test_garbled_or_missing_trace_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_trace(text)


# SCHEDULE

@pytest.fixture(scope="module")
def rtl_words(tmp_path_factory):
    return bench.rtl_trace(tmp_path_factory.mktemp("rtl"))


def test_rtl_sweeps_every_code_both_ways(rtl_words):
    up, down = bench.sweeps(rtl_words)
    data_up = [bench.state_code(word.data) for word in up[1]]
    data_down = [bench.state_code(word.data) for word in down[1]]
    assert sorted(set(data_up)) == list(range(64)) == sorted(set(data_down))
    assert all((bench.state_code(word.edge) - bench.state_code(word.data)) % 64 == 16
               for word in rtl_words)
    assert len(rtl_words) - 1 == 142


def test_short_run_takes_the_start_of_the_downward_sweep(rtl_words):
    parts = bench.sweeps(rtl_words)
    short = bench.downward_only(parts, 5)
    assert [name for name, _ in short] == ["down"]
    assert short[0][1] == parts[1][1][:6]
    assert bench.state_code(short[0][1][0].data) == 0
    assert all(word.direction == -1 for word in short[0][1][1:])


@pytest.mark.parametrize("count", [0, 200])
def test_short_run_out_of_range_fails(rtl_words, count):
    with pytest.raises(bench.BenchError):
        bench.downward_only(bench.sweeps(rtl_words), count)


def test_schedule_has_one_change_a_word_clock(rtl_words):
    bench.check_one_change(rtl_words)
    plan = bench.schedule(rtl_words, 0.7, PERIOD)
    assert len(plan) == len(rtl_words)
    assert np.diff([time for time, _ in plan[1:]]) == pytest.approx(
        np.full(len(plan) - 2, bench.WORD_PERIODS * PERIOD))
    for (_, before), (_, after) in zip(plan[1:], plan[2:]):
        changed = {pin for pin in before if before[pin] != after[pin]}
        for side in "de":
            pins = {pin for pin in changed if pin.startswith(side)}
            assert len(pins) == 1 or (len(pins) == 2 and len({pin[:5] for pin in pins}) == 1)


def test_two_cells_in_one_word_clock_fail():
    words = bench.parse_trace(GOOD)
    doubled = words[1]._replace(data=(0b0001, 0b0001, 0b00000011))
    with pytest.raises(bench.BenchError):
        bench.check_one_change([words[0], doubled])


def test_idle_word_clock_fails():
    words = bench.parse_trace(GOOD)
    with pytest.raises(bench.BenchError):
        bench.check_one_change([words[0], words[0]._replace(index=1)])
