"""The path-offset bench's measurements, on values with known answers."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxlane import measure

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("path_offset", ROOT / "benches" / "path_offset.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NETLIST = "".join((ROOT / "circuits" / f"{block}.sp").read_text()
                  for block in ("ctle_stage1", "ctle_stage2", "delay_buf", "summer"))


# SUMMER OFFSETS FROM THE PRINTED OPERATING POINTS

def printed(even, odd, fb_move=0.0):
    """Values in deck order: code, fb state, even then odd."""
    values = []
    for code in bench.CTLE_CODES:
        for state in (0, 1):
            sign = 1 if state else -1
            values += [even[code] + sign * fb_move / 2, odd[code] + sign * fb_move / 2]
    return values


def test_summer_offsets_known_answer_and_fb_mean():
    even = {0: 12e-3, 1: 11e-3, 2: 10e-3, 3: 9e-3}
    odd = {0: -30e-3, 1: -31e-3, 2: -32e-3, 3: -33e-3}
    offsets, move = bench.summer_offsets(printed(even, odd, fb_move=0.4e-3))
    assert offsets["even"] == pytest.approx(even)
    assert offsets["odd"] == pytest.approx(odd)
    assert move == pytest.approx(0.4e-3)


def test_summer_offsets_keep_even_and_odd_apart():
    offsets, _ = bench.summer_offsets(printed({c: 5e-3 for c in range(4)}, {c: -7e-3 for c in range(4)}))
    assert offsets["even"][2] > 0 > offsets["odd"][2]


@pytest.mark.parametrize("values", [[0.0] * 15, [0.0] * 17, [0.0] * 15 + [float("nan")], []])
def test_summer_offsets_refuse_a_short_or_garbled_print(values):
    with pytest.raises(measure.MeasurementError):
        bench.summer_offsets(values)


# SLICER SEEDS AND THEIR SUMMERS

def test_slicer_seeds_follow_the_slicer_bench_groups():
    seeds = bench.slicer_seeds((1, 2, 3))
    groups = bench.slicer_bench.training_groups(range(1, 13))
    assert [seeds[k] for k in (1, 2, 3)] == groups


def test_path_offsets_put_each_summer_on_its_slicers():
    front = {1: {"even": {2: 4e-3}, "odd": {2: -6e-3}},
             2: {"even": {2: 1e-3}, "odd": {2: 9e-3}}}
    found = bench.path_offsets(front, (1, 2))
    # de and eo on the even summer, do and ee on the odd one
    assert found == {1: 4e-3, 2: -6e-3, 3: -6e-3, 4: 4e-3, 5: 1e-3, 6: 9e-3, 7: 9e-3, 8: 1e-3}


def test_path_offsets_refuse_a_missing_seed():
    with pytest.raises(bench.BenchError):
        bench.path_offsets({1: {"even": {2: 0.0}, "odd": {2: 0.0}}}, (1, 2))


def test_residual_at_other_codes_moves_against_the_front_end():
    front = {1: {"even": {0: 5e-3, 1: 4e-3, 2: 3e-3, 3: 2e-3}, "odd": {c: 0.0 for c in range(4)}}}
    per_seed = [{"seed": s, "residual": r} for s, r in ((1, 1.5), (2, -0.5), (3, 0.25), (4, 2.0))]
    table = bench.residuals_at_codes(per_seed, front, (1,))
    # a larger front-end offset at the slicer input lowers the path's trip
    assert table[1] == pytest.approx({0: -0.5, 1: 0.5, 2: 1.5, 3: 2.5})
    assert table[2] == pytest.approx({c: -0.5 for c in range(4)})
    assert table[4] == pytest.approx({0: 0.0, 1: 1.0, 2: 2.0, 3: 3.0})


def test_residual_at_other_codes_refuses_a_missing_slicer():
    front = {1: {"even": {c: 0.0 for c in range(4)}, "odd": {c: 0.0 for c in range(4)}}}
    with pytest.raises(bench.BenchError):
        bench.residuals_at_codes([{"seed": 1, "residual": 0.0}], front, (1,))


# SEEDED COPIES

def test_draws_are_fixed_and_differ_between_copies():
    first = bench.front_end_draws(3, 0, 50)
    assert np.array_equal(first, bench.front_end_draws(3, 0, 50))
    assert not np.allclose(first, bench.front_end_draws(3, 1, 50))
    assert not np.allclose(first, bench.front_end_draws(4, 0, 50))
    assert np.std(bench.front_end_draws(1, 0, 20000)) == pytest.approx(10e-3, rel=0.03)


def test_every_front_end_device_carries_its_own_draw():
    text, names = bench.front_end_copies(NETLIST, "s07", seed=7)
    assert set(names) == {"ctle1", "ctle2", "delay", "sumeven", "sumodd"}
    for index, (block, instance) in enumerate(bench.FRONT_END):
        copy = bench.slicer_bench.extract_subcircuit(text, names[instance])
        devices = [line for line in copy.splitlines() if line[:1] in ("N", "n")]
        assert devices and all("delvtrand=" in line for line in devices)
        first = float(devices[0].split("delvtrand=")[1].split()[0])
        assert first == pytest.approx(bench.front_end_draws(7, index, len(devices))[0])


def test_shifts_only_copy_moves_one_device():
    text, names = bench.front_end_copies(NETLIST, "check", shifts={"sumeven": {"Nmainp": 0.01}})
    assert text.count("delvtrand=") == 1
    assert "Nmainp" in [line.split()[0] for line in text.splitlines() if "delvtrand=" in line]


def test_front_end_deck_uses_the_seeded_copies_at_tap_zero():
    _, names = bench.front_end_copies(NETLIST, "s01", seed=1)
    body, control = bench.front_end_deck(names, 0.7)
    for name in names.values():
        assert name in body
    assert control.count("\nop") + control.startswith("op") == 2 * len(bench.CTLE_CODES)
    assert all(line.endswith(" 0.0") for line in body.splitlines() if line.startswith("vc_tap"))
