#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
RESULTS = Path("results/asap7/rx_logic/base")
REPORTS = Path("reports/asap7/rx_logic/base")
LOGS = Path("logs/asap7/rx_logic/base")
STDCELL_MODELS = ("AO", "INVBUF", "OA", "SIMPLE")

# 12 Gb/s over the two half-rate streams
BIT_RATE_GBPS = 12.0

# The constraints may be no easier than these (ps and %).
REQUIRED_DERATE_PCT = 5.0
REQUIRED_PERIOD_PS = {"clk_1g5": 666.667}
REQUIRED_UNCERTAINTY_PS = {"setup": 10.0, "hold": 5.0}

# Pins annotated from the VCD, as a fraction of every pin, below which the power is not taken.
ANNOTATED_FLOOR = 0.95


class BenchError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    return path.read_text(errors="replace")


# REPORT PARSERS

def route_violations(drc_report, route_log):
    """Violations left by the detailed router: its DRC report, checked against its log."""
    report = read_text(drc_report)
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations\s*=\s*(\S+)", read_text(route_log))
    if not counts:
        raise BenchError(f"no violation count in {route_log}")
    try:
        logged = int(counts[-1].rstrip("."))
    except ValueError:
        raise BenchError(f"unreadable violation count '{counts[-1]}' in {route_log}") from None
    if report.strip() and not listed:
        raise BenchError(f"{drc_report} is not empty but lists no violation type")
    if listed != logged:
        raise BenchError(f"{drc_report} lists {listed} violations, the router's log ends on {logged}")
    return listed


def derate_pct(sdc_text):
    """The smaller of the early and late derates the SDC sets, in percent."""
    early, late = [], []
    for line in sdc_text.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue
        words = line.split()
        values = [word for word in words[1:] if not word.startswith("-")]
        try:
            value = float(values[0])
        except (IndexError, ValueError):
            raise BenchError(f"unreadable derate line: {line.strip()}") from None
        if "-early" in words:
            early.append(1.0 - value)
        elif "-late" in words:
            late.append(value - 1.0)
        else:
            raise BenchError(f"derate without -early or -late: {line.strip()}")
    if not early or not late:
        raise BenchError("the SDC sets no early and late derate")
    return round(100.0 * min(early + late), 6)


def sdc_commands(sdc_text, command):
    """The words of every line that starts with command, continuation lines joined."""
    found = []
    for line in sdc_text.replace("\\\n", " ").splitlines():
        words = line.split()
        if words and words[0] == command:
            found.append(words)
    return found


OPTIONS_WITH_ARGUMENT = {"-from", "-to", "-rise_from", "-fall_from", "-rise_to", "-fall_to"}


def sdc_number(words):
    """The first value of a command that is not an option, an option's argument or an object."""
    values = [word for before, word in zip(words, words[1:])
              if before not in OPTIONS_WITH_ARGUMENT and not word.startswith(("-", "[", "{"))]
    try:
        value = float(values[0])
    except (IndexError, ValueError):
        raise BenchError(f"unreadable line: {' '.join(words)}") from None
    if not math.isfinite(value):
        raise BenchError(f"unreadable line: {' '.join(words)}")
    return value


def clock_periods_ps(sdc_text):
    """Period of every clock the SDC creates, by name."""
    periods = {}
    for words in sdc_commands(sdc_text, "create_clock"):
        try:
            name = words[words.index("-name") + 1]
            period = float(words[words.index("-period") + 1])
        except (ValueError, IndexError):
            raise BenchError(f"unreadable clock line: {' '.join(words)}") from None
        if not math.isfinite(period) or period <= 0:
            raise BenchError(f"unreadable clock line: {' '.join(words)}")
        periods[name.strip("{}")] = period
    return periods


def clock_uncertainty_ps(sdc_text):
    """The smallest setup and hold uncertainty the SDC sets; 0 where it sets none."""
    found = {"setup": [], "hold": []}
    for words in sdc_commands(sdc_text, "set_clock_uncertainty"):
        value = sdc_number(words)
        checks = [check for check in found if f"-{check}" in words] or list(found)
        for check in checks:
            found[check].append(value)
    return {check: min(values, default=0.0) for check, values in found.items()}


def constraint_figures(sdc_text):
    """Derate, clock periods and uncertainties of a constraint file."""
    periods = clock_periods_ps(sdc_text)
    uncertainty = clock_uncertainty_ps(sdc_text)
    figures = {"derate_pct": derate_pct(sdc_text)}
    for name in REQUIRED_PERIOD_PS:
        if name not in periods:
            raise BenchError(f"the SDC creates no clock {name}")
        figures[f"period_{name}_ps"] = periods[name]
    for check in REQUIRED_UNCERTAINTY_PS:
        figures[f"uncertainty_{check}_ps"] = uncertainty[check]
    return figures


def easier_than_required(figures):
    """Every figure of the constraints that is easier than the specification's."""
    easier = []
    if figures["derate_pct"] < REQUIRED_DERATE_PCT:
        easier.append(f"derate {figures['derate_pct']:g}% is under {REQUIRED_DERATE_PCT:g}%")
    for name, required in REQUIRED_PERIOD_PS.items():
        period = figures[f"period_{name}_ps"]
        if period > required + 1e-6:
            easier.append(f"{name} period {period:g} ps is longer than {required:g} ps")
    for check, required in REQUIRED_UNCERTAINTY_PS.items():
        value = figures[f"uncertainty_{check}_ps"]
        if value < required:
            easier.append(f"{check} uncertainty {value:g} ps is under {required:g} ps")
    return easier


UNIT_SCALE = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


def time_unit_ns(text):
    match = re.search(r"^\s*time\s+1(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("no time unit in the timing report")
    return UNIT_SCALE[match.group(1)]


def section(text, name):
    """The lines after '== name' up to the next marker."""
    match = re.search(rf"^== {re.escape(name)}\s*$(.*?)(?=^== |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"no '{name}' section in the report")
    return match.group(1)


def worst_slack_ns(text, check):
    """Worst slack of one check ('setup' or 'hold') in ns; the lowest if several are printed."""
    values = []
    for line in section(text, check).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*worst slack(?:\s+(?:max|min))?\s+(\S+)\s*", line)
        if not match:
            raise BenchError(f"unreadable {check} slack line: {line.strip()}")
        try:
            value = float(match.group(1))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"unreadable {check} slack line: {line.strip()}")
        values.append(value)
    if not values:
        raise BenchError(f"no {check} slack in the report")
    return min(values) * time_unit_ns(text)


def design_area_um2(text):
    match = re.search(r"^Design area\s+([\d.]+)\s+um\^2", section(text, "area"), re.MULTILINE)
    if not match:
        raise BenchError("no design area in the report")
    return float(match.group(1))


def cell_count(text):
    """Cells of the netlist: every instance less fill, tap and end caps."""
    body = section(text, "area")
    total = re.search(r"^\s*Total\s+(\d+)\s", body, re.MULTILINE)
    if not total:
        raise BenchError("no total in the cell usage report")
    physical = 0
    for name in ("Fill cell", "Tap cell", "Endcap cell"):
        row = re.search(rf"^\s*{name}\s+(\d+)\s", body, re.MULTILINE)
        if row:
            physical += int(row.group(1))
    return int(total.group(1)) - physical


POWER_SCALE = {"W": 1e3, "mW": 1.0, "uW": 1e-3, "nW": 1e-6}


def total_power_mw(text):
    """Total power from report_power, whose values are in watts."""
    rows = [line for line in section(text, "power").splitlines() if line.strip().startswith("Total")]
    if len(rows) != 1:
        raise BenchError(f"{len(rows)} total rows in the power report, one expected")
    words = rows[0].split()
    try:
        values = [float(word) for word in words[1:5]]
    except ValueError:
        raise BenchError(f"unreadable power total: {rows[0].strip()}") from None
    if len(values) != 4 or not all(math.isfinite(value) for value in values):
        raise BenchError(f"unreadable power total: {rows[0].strip()}")
    return values[3] * POWER_SCALE["W"]


def annotated_fraction(text):
    """Pins annotated from the VCD over every pin, from report_activity_annotation."""
    rows = dict(re.findall(r"^\s*(\w+)\s+(\d+)\s*$", section(text, "annotation"), re.MULTILINE))
    if "vcd" not in rows or "unannotated" not in rows:
        raise BenchError("no vcd and unannotated counts in the activity annotation report")
    pins = sum(int(count) for count in rows.values())
    if pins == 0:
        raise BenchError("the activity annotation report counts no pins")
    return int(rows["vcd"]) / pins


def register_count(netlist):
    """Flip-flops and latches of a netlist, and its clock gates."""
    masters = re.findall(r"^\s*([A-Za-z]\w*_ASAP7_75t_\w+)\s+\S+\s*\(", netlist, re.MULTILINE)
    if not masters:
        raise BenchError("the netlist has no cell instances")
    registers = sum(1 for master in masters if re.match(r"(ASYNC_)?DFF|DHL|DLL|SDF", master))
    gates = sum(1 for master in masters if master.startswith("ICG"))
    return registers, gates


def annotated_floor(text, mode):
    """The annotated fraction, which must reach the floor for the power to count."""
    fraction = annotated_fraction(text)
    if fraction < ANNOTATED_FLOOR:
        raise BenchError(f"the {mode} VCD annotates {100 * fraction:.1f}% of the pins, "
                         f"under the {100 * ANNOTATED_FLOOR:g}% floor")
    return fraction


def flow_seconds(text):
    match = re.search(r"^flow_seconds = (\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("no flow_seconds line")
    return int(match.group(1))


# RUNNERS

def run(command, log, env=None, cwd=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-12:]
        raise BenchError(f"{command[0]} failed ({done.returncode}); the end of {log}:\n" + "\n".join(tail))


def flow_variable(name):
    done = subprocess.run(
        ["make", "--no-print-directory", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         "WORK_HOME=/nonexistent", f"print-{name}"],
        capture_output=True, text=True)
    match = re.search(rf"^{name}: (.*)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or not match or not match.group(1).split():
        raise BenchError(f"the flow gives no {name}")
    return match.group(1).strip()


def openroad(script, work, name, variables):
    env = dict(os.environ, PLATFORM_DIR=str(FLOW_HOME / "platforms" / "asap7"), **variables)
    log = work / f"{name}.log"
    run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)], log, env=env)
    return log.read_text(errors="replace")


def activity(work, mode, settle, window):
    """A gate-level simulation of the routed netlist in one mode; returns its VCD."""
    models = FLOW_HOME / "platforms" / "asap7" / "verilog" / "stdcell"
    cells = [next(models.glob(f"asap7sc7p5t_{group}_RVT_TT_*.v")) for group in STDCELL_MODELS]
    binary = work / "power_tb.vvp"
    if not binary.exists():
        # The platform has functional models of its RVT cells only, and a cell's
        # function does not depend on its threshold, so the LVT netlist is
        # simulated under the RVT names.
        netlist = work / "6_final_rvt_names.v"
        netlist.write_text(read_text(work / RESULTS / "6_final.v").replace("_ASAP7_75t_L", "_ASAP7_75t_R"))
        run(["iverilog", "-g2012", "-o", str(binary), str(FLOW / "power_tb.sv"), str(FLOW / "power_cells.v"),
             str(netlist), *map(str, cells)], work / "power_tb_build.log")
    vcd = work / f"activity_{mode}.vcd"
    run(["vvp", "-n", str(binary), f"+mode={mode}", f"+settle={settle}", f"+window={window}", f"+vcd={vcd}"],
        work / f"power_tb_{mode}.log")
    if not vcd.is_file():
        raise BenchError(f"the {mode} simulation left no {vcd}")
    return vcd


def main():
    parser = argparse.ArgumentParser(description="the logic's stock OpenROAD flow on asap7, its timing and power")
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--reuse", action="store_true", help="judge the flow already in the run folder")
    parser.add_argument("--cores", type=int, default=1, help="threads of the flow's placement and routing")
    # The training opens with a signal detect of 1,042 word clocks, so the window
    # starts in the trim, the busiest engine, on the first slicer's search votes.
    parser.add_argument("--settle", type=int, default=2000, help="word clocks before the activity window")
    parser.add_argument("--window", type=int, default=1000, help="word clocks of activity in each mode")
    args = parser.parse_args()
    work = (args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        # The constraints are judged before anything is placed, so that easier ones
        # fail in seconds instead of after a whole flow.
        constraints = constraint_figures(read_text(FLOW / "constraint.sdc"))
        easier = easier_than_required(constraints)
        # The bench then stops with exit status 0, because signoff reads no figure of a
        # command that fails. The easier figure fails its own row, and every figure
        # of the flow is missing, so those rows fail as not measured.
        if easier:
            for name, value in constraints.items():
                print(f"{name} = {value:g}")
            print("flow bench: flow/constraint.sdc is easier than the specification, so no flow "
                  "was run: " + "; ".join(easier), file=sys.stderr)
            return 0

        if not args.reuse:
            for folder in ("results", "reports", "logs", "objects"):
                shutil.rmtree(work / folder, ignore_errors=True)
            (work / "power_tb.vvp").unlink(missing_ok=True)
            start = time.monotonic()
            run(["bash", str(FLOW / "run.sh"), str(work)], work / "flow_run.log",
                env=dict(os.environ, NUM_CORES=str(args.cores)))
            seconds = round(time.monotonic() - start)
        else:
            seconds = flow_seconds(read_text(work / "flow_time.txt"))

        results = work / RESULTS
        for name in ("6_final.odb", "6_final.spef", "6_final.sdc", "6_final.v"):
            read_text(results / name)
        violations = route_violations(work / REPORTS / "5_route_drc.rpt", work / LOGS / "5_2_route.log")
        routed = constraint_figures(read_text(results / "6_final.sdc"))
        registers, clock_gates = register_count(read_text(results / "6_final.v"))

        slacks = {}
        for corner, libraries in (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES")):
            report = openroad(FLOW / "timing.tcl", work, f"timing_{corner}",
                              {"RX_LIBS": flow_variable(libraries), "RX_RESULTS": str(results)})
            slacks[corner] = (worst_slack_ns(report, "setup"), worst_slack_ns(report, "hold"))
            if corner == "slow":
                area, cells = design_area_um2(report), cell_count(report)

        power = {}
        typical = flow_variable("TC_NLDM_LIB_FILES")
        for mode in ("training", "locked"):
            vcd = activity(work, mode, args.settle, args.window)
            report = openroad(FLOW / "power.tcl", work, f"power_{mode}",
                              {"RX_LIBS": typical, "RX_RESULTS": str(results),
                               "RX_VCD": str(vcd), "RX_SCOPE": "power_tb/dut"})
            power[mode] = (total_power_mw(report), annotated_floor(report, mode))
            vcd.unlink()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name, value in routed.items():
        print(f"{name} = {value:g}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"area_um2 = {area:.2f}")
    print(f"cell_count = {cells}")
    print(f"register_count = {registers}")
    print(f"clock_gate_count = {clock_gates}")
    print(f"flow_seconds = {seconds}")
    for mode in ("training", "locked"):
        milliwatts, annotated = power[mode]
        print(f"power_{mode}_tt_mw = {milliwatts:.4f}")
        print(f"energy_{mode}_pj_per_bit = {milliwatts / BIT_RATE_GBPS:.5f}")
        print(f"activity_annotated_{mode}_pct = {100 * annotated:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
