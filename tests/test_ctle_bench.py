"""Known answers for the measurements of benches/ctle.py, and refusals of garbled input."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rxlane.bench import TX_START
from rxlane.measure import MeasurementError

SPEC = importlib.util.spec_from_file_location(
    "ctle_bench", Path(__file__).resolve().parent.parent / "benches" / "ctle.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UI = bench.UI
STEP = 0.25e-12


def grid(bits, start=0.0):
    return start + np.arange(int(np.ceil(bits * UI / STEP)) + 1) * STEP


def nrz(time, symbols, level, edge=20e-12, start=0.0):
    """Symbols at level volts, linear edges of `edge` centred on each bit boundary,
    so that every bit is flat from edge/2 after its start to edge/2 before its end."""
    wave = np.full(len(time), symbols[0] * level, dtype=float)
    for k in range(1, len(symbols)):
        boundary = start + k * UI
        ramp = np.clip((time - boundary + edge / 2) / edge, 0, 1)
        wave += (symbols[k] - symbols[k - 1]) * level * ramp
    return wave


SYMBOLS = np.array([1, -1, -1, 1, 1, 1, -1, 1, -1, -1, 1, -1, 1, 1, -1, -1], dtype=float)


# AC

def test_ac_figures_of_a_zero_and_a_pole():
    frequency = np.logspace(7, 10.6, 400)
    zero, pole = 1e9, 10e9
    gain = 0.3 * np.abs((1 + 1j * frequency / zero) / (1 + 1j * frequency / pole))
    figures = bench.ac_figures(frequency, gain)
    expected = 20 * np.log10(abs((1 + 6j) / (1 + 0.6j)) / abs((1 + 0.01j) / (1 + 0.001j)))
    assert figures["peaking_db"] == pytest.approx(expected, abs=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(0.3), abs=0.01)
    assert figures["peak_ghz"] == pytest.approx(frequency[-1] / 1e9)


def test_ac_figures_peak_inside_the_sweep():
    frequency = np.logspace(7, 10.6, 400)
    gain = 1 / np.abs(1 - (frequency / 7e9) ** 2 + 1j * frequency / 7e9 / 3)
    resonance = 7 * np.sqrt(1 - 2 / 36)
    assert bench.ac_figures(frequency, gain)["peak_ghz"] == pytest.approx(resonance, rel=0.01)


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "backwards", "no_6g", "shape"])
def test_ac_figures_refuses_garbled_input(garble):
    frequency = np.logspace(7, 10.6, 50)
    gain = np.ones(50)
    if garble == "nan":
        gain[3] = np.nan
    elif garble == "negative":
        gain[3] = -1
    elif garble == "short":
        gain = gain[:-1]
    elif garble == "backwards":
        frequency = frequency[::-1]
    elif garble == "no_6g":
        frequency = np.logspace(7, 9.5, 50)
    elif garble == "shape":
        gain = np.ones((50, 2))
    with pytest.raises(MeasurementError):
        bench.ac_figures(frequency, gain)


# TAIL MARGIN

def dip(time, at, depth, width=20e-12):
    return depth * np.exp(-((time - at) / width) ** 2)


def test_tail_margin_known_minimum():
    time = grid(40)
    vds = 0.25 - dip(time, 2.0e-9, 0.08) - dip(time, 0.29e-9, 0.02)
    vdsat = np.full(len(time), 0.15)
    margin, instant = bench.tail_margin(time, vds, vdsat, (time[0], time[-1]))
    assert margin == pytest.approx(0.25 - 0.08 - 0.15, abs=1e-6)
    assert instant == pytest.approx(2.0e-9, abs=STEP)


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_tail_margin_takes_vdsat_at_that_instant(order):
    """The lowest Vds is not the smallest margin where vdsat is higher elsewhere,
    whichever comes first."""
    time = grid(40)
    low_vds, high_vdsat = order
    vds = 0.25 - dip(time, low_vds, 0.06) - dip(time, high_vdsat, 0.03)
    vdsat = 0.15 + dip(time, high_vdsat, 0.05)
    margin, instant = bench.tail_margin(time, vds, vdsat, (time[0], time[-1]))
    assert margin == pytest.approx(0.25 - 0.03 - 0.20, abs=1e-6)
    assert instant == pytest.approx(high_vdsat, abs=STEP)


def test_tail_margin_ignores_what_lies_outside_the_window():
    time = grid(40)
    vds = 0.25 - dip(time, 0.5e-9, 0.2) - dip(time, 2.5e-9, 0.05)
    vdsat = np.full(len(time), 0.15)
    margin, instant = bench.tail_margin(time, vds, vdsat, (1.5e-9, time[-1]))
    assert margin == pytest.approx(0.05, abs=1e-6)
    assert instant == pytest.approx(2.5e-9, abs=STEP)


@pytest.mark.parametrize("garble", ["nan", "length", "backwards", "outside", "empty",
                                    "vdsat_zero", "one_point"])
def test_tail_margin_refuses_garbled_input(garble):
    time = grid(10)
    vds = np.full(len(time), 0.25)
    vdsat = np.full(len(time), 0.15)
    window = (time[1], time[-2])
    if garble == "nan":
        vds[5] = np.nan
    elif garble == "length":
        vdsat = vdsat[:-1]
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "outside":
        window = (time[1], time[-1] + 1e-12)
    elif garble == "empty":
        window = (time[5], time[5])
    elif garble == "vdsat_zero":
        vdsat[3] = 0
    elif garble == "one_point":
        time, vds, vdsat = time[:1], vds[:1], vdsat[:1]
        window = (0, 1e-12)
    with pytest.raises(MeasurementError):
        bench.tail_margin(time, vds, vdsat, window)


def test_tail_margin_refuses_a_window_between_points():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasurementError):
        bench.tail_margin(time, np.ones(3), np.ones(3) * 0.1, (0.2e-9, 0.8e-9))


# COMPRESSION

def compressed(wave, peak, loss):
    """A cubic that takes `peak` to peak * (1 - loss) and is monotonic below it."""
    return wave * (1 - loss * (wave / peak) ** 2)


def test_eye_centre_of_a_rectified_sine():
    time = grid(20)
    wave = np.sin(np.pi * time / UI)
    assert bench.eye_centre(time, wave, (0.0, 16 * UI)) == pytest.approx(UI / 2)


def test_compression_known_answer():
    time = grid(len(SYMBOLS))
    reference = nrz(time, SYMBOLS, 0.2)
    large = compressed(reference, 0.2, 0.1)
    value, phase = bench.compression(time, large, reference, (0.0, 16 * UI))
    assert value == pytest.approx(100 * 0.02 / 0.18, rel=1e-6)
    assert 10e-12 <= phase <= UI - 10e-12


def test_compression_of_a_linear_wave_is_zero():
    time = grid(len(SYMBOLS))
    reference = nrz(time, SYMBOLS, 0.2)
    assert bench.compression(time, reference, reference, (0.0, 16 * UI))[0] == pytest.approx(0)


def test_compression_counts_expansion_too():
    time = grid(len(SYMBOLS))
    reference = nrz(time, SYMBOLS, 0.2)
    value, _ = bench.compression(time, 1.05 * reference, reference, (0.0, 16 * UI))
    assert value == pytest.approx(100 * 0.01 / 0.21, rel=1e-6)


def test_compression_is_over_the_large_peak_in_its_window():
    """Bits outside the window, however compressed, do not count."""
    time = grid(len(SYMBOLS))
    reference = nrz(time, SYMBOLS, 0.2)
    large = np.where(time < 8 * UI, 0.5 * reference, compressed(reference, 0.2, 0.04))
    value, _ = bench.compression(time, large, reference, (8 * UI, 16 * UI))
    assert value == pytest.approx(100 * 0.008 / 0.192, rel=1e-6)


@pytest.mark.parametrize("garble", ["flat", "nan", "length", "outside", "short_window"])
def test_compression_refuses_garbled_input(garble):
    time = grid(len(SYMBOLS))
    reference = nrz(time, SYMBOLS, 0.2)
    large = 0.9 * reference
    window = (0.0, 16 * UI)
    if garble == "flat":
        large = np.zeros(len(time))
    elif garble == "nan":
        reference[100] = np.nan
    elif garble == "length":
        large = large[1:]
    elif garble == "outside":
        window = (0.0, 17 * UI)
    elif garble == "short_window":
        window = (0.0, UI / 2)
    with pytest.raises(MeasurementError):
        bench.compression(time, large, reference, window)


# CHOOSING THE WORST

@pytest.mark.parametrize("figures", [{"a": 1.0, "b": -2.0}, {"b": -2.0, "a": 1.0}])
def test_worst_picks_the_smallest_in_either_order(figures):
    assert bench.worst(figures) == ("b", -2.0)
    assert bench.worst(figures, smallest=False) == ("a", 1.0)


@pytest.mark.parametrize("figures", [{}, {"a": 1.0, "b": np.nan}])
def test_worst_refuses_nothing_or_nan(figures):
    with pytest.raises(MeasurementError):
        bench.worst(figures)


# TRAINED CODES

def compressions(long, short):
    figures = {f"compression_long_code{code}_pct": value for code, value in enumerate(long)}
    figures.update({f"compression_short_code{code}_pct": value
                    for code, value in enumerate(short)})
    return figures


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_trained_compression_leaves_out_the_over_equalised_short_codes(corner):
    figures = compressions([3.1, 2.0, 4.2, 2.5], [3.9, 29.0, 48.0, 67.0])
    assert bench.trained_compression(figures, ("long", "short"), corner) == (("long", 2), 4.2)


def test_trained_compression_takes_short_code2_at_ff():
    figures = compressions([3.1, 2.0, 4.2, 2.5], [3.9, 29.0, 13.2, 67.0])
    assert bench.trained_compression(figures, ("long", "short"), "ff") == (("short", 2), 13.2)
    figures = compressions([3.1, 2.0, 4.2, 2.5], [4.6, 29.0, 1.0, 67.0])
    assert bench.trained_compression(figures, ("long", "short"), "ff") == (("short", 0), 4.6)


@pytest.mark.parametrize("channels", [("long", "short"), ("short", "long")])
def test_trained_compression_takes_short_code0_when_it_is_larger(channels):
    figures = compressions([3.1, 2.0, 4.2, 2.5], [4.6, 1.0, 1.0, 1.0])
    assert bench.trained_compression(figures, channels, "ss") == (("short", 0), 4.6)


@pytest.mark.parametrize("long", [[4.9, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 4.9]])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_trained_compression_takes_every_long_code(long, corner):
    figures = compressions(long, [2.0, 9.0, 2.0, 9.0])
    assert bench.trained_compression(figures, ("long", "short"), corner)[1] == 4.9


def test_trained_compression_of_one_channel():
    figures = compressions([3.1, 2.0, 4.2, 2.5], [3.9, 29.0, 48.0, 67.0])
    assert bench.trained_compression(figures, ("short",), "ss") == (("short", 0), 3.9)


@pytest.mark.parametrize("garble", ["missing", "missing_ff_code", "nan", "unknown_channel",
                                    "no_channel", "unknown_corner"])
def test_trained_compression_refuses_missing_input(garble):
    figures = compressions([3.1, 2.0, 4.2, 2.5], [3.9, 29.0, 48.0, 67.0])
    channels, corner = ("long", "short"), "ff"
    if garble == "missing":
        del figures["compression_long_code3_pct"]
    elif garble == "missing_ff_code":
        del figures["compression_short_code2_pct"]
    elif garble == "nan":
        figures["compression_short_code0_pct"] = np.nan
    elif garble == "unknown_channel":
        channels = ("long", "medium")
    elif garble == "no_channel":
        channels = ()
    elif garble == "unknown_corner":
        corner = "sf"
    with pytest.raises((MeasurementError, bench.BenchError)):
        bench.trained_compression(figures, channels, corner)


# PRINTED VALUES

def test_read_printed():
    log = "noise\nvcm_v = 5.5e-01\nstage1_ma = 1.1\nother = 3\n"
    assert bench.read_printed(log, ["vcm_v", "stage1_ma"]) == {"vcm_v": 0.55, "stage1_ma": 1.1}


@pytest.mark.parametrize("log", ["vcm_v = 0.5\n", "vcm_v = 0.5\nstage1_ma = \n",
                                 "vcm_v = 0.5\nstage1_ma = nan\n",
                                 "vcm_v = 0.5\nvcm_v = 0.5\nstage1_ma = 1\n"])
def test_read_printed_refuses_missing_or_garbled(log):
    with pytest.raises(MeasurementError):
        bench.read_printed(log, ["vcm_v", "stage1_ma"])


# PLAN

def test_window_plan_known_answer():
    plan = bench.window_plan(0.0, codes=(0, 3), bits=10, warm=2, settle=3)
    assert plan["count"] == 26
    assert plan["schedule"] == [(0.0, 0), (pytest.approx(TX_START + 12 * UI), 3)]
    assert plan["windows"][0] == pytest.approx((TX_START + 2 * UI, TX_START + 12 * UI))
    assert plan["windows"][3] == pytest.approx((TX_START + 15 * UI, TX_START + 25 * UI))
    assert plan["stop"] == pytest.approx(TX_START + 26 * UI)


def test_window_plan_waits_for_the_channel():
    plan = bench.window_plan(2.0e-9, codes=(1,), bits=127, warm=8, settle=12)
    assert plan["windows"][1][0] == pytest.approx(TX_START + (24 + 8) * UI)
    assert plan["windows"][1][1] - plan["windows"][1][0] == pytest.approx(127 * UI)


def test_every_window_opens_settle_bits_after_its_code_switched():
    plan = bench.window_plan(1.9e-9)
    switches = [time for time, _ in plan["schedule"]] + [plan["stop"]]
    for k, (switch, code) in enumerate(plan["schedule"]):
        start, stop = plan["windows"][code]
        if k:
            assert start - switch == pytest.approx(bench.SETTLE_UI * UI)
        assert stop <= switches[k + 1]


@pytest.mark.parametrize("arguments", [dict(delay=-1e-9), dict(delay=np.nan),
                                       dict(delay=0.0, codes=()), dict(delay=0.0, bits=0),
                                       dict(delay=0.0, codes=(1, 1))])
def test_window_plan_refuses_nonsense(arguments):
    with pytest.raises(bench.BenchError):
        bench.window_plan(**arguments)


# ONE CHANNEL'S FIGURES

def synthetic_channel(worse_side_by_code):
    """A transient of two codes in the order the deck writes its probes: stage 2
    large and small, stage 1 large and small, then Vds and vdsat of each tail."""
    codes = tuple(worse_side_by_code)
    plan = bench.window_plan(0.0, codes=codes, bits=len(SYMBOLS), warm=0, settle=4)
    time = grid(plan["count"] + 2)
    symbols = np.tile(SYMBOLS, 3)[:plan["count"] + 2]
    reference = nrz(time, symbols, 0.2, start=TX_START)
    losses = {code: 0.02 + 0.03 * k for k, code in enumerate(codes)}
    large = reference.copy()
    for code, (start, stop) in plan["windows"].items():
        here = (time >= start - 2 * UI) & (time <= stop + 2 * UI)
        large[here] = compressed(reference[here], 0.2, losses[code])
    waves = [large, reference / bench.SMALL_RATIO, reference / 2, reference / 2 / bench.SMALL_RATIO]
    dips = {}
    for k, (code, side) in enumerate(worse_side_by_code.items()):
        start, stop = plan["windows"][code]
        dips[(code, side)] = (start + 5.3 * UI, 0.05 + 0.01 * k)
    for stage in bench.STAGES:
        for side in bench.SIDES:
            vds = 0.25 + 0.05 * (stage - 1) - sum(
                dip(time, at, depth) for (_, dipped), (at, depth) in dips.items()
                if dipped == side)
            waves += [vds, np.full(len(time), 0.15)]
    return plan, time, waves, losses


@pytest.mark.parametrize("worse", [{0: "p", 3: "n"}, {3: "n", 0: "p"}, {0: "n", 3: "p"}])
def test_channel_figures_pick_the_worst_tail_and_code(worse):
    plan, time, waves, losses = synthetic_channel(worse)
    figures = bench.large_signal_figures("long", plan, time, waves)
    codes = list(worse)
    for k, code in enumerate(codes):
        depth = 0.05 + 0.01 * k
        assert figures[f"tail_margin_stage1_long_code{code}_mv"] == pytest.approx(
            1e3 * (0.10 - depth), abs=0.01)
        assert figures[f"tail_margin_stage2_long_code{code}_mv"] == pytest.approx(
            1e3 * (0.15 - depth), abs=0.01)
    assert figures["tail_margin_stage1_long_mv"] == pytest.approx(1e3 * 0.04, abs=0.01)
    assert figures["tail_margin_stage2_long_mv"] == pytest.approx(1e3 * 0.09, abs=0.01)
    for code in codes:
        loss = losses[code]
        assert figures[f"compression_long_code{code}_pct"] == pytest.approx(
            100 * 0.2 * loss / (0.2 * (1 - loss)), rel=1e-6)
        assert figures[f"compression_stage1_long_code{code}_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["compression_long_pct"] == pytest.approx(100 * 0.05 / 0.95, rel=1e-6)


# DELAY BUFFER AND SUMMER TAILS

NETLIST = """.subckt delay_buf inp inn outp outn vbn vdd vss
Ntailp1 sp1 vbn vss vss nmos_lvt nfin=41
Ntailn1 sn1 vbn vss vss nmos_lvt nfin=41
Ntailp2 sp2 vbn
+ vss vss nmos_lvt nfin=52
Ntailn2 sn2 vbn lown vss nmos_lvt nfin=52
.ends delay_buf
.subckt summer inp inn fbp fbn outp outn tap4 tap3 tap2 tap1 tap0 vbn vdd vss
Ntail main vbn vss vss nmos_lvt nfin=148
Ntapcell4 tap g4 vss vss nmos_lvt nfin=32
Ntapcell3 tap g3 vss vss nmos_lvt nfin=16
Ntapcell2 tap g2 vss vss nmos_lvt nfin=8
Ntapcell1 tap g1 vss vss nmos_lvt nfin=4
Ntapcell0 tap g0 vss vss nmos_lvt nfin=2
.ends summer
"""


def test_device_nets_reads_drain_and_source():
    assert bench.device_nets(NETLIST, "delay_buf", "ntailp1") == ("sp1", None)
    assert bench.device_nets(NETLIST, "delay_buf", "ntailp2") == ("sp2", None)
    assert bench.device_nets(NETLIST, "delay_buf", "ntailn2") == ("sn2", "lown")
    assert bench.device_nets(NETLIST, "summer", "ntail") == ("main", None)


def test_device_nets_looks_only_inside_its_cell():
    with pytest.raises(bench.BenchError):
        bench.device_nets(NETLIST, "summer", "ntailp1")


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("Ntailp1", "Ntailq1"),
    NETLIST.replace("Ntailp1 sp1 vbn vss vss", "Ntailp1 sp1 vbn vdd vss"),
    NETLIST.replace("Ntailp1 sp1 vbn vss vss", "Ntailp1 outp vbn vss vss"),
    NETLIST.replace("Ntailp1 sp1 vbn vss vss nmos_lvt nfin=41", "Ntailp1 sp1 vbn"),
    ""])
def test_device_nets_refuses_a_missing_or_miswired_tail(netlist):
    with pytest.raises(bench.BenchError):
        bench.device_nets(netlist, "delay_buf", "ntailp1")


MAIN_GROUPS = ["delay", "summer_even_main", "summer_odd_main"]
DAC_GROUPS = ["summer_even_dac", "summer_odd_dac"]


def test_block_groups_of_each_deck():
    assert bench.block_groups(("delay", "main")) == MAIN_GROUPS
    assert bench.block_groups(("dac",)) == DAC_GROUPS


@pytest.mark.parametrize("kinds", [(), ("tap",), ("main", "dacs")])
def test_block_groups_refuses_an_unknown_kind(kinds):
    with pytest.raises(bench.BenchError):
        bench.block_groups(kinds)


def test_block_probes_name_every_tail_of_both_summers():
    probes = bench.block_probes(NETLIST, MAIN_GROUPS + DAC_GROUPS)
    assert len(probes) == 4 + 2 * 6
    assert probes[("delay", "ntailp1")] == ("v(xlarge.xdelay.sp1)", ["xlarge.xdelay.sp1"],
                                            "@n.xlarge.xdelay.ntailp1[vdssat]")
    assert probes[("delay", "ntailn2")][0] == "v(xlarge.xdelay.sn2)-v(xlarge.xdelay.lown)"
    assert probes[("summer_odd_main", "ntail")][0] == "v(xlarge.xsumodd.main)"
    assert probes[("summer_even_dac", "ntapcell0")][2] == "@n.xlarge.xsumeven.ntapcell0[vdssat]"


def test_block_probes_of_the_dac_deck_are_the_dac_cells_alone():
    probes = bench.block_probes(NETLIST, DAC_GROUPS)
    assert sorted(probes) == sorted((f"summer_{side}_dac", f"ntapcell{bit}")
                                    for side in ("even", "odd") for bit in range(5))
    assert sorted(bench.block_probes(NETLIST, MAIN_GROUPS)) == sorted(
        [("delay", device) for device in bench.DELAY_TAILS]
        + [("summer_even_main", "ntail"), ("summer_odd_main", "ntail")])


FRONT = ["xdelay c2p c2n dbp dbn dly3 dly2 dly1 dly0 vbn2 vdd 0 delay_buf",
         "xsumeven dbp dbn 0 vdd sep sen tap4 tap3 tap2 tap1 tap0 vbn3 vdd 0 summer",
         "xsumodd dbp dbn 0 vdd sop son tap4 tap3 tap2 tap1 tap0 vbn4 vdd 0 summer"]
FB_NETS = {"xsumeven": ("fbevenp", "fbevenn"), "xsumodd": ("fboddp", "fboddn")}


def test_switched_summers_puts_fb_on_its_nets():
    lines = bench.switched_summers(FRONT, FB_NETS)
    assert lines[0] == FRONT[0]
    assert lines[1].split()[:6] == ["xsumeven", "dbp", "dbn", "fbevenp", "fbevenn", "sep"]
    assert lines[2].split()[3:5] == ["fboddp", "fboddn"]


@pytest.mark.parametrize("front", [FRONT[:2], [FRONT[0], FRONT[1], FRONT[2][:-7]]])
def test_switched_summers_refuses_a_missing_summer(front):
    with pytest.raises(bench.BenchError):
        bench.switched_summers(front, FB_NETS)


def pwl_values(line_block, time):
    """The value of a pwl_source block of lines at the given instants."""
    text = " ".join(line[1:] if line.startswith("+") else line
                    for line in line_block.splitlines())
    numbers = [float(x) for x in text.split("pwl(")[1].replace(")", " ").split()]
    corners = np.array(numbers).reshape(-1, 2)
    return np.interp(time, corners[:, 0], corners[:, 1])


def test_ideal_decisions_carry_the_other_paths_bits():
    symbols = np.array([1, -1, -1, 1, 1, 1, -1, -1, 1, -1], dtype=float)
    vdd, delay = 0.7, 0.3e-9
    lines, nets = bench.ideal_decisions(symbols, vdd, delay)
    assert nets == FB_NETS
    sources = {line.split()[0]: line for line in lines if line.startswith("v")}
    assert sorted(sources) == ["vfbevenn", "vfbevenp", "vfboddn", "vfboddp"]
    assert "rfbevenp s_fbevenp fbevenp 50" in lines
    for name, first, ends in (("even", 1, 2), ("odd", 0, 1)):
        bits = symbols[first::2]
        start = TX_START + delay + ends * UI + bench.FB_LATENCY
        # the middle of each two-UI hold, well clear of the 15 ps edges
        middle = start + (np.arange(len(bits)) * 2 + 1) * UI
        high = pwl_values(sources[f"vfb{name}p"], middle)
        low = pwl_values(sources[f"vfb{name}n"], middle)
        assert high == pytest.approx(np.where(bits > 0, vdd, 0.0))
        assert low == pytest.approx(np.where(bits > 0, 0.0, vdd))


FB_DECISIONS = {"xsumeven": ("dodd", "doddb"), "xsumodd": ("deven", "devenb")}


def sine_clock(lines, name, time):
    """The value of a decision clock's two sin sources at the given instants."""
    total = np.zeros(len(time))
    for line in lines:
        if line.split()[0] in (f"v{name}", f"v{name}h"):
            offset, amplitude, frequency, _, _, phase = (
                float(x) for x in line.split("sin(")[1].rstrip(")").split())
            total += offset + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase))
    return total


def test_decision_sources_carry_the_other_paths_bits():
    symbols = np.array([1, -1, -1, 1, 1, 1, -1, -1, 1, -1], dtype=float)
    vdd, delay = 0.7, 0.3e-9
    lines, nets = bench.decision_sources(symbols, vdd, delay)
    assert nets == FB_DECISIONS
    assert "xdodd in_doddp in_doddn ckdb 0 0 0 0 0 0 0 dodd doddb vdd 0 slicer" in lines
    assert "xdeven in_devenp in_devenn ckd 0 0 0 0 0 0 0 deven devenb vdd 0 slicer" in lines
    assert ("xdesdodd dodd ckd ckdb ckd ckdb 0 dodd_word3 dodd_word2 dodd_word1 dodd_word0 "
            "vdd 0 deser4") in lines
    sources = {line.split()[0]: line for line in lines if line.startswith("v") and "pwl(" in line}
    assert sorted(sources) == ["vdevenn", "vdevenp", "vdoddn", "vdoddp"]
    for name, first, clock in (("dodd", 1, "ckdb"), ("deven", 0, "ckd")):
        bits = symbols[first::2]
        # each clock rises through vdd/2 as its bit ends at the pins
        rising = TX_START + delay + (first + 1 + 2 * np.arange(len(bits))) * UI
        assert sine_clock(lines, clock, rising) == pytest.approx(vdd / 2, abs=1e-3)
        assert np.all(sine_clock(lines, clock, rising + 5e-12) > vdd / 2)
        # the slicer's input holds the bit over the low phase before its edge
        for before in (UI - 20e-12, 20e-12):
            high = pwl_values(sources[f"v{name}p"], rising - before)
            low = pwl_values(sources[f"v{name}n"], rising - before)
            assert high - low == pytest.approx(bits * bench.DECISION_VPPD)
            assert (high + low) / 2 == pytest.approx(np.full(len(bits), 0.8 * vdd))


def block_tails(dips, time, level=0.20, vdssat=0.12, groups=MAIN_GROUPS):
    """Tails of the groups at `level` over vdssat, with Gaussian dips {(group, device): (at, depth)}."""
    keys = [("delay", device) for device in bench.DELAY_TAILS]
    keys += [(f"summer_{side}_{kind}", device) for side in bench.SUMMERS
             for kind, devices in bench.SUMMER_TAILS.items() for device in devices]
    keys = [key for key in keys if key[0] in groups]
    tails = {}
    for key in keys:
        vds = np.full(len(time), level)
        if key in dips:
            at, depth = dips[key]
            vds = vds - dip(time, at, depth)
        tails[key] = (vds, np.full(len(time), vdssat))
    return tails


def two_codes():
    plan = bench.window_plan(0.0, codes=(0, 3), bits=16, warm=0, settle=4)
    return plan, grid(plan["count"] + 2)


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_block_figures_known_margins_in_either_order(order):
    plan, time = two_codes()
    first, second = order
    dips = {("delay", "ntailn2"): (plan["windows"][first][0] + 5.3 * UI, 0.05),
            ("delay", "ntailp1"): (plan["windows"][second][0] + 7.1 * UI, 0.02),
            ("summer_odd_main", "ntail"): (plan["windows"][second][0] + 3.2 * UI, 0.10),
            ("summer_even_main", "ntail"): (plan["windows"][first][0] + 9.6 * UI, 0.04)}
    figures = bench.block_figures("long", plan, time, block_tails(dips, time), MAIN_GROUPS)
    assert figures["delay_tail_margin_tailn2_long_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["delay_tail_margin_tailp1_long_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["delay_tail_margin_tailp2_long_mv"] == pytest.approx(80.0, abs=0.01)
    assert figures[f"delay_tail_margin_long_code{first}_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures[f"delay_tail_margin_long_code{second}_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["delay_tail_margin_long_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["summer_tail_margin_odd_main_long_mv"] == pytest.approx(-20.0, abs=0.01)
    assert figures["summer_tail_margin_even_main_long_mv"] == pytest.approx(40.0, abs=0.01)
    assert figures[f"summer_tail_margin_long_code{first}_mv"] == pytest.approx(40.0, abs=0.01)
    assert figures[f"summer_tail_margin_long_code{second}_mv"] == pytest.approx(-20.0, abs=0.01)
    assert figures["summer_tail_margin_long_mv"] == pytest.approx(-20.0, abs=0.01)
    assert not any("dac" in key for key in figures)


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_block_figures_of_the_dac_deck_in_either_order(order):
    plan, time = two_codes()
    first, second = order
    dips = {("summer_odd_dac", "ntapcell3"): (plan["windows"][second][0] + 3.2 * UI, 0.10),
            ("summer_even_dac", "ntapcell0"): (plan["windows"][first][0] + 11.4 * UI, 0.03)}
    tails = block_tails(dips, time, groups=DAC_GROUPS)
    figures = bench.block_figures("short", plan, time, tails, DAC_GROUPS)
    assert figures["summer_tail_margin_odd_dac_short_mv"] == pytest.approx(-20.0, abs=0.01)
    assert figures["summer_tail_margin_even_dac_short_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures[f"summer_dac_margin_short_code{first}_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures[f"summer_dac_margin_short_code{second}_mv"] == pytest.approx(-20.0, abs=0.01)
    assert figures["summer_dac_margin_short_mv"] == pytest.approx(-20.0, abs=0.01)
    assert not any(key.startswith(("delay", "summer_tail_margin_short")) or "main" in key
                   for key in figures)


def test_block_figures_follow_the_tail_level():
    """Twice the level over vdssat gives twice the margin."""
    plan, time = two_codes()
    once = bench.block_figures("short", plan, time, block_tails({}, time, level=0.15), MAIN_GROUPS)
    twice = bench.block_figures("short", plan, time, block_tails({}, time, level=0.18), MAIN_GROUPS)
    assert once["summer_tail_margin_short_mv"] == pytest.approx(30.0, abs=0.01)
    assert twice["summer_tail_margin_short_mv"] == pytest.approx(60.0, abs=0.01)
    assert twice["delay_tail_margin_short_mv"] == pytest.approx(60.0, abs=0.01)
    dac = bench.block_figures("long", plan, time,
                              block_tails({}, time, level=0.18, groups=DAC_GROUPS), DAC_GROUPS)
    assert dac["summer_dac_margin_long_mv"] == pytest.approx(60.0, abs=0.01)


def test_block_figures_ignore_a_dip_outside_every_window():
    plan, time = two_codes()
    dips = {("summer_even_dac", "ntapcell4"): (plan["windows"][3][0] - 2 * UI, 0.2)}
    tails = block_tails(dips, time, groups=DAC_GROUPS)
    figures = bench.block_figures("long", plan, time, tails, DAC_GROUPS)
    assert figures["summer_dac_margin_long_mv"] == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("garble", ["no_delay", "no_odd_main", "empty", "nan", "vdssat_zero",
                                    "dac_in_main_deck"])
def test_block_figures_refuse_missing_or_garbled_tails(garble):
    plan, time = two_codes()
    tails = block_tails({}, time)
    if garble == "no_delay":
        tails = {key: value for key, value in tails.items() if key[0] != "delay"}
    elif garble == "no_odd_main":
        tails = {key: value for key, value in tails.items() if key[0] != "summer_odd_main"}
    elif garble == "empty":
        tails = {}
    elif garble == "nan":
        tails[("delay", "ntailp2")][0][40] = np.nan
    elif garble == "vdssat_zero":
        tails[("summer_even_main", "ntail")][1][40] = 0
    elif garble == "dac_in_main_deck":
        tails.update(block_tails({}, time, groups=DAC_GROUPS))
    with pytest.raises(MeasurementError):
        bench.block_figures("long", plan, time, tails, MAIN_GROUPS)


@pytest.mark.parametrize("garble", ["no_odd_dac", "nan"])
def test_block_figures_of_the_dac_deck_refuse_missing_or_garbled_tails(garble):
    plan, time = two_codes()
    tails = block_tails({}, time, groups=DAC_GROUPS)
    if garble == "no_odd_dac":
        tails = {key: value for key, value in tails.items() if key[0] != "summer_odd_dac"}
    else:
        tails[("summer_odd_dac", "ntapcell2")][1][40] = np.inf
    with pytest.raises(MeasurementError):
        bench.block_figures("long", plan, time, tails, DAC_GROUPS)


def channel_figures(long, short):
    """Every per-channel figure that smallest_over_channels reads, long and short
    holding (ctle stage 1, stage 2, delay, summer even main, even dac, odd main, odd dac)."""
    figures = {}
    for channel, values in (("long", long), ("short", short)):
        stage1, stage2, delay, even_main, even_dac, odd_main, odd_dac = values
        figures[f"tail_margin_stage1_{channel}_mv"] = stage1
        figures[f"tail_margin_stage2_{channel}_mv"] = stage2
        figures[f"delay_tail_margin_{channel}_mv"] = delay
        figures[f"summer_tail_margin_{channel}_mv"] = min(even_main, even_dac, odd_main, odd_dac)
        for side, main, dac in (("even", even_main, even_dac), ("odd", odd_main, odd_dac)):
            figures[f"summer_tail_margin_{side}_main_{channel}_mv"] = main
            figures[f"summer_tail_margin_{side}_dac_{channel}_mv"] = dac
    return figures


@pytest.mark.parametrize("channels", [("long", "short"), ("short", "long")])
def test_smallest_over_channels_in_either_order(channels):
    figures = channel_figures((40, 90, 12, 70, 50, 65, 80), (35, 95, 20, 75, 45, 60, 85))
    picked = bench.smallest_over_channels(figures, channels, channels)
    assert picked == {"tail_margin_min_mv": 35, "delay_tail_margin_min_mv": 12,
                      "summer_tail_margin_min_mv": 45, "summer_main_margin_min_mv": 60,
                      "summer_dac_margin_min_mv": 45}


def test_smallest_over_channels_of_one_channel():
    figures = channel_figures((40, 90, 12, 70, 50, 65, 80), (35, 95, 20, 75, 45, 60, 85))
    picked = bench.smallest_over_channels(figures, ("long",), ("long",))
    assert picked["delay_tail_margin_min_mv"] == 12
    assert picked["summer_tail_margin_min_mv"] == 50


def test_smallest_over_channels_takes_the_dac_over_its_own_channels():
    figures = channel_figures((40, 90, 12, 70, 50, 65, 80), (35, 95, 20, 75, 45, 60, 85))
    for side in ("even", "odd"):
        del figures[f"summer_tail_margin_{side}_dac_short_mv"]
    picked = bench.smallest_over_channels(figures, ("long", "short"), ("long",))
    assert picked["summer_dac_margin_min_mv"] == 50
    assert picked["summer_main_margin_min_mv"] == 60
    assert picked["summer_tail_margin_min_mv"] == 50


@pytest.mark.parametrize("drop", ["delay_tail_margin_short_mv", "summer_tail_margin_odd_dac_long_mv",
                                  "tail_margin_stage2_long_mv"])
def test_smallest_over_channels_refuses_a_missing_figure(drop):
    figures = channel_figures((40, 90, 12, 70, 50, 65, 80), (35, 95, 20, 75, 45, 60, 85))
    del figures[drop]
    with pytest.raises(MeasurementError):
        bench.smallest_over_channels(figures, ("long", "short"), ("long", "short"))


def test_smallest_over_channels_refuses_no_dac_channel():
    figures = channel_figures((40, 90, 12, 70, 50, 65, 80), (35, 95, 20, 75, 45, 60, 85))
    with pytest.raises(MeasurementError):
        bench.smallest_over_channels(figures, ("long", "short"), ())


def fake_decks(monkeypatch, tmp_path, vds=0.20, vdssat=0.12):
    """A setting whose decks are kept as text and whose waves are flat at vds and vdssat."""
    from types import SimpleNamespace
    decks = {}
    setting = SimpleNamespace(vdd=0.665, step="2p", netlist=NETLIST, work=tmp_path,
                              library=lambda channel=None: "")

    def run(setting, name, text):
        decks[name] = text
        return ""

    def columns(path, count):
        stop = float(decks[Path(path).parent.name].split("tran 0.5p ")[1].split()[0])
        time = np.linspace(0, stop, 4001)
        return time, [np.full(len(time), vds if k % 2 == 0 else vdssat) for k in range(count)]

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench.spice, "wrdata_columns", columns)
    return setting, decks


def test_dac_deck_holds_the_slicers_at_the_clocked_step(monkeypatch, tmp_path):
    setting, decks = fake_decks(monkeypatch, tmp_path)
    plan, time, tails = bench.dac_signal(setting, "long", {"input": 1e-15}, bits=31)
    text = decks["dac_long"]
    assert "tran 0.5p" in text and text.split("tran 0.5p ")[1].split()[2] == "2p"
    assert "xdodd in_doddp in_doddn ckdb" in text and "xdesdeven deven" in text
    assert "ctle_path_small" not in text and "xsmall" not in text
    assert text.count("ctle_path_large") == 3
    assert [code for _, code in plan["schedule"]] == [0, 3]
    assert all(stop - start == pytest.approx(31 * UI) for start, stop in plan["windows"].values())
    figures = bench.block_figures("long", plan, time, tails, DAC_GROUPS)
    assert figures["summer_dac_margin_long_mv"] == pytest.approx(80.0, abs=0.01)
    assert sorted({group for group, _ in tails}) == DAC_GROUPS


def test_large_signal_deck_runs_at_the_front_end_step_on_ideal_decisions(monkeypatch, tmp_path):
    setting, decks = fake_decks(monkeypatch, tmp_path, vds=0.15)
    plan, time, waves, tails = bench.large_signal(setting, "short", {"input": 1e-15}, 2e-15)
    text = decks["large_short"]
    assert text.split("tran 0.5p ")[1].split()[2] == str(bench.FRONT_END_STEP)
    assert " slicer\n" not in text and " deser4\n" not in text
    assert "vfbevenp s_fbevenp" in text and "xsmall" in text
    assert sorted({group for group, _ in tails}) == MAIN_GROUPS
    figures = bench.block_figures("short", plan, time, tails, MAIN_GROUPS)
    assert figures["summer_tail_margin_short_mv"] == pytest.approx(30.0, abs=0.01)
