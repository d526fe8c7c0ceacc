import importlib.util
import threading
import time
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "crossed_corners", Path(__file__).resolve().parent.parent / "scripts" / "crossed_corners.py")
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)

STEP_MIN = crossed.Row("delay_step_min", "delay.step_min_ps", "locked", min=3, unit="ps")
STEP_MAX = crossed.Row("delay_step_max", "delay.step_max_ps", "locked", max=6, unit="ps")
CODES = crossed.Row("interpolator_codes", "pi.codes_per_turn", "locked", min=64, max=64)
SPREAD = crossed.Row("bias_supply_spread", "bias_dc.tail?_spread_pct", "note", max=5, unit="%")
LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
  .model nmos_lvt bsimcmg_va type=1 version=107
step_min_ps = 4.080000e+00
step_max_ps = 4.270000e+00
No. of Data Rows : 1101
monotonic = 1
vsupply#branch                     -0.00406615
step_max_ps = 6.5
"""
RUN = {"command": "make crossed-corners", "commit": "abc1234", "date": "2026-12-21",
       "wall_s": 100.0, "cores": 2}


def bench(name):
    return crossed.Bench(name, ("delay_buf",), "signoff")


# FIGURES

def test_figures_are_read_with_every_repeat_in_order():
    figures = crossed.parse_figures(LOG)
    assert figures == {"step_min_ps": [4.08], "step_max_ps": [4.27, 6.5], "monotonic": [1.0]}


@pytest.mark.parametrize("line", ["step_min_ps = 4.0.8", "step_min_ps = nan", "inl_deg = inf",
                                  "step_min_ps = four"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(crossed.CrossingError):
        crossed.parse_figures(LOG + line + "\n")


def test_worst_of_a_maximum_and_a_minimum_in_both_orders():
    assert crossed.worst(STEP_MAX, {"step_max_ps": [4.27, 6.5]}) == ("step_max_ps", 6.5)
    assert crossed.worst(STEP_MAX, {"step_max_ps": [6.5, 4.27]}) == ("step_max_ps", 6.5)
    assert crossed.worst(STEP_MIN, {"step_min_ps": [2.0, 4.1]}) == ("step_min_ps", 2.0)
    assert crossed.worst(STEP_MIN, {"step_min_ps": [4.1, 2.0]}) == ("step_min_ps", 2.0)


def test_worst_over_several_names_and_both_limits():
    first = {"tail0_spread_pct": [4.1], "tail6_spread_pct": [5.3], "supply_ua": [190.0]}
    second = {"tail6_spread_pct": [5.3], "tail0_spread_pct": [4.1], "supply_ua": [190.0]}
    assert crossed.worst(SPREAD, first) == ("tail6_spread_pct", 5.3)
    assert crossed.worst(SPREAD, second) == ("tail6_spread_pct", 5.3)
    assert crossed.worst(CODES, {"codes_per_turn": [63.0, 66.0]}) == ("codes_per_turn", 66.0)
    assert crossed.worst(CODES, {"codes_per_turn": [66.0, 63.0]}) == ("codes_per_turn", 66.0)
    assert crossed.worst(CODES, {"codes_per_turn": [64.0, 32.0]}) == ("codes_per_turn", 32.0)


def test_holds_and_misses_on_both_sides_of_a_limit():
    held, missed, absent = crossed.judge([STEP_MAX], {"step_max_ps": [5.9]}) + \
        crossed.judge([STEP_MAX], {"step_max_ps": [6.1]}) + crossed.judge([STEP_MAX], {})
    assert held.holds and held.cell() == "5.9"
    assert not missed.holds and missed.cell() == "6.1 misses"
    assert absent.missing and not absent.holds and absent.cell() == "missing"


def test_the_dac_margin_rows_judge_the_deck_and_the_ctle_figures():
    rows = {row.name: row for row in crossed.rows_for(crossed.BENCHES)}
    deck = crossed.parse_figures("dac_margin_code31_mv = 1.44e+02\n"
                                 "dac_margin_switching_mv = -6.21e+01\n")
    switching, = crossed.judge([rows["summer_dac_switching"]], deck)
    assert switching.name == "dac_margin_switching_mv" and switching.cell() == "-62.1 misses"
    held, = crossed.judge([rows["summer_dac_margin"]], {"summer_dac_margin_min_mv": [45.2]})
    assert held.holds and held.cell() == "45.2"
    absent, = crossed.judge([rows["summer_dac_switching"]], crossed.parse_figures("h1_full_mv = 69\n"))
    assert absent.missing


# CROSSINGS

def test_each_crossing_moves_only_its_own_conditions():
    found = {crossing.name: crossing.conditions() for crossing in crossed.CROSSINGS}
    assert found["ss_0c"] == {"vdd": 0.665, "temp": 0, "rscale": 1.1, "cscale": 1.1, "wscale": 1}
    assert found["ff_85c_0v665"] == {"vdd": 0.665, "temp": 85, "rscale": 0.9, "cscale": 0.9,
                                     "wscale": 1}
    assert found["ss_rc_low"] == {"vdd": 0.665, "temp": 85, "rscale": 0.9, "cscale": 0.9,
                                  "wscale": 1}
    assert found["ff_rc_high"] == {"vdd": 0.735, "temp": 0, "rscale": 1.1, "cscale": 1.1,
                                   "wscale": 1}


def test_the_header_carries_the_crossing():
    crossing = {c.name: c for c in crossed.CROSSINGS}["ff_85c_0v665"]
    text = crossed.header(crossing)
    assert "7nm_FF.pm" in text
    lines = text.splitlines()
    assert ".temp 85" in lines and ".param vdd=0.665" in lines
    assert ".param rscale=0.9" in lines and ".param cscale=0.9" in lines
    assert ".param wscale=1" in lines
    assert sum(line.startswith(".temp") for line in lines) == 1


def test_a_deck_that_never_reads_rscale_runs_with_the_corner_header():
    square = crossed.Bench("square", ("delay_buf",), "signoff", path="benches/delay.sp")
    crossings = {c.name: c for c in crossed.CROSSINGS}
    assert crossed.at_options(square, crossings["ss_rc_low"]) is None
    options = crossed.at_options(square, crossings["ff_85c_0v665"])
    assert "temp=85" in options and "vdd=0.665" in options
    assert not any(option.startswith("rscale") for option in options)
    for name in ("ctle", "delay"):
        bench = {b.name: b for b in crossed.BENCHES}[name]
        assert "rscale=0.9" in crossed.at_options(bench, crossings["ss_rc_low"])


def test_every_bench_and_row_exists():
    rows = crossed.rows_for(crossed.BENCHES)
    for name in ("delay", "pi", "slicer", "ctle", "lane_op", "deser4", "summer_tap", "bias_dc",
                 "lane16", "model"):
        assert any(row.bench == name for row in rows), name
    assert not any(row.name.endswith("_wire2x") for row in rows)
    dac = {row.name: row for row in rows if row.name.startswith("summer_dac")}
    assert dac["summer_dac_margin"].figure == "ctle.summer_dac_margin_min_mv"
    assert dac["summer_dac_switching"].figure == "summer_tap.dac_margin_switching_mv"
    assert all(row.min == 30 and row.max is None for row in dac.values())
    settle = next(row for row in rows if row.name == "summer_tap_settle")
    assert settle.figure == "summer_tap.tap_clock_ps" and settle.max == 41.7
    for item in crossed.BENCHES:
        if item.path:
            assert (crossed.ROOT / item.path).is_file()


# RUNS

def test_signoff_faults_and_plain_row_misses_are_told_apart():
    outcome = crossed.Outcome("ctle", "ss_0c", how="signoff sim", status=1,
                              figures={"peaking_db": [11.0]})
    assert crossed.fault_of(outcome, "row ctle_peaking, fail: 11\n") == ""
    broken = "ctle ss temp=0: the command of bench ctle exited with 1: boom\n"
    assert "exited" in crossed.fault_of(outcome, broken)
    outcome.status = 2
    assert crossed.fault_of(outcome, "") != ""
    assert crossed.fault_of(crossed.Outcome("x", "ss_0c", how="signoff sim", status=0), "") \
        == "no figure printed"


def test_a_python_bench_runs_with_the_crossing_header(tmp_path):
    script = tmp_path / "bench.py"
    script.write_text(
        "import os\n"
        "from pathlib import Path\n"
        "text = Path(os.environ['SIGNOFF_HEADER']).read_text()\n"
        "assert '.temp 0' in text.splitlines()\n"
        "assert '.subckt deser4' in Path(os.environ['SIGNOFF_NETLIST']).read_text().lower()\n"
        "print('vdd_seen =', os.environ['SIGNOFF_VDD'])\n"
        "print('errors_sep16 = 0')\n")
    item = crossed.Bench("deser4", ("deser4",), "python", path=str(script))
    crossing = {c.name: c for c in crossed.CROSSINGS}["ss_0c"]
    outcome = crossed.execute(item, crossing, tmp_path / "out")
    assert outcome.fault == ""
    assert outcome.figures == {"vdd_seen": [0.665], "errors_sep16": [0.0]}


def test_a_bench_that_crashes_is_a_failure(tmp_path):
    script = tmp_path / "bench.py"
    script.write_text("import sys\nsys.exit('no operating point')\n")
    item = crossed.Bench("deser4", ("deser4",), "python", path=str(script))
    crossing = crossed.CROSSINGS[0]
    outcome = crossed.execute(item, crossing, tmp_path / "out")
    assert outcome.fault == "no figure printed" and outcome.status == 1


def test_the_pool_never_takes_more_cores_than_given(monkeypatch, tmp_path):
    busy, peak, lock = [0], [0], threading.Lock()

    def fake(item, crossing, out, limits=None):
        with lock:
            busy[0] += item.cores
            peak[0] = max(peak[0], busy[0])
        time.sleep(0.05)
        with lock:
            busy[0] -= item.cores
        return crossed.Outcome(item.name, crossing.name, figures={"x": [1.0]})

    monkeypatch.setattr(crossed, "execute", fake)
    items = [crossed.Bench("wide", (), "signoff", cores=2), crossed.Bench("narrow", (), "signoff")]
    jobs = [(item, crossing) for item in items for crossing in crossed.CROSSINGS]
    counts = []
    outcomes = crossed.run_all(jobs, tmp_path, 2, report=lambda text: None,
                               done=lambda so_far: counts.append(len(so_far)))
    assert len(outcomes) == 8 and peak[0] == 2 and counts == list(range(1, 9))
    assert crossed.run_all(jobs[4:], tmp_path, 1, report=lambda text: None) and peak[0] == 2


def test_saved_results_load_again_and_garbled_ones_fail(tmp_path):
    outcomes = [crossed.Outcome("delay", "ss_0c", how="signoff sim", status=0,
                                figures={"step_min_ps": [4.1]})]
    crossed.save(outcomes, tmp_path / "results.json")
    assert crossed.load(tmp_path / "results.json")[0].figures == {"step_min_ps": [4.1]}
    (tmp_path / "bad.json").write_text("[{\"bench\": ")
    with pytest.raises(crossed.CrossingError):
        crossed.load(tmp_path / "bad.json")
    with pytest.raises(crossed.CrossingError):
        crossed.load(tmp_path / "absent.json")


# TABLE

def outcome(crossing, figures, fault=""):
    return crossed.Outcome("delay", crossing, how="signoff sim", status=0, figures=figures,
                           fault=fault, wall_s=12.0, cpu_s=10.0)


def test_the_table_names_its_run_and_marks_each_figure():
    crossings = crossed.CROSSINGS[:2]
    outcomes = [outcome("ss_0c", {"step_min_ps": [4.1], "step_max_ps": [4.3]}),
                outcome("ff_85c_0v665", {"step_min_ps": [2.5], "step_max_ps": [3.1]})]
    text, failures = crossed.document(outcomes, [bench("delay")], crossings,
                                      [STEP_MIN, STEP_MAX], RUN)
    first = text.splitlines()[0]
    assert "scripts/crossed_corners.py" in first and "make crossed-corners" in first
    assert "abc1234" in first and "2026-12-21" in first and first.startswith("Generated")
    assert "| delay | step_min_ps | delay_step_min (locked) | at least 3 ps | 4.1 | 2.5 misses |" in text
    assert "| delay | step_max_ps | delay_step_max (locked) | at most 6 ps | 4.3 | 3.1 |" in text
    assert failures == ["delay at ff_85c_0v665 misses with step_min_ps = 2.5 against "
                        "delay_step_min (at least 3 ps)"]


def test_a_missing_figure_and_a_crash_are_listed():
    crossings = crossed.CROSSINGS[:3]
    outcomes = [outcome("ss_0c", {"step_max_ps": [4.3]}),
                outcome("ff_85c_0v665", {}, fault="no figure printed")]
    text, failures = crossed.document(outcomes, [bench("delay")], crossings, [STEP_MIN, STEP_MAX], RUN)
    assert "| delay | step_min_ps | delay_step_min (locked) | at least 3 ps | missing | failed | not run |" \
        in text
    assert "delay at ff_85c_0v665 failed to run: no figure printed" in failures
    assert "delay at ss_0c printed no figure for delay_step_min (at least 3 ps)" in failures
    assert "delay at ss_rc_low was not run" in failures
    assert len(failures) == 3


def test_a_stretch_row_is_marked_but_not_listed():
    peaking = crossed.Row("ctle_peaking", "delay.peaking_db", "locked", min=12, unit="dB", stretch=True)
    text, failures = crossed.document([outcome("ss_0c", {"peaking_db": [11.0]})], [bench("delay")],
                                      crossed.CROSSINGS[:1], [peaking], RUN)
    assert "| at least 12 dB (stretch) | 11 misses |" in text
    assert failures == []


def test_the_command_line_refuses_an_unknown_bench(tmp_path, capsys):
    code = crossed.main(["--out", str(tmp_path), "--bench", "nonsense", "--command", "x",
                         "--commit", "y", "--date", "z", "--doc", str(tmp_path / "t.md")])
    assert code == 2 and "nonsense" in capsys.readouterr().err
    assert not (tmp_path / "t.md").exists()


def test_table_only_needs_the_results(tmp_path, capsys):
    code = crossed.main(["--out", str(tmp_path), "--table-only", "--command", "x", "--commit", "y",
                         "--date", "z", "--doc", str(tmp_path / "t.md")])
    assert code == 2 and "no results" in capsys.readouterr().err


def test_a_bench_that_fails_late_keeps_its_figures_and_its_cause(tmp_path):
    script = tmp_path / "bench.py"
    script.write_text("import sys\nprint('h1_full_mv = 61.3')\n"
                      "sys.exit('deck failed: measure bandwidth out of interval')\n")
    item = crossed.Bench("summer_tap", ("summer",), "python", path=str(script))
    outcome = crossed.execute(item, crossed.CROSSINGS[2], tmp_path / "out")
    assert outcome.figures == {"h1_full_mv": [61.3]}
    assert outcome.fault == "exited with 1: deck failed: measure bandwidth out of interval"


def test_a_row_over_several_figures_names_the_worst():
    spread = crossed.Row("bias_supply_spread", "delay.tail?_spread_pct", "note", max=5, unit="%")
    figures = {"tail0_spread_pct": [4.1], "tail6_spread_pct": [5.3]}
    text, failures = crossed.document([outcome("ss_0c", figures)], [bench("delay")],
                                      crossed.CROSSINGS[:1], [spread], RUN)
    assert "| at most 5 % | 5.3 misses (tail6_spread_pct) |" in text
    assert failures == ["delay at ss_0c misses with tail6_spread_pct = 5.3 against "
                        "bias_supply_spread (at most 5 %)"]


def test_joined_runs_keep_the_later_run_of_a_bench_at_a_crossing():
    first = [crossed.Outcome("ctle", "ss_0c", status=1, figures={"peaking_db": [11.0]}),
             crossed.Outcome("pi", "ss_0c", status=0, figures={"inl_deg": [2.0]})]
    second = [crossed.Outcome("ctle", "ss_0c", status=0, figures={"peaking_db": [13.0]}),
              crossed.Outcome("delay", "ff_rc_high", status=0, figures={"monotonic": [1.0]})]
    table = {(o.bench, o.crossing): o for o in crossed.joined([first, second])}
    assert len(table) == 3
    assert table[("ctle", "ss_0c")].figures == {"peaking_db": [13.0]}
    assert table[("pi", "ss_0c")].figures == {"inl_deg": [2.0]}
    table = {(o.bench, o.crossing): o for o in crossed.joined([second, first])}
    assert table[("ctle", "ss_0c")].figures == {"peaking_db": [11.0]}


def test_table_only_with_a_missing_folder_fails(tmp_path):
    (tmp_path / "run").mkdir()
    crossed.save([crossed.Outcome("pi", "ss_0c", status=0, figures={"inl_deg": [2.0]})],
                 tmp_path / "run" / "results.json")
    status = crossed.main(["--out", str(tmp_path / "run"), "--table-only", "--also",
                           str(tmp_path / "nothing"), "--doc", str(tmp_path / "table.md"),
                           "--command", "x", "--commit", "y", "--date", "z"])
    assert status == 2 and not (tmp_path / "table.md").exists()
