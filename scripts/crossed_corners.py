#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rxlane import corners  # noqa: E402
from rxlane.bench import LANE_BLOCKS  # noqa: E402

CONFIG = ROOT / "signoff" / "rxlane.toml"
LIMITS = ROOT / "signoff" / "rxlane.limits.toml"
DOC = ROOT / "doc" / "crossed_corners.md"


class CrossingError(RuntimeError):
    pass


# CROSSINGS
# Each is a corner of the limits file with some of its conditions moved to the
# other end of the specified range. Wire loads stay at wscale 1, which also
# overrides the doubled-wire-load rows of a signoff bench.

@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    changes: tuple

    def conditions(self, limits=LIMITS):
        entry = corners.corner(self.corner, limits=limits)
        values = {"vdd": entry["vdd"], "temp": entry["temp"], **entry["params"], "wscale": 1}
        values.update(dict(self.changes))
        return values


CROSSINGS = (
    Crossing("ss_0c", "ss", (("temp", 0),)),
    Crossing("ff_85c_0v665", "ff", (("temp", 85), ("vdd", 0.665))),
    Crossing("ss_rc_low", "ss", (("rscale", 0.9), ("cscale", 0.9))),
    Crossing("ff_rc_high", "ff", (("rscale", 1.1), ("cscale", 1.1))),
)


def header(crossing, limits=LIMITS):
    """The corner header of rxlane/corners.py with the crossing's conditions written in."""
    values = crossing.conditions(limits)
    text = corners.header(crossing.corner)
    text = re.sub(r"(?m)^\.temp .*$", f".temp {values['temp']:g}", text)
    for name, value in values.items():
        if name == "temp":
            continue
        line = f".param {name}={value:g}"
        text, count = re.subn(rf"(?m)^\.param {name}=.*$", line, text)
        if count == 0:
            text += line + "\n"
    return text.replace(f"* {crossing.corner}\n", f"* {crossing.name}\n", 1)


# BENCHES
# how: "signoff" runs `signoff sim` on the configuration's bench; "deck" puts the
# crossing's header and the lane's blocks behind a deck's title line; "python"
# runs a Python bench with the header and netlist that signoff would hand it.

@dataclass(frozen=True)
class Bench:
    name: str
    blocks: tuple
    how: str
    cores: int = 1
    path: str = ""
    shown: tuple = ()


BENCHES = (
    Bench("slicer", ("slicer",), "signoff", cores=2,
          shown=("trim_range_mv", "trim_step_mv", "residual_offset_mv", "offset_before_mv")),
    Bench("pi", ("clk_inbuf", "pi", "cml2cmos"), "signoff",
          shown=("codes_per_turn", "inl_deg", "duty_min_pct", "duty_max_pct", "swing_min_vppd")),
    Bench("deser4", ("deser4", "div4"), "python", path="benches/deser4.py",
          shown=("errors_sep16", "errors_sep32", "logic_setup_ps_sep16", "logic_hold_ps_sep16",
                 "flop_setup_ps", "flop_hold_ps", "flop_clk_to_q_ps")),
    Bench("ctle", ("rx_term", "ctle_stage1", "ctle_stage2"), "signoff", cores=2,
          shown=("peaking_db", "tail_margin_min_mv", "compression_max_pct",
                 "delay_tail_margin_min_mv", "summer_main_margin_min_mv", "summer_dac_margin_min_mv")),
    Bench("lane_op", LANE_BLOCKS, "signoff",
          shown=("op_ok", "op_supply_ma", "supply_ma", "word_clock_edges")),
    Bench("delay", ("delay_buf",), "signoff", cores=2,
          shown=("step_min_ps", "step_max_ps", "monotonic", "pulse_step_min_ps",
                 "pulse_step_max_ps", "output_cm_v", "tail_margin_op_mv", "tail_margin_large_mv")),
    Bench("summer_tap", ("summer",), "deck", path="benches/summer_tap.sp",
          shown=("h1_full_mv", "h1_monotonic", "tap_settle_ps", "tap_clock_ps", "cm_code0_v",
                 "main_gain_db", "dac_margin_switching_mv", "fb_cross_rise_frac")),
    Bench("bias_dc", ("bias",), "deck", path="benches/bias_dc.sp",
          shown=("supply_ua", "tail0_spread_pct", "tail1_spread_pct", "tail2_spread_pct")),
    Bench("lane16", LANE_BLOCKS, "signoff", cores=3,
          shown=("errors", "bits", "eye_height_mv", "eye_width_ui", "model_error_pct",
                 "energy_pj_per_bit")),
    Bench("model", LANE_BLOCKS, "signoff", cores=4,
          shown=("eye_height_16db_mv", "eye_width_16db_ui", "eye_height_5db_mv",
                 "eye_width_5db_ui", "errors_16db", "bits_16db", "errors_5db", "bits_5db")),
)


# ROWS

@dataclass(frozen=True)
class Row:
    name: str
    figure: str                # BENCH.NAME, NAME may hold * and ? to take the worst of several
    kind: str                  # locked, project or note
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False
    source: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def pattern(self):
        return self.figure.split(".", 1)[1]

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            text = f"{self.min:g}{unit}" if self.min == self.max else f"{self.min:g} to {self.max:g}{unit}"
        elif self.min is not None:
            text = f"at least {self.min:g}{unit}"
        elif self.max is not None:
            text = f"at most {self.max:g}{unit}"
        else:
            text = "reported"
        return text + " (stretch)" * self.stretch

    def margin(self, value):
        """Distance inside the limit, negative outside; the nearer side where there are two."""
        sides = []
        if self.min is not None:
            sides.append(value - self.min)
        if self.max is not None:
            sides.append(self.max - value)
        return min(sides) if sides else math.inf


# The blocks that signoff does not run have their targets in their own notes.
NOTE_ROWS = (
    Row("deser4_errors", "deser4.errors_sep*", "note", max=0, unit="bits",
        source="Deserialiser note, Results"),
    Row("deser4_bits", "deser4.bits_sep*", "note", min=240, unit="bits",
        source="Deserialiser note, Results"),
    Row("deser4_setup", "deser4.*_setup_ps_sep*", "note", min=0, unit="ps",
        source="Deserialiser note, Results"),
    Row("deser4_hold", "deser4.*_hold_ps_sep*", "note", min=0, unit="ps",
        source="Deserialiser note, Results"),
    Row("summer_h1_monotonic", "summer_tap.h1_monotonic", "note", min=1,
        source="Summer note, Results"),
    Row("summer_tap_settle", "summer_tap.tap_clock_ps", "note", max=41.7, unit="ps",
        source="Slicer note, DFE loop at ss: 0.5 UI from the slicer's clock, the slicer cell in the deck"),
    Row("summer_dac_switching", "summer_tap.dac_margin_switching_mv", "note", min=30, unit="mV",
        source="Summer note, Results: the summer_dac_margin row's 30 mV, fb from the slicer cell"),
    Row("bias_supply_spread", "bias_dc.tail?_spread_pct", "note", max=5, unit="%",
        source="Bias note, Open points: the ±5% budget of the block alone"),
)


def config_rows(config=CONFIG, limits=LIMITS):
    """The [[spec]] rows of the limits file (locked) and of the configuration (project)
    that apply at wscale 1."""
    rows = []
    for path, kind in ((limits, "locked"), (config, "project")):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for entry in table.get("spec", []):
            wscale = entry.get("at", {}).get("wscale", 1)
            if "figure" not in entry or wscale != 1:
                continue
            rows.append(Row(entry["name"], entry["figure"], kind, entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), entry.get("stretch", False)))
    return rows


def rows_for(benches, config=CONFIG, limits=LIMITS):
    names = {bench.name for bench in benches}
    return [row for row in (*config_rows(config, limits), *NOTE_ROWS) if row.bench in names]


# FIGURES

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# Lines of `name = value` in a log that are not figures: signoff's and ngspice's own
NOT_FIGURES = {"corner"}


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_figures(text):
    """Every `name = number` line, as name -> list of values in printed order.

    A line of that shape whose value is no finite number raises CrossingError,
    as the bench printed a figure that can't be judged.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1].lower() in NOT_FIGURES:
            continue
        value = number(match[2])
        if value is None:
            raise CrossingError(f"garbled figure line: {line.strip()!r}")
        figures.setdefault(match[1].lower(), []).append(value)
    return figures


def worst(row, figures):
    """(name, value) of the figure matching the row that lies nearest its limit or
    farthest outside it, or None when nothing matches."""
    found = [(name, value) for name, values in figures.items()
             if fnmatch.fnmatchcase(name, row.pattern.lower()) for value in values]
    if not found:
        return None
    return min(found, key=lambda item: row.margin(item[1]))


@dataclass
class Judgement:
    row: Row
    name: str = ""
    value: float = None

    @property
    def missing(self):
        return self.value is None

    @property
    def holds(self):
        return not self.missing and self.row.margin(self.value) >= 0

    def cell(self):
        if self.missing:
            return "missing"
        text = f"{self.value:.4g}"
        if self.row.min is None and self.row.max is None:
            return text
        return text + ("" if self.holds else " misses")


def judge(rows, figures):
    result = []
    for row in rows:
        found = worst(row, figures)
        result.append(Judgement(row, *found) if found else Judgement(row))
    return result


# RUNS

@dataclass
class Outcome:
    bench: str
    crossing: str
    how: str = ""
    command: str = ""
    status: int = None
    wall_s: float = 0.0
    cpu_s: float = 0.0
    figures: dict = field(default_factory=dict)
    fault: str = ""


def at_options(bench, crossing, limits=LIMITS):
    """signoff's --at options for a crossing, or None where the deck never reads a
    condition that the crossing moves (signoff refuses such a run)."""
    values = crossing.conditions(limits)
    if bench.path:
        deck = (ROOT / bench.path).read_text()
        moved = [name for name, _ in crossing.changes if name != "temp"]
        if any(not re.search(rf"\b{name}\b", deck) for name in moved):
            return None
        values = {name: value for name, value in values.items()
                  if name == "temp" or re.search(rf"\b{name}\b", deck)}
    options = []
    for name, value in values.items():
        options += ["--at", f"{name}={value:g}"]
    return options


def plan(bench, crossing, folder, limits=LIMITS):
    """(how, argv, environment) of one run."""
    if bench.how == "signoff":
        options = at_options(bench, crossing, limits)
        if options is not None:
            argv = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench.name,
                    "--corner", crossing.corner, *options, "-j", "1", "--out", str(folder)]
            return "signoff sim", argv, {}
        how = "deck"
    else:
        how = bench.how
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(crossing, limits))
    (folder / "cells.spice").write_text(
        "".join((ROOT / "circuits" / f"{block}.sp").read_text() for block in LANE_BLOCKS))
    if how == "deck":
        argv = [sys.executable, str(Path(__file__).resolve()), "deck", str(ROOT / bench.path),
                str(folder)]
        return "corner header, ngspice", argv, {}
    values = crossing.conditions(limits)
    environment = {"SIGNOFF_HEADER": folder / "header.spice", "SIGNOFF_NETLIST": folder / "cells.spice",
                   "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": crossing.corner,
                   "SIGNOFF_PROCESS": corners.corner(crossing.corner, limits=limits)["process"],
                   **{f"SIGNOFF_{name.upper()}": value for name, value in values.items()}}
    argv = [sys.executable, str(ROOT / bench.path)]
    return "corner header, Python bench", argv, {key: str(value) for key, value in environment.items()}


def run_deck(deck_path, folder):
    """A deck's title line, the folder's header and cells, then the rest of the deck."""
    from rxlane import spice

    folder = Path(folder)
    title, _, body = Path(deck_path).read_text().partition("\n")
    text = "\n".join([title, (folder / "header.spice").read_text(),
                      (folder / "cells.spice").read_text(), body])
    try:
        log = spice.run(text, folder, "deck")
    except spice.SimulationError as error:
        # the figures printed before the error still go in the table, beside the failure
        print((folder / "deck.log").read_text(errors="replace") if (folder / "deck.log").is_file() else "")
        print(f"deck failed: {error}", flush=True)
        return 1
    print(log)
    return 0


def logs_of(outcome, folder):
    """Where the bench's own figures are: the command or deck log under signoff."""
    if outcome.how != "signoff sim":
        return [folder.parent / f"{folder.name}.log"]
    found = sorted(folder.glob(f"spec/{outcome.bench}/*/command.log")) + \
        sorted(folder.glob(f"spec/{outcome.bench}/*/run.log"))
    if len(found) > 1:
        raise CrossingError(f"{folder}: {len(found)} runs where one was asked for")
    return found


def execute(bench, crossing, out, limits=LIMITS):
    folder = Path(out) / crossing.name / bench.name
    log = folder.parent / f"{bench.name}.log"
    folder.parent.mkdir(parents=True, exist_ok=True)
    outcome = Outcome(bench.name, crossing.name)
    outcome.how, argv, extra = plan(bench, crossing, folder, limits)
    outcome.command = " ".join(argv)
    environment = os.environ | extra | {"OPENBLAS_NUM_THREADS": "1"}
    environment["PATH"] = f"{Path(sys.executable).parent}:{environment.get('PATH', '')}"
    start = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(argv, cwd=ROOT, env=environment, stdout=stream,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # wait4 gives this run's own CPU, its waited-for children's included
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    outcome.wall_s = time.monotonic() - start
    outcome.cpu_s = usage.ru_utime + usage.ru_stime
    outcome.status = process.returncode
    try:
        texts = [path.read_text(errors="replace") for path in logs_of(outcome, folder)]
        if not texts:
            raise CrossingError("the bench left no log")
        for text in texts:
            for name, values in parse_figures(text).items():
                outcome.figures.setdefault(name, []).extend(values)
    except (CrossingError, OSError) as error:
        outcome.fault = str(error)
    if not outcome.fault:
        outcome.fault = fault_of(outcome, log.read_text(errors="replace"))
    return outcome


def fault_of(outcome, text):
    """Why a finished run counts as failed, or ""."""
    if not outcome.figures:
        return "no figure printed"
    if outcome.how == "signoff sim":
        # signoff's exit code is 1 for a missed row as well, so its own line on the run decides
        for line in text.splitlines():
            if line.startswith(f"{outcome.bench} ") and re.search(r"runs? failed|no line|ngspice:|exited", line):
                return line.split(": ", 1)[-1][:300]
        if outcome.status not in (0, 1):
            return f"signoff sim exited with {outcome.status}"
        return ""
    if not outcome.status:
        return ""
    said = [line.strip() for line in text.splitlines() if re.search(r"(?i)\bfailed\b", line)]
    return f"exited with {outcome.status}" + (f": {said[-1][:300]}" if said else "")


def run_all(jobs, out, cores, limits=LIMITS, report=print, done=None):
    """Run (bench, crossing) jobs with at most cores busy, the benches' own cores counted.
    done, where given, is called with the outcomes so far after each run."""
    pending = list(jobs)
    outcomes = []
    lock = threading.Condition()
    busy = [0]

    def work(bench, crossing, weight):
        try:
            outcome = execute(bench, crossing, out, limits)
        except Exception as error:  # a run that breaks the runner is still a failed run
            outcome = Outcome(bench.name, crossing.name, fault=f"runner: {error}")
        with lock:
            outcomes.append(outcome)
            if done is not None:
                done(list(outcomes))
            busy[0] -= weight
            lock.notify_all()
        report(f"{crossing.name} {bench.name}: {outcome.fault or 'ran'}, "
               f"{outcome.wall_s:.0f} s wall, {outcome.cpu_s:.0f} s CPU")

    threads = []
    with lock:
        while pending:
            bench, crossing = pending[0]
            weight = min(bench.cores, cores)
            lock.wait_for(lambda: busy[0] + weight <= cores)
            pending.pop(0)
            busy[0] += weight
            thread = threading.Thread(target=work, args=(bench, crossing, weight))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()
    return outcomes


def save(outcomes, path):
    Path(path).write_text(json.dumps([outcome.__dict__ for outcome in outcomes], indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no results at {path}")
    try:
        entries = json.loads(path.read_text())
        return [Outcome(**entry) for entry in entries]
    except (ValueError, TypeError) as error:
        raise CrossingError(f"{path}: unreadable results ({error})") from None


# TABLE

def cell(outcome, judgement):
    if outcome is None:
        return "not run"
    if judgement.missing and outcome.fault:
        return "failed"
    return judgement.cell()


def document(outcomes, benches, crossings, rows, run):
    """The Markdown of doc/crossed_corners.md."""
    by_key = {(outcome.bench, outcome.crossing): outcome for outcome in outcomes}
    lines = [f"Generated by scripts/crossed_corners.py from the run `{run['command']}` "
             f"at commit {run['commit']} on {run['date']}. Do not edit by hand.", "",
             "# Crossed corners", "",
             "Each block's shortest bench ran once at each crossing of the specified ranges below, "
             "and `lane_op` ran the whole lane's operating point and 2 ns of transient there. "
             "Every figure comes from transistors. These runs stand outside signoff's own run.", "",
             "| Crossing | Process | Temperature | Supply | rscale, cscale |", "|---|---|---|---|---|"]
    for crossing in crossings:
        values = crossing.conditions()
        lines.append(f"| {crossing.name} | {crossing.corner} | {values['temp']:g} °C | {values['vdd']:g} V "
                     f"| {values['rscale']:g}, {values['cscale']:g} |")

    lines += ["", "| Bench | Blocks | Run by |", "|---|---|---|"]
    for bench in benches:
        hows = sorted({outcome.how for outcome in outcomes if outcome.bench == bench.name})
        blocks = "every block" if tuple(bench.blocks) == tuple(LANE_BLOCKS) else ", ".join(bench.blocks)
        lines.append(f"| {bench.name} | {blocks} | {' and '.join(hows) or 'not run'} |")
    lines += ["", "A bench run by signoff sim sees the header that signoff writes, with the crossing "
              "given as `--at`. Where signoff refuses a deck because it never reads a moved "
              "condition, and for the benches that signoff does not run, the project's corner "
              "header is written with the crossing's values and put in front of the deck or handed "
              "to the Python bench as signoff would."]

    lines += ["", "## Figures", "",
              "A figure that answers a row is the worst of the figures that the row takes. "
              "Locked rows come from the specification's limits, project rows from the signoff "
              "configuration and note rows from the block's own note.", "",
              "| Bench | Figure | Row | Limit | " + " | ".join(c.name for c in crossings) + " |",
              "|---" * (4 + len(crossings)) + "|"]
    failures = []
    for bench in benches:
        bench_rows = [row for row in rows if row.bench == bench.name]
        taken = set()
        for row in bench_rows:
            cells = []
            for crossing in crossings:
                outcome = by_key.get((bench.name, crossing.name))
                judgement = judge([row], outcome.figures if outcome else {})[0]
                text = cell(outcome, judgement)
                if outcome is not None and not judgement.missing and judgement.name != row.pattern:
                    text += f" ({judgement.name})"
                cells.append(text)
                if outcome is not None and not judgement.missing:
                    taken.add(judgement.name)
                if outcome is not None and (judgement.missing or not judgement.holds) \
                        and not row.stretch and not outcome.fault:
                    what = "printed no figure for" if judgement.missing else \
                        f"misses with {judgement.name} = {judgement.value:.4g} against"
                    failures.append(f"{bench.name} at {crossing.name} {what} {row.name} "
                                    f"({row.limit_text()})")
            source = f"{row.name} ({row.kind})"
            lines.append(f"| {bench.name} | {row.pattern} | {source} | {row.limit_text()} | "
                         + " | ".join(cells) + " |")
        for name in bench.shown:
            if name in taken or any(fnmatch.fnmatchcase(name, row.pattern) for row in bench_rows):
                continue
            cells = []
            for crossing in crossings:
                outcome = by_key.get((bench.name, crossing.name))
                values = outcome.figures.get(name) if outcome else None
                cells.append("not run" if outcome is None else
                             f"{values[-1]:.4g}" if values else "failed" if outcome.fault else "missing")
            lines.append(f"| {bench.name} | {name} | | | " + " | ".join(cells) + " |")

    for outcome in outcomes:
        if outcome.fault:
            failures.insert(0, f"{outcome.bench} at {outcome.crossing} failed to run: {outcome.fault}")
    for bench in benches:
        for crossing in crossings:
            if (bench.name, crossing.name) not in by_key:
                failures.append(f"{bench.name} at {crossing.name} was not run")
    lines += ["", "## Failures and missed rows", ""]
    lines += [f"- {text}" for text in failures] or ["None."]

    lines += ["", "## Runs", "",
              "| Bench | Crossing | How | Wall (s) | CPU (s) |", "|---|---|---|---|---|"]
    for bench in benches:
        for crossing in crossings:
            outcome = by_key.get((bench.name, crossing.name))
            if outcome is not None:
                lines.append(f"| {bench.name} | {crossing.name} | {outcome.how} | "
                             f"{outcome.wall_s:.0f} | {outcome.cpu_s:.0f} |")
    total_cpu = sum(outcome.cpu_s for outcome in outcomes)
    if math.isfinite(run["wall_s"]):
        lines += ["", f"Together the runs took {total_cpu:.0f} CPU seconds, and the whole run "
                  f"{run['wall_s']:.0f} s of wall time on {run['cores']} cores."]
    else:
        lines += ["", f"Together the runs took {total_cpu:.0f} CPU seconds. The run was stopped "
                  "before its end, so its wall time was not recorded."]
    return "\n".join(lines) + "\n", failures


def write_csv(outcomes, path):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["bench", "crossing", "figure", "value"])
        for outcome in outcomes:
            for name, values in outcome.figures.items():
                for value in values:
                    table.writerow([outcome.bench, outcome.crossing, name, f"{value:.6g}"])


# COMMAND LINE

def joined(runs):
    """Outcomes of several run folders, a later folder's run of a bench at a crossing in
    place of an earlier one."""
    table = {}
    for outcomes in runs:
        for outcome in outcomes:
            table[(outcome.bench, outcome.crossing)] = outcome
    return list(table.values())


def chosen(items, names, kind):
    if not names:
        return list(items)
    known = {item.name: item for item in items}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CrossingError(f"unknown {kind} {', '.join(unknown)}; known: {', '.join(known)}")
    return [known[name] for name in names]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["deck"]:
        return run_deck(*argv[1:3])

    parser = argparse.ArgumentParser(
        description="Each block's shortest bench at the crossed corners, and the table of their figures.")
    parser.add_argument("--out", type=Path, required=True, help="run folder, one subfolder a crossing")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
    parser.add_argument("--table-only", action="store_true", help="write the table from the folder's results")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--also", type=Path, action="append", default=[],
                        help="with --table-only, more run folders whose results join the table")
    parser.add_argument("--command", required=True, help="the run's command, for the table")
    parser.add_argument("--commit", required=True, help="the run's commit, for the table")
    parser.add_argument("--date", required=True, help="the run's date, for the table")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores takes 1 or more")

    try:
        benches = chosen(BENCHES, args.bench, "bench")
        crossings = chosen(CROSSINGS, args.crossing, "crossing")
        results = args.out / "results.json"
        timing = args.out / "wall.json"
        if args.table_only:
            outcomes = joined([load(results)] + [load(folder / "results.json") for folder in args.also])
            wall = json.loads(timing.read_text()) if timing.is_file() else {"wall_s": math.nan}
            if args.also:
                wall = {"wall_s": math.nan}
        else:
            args.out.mkdir(parents=True, exist_ok=True)
            start = time.monotonic()
            # the longest benches first, so that the short ones fill the last gaps
            jobs = [(bench, crossing) for bench in benches for crossing in crossings]
            # results are saved after every run, so that a stopped run can still be tabled
            outcomes = run_all(jobs, args.out, args.cores, report=lambda text: print(text, flush=True),
                               done=lambda so_far: save(so_far, results))
            wall = {"wall_s": time.monotonic() - start, "cores": args.cores}
            save(outcomes, results)
            timing.write_text(json.dumps(wall) + "\n")
            write_csv(outcomes, args.out / "figures.csv")
        run = {"command": args.command, "commit": args.commit, "date": args.date,
               "wall_s": wall["wall_s"], "cores": wall.get("cores", args.cores)}
        text, failures = document(outcomes, benches, crossings, rows_for(benches), run)
    except CrossingError as error:
        print(f"crossed corners: {error}", file=sys.stderr)
        return 2
    args.doc.write_text(text)
    print(f"{args.doc}: {len(failures)} failures and missed rows")
    for line in failures:
        print(f"  {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
