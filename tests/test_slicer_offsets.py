import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "slicer_offsets", Path(__file__).resolve().parent.parent / "scripts" / "slicer_offsets.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

# a table of 2 mV a code: code k trips at 2k mV
TABLE = np.arange(-63, 64) * 2e-3
ZERO = {name: 0 for name in sweep.SLICERS}
CLEAR = {name: False for name in ("no_signal", "fail", "trim_sat")}


def test_best_code_cancels_the_offset_with_its_sign():
    assert sweep.best_code(TABLE, 44.6) == -22       # -44 mV is the nearest to -44.6
    assert sweep.best_code(TABLE, -44.6) == 22
    assert sweep.best_code(TABLE, 114.0) == -57
    assert sweep.best_code(TABLE, 0.0) == 0


def test_best_code_refuses_a_short_or_broken_table():
    with pytest.raises(sweep.SweepError):
        sweep.best_code(TABLE[:-1], 10.0)
    broken = TABLE.copy()
    broken[5] = np.nan
    with pytest.raises(sweep.SweepError):
        sweep.best_code(broken, 10.0)


def test_verdict_passes_within_one_step_only():
    best = dict(ZERO, ee=-22)
    assert sweep.verdict(True, CLEAR, dict(ZERO, ee=-21, de=1), best, [0, 0, 0, 0]) == []
    assert sweep.verdict(True, CLEAR, dict(ZERO, ee=-20), best, [0, 0, 0, 0]) == ["ee trim -20 against -22"]
    # the sign of a trim is checked, not its size alone
    assert sweep.verdict(True, CLEAR, dict(ZERO, ee=22), best, [0, 0, 0, 0]) == ["ee trim 22 against -22"]


def test_verdict_names_every_failure():
    flags = dict(CLEAR, no_signal=True)
    reasons = sweep.verdict(False, flags, ZERO, ZERO, [0, 0, 1, 0])
    assert reasons == ["not trained", "flag no_signal", "trim_sat"]


def test_verdict_refuses_a_result_without_trims():
    trims = dict(ZERO)
    del trims["eo"]
    with pytest.raises(sweep.SweepError):
        sweep.verdict(True, CLEAR, trims, ZERO, [0, 0, 0, 0])
    with pytest.raises(sweep.SweepError):
        sweep.verdict(True, CLEAR, ZERO, ZERO, [0, 0, 0])


def test_table_marks_a_miss():
    rows = [{"case": ("ss", "long", "ee", 45.0), "word_clocks": 89240, "trims": dict(ZERO, ee=-12),
             "best": dict(ZERO, ee=-12), "reasons": []},
            {"case": ("tt", "short", "eo", -114.0), "word_clocks": 300000, "trims": ZERO,
             "best": dict(ZERO, eo=30), "reasons": ["not trained"]}]
    lines = sweep.table(rows)
    assert lines[2].endswith("| trained |") and "| +45 mV |" in lines[2] and "16 dB" in lines[2]
    assert "MISS: not trained" in lines[3] and "| -114 mV |" in lines[3] and "5 dB" in lines[3]
