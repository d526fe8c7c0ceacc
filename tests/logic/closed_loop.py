import collections
import dataclasses
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import Timer

import model.train as train
from model.lane import WANDER_PS
from rxlane.codes import pi_bits, threshold_bits

ROOT = Path(__file__).resolve().parents[2]
CASES = Path(os.environ.get("RXLANE_CASES", ROOT / "tests" / "cases"))
LIMIT = 300000
WORST_DELAY = 4              # clk_1g5 cycles that bring the loop latency to 6 word clocks
LOGIC_LATENCY = 4            # word clocks from the codes read to the codes moved, harness included
LOCKED_UI = 250000           # locked window of the bench; the model bench counts over 10^6 UI
DR3_STEPS_PS = (3.0, 3.8, 6.0)
DETECT_WORD_CLOCKS = train.DETECT_WORD_CLOCKS
TRIM_WORD_CLOCKS = train.TRIM_WORD_CLOCKS
RETRY_WAIT = 16384                       # rx_seq's wait in FAIL before the next try
INTERVAL_RANGE = (8, 12)                 # legal log2 of the lock interval
PROBE_PINS = ("dsela", "dselb", "dwb", "esela", "eselb", "ewb", "ctle", "dly", "tap",
              "thde", "thdo", "thee", "theo", "locked", "trained")


# BLOCK DATA

def blocks_for(corner, channel):
    from model.blocks import BlockData
    path = CASES / f"blocks_{corner}_{channel}.npz"
    if not path.exists():
        raise AssertionError(f"no block data for {corner}/{channel}: {path} is missing")
    return BlockData.load(path)


def with_delay_step(blocks, step):
    """Every delay code a pure shift of code 2 by step seconds a code."""
    time = blocks.pulse_time
    pulses = blocks.pulses.copy()
    for ctle in range(pulses.shape[0]):
        for dly in range(pulses.shape[1]):
            pulses[ctle, dly] = np.interp(time - (dly - 2) * step, time, blocks.pulses[ctle, 2],
                                          left=0.0, right=0.0)
    return dataclasses.replace(blocks, pulses=pulses)


def h1_optimum(blocks, codes):
    """Tap code that cancels h1 at the trained sampling instant, both paths averaged."""
    ui, period = blocks.ui, blocks.period
    residuals = []
    for clock, previous in (("ckd", "ckdb"), ("ckdb", "ckd")):
        # a symbol leaves every UI, so the sampled bit is the one whose pulse peaks here
        instant = blocks.sampling_instant(clock, codes.pi_data)
        times = instant + ui * np.arange(-8, 128)
        times = times[(times > blocks.pulse_time[0]) & (times + ui < blocks.pulse_time[-1])]
        main = times[np.argmax(blocks.pulse_at(codes.ctle, codes.dly, times))]
        h1 = blocks.pulse_at(codes.ctle, codes.dly, main + ui)
        since = (blocks.instant(clock, codes.pi_data) - blocks.instant(previous, codes.pi_data)) % period
        residuals.append(h1 - blocks.tap_amplitude * blocks.tap_at(since + blocks.aperture))
    return int(np.argmin(np.abs(np.mean(residuals, axis=0))))


# LOOP

class QuietModel:
    """Slicers that see no input and no noise: every decision 0."""

    latency_ui = 0

    def cycle(self, codes, symbols):
        zeros = np.zeros(4, dtype=int)
        return {"d_even": zeros, "d_odd": zeros, "e_even": zeros, "e_odd": zeros}


def bit_model(blocks, offsets=None, noise_mv=0.7, jitter_fs=300.0, seed=1, wander_ps=WANDER_PS):
    from model.lane import BitModel
    return BitModel(blocks, offsets_mv=offsets, noise_mv=noise_mv, jitter_fs=jitter_fs, seed=seed,
                    wander_ps=wander_ps)


async def closed_loop(dut, model, pattern="prbs7", extra_delay=0, code_offset=0, trace=False,
                      inverted=False, idle_until=0, idle_pattern="none", started=False):
    from model.lane import Codes
    if not started:
        await train.start_clock(dut)
    loop = train.Loop(dut, model, train.Transmitter(pattern, inverted=inverted, idle_until=idle_until,
                                                    idle_pattern=idle_pattern),
                      Codes, train.pi_decoder(), extra_delay=extra_delay, code_offset=code_offset,
                      trace=trace)
    await loop.reset()
    return loop


class FlagWatch:
    """Stop condition for Loop.run that also records every word clock on which
    STATUS showed trained beside a failure flag."""

    def __init__(self, until=train.finished):
        self.until = until
        self.clashes = 0

    def __call__(self, status):
        flags = train.flags_of(status)
        if flags["trained"] and any(flags[name] for name in train.FAILURE_FLAGS):
            self.clashes += 1
        return self.until(status)


async def trained_lane(dut, blocks, offsets=None, pattern="prbs7", noise_mv=0.7, jitter_fs=300.0,
                       extra_delay=0, code_offset=0, trace=False, inverted=False, wander_ps=WANDER_PS,
                       idle_until=0, idle_pattern="none", started=False):
    model = bit_model(blocks, offsets, noise_mv, jitter_fs, wander_ps=wander_ps)
    loop = await closed_loop(dut, model, pattern, extra_delay, code_offset, trace, inverted,
                             idle_until, idle_pattern, started)
    watch = FlagWatch()
    finished = await loop.run(LIMIT, until=watch)
    result = await train.read_result(loop)
    result["stopped"] = not finished
    result["clashes"] = watch.clashes
    dut._log.info("training: %s", summary(result))
    return loop, result


def summary(result):
    raised = [name for name, value in result["flags"].items() if value]
    return (f"{result['word_clocks']} word clocks ({result['since_reset']} since reset), flags {raised}, "
            f"trims {result['trims']}, "
            f"ctle {result['ctle']} delay {result['delay']} tap {result['tap']} dlev {result['dlev']}, "
            f"eye widths {result['eye_widths']}, lock point {result['dil_start_mean']:.2f} -> "
            f"{result['dil_mean']:.2f} (dither {result['dil_dither']:.2f}, distance "
            f"{result['dil_distance']:.2f}), pi_data {result['pi_data']}")


def check_trained(result):
    reasons = train.failures(result)
    assert not reasons, f"training failed: {reasons}"
    assert not result.get("clashes"), f"trained beside a failure flag on {result['clashes']} word clocks"


# RESET AND PORTS

@cocotb.test()
async def reset_with_clocks_stopped(dut):
    """Reset alone presets every pin; no clock edge has run yet."""
    dut.clk_1g5.value = 0
    dut.rst_n.value = 1
    dut.feed.value = 0
    dut.extra_delay.value = 0
    dut.reg_addr.value = 0
    dut.reg_write.value = 0
    dut.reg_wdata.value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    probe = dut.probe.value
    assert probe.is_resolvable, f"unknown pins under reset: {probe}"
    value = probe.to_unsigned()
    expected_data = [int("".join(map(str, bits)), 2) for bits in pi_bits(0)]
    expected_edge = [int("".join(map(str, bits)), 2) for bits in pi_bits(16)]
    pins = {name: train.field_of(value, name) for name in PROBE_PINS}
    assert [pins["dsela"], pins["dselb"], pins["dwb"]] == expected_data, pins
    assert [pins["esela"], pins["eselb"], pins["ewb"]] == expected_edge, pins
    assert pins["ctle"] == 2 and pins["dly"] == 0b0011 and pins["tap"] == 0, pins
    zero = int("".join(map(str, threshold_bits(0))), 2)
    assert all(pins[name] == zero for name in ("thde", "thdo", "thee", "theo")), pins
    assert pins["locked"] == 0 and pins["trained"] == 0, pins
    assert int(dut.clk_word.value) == 0 and int(dut.word.value) == 0
    assert train.field_of(value, "rdata") == 0


@cocotb.test()
async def loop_latency(dut):
    """Word clocks from the codes the model used to the codes moved by its votes."""
    loop = await closed_loop(dut, QuietModel())
    await loop.write(train.CONTROL, train.MANUAL)
    await loop.run(64)
    vote = dut.dut.cdr.vote
    # from here every transition votes early: alternating data, each edge equal to its older bit
    loop.model = type("EarlyModel", (), {"cycle": staticmethod(
        lambda codes, symbols: {"d_even": np.array([1, 1, 1, 1]), "d_odd": np.zeros(4, int),
                                "e_even": np.array([1, 1, 1, 1]), "e_odd": np.zeros(4, int)})})()
    start = loop.word_clocks
    seen = None
    while seen is None and loop.word_clocks < start + 16:
        await loop.run(1)
        if int(vote.value) != 0:
            seen = loop.word_clocks - start
    assert seen is not None, "no vote reached the loop filter"
    code = loop.codes().pi_data
    steps = dut.dut.cdr.step_up
    moved = None
    stepped = None
    while moved is None and loop.word_clocks < start + 400:
        await loop.run(1)
        if stepped is None and int(steps.value):
            stepped = loop.word_clocks
        if loop.codes().pi_data != code:
            moved = loop.word_clocks
    assert stepped is not None and moved is not None, "the code never moved"
    # The feed carrying the votes was written one word clock after start, and the
    # filter decides in the word clock that holds the vote. The vote register is
    # loaded on the clk_1g5 edge in the middle of that word clock, so the probe
    # sees it a word clock late.
    latency = (seen - 2) + (moved - stepped)
    dut._log.info("loop latency %d word clocks (votes after %d, pins %d after the step), "
                  "%d at the worst deserialiser", latency, seen, moved - stepped,
                  latency + WORST_DELAY // 2)
    assert latency == LOGIC_LATENCY, f"loop latency {latency} word clocks"
    assert latency + WORST_DELAY // 2 <= 6


@cocotb.test()
async def prbs_generator_into_checker(dut):
    """The checker locks to each order of the generator and names it."""
    loop = await closed_loop(dut, QuietModel())
    for order31 in (True, False, True):
        await loop.write(train.CONTROL, train.MANUAL | train.PRBS_LOOPBACK
                         | (train.PRBS_ORDER31 if order31 else 0))
        await loop.run(200)
        flags = train.flags_of(await loop.read(train.STATUS))
        assert flags["prbs_locked"] and flags["prbs31"] == order31, flags
        await loop.write(train.CONTROL, train.MANUAL | train.PRBS_LOOPBACK | train.CLEAR_COUNTERS
                         | (train.PRBS_ORDER31 if order31 else 0))
        await loop.run(300)
        assert await loop.read(train.PRBS_ERRORS) == 0
    # the quiet slicers give all zeros, which satisfy both recurrences and must be refused
    await loop.write(train.CONTROL, train.MANUAL)
    await loop.run(300)
    assert not train.flags_of(await loop.read(train.STATUS))["prbs_locked"]


@cocotb.test()
async def registers_and_manual_codes(dut):
    loop = await closed_loop(dut, QuietModel())
    assert await loop.read(train.LOCK_INTERVAL) == 10
    assert await loop.read(train.SQUELCH) == 10
    await loop.write(train.LOCK_INTERVAL, 3)
    assert await loop.read(train.LOCK_INTERVAL) == 8, "lock interval below 256 word clocks accepted"
    await loop.write(train.LOCK_INTERVAL, 12)
    assert await loop.read(train.LOCK_INTERVAL) == 12
    await loop.write(train.LOCK_INTERVAL, 15)
    assert await loop.read(train.LOCK_INTERVAL) == 12, "lock interval above 4096 word clocks accepted"
    assert await loop.read(train.POLARITY) == 0
    await loop.write(train.CONTROL, train.MANUAL | train.FREEZE)
    await loop.write(train.MANUAL_CODES, 1 | 4 << 2 | 19 << 5)
    await loop.write(train.MANUAL_PHASE, 45)
    for name, code in zip(train.SLICERS, (-5, 17, 40, -63)):
        bits = int("".join(map(str, threshold_bits(code))), 2)
        await loop.write(train.MANUAL_THRESHOLD[name], bits)
        assert await loop.read(train.MANUAL_THRESHOLD[name]) == bits
    await loop.write(train.SEPARATION, 32)
    await loop.run(120)
    codes = loop.codes()
    assert (codes.ctle, codes.dly, codes.tap) == (1, 4, 19), codes
    assert codes.thresholds == {"de": -5, "do": 17, "ee": 40, "eo": -63}, codes
    assert (codes.pi_data, codes.pi_edge) == (45, (45 + 32) % 64), codes
    assert await loop.read(train.PHASE) == 45 | ((45 + 32) % 64) << 8
    # leaving manual mode hands the pins back to a fresh training on start
    await loop.write(train.CONTROL, train.START)
    await loop.run(40)
    codes = loop.codes()
    assert codes.ctle == 2 and codes.tap == 0, codes


# DR1 AND DR2: OFFSET TRIM

DR2_OFFSETS = {"de": -37.0, "do": 0.0, "ee": 12.0, "eo": 25.0}


@cocotb.test()
async def dr1_trained_twice(dut):
    """A second training trims with the tap at zero and lands within one step of the first.

    Between the two the tap is left at full scale, as a lane in use could have it.
    """
    blocks = blocks_for("tt", "long")
    offsets = {"de": 7.0, "do": -11.0, "ee": 4.0, "eo": -18.0}
    loop, first = await trained_lane(dut, blocks, offsets, trace=True)
    check_trained(first)
    await loop.write(train.CONTROL, train.MANUAL)
    await loop.write(train.MANUAL_CODES, first["ctle"] | first["delay"] << 2 | 31 << 5)
    await loop.run(64)
    assert loop.codes().tap == 31
    await loop.write(train.CONTROL, train.START)
    loop.trace.clear()
    await loop.run(LIMIT, until=train.finished)
    second = await train.read_result(loop)
    dut._log.info("second training: %s", summary(second))
    check_trained(second)
    trim_taps = {row[4] for row in loop.trace[:TRIM_WORD_CLOCKS]}
    assert trim_taps == {0}, f"tap codes {sorted(trim_taps)} during the second trim"
    for name in train.SLICERS:
        assert abs(first["trims"][name] - second["trims"][name]) <= 1, (first["trims"], second["trims"])


@cocotb.test()
async def dr2_offsets_trimmed(dut):
    """Raw offsets of -37, 0, +12 and +25 mV end within one step, trim_sat clear."""
    blocks = blocks_for("tt", "long")
    loop, result = await trained_lane(dut, blocks, DR2_OFFSETS)
    check_trained(result)
    ideal = {name: blocks.cancelling_code(offset) for name, offset in DR2_OFFSETS.items()}
    dut._log.info("trims %s, ideal %s", result["trims"], ideal)
    assert not any(result["trim_sat"])
    for name in train.SLICERS:
        assert abs(result["trims"][name] - ideal[name]) <= 1, (result["trims"], ideal)


@cocotb.test()
async def dr2_calibration_beyond_reach(dut):
    """One slicer beyond its reach: trim_sat on that slicer only, and the training fails."""
    blocks = blocks_for("tt", "long")
    reach = abs(blocks.threshold(63)) * 1e3
    offsets = {"de": 0.0, "do": -(reach + 40.0), "ee": 0.0, "eo": 0.0}
    model = bit_model(blocks, offsets)
    loop = await closed_loop(dut, model)
    watch = FlagWatch()
    await loop.run(LIMIT, until=watch)
    result = await train.read_result(loop)
    dut._log.info("offset %.1f mV on do against a reach of %.1f mV: %s", offsets["do"], reach,
                  summary(result))
    assert result["trim_sat"] == [0, 1, 0, 0], result["trim_sat"]
    assert result["flags"]["trim_sat"] and result["flags"]["fail"]
    assert not result["flags"]["trained"], "a failed calibration reported as a trained lane"
    assert abs(result["trims"]["do"]) == 63
    assert result["events"]["retries"] == 0

    # the retry after RETRY_WAIT fails the same way, and the count says so
    failed_at = loop.word_clocks
    retried = FlagWatch(until=lambda status: not train.flags_of(status)["fail"])
    assert await loop.run(RETRY_WAIT + 64, until=retried), "no retry after the wait"
    waited = loop.word_clocks - failed_at
    again = FlagWatch()
    await loop.run(LIMIT, until=again)
    second = await train.read_result(loop)
    dut._log.info("retry after %d word clocks in FAIL: %s, retries %d", waited, summary(second),
                  second["events"]["retries"])
    assert second["trim_sat"] == [0, 1, 0, 0] and second["flags"]["fail"]
    assert not second["flags"]["trained"] and second["events"]["retries"] == 1
    assert watch.clashes == retried.clashes == again.clashes == 0


# DR3: DATA-DELAY LOOP FROM THE START OF A PAIR

BOUNDARY_TRIES = 4


def wrapped(codes):
    return (codes + 32) % 64 - 32


def nearest_pair_start(code):
    return 8 * round(code / 8) % 64


async def training_on_pair_start(dut, blocks):
    """A training whose lock point before the delay loop lies within half a code
    of the first code of a pair (8k), so that the dither of the locked code reaches
    into both pairs.

    A rotation can change what the training chooses on the way (the CTLE code, say),
    and so the lock point, so the rotation is corrected and tried again.
    """
    loop, result = await trained_lane(dut, blocks, extra_delay=WORST_DELAY)
    check_trained(result)
    natural = result["dil_start_mean"]
    start_code = nearest_pair_start(natural)
    offset = int(round(natural - start_code)) % 64
    for _ in range(BOUNDARY_TRIES):
        loop, result = await trained_lane(dut, blocks, extra_delay=WORST_DELAY, code_offset=offset)
        check_trained(result)
        miss = wrapped(result["dil_start_mean"] - start_code)
        if abs(miss) <= 0.5:
            break
        offset = (offset + int(round(miss))) % 64
    return loop, result, start_code


def code_span(histogram, centre):
    """Lowest and highest code of a histogram, relative to centre."""
    codes = [wrapped(code - centre) for code, count in histogram.items() if count]
    return min(codes), max(codes)


async def count_window(loop, word_clocks):
    before = loop.select_changes
    loop.data_codes = collections.Counter()
    await loop.run(word_clocks)
    histogram, loop.data_codes = loop.data_codes, None
    return loop.select_changes - before, histogram


async def delay_loop_case(dut, step_ps):
    blocks = with_delay_step(blocks_for("tt", "long"), step_ps * 1e-12)
    loop, result, start_code = await training_on_pair_start(dut, blocks)
    start = result["dil_start_mean"]
    notches = abs(result["delay"] - 2)
    changes, histogram = await count_window(loop, LOCKED_UI // 16)
    register = await loop.read(train.COARSE_AFTER)
    low, high = code_span(histogram, start_code)
    dut._log.info("step %.1f ps: lock point %.2f against code %d, %d notches to %.2f (dither %.2f), "
                  "%d coarse changes in %d UI (register %d), codes %+d to %+d of %d",
                  step_ps, start, start_code, notches, result["dil_mean"], result["dil_dither"],
                  changes, LOCKED_UI, register, low, high, start_code)
    assert abs(wrapped(start - start_code)) <= 0.5, "the lock point missed the start of the pair"
    assert result["flags"]["dil_done"] and notches <= 2
    assert changes == 0 and register == 0


@cocotb.test()
async def dr3_delay_step_3p0(dut):
    await delay_loop_case(dut, DR3_STEPS_PS[0])


@cocotb.test()
async def dr3_delay_step_3p8(dut):
    await delay_loop_case(dut, DR3_STEPS_PS[1])


@cocotb.test()
async def dr3_delay_step_6p0(dut):
    await delay_loop_case(dut, DR3_STEPS_PS[2])


@cocotb.test()
async def dr3_delay_loop_held_off(dut):
    """The DR3 start with the delay held at its start code changes pairs.

    After one training at the worst latency the lane goes to manual mode with
    the trained codes and the delay at code 2, and the model's codes are rotated
    so that the lock point moves onto the first code of a pair.
    """
    blocks = blocks_for("tt", "long")
    loop, result = await trained_lane(dut, blocks, extra_delay=WORST_DELAY)
    check_trained(result)
    natural = result["dil_start_mean"]
    start_code = nearest_pair_start(natural)
    await train.hold_delay_loop_off(loop, result, settle=0)
    loop.code_offset = int(round(natural - start_code)) % 64
    loop.cache.clear()
    await loop.run(4096)
    changes, histogram = await count_window(loop, LOCKED_UI // 16)
    low, high = code_span(histogram, start_code)
    total = sum(wrapped(code - start_code) * count for code, count in histogram.items())
    mean = start_code + total / sum(histogram.values())
    dut._log.info("delay held at 2: lock point %.2f against code %d, codes %+d to %+d, "
                  "%d coarse changes in %d UI", mean, start_code, low, high, changes, LOCKED_UI)
    assert loop.codes().dly == 2
    assert abs(wrapped(mean - start_code)) <= 0.5, "the lock point missed the start of the pair"
    assert low <= -1 and high >= 1, "the locked code does not reach into both pairs"
    assert changes > 0


@cocotb.test()
async def dr3_ctle0_transmitter_on_time(dut):
    """CTLE held at code 0 on the long channel at tt, the transmitter on time and
    wandering: the delay loop finds a clear lock point and the pairs hold after it.

    The lock point before the delay loop falls on the first code of a pair, and
    the delay codes move it by about 4.5 codes in all, so a clearance of the
    dither plus one code from half a code below the pair could not be met.
    """
    blocks = train.held_ctle(blocks_for("tt", "long"), 0)
    loop, result = await trained_lane(dut, blocks)
    check_trained(result)
    changes, histogram = await count_window(loop, LOCKED_UI // 16)
    register = await loop.read(train.COARSE_AFTER)
    low, high = code_span(histogram, int(round(result["dil_mean"])))
    dut._log.info("CTLE 0, on time: lock point %.2f, delay %d, %.2f (dither %.2f, distance %.2f), "
                  "%d coarse changes in %d UI (register %d), codes %+d to %+d of %.0f",
                  result["dil_start_mean"], result["delay"], result["dil_mean"], result["dil_dither"],
                  result["dil_distance"], changes, LOCKED_UI, register, low, high, result["dil_mean"])
    assert result["flags"]["dil_done"] and not result["flags"]["dil_fail"]
    assert changes == 0 and register == 0


@cocotb.test()
async def dr3_limit_cycle_noise_free(dut):
    """Without noise or jitter the locked code moves by exactly one code peak to peak."""
    blocks = blocks_for("tt", "long")
    loop, result = await trained_lane(dut, blocks, noise_mv=0.0, jitter_fs=0.0, wander_ps=0.0,
                                      extra_delay=WORST_DELAY, trace=True)
    check_trained(result)
    loop.trace.clear()
    await loop.run(8192)
    codes = np.array([row[0] for row in loop.trace])
    unwrapped = (codes - codes[0] + 32) % 64 - 32
    spread = int(unwrapped.max() - unwrapped.min())
    dut._log.info("noise-free limit cycle: %d code(s) peak to peak over 8192 word clocks", spread)
    assert spread == 1


# DR7: NO SIGNAL AND THE PRBS CHECKER

NO_SIGNAL_TURNS = 3          # detect turns a case without a signal waits through


async def no_signal_case(dut, pattern, offsets=None):
    """The lane waits in the signal detect with no_signal set, trims nothing and never locks."""
    seq = dut.dut.seq
    blocks = blocks_for("tt", "long")
    loop = await closed_loop(dut, bit_model(blocks, offsets), pattern)
    watch = FlagWatch()
    locked_words = 0
    for _ in range(NO_SIGNAL_TURNS * DETECT_WORD_CLOCKS // 64 + 1):
        assert not await loop.run(64, until=watch), "a training finished without a signal"
        locked_words += train.field_of(loop.value, "locked")
    result = await train.read_result(loop)
    state = int(seq.state.value)
    dut._log.info("%s: %s, sequencer state %d", pattern, summary(result), state)
    flags = result["flags"]
    assert state == 2, "the sequencer left the detect"
    assert not flags["trained"] and not flags["locked"] and not locked_words
    assert flags["no_signal"] and not flags["fail"]
    assert not flags["prbs_locked"]
    assert all(code == 0 for code in result["trims"].values()), "a trim ran without a signal"
    return blocks, result


@cocotb.test()
async def dr7_constant_zero(dut):
    await no_signal_case(dut, "zeros")


@cocotb.test()
async def dr7_constant_one(dut):
    await no_signal_case(dut, "ones")


@cocotb.test()
async def dr7_no_input(dut):
    """No input: the lane waits in the detect. With a signal for the first detect
    only, the pair the trim engine leaves free sees no signal through the trim, so
    the trim is dropped: no trim code is written, and after one more detect the
    lane waits there with no_signal and no failure flag.
    """
    offsets = {"de": 12.0, "do": -20.0, "ee": 5.0, "eo": -9.0}
    blocks, _ = await no_signal_case(dut, "none", offsets)

    seq = dut.dut.seq
    loop = await closed_loop(dut, bit_model(blocks, offsets), started=True)
    while int(seq.state.value) != 1:
        await loop.run(1)
        assert loop.word_clocks < 2 * DETECT_WORD_CLOCKS, "no trim after a detect with the signal"
    loop.transmitter.outage(loop.word_clocks + 1, LIMIT)
    trim_start = loop.word_clocks
    watch = FlagWatch()
    while int(seq.state.value) == 1:
        assert not await loop.run(64, until=watch), "a training finished without a signal"
        assert loop.word_clocks - trim_start < TRIM_WORD_CLOCKS, "the trim did not end"
    trim_end = loop.word_clocks
    assert not await loop.run(DETECT_WORD_CLOCKS + 64, until=watch), "a training finished"
    result = await train.read_result(loop)
    state = int(seq.state.value)
    dut._log.info("signal gone from word clock %d, trim left at %d: %s, sequencer state %d",
                  trim_start, trim_end, summary(result), state)
    flags = result["flags"]
    assert state == 2, "the sequencer did not go back to the detect"
    assert flags["no_signal"] and not flags["fail"] and not flags["trained"]
    assert not flags["locked"] and not flags["prbs_locked"] and watch.clashes == 0
    assert all(code == 0 for code in result["trims"].values()), result["trims"]


# L20 AND L21: A LATE TRANSMITTER AND AN OUTAGE

OUTAGE_AFTER = 1024          # word clocks from trained to the outage
OUTAGE_LENGTH = 10000        # word clocks of idle line
RELOCK_LIMIT = 16384         # word clocks for the lane to be trained again after it
LATE_OFFSETS = {"de": 7.0, "do": -11.0, "ee": 4.0, "eo": -18.0}


async def reference_trims(dut, blocks, offsets=None):
    """Trims of a training with the transmitter on from reset, stopped once the trim has ended."""
    seq = dut.dut.seq
    loop = await closed_loop(dut, bit_model(blocks, offsets))
    await loop.run(TRIM_WORD_CLOCKS - 64)
    while int(seq.state.value) in (1, 2):
        await loop.run(1)
        # the start follows reset by two word clocks and the state the trim's end by two more
        assert loop.word_clocks <= TRIM_WORD_CLOCKS + 4, "the reference trim had not ended"
    dut._log.info("reference trim ended %d word clocks after reset", loop.word_clocks)
    return {name: train.threshold_code(await loop.read(address)) for name, address in train.TRIM.items()}


async def late_start_case(dut, corner, idle_until, idle_pattern="none"):
    """The line idle (or constant) until word clock idle_until, then PRBS7: the
    lane trains with the trims of a transmitter on from reset, within one code."""
    blocks = blocks_for(corner, "long")
    reference = await reference_trims(dut, blocks, LATE_OFFSETS)
    loop, result = await trained_lane(dut, blocks, LATE_OFFSETS, idle_until=idle_until,
                                      idle_pattern=idle_pattern, started=True)
    misses = {name: result["trims"][name] - reference[name] for name in train.SLICERS}
    dut._log.info("%s line until word clock %d at %s: trims %s against %s from reset, trained after "
                  "%d word clocks since reset (TRAIN_TIME %d), retries %d, eye widths %s",
                  idle_pattern, idle_until, corner, result["trims"], reference, result["since_reset"],
                  result["word_clocks"], result["events"]["retries"], result["eye_widths"])
    check_trained(result)
    assert result["events"]["retries"] == 0
    assert all(abs(miss) <= 1 for miss in misses.values()), f"trims off those from reset: {misses}"


@cocotb.test()
async def l20_idle_until_4k(dut):
    await late_start_case(dut, "tt", 4096)


@cocotb.test()
async def l20_idle_until_16k(dut):
    await late_start_case(dut, "tt", 16384)


@cocotb.test()
async def l20_idle_until_28k(dut):
    await late_start_case(dut, "tt", 28672)


@cocotb.test()
async def l20_zeros_until_20k(dut):
    await late_start_case(dut, "tt", 20480, "zeros")


@cocotb.test()
async def l20_idle_until_16k_ss(dut):
    await late_start_case(dut, "ss", 16384)


@cocotb.test()
async def l21_outage_after_trained(dut):
    """The line idle for 10,000 word clocks after trained: the lane drops trained,
    waits in the detect, sets the sticky bits and counts the checker's time out
    of lock, and re-locks on its held codes when the signal returns."""
    loop, result = await trained_lane(dut, blocks_for("tt", "long"))
    check_trained(result)
    assert not any(result["events"][name] for name in train.EVENT_BITS) and result["unlocked_time"] == 0
    held = (result["ctle"], result["delay"], result["tap"], result["trims"])
    outage = await train.run_outage(loop, OUTAGE_AFTER, OUTAGE_LENGTH, RELOCK_LIMIT)
    after = await train.read_result(loop)
    dut._log.info("outage of %d word clocks from %d after trained at %d since reset: at its end %s; "
                  "events %s, checker out of lock %d word clocks, PRBS errors %d; trained again "
                  "%s word clocks after the signal returned, %s", OUTAGE_LENGTH, OUTAGE_AFTER,
                  result["since_reset"], [name for name, on in outage["flags_at_return"].items() if on],
                  outage["events"], outage["unlocked_time"], outage["prbs_errors"],
                  outage["word_clocks_to_trained"], summary(after))
    at_return = outage["flags_at_return"]
    assert not at_return["trained"] and at_return["no_signal"], "no trace of the outage at its end"
    assert all(outage["events"][name] for name in train.EVENT_BITS), outage["events"]
    assert outage["unlocked_time"] >= OUTAGE_LENGTH - 1024
    assert outage["word_clocks_to_trained"] is not None, "the lane did not come back"
    assert outage["flags"]["trained"] and outage["flags"]["locked"]
    assert not any(outage["flags"][name] for name in train.FAILURE_FLAGS)
    assert after["events"]["retries"] == 0
    assert (after["ctle"], after["delay"], after["tap"], after["trims"]) == held, "the codes moved"

    await loop.write(train.CONTROL, train.CLEAR_COUNTERS)
    events = train.events_of(await loop.read(train.EVENTS))
    assert not any(events[name] for name in train.EVENT_BITS), events
    assert await loop.read(train.UNLOCKED_TIME) == 0


async def received_bits(loop, words=8):
    """The word pin over consecutive word clocks, oldest bit first."""
    bits = []
    for _ in range(words):
        await loop.run(1)
        bits += train.bits_msb_first(int(loop.dut.word.value), 16)
    return np.array(bits)


def recurrence_failures(bits, order):
    """Bits that break the PRBS recurrence in true polarity."""
    tap = {7: 6, 31: 28}[order]
    return int(np.sum(bits[order:] ^ bits[:-order] ^ bits[order - tap:len(bits) - tap]))


async def prbs_case(dut, channel, pattern, inverted=False):
    """Trained from reset; the checker names the sequence and the polarity, and
    the word pin carries the sequence in true polarity."""
    loop, result = await trained_lane(dut, blocks_for("tt", channel), pattern=pattern,
                                      inverted=inverted)
    check_trained(result)
    order = 31 if pattern == "prbs31" else 7
    polarity = await loop.read(train.POLARITY)
    bits = await received_bits(loop)
    failures = recurrence_failures(bits, order)
    await loop.run(2048)
    errors = await loop.read(train.PRBS_ERRORS)
    dut._log.info("%s on the %s channel%s: polarity bit %d, %d of %d word bits off the recurrence, "
                  "%d errors", pattern, channel, ", line inverted" if inverted else "", polarity,
                  failures, len(bits) - order, errors)
    assert result["flags"]["prbs_locked"] and result["flags"]["prbs31"] == (order == 31)
    assert polarity == int(inverted)
    assert failures == 0, "the word pin does not carry the sequence in true polarity"
    assert errors == 0


@cocotb.test()
async def dr7_prbs31_long_channel(dut):
    """The 16 dB channel trained from reset on PRBS31, and the checker names PRBS31."""
    await prbs_case(dut, "long", "prbs31")


@cocotb.test()
async def dr7_prbs7_short_channel(dut):
    """The 5 dB channel trained from reset by the same logic, and the checker names PRBS7."""
    await prbs_case(dut, "short", "prbs7")


@cocotb.test()
async def dr7_inverted_line_prbs7(dut):
    await prbs_case(dut, "long", "prbs7", inverted=True)


@cocotb.test()
async def dr7_inverted_line_prbs31(dut):
    await prbs_case(dut, "long", "prbs31", inverted=True)


# LOCK INTERVAL

async def run_until(loop, condition, limit, chunk=8):
    for _ in range(0, limit, chunk):
        if condition():
            return True
        await loop.run(chunk)
    return condition()


@cocotb.test()
async def lock_interval_written_during_training(dut):
    """The largest legal interval for the first locks, then the smallest written
    in the middle of an interval, past its new end: the interval ends at once and
    the training finishes."""
    seq, lockdet = dut.dut.seq, dut.dut.lockdet
    loop = await closed_loop(dut, bit_model(blocks_for("tt", "long")))
    await loop.write(train.LOCK_INTERVAL, INTERVAL_RANGE[1])
    largest = await loop.read(train.LOCK_INTERVAL)

    # stage SEARCH, state LOCK_WAIT
    searching = lambda: int(seq.stage.value) == 1 and int(seq.state.value) == 4  # noqa: E731
    assert await run_until(loop, searching, LIMIT), "no lock at the largest interval"
    locked_at = loop.word_clocks
    assert await run_until(loop, lambda: int(lockdet.count.value) > 1000, 8192)
    count = int(lockdet.count.value)
    await loop.write(train.LOCK_INTERVAL, INTERVAL_RANGE[0])
    smallest = await loop.read(train.LOCK_INTERVAL)
    after = int(lockdet.count.value)

    await loop.run(LIMIT, until=train.finished)
    result = await train.read_result(loop)
    dut._log.info("interval %d: first lock after %d word clocks; interval %d written at count %d, "
                  "count %d after the read-back; %s", largest, locked_at, smallest, count, after,
                  summary(result))
    assert (smallest, largest) == INTERVAL_RANGE
    assert count > (1 << smallest) and after < (1 << smallest), "the interval ran past its new end"
    check_trained(result)


# DR8: DATA LEVEL AND TAP

async def tap_case(dut, corner, channel, offsets=None):
    """dlev unsaturated, and after every adaptation the tap within one code of the optimum.

    An adaptation ends on the last word clock with dlev on the edge thresholds;
    the next one shows the averaged tap at the lock point, before any scan step.
    """
    from model.lane import Codes
    blocks = blocks_for(corner, channel)
    loop, result = await trained_lane(dut, blocks, offsets, trace=True)
    check_trained(result)
    rows = loop.trace
    edge_trim = result["trims"]["ee"]
    misses = []
    for ctle in range(4):
        ends = [k for k, row in enumerate(rows[:-1]) if row[2] == ctle and row[7] != edge_trim]
        assert ends, f"no tap adaptation found at CTLE code {ctle}"
        data, edge, _, dly, tap = rows[ends[-1] + 1][:5]
        optimum = h1_optimum(blocks, Codes(ctle, dly, tap, {}, data, edge))
        dut._log.info("%s %s, CTLE %d: tap %d against an optimum of %d at data code %d", corner,
                      channel, ctle, tap, optimum, data)
        if abs(tap - optimum) > 1:
            misses.append((ctle, tap, optimum))
    dut._log.info("%s %s: trained CTLE %d, tap %d, dlev %d (reach %d)", corner, channel,
                  result["ctle"], result["tap"], result["dlev"],
                  63 - max(0, result["trims"]["ee"], result["trims"]["eo"]))
    assert not result["flags"]["dlev_sat"]
    assert not misses, f"taps off the optimum by more than one code: {misses}"


@cocotb.test()
async def dr8_short_channel_ff(dut):
    await tap_case(dut, "ff", "short")


@cocotb.test()
async def dr8_long_channel_ss_edge_offset(dut):
    await tap_case(dut, "ss", "long", {"ee": 30.0, "eo": 30.0})


# L28: AN EDGE SLICER'S OWN OFFSET AGAINST THE SQUELCH LEVEL

async def slicer_offset_case(dut, corner, channel, slicer, offset_mv):
    """One slicer's raw offset and no other: the lane trains from reset with no
    register write, every trim within one step of its best code and trim_sat clear."""
    blocks = blocks_for(corner, channel)
    offsets = {name: 0.0 for name in train.SLICERS}
    offsets[slicer] = offset_mv
    loop, result = await trained_lane(dut, blocks, offsets)
    check_trained(result)
    ideal = {name: blocks.cancelling_code(offset) for name, offset in offsets.items()}
    dut._log.info("%s %s, %+.1f mV on %s: trims %s, best %s", corner, channel, offset_mv, slicer,
                  result["trims"], ideal)
    assert not any(result["trim_sat"]), result["trim_sat"]
    for name in train.SLICERS:
        assert abs(result["trims"][name] - ideal[name]) <= 1, (result["trims"], ideal)


@cocotb.test()
async def l28_ss_ee_raised_45mv(dut):
    await slicer_offset_case(dut, "ss", "long", "ee", 45.0)


@cocotb.test()
async def l28_ss_eo_lowered_45mv(dut):
    await slicer_offset_case(dut, "ss", "long", "eo", -45.0)


PATH_OFFSET_MV = 114.0       # the largest path offset of the front-end and slicer mismatch run (path-offset note)


@cocotb.test()
async def l28_ss_ee_raised_path_offset(dut):
    await slicer_offset_case(dut, "ss", "long", "ee", PATH_OFFSET_MV)


@cocotb.test()
async def l28_ss_ee_lowered_path_offset(dut):
    await slicer_offset_case(dut, "ss", "long", "ee", -PATH_OFFSET_MV)


@cocotb.test()
async def l28_ss_eo_raised_path_offset(dut):
    await slicer_offset_case(dut, "ss", "long", "eo", PATH_OFFSET_MV)


@cocotb.test()
async def l28_ss_eo_lowered_path_offset(dut):
    await slicer_offset_case(dut, "ss", "long", "eo", -PATH_OFFSET_MV)
