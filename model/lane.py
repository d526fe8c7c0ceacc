import math
from dataclasses import dataclass

import numpy as np

SLICERS = ("de", "do", "ee", "eo")
SLOTS = 4                   # data clock edges in one clk_1g5 cycle
SYMBOLS_PER_CYCLE = 2 * SLOTS
PHASE_WINDOW = 0.75         # clock periods the data phase may wander before it slips

# TRANSMITTER WANDER
# A slow sinusoidal phase of the transmitter, well inside the clock recovery's
# bandwidth, that swings the locked code by about one code each way.
WANDER_PS = 1.5             # peak
WANDER_PERIOD_UI = 1 << 15  # one period in the shortest delay-loop measurement
WANDER_GRID = 0.1e-12       # steps taken into the cursors; the rest to first order


@dataclass
class Codes:
    ctle: int
    dly: int
    tap: int
    thresholds: dict            # de, do, ee, eo: -63..63
    pi_data: int
    pi_edge: int


def describe(codes):
    """The codes in one line, for a bench's log."""
    thresholds = ", ".join(f"{name} {codes.thresholds[name]}" for name in SLICERS)
    return (f"ctle {codes.ctle}, dly {codes.dly}, tap {codes.tap}, pi_data {codes.pi_data}, "
            f"pi_edge {codes.pi_edge}, thresholds {thresholds}")


def clock_offsets(blocks, codes):
    """Rising edges of ckd, cke, ckdb and ckeb after ckd's, within one period.

    ckdb follows ckd by about half a period. cke is taken within [-1/8, 7/8)
    of a period after ckd, so that edge_even falls between the even bit and
    the odd bit after it at any separation the logic uses.
    """
    period = blocks.period
    data = blocks.instant("ckd", codes.pi_data)
    odd = (blocks.instant("ckdb", codes.pi_data) - data) % period
    edge = (blocks.instant("cke", codes.pi_edge) - data + period / 8) % period - period / 8
    edge_odd = (blocks.instant("ckeb", codes.pi_edge) - blocks.instant("cke", codes.pi_edge)) % period
    return {"de": 0.0, "ee": edge, "do": odd, "eo": edge + edge_odd}


# the summer each slicer samples
SUMMER = {"de": "even", "eo": "even", "do": "odd", "ee": "odd"}


class Tap:
    """The tap of one summer, steered by the other path's data decisions.

    fb(t) = d_settled + sum over recent decisions k of (d_k - d_k-1) * g(t - c_k),
    with d = +1 or -1 and c_k the clock crossing of decision k. The summer
    subtracts A * fb(t).
    """

    def __init__(self, blocks):
        self.start = blocks.tap_start
        self.step = blocks.tap_step
        self.wave = [float(v) for v in blocks.tap_wave]
        self.span = self.start + self.step * (len(self.wave) - 1)
        self.settled = -1.0
        self.last = -1.0
        self.recent = []            # (clock crossing, change of d)

    def shape(self, elapsed):
        position = (elapsed - self.start) / self.step
        if position <= 0:
            return self.wave[0] if position == 0 else 0.0
        index = int(position)
        if index >= len(self.wave) - 1:
            return 1.0
        fraction = position - index
        return self.wave[index] * (1 - fraction) + self.wave[index + 1] * fraction

    def level(self, time):
        recent = self.recent
        while recent and time - recent[0][0] > self.span:
            self.settled += recent.pop(0)[1]
        level = self.settled
        for crossing, change in recent:
            level += change * self.shape(time - crossing)
        return level

    def decide(self, crossing, decision):
        if decision != self.last:
            self.recent.append((crossing, decision - self.last))
            self.last = decision


class BitModel:
    """Slicer decisions of the lane, one clk_1g5 cycle (8 UI) a call.

    Symbol n leaves the transmitter at n*UI and ck0 rises at m*P (P = 2 UI), the
    time base of the block data. The data clock's edge m samples the even summer
    at m*P + phase + aperture, where phase follows the data code's instant
    unwrapped; the other three slicers sample at their own offsets after it. A
    summer's output is
        y(t) = sum_n s_n * p(t - n*UI) - A(tap) * fb(t) + noise,
    and a slicer decides 1 when y exceeds threshold(code) + its raw offset.
    Output cycle j holds the data edges 4*(j - delay_cycles) .. +3.

    With wander_ps the transmitter's edges lag their nominal instants by
    wander_ps * sin(2 pi n / wander_period_ui) at symbol n, taken once a cycle.
    """

    def __init__(self, blocks, offsets_mv=None, noise_mv=0.7, jitter_fs=300.0, seed=1,
                 wander_ps=0.0, wander_period_ui=WANDER_PERIOD_UI, thresholds_mv=None):
        self.blocks = blocks
        offsets_mv = offsets_mv or {}
        thresholds_mv = thresholds_mv or {}
        unknown = (set(offsets_mv) | set(thresholds_mv)) - set(SLICERS)
        if unknown:
            raise ValueError(f"unknown slicers {sorted(unknown)}")
        self.offsets = {name: 1e-3 * float(offsets_mv.get(name, 0.0)) for name in SLICERS}
        # a slicer's own threshold table, codes -63..63, in place of the block data's
        self.tables = {}
        for name, values in thresholds_mv.items():
            table = 1e-3 * np.asarray(values, dtype=float)
            if table.shape != (127,) or not np.all(np.isfinite(table)):
                raise ValueError(f"the threshold table of {name} must hold 127 finite values")
            self.tables[name] = table
        self.noise = 1e-3 * float(noise_mv)
        self.jitter = 1e-15 * float(jitter_fs)
        if wander_period_ui <= 0:
            raise ValueError(f"wander period of {wander_period_ui} UI")
        self.wander = 1e-12 * float(wander_ps)
        self.wander_period = float(wander_period_ui)
        self.random = np.random.default_rng(seed)
        self.ui = blocks.ui
        self.period = blocks.period
        self.taps = {"even": Tap(blocks), "odd": Tap(blocks)}

        # Output is held back by whole cycles where the pulse starts so early that
        # the latest sample would need a symbol not sent yet: the data phase lies
        # within a period plus the slip window, the other slicers within two
        # periods after it.
        latest = (3 + PHASE_WINDOW) * self.period + abs(blocks.aperture) + 8 * self.jitter
        ahead = (latest - blocks.pulse_start) / self.ui
        self.delay_cycles = max(0, math.ceil((ahead + 1) / SYMBOLS_PER_CYCLE))
        reach = blocks.pulse_time[-1] + (1 + PHASE_WINDOW) * self.period + abs(blocks.aperture)
        self.history = np.zeros(math.ceil(reach / self.ui)
                                + SYMBOLS_PER_CYCLE * (self.delay_cycles + 2))
        self.sent = 0               # symbols received so far
        self.cycles = 0
        self.phase = None           # data phase, unwrapped
        self.reference = None
        self.instant = None
        self.state = None           # codes the cursors below were made for
        self.pending = []
        self.drawn = 0

    def draw(self, count):
        """Standard normal numbers, drawn a thousand cycles at a time."""
        if self.drawn + count > len(self.pending):
            self.pending = self.random.standard_normal(1024 * count).tolist()
            self.drawn = 0
        self.drawn += count
        return self.pending[self.drawn - count:self.drawn]

    # PHASE
    def follow(self, codes):
        """Unwrap the data clock's instant as its code moves; slip a period when
        it wanders too far, which repeats or drops two bits as the lane does
        once a turn."""
        instant = self.blocks.instant("ckd", codes.pi_data)
        if self.phase is None:
            self.phase = self.reference = instant
        else:
            self.phase += (instant - self.instant + self.period / 2) % self.period - self.period / 2
            if self.phase - self.reference > PHASE_WINDOW * self.period:
                self.phase -= self.period
            elif self.reference - self.phase > PHASE_WINDOW * self.period:
                self.phase += self.period
        self.instant = instant

    def transmitter_lag(self):
        """Seconds by which the transmitter's edges lag in this cycle."""
        if not self.wander:
            return 0.0
        return self.wander * math.sin(2 * math.pi * SYMBOLS_PER_CYCLE * self.cycles / self.wander_period)

    def prepare(self, codes, lag=0.0):
        """Cursors of every sample of a cycle for the present codes, phase and
        transmitter lag.

        The slicer with clock offset o samples at data edge m the sum over q of
        s[2m - q] * p(q*UI + phase + o + aperture - lag); its rows below hold
        those cursors, and the slopes that a jittered instant adds, against the
        offset of s[2m - q] from s[2m0], m0 being the cycle's first edge.
        """
        key = (codes.ctle, codes.dly, codes.tap, codes.pi_data, codes.pi_edge,
               tuple(sorted(codes.thresholds.items())), self.phase, lag)
        if key == self.state:
            return
        blocks = self.blocks
        time = blocks.pulse_time
        pulse = blocks.pulse(codes.ctle, codes.dly)
        slope = np.gradient(pulse, blocks.pulse_step)
        offsets = clock_offsets(blocks, codes)
        names = sorted(SLICERS, key=offsets.get)
        spans = {}
        for name in names:
            instant = self.phase + offsets[name] + blocks.aperture - lag
            spans[name] = (instant, math.ceil((time[0] - instant) / self.ui),
                           math.floor((time[-1] - instant) / self.ui))
        low = min(first for _, first, _ in spans.values())
        high = max(last for _, _, last in spans.values())
        q = np.arange(low, high + 1)
        relative, cursors, slopes, order = [], [], [], []
        for slot in range(SLOTS):
            for name in names:
                instant = spans[name][0]
                relative.append(2 * slot - q)
                cursors.append(np.interp(q * self.ui + instant, time, pulse, left=0, right=0))
                slopes.append(np.interp(q * self.ui + instant, time, slope, left=0, right=0))
                steers = {"de": self.taps["odd"], "do": self.taps["even"]}.get(name)
                order.append((name, slot, slot * self.period + offsets[name],
                              self.taps[SUMMER[name]], steers,
                              self.trip(name, codes.thresholds[name])))
        self.relative = np.array(relative)
        self.reach = (int(self.relative.min()), int(self.relative.max()))
        self.cursors = np.array([cursors, slopes])
        self.order = order
        self.amplitude = float(blocks.tap_amplitude[codes.tap])
        self.state = key

    def trip(self, name, code):
        """Input at which slicer name decides 1, at threshold code code."""
        if name not in self.tables:
            return float(self.blocks.threshold(code) + self.offsets[name])
        if not -63 <= code <= 63:
            raise ValueError(f"threshold code {code} outside -63..63")
        return float(self.tables[name][code + 63] + self.offsets[name])

    # ONE CYCLE
    def cycle(self, codes, symbols):
        symbols = np.asarray(symbols, dtype=float)
        if symbols.shape != (SYMBOLS_PER_CYCLE,) or not set(symbols.tolist()) <= {-1.0, 0.0, 1.0}:
            raise ValueError("a cycle takes 8 symbols, each +1, -1 or 0")
        history = self.history
        history[:-SYMBOLS_PER_CYCLE] = history[SYMBOLS_PER_CYCLE:]
        history[-SYMBOLS_PER_CYCLE:] = symbols
        self.sent += SYMBOLS_PER_CYCLE
        self.follow(codes)
        lag = self.transmitter_lag()
        coarse = WANDER_GRID * round(lag / WANDER_GRID)
        self.prepare(codes, coarse)

        # pulse part of every sample; symbols before the first cycle read as idle
        first_edge = SLOTS * (self.cycles - self.delay_cycles)
        base = 2 * first_edge - self.sent + len(history)
        if base + self.reach[0] < 0 or base + self.reach[1] >= len(history):
            raise RuntimeError("the symbol history does not cover a sample")
        levels, slopes = np.einsum("ij,kij->ki", history[self.relative + base],
                                   self.cursors).tolist()
        draws = self.draw(2 * len(self.order))

        # decisions in time order, each data decision steering the other summer's tap
        result = {name: [0] * SLOTS for name in SLICERS}
        start = first_edge * self.period + self.phase
        aperture, amplitude = self.blocks.aperture, self.amplitude
        residue = coarse - lag
        for row, (name, slot, offset, tap, steers, trip) in enumerate(self.order):
            delta = self.jitter * draws[2 * row]
            crossing = start + offset + delta
            summer = (levels[row] + slopes[row] * (delta + residue)
                      - amplitude * tap.level(crossing + aperture) + self.noise * draws[2 * row + 1])
            decision = 1 if summer > trip else 0
            result[name][SLOTS - 1 - slot] = decision
            if steers is not None:
                steers.decide(crossing, 2 * decision - 1)
        self.cycles += 1
        return {"d_even": np.array(result["de"], dtype=np.int8),
                "d_odd": np.array(result["do"], dtype=np.int8),
                "e_even": np.array(result["ee"], dtype=np.int8),
                "e_odd": np.array(result["eo"], dtype=np.int8)}

    # LATENCY
    def latency(self, codes):
        """UI from a symbol's launch to its place in the output stream, for these
        codes: output position p (8 a cycle, d_even[3] first) carries symbol
        p - latency, with the data clock sampling within half a UI of the main
        cursor."""
        phase = self.phase if self.phase is not None else self.blocks.instant("ckd", codes.pi_data)
        peak = self.blocks.pulse_time[int(np.argmax(self.blocks.pulse(codes.ctle, codes.dly)))]
        return SYMBOLS_PER_CYCLE * self.delay_cycles + round(
            (peak - phase - self.blocks.aperture) / self.ui)

    @property
    def latency_ui(self):
        if self.state is None:
            raise RuntimeError("latency_ui is known once a cycle has set the codes")
        ctle, dly, _, pi_data, pi_edge, thresholds, _, _ = self.state
        return self.latency(Codes(ctle, dly, 0, dict(thresholds), pi_data, pi_edge))


# THE SUMMER ON A KNOWN BIT SEQUENCE
def arrival(blocks, codes, clock="ckd"):
    """Time from a symbol's launch to the crossing of clock that decides it.

    A crossing c after ck0's edge samples at c + aperture; the symbol it decides
    is the one whose pulse peaks nearest that instant, so the arrival is the
    crossing's instant moved by whole UIs to within half a UI of the peak less
    the aperture.
    """
    code = codes.pi_data if clock in ("ckd", "ckdb") else codes.pi_edge
    instant = blocks.instant(clock, code)
    peak = blocks.pulse_time[int(np.argmax(blocks.pulse(codes.ctle, codes.dly)))]
    return instant + blocks.ui * round((peak - blocks.aperture - instant) / blocks.ui)


def summer_wave(blocks, codes, symbols, time, side, start=0.0):
    """Summer output of one path on the grid time, the other path's data slicer
    deciding every symbol right.

    Symbol n (+1, -1, or 0 for idle) leaves the transmitter at start + n*UI and
    ck0 rises at its source at start + m*P. The even summer is
        y(t) = sum_n s_n p(t - start - n*UI) - A(tap) * fb(t),
        fb(t) = -1 + sum_k (d_k - d_k-1) g(t - c_k),
    with d_k the odd data slicer's decision at its crossing c_k (ckdb), which
    is the symbol that arrives there; the odd summer takes ckd's decisions.
    """
    if side not in ("even", "odd"):
        raise ValueError(f"side is even or odd, not {side!r}")
    symbols = np.asarray(symbols, dtype=float)
    time = np.asarray(time, dtype=float)
    ui, period = blocks.ui, blocks.period
    pulse_time = blocks.pulse_time
    launches = start + ui * np.arange(len(symbols))
    wave = np.zeros_like(time)
    for launch, value in zip(launches, symbols):
        if value:
            wave += value * np.interp(time - launch, pulse_time, blocks.pulse(codes.ctle, codes.dly),
                                      left=0.0, right=0.0)
    steering = "ckdb" if side == "even" else "ckd"
    delay = arrival(blocks, codes, steering)
    last = int(np.ceil((time[-1] - start) / period))
    feedback = np.full_like(time, -1.0)
    previous = -1.0
    for m in range(last + 1):
        crossing = start + m * period + blocks.instant(steering, codes.pi_data)
        index = int(round((crossing - start - delay) / ui))
        decision = 1.0 if 0 <= index < len(symbols) and symbols[index] > 0 else -1.0
        if decision != previous:
            feedback += (decision - previous) * blocks.tap_at(time - crossing)
            previous = decision
    return wave - float(blocks.tap_amplitude[codes.tap]) * feedback
