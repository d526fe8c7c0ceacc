import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import channel, compare, ladder  # noqa: E402
from rxlane import spice  # noqa: E402

NAMES = ["short", "long"]


def loss_db(response):
    return -20 * np.log10(np.abs(response))


# MODEL

@pytest.mark.parametrize("name", NAMES)
def test_model_loss_at_nyquist(name):
    loss = loss_db(channel.sdd21(name, [6e9])[0])
    assert loss == pytest.approx(channel.TARGET_LOSS_DB[name], abs=0.1)


def test_model_orders_and_modes():
    f = [1e9, 3e9, 6e9, 12e9]
    short = loss_db(channel.sdd21("short", f))
    long = loss_db(channel.sdd21("long", f))
    assert np.all(np.diff(short) > 0) and np.all(np.diff(long) > 0)
    assert np.all(long > 2.5 * short)

    # Only the leg to leg coupling separates the modes, and the pair never
    # converts one into the other.
    network = channel.network("long", f)
    assert np.abs(network.s[:, 1, 0] - network.s[:, 3, 2]).min() > 1e-3
    assert np.abs(network.s[:, 2:, :2]).max() == 0


def test_model_rejects_zero_frequency():
    with pytest.raises(ValueError):
        channel.sdd21("short", [0.0, 1e9])
    with pytest.raises(KeyError):
        channel.sdd21("medium", [1e9])


# PULSE ARITHMETIC

def test_pulse_of_a_through_is_half_the_source():
    count = int(round(compare.F_MAX * compare.WINDOW))
    t, v = compare.pulse_through(np.ones(count), 1.0)
    assert v.max() == pytest.approx(compare.SWING / 2, rel=0.02)

    half = v > compare.SWING / 4
    rise = t[half][0]
    fall = t[half][-1]
    assert rise == pytest.approx(compare.PULSE_START + compare.EDGE / 2, abs=1e-12)
    assert fall - rise == pytest.approx(compare.UI, abs=1.5e-12)


def test_pulse_sign_follows_the_response():
    count = int(round(compare.F_MAX * compare.WINDOW))
    _, v = compare.pulse_through(-0.5 * np.ones(count), -0.5)
    assert v.min() == pytest.approx(-compare.SWING / 4, rel=0.02)
    assert v.max() < 0.01 * compare.SWING


# LADDER

@pytest.mark.parametrize("name", NAMES)
def test_ladder_file_is_current(name):
    assert ladder.path(name).read_text() == ladder.netlist(name)


@pytest.mark.parametrize("name", NAMES)
def test_ladder_pulse_matches_model(name, tmp_path):
    figures = compare.compare(name, tmp_path)
    assert abs(figures["peak_error_pct"]) <= 100 * compare.PEAK_TOLERANCE
    assert figures["rms_error_pct"] <= 100 * compare.RMS_TOLERANCE
    assert compare.passes(figures)


@pytest.mark.parametrize("name", NAMES)
def test_ladder_ac_matches_model(name, tmp_path):
    f, response = compare.simulate_sdd21(name, tmp_path)
    k = int(np.argmin(np.abs(f - 6e9)))
    assert f[k] == pytest.approx(6e9)
    model = channel.sdd21(name, f)
    assert loss_db(response[k]) == pytest.approx(loss_db(model[k]), abs=0.5)
    assert np.abs(loss_db(response) - loss_db(model)).max() < 1.0


def test_comparison_catches_the_wrong_ladder(tmp_path):
    text = ladder.path("short").read_text().replace("channel_short", "channel_long")
    wrong = tmp_path / "channel_long.sp"
    wrong.write_text(text)
    figures = compare.compare("long", tmp_path / "run", path=wrong)
    assert not compare.passes(figures)


# BROKEN FILES

def garble(tmp_path, change):
    text = ladder.path("short").read_text()
    target = tmp_path / "channel_short.sp"
    target.write_text(change(text))
    return target


BROKEN = {
    "missing": None,
    "truncated": lambda text: text[:len(text) // 2],
    "bad value": lambda text: text.replace("L1p ap p1 ", "L1p ap p1 garbage ", 1),
    "bad coupling": lambda text: text.replace("K1 L1p L1n", "K1 L1p Lmissing", 1),
    "not generated": lambda text: text.replace(ladder.GENERATED, "* edited", 1),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_ladder_raises(case, tmp_path):
    if BROKEN[case] is None:
        target = tmp_path / "channel_short.sp"
    else:
        target = garble(tmp_path, BROKEN[case])
    with pytest.raises((compare.LadderFileError, spice.SimulationError)):
        compare.compare("short", tmp_path / "run", path=target)
    with pytest.raises((compare.LadderFileError, spice.SimulationError)):
        compare.simulate_sdd21("short", tmp_path / "run_ac", path=target)
