"""The slicer bench's measurements, each on records and tables with known answers."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from model.blocks import BlockDataError
from rxlane import measure, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("slicer_bench", ROOT / "benches" / "slicer.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
PERIOD = bench.PERIOD
SLICER = (ROOT / "circuits" / "slicer.sp").read_text()


# TRIP POINT FROM A DECISION RECORD

@pytest.mark.parametrize("rising", [True, False])
def test_ramp_trip_either_way(rising):
    threshold = 1.3e-3
    inputs = np.arange(-5e-3, 5.01e-3, 0.5e-3)
    if not rising:
        inputs = inputs[::-1]
    trip, band = bench.trip_point(inputs, inputs > threshold)
    # between the last input decided 0 (1.0 mV) and the first decided 1 (1.5 mV)
    assert trip == pytest.approx(1.25e-3)
    assert abs(trip - threshold) <= 0.25e-3
    assert band == 0.0


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_that_alternates_at_the_trip_gives_its_middle(rising):
    inputs = np.arange(10) * 1e-3
    ones = np.array([0, 0, 0, 1, 0, 1, 0, 1, 1, 1], dtype=bool)
    if not rising:
        inputs, ones = inputs[::-1], ones[::-1]
    trip, band = bench.trip_point(inputs, ones)
    assert trip == pytest.approx(4.5e-3)    # five zeros: the 50% point
    assert band == pytest.approx(3e-3)      # decided 1 at 3 mV, 0 at 6 mV


def emulate_search(threshold, reach, centre=0.0):
    """The deck's control law on a slicer that decides 1 above threshold."""
    first = reach * (1 - bench.RATIO)
    x, inputs, ones = centre, [], []
    for n in range(bench.sar_decisions(reach)):
        decision = x > threshold
        inputs.append(x)
        ones.append(decision)
        x += (-1 if decision else 1) * max(first * bench.RATIO ** n, bench.FLOOR)
    return np.array(inputs), np.array(ones)


@pytest.mark.parametrize("reach", [bench.RAW_REACH, bench.NEAR_REACH, 1e-3])
def test_steps_cover_the_reach_and_end_at_the_floor(reach):
    steps = bench.sar_steps(reach)
    assert sum(steps) >= reach
    assert steps[-1] == bench.FLOOR
    assert steps[0] == pytest.approx(max(reach * (1 - bench.RATIO), bench.FLOOR))
    assert all(a >= b for a, b in zip(steps, steps[1:]))


@pytest.mark.parametrize("fraction", [-0.999, -0.5, -0.013, 0.0004, 0.31, 0.999])
@pytest.mark.parametrize("reach", [bench.RAW_REACH, bench.NEAR_REACH])
def test_search_finds_any_trip_within_its_reach(fraction, reach):
    threshold = 0.002e-3 + fraction * reach
    trip, band = bench.trip_point(*emulate_search(threshold, reach))
    assert abs(trip - threshold) <= bench.FLOOR
    assert band == 0.0


def test_search_beyond_its_reach_finds_no_trip():
    with pytest.raises(bench.NoTrip) as raised:
        bench.trip_point(*emulate_search(1.2 * bench.NEAR_REACH, bench.NEAR_REACH))
    assert raised.value.above


@pytest.mark.parametrize("level, above", [(0, True), (1, False)])
def test_one_sided_record_is_no_trip(level, above):
    inputs = np.linspace(-2e-3, 3e-3, 6)
    with pytest.raises(bench.NoTrip) as raised:
        bench.trip_point(inputs, np.full(6, bool(level)))
    assert raised.value.above == above
    assert raised.value.edge == pytest.approx(3e-3 if above else -2e-3)


def test_one_stray_decision_places_no_trip_inside():
    # the first decision says 1 at 0.3 mV, every later one 0 up to 0.9 mV
    inputs = np.array([0.3, -2.7, -1.0, -0.1, 0.4, 0.7, 0.9]) * 1e-3
    ones = np.array([1, 0, 0, 0, 0, 0, 0], dtype=bool)
    with pytest.raises(bench.NoTrip) as raised:
        bench.trip_point(inputs, ones)
    assert raised.value.above
    assert raised.value.edge == pytest.approx(0.9e-3)


@pytest.mark.parametrize("inputs, ones", [
    ([0.0, 1.0], [True]),
    ([0.0], [True]),
    ([0.0, np.nan, 2.0], [False, True, True]),
])
def test_garbled_record_raises(inputs, ones):
    with pytest.raises(measure.MeasurementError):
        bench.trip_point(inputs, ones)


# DECISIONS FROM WAVEFORMS

def waves(inputs, ones, begin=bench.TX_START, unclear=None):
    """A clock rising through vdd/2 at begin + n * PERIOD, the differential input
    held through each cycle and the output deciding 12 ps after each edge."""
    step = 0.5e-12
    time = np.arange(0, begin + (len(inputs) + 1) * PERIOD, step)
    phase = (time - begin) % PERIOD
    clock = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * phase / PERIOD)
    cycle = np.clip(np.floor((time - begin + PERIOD / 2) / PERIOD).astype(int), 0, len(inputs) - 1)
    differential = np.asarray(inputs)[cycle]
    decided = np.clip(np.floor((time - begin - 12e-12) / PERIOD).astype(int), -1, len(inputs) - 1)
    output = np.where(decided < 0, 0.0, np.where(np.asarray(ones)[np.maximum(decided, 0)], VDD, -VDD))
    if unclear is not None:
        output[decided == unclear] = 0.05
    return time, clock, differential, output


def test_decisions_read_at_each_edge():
    inputs = np.array([5.0, -3.0, 1.0, 0.5, 0.7]) * 1e-3
    ones = np.array([1, 0, 1, 0, 1], dtype=bool)
    time, clock, differential, output = waves(inputs, ones)
    stop = bench.TX_START + 4 * PERIOD + 0.8 * PERIOD
    x, decided = bench.decisions(time, clock, differential, output, VDD, bench.TX_START, stop)
    assert x == pytest.approx(inputs)
    assert list(decided) == list(ones)


def test_unclear_decision_raises():
    inputs = np.zeros(4)
    time, clock, differential, output = waves(inputs, [1, 0, 1, 0], unclear=2)
    with pytest.raises(measure.MeasurementError, match="no clear decision"):
        bench.decisions(time, clock, differential, output, VDD, bench.TX_START,
                        bench.TX_START + 3.8 * PERIOD)


def test_record_without_edges_raises():
    time = np.linspace(0, 1e-9, 100)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        bench.decisions(time, flat, flat, flat, VDD, 0.0, 1e-9)


# THE DECK'S OUTPUT FILE

def test_record_reads_single_scale_columns(tmp_path):
    rows = np.column_stack([np.arange(4) * 1e-12, np.ones(4), np.full(4, 2e-3), np.full(4, 0.7),
                            np.full(4, -1e-3), np.full(4, -0.7)])
    np.savetxt(tmp_path / "raw.txt", rows)
    time, clock, inputs, outputs = bench.read_record(tmp_path / "raw.txt", 2)
    assert inputs[1][0] == pytest.approx(-1e-3)
    assert outputs[0][0] == pytest.approx(0.7)


def test_missing_record_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.read_record(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text", [
    "0 1 2 3\n1e-12 1 2 3\n",                            # columns for one slicer, two asked
    "0 1 2 3 4 5\n1e-12 1 2 nan 4 5\n",                  # a value that is not a number
    "1e-12 1 2 3 4 5\n0 1 2 3 4 5\n",                    # time running backwards
])
def test_garbled_record_file_raises(tmp_path, text):
    (tmp_path / "raw.txt").write_text(text)
    with pytest.raises(spice.SimulationError):
        bench.read_record(tmp_path / "raw.txt", 2)


def test_unreadable_record_file_raises(tmp_path):
    (tmp_path / "raw.txt").write_text("0 1 2 3 4 5\nthis is not ngspice output\n")
    with pytest.raises(spice.SimulationError):
        bench.read_record(tmp_path / "raw.txt", 2)


# THRESHOLD TABLE

def table(plus_step, minus_step, offset=0.05e-3):
    codes = np.arange(-63, 64)
    return codes, offset + np.where(codes >= 0, plus_step * codes, minus_step * codes)


@pytest.mark.parametrize("plus_step, minus_step", [(3.7e-3, 3.6e-3), (3.6e-3, 3.7e-3)])
@pytest.mark.parametrize("descending", [False, True])
def test_range_is_the_smaller_end(plus_step, minus_step, descending):
    codes, thresholds = table(plus_step, minus_step)
    if descending:
        codes, thresholds = codes[::-1], thresholds[::-1]
    figures = bench.threshold_figures(codes, thresholds)
    assert figures["reach_plus_mv"] == pytest.approx(63 * plus_step * 1e3)
    assert figures["reach_minus_mv"] == pytest.approx(63 * minus_step * 1e3)
    assert figures["trim_range_mv"] == pytest.approx(63 * 3.6)
    assert figures["trim_step_mv"] == pytest.approx(3.7)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("at", [-32, 31])
def test_step_is_the_largest_anywhere(at):
    codes, thresholds = table(3.7e-3, 3.7e-3)
    thresholds[codes > at] += 1.8e-3          # one step of 5.5 mV from code at to at + 1
    figures = bench.threshold_figures(codes, thresholds)
    assert figures["trim_step_mv"] == pytest.approx(5.5)


def test_a_step_backwards_counts_by_its_size():
    codes, thresholds = table(3.7e-3, 3.7e-3)
    thresholds[codes > 10] -= 11e-3           # 3.7 - 11 = -7.3 mV from code 10 to 11
    figures = bench.threshold_figures(codes, thresholds)
    assert figures["trim_step_mv"] == pytest.approx(7.3)
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("codes, values", [
    (np.arange(-63, 63), np.zeros(126)),                  # code 63 missing
    (np.arange(-63, 64), np.full(127, np.nan)),
])
def test_incomplete_table_raises(codes, values):
    with pytest.raises(measure.MeasurementError):
        bench.threshold_figures(codes, values)


# WORST OF THE SEEDS

@pytest.mark.parametrize("values, index", [([3.0, -7.0, 5.0], 1), ([5.0, -7.0, 3.0], 1),
                                           ([-6.5, 7.0], 1), ([7.0, -6.5], 0)])
def test_worst_is_the_largest_magnitude(values, index):
    found, value = bench.worst(values)
    assert found == index
    assert value == values[index]


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0, 2.0]]])
def test_worst_of_nothing_raises(values):
    with pytest.raises(measure.MeasurementError):
        bench.worst(values)


def test_four_seeds_a_training():
    groups = bench.training_groups(range(1, 21))
    assert len(groups) == 5
    assert groups[0] == {"de": 1, "do": 2, "ee": 3, "eo": 4}
    assert sorted(seed for group in groups for seed in group.values()) == list(range(1, 21))


# PER-SEED SUBCIRCUITS

def n_lines(text):
    return [line for line in text.splitlines() if line[:1] in ("N", "n")]


def test_every_transistor_gets_one_delvtrand():
    subcircuit = bench.extract_subcircuit(SLICER)
    copy, shifts = bench.seed_subcircuit(subcircuit, 7)
    lines = n_lines(copy)
    assert len(lines) == len(n_lines(subcircuit)) == len(shifts) > 100
    for line in lines:
        found = re.findall(r"delvtrand=(\S+)", line)
        assert len(found) == 1, line
        assert float(found[0]) == pytest.approx(shifts[line.split()[0]], abs=1e-9)
    assert copy.splitlines()[0].split()[:2] == [".subckt", "slicer_s07"]
    assert copy.splitlines()[-1] == ".ends slicer_s07"
    # the rest of each line is the netlist's own
    for old, new in zip(n_lines(subcircuit), lines):
        assert re.sub(r" delvtrand=\S+", "", new) == old


def test_a_fixed_seed_gives_the_same_draw():
    subcircuit = bench.extract_subcircuit(SLICER)
    first, shifts = bench.seed_subcircuit(subcircuit, 3)
    again, shifts_again = bench.seed_subcircuit(subcircuit, 3)
    other, shifts_other = bench.seed_subcircuit(subcircuit, 4)
    assert first == again and shifts == shifts_again
    assert shifts != shifts_other
    values = np.array(list(shifts.values()))
    assert values == pytest.approx(np.random.default_rng(3).normal(0, 10e-3, len(values)))
    assert 5e-3 < values.std() < 15e-3


def test_check_copy_moves_one_device():
    subcircuit = bench.extract_subcircuit(SLICER)
    copy = bench.with_delvtrand(subcircuit, "slicer_check", {"Nin1": 0.05})
    moved = [line for line in n_lines(copy) if "delvtrand" in line]
    assert len(moved) == 1 and moved[0].startswith("Nin1 ") and "delvtrand=5.000000000e-02" in moved[0]


def test_signoff_style_netlist_without_comments():
    netlist = ("* cells\n.subckt other a b\nR1 a b 1k\n.ends other\n"
               ".subckt slicer inp inn\nNin1 d inp t 0 nmos_lvt nfin=12\nnin2 d inn t 0 nmos_lvt nfin=12\n"
               "Rx d 0 1k\n.ends slicer\n")
    subcircuit = bench.extract_subcircuit(netlist)
    assert "other" not in subcircuit
    copy, shifts = bench.seed_subcircuit(subcircuit, 1)
    assert [line.count("delvtrand=") for line in n_lines(copy)] == [1, 1]
    assert list(shifts) == ["Nin1", "nin2"]


@pytest.mark.parametrize("netlist", ["* nothing\n", ".subckt slicer a b\nNin1 a b 0 0 nmos_lvt\n",
                                     ".subckt slicerx a b\n.ends slicerx\n"])
def test_netlist_without_the_slicer_raises(netlist):
    with pytest.raises(bench.BenchError):
        bench.extract_subcircuit(netlist)


def test_device_twice_or_missing_or_already_shifted_raises():
    subcircuit = bench.extract_subcircuit(SLICER)
    with pytest.raises(bench.BenchError, match="no transistor"):
        bench.with_delvtrand(subcircuit, "x", {"Nnothing": 0.01})
    shifted = bench.with_delvtrand(subcircuit, "x", {"Nin1": 0.01})
    with pytest.raises(bench.BenchError, match="already"):
        bench.with_delvtrand(shifted, "y", {"Nin1": 0.01})
    doubled = subcircuit.replace("Nin2 ", "Nin1 ")
    with pytest.raises(bench.BenchError, match="twice"):
        bench.with_delvtrand(doubled, "z", {"Nin1": 0.01})


# THE DECK

def test_deck_gives_each_slicer_its_own_sources_and_code():
    slicers = [{"label": "a", "subckt": "slicer_s01", "code": 0, "centre": 0.0,
                "reach": bench.RAW_REACH},
               {"label": "b", "subckt": "slicer_s02", "code": -5, "centre": -18e-3,
                "reach": bench.NEAR_REACH}]
    plan = bench.sar_plan(slicers)
    assert plan["decisions"] == bench.sar_decisions(bench.RAW_REACH)
    text = "\n".join(bench.sar_lines(slicers, VDD, plan))
    for k, name in enumerate(("slicer_s01", "slicer_s02")):
        assert re.search(rf"^xs_{k} inp_{k} inn_{k} ck_{k} .* q_{k} qb_{k} vdd 0 {name}$", text, re.M)
        assert re.search(rf"^rinp_{k} inps_{k} inp_{k} 50$", text, re.M)
        assert re.search(rf"^rinn_{k} inns_{k} inn_{k} 50$", text, re.M)
        assert re.search(rf"^rck_{k} cks0 ck_{k} 50$", text, re.M)
    # code -5: sign and bits 2 and 0 high
    for pin, level in (("6", VDD), ("5", 0.0), ("2", VDD), ("1", 0.0), ("0", VDD)):
        assert re.search(rf"^vc_thr1_{pin} s_thr1_{pin} 0 dc {level}$", text, re.M), pin
    assert "-1.800000e-02" in text


# BLOCK DATA AND TRAINING

def test_missing_block_data_raises(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.load_blocks("tt", tmp_path)


def test_garbled_block_data_raises(tmp_path):
    (tmp_path / "blocks_tt_long.npz").write_bytes(b"not a zip file")
    with pytest.raises(BlockDataError):
        bench.load_blocks("tt", tmp_path)


def test_committed_block_data_loads():
    for corner in ("tt", "ss", "ff"):
        assert bench.load_blocks(corner).threshold_volts.shape == (127,)


def test_bench_without_block_data_exits_non_zero(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(bench, "CASES", tmp_path / "cases")
    assert bench.main(["--corner", "ss", "--out", str(tmp_path / "run")]) == 1
    assert "blocks_ss_long.npz is missing" in capsys.readouterr().err


GROUP = {"de": 11, "do": 12, "ee": 13, "eo": 14}
TABLES = {seed: np.arange(-63, 64) * 3.7 + offset
          for seed, offset in {11: 7.0, 12: -20.0, 13: 3.0, 14: 40.0}.items()}


def stopped(word_clocks, trims, pins, saturated=(0, 0, 0, 0)):
    return bench.TrainingError("training failed: not trained, stopped at the word-clock limit",
                               {"trims": trims, "codes": {"thresholds": pins},
                                "word_clocks": word_clocks, "trim_sat": list(saturated)})


def test_training_stopped_after_the_trim(monkeypatch, tmp_path):
    trims = {"de": -2, "do": 5, "ee": -1, "eo": -10}
    seen = {}

    def fake(blocks, thresholds_mv, work, **options):
        seen.update(tables=thresholds_mv, options=options)
        raise stopped(35082, trims, dict(trims, ee=3), saturated=(0, 0, 0, 1))

    monkeypatch.setattr(bench, "train", fake)
    found, status = bench.train_group(None, GROUP, TABLES, tmp_path, stop=bench.TRIM_STOP)
    assert found == {11: -2, 12: 5, 13: -1, 14: -10}
    assert {name: table[63] for name, table in seen["tables"].items()} == \
        {"de": 7.0, "do": -20.0, "ee": 3.0, "eo": 40.0}
    assert seen["options"] == {"max_word_clocks": bench.TRIM_STOP}
    assert "trim_sat on eo" in status


def test_training_takes_each_seed_offset_on_its_own_slicer(monkeypatch, tmp_path):
    seen = {}

    def fake(blocks, thresholds_mv, work, **options):
        seen.update(options)
        raise stopped(35082, {"de": 1, "do": 2, "ee": 3, "eo": 4},
                      {"de": 1, "do": 2, "ee": 3, "eo": 4})

    monkeypatch.setattr(bench, "train", fake)
    bench.train_group(None, GROUP, TABLES, tmp_path, stop=bench.TRIM_STOP,
                      offsets_mv={11: 1.5, 12: -2.5, 13: 0.0, 14: 9.0})
    assert seen["offsets_mv"] == {"de": 1.5, "do": -2.5, "ee": 0.0, "eo": 9.0}


def test_training_refuses_a_seed_without_its_offset(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "train", lambda *args, **options: None)
    with pytest.raises(KeyError):
        bench.train_group(None, GROUP, TABLES, tmp_path, stop=bench.TRIM_STOP,
                          offsets_mv={11: 1.5, 12: -2.5, 13: 0.0})


@pytest.mark.parametrize("word_clocks, pins", [
    (20000, {"de": 0, "do": 0, "ee": 0, "eo": 0}),         # stopped inside the trim
    (31082, {"de": 0, "do": 0, "ee": 0, "eo": 0}),         # in the half step, pins as the trims
    (35082, {"de": -7, "do": 11, "ee": 0, "eo": 0}),       # pins on trial codes
])
def test_training_stopped_inside_the_trim_raises(monkeypatch, tmp_path, word_clocks, pins):
    def fake(blocks, thresholds_mv, work, **options):
        raise stopped(word_clocks, {"de": 0, "do": 0, "ee": 0, "eo": 0}, pins)

    monkeypatch.setattr(bench, "train", fake)
    with pytest.raises(bench.BenchError, match="had not ended"):
        bench.train_group(None, GROUP, TABLES, tmp_path, stop=bench.TRIM_STOP)


def test_training_that_never_ran_raises(monkeypatch, tmp_path):
    def fake(blocks, thresholds_mv, work, **options):
        raise bench.TrainingError("the logic simulation did not run")

    monkeypatch.setattr(bench, "train", fake)
    with pytest.raises(bench.TrainingError):
        bench.train_group(None, GROUP, TABLES, tmp_path, stop=bench.TRIM_STOP)


def test_stop_lies_after_the_detect_and_the_four_slicers():
    # the detect of 16 + 1024 word clocks and its hand-over, then four slicers of
    # seven votes of 16 + 512 + 15 word clocks, one of 16 + 4096 + 15 and a comparison of 57;
    # the stop leaves room for the detect's four further centres, a turn each
    assert bench.DETECT_WORD_CLOCKS == 1042
    assert bench.TRIM_WORD_CLOCKS == 1042 + 31940
    assert bench.TRIM_WORD_CLOCKS + 4 * 1042 + 3 < bench.TRIM_STOP < bench.TRIM_WORD_CLOCKS + 5 * 1042


# A SEED WITH NO TRIP

def test_search_again_then_fail(monkeypatch):
    slicers = [{"label": "seed 1", "subckt": "slicer_s01", "code": 0, "centre": 0.0,
                "reach": bench.RAW_REACH},
               {"label": "seed 2", "subckt": "slicer_s02", "code": 0, "centre": 0.0,
                "reach": bench.RAW_REACH}]
    asked = []

    def fake(setting, name, library, searched):
        asked.append((name, [dict(s) for s in searched]))
        missed = bench.NoTrip("no trip", True, 59.9e-3)
        return [missed, (1e-3, 0.0)] if name == "raw" else [missed]

    monkeypatch.setattr(bench, "sar_deck", fake)
    with pytest.raises(measure.MeasurementError, match="seed 1"):
        bench.sar_trips(None, "raw", "", slicers)
    again = asked[1]
    assert again[0] == "raw_again" and len(again[1]) == 1
    reach = bench.RETRY_SCALE * bench.RAW_REACH
    assert again[1][0]["reach"] == pytest.approx(reach)
    assert again[1][0]["centre"] == pytest.approx(59.9e-3 + reach / 2)


def test_search_again_finds_the_trip(monkeypatch):
    slicers = [{"label": "seed 1", "subckt": "slicer_s01", "code": -5, "centre": 2e-3,
                "reach": bench.NEAR_REACH}]

    def fake(setting, name, library, searched):
        if name == "residual":
            return [bench.NoTrip("no trip", False, -7.9e-3)]
        assert searched[0]["centre"] < -7.9e-3
        return [(-8.6e-3, 0.0)]

    monkeypatch.setattr(bench, "sar_deck", fake)
    assert bench.sar_trips(None, "residual", "", slicers) == [(-8.6e-3, 0.0)]


# EACH SEED'S OWN TABLE

STEP = 3.6e-3
NOMINAL = 0.03e-3 + STEP * np.arange(-63, 64)


def test_nearest_code_of_a_table():
    assert bench.nearest_code(NOMINAL + 78.6e-3) == -22
    assert bench.nearest_code(NOMINAL - 5.0e-3) == 1
    assert bench.nearest_code(NOMINAL + 2 * 78.6e-3) == -44


@pytest.mark.parametrize("trips", [NOMINAL[:-1], np.where(np.arange(127) == 5, np.nan, NOMINAL)])
def test_nearest_code_of_a_garbled_table_raises(trips):
    with pytest.raises(measure.MeasurementError):
        bench.nearest_code(trips)


def test_own_table_passes_through_both_trips():
    raw, code = 78.6e-3, -22
    trip = raw + 1.145 * (NOMINAL[code + 63] - NOMINAL[63])
    table, ratio = bench.own_table(raw, code, trip, NOMINAL)
    assert ratio == pytest.approx(1.145)
    assert table[63] == pytest.approx(raw)
    assert table[code + 63] == pytest.approx(trip)
    assert table[63 + 10] - table[63] == pytest.approx(1.145 * 10 * STEP)
    # a seed of lower gain lands further out
    low, ratio = bench.own_table(raw, code, raw + 0.88 * (NOMINAL[code + 63] - NOMINAL[63]), NOMINAL)
    assert ratio == pytest.approx(0.88)
    assert bench.nearest_code(low) < bench.nearest_code(table)


def test_own_table_at_code_zero_keeps_the_table_gain():
    table, ratio = bench.own_table(-1.2e-3, 0, -1.2e-3, NOMINAL)
    assert ratio == 1.0
    assert table == pytest.approx(NOMINAL - NOMINAL[63] - 1.2e-3)


@pytest.mark.parametrize("gain", [2.0, 0.4, -1.0])
def test_own_table_of_no_slicer_raises(gain):
    # twice the table's gain, far too little, or the trip on the wrong side
    raw, code = 40e-3, -11
    with pytest.raises(measure.MeasurementError, match="times the table"):
        bench.own_table(raw, code, raw + gain * (NOMINAL[code + 63] - NOMINAL[63]), NOMINAL)


@pytest.mark.parametrize("code, trip, thresholds", [
    (-5, np.nan, NOMINAL),
    (64, 0.0, NOMINAL),
    (-5, 1e-3, NOMINAL[1:]),
])
def test_own_table_with_a_missing_input_raises(code, trip, thresholds):
    with pytest.raises(measure.MeasurementError):
        bench.own_table(18e-3, code, trip, thresholds)


def test_steps_from_zero_in_own_steps():
    table = 1.2e-3 + 2 * STEP * np.arange(-63, 64)
    assert bench.steps_from_zero(table, 0) == pytest.approx(1.2 / 7.2)
    assert bench.steps_from_zero(table, -1) == pytest.approx((1.2 - 7.2) / 7.2)
    assert bench.steps_from_zero(table - 2.4e-3, 0) == pytest.approx(-1.2 / 7.2)


@pytest.mark.parametrize("table, code", [(NOMINAL[::-1], 0), (NOMINAL, 70), (NOMINAL[:100], 0)])
def test_steps_from_zero_of_a_bad_table_raises(table, code):
    with pytest.raises(measure.MeasurementError):
        bench.steps_from_zero(table, code)


def test_expected_ratio_from_the_pairs():
    shifts = {"Nin1": 4e-3, "Nin2": -2e-3, "Nref1": 12e-3, "Nref2": 6e-3, "Ntail": 50e-3}
    assert bench.expected_ratio(shifts) == pytest.approx(1 + 8.5 * 8e-3)
    swapped = dict(shifts, Nin1=12e-3, Nin2=6e-3, Nref1=4e-3, Nref2=-2e-3)
    assert bench.expected_ratio(swapped) == pytest.approx(1 - 8.5 * 8e-3)
    with pytest.raises(bench.BenchError, match="Nref2"):
        bench.expected_ratio({"Nin1": 0.0, "Nin2": 0.0, "Nref1": 0.0})


def test_residual_searches_only_for_new_codes():
    known = {1: {0: 1e-3, -3: 0.2e-3}, 2: {0: -2e-3}, 3: {0: 30e-3, -8: 1e-3}}
    assert bench.residual_searches({1: -3, 2: 0, 3: -9}, known) == [3]
    assert bench.residual_searches({1: -2, 2: 1, 3: -8}, known) == [1, 2]


# THE CORNER'S FLOW ON A KNOWN SLICER

OWN = {1: (5.6e-3, 0.97), 2: (-36.0e-3, 1.02), 3: (78.6e-3, 1.145), 4: (-1.0e-3, 1.0)}


def fake_slicers(monkeypatch, short=False, foresight=False):
    """Seeds that trip at offset + gain * table(code), the nominal table from
    the characterisation, and a logic that lands on the nearest code of the
    table it is given (one code short of the trip with short). The draws
    suggest the table's gain, or with foresight each seed's own."""
    searched = []
    ratios = iter([gain for _, gain in OWN.values()] if foresight else [1.0] * len(OWN))
    monkeypatch.setattr(bench, "expected_ratio", lambda shifts: next(ratios))

    def deck(setting, name, library, slicers):
        searched.append((name, [(s["subckt"], s["code"]) for s in slicers]))
        results = []
        for s in slicers:
            if s["subckt"] == "slicer_check":
                results.append((NOMINAL[63] - 49.8e-3, 0.0))
                continue
            offset, gain = OWN[int(s["subckt"][-2:])]
            results.append((offset + gain * (NOMINAL[s["code"] + 63] - NOMINAL[63]), 0.0))
        return results

    def logic(blocks, thresholds_mv, work, **options):
        trims = {}
        for name, table in thresholds_mv.items():
            code = bench.nearest_code(np.asarray(table) * 1e-3)
            if short and table[code + 63] * table[63] < 0:
                code += 1 if code < 0 else -1
            trims[name] = code
        raise bench.TrainingError("training failed: stopped",
                                  {"trims": trims, "codes": {"thresholds": trims},
                                   "word_clocks": 35082, "trim_sat": [0, 0, 0, 0]})

    monkeypatch.setattr(bench, "sar_deck", deck)
    monkeypatch.setattr(bench, "train", logic)
    monkeypatch.setattr(bench.ch, "characterise_slicer",
                        lambda setting, common: (NOMINAL, {"slicer_gain": 1.03,
                                                           "slicer_check_error_mv": 0.1}))
    return searched


def test_each_seed_trims_on_its_own_table(monkeypatch, tmp_path):
    searched = fake_slicers(monkeypatch)
    figures, per_seed, *_ = bench.run_corner("ss", "", SLICER, VDD, tmp_path, cores=2,
                                             seeds=(1, 2, 3, 4), stop=bench.TRIM_STOP)
    rows = {row["seed"]: row for row in per_seed}
    for seed, (offset, gain) in OWN.items():
        own = offset + gain * (NOMINAL - NOMINAL[63])
        assert rows[seed]["trim"] == bench.nearest_code(own)
        assert rows[seed]["residual"] == pytest.approx(own[rows[seed]["trim"] + 63] * 1e3)
        assert abs(rows[seed]["residual"]) <= STEP * gain / 2 * 1e3 + 1e-9
    # seed 3: the table names -22, its own gain lands it at -19
    assert rows[3]["gain_code"] == -22 and rows[3]["trim"] == -19
    assert rows[3]["ratio"] == pytest.approx(1.145)
    assert rows[3]["gain"] == pytest.approx(1.145 * 1.03)
    assert rows[4]["gain_code"] == 0 and rows[4]["ratio"] == 1.0
    # code 0 is never searched twice, and only seed 3's trim needs a search of its own
    gain_decks = [slicers for name, slicers in searched if name.startswith("gain")]
    assert sorted(code for slicers in gain_decks for _, code in slicers) == [-22, -2, 10]
    assert [slicers for name, slicers in searched if name == "residual"] == [[("slicer_s03", -19)]]
    assert figures["residual_searches"] == 1
    assert figures["residual_offset_seed"] == 1             # 5.6 mV less two steps of 3.49
    assert figures["residual_offset_mv"] == pytest.approx(abs(5.6 - 2 * 0.97 * 3.6))
    assert figures["offset_before_mv"] == pytest.approx(78.6)
    assert figures["trim_miss_steps"] <= 0.5


def test_a_second_search_where_the_trim_lands_leaves_none_to_do(monkeypatch, tmp_path):
    searched = fake_slicers(monkeypatch, foresight=True)
    figures, per_seed, *_ = bench.run_corner("ss", "", SLICER, VDD, tmp_path, cores=2,
                                             seeds=(1, 2, 3, 4), stop=bench.TRIM_STOP)
    assert [row["gain_code"] for row in per_seed] == [row["trim"] for row in per_seed]
    assert figures["residual_searches"] == 0
    assert not [name for name, _ in searched if name.startswith("residual")]


def test_a_trim_a_code_short_shows_in_the_residual(monkeypatch, tmp_path):
    fake_slicers(monkeypatch, short=True)
    figures, per_seed, *_ = bench.run_corner("ss", "", SLICER, VDD, tmp_path, cores=2,
                                             seeds=(1, 2, 3, 4), stop=bench.TRIM_STOP)
    assert figures["trim_miss_steps"] > 0.5
    assert figures["residual_offset_mv"] > STEP * 1.145 / 2 * 1e3


# THE MODEL'S OWN TABLES

def test_model_trips_on_a_slicer_own_table():
    from model.lane import BitModel
    blocks = bench.load_blocks("ss")
    own = 2.0 + 4.1 * np.arange(-63, 64)
    model = BitModel(blocks, offsets_mv={"de": 1.5, "do": 7.0}, thresholds_mv={"de": own})
    assert model.trip("de", -19) == pytest.approx((2.0 - 4.1 * 19 + 1.5) * 1e-3)
    assert model.trip("do", -19) == pytest.approx(float(blocks.threshold(-19)) + 7.0e-3)
    assert model.trip("ee", 5) == pytest.approx(float(blocks.threshold(5)))
    with pytest.raises(ValueError):
        model.trip("de", 64)


@pytest.mark.parametrize("tables", [{"xx": np.zeros(127)}, {"de": np.zeros(126)},
                                    {"de": np.full(127, np.nan)}])
def test_model_refuses_a_garbled_table(tables):
    from model.lane import BitModel
    with pytest.raises(ValueError):
        BitModel(bench.load_blocks("ss"), thresholds_mv=tables)


# RESIDUAL ON THE PATH

def test_path_residual_is_the_trip_less_the_front_end():
    known = {1: {0: 4e-3, -3: 1.5e-3}, 2: {0: -2e-3, 5: 12e-3}}
    residuals = bench.path_residuals(known, {1: -3, 2: 5}, {1: 0.5e-3, 2: 10e-3})
    assert residuals == pytest.approx({1: 1.0e-3, 2: 2.0e-3})
    # no front end leaves the slicer's own trip
    assert bench.path_residuals(known, {1: 0, 2: 0}, {1: 0.0, 2: 0.0}) == \
        pytest.approx({1: 4e-3, 2: -2e-3})


@pytest.mark.parametrize("trims, front", [
    ({1: 7}, {1: 0.0}),            # trim code never searched
    ({1: 0}, {}),                  # no front-end offset
    ({3: 0}, {3: 0.0}),            # seed never searched
])
def test_path_residual_refuses_a_missing_trip_or_offset(trims, front):
    with pytest.raises(measure.MeasurementError):
        bench.path_residuals({1: {0: 4e-3}}, trims, front)
