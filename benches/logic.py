#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import train  # noqa: E402
from rxlane import icarus  # noqa: E402

CASES = ROOT / "tests" / "logic" / "closed_loop.py"
CASES_MODULE = "tests.logic.closed_loop"
RESET_TEST = ROOT / "tests" / "logic" / "reset_test.sv"
KNOWN_MISSES = ROOT / "tests" / "logic" / "known_misses.txt"
RTL = sorted((ROOT / "rtl").glob("*.sv"))


class BenchError(RuntimeError):
    pass


def case_names(path=CASES):
    """Cocotb tests of the closed-loop bench, in the order they are defined."""
    names = re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(", path.read_text(), re.MULTILINE)
    if not names:
        raise BenchError(f"no cocotb test found in {path}")
    return names


# The cases that end within two seconds start first, because a fault in the loops'
# plumbing fails them at once and the run then stops. The delay-loop cases each
# count coarse changes over 250,000 locked UI and take about a minute, the others
# under one; they start next so that the run's length is about the total over the
# processes rather than one long case at the end.
QUICKEST_FIRST = ("reset_with_clocks_stopped", "loop_latency", "registers_and_manual_codes",
                  "prbs_generator_into_checker", "dr7_constant_zero", "dr7_constant_one")
LONGEST_FIRST = QUICKEST_FIRST + ("dr3_delay_step_3p0", "dr3_delay_step_3p8", "dr3_delay_step_6p0",
                                  "dr1_trained_twice", "dr3_delay_loop_held_off")


def run_order(names, first=LONGEST_FIRST):
    """The cases in the order they start: the named ones, then the rest as defined."""
    missing = [name for name in first if name not in names]
    if missing:
        raise BenchError(f"no such case to start first: {', '.join(missing)}")
    return list(first) + [name for name in names if name not in first]


def run_cases(order, run, jobs, misses, keep_going):
    """Rows of the cases by name, run jobs at a time. Unless keep_going, a case
    that fails and is not a known miss stops every case not yet started; those
    are returned by name, not run."""
    stop = threading.Event()

    def guarded(name):
        if stop.is_set():
            return None
        rows = run(name)
        if not keep_going and any(not passed and row not in misses for row, passed in rows):
            stop.set()
        return rows

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(guarded, name) for name in order}
        found = {name: future.result() for name, future in futures.items()}
    return ({name: rows for name, rows in found.items() if rows is not None},
            [name for name, rows in found.items() if rows is None])


def known_misses(path=KNOWN_MISSES):
    """Cases that fail for a stated reason, by name. Each line holds a case name
    and its reason; blank lines and lines from # on are left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no list of known misses at {path}")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise BenchError(f"{path}:{number}: a known miss needs a case name and a reason")
        if parts[0] in misses:
            raise BenchError(f"{path}:{number}: {parts[0]} is listed twice")
        misses[parts[0]] = parts[1]
    return misses


def verdicts(rows, misses):
    """(name, verdict, note) of every row and the count of failures: a listed
    case that fails is a miss and no failure, and one that passes is a pass."""
    lines, failed = [], 0
    for name, passed in rows:
        if passed:
            lines.append((name, "pass", "listed as a known miss" if name in misses else ""))
        elif name in misses:
            lines.append((name, "miss", misses[name]))
        else:
            lines.append((name, "FAIL", ""))
            failed += 1
    return lines, failed


def case_results(results_xml):
    """(name, passed) for every test case in a cocotb results file."""
    if not Path(results_xml).is_file():
        raise BenchError(f"the simulation left no results in {results_xml}")
    rows = []
    for case in ElementTree.parse(results_xml).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        rows.append((case.get("name"), not failed))
    return rows


def run_case(name, work):
    """One case in a simulator process of its own, so that every case starts from
    power-up; the reset test needs no clock to have run before it."""
    work.mkdir(parents=True, exist_ok=True)
    train.simulate(CASES_MODULE, work, testcase=[name])
    rows = case_results(work / "results.xml")
    if [row_name for row_name, _ in rows] != [name]:
        raise BenchError(f"{name}: the simulation reported {[row for row, _ in rows]}")
    return rows


def reset_unknowns(text):
    """Unknown output bits and preset errors printed by the Icarus reset test."""
    found = {}
    for name in ("reset_unknown_outputs", "reset_preset_errors"):
        match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if match is None:
            raise BenchError(f"the reset test printed no {name}")
        found[name] = int(match.group(1))
    return found["reset_unknown_outputs"], found["reset_preset_errors"]


def icarus_reset(work):
    try:
        printed = icarus.run("reset_test", RTL + [RESET_TEST], work)
    except icarus.IcarusError as error:
        raise BenchError(str(error)) from None
    return reset_unknowns(printed)


def lint(work):
    work.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "rx_logic"]
                         + [str(path) for path in RTL], capture_output=True, text=True)
    (work / "lint.log").write_text(run.stdout + run.stderr)
    return run.returncode == 0


def main():
    parser = argparse.ArgumentParser(description="logic bench: closed loop on the model, reset test, lint")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LOGIC_JOBS", "2")),
                        help="simulator processes at once")
    parser.add_argument("--only", nargs="*", help="run only these closed-loop cases")
    parser.add_argument("--keep-going", action="store_true",
                        help="run every case after a failure too")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))

    try:
        train.build(jobs=args.jobs)
        defined = case_names()
        misses = known_misses()
        strays = set(misses) - set(defined)
        if strays:
            raise BenchError(f"known misses that are no case: {', '.join(sorted(strays))}")
        names = args.only or defined
        unknown = set(names) - set(defined)
        if unknown:
            raise BenchError(f"no such case: {', '.join(sorted(unknown))}")
        order = names if args.only else run_order(names)
        found, not_run = run_cases(order, lambda name: run_case(name, work / "cases" / name),
                                   args.jobs, misses, args.keep_going)
        rows = [row for name in names if name in found for row in found[name]]
        unknown_bits, preset_errors = icarus_reset(work / "reset")
        lint_clean = lint(work / "lint")
    except (BenchError, train.TrainingError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    if len(rows) + len(not_run) != len(names):
        print(f"logic bench: {len(names)} cases asked, {len(rows)} reported and "
              f"{len(not_run)} not run", file=sys.stderr)
        return 1
    rows.append(("icarus_reset_test", unknown_bits == 0 and preset_errors == 0))
    rows.append(("verilator_lint", lint_clean))
    lines, failed = verdicts(rows, misses)
    width = max(len(name) for name, _ in rows)
    for name, verdict, note in lines:
        print(f"  {name:<{width}}  {verdict}" + (f"  ({note})" if note else ""))
    if not_run:
        print(f"stopped after the first failure: {len(not_run)} cases not run "
              f"({', '.join(not_run)}); --keep-going runs them")
    print(f"failures = {failed}")
    print(f"misses = {sum(verdict == 'miss' for _, verdict, _ in lines)}")
    print(f"tests = {len(rows)}")
    print(f"reset_unknown_outputs = {unknown_bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
