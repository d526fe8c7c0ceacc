import importlib.util
from pathlib import Path

import pytest

from model import train

SPEC = importlib.util.spec_from_file_location(
    "slicer_offsets", Path(__file__).resolve().parent.parent / "scripts" / "slicer_offsets.py")
sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sweep)

ZERO = {name: 0 for name in sweep.SLICERS}


def details(trims, **raised):
    flags = {name: False for name in train.STATUS_BITS}
    flags.update(trained=True, locked=True)
    flags.update(raised)
    return {"flags": flags, "trims": dict(trims), "word_clocks": 88536}


def test_verdict_passes_within_one_step_only():
    best = dict(ZERO, ee=-22)
    assert sweep.verdict(details(dict(ZERO, ee=-21, de=1)), best) == []
    assert sweep.verdict(details(dict(ZERO, ee=-20)), best) == ["ee trim -20 against -22"]
    # the sign of a trim is checked, not its size alone
    assert sweep.verdict(details(dict(ZERO, ee=22)), best) == ["ee trim 22 against -22"]


def test_verdict_names_the_logic_failures():
    reasons = sweep.verdict(details(ZERO, trained=False, no_signal=True, trim_sat=True), ZERO)
    assert reasons == ["no_signal", "trim_sat", "not trained"]


def test_verdict_refuses_a_result_without_trims_or_flags():
    trims = dict(ZERO)
    del trims["eo"]
    with pytest.raises(sweep.SweepError):
        sweep.verdict(details(trims), ZERO)
    broken = details(ZERO)
    del broken["flags"]
    with pytest.raises(sweep.SweepError):
        sweep.verdict(broken, ZERO)


def test_table_marks_a_miss():
    rows = [{"case": ("ss", "long", "ee", 45.0), "word_clocks": 89240, "trims": dict(ZERO, ee=-12),
             "best": dict(ZERO, ee=-12), "reasons": []},
            {"case": ("tt", "short", "eo", -114.0), "word_clocks": 300000, "trims": ZERO,
             "best": dict(ZERO, eo=30), "reasons": ["not trained"]}]
    lines = sweep.table(rows)
    assert lines[2].endswith("| trained |") and "| +45 mV |" in lines[2] and "16 dB" in lines[2]
    assert "MISS: not trained" in lines[3] and "| -114 mV |" in lines[3] and "5 dB" in lines[3]
