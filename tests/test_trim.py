"""The offset trim engine alone in Icarus: order, pairs, codes on the other slicers, restart and length."""
import importlib.util
import re
from pathlib import Path

import pytest

from rxlane import icarus

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "logic" / "trim_tb.sv", ROOT / "rtl" / "rx_trim.sv", ROOT / "rtl" / "rx_ones.sv"]
SPEC = importlib.util.spec_from_file_location("slicer_bench", ROOT / "benches" / "slicer.py")
slicer_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(slicer_bench)

FIGURES = ("start_to_done", "done_pulses", "both_pairs_under_trim", "several_under_trim", "order",
           "unstarted_not_zero", "finished_not_result")


def figures_of(printed):
    """The testbench's name = value lines and its four trims; a missing line fails."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (-?\d+)$", printed, re.MULTILINE)
        if match is None:
            raise ValueError(f"the testbench printed no {name}")
        found[name] = int(match.group(1))
    trims = re.findall(r"^trim_(\d) = (-?\d+) offset (-?[\d.]+) saturated (\d)$", printed, re.MULTILINE)
    if [int(slicer) for slicer, *_ in trims] != [0, 1, 2, 3]:
        raise ValueError(f"the testbench printed trims for slicers {[slicer for slicer, *_ in trims]}")
    found["trims"] = [(int(code), float(offset), int(saturated)) for _, code, offset, saturated in trims]
    return found


@pytest.fixture(scope="module")
def restarted(tmp_path_factory):
    return figures_of(icarus.run("trim_tb", SOURCES, tmp_path_factory.mktemp("trim")))


def test_each_slicer_lands_on_the_code_nearest_its_offset(restarted):
    assert [(code, saturated) for code, _, saturated in restarted["trims"]] == \
        [(7, 0), (-20, 0), (0, 0), (42, 0)]
    for code, offset, _ in restarted["trims"]:
        assert abs(code - offset) < 0.5


def test_one_slicer_at_a_time_in_order_and_never_both_pairs(restarted):
    assert restarted["order"] == 1234
    assert restarted["several_under_trim"] == 0
    assert restarted["both_pairs_under_trim"] == 0


def test_the_other_slicers_hold_code_zero_or_their_result(restarted):
    assert restarted["unstarted_not_zero"] == 0
    assert restarted["finished_not_result"] == 0


def test_a_start_during_the_trim_starts_it_again(restarted):
    # the done pulse is registered, a word clock after the last state
    assert restarted["done_pulses"] == 1
    assert restarted["start_to_done"] == slicer_bench.TRIM_WORD_CLOCKS - slicer_bench.TRIM_START + 1


def test_a_missing_line_fails():
    with pytest.raises(ValueError):
        figures_of("start_to_done = 33941\ndone_pulses = 1\n")
    printed = "\n".join(f"{name} = 0" for name in FIGURES) + "\ntrim_0 = 1 offset 1.0 saturated 0\n"
    with pytest.raises(ValueError):
        figures_of(printed)
