import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rxlane import spice

ROOT = Path(__file__).resolve().parent.parent

GOOD = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
wrdata out.txt v(b) v(a)
.endc
.end
"""


def test_good_deck_runs_and_reads(tmp_path):
    spice.run(GOOD, tmp_path, "good")
    x, (b, a) = spice.wrdata_columns(tmp_path / "out.txt", 2)
    assert b[0] == pytest.approx(0.75)
    assert a[0] == pytest.approx(1.0)


def test_unknown_model_fails(tmp_path):
    deck = GOOD.replace("r2 b 0 3k", "n1 b b 0 0 nokit_nmos nfin=1")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "bad_model")


def test_error_with_exit_code_zero_fails(tmp_path):
    # a broken measure leaves ngspice's exit code at 0; the log must still fail the run
    deck = GOOD.replace("op\n", "op\nmeas dc nothing find v(nowhere) at=1\n")
    (tmp_path / "probe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], capture_output=True,
                            text=True, cwd=tmp_path)
    assert result.returncode == 0
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "exit_zero")


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt")
    (tmp_path / "two.txt").write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(spice.SimulationError):
        spice.wrdata_columns(tmp_path / "two.txt", 3)
    (tmp_path / "text.txt").write_text("time value\nnot numbers\n")
    with pytest.raises(ValueError):
        spice.read_table(tmp_path / "text.txt")


def test_lane_bench_fails_on_broken_block(tmp_path):
    for folder in ("benches", "circuits", "channel", "model", "rxlane", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "circuits" / "slicer.sp").write_text("* emptied by the test\n")
    result = subprocess.run(
        [sys.executable, "benches/lane.py", "--corner", "tt", "--work", str(tmp_path / "run")],
        cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "lane bench failed" in result.stderr
    assert "errors =" not in result.stdout


def test_ramped_phases_start_at_mid_rail_and_join_the_plain_ones(tmp_path):
    from rxlane.bench import clock_sources
    ui, vdd, ramp = 1 / 12e9, 0.7, 0.2e-9
    plain = clock_sources(vdd, ui)
    ramped = [line.replace("cks", "rks").replace(" ck", " rk").replace("rck", "rrk") for line in
              clock_sources(vdd, ui, ramp=ramp)]
    loads = [f"rl{k} ck{k} 0 1k\nrm{k} rk{k} 0 1k" for k in range(8)]
    deck = ("* phases\n" + "\n".join(plain + ramped + loads)
            + "\n.control\ntran 1p 1n 0 1p\nwrdata phases.txt "
            + " ".join(f"v(ck{k}) v(rk{k})" for k in range(8)) + "\n.endc\n.end\n")
    spice.run(deck, tmp_path, "phases")
    time, waves = spice.wrdata_columns(tmp_path / "phases.txt", 16)
    for k in range(8):
        plain_wave, ramped_wave = waves[2 * k], waves[2 * k + 1]
        assert ramped_wave[0] == pytest.approx(vdd / 2 * 1000 / 1050, abs=1e-6)
        after = time > ramp
        assert np.max(np.abs(ramped_wave[after] - plain_wave[after])) < 1e-4
        # half way up the ramp the swing is half the plain one's
        middle = np.argmin(np.abs(time - ramp / 2))
        assert ramped_wave[middle] - ramped_wave[0] == pytest.approx(
            (plain_wave[middle] - ramped_wave[0]) / 2, abs=2e-3)


# SHARED DECKS

def test_shared_deck_runs_once_and_gives_the_same_outputs(tmp_path):
    store = tmp_path / "store"
    first, simulated = spice.run_shared(GOOD, tmp_path / "a", "good", store)
    assert simulated
    retitled = GOOD.replace("* divider", "* the same divider of another bench")
    second, simulated = spice.run_shared(retitled, tmp_path / "b", "good", store)
    assert not simulated
    assert second == first
    _, (b, a) = spice.wrdata_columns(tmp_path / "b" / "out.txt", 2)
    assert b[0] == pytest.approx(0.75)
    assert a[0] == pytest.approx(1.0)


def test_shared_deck_with_another_value_is_simulated(tmp_path):
    store = tmp_path / "store"
    spice.run_shared(GOOD, tmp_path / "a", "good", store)
    changed = GOOD.replace("r2 b 0 3k", "r2 b 0 1k")
    _, simulated = spice.run_shared(changed, tmp_path / "b", "good", store)
    assert simulated
    _, (b, _) = spice.wrdata_columns(tmp_path / "b" / "out.txt", 2)
    assert b[0] == pytest.approx(0.5)


def test_shared_deck_follows_an_included_file(tmp_path):
    store = tmp_path / "store"
    part = tmp_path / "part.sp"
    part.write_text("r2 b 0 3k\n")
    deck = GOOD.replace("r2 b 0 3k", f".include {part}")
    spice.run_shared(deck, tmp_path / "a", "good", store)
    part.write_text("r2 b 0 1k\n")
    _, simulated = spice.run_shared(deck, tmp_path / "b", "good", store)
    assert simulated
    _, (b, _) = spice.wrdata_columns(tmp_path / "b" / "out.txt", 2)
    assert b[0] == pytest.approx(0.5)


def test_failed_shared_deck_is_not_kept(tmp_path):
    store = tmp_path / "store"
    deck = GOOD.replace("r2 b 0 3k", "n1 b b 0 0 nokit_nmos nfin=1")
    for folder in ("a", "b"):
        with pytest.raises(spice.SimulationError):
            spice.run_shared(deck, tmp_path / folder, "bad_model", store)


def test_stored_deck_without_its_log_fails(tmp_path):
    store = tmp_path / "store"
    spice.run_shared(GOOD, tmp_path / "a", "good", store)
    for log in store.rglob("good.log"):
        log.unlink()
    with pytest.raises(spice.SimulationError):
        spice.run_shared(GOOD, tmp_path / "b", "good", store)


def test_relative_include_in_shared_deck_fails(tmp_path):
    deck = GOOD.replace("r2 b 0 3k", ".include part.sp")
    with pytest.raises(spice.SimulationError):
        spice.run_shared(deck, tmp_path / "a", "good", tmp_path / "store")
