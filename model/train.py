import collections
import fcntl
import hashlib
import json
import os
import resource
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

from model.lane import WANDER_PERIOD_UI, WANDER_PS

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
HARNESS = ROOT / "tests" / "logic" / "rx_harness.sv"
TOP = "rx_harness"
CONFIG_VARIABLE = "RXLANE_TRAIN_CONFIG"
CLOCK_NS = 2                      # clk_1g5 period in simulation time; only the order of events matters
VERILATOR_ARGS = ["-O3", "-CFLAGS", "-O3", "-Wno-fatal"]

# TRAINING TIMES
# The training opens with a signal detect of a settle of 16 word clocks and one
# turn at 16 word clocks a code, whose result starts the trim two word clocks
# later (rtl/rx_detect.sv). The trim takes the slicers one at a time (de, do, ee,
# eo) with eight votes each, each a settle of 16 word clocks, one turn of the 64
# interpolator codes and 15 word clocks of weighing (rtl/rx_trim.sv). The sign
# and the six magnitude bits turn at 8 word clocks a code and the half step at
# 64, and the half step's comparison takes 57 word clocks.
DETECT_WORD_CLOCKS = 16 + 64 * 16 + 2
# A detect that finds no signal runs again about the edge pair's next centre,
# of five in turn (rtl/rx_seq.sv), so untrimmed edge slicers whose offsets move
# the signal off the first centre start the trim up to four turns later.
DETECT_CENTRES = 5
TRIM_START = DETECT_WORD_CLOCKS
TRIM_VOTE = 16 + 64 * 8 + 15
TRIM_HALF_VOTE = 16 + 64 * 64 + 15
TRIM_WORD_CLOCKS = TRIM_START + 4 * (7 * TRIM_VOTE + TRIM_HALF_VOTE + 57)

# REGISTERS
CONTROL, STATUS, STEP, CODES = 0x00, 0x01, 0x02, 0x03
TRIM = {"de": 0x04, "do": 0x05, "ee": 0x06, "eo": 0x07}
PHASE, SEPARATION, LOCK_INTERVAL, SQUELCH = 0x08, 0x09, 0x0A, 0x0B
PRBS_ERRORS, COARSE_BEFORE, COARSE_AFTER = 0x0C, 0x0D, 0x0E
TRAIN_TIME_LO, TRAIN_TIME_HI = 0x0F, 0x10
EYE_WIDTH_LO, EYE_WIDTH_HI = 0x11, 0x12
DIL_MEAN, DIL_DITHER, DIL_DISTANCE, DIL_START_MEAN = 0x13, 0x14, 0x15, 0x1C
MANUAL_CODES, MANUAL_PHASE = 0x16, 0x17
MANUAL_THRESHOLD = {"de": 0x18, "do": 0x19, "ee": 0x1A, "eo": 0x1B}
POLARITY = 0x1D
EVENTS, UNLOCKED_TIME = 0x1E, 0x1F
DELAY_START = 2
ROTATION_TRIES = 3

START, FREEZE, MANUAL, PRBS_LOOPBACK, PRBS_ORDER31, CLEAR_COUNTERS = (1 << k for k in range(6))

STATUS_BITS = ("locked", "trained", "no_signal", "dil_done", "dil_fail", "dlev_sat", "trim_sat",
               "fail", "trim_majority", "lock_timeout", "search_timeout", "move_timeout",
               "dil_timeout", "train_timeout", "prbs_locked", "prbs31")
FAILURE_FLAGS = ("no_signal", "dil_fail", "dlev_sat", "trim_sat", "fail", "lock_timeout",
                 "search_timeout", "move_timeout", "dil_timeout", "train_timeout")
SLICERS = ("de", "do", "ee", "eo")
EVENT_BITS = ("lost_lock", "lost_signal", "prbs_unlocked")
PRBS_LOCKED_BIT = STATUS_BITS.index("prbs_locked")

# PROBE FIELDS, (lowest bit, width)
PROBE = {"theo": (0, 7), "thee": (7, 7), "thdo": (14, 7), "thde": (21, 7), "tap": (28, 5),
         "dly": (33, 4), "ctle": (37, 2), "ewb": (39, 8), "eselb": (47, 4), "esela": (51, 4),
         "dwb": (55, 8), "dselb": (63, 4), "dsela": (67, 4), "rdata": (71, 16),
         "locked": (87, 1), "trained": (88, 1)}
CODE_BITS = 71

# feed bits: first cycle in [31:16] as d_even, d_odd, e_even, e_odd, index 3 the oldest
FEED_WEIGHTS = np.array([1 << (shift + k) for shift in (28, 24, 20, 16, 12, 8, 4, 0)
                         for k in range(4)], dtype=np.int64)
TRACE_COLUMNS = ("data", "edge", "ctle", "dly", "tap", "de", "do", "ee", "eo", "locked", "trained")


class TrainingError(RuntimeError):
    """A training that failed; details holds what it left in the registers and
    on the pins, where the simulation got that far."""

    def __init__(self, message, details=None):
        super().__init__(message)
        self.details = details


def field_of(value, name):
    low, width = PROBE[name]
    return (value >> low) & ((1 << width) - 1)


def bits_msb_first(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def threshold_code(bits):
    magnitude = bits & 0x3F
    return -magnitude if bits & 0x40 else magnitude


def delay_code(bits):
    count = bin(bits).count("1")
    if bits != (1 << count) - 1:
        raise TrainingError(f"dly pins {bits:04b} are not a thermometer code")
    return count


def flags_of(status):
    return {name: bool((status >> bit) & 1) for bit, name in enumerate(STATUS_BITS)}


def events_of(value):
    """Sticky bits after training and the retry count of the EVENTS register."""
    events = {name: bool((value >> bit) & 1) for bit, name in enumerate(EVENT_BITS)}
    events["retries"] = value >> 4 & 0xF
    return events


def decode_pins(value, codes_class, pi_code, code_offset=0):
    """Codes on the logic's pins, as the model takes them, and a trace row.

    code_offset rotates both interpolator codes before the model sees them,
    which stands for another transmitter-to-clock alignment.
    """
    data = pi_code(bits_msb_first(field_of(value, "dsela"), 4), bits_msb_first(field_of(value, "dselb"), 4),
                   bits_msb_first(field_of(value, "dwb"), 8))
    edge = pi_code(bits_msb_first(field_of(value, "esela"), 4), bits_msb_first(field_of(value, "eselb"), 4),
                   bits_msb_first(field_of(value, "ewb"), 8))
    thresholds = {name: threshold_code(field_of(value, "th" + name)) for name in SLICERS}
    codes = codes_class(ctle=field_of(value, "ctle"), dly=delay_code(field_of(value, "dly")),
                        tap=field_of(value, "tap"), thresholds=thresholds,
                        pi_data=(data + code_offset) % 64, pi_edge=(edge + code_offset) % 64)
    row = (data, edge, codes.ctle, codes.dly, codes.tap,
           thresholds["de"], thresholds["do"], thresholds["ee"], thresholds["eo"])
    return codes, row


def pack_feed(first, second):
    """Two cycles of model decisions as the harness's feed word."""
    bits = np.concatenate((first["d_even"], first["d_odd"], first["e_even"], first["e_odd"],
                           second["d_even"], second["d_odd"], second["e_even"], second["e_odd"]))
    if bits.shape != (32,) or np.any((bits != 0) & (bits != 1)):
        raise TrainingError(f"the model returned decisions that are not 4 bits of 0 or 1 each: {bits}")
    return int(np.dot(bits, FEED_WEIGHTS))


# TRANSMITTER

PATTERNS = ("prbs7", "prbs31", "zeros", "ones", "none")
LEVELS = {"zeros": -1.0, "ones": 1.0, "none": 0.0}
SYMBOLS_PER_WORD_CLOCK = 16


class Transmitter:
    """Symbols of +1 and -1 (PRBS7, PRBS31, constant) or 0 for no input, 8 at a time,
    negated on an inverted line.

    The line carries idle_pattern (a constant or "none") until word clock
    idle_until, and again in each outage; the pattern pauses meanwhile and
    resumes where it stopped.
    """

    BLOCK = 1 << 16

    def __init__(self, pattern="prbs7", seed=1, inverted=False, idle_until=0, idle_pattern="none"):
        if pattern not in PATTERNS:
            raise ValueError(f"unknown transmitter pattern {pattern!r}")
        if idle_pattern not in LEVELS:
            raise ValueError(f"an idle line carries a constant or nothing, not {idle_pattern!r}")
        if idle_until < 0:
            raise ValueError(f"idle until word clock {idle_until}")
        self.pattern = pattern
        self.sign = -1.0 if inverted else 1.0
        self.position = 0
        self.sent = 0                               # symbols on the line so far
        self.idle_level = self.sign * LEVELS[idle_pattern]
        self.idle = [(0, idle_until * SYMBOLS_PER_WORD_CLOCK)] if idle_until else []
        if pattern in ("prbs7", "prbs31"):
            from rxlane.prbs import prbs
            order = 7 if pattern == "prbs7" else 31
            self.order, self.tap = (7, 6) if order == 7 else (31, 28)
            self.history = prbs(order, order, seed=seed).astype(np.int8)
            self.block = self._extend()
        else:
            self.block = np.full(self.BLOCK, self.sign * LEVELS[pattern])

    def _extend(self):
        # b[n] = b[n-order] ^ b[n-tap]; chunks of tap bits depend only on older bits
        order, tap = self.order, self.tap
        bits = np.empty(self.BLOCK + order, dtype=np.int8)
        bits[:order] = self.history[-order:]
        n = order
        while n < len(bits):
            size = min(tap, len(bits) - n)
            bits[n:n + size] = bits[n - order:n - order + size] ^ bits[n - tap:n - tap + size]
            n += size
        self.history = bits[-order:].copy()
        return self.sign * (2.0 * bits[order:] - 1.0)

    def outage(self, start, length, pattern="none"):
        """The line idle (or constant) for length word clocks from word clock start."""
        if pattern not in LEVELS:
            raise ValueError(f"an outage carries a constant or nothing, not {pattern!r}")
        if start * SYMBOLS_PER_WORD_CLOCK < self.sent or length <= 0:
            raise ValueError(f"an outage of {length} word clocks from word clock {start} "
                             f"is not ahead of the line at {self.sent // SYMBOLS_PER_WORD_CLOCK}")
        self.idle_level = self.sign * LEVELS[pattern]
        self.idle.append((start * SYMBOLS_PER_WORD_CLOCK, (start + length) * SYMBOLS_PER_WORD_CLOCK))

    def next(self, count=8):
        first = self.sent
        self.sent += count
        for begin, end in self.idle:
            if begin <= first and first + count <= end:
                return np.full(count, self.idle_level)
            if begin < first + count and first < end:
                raise ValueError(f"an idle span from symbol {begin} to {end} splits a group of {count}")
        if self.position + count > len(self.block):
            if self.pattern in ("prbs7", "prbs31"):
                self.block = np.concatenate([self.block[self.position:], self._extend()])
            self.position = 0
        symbols = self.block[self.position:self.position + count]
        self.position += count
        return symbols


# CLOSED LOOP

class Loop:
    """The logic's code pins decoded into the model and its decisions fed back.

    One await and two model calls (one a clk_1g5 cycle) each word clock. The
    harness holds reg_addr, so the probe carries that register every word clock.
    """

    def __init__(self, dut, model, transmitter, codes_class, pi_code, extra_delay=0,
                 code_offset=0, trace=False):
        self.dut = dut
        self.model = model
        self.transmitter = transmitter
        self.codes_class = codes_class
        self.pi_code = pi_code
        self.extra_delay = extra_delay
        self.code_offset = code_offset
        self.tracing = trace
        self.trace = []
        self.cache = {}
        self.word_clocks = 0
        self.address = STATUS
        self.value = 0
        self.selects = None
        self.select_changes = 0
        self.data_codes = None          # histogram of the data code while counting
        self.prbs_locked_words = None   # words with the checker locked while counting
        self.edge = RisingEdge(dut.clk_word)
        self.probe = dut.probe._handle

    def decode(self, key):
        if key not in self.cache:
            self.cache[key] = decode_pins(key, self.codes_class, self.pi_code, self.code_offset)
        return self.cache[key]

    async def reset(self):
        # rst_n goes high first, so the reset is a falling edge whatever the simulator's start values
        dut = self.dut
        dut.rst_n.value = 1
        await ClockCycles(dut.clk_1g5, 2)
        dut.rst_n.value = 0
        dut.feed.value = 0
        dut.extra_delay.value = self.extra_delay
        dut.reg_addr.value = self.address
        dut.reg_write.value = 0
        dut.reg_wdata.value = 0
        await ClockCycles(dut.clk_1g5, 8)
        dut.rst_n.value = 1

    async def run(self, count, until=None):
        """Run up to count word clocks; stop early when until(status) is true."""
        model_cycle = self.model.cycle
        transmitter = self.transmitter.next
        feed = self.dut.feed
        probe = self.probe
        decode = self.decode
        mask = (1 << CODE_BITS) - 1
        for _ in range(count):
            await self.edge
            text = probe.get_signal_val_binstr()
            try:
                value = int(text, 2)
            except ValueError:
                raise TrainingError(f"unknown value on the logic's pins: {text}") from None
            codes, row = decode(value & mask)
            if self.data_codes is not None:
                self.data_codes[row[0]] += 1
            if self.prbs_locked_words is not None and field_of(value, "rdata") >> PRBS_LOCKED_BIT & 1:
                self.prbs_locked_words += 1
            first = model_cycle(codes, transmitter(8))
            second = model_cycle(codes, transmitter(8))
            feed.value = pack_feed(first, second)
            self.value = value
            self.word_clocks += 1
            selects = value >> PROBE["dselb"][0] & 0xFF
            if selects != self.selects:
                if self.selects is not None:
                    self.select_changes += 1
                self.selects = selects
            if self.tracing:
                self.trace.append(row + (field_of(value, "locked"), field_of(value, "trained")))
            if until is not None and until(field_of(value, "rdata")):
                return True
        return False

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.run(3)
        result = field_of(self.value, "rdata")
        self.dut.reg_addr.value = STATUS
        await self.run(2)
        return result

    async def write(self, address, value):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_write.value = 1
        await self.run(1)
        self.dut.reg_write.value = 0
        self.dut.reg_addr.value = STATUS
        await self.run(2)

    def codes(self):
        return self.decode(self.value & ((1 << CODE_BITS) - 1))[0]


def finished(status):
    flags = flags_of(status)
    return flags["trained"] or flags["fail"]


async def read_result(loop):
    """Everything a training leaves in the registers."""
    status = await loop.read(STATUS)
    trims = {}
    for name, address in TRIM.items():
        trims[name] = threshold_code(await loop.read(address))
    codes_register = await loop.read(CODES)
    low = await loop.read(EYE_WIDTH_LO)
    high = await loop.read(EYE_WIDTH_HI)
    time_low = await loop.read(TRAIN_TIME_LO)
    time_high = await loop.read(TRAIN_TIME_HI)
    distance = await loop.read(DIL_DISTANCE)
    events = events_of(await loop.read(EVENTS))
    unlocked = await loop.read(UNLOCKED_TIME)
    codes = loop.codes()
    return {
        "since_reset": loop.word_clocks,
        "events": events,
        "unlocked_time": unlocked,
        "flags": flags_of(status),
        "trim_sat": bits_msb_first((await loop.read(STEP)) >> 4 & 0xF, 4)[::-1],
        "trims": trims,
        "ctle": codes_register & 3,
        "delay": codes_register >> 2 & 7,
        "tap": codes_register >> 5 & 31,
        "dlev": codes_register >> 10 & 63,
        "pi_data": (await loop.read(PHASE)) & 63,
        "eye_widths": [low & 63, low >> 8 & 63, high & 63, high >> 8 & 63],
        "word_clocks": time_low | time_high << 16,
        "dil_mean": (await loop.read(DIL_MEAN)) / 16.0,
        "dil_start_mean": (await loop.read(DIL_START_MEAN)) / 16.0,
        "dil_dither": (await loop.read(DIL_DITHER)) / 16.0,
        "dil_distance": (distance & 0x7F) / 16.0,
        "coarse_before": await loop.read(COARSE_BEFORE),
        "prbs_errors": await loop.read(PRBS_ERRORS),
        "codes": {"ctle": codes.ctle, "dly": codes.dly, "tap": codes.tap,
                  "thresholds": dict(codes.thresholds), "pi_data": codes.pi_data,
                  "pi_edge": codes.pi_edge},
    }


async def start_clock(dut):
    Clock(dut.clk_1g5, CLOCK_NS, unit="ns").start()


def new_model(config):
    from model.blocks import BlockData
    from model.lane import BitModel
    blocks = BlockData.load(config["blocks"])
    model = BitModel(blocks, offsets_mv=config.get("offsets_mv") or None,
                     noise_mv=config.get("noise_mv", 0.7), jitter_fs=config.get("jitter_fs", 300.0),
                     seed=config.get("seed", 1), wander_ps=config.get("wander_ps", 0.0),
                     wander_period_ui=config.get("wander_period_ui", WANDER_PERIOD_UI),
                     thresholds_mv=config.get("thresholds_mv") or None)
    return model


async def check_prbs(loop, words):
    """Clear the counters and run words word clocks on the trained codes; the
    checker's error count over them and the words it held lock, read from the
    status register that the harness leaves on the probe."""
    await loop.write(CONTROL, CLEAR_COUNTERS)
    await loop.run(2)
    loop.prbs_locked_words = 0
    await loop.run(words)
    locked_words = loop.prbs_locked_words
    loop.prbs_locked_words = None
    errors = await loop.read(PRBS_ERRORS)
    return {"words": words, "locked_words": locked_words, "errors": errors}


def prbs_count(result):
    """Errors and bits of a training's PRBS window. Bits are those of the words
    the checker held lock, because it counts nothing while it searches again."""
    window = result.get("prbs")
    if not window:
        raise TrainingError("the training ran no PRBS window")
    words, locked, errors = window["words"], window["locked_words"], window["errors"]
    if not 0 <= locked <= words or errors < 0:
        raise TrainingError(f"garbled PRBS window: {window}")
    return errors, 16 * locked


def pi_decoder():
    try:
        from rxlane.codes import pi_code
    except ImportError:
        from model.blocks import pi_code
    return pi_code


async def train_in_simulator(dut, config):
    """One training from reset, and with start_code a second one aligned to its boundary."""
    from model.lane import Codes
    await start_clock(dut)
    pi_code = pi_decoder()
    limit = config["max_word_clocks"]

    async def one_training(code_offset, check=False):
        loop = Loop(dut, new_model(config), Transmitter(config.get("pattern", "prbs7"),
                                                        config.get("seed", 1),
                                                        config.get("inverted", False),
                                                        config.get("idle_until", 0),
                                                        config.get("idle_pattern", "none")),
                    Codes, pi_code, extra_delay=config.get("extra_delay", 0),
                    code_offset=code_offset, trace=config.get("trace", False))
        await loop.reset()
        done = await loop.run(limit, until=finished)
        result = await read_result(loop)
        result["stopped"] = not done
        result["code_offset"] = code_offset
        if check and config.get("prbs_words", 0) > 0 and result["flags"]["trained"]:
            result["prbs"] = await check_prbs(loop, config["prbs_words"])
        return loop, result

    loop, result = await one_training(0, check=True)
    outage = config.get("outage")
    if outage and result["flags"]["trained"]:
        result["outage"] = await run_outage(loop, *outage, limit=limit)
    if config.get("start_code") is not None and result["flags"]["trained"]:
        # Rotate the model's codes so that the lock point before the delay loop
        # sits within half a code of the first code of a pair. The loop can lock
        # a UI (32 codes) from start_code, and a rotation can change what the
        # training chooses on the way, so the miss from the nearest pair start
        # corrects the rotation for another try.
        offset = int(round(result["dil_start_mean"] - config["start_code"])) % 64
        first = result
        for _ in range(ROTATION_TRIES):
            loop, result = await one_training(offset)
            miss = (result["dil_start_mean"] + 4) % 8 - 4
            if not result["flags"]["trained"] or abs(miss) <= 0.5:
                break
            offset = (offset + int(round(miss))) % 64
        result["first"] = first

    locked_ui = config.get("locked_ui", 0)
    if locked_ui > 0 and result["flags"]["trained"]:
        if not config.get("delay_loop", True):
            await hold_delay_loop_off(loop, result)
        before = loop.select_changes
        loop.data_codes = collections.Counter()
        await loop.run(-(-locked_ui // 16))
        result["coarse_changes_pins"] = loop.select_changes - before
        result["data_codes"] = {str(code): count for code, count in sorted(loop.data_codes.items())}
        loop.data_codes = None
        result["coarse_changes"] = (await loop.read(COARSE_AFTER) if config.get("delay_loop", True)
                                    else result["coarse_changes_pins"])
        result["locked_ui"] = 16 * (-(-locked_ui // 16))
        result["locked_end"] = flags_of(await loop.read(STATUS))["locked"]
    if config.get("trace"):
        np.save(config["trace_file"], np.array(loop.trace, dtype=np.int16))
    return result


async def run_outage(loop, after, length, limit):
    """The line idle for length word clocks from after word clocks on, then
    back; runs until the lane is trained again or limit more word clocks, and
    returns what the registers say then."""
    loop.transmitter.outage(loop.word_clocks + after, length)
    await loop.run(after + length)
    back = loop.word_clocks
    status = flags_of(await loop.read(STATUS))
    again = status["trained"] or await loop.run(limit, until=finished)
    flags = flags_of(await loop.read(STATUS))
    return {"after": after, "length": length, "flags_at_return": status, "flags": flags,
            "events": events_of(await loop.read(EVENTS)),
            "unlocked_time": await loop.read(UNLOCKED_TIME),
            "prbs_errors": await loop.read(PRBS_ERRORS),
            "word_clocks_to_trained": loop.word_clocks - back if again else None}


async def hold_delay_loop_off(loop, result, settle=4096):
    """The trained codes with the delay back at its start code, held in manual
    mode with the clock recovery running, as if the delay loop had never
    stepped. The coarse-change register counts only after dil_done, so the
    window is counted on the pins."""
    codes = result["codes"]
    for name in SLICERS:
        await loop.write(MANUAL_THRESHOLD[name], threshold_bits_of(codes["thresholds"][name]))
    await loop.write(MANUAL_CODES, codes["ctle"] | DELAY_START << 2 | codes["tap"] << 5)
    await loop.write(CONTROL, MANUAL)
    await loop.run(settle)


def threshold_bits_of(code):
    return (0x40 | -code) if code < 0 else code


@cocotb.test()
async def training(dut):
    config = json.loads(Path(os.environ[CONFIG_VARIABLE]).read_text())
    result = await train_in_simulator(dut, config)
    Path(config["result_file"]).write_text(json.dumps(result, indent=1))


# BUILD AND RUN

def sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [HARNESS]


def build(build_dir=BUILD, jobs=2):
    """Verilate the logic and its harness once; later calls reuse an identical build."""
    from cocotb_tools import runner as runners
    runners.MAX_PARALLEL_BUILD_JOBS = jobs
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256()
    for path in sources():
        digest.update(path.name.encode() + path.read_bytes())
    digest.update(" ".join(VERILATOR_ARGS).encode())
    stamp = build_dir / "stamp"
    with open(build_dir / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stamp.exists() and stamp.read_text() == digest.hexdigest() and (build_dir / TOP).exists():
            return build_dir
        runner = runners.get_runner("verilator")
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir,
                     build_args=VERILATOR_ARGS, timescale=("1ns", "1ps"),
                     log_file=build_dir / "build.log")
        stamp.write_text(digest.hexdigest())
    return build_dir


def simulate(test_module, work, extra_env=None, testcase=None, build_dir=BUILD):
    """Run cocotb tests of test_module in one simulator process; returns (tests, failures)."""
    from cocotb_tools import runner as runners
    from cocotb_tools.check_results import get_results
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    runner = runners.get_runner("verilator")
    env = {"PYTHONHASHSEED": "0"}
    env.update(extra_env or {})
    try:
        results = runner.test(test_module=test_module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                              build_dir=build_dir,
                              test_dir=work, extra_env=env, testcase=testcase,
                              results_xml=str(work / "results.xml"), log_file=work / "sim.log")
    except (SystemExit, RuntimeError, OSError) as error:
        raise TrainingError(f"the logic simulation did not run ({error}); see {work / 'sim.log'}") from None
    return get_results(Path(results))


@dataclass
class TrainResult:
    codes: object
    flags: dict
    word_clocks: int
    trims: dict
    dlev: int
    eye_widths: list
    dil: dict
    coarse_before: int
    coarse_changes: int = None
    locked_ui: int = 0
    trace: np.ndarray = None
    cpu_seconds: float = 0.0
    details: dict = field(default_factory=dict)


def failures(result):
    """Reasons a finished training does not count as a good one."""
    reasons = [name for name in FAILURE_FLAGS if result["flags"][name]]
    if not result["flags"]["trained"]:
        reasons.append("not trained")
    if result.get("stopped"):
        reasons.append("stopped at the word-clock limit")
    return reasons


def held_ctle(blocks, ctle):
    """Block data whose every CTLE code passes the pulses of code ctle, as if the
    CTLE's code pins were strapped: the logic's CTLE search then has no choice
    to make, and everything after it trains on that code's pulses."""
    import dataclasses
    if not 0 <= ctle < blocks.pulses.shape[0]:
        raise ValueError(f"CTLE code {ctle} outside 0..{blocks.pulses.shape[0] - 1}")
    pulses = np.repeat(blocks.pulses[ctle:ctle + 1], blocks.pulses.shape[0], axis=0)
    direct = np.repeat(blocks.pulse_direct[ctle:ctle + 1], blocks.pulses.shape[0], axis=0)
    return dataclasses.replace(blocks, pulses=pulses, pulse_direct=direct,
                               meta=dict(blocks.meta, held_ctle=ctle))


def train(blocks, offsets_mv=None, seed=1, max_word_clocks=300000, locked_ui=0, start_code=None,
          trace=None, pattern="prbs7", extra_delay=0, noise_mv=0.7, jitter_fs=300.0, work=None,
          ctle=None, wander_ps=WANDER_PS, inverted=False, delay_loop=True, thresholds_mv=None,
          prbs_words=0, idle_until=0, idle_pattern="none", outage=None):
    """Train the logic on the model of blocks; raises TrainingError on any failure.

    With ctle given the CTLE is held at that code (held_ctle) and the codes
    returned carry it. The transmitter wanders by wander_ps peak over
    WANDER_PERIOD_UI. With delay_loop False the locked window runs with the
    delay back at its start code in manual mode. thresholds_mv gives slicers
    their own tables of threshold against code (BitModel). With prbs_words the
    first training runs that many word clocks more on its codes and counts the
    PRBS checker's errors (details["prbs"], prbs_count). The line is idle
    (idle_pattern, "none" or a constant) until word clock idle_until, and with
    outage=(after, length) idle again for length word clocks from after word
    clocks past trained, and the result's details["outage"] tells how the lane
    came back.
    """
    from model.lane import Codes
    if start_code is not None and start_code % 8:
        raise ValueError(f"start_code {start_code} is not on a coarse boundary")
    if ctle is not None:
        blocks = held_ctle(blocks, ctle)
    build()
    # cocotb runs the simulation from its own folder, so every path it reads must be absolute
    with tempfile.TemporaryDirectory(dir=Path(work).resolve() if work else None) as folder:
        folder = Path(folder).resolve()
        blocks.save(folder / "blocks.npz")
        config = {"blocks": str(folder / "blocks.npz"), "offsets_mv": offsets_mv, "seed": seed,
                  "max_word_clocks": max_word_clocks, "locked_ui": locked_ui,
                  "start_code": start_code, "trace": bool(trace), "pattern": pattern,
                  "extra_delay": extra_delay, "noise_mv": noise_mv, "jitter_fs": jitter_fs,
                  "wander_ps": wander_ps, "wander_period_ui": WANDER_PERIOD_UI,
                  "inverted": inverted, "delay_loop": delay_loop, "prbs_words": prbs_words,
                  "idle_until": idle_until, "idle_pattern": idle_pattern,
                  "outage": list(outage) if outage else None,
                  "trace_file": str(folder / "trace.npy"), "result_file": str(folder / "result.json")}
        if thresholds_mv:
            config["thresholds_mv"] = {name: [float(v) for v in values]
                                       for name, values in thresholds_mv.items()}
        (folder / "config.json").write_text(json.dumps(config))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        tests, failed = simulate("model.train", folder,
                                 extra_env={CONFIG_VARIABLE: str(folder / "config.json")})
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if tests != 1 or failed:
            log = folder / "sim.log"
            tail = log.read_text(errors="replace").splitlines()[-15:] if log.is_file() else []
            raise TrainingError("the training simulation failed; the end of its log:\n"
                                + "\n".join(tail))
        result = json.loads((folder / "result.json").read_text())
        trace_rows = np.load(folder / "trace.npy") if trace else None
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    reasons = failures(result)
    if locked_ui > 0 and result.get("locked_ui", 0) < locked_ui:
        reasons.append("locked window not run")
    if reasons:
        raise TrainingError("training failed: " + ", ".join(reasons), result)
    codes = result["codes"]
    if ctle is not None:
        codes = dict(codes, ctle=ctle)
    return TrainResult(
        codes=Codes(**codes), flags=result["flags"], word_clocks=result["word_clocks"],
        trims=result["trims"], dlev=result["dlev"], eye_widths=result["eye_widths"],
        dil={name: result["dil_" + name] for name in ("mean", "start_mean", "dither", "distance")},
        coarse_before=result["coarse_before"], coarse_changes=result.get("coarse_changes"),
        locked_ui=result.get("locked_ui", 0), trace=trace_rows, cpu_seconds=cpu, details=result)
