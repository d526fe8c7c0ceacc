"""The summer deck's fb drive: the slicer cell, its clocks and its input, read from the deck."""
import re
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "summer_tap.sp"
VDD = 0.665
PERIOD = 1 / 6e9


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def value(expression, decision=10e-3, vdd=VDD):
    expression = expression.strip("{}")
    return eval(expression, {}, {"vdd": vdd, "decision": decision, "clock_amp": vdd / 2 / 0.866})


def number(text):
    scale = {"p": 1e-12, "n": 1e-9, "g": 1e9, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.e]+)([pngm]?)", text.lower())
    return float(match[1]) * scale.get(match[2], 1.0)


def element(name, text=None):
    for line in joined_lines(text if text is not None else DECK.read_text()):
        if line.split() and line.split()[0].lower() == name.lower():
            return line
    raise LookupError(name)


def clock(name, time, text=None):
    total = np.zeros(len(time))
    for source in (f"V{name}", f"V{name}h"):
        fields = element(source, text).split("sin(")[1].rstrip(")").split()
        offset, amplitude = value(fields[0]), value(fields[1])
        frequency, phase = number(fields[2]), float(fields[5])
        total += offset + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    return total


def pwl(name, time, text=None):
    fields = element(name, text).split("pwl(")[1].rstrip(")").split()
    points = np.array([(number(t), value(v)) for t, v in zip(fields[::2], fields[1::2])])
    return np.interp(time, points[:, 0], points[:, 1])


def test_fb_pins_sit_on_the_slicer_cell_with_a_deser4_and_no_ideal_source():
    text = DECK.read_text()
    decide = element("Xdecide").split()
    assert decide[1:4] == ["decidep", "deciden", "ckdb"] and decide[-5:] == ["fbp", "fbn", "vdd", "0", "slicer"]
    assert element("Xdeser").split()[1:6] == ["fbp", "ckd", "ckdb", "ckd", "ckdb"]
    assert element("Xsummer").split()[3:5] == ["fbp", "fbn"]
    sources = [line.split()[0] for line in joined_lines(text)
               if line[:1] in "VvBb" and re.search(r"\bfb[pn]\b", line)]
    assert sorted(sources) == ["Bfbn_force", "Bfbp_force"]


def test_clocks_rise_on_the_deck_instants_and_are_complementary():
    edges = 100e-12 + PERIOD * np.arange(6)
    assert clock("ckdb", edges) == pytest.approx(VDD / 2, abs=1e-3)
    assert np.all(clock("ckdb", edges + 5e-12) > VDD / 2 + 0.05)
    assert clock("ckd", edges + PERIOD / 2) == pytest.approx(VDD / 2, abs=1e-3)
    assert np.all(clock("ckd", edges + PERIOD / 2 + 5e-12) > VDD / 2 + 0.05)
    assert np.all(clock("ckd", edges + 5e-12) < VDD / 2 - 0.05)


def test_decisions_step_to_one_at_100_ps_and_back_at_600_ps():
    edges = 100e-12 + PERIOD * np.arange(-1, 6)
    difference = pwl("Vdecidep", edges) - pwl("Vdeciden", edges)
    assert difference == pytest.approx([-10e-3, 10e-3, 10e-3, 10e-3, -10e-3, -10e-3, -10e-3])
    common = (pwl("Vdecidep", edges) + pwl("Vdeciden", edges)) / 2
    assert common == pytest.approx(np.full(len(edges), 0.8 * VDD))


def test_the_clamps_hold_fb_for_the_operating_points_only():
    hold = pwl("Vhold", np.array([0.0, 40e-12, 60e-12, 100e-12]))
    assert hold == pytest.approx([1.0, 1.0, 0.0, 0.0])


def test_a_deck_without_its_slicer_is_refused():
    text = DECK.read_text().replace("Xdecide", "* Xdecide")
    with pytest.raises(LookupError):
        element("Xdecide", text)


def test_the_deck_prints_the_crossing_level_and_the_clock_timing():
    printed = " ".join(line for line in DECK.read_text().splitlines() if line.startswith("print"))
    for name in ("fb_cross_rise_frac", "fb_cross_fall_frac", "tap_clock_ps", "tap_band_clock_ps",
                 "dac_margin_switching_mv"):
        assert name in printed.split()
