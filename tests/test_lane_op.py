import importlib.util
import re
from pathlib import Path

import pytest

from rxlane import bench, spice
from rxlane.bench import largest_step

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane_op", ROOT / "benches" / "lane_op.py")
lane_op = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane_op)


def test_header_takes_the_temperature_asked_for():
    text = lane_op.header("ss", 0.0, None)
    assert re.findall(r"(?m)^\.temp .*$", text) == [".temp 0"]
    assert "7nm_SS.pm" in text and ".param vdd=0.665" in text
    assert re.findall(r"(?m)^\.temp .*$", lane_op.header("ss", None, None)) == [".temp 85"]


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        lane_op.header("nokit", 25.0, None)


def test_library_names_every_block():
    text = lane_op.library(None, "ff", 85.0, None, "long")
    for block in bench.LANE_BLOCKS + ("rx_lane", "channel_long"):
        assert re.search(rf"(?im)^\.subckt\s+{block}\s", text), block


def test_netlist_without_the_divider_fails():
    text = lane_op.library(None, "tt", None, None, "long")
    without = re.sub(r"(?ims)^\.subckt div4 .*?^\.ends div4\s*$", "", text)
    environment = {"header": "", "netlist": without}
    with pytest.raises(spice.SimulationError, match="div4"):
        lane_op.library(environment, "tt", None, None, "long")


def test_deck_holds_reset_low_through_the_operating_point():
    deck = lane_op.lane_deck(lane_op.library(None, "tt", None, None, "long"), 0.7, "long")
    assert re.search(r"(?m)^xlane .* rst_n .* clk_1g5 rx_lane$", deck)
    reset = deck[deck.index("vrst "):deck.index("rrst ")]
    values = [float(v) for v in re.findall(r"-?\d[0-9.e+-]*", reset.split("pwl(")[1])]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((bench.RESET_RELEASE, 0.0))
    assert points[2] == pytest.approx((bench.RESET_RELEASE + 20e-12, 0.7))
    assert f"rrst s_rst_n rst_n {bench.CODE_OHMS}" in deck
    control = deck[deck.index(".control"):]
    assert control.index("op") < control.index("tran")


def test_every_group_supply_is_metered_from_the_lane_supply():
    deck = lane_op.lane_deck(lane_op.library(None, "tt", None, None, "long"), 0.7, "long")
    bench_lines = deck[deck.index(".ends channel_long"):].splitlines()
    assert "vdd_lane vdd 0 0.7" in bench_lines
    for group, port in bench.LANE_SUPPLIES.items():
        assert f"vmeter_{group} vdd {port} 0" in bench_lines
        on_port = [line.split()[0] for line in bench_lines
                   if port in line.split()[1:3] and not line.startswith("xlane ")]
        expected = ["vmeter_bias", "iref", "rref"] if group == "bias" else [f"vmeter_{group}"]
        assert on_port == expected, group
    assert "print i(vdd_lane) > op.txt" in deck


def test_operating_point_current_read_or_refused(tmp_path):
    good = tmp_path / "op.txt"
    good.write_text("i(vdd_lane) = -1.10789e-02\n")
    assert lane_op.op_current(good) == pytest.approx(-1.10789e-2)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(spice.SimulationError):
        lane_op.op_current(empty)


def test_pins_follow_the_lane_ports():
    text = (ROOT / "circuits" / "rx_lane.sp").read_text()
    ports = re.search(r"(?s)\.subckt rx_lane (.*?)\n\n", text).group(1).replace("\n+", " ").split()
    supplies = list(bench.LANE_SUPPLIES.values())
    assert ports[:len(supplies) + 1] == ["vss"] + supplies
    assert bench.LANE_PINS[:len(supplies) + 1] == ["0", *supplies]
    assert ports[len(supplies) + 1:] == bench.LANE_PINS[len(supplies) + 1:]


def test_fast_process_takes_the_shorter_step():
    text = lane_op.library(None, "ff", 0.0, None, "long")
    assert re.search(r"(?m)^tran 0.5p 2.0000e-09 0 1p$",
                     lane_op.lane_deck(text, 0.735, "long", largest_step("ff")))
    assert largest_step("tt") == "2p" and largest_step("ss") == "2p"


def test_the_deck_solves_with_the_lane_benches_first_setting():
    deck = lane_op.lane_deck("", 0.7, "long")
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == [f".option {lane_op.SOLVER_OPTIONS[0]}"]
