"""Bench conventions shared by every Python bench: supplies, reference, transmitter, phases, codes."""
import os

import numpy as np

from rxlane import codes, prbs

TX_SWING = 0.6          # Vppd launched into a matched load
TX_COMMON = 0.35        # centre of a 0.7 V driver; the lane is AC coupled
TX_EDGE = 15e-12
TX_START = 100e-12      # first bit edge, and ck0's first rising edge at its source
SOURCE_OHMS = 50
CODE_OHMS = 1000
CLOCK_PEAK = 0.8660     # peak of sin(x) + sin(3x)/6
IREF = 20e-6
REF_OHMS = 100e3        # the reference source's own resistance, returned to vdd
CHANNELS = {"long": "channel_long", "short": "channel_short"}
DELAY_CODE = 2
PI_SEPARATION = 16
BIAS = "xbias iref vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vdd 0 bias"
# rx_lane's supply port of each block group, by group name
LANE_SUPPLIES = {"frontend": "vdd_frontend", "summers": "vdd_summers", "slicers": "vdd_slicers",
                 "clkin": "vdd_clkin", "pi": "vdd_pi", "deser": "vdd_deser", "bias": "vdd_bias"}
# zero-volt meter of each group, between the bench's vdd and the group's port
LANE_METERS = {group: f"vmeter_{group}" for group in LANE_SUPPLIES}
LANE_PINS = ("0 " + " ".join(LANE_SUPPLIES.values())
             + " inp inn iref ck7 ck6 ck5 ck4 ck3 ck2 ck1 ck0 ctle1 ctle0 "
             "dly3 dly2 dly1 dly0 tap4 tap3 tap2 tap1 tap0 "
             + " ".join(f"{p}{k}" for p in ("thde", "thdo", "thee", "theo")
                        for k in range(6, -1, -1)) + " "
             + " ".join(f"{s}{n}{k}" for s in "de" for n, w in
                        (("sela", 4), ("selb", 4), ("wb", 8))
                        for k in range(w - 1, -1, -1)) + " rst_n "
             + " ".join(f"q{s}{k}" for s in ("de", "do", "ee", "eo")
                        for k in range(3, -1, -1))
             + " clk_1g5").split()
# Every leaf block of rx_lane, one subcircuit file each in circuits/
LANE_BLOCKS = ("rx_term", "ctle_stage1", "ctle_stage2", "delay_buf", "summer", "slicer",
               "clk_inbuf", "pi", "cml2cmos", "deser4", "div4", "bias")
# wrdata columns of a whole-lane transient, in the order lane.txt holds them
LANE_VECTORS = tuple(["v(xlane.sep)", "v(xlane.sen)", "v(xlane.sop)", "v(xlane.son)",
                      "v(xlane.ckd)", "v(xlane.ckdb)", "v(cks0)", "v(clk_1g5)"]
                     + [f"v(q{stream}{bit})" for stream in ("de", "do", "ee", "eo")
                        for bit in range(3, -1, -1)]
                     + ["v(xlane.cke)", "v(xlane.ckeb)"]
                     + [f"@n.xlane.xsum{side}.ntap{pin}[ids]" for side in ("even", "odd")
                        for pin in ("p", "n")]
                     + ["i(vdd_lane)"])
# Largest transient step of a deck that holds clocked slicers. At ff the kit's models
# stall such decks at 2 ps ("timestep too small" at a clock node, see the lane note);
# 1 ps runs through.
LARGEST_STEPS = {"ff": "1p"}
DEFAULT_LARGEST_STEP = "2p"


def largest_step(corner):
    return LARGEST_STEPS.get(corner, DEFAULT_LARGEST_STEP)


# Largest step of a deck that holds only the channel, the front end and the summers,
# the slicers as capacitance: 4 ps ran through at ff too, and 12 ns of PRBS7 pulses
# moved by at most 0.36 mV of 205 mV at tt (0.45 of 243 at ff) against 2 ps (1 ps at
# ff), at a half (a quarter) of the CPU (model note).
FRONT_END_STEP = "4p"


RESET_RELEASE = 0.3e-9  # after the operating point, before the first bit
# Whole-lane decks grow the phases' swing from zero over this time, so that the
# transient's operating point has every phase at vdd/2; it ends before the reset.
CLOCK_RAMP = 0.2e-9

# Whole-lane solver settings, in the order a deck tries them when its operating point
# fails. Newton at the whole lane passes or fails on changes as small as the shunt's
# value (with the crossed-slicer fault at tt, 1e12 and 1e9 Ohm failed where 1e10 Ohm
# and the sparse solver passed). With 1e12 Ohm first, the transient at ff 85 C 0.665 V
# and at ss with R and C at -10% fell to steps of 5 to 20 fs from the start for some
# codes, which every other setting ran through (converter note).
SOLVER_OPTIONS = ("klu rshunt=1e10", "klu rshunt=1e12", "rshunt=1e12")
RESET_EDGE = 20e-12


def supplies(vdd):
    """Lane supply and the 20 uA reference into the bias block, its resistance to vdd."""
    return [f"vdd_lane vdd 0 {vdd}",
            f"iref vdd iref {IREF}",
            f"rref vdd iref {REF_OHMS:g}"]


def lane_supplies(vdd):
    """The lane supply with a meter for each block group of rx_lane. The bias
    reference draws through the bias group's meter, so that the groups add up to
    the lane supply."""
    lines = [f"vdd_lane vdd 0 {vdd}"]
    lines += [f"{LANE_METERS[group]} vdd {port} 0" for group, port in LANE_SUPPLIES.items()]
    return lines + [f"iref {LANE_SUPPLIES['bias']} iref {IREF}",
                    f"rref {LANE_SUPPLIES['bias']} iref {REF_OHMS:g}"]


def transmitter(symbols, ui, channel, start=TX_START):
    """Differential driver at 50 Ohm a side into the channel, ending on inp/inn.

    symbols holds +1, -1 or 0 (idle at the common mode) for each bit. A 50 Ohm
    source puts half its open-circuit swing across the matched line; it idles at
    the common mode, so the coupling capacitors start settled.
    """
    swing = TX_SWING / 2
    symbols = np.asarray(symbols, dtype=float)
    high = prbs.pwl_points(list(TX_COMMON + swing * symbols), ui, TX_EDGE, start, TX_COMMON)
    low = prbs.pwl_points(list(TX_COMMON - swing * symbols), ui, TX_EDGE, start, TX_COMMON)
    return [
        prbs.pwl_source("vtxp", "txsp", "0", high),
        prbs.pwl_source("vtxn", "txsn", "0", low),
        f"rtxp txsp txp {SOURCE_OHMS}",
        f"rtxn txsn txn {SOURCE_OHMS}",
        f"xchannel txp txn inp inn 0 {CHANNELS[channel]}",
    ]


def clock_sources(vdd, ui, start=TX_START, ramp=None):
    """Eight bench phases, ck0 rising through vdd/2 at start, through 50 Ohm.

    Each phase is a fundamental plus a sixth of its third harmonic: a real,
    rail-to-rail edge of about 25 ps with no corner for the solver to stop at.
    With ramp (seconds) the swing grows from zero to full over that time, so
    that every phase sits at vdd/2 at the transient's operating point.
    """
    period = 2 * ui
    frequency = 1 / period
    amplitude = vdd / 2 / CLOCK_PEAK
    lines = []
    for k in range(8):
        rising = start + k * period / 8
        phase = (-rising / period * 360) % 360
        if ramp is None:
            lines.append(f"vck{k} cks{k} ckh{k} sin({vdd / 2} {amplitude:.5f} {frequency:.6e} 0 0 {phase:.4f})")
            lines.append(f"vckh{k} ckh{k} 0 sin(0 {amplitude / 6:.5f} {3 * frequency:.6e} 0 0 {(3 * phase) % 360:.4f})")
        else:
            omega = 2 * np.pi * frequency
            angle = np.radians(phase)
            lines.append(f"bck{k} cks{k} 0 v = {vdd / 2} + {amplitude:.5f} * min(1, time / {ramp:.4e})"
                         f" * (sin({omega:.8e} * time + {angle:.8f})"
                         f" + sin({3 * omega:.8e} * time + {3 * angle:.8f}) / 6)")
        lines.append(f"rck{k} cks{k} ck{k} {SOURCE_OHMS}")
    return lines


def code_levels(vdd, ctle, tap, pi_data, thresholds=(0, 0, 0, 0), delay=DELAY_CODE,
                separation=PI_SEPARATION, pi_edge=None):
    """Rail level of every code pin of rx_lane, by pin name.

    thresholds are the codes of the data even, data odd, edge even and edge odd
    slicers, in that order. The edge interpolator runs at pi_data + separation
    unless pi_edge is given.
    """
    levels = {}

    def put(prefix, bits):
        width = len(bits)
        for k, bit in enumerate(bits):
            levels[f"{prefix}{width - 1 - k}"] = vdd if bit else 0.0

    put("ctle", codes.binary(ctle, 2))
    put("dly", codes.thermometer(delay, 4))
    put("tap", codes.binary(tap, 5))
    for prefix, code in zip(("thde", "thdo", "thee", "theo"), thresholds):
        put(prefix, codes.threshold_bits(code))
    edge = (pi_data + separation) % 64 if pi_edge is None else pi_edge
    for side, code in (("d", pi_data), ("e", edge)):
        sela, selb, wb = codes.pi_bits(code)
        put(f"{side}sela", sela)
        put(f"{side}selb", selb)
        put(f"{side}wb", wb)
    return levels


def code_sources(levels, prefixes=None):
    """Code pins driven from rail sources through 1 kOhm, those named by prefixes only."""
    lines = []
    for pin, level in sorted(levels.items()):
        if prefixes is None or pin.startswith(prefixes):
            lines.append(f"vc_{pin} s_{pin} 0 dc {level}")
            lines.append(f"rc_{pin} s_{pin} {pin} {CODE_OHMS}")
    return lines


def lane_instance(levels, vdd, release=RESET_RELEASE):
    """rx_lane with every code pin driven from its rail source, the reset held low
    through the operating point and released at release, and the logic's input
    loads on the deserialiser outputs."""
    lines = ["xlane " + " ".join(LANE_PINS) + " rx_lane"] + code_sources(levels)
    lines.append(prbs.pwl_source("vrst", "s_rst_n", "0",
                                 [(0.0, 0.0), (release, 0.0), (release + RESET_EDGE, vdd)]))
    lines.append(f"rrst s_rst_n rst_n {CODE_OHMS}")
    for pin in LANE_PINS:
        if pin.startswith("q") or pin == "clk_1g5":
            load = "2f" if pin == "clk_1g5" else "1f"
            lines.append(f"cl_{pin} {pin} 0 {load}")
    return lines


def print_figures(figures, corner=None):
    """A bench's figures as signoff reads them, after a corner line where one run
    covers several corners."""
    if corner is not None:
        print(f"corner = {corner}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


def process_cpu_seconds():
    """CPU seconds of this process and of every child it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system
