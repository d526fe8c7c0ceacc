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


def test_annotation_floor():
    assert flow.annotated_floor(text("power_training.rpt"), "training") == pytest.approx(1.0)
    with pytest.raises(flow.BenchError, match="0.2% of the pins, under the 95% floor"):
        flow.annotated_floor(text("power_partial.rpt"), "locked")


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


# CONSTRAINTS BEFORE THE FLOW

CONSTRAINTS = """create_clock -name clk_1g5 -period 666.667 [get_ports clk_1g5]
create_generated_clock -name clk_word -source [get_ports clk_1g5] -divide_by 2 [rx_word_clock_pin]
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
"""


def test_constraints_known_answer():
    figures = flow.constraint_figures(CONSTRAINTS)
    assert figures == pytest.approx({"derate_pct": 5.0, "period_clk_1g5_ps": 666.667,
                                     "uncertainty_setup_ps": 10.0, "uncertainty_hold_ps": 5.0})
    assert flow.easier_than_required(figures) == []


def test_constraints_of_the_flow_meet_the_specification():
    figures = flow.constraint_figures((flow.FLOW / "constraint.sdc").read_text())
    assert flow.easier_than_required(figures) == []


def test_constraints_as_written_back_by_the_flow():
    sdc = ("create_clock -name clk_1g5 -period 666.6670 [get_ports {clk_1g5}]\n"
           "set_clock_uncertainty -setup 10.0000 clk_1g5\n"
           "set_clock_uncertainty -hold 5.0000 clk_1g5\n"
           "set_clock_uncertainty -setup 12.0000 clk_word\n"
           "set_clock_uncertainty -hold 4.0000 [get_clocks {clk_word}]\n"
           "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    figures = flow.constraint_figures(sdc)
    assert figures["period_clk_1g5_ps"] == pytest.approx(666.667)
    assert figures["uncertainty_setup_ps"] == pytest.approx(10.0)
    assert figures["uncertainty_hold_ps"] == pytest.approx(4.0)
    assert flow.easier_than_required(figures) == ["hold uncertainty 4 ps is under 5 ps"]


def test_constraints_swapped_early_and_late():
    sdc = CONSTRAINTS.replace("-early 0.95", "-early 1.05").replace("-late 1.05", "-late 0.95")
    figures = flow.constraint_figures(sdc)
    assert figures["derate_pct"] == pytest.approx(-5.0)
    assert any("derate -5%" in reason for reason in flow.easier_than_required(figures))


def test_constraints_planted_early_derate():
    figures = flow.constraint_figures(CONSTRAINTS.replace("-early 0.95", "-early 1.05"))
    assert figures["derate_pct"] == pytest.approx(-5.0)
    assert len(flow.easier_than_required(figures)) == 1


def test_constraints_easier_period_and_uncertainty():
    sdc = CONSTRAINTS.replace("666.667", "700").replace("-hold 5", "-hold 2.5")
    reasons = flow.easier_than_required(flow.constraint_figures(sdc))
    assert len(reasons) == 2
    assert "clk_1g5 period 700 ps" in reasons[0]
    assert "hold uncertainty 2.5 ps" in reasons[1]


def test_constraints_without_uncertainty_are_easier():
    sdc = "\n".join(line for line in CONSTRAINTS.splitlines() if "uncertainty" not in line)
    reasons = flow.easier_than_required(flow.constraint_figures(sdc))
    assert [reason.split()[0] for reason in reasons] == ["setup", "hold"]


@pytest.mark.parametrize("line, match", [
    ("set_timing_derate -early 0,95", "unreadable derate"),
    ("set_clock_uncertainty -setup ten [all_clocks]", "unreadable line"),
    ("create_clock -name clk_1g5 -period [get_ports clk_1g5]", "unreadable clock"),
])
def test_constraints_garbled_line_fails(line, match):
    with pytest.raises(flow.BenchError, match=match):
        flow.constraint_figures(CONSTRAINTS + line + "\n")


def test_constraints_missing_derate_fails():
    sdc = "\n".join(line for line in CONSTRAINTS.splitlines() if "derate" not in line)
    with pytest.raises(flow.BenchError, match="no early and late"):
        flow.constraint_figures(sdc)


def test_constraints_missing_clock_fails():
    with pytest.raises(flow.BenchError, match="no clock clk_1g5"):
        flow.constraint_figures(CONSTRAINTS.replace("-name clk_1g5", "-name clk_fast"))


# REGISTERS

NETLIST = """module rx_logic (clk_1g5);
 DFFASRHQNx1_ASAP7_75t_L \\trim.step[0]$_DFF_PN0_  (.CLK(clknet_0_clk_trim),
    .D(_01_),
    .QN(_02_));
 DFFHQNx2_ASAP7_75t_L \\cdr.vote[1]$_DFF_P_  (.CLK(clknet_1_clk),
    .QN(_03_));
 ICGx2_ASAP7_75t_L \\trim_gate.gate  (.CLK(clknet_0_clk_word),
    .ENA(_04_),
    .GCLK(clk_trim));
 AND2x2_ASAP7_75t_L _05_ (.A(_01_),
    .B(_02_),
    .Y(_06_));
 TAPCELL_ASAP7_75t_L TAP_1 ();
endmodule
"""


def test_register_count_known_answer():
    assert flow.register_count(NETLIST) == (2, 1)


def test_register_count_empty_netlist_fails():
    with pytest.raises(flow.BenchError, match="no cell instances"):
        flow.register_count("module rx_logic (clk_1g5);\nendmodule\n")


def test_easier_constraints_stop_before_the_flow_with_their_figures(tmp_path, monkeypatch, capsys):
    sdc = (flow.FLOW / "constraint.sdc").read_text().replace(
        "set_timing_derate -early 0.95", "set_timing_derate -early 1.05")
    folder = tmp_path / "flow"
    folder.mkdir()
    (folder / "constraint.sdc").write_text(sdc)
    monkeypatch.setattr(flow, "FLOW", folder)

    def no_flow(*_, **__):
        raise AssertionError("the flow ran on easier constraints")

    monkeypatch.setattr(flow, "run", no_flow)
    monkeypatch.setattr("sys.argv", ["flow.py", "--work", str(tmp_path / "work")])
    assert flow.main() == 0
    printed = capsys.readouterr()
    assert "derate_pct = -5" in printed.out.splitlines()
    assert "route_violations" not in printed.out
    assert "easier than the specification" in printed.err


def test_missing_constraints_fail_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "FLOW", tmp_path)
    monkeypatch.setattr("sys.argv", ["flow.py", "--work", str(tmp_path / "work")])
    assert flow.main() == 1
