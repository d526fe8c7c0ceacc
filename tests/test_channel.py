import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import channel, compare, macromodel, vectorfit  # noqa: E402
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


# VECTOR FIT

KNOWN = vectorfit.Rational(
    poles=np.array([-2e7 + 0j, -3e9 + 4e10j, -5e10 + 0j, -1e9 + 6e9j]),
    residues=np.array([4e6, 2e9, -5e8, 3e10, 1e9, -2e8]),
    constant=0.25)


def test_vector_fit_recovers_a_known_function():
    f = np.logspace(5, 11, 300)
    values = KNOWN(2j * np.pi * f)
    result = vectorfit.fit(f, values, vectorfit.complex_poles(1e6, 1e11, 3))
    assert np.abs(result(2j * np.pi * f) - values).max() < 1e-9
    assert sorted(np.abs(result.poles)) == pytest.approx(sorted(np.abs(KNOWN.poles)), rel=1e-6)
    assert result.constant == pytest.approx(0.25, rel=1e-6)

    # a wrong sign on one residue is not fitted away
    wrong = vectorfit.Rational(KNOWN.poles, KNOWN.residues * [1, 1, 1, 1, -1, 1], KNOWN.constant)
    assert np.abs(wrong(2j * np.pi * f) - values).max() > 0.1


def test_vector_fit_state_space_matches_the_sum():
    a, b = vectorfit.state_matrices(KNOWN.poles)
    s = 2j * np.pi * 3e9
    through_states = KNOWN.residues @ np.linalg.solve(s * np.eye(len(b)) - a, b) + KNOWN.constant
    assert through_states == pytest.approx(KNOWN(s)[0], rel=1e-12)


@pytest.mark.parametrize("case", ["lengths", "not finite", "zero frequency"])
def test_vector_fit_rejects_bad_samples(case):
    f = np.logspace(6, 10, 50)
    values = KNOWN(2j * np.pi * f)
    if case == "lengths":
        f = f[:-1]
    elif case == "not finite":
        values[3] = np.nan
    else:
        f[0] = 0
    with pytest.raises(vectorfit.FitError):
        vectorfit.fit(f, values, vectorfit.real_poles(1e6, 1e10, 4))


# MACROMODEL IN PYTHON

@pytest.mark.parametrize("name", NAMES)
def test_macromodel_follows_the_model(name):
    f = np.linspace(50e6, 20e9, 400)
    network = channel.network(name, f)
    assert np.abs(loss_db(macromodel.sdd21(name, f)) - loss_db(network.s[:, 1, 0])).max() < 0.02
    assert np.abs(loss_db(macromodel.scc21(name, f)) - loss_db(network.s[:, 3, 2])).max() < 0.03
    for mode_model in macromodel.model(name).values():
        assert 0.9 * channel.delay(name) < mode_model.delay < channel.delay(name)


@pytest.mark.parametrize("name", NAMES)
def test_macromodel_is_passive(name):
    assert macromodel.passivity_margin(name) > 0


@pytest.mark.parametrize("louder_mode", ["odd", "even"])
def test_passivity_check_catches_a_gain(louder_mode, monkeypatch):
    assert macromodel.passivity_margin("long") > 0

    # leaks of negative resistance
    monkeypatch.setattr(macromodel, "LEAK", -macromodel.LEAK)
    assert macromodel.passivity_margin("long") < 0
    with pytest.raises(vectorfit.FitError):
        macromodel.write("long")
    monkeypatch.undo()

    # one mode's propagation with 1% of gain
    mode = macromodel.model("short")[louder_mode]
    louder = vectorfit.Rational(mode.propagation.poles, 1.01 * mode.propagation.residues, 0.0)
    monkeypatch.setitem(macromodel.model("short"), louder_mode,
                        macromodel.Mode(louder_mode, mode.delay, mode.leg, mode.shared, louder))
    assert macromodel.passivity_margin("short") < 0


# GENERATED NETLIST

@pytest.mark.parametrize("name", NAMES)
def test_netlist_file_is_current(name):
    committed = macromodel.path(name).read_text()
    assert committed.splitlines()[0] == macromodel.GENERATED
    assert compare.netlist_differences(committed, macromodel.netlist(name)) == []


def changed(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def test_netlist_comparison_within_tolerance():
    text = macromodel.path("short").read_text()
    line = next(x for x in text.splitlines() if x.startswith("Rzpa1 "))
    resistance = float(line.split()[-1])
    for factor, flagged in ((1 + 3e-5, False), (1 - 3e-5, False), (1 + 3e-4, True), (1 - 3e-4, True)):
        other = changed(text, line, line.rsplit(" ", 1)[0] + f" {resistance * factor:.8g}")
        assert bool(compare.netlist_differences(text, other)) is flagged
        assert bool(compare.netlist_differences(other, text)) is flagged


@pytest.mark.parametrize("case", ["node", "name", "sign", "missing line", "extra line", "empty"])
def test_netlist_comparison_catches_changes(case):
    text = macromodel.path("short").read_text()
    line = next(x for x in text.splitlines() if x.startswith("Bna "))
    other = {
        "node": lambda: changed(text, line, line.replace(" ma ", " mb ")),
        "name": lambda: changed(text, line, line.replace("Bna", "Bnx")),
        "sign": lambda: changed(text, line, line.replace("- V(woa)", "+ V(woa)")),
        "missing line": lambda: changed(text, line + "\n", ""),
        "extra line": lambda: changed(text, line + "\n", line + "\n" + line.replace("Bna", "Bnz") + "\n"),
        "empty": lambda: "",
    }[case]()
    assert compare.netlist_differences(text, other)
    assert compare.netlist_differences(other, text)


# NETLIST IN NGSPICE

@pytest.mark.parametrize("name", NAMES)
def test_pulse_matches_model(name, tmp_path):
    figures = compare.compare(name, tmp_path)
    assert abs(figures["peak_error_pct"]) <= 100 * compare.PEAK_TOLERANCE
    assert figures["rms_error_pct"] <= 100 * compare.RMS_TOLERANCE
    assert compare.passes(figures)


@pytest.mark.parametrize("name", NAMES)
def test_ac_matches_model(name, tmp_path):
    figures = compare.ac_figures(name, tmp_path)
    assert figures["sdd21_nyquist_loss_db"] == pytest.approx(channel.TARGET_LOSS_DB[name], abs=0.1)
    assert figures["sdd21_max_error_db"] < 0.05
    assert figures["scc21_max_error_db"] < 0.05
    assert figures["sdd12_max_error_db"] < 0.05

    # port impedances: reflections within 0.01 of the model at both ends and in both modes
    for key in ("sdd11_max_error", "sdd22_max_error", "scc11_max_error"):
        assert figures[key] < 0.01


def test_ac_modes_are_told_apart(tmp_path):
    f, differential, _ = compare.simulate_ac("long", tmp_path / "diff", "diff")
    _, common, _ = compare.simulate_ac("long", tmp_path / "common", "common")
    network = channel.network("long", f)
    assert np.abs(common - network.s[:, 3, 2]).max() < 0.01
    assert np.abs(common - network.s[:, 1, 0]).max() > 0.01
    assert np.abs(differential - network.s[:, 3, 2]).max() > 0.01


@pytest.mark.parametrize("name", NAMES)
def test_operating_point_settles_the_coupling_capacitors(name, tmp_path):
    point = compare.operating_point(name, tmp_path)
    for pin in ("txp", "txn"):
        assert point[pin] == pytest.approx(compare.SOURCE_COMMON, abs=1e-6)
    for node in ("xchannel.ap", "xchannel.an", "rxp", "rxn"):
        assert point[node] == pytest.approx(compare.LOAD_COMMON, abs=1e-4)


def test_long_transient_settles(tmp_path):
    seconds, ringing = compare.transient_cost("long", tmp_path)
    assert ringing < 1e-3
    assert seconds > 0


def test_comparison_catches_the_wrong_channel(tmp_path):
    text = macromodel.path("short").read_text().replace("channel_short", "channel_long")
    wrong = tmp_path / "channel_long.sp"
    wrong.write_text(text)
    figures = compare.compare("long", tmp_path / "run", path=wrong)
    assert not compare.passes(figures)
    ac = compare.ac_figures("long", tmp_path / "run_ac", path=wrong)
    assert abs(ac["sdd21_nyquist_loss_db"] - channel.TARGET_LOSS_DB["long"]) > 5


# BROKEN FILES

def garble(tmp_path, change):
    text = macromodel.path("short").read_text()
    target = tmp_path / "channel_short.sp"
    target.write_text(change(text))
    return target


BROKEN = {
    "missing": None,
    "truncated": lambda text: text[:len(text) // 2],
    "bad value": lambda text: changed(text, "Rleakap ap vss ", "Rleakap ap vss garbage "),
    "bad expression": lambda text: changed(text, "*V(sob1)", "*V(sob1"),
    "missing node": lambda text: changed(text, "Tob uob vss dob vss", "Tob uob vss dob"),
    "not generated": lambda text: changed(text, macromodel.GENERATED, "* edited"),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_netlist_raises(case, tmp_path):
    if BROKEN[case] is None:
        target = tmp_path / "channel_short.sp"
    else:
        target = garble(tmp_path, BROKEN[case])
    with pytest.raises((compare.ChannelFileError, spice.SimulationError)):
        compare.compare("short", tmp_path / "run", path=target)
    with pytest.raises((compare.ChannelFileError, spice.SimulationError)):
        compare.simulate_ac("short", tmp_path / "run_ac", path=target)
    with pytest.raises((compare.ChannelFileError, spice.SimulationError)):
        compare.operating_point("short", tmp_path / "run_op", path=target)
