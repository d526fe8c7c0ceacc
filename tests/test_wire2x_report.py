import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "wire2x_report", Path(__file__).resolve().parent.parent / "scripts" / "wire2x_report.py")
report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(report)

ROWS = {"eye": {"name": "eye", "min": 40}, "eye_wire2x": {"name": "eye_wire2x", "min": 40},
        "inl": {"name": "inl", "max": 15}, "inl_wire2x": {"name": "inl_wire2x", "max": 15}}
PAIRS = (("eye", "eye_wire2x", "Eye"), ("inl", "inl_wire2x", "INL"))


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_margins_of_lower_and_upper_limits():
    assert report.margin(80.0, ROWS["eye"]) == pytest.approx(2.0)
    assert report.margin(20.0, ROWS["eye"]) == pytest.approx(0.5)
    assert report.margin(3.0, ROWS["inl"]) == pytest.approx(5.0)
    assert report.margin(30.0, ROWS["inl"]) == pytest.approx(0.5)
    both = {"name": "codes", "min": 64, "max": 64}
    assert report.margin(64.0, both) == pytest.approx(1.0)
    assert report.margin(65.0, both) == pytest.approx(64 / 65)
    assert report.margin(63.0, both) == pytest.approx(63 / 64)


def test_each_figure_lands_in_its_column(tmp_path):
    path = values_file(tmp_path, ["eye,ss,80,mV,schematic", "eye_wire2x,ss wscale=2,60,mV,schematic",
                                  "inl,ss,3,deg,schematic", "inl_wire2x,ss wscale=2,5,deg,schematic",
                                  "eye,tt,999,mV,schematic"])
    text = report.table(report.read_values(path), ROWS, PAIRS)
    assert "| Eye | mV | 80 | 60 | at least 40 | 2.00 | 1.50 |" in text
    assert "| INL | deg | 3 | 5 | at most 15 | 5.00 | 3.00 |" in text


def test_a_missing_figure_fails(tmp_path):
    path = values_file(tmp_path, ["eye,ss,80,mV,schematic", "inl,ss,3,deg,schematic",
                                  "inl_wire2x,ss wscale=2,5,deg,schematic"])
    with pytest.raises(report.ReportError):
        report.table(report.read_values(path), ROWS, PAIRS)


def test_a_garbled_value_or_file_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.read_values(values_file(tmp_path, ["eye,ss,eighty,mV,schematic"]))
    with pytest.raises(report.ReportError):
        report.read_values(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(report.ReportError):
        report.read_values(bad)


def test_every_pair_names_rows_of_the_configuration():
    root = Path(__file__).resolve().parent.parent
    rows = report.rows_of([root / "signoff" / "rxlane.limits.toml", root / "signoff" / "rxlane.toml"])
    for nominal, doubled, _ in report.PAIRS:
        assert nominal in rows and doubled in rows
