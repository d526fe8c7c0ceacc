import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
RUN = "test report (commit 0000000 on 2000-01-01)"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load("datasheet", ROOT / "scripts" / "datasheet.py")
plot_eye = load("plot_eye", ROOT / "benches" / "plot_eye.py")
plot_inl = load("plot_inl", ROOT / "benches" / "plot_inl.py")


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def render(folder, run=RUN):
    return datasheet.render(run, folder / "report.json", folder / "spec", folder / "datasheet.md",
                            configs=[folder / "rows.toml"], plots=folder / "plots")


def spec_line(text, row):
    found = [line for line in text.splitlines() if line.startswith(f"| {row} |")]
    assert len(found) == 1, row
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# SPECIFICATION

def test_margin_sign_follows_the_limit_side(case):
    text = render(case)
    assert spec_line(text, "summer_eye_height")[3:6] == ["101.55 mVppd", "ss", "+61.55"]
    assert spec_line(text, "energy")[3:6] == ["0.5605 pJ/bit", "tt", "+1.04"]
    assert spec_line(text, "delay_step_max")[3:6] == ["6.21 ps", "ss", "-0.21"]
    assert spec_line(text, "summer_eye_height_wire2x")[3:6] == ["30 mVppd", "ss wscale=2", "-10"]
    assert spec_line(text, "interpolator_codes")[5] == "-1"


def test_margin_of_each_side():
    low, high, both = {"min": 40}, {"max": 6}, {"min": 64, "max": 64}
    assert datasheet.margin(low, 100.0) == pytest.approx(60.0)
    assert datasheet.margin(low, 30.0) == pytest.approx(-10.0)
    assert datasheet.margin(high, 4.0) == pytest.approx(2.0)
    assert datasheet.margin(high, 7.0) == pytest.approx(-1.0)
    assert datasheet.margin(both, 65.0) == pytest.approx(-1.0)
    assert datasheet.margin(both, 63.0) == pytest.approx(-1.0)
    assert datasheet.margin({}, 5.0) is None


def test_worst_corner_is_picked_in_either_order(case):
    text = render(case)
    assert spec_line(text, "summer_dac_margin")[3:6] == ["-57.7 mV", "ss", "-87.7"]
    values = case / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    swapped = [line.replace("ss,-57.7", "ss,-3.6") if line.startswith("summer_dac_margin,ss")
               else line.replace("ff,-3.6", "ff,-57.7") if line.startswith("summer_dac_margin,ff")
               else line for line in lines]
    values.write_text("\n".join(swapped) + "\n")
    assert spec_line(render(case), "summer_dac_margin")[3:6] == ["-57.7 mV", "ff", "-87.7"]


def test_status_source_and_pending_rows(case):
    text = render(case)
    assert spec_line(text, "prbs_tt")[-2:] == ["transistors", "pass"]
    assert spec_line(text, "delay_step_max")[-1] == "miss"
    assert spec_line(text, "summer_dac_margin")[-1] == "pending"
    assert spec_line(text, "stat_eye_height_long")[-2] == "model"
    assert spec_line(text, "logic_bench")[-2] == "logic on the model"
    assert spec_line(text, "ctle_peaking")[-1] == "stretch, met"
    flow = spec_line(text, "flow_route")
    assert flow[3] == "not run" and flow[-2:] == ["flow", "pending, not run"]
    assert "| 0 |" not in "\n".join(line for line in text.splitlines() if "flow_route" in line)


def test_a_missing_report_fails(case, capsys):
    (case / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no signoff report"):
        render(case)
    assert datasheet.main(["--run", RUN, "--report", str(case / "report.json"),
                           "--spec", str(case / "spec"), "--config", str(case / "rows.toml"),
                           "--plots", str(case / "plots"), "--out", str(case / "out.md")]) == 1
    assert "no signoff report" in capsys.readouterr().err
    assert not (case / "out.md").exists()


def test_a_garbled_value_fails(case):
    values = case / "spec" / "values.csv"
    values.write_text(values.read_text().replace("energy,tt,0.5605", "energy,tt,0.56O5"))
    with pytest.raises(datasheet.DatasheetError, match="unreadable value"):
        render(case)


def test_a_garbled_report_fails(case):
    (case / "report.json").write_text('{"verdict": "FAIL", "checks": {}}')
    with pytest.raises(datasheet.DatasheetError, match="unreadable signoff report"):
        render(case)


def test_a_row_the_report_lacks_fails(case):
    report = json.loads((case / "report.json").read_text())
    items = report["checks"]["spec"]["items"]
    report["checks"]["spec"]["items"] = [item for item in items if item["name"] != "prbs_tt"]
    (case / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="prbs_tt is not in the report"):
        render(case)


def test_a_passed_row_without_a_value_fails(case):
    values = case / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("logic_bench,")))
    with pytest.raises(datasheet.DatasheetError, match="logic_bench passed with no value"):
        render(case)


def test_the_run_must_name_commit_and_date(case):
    with pytest.raises(datasheet.DatasheetError, match="commit and its date"):
        render(case, run="CI run")


def test_a_missing_plot_fails(case):
    (case / "plots" / "pi_inl_ss.png").unlink()
    with pytest.raises(datasheet.DatasheetError, match="pi_inl_ss.png"):
        render(case)


# ENERGY

def test_energy_groups_from_the_lane_meters(case):
    text = render(case)
    assert "| front end | rx_term, ctle_stage1, ctle_stage2, delay_buf | 0.2800 | 50.0% |" in text
    assert "| bias | bias and the 20 uA reference | 0.0105 | 1.9% |" in text
    log = case / "spec" / "lane16" / "tt" / "command.log"
    log.write_text(log.read_text().replace("energy_pi_pj_per_bit = 0.12\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="no energy_pi_pj_per_bit"):
        render(case)
    log.unlink()
    with pytest.raises(datasheet.DatasheetError, match="no lane16 log"):
        render(case)


def test_flow_energy_not_run_printed_or_garbled(tmp_path):
    assert "not in this run" in datasheet.flow_energy(tmp_path)[0]
    log = tmp_path / "flow" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("route_violations = 0\npower_locked_mw = 1.2\n")
    lines = datasheet.flow_energy(tmp_path)
    assert any("0.1 pJ/bit at 12 Gb/s in the locked mode" in line for line in lines)
    log.write_text("route_violations = 0\n")
    with pytest.raises(datasheet.DatasheetError, match="no power or energy"):
        datasheet.flow_energy(tmp_path)
    log.write_text("power_locked_mw = nan mW\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_energy(tmp_path)


# PINS, REGISTERS, TRAINING

RTL = {name: (ROOT / "rtl" / f"{name}.sv").read_text() for name in ("rx_logic", "rx_regs", "rx_seq")}


def test_ports_and_widths_from_the_rtl():
    ports = {name: (direction, width) for name, direction, _, width in
             datasheet.module_ports(RTL["rx_logic"], "rx_logic")}
    assert ports["thde"] == ("output", 7)
    assert ports["reg_addr"] == ("input", 6)
    assert ports["word"] == ("output", 16)
    assert ports["rst_n"] == ("input", 1)


def test_register_fields_from_the_rtl():
    registers = {name: (address, access, read, written) for name, address, access, read, written
                 in datasheet.register_map(RTL["rx_regs"], RTL["rx_seq"])}
    address, access, read, written = registers["CONTROL"]
    assert (address, access) == ("0x00", "rw")
    assert (0, 0, "start") in written and (5, 5, "clear_counters") in written
    assert (1, 1, "freeze") in read and not any(name == "start" for *_, name in read)
    status = {low: name for _, low, name in registers["STATUS"][2]}
    assert status[0] == "locked" and status[1] == "trained" and status[13] == "train_timeout"
    assert status[15] == "prbs_locked_order31"
    codes = {name: (high, low) for high, low, name in registers["CODES"][2]}
    assert codes == {"ctle": (1, 0), "delay": (4, 2), "tap": (9, 5), "dlev": (15, 10)}
    assert registers["MANUAL_TH"][0] == "0x18 to 0x1B"
    assert registers["TRAIN_TIME_HI"][2] == [(15, 0, "train_time[31:16]")]


def test_a_register_read_of_the_wrong_width_fails():
    broken = RTL["rx_regs"].replace("{11'd0, prbs_order31", "{10'd0, prbs_order31")
    with pytest.raises(datasheet.DatasheetError, match="15 bits"):
        datasheet.register_map(broken, RTL["rx_seq"])


def test_descriptions_must_match_the_ports():
    descriptions = datasheet.read_toml(datasheet.DESCRIPTIONS, "descriptions")
    pins = dict(descriptions["pins"])
    del pins["locked"]
    with pytest.raises(datasheet.DatasheetError, match="undescribed locked"):
        datasheet.pins_table(RTL["rx_logic"], pins)
    registers = dict(descriptions["registers"], SPARE="none")
    with pytest.raises(datasheet.DatasheetError, match="unknown SPARE"):
        datasheet.registers_table(RTL["rx_regs"], RTL["rx_seq"], registers)


def test_training_takes_the_time_outs_from_the_sequencer():
    text = datasheet.training_section("lock {LOCK_TIMEOUT}, states {STATES}", RTL["rx_seq"])
    assert text.startswith("lock 16,384, states 0 IDLE, 1 TRIM")
    with pytest.raises(datasheet.DatasheetError, match="NO_SUCH"):
        datasheet.training_section("{NO_SUCH}", RTL["rx_seq"])


# INCLUDED DOCUMENTS

def test_review_status_follows_the_pending_keys():
    text = datasheet.review_section(
        "Review\n\n.. list-table::\n   :header-rows: 1\n\n"
        "   * - ID\n     - Severity\n     - Covering test or run\n"
        "   * - DR1\n     - high\n     - Case ``one``. Pending: ``open_key``.\n"
        "   * - DR2\n     - low\n     - Case ``two``\n       and more.\n", ["rxlane:open_key"])
    assert "| DR1 | high | open: `open_key` |" in text
    assert "| DR2 | low | covered | Case `two` and more. |" in text


def test_a_pending_line_without_a_reason_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pending_section(["lonely_key"])


# PLOTS

def lane_waves(vdd=0.7):
    """Summer outputs flipping every UI, the even one +100 mV on even bits and the odd
    one +100 mV on odd bits, ckd rising mid even bit and ckdb mid odd bit."""
    ui = 1 / 12e9
    time = np.arange(0, 4e-9, 0.5e-12)
    bit = np.floor(time / ui).astype(int)
    level = np.where(bit % 2 == 0, 0.05, -0.05)
    clock = vdd / 2 + vdd / 2 * np.sin(2 * np.pi * 6e9 * (time - ui / 2))
    waves = {name: np.zeros_like(time) for name in plot_eye.LANE_VECTORS}
    waves["v(xlane.sep)"], waves["v(xlane.sen)"] = 0.5 + level, 0.5 - level
    waves["v(xlane.sop)"], waves["v(xlane.son)"] = 0.5 - level, 0.5 + level
    waves["v(xlane.ckd)"], waves["v(xlane.ckdb)"] = clock, vdd - clock
    return time, waves


def test_eye_traces_sample_each_summer_at_its_clock():
    time, waves = lane_waves()
    offsets = np.array([0.0])
    traces = plot_eye.eye_traces(time, waves, 0.7, 1e-9, offsets)
    assert [colour for colour, _ in traces] == ["tab:blue", "tab:red"]
    for _, samples in traces:
        assert len(samples) > 10
        assert np.allclose(samples, 0.1, atol=1e-3)
    with pytest.raises(plot_eye.measure.MeasurementError):
        plot_eye.eye_traces(time, waves, 0.7, 5e-9, offsets)


def test_eye_plot_reads_every_column_of_lane_txt(tmp_path):
    time, waves = lane_waves()
    columns = []
    for name in plot_eye.LANE_VECTORS:
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "lane.txt", np.column_stack(columns))
    _, read = plot_eye.read_run(tmp_path)
    assert np.allclose(read["v(xlane.ckdb)"], waves["v(xlane.ckdb)"])
    np.savetxt(tmp_path / "lane.txt", np.column_stack(columns[:-2]))
    with pytest.raises(plot_eye.spice.SimulationError):
        plot_eye.read_run(tmp_path)


def test_inl_error_of_a_known_bow(tmp_path):
    codes = np.arange(64)
    period_ps = 1e12 / 6e9
    bow = 3.0 * np.sin(np.pi * codes / 64)                       # degrees, peak 3
    instants = (codes * 360 / 64 + bow) / 360 * period_ps
    np.savetxt(tmp_path / "code_instants_ps.txt", np.column_stack((codes, instants)),
               fmt=["%d", "%.6f"], header="code instant_ps")
    read_codes, read_instants = plot_inl.read_instants(tmp_path)
    error = plot_inl.phase_error(read_instants)
    assert np.all(read_codes == codes)
    assert error.max() == pytest.approx(1.5, abs=0.01)
    assert error[32] > 0 > error[0]
    (tmp_path / "code_instants_ps.txt").write_text("# code instant_ps\n0 1.0\n1 x\n")
    with pytest.raises(plot_inl.pi_bench.BenchError):
        plot_inl.read_instants(tmp_path)


def test_every_signoff_bench_has_a_source():
    import tomllib
    with open(datasheet.ROOT / "signoff" / "rxlane.toml", "rb") as handle:
        benches = [bench["name"] for bench in tomllib.load(handle)["bench"]]
    assert benches and not [name for name in benches if name not in datasheet.SOURCES]
