from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_route_violations_clean_report_takes_last_count():
    assert flow.route_violations(CASES / "drc_clean.rpt", CASES / "route_clean.log") == 0


def test_route_violations_counts_listed_violations():
    assert flow.route_violations(CASES / "drc_three.rpt", CASES / "route_three.log") == 3


def test_route_violations_report_and_log_disagree():
    with pytest.raises(flow.BenchError, match="lists 3"):
        flow.route_violations(CASES / "drc_three.rpt", CASES / "route_clean.log")


def test_route_violations_missing_report(tmp_path):
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log")


def test_route_violations_garbled_count():
    with pytest.raises(flow.BenchError, match="unreadable violation count"):
        flow.route_violations(CASES / "drc_clean.rpt", CASES / "route_unfinished.log")


def test_derate_from_sdc():
    assert flow.derate_pct(text("derate.sdc")) == pytest.approx(5.0)


def test_derate_takes_smaller_side():
    assert flow.derate_pct(text("derate_uneven.sdc")) == pytest.approx(3.0)


def test_derate_needs_both_sides():
    with pytest.raises(flow.BenchError, match="no early and late"):
        flow.derate_pct(text("derate_late_only.sdc"))


def test_derate_garbled():
    with pytest.raises(flow.BenchError, match="unreadable derate"):
        flow.derate_pct(text("derate_garbled.sdc"))


def test_early_derate_above_one_is_negative():
    sdc = "set_timing_derate -early 1.0500\nset_timing_derate -late 1.0500\n"
    assert flow.derate_pct(sdc) == pytest.approx(-5.0)


def test_slacks_in_ps_convert_to_ns_and_keep_sign():
    report = text("timing_slow.rpt")
    assert flow.worst_slack_ns(report, "setup") == pytest.approx(-1.459505)
    assert flow.worst_slack_ns(report, "hold") == pytest.approx(0.032762)


@pytest.mark.parametrize("name", ["timing_ns.rpt", "timing_ns_reversed.rpt"])
def test_worst_of_unequal_slacks_either_order(name):
    report = text(name)
    assert flow.worst_slack_ns(report, "setup") == pytest.approx(-0.035)
    assert flow.worst_slack_ns(report, "hold") == pytest.approx(-0.004)


def test_garbled_slack_fails():
    with pytest.raises(flow.BenchError, match="unreadable setup slack"):
        flow.worst_slack_ns(text("timing_garbled.rpt"), "setup")


def test_slack_without_unit_fails():
    with pytest.raises(flow.BenchError, match="no time unit"):
        flow.worst_slack_ns(text("timing_no_unit.rpt"), "setup")


def test_missing_section_fails():
    with pytest.raises(flow.BenchError, match="no 'area' section"):
        flow.design_area_um2(text("timing_garbled.rpt"))


def test_area_and_cells_leave_out_fill_and_taps():
    report = text("timing_slow.rpt")
    assert flow.design_area_um2(report) == pytest.approx(2064.0)
    assert flow.cell_count(report) == 22203 - 4210 - 912


def test_power_total_in_mw():
    report = text("power_training.rpt")
    assert flow.total_power_mw(report) == pytest.approx(1.138694)
    assert flow.annotated_fraction(report) == pytest.approx(1.0)


def test_partial_annotation_fraction():
    assert flow.annotated_fraction(text("power_partial.rpt")) == pytest.approx(147 / 60871)


def test_garbled_power_fails():
    with pytest.raises(flow.BenchError, match="unreadable power total"):
        flow.total_power_mw(text("power_garbled.rpt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="missing report"):
        flow.read_text(tmp_path / "6_final.sdc")


def test_flow_seconds():
    assert flow.flow_seconds("make finished\nflow_seconds = 1234\n") == 1234
    with pytest.raises(flow.BenchError):
        flow.flow_seconds("flow_seconds = soon\n")
