#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rxlane import bench, corners, prbs, spice  # noqa: E402

UI = 83.333e-12
EDGE = 15e-12
CODES = (0, 1, 2, 3)
TOP_CODE = 3
SWING = 0.6
TX_COMMON_MODE = 0.35
LEAD_BITS = 24
PRBS_BITS = 127
PRBS_SEED = 0x5A
SMALL_RATIO = 10
SUPPLIES = (0.665, 0.70, 0.735)
CIRCUITS = ROOT / "circuits"
CHANNELS = {"long": ROOT / "channel" / "channel_long.sp",
            "short": ROOT / "channel" / "channel_short.sp"}
BLOCKS = ("rx_term", "ctle_stage1", "ctle_stage2")


class Setup:
    """Corner header, cell netlists and run folder, from signoff or from the repo."""

    def __init__(self, corner, folder):
        given = corners.from_environment()
        if given:
            self.corner = given["corner"]
            self.header = given["header"]
            self.netlist = given["netlist"]
            self.folder = Path(given["dir"])
        else:
            self.corner = corner
            self.header = corners.header(corner)
            names = list(BLOCKS)
            if (CIRCUITS / "delay_buf.sp").exists():
                names.append("delay_buf")
            if (CIRCUITS / "bias.sp").exists():
                names.append("bias")
            self.netlist = "\n".join((CIRCUITS / f"{name}.sp").read_text() for name in names)
            self.folder = Path(folder)
        self.delay_buf = ".subckt delay_buf" in self.netlist.lower()
        self.bias = ".subckt bias " in self.netlist.lower()


# DECK PIECES

def bias_source(vbn):
    return f"""Iref_{vbn} vdd {vbn} 20u
Rref_{vbn} vdd {vbn} 100k
Ndiode_{vbn} {vbn} {vbn} vss vss nmos_lvt nfin=2
Cref_{vbn} {vbn} vss 1p
"""


def code_sources(code):
    lines = []
    for bit in (1, 0):
        level = "vdd" if (code >> bit) & 1 else "0"
        lines.append(f"Vctle{bit} ctle{bit}_drive vss {{{level}}}")
        lines.append(f"Rctle{bit} ctle{bit}_drive ctle{bit} 1k")
    return "\n".join(lines) + "\n"


def stage2_load(setup, with_bias=False):
    if setup.delay_buf and with_bias:
        return """Vdelay dly_off vss 0
Xbuffer outp2 outn2 bufferp buffern dly_off dly_off dly_off dly_off vbn2 vdd vss delay_buf
Cbufferp bufferp vss 2f
Cbuffern buffern vss 2f
"""
    if setup.delay_buf:
        return """Vdelay dly_off vss 0
Xbuffer outp2 outn2 bufferp buffern dly_off dly_off dly_off dly_off vbn2 vdd vss delay_buf
Cbufferp bufferp vss 2f
Cbuffern buffern vss 2f
""" + bias_source("vbn2")
    # Stand-in for the delay buffer input pair until the block exists
    return """Cloadp outp2 vss {1f*cscale}
Cloadn outn2 vss {1f*cscale}
Cwirep outp2 vss {0.15f*cscale*wscale}
Cwiren outn2 vss {0.15f*cscale*wscale}
"""


def bias_block():
    return f"""Iref vdd iref {bench.IREF:g}
Rref vdd iref {bench.REF_OHMS:g}
Xbias iref vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vdd vss bias
"""


def front_end(setup, code, with_bias=False):
    # Each stage takes its supply through its own 0 V source, so its current can be read.
    references = bias_block() if with_bias else bias_source("vbn0") + bias_source("vbn1")
    return f"""Vsupply vdd vss {{vdd}}
Vground vss 0 0
Vstage1 vdd vdd1 0
Vstage2 vdd vdd2 0
{references}{code_sources(code)}
Xterm rxp rxn vcm vdd vss rx_term
Xstage1 rxp rxn outp1 outn1 ctle1 ctle0 vbn0 vdd1 vss ctle_stage1
Xstage2 outp1 outn1 outp2 outn2 ctle1 ctle0 vbn1 vdd2 vss ctle_stage2
{stage2_load(setup, with_bias)}"""


def channel(kind):
    if kind in CHANNELS:
        return f".include {CHANNELS[kind]}\nXchannel txp txn rxp rxn vss channel_{kind}\n"
    # Lossless stand-in: the coupling capacitors and pads alone give the CTLE
    # the largest swing it can see. The 1 mOhm resistors stay in, because
    # without them a transient needs ten times the Newton iterations.
    return """Ccouplep txp padp 100n
Ccouplen txn padn 100n
Cpadp padp vss 150f
Cpadn padn vss 150f
Rpadp padp rxp 1m
Rpadn padn rxn 1m
"""


def transmitter(bits, swing):
    """Differential NRZ from 50 ohm a side, swing being the open-circuit Vppd."""
    high = TX_COMMON_MODE + swing / 4
    low = TX_COMMON_MODE - swing / 4

    # Both legs rest at the common mode for the operating point and ramp into
    # the first bit. Otherwise the coupling capacitors charge to the first
    # bit and hold that offset for the whole run.
    def legs(levels):
        points = prbs.pwl_points(levels, UI, EDGE, high, low, EDGE)
        return [(0.0, TX_COMMON_MODE)] + [(time + EDGE, value) for time, value in points]

    bits = np.asarray(bits)
    return "\n".join([
        prbs.pwl_source("Vtxp", "txsrcp", "vss", legs(bits)),
        prbs.pwl_source("Vtxn", "txsrcn", "vss", legs(1 - bits)),
        "Rtxp txsrcp txp 50",
        "Rtxn txsrcn txn 50",
    ]) + "\n"


def quiet_transmitter():
    return f"""Vtxp txsrcp vss {TX_COMMON_MODE}
Vtxn txsrcn vss {TX_COMMON_MODE}
Rtxp txsrcp txp 50
Rtxn txsrcn txn 50
"""


# AC

def ac_deck(setup, code, name):
    return f"""ctle ac code {code}
{setup.header}
{setup.netlist}
{front_end(setup, code)}
Vtxp txsrcp vss dc {TX_COMMON_MODE} ac 0.5
Vtxn txsrcn vss dc {TX_COMMON_MODE} ac 0.5 180
Rtxp txsrcp txp 50
Rtxn txsrcn txn 50
{channel("stand_in")}
.control
ac dec 40 10meg 40g
let gain = mag((v(outp2) - v(outn2)) / (v(rxp) - v(rxn)))
let first = mag((v(outp1) - v(outn1)) / (v(rxp) - v(rxn)))
wrdata {name}.txt gain first
.endc
.end
"""


def ac_figures(frequency, gain):
    decibel = 20 * np.log10(gain)
    top = int(np.argmax(decibel))
    at_6g = np.interp(6e9, frequency, decibel)
    return {
        "dc_gain_db": decibel[0],
        "gain_6g_db": at_6g,
        "peaking_db": at_6g - decibel[0],
        "peak_ghz": frequency[top] / 1e9,
    }


def run_ac(setup):
    figures = {}
    for code in CODES:
        name = f"ac_{setup.corner}_{code}"
        spice.run(ac_deck(setup, code, name), setup.folder, name)
        frequency, (gain, first) = spice.wrdata_columns(setup.folder / f"{name}.txt", 2)
        for key, value in ac_figures(frequency, gain).items():
            figures[f"{key}_code{code}"] = value
        figures[f"stage1_peaking_db_code{code}"] = ac_figures(frequency, first)["peaking_db"]
    figures["peaking_db"] = figures[f"peaking_db_code{TOP_CODE}"]
    figures["dc_gain_db"] = figures[f"dc_gain_db_code{TOP_CODE}"]
    figures["peak_ghz"] = figures[f"peak_ghz_code{TOP_CODE}"]
    return figures


# OPERATING POINT

def op_deck(setup, with_bias=False):
    low, middle, high = SUPPLIES
    return f"""ctle operating point
{setup.header}
{setup.netlist}
{front_end(setup, TOP_CODE, with_bias)}
{quiet_transmitter()}
{channel("stand_in")}
.control
op
let stage1_cm = (v(outp1) + v(outn1)) / 2
let stage2_cm = (v(outp2) + v(outn2)) / 2
let stage1_tail_vds = v(xstage1.sourcep)
let stage2_tail_vds = v(xstage2.sourcep)
let vcm = v(vcm)
echo "vcm = $&vcm"
echo "stage1_cm = $&stage1_cm"
echo "stage2_cm = $&stage2_cm"
echo "stage1_tail_vds = $&stage1_tail_vds"
echo "stage2_tail_vds = $&stage2_tail_vds"
dc vsupply {low} {high + 1e-4} {middle - low:.4f}
let first = 1000 * i(vstage1)
let second = 1000 * i(vstage2)
let stage1_ma = first[1]
let stage2_ma = second[1]
let stage1_spread_pct = 100 * (first[2] - first[0]) / (2 * first[1])
let stage2_spread_pct = 100 * (second[2] - second[0]) / (2 * second[1])
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "stage1_spread_pct = $&stage1_spread_pct"
echo "stage2_spread_pct = $&stage2_spread_pct"
.endc
.end
"""


def run_op(setup, with_bias=False):
    name = f"op_{setup.corner}" + ("_bias" if with_bias else "")
    log = spice.run(op_deck(setup, with_bias), setup.folder, name)
    figures = {}
    for line in log.splitlines():
        key, equals, value = line.partition(" = ")
        if equals and key.strip().isidentifier():
            figures[key.strip()] = float(value)
    return figures


# TRANSIENT

PROBES = ("v(rxp)-v(rxn) v(outp1)-v(outn1) v(outp2)-v(outn2) v(outp1)+v(outn1) v(outp2)+v(outn2) "
          "v(xstage1.sourcep) v(xstage1.sourcen) v(xstage2.sourcep) v(xstage2.sourcen)")


def tran_deck(setup, code, bits, swing, kind, name):
    stop = len(bits) * UI + 2 * EDGE
    return f"""ctle transient code {code}
{setup.header}
{setup.netlist}
{front_end(setup, code)}
{transmitter(bits, swing)}
{channel(kind)}
.option method=gear
.control
tran 0.5p {stop:.4e}
wrdata {name}.txt {PROBES}
.endc
.end
"""


def run_tran(setup, code, bits, swing, kind, name, start):
    spice.run(tran_deck(setup, code, bits, swing, kind, name), setup.folder, name)
    time, columns = spice.wrdata_columns(setup.folder / f"{name}.txt", 9)
    grid = np.arange(start, len(bits) * UI, 0.5e-12)
    return grid, [np.interp(grid, time, column) for column in columns]


def compression(large, small):
    """Shortfall of the large run against the small run scaled up, in percent."""
    reference = small * SMALL_RATIO
    gain = np.dot(large, reference) / np.dot(reference, reference)
    return 100 * (1 - gain)


def prbs_figures(setup, code, kind):
    bits = prbs.prbs(7, LEAD_BITS + PRBS_BITS, seed=PRBS_SEED)
    start = LEAD_BITS * UI
    name = f"prbs_{kind}_{setup.corner}_{code}"
    _, large = run_tran(setup, code, bits, SWING, kind, name, start)
    _, small = run_tran(setup, code, bits, SWING / SMALL_RATIO, kind, name + "_small", start)
    return {
        "input_vppd": np.ptp(large[0]),
        "stage2_vppd": np.ptp(large[2]),
        "stage1_cm": np.mean(large[3]) / 2,
        "stage2_cm": np.mean(large[4]) / 2,
        "stage1_tail_vds_min_p": large[5].min(),
        "stage1_tail_vds_min_n": large[6].min(),
        "stage2_tail_vds_min_p": large[7].min(),
        "stage2_tail_vds_min_n": large[8].min(),
        "stage1_compression_pct": compression(large[1], small[1]),
        "stage2_compression_pct": compression(large[2], small[2]),
    }


# PULSE RESPONSE

def pulse_figures(setup, code, kind):
    """One UI pulse against an all-zero run, so the baseline cancels exactly."""
    lead = 48
    zeros = np.zeros(lead + 24, dtype=int)
    pulse = zeros.copy()
    pulse[lead] = 1
    start = (lead - 4) * UI
    name = f"pulse_{kind}_{setup.corner}_{code}"
    time, with_pulse = run_tran(setup, code, pulse, SWING, kind, name, start)
    _, without = run_tran(setup, code, zeros, SWING, kind, name + "_base", start)
    response = with_pulse[2] - without[2]
    top = int(np.argmax(response))
    peak_time = time[top]

    def cursor(shift):
        return 1000 * np.interp(peak_time + shift * UI, time, response)

    return {
        "peak_mv": 1000 * response[top],
        "peak_ps": (peak_time - (lead * UI + EDGE)) * 1e12,
        "precursor_mv": cursor(-1),
        "postcursor1_mv": cursor(1),
        "postcursor2_mv": cursor(2),
    }


# REPORT

def report(figures, suffix=""):
    for key, value in figures.items():
        print(f"{key}{suffix} = {value:.4g}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/ctle")
    parser.add_argument("--prbs", action="store_true", help="large-signal PRBS7 at every code")
    parser.add_argument("--pulse", action="store_true", help="pulse response through the long channel")
    args = parser.parse_args()
    setup = Setup(args.corner, args.folder)

    report(run_ac(setup))
    report(run_op(setup))
    if setup.bias:
        taken = run_op(setup, with_bias=True)
        report({key: taken[key] for key in ("stage1_ma", "stage2_ma", "stage1_spread_pct", "stage2_spread_pct")},
               "_bias_block")

    if args.prbs:
        kinds = ["stand_in"] + [kind for kind, path in CHANNELS.items() if path.exists()]
        for kind in kinds:
            for code in CODES:
                report(prbs_figures(setup, code, kind), f"_{kind}_code{code}")

    if args.pulse:
        if not CHANNELS["long"].exists():
            raise SystemExit(f"{CHANNELS['long']} is not there yet")
        for code in CODES:
            report(pulse_figures(setup, code, "long"), f"_code{code}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        raise SystemExit(f"ctle: {error}")
