"""Measurements of the lane bench: bit alignment, errors, eye, energy."""
import numpy as np


class MeasurementError(ValueError):
    pass


def serial_stream(even_words, odd_words):
    """Bits of whole words in the order they were sent.

    Each row is one word of a half-rate stream, indexed by bit number, so that
    row[3] is the oldest bit. The order is even[3], odd[3], even[2], ..., odd[0]
    for every word in turn.
    """
    even = np.asarray(even_words)
    odd = np.asarray(odd_words)
    if even.ndim != 2 or even.shape[1] != 4 or even.shape != odd.shape:
        raise MeasurementError(
            f"words must be rows of 4 bits, equal in number: {even.shape} and {odd.shape}")
    for words in (even, odd):
        if words.size and not np.isin(words, (0, 1)).all():
            raise MeasurementError("a word holds values other than 0 and 1")
    stream = np.empty((len(even), 8), dtype=np.int8)
    stream[:, 0::2] = even[:, ::-1]
    stream[:, 1::2] = odd[:, ::-1]
    return stream.reshape(-1)


def sent_index(instant, start, arrival, ui):
    """Index of the sent bit that a sample at instant decides.

    Bit k leaves the transmitter at start + k * ui and is best sampled arrival
    later.
    """
    position = (instant - start - arrival) / ui
    index = int(np.rint(position))
    if abs(position - index) > 0.25:
        raise MeasurementError(
            f"sample {position:.2f} UI after the first bit is not near any bit's centre")
    return index


def count_errors(received, sent, offset):
    """Compare received[j] with sent[offset + j] for every j.

    The offset is fixed beforehand, so a wrong or garbled stream scores about
    half its bits. Returns (errors, bits).
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.ndim != 1 or sent.ndim != 1:
        raise MeasurementError("bit streams must be one-dimensional")
    if received.size == 0:
        raise MeasurementError("no bits received")
    for stream in (received, sent):
        if not np.isin(stream, (0, 1)).all():
            raise MeasurementError("a stream holds values other than 0 and 1")
    if offset < 0 or offset + len(received) > len(sent):
        raise MeasurementError(
            f"received bits {offset} to {offset + len(received) - 1} lie outside the "
            f"{len(sent)} bits sent")
    errors = int(np.count_nonzero(received != sent[offset:offset + len(received)]))
    return errors, len(received)


def sample(time, wave, instants):
    """Linear interpolation of a waveform at the given instants."""
    time = np.asarray(time)
    wave = np.asarray(wave)
    instants = np.asarray(instants)
    if len(time) < 2 or len(time) != len(wave):
        raise MeasurementError("waveform is empty or its vectors differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, wave)


def eye_opening(values, bits):
    """Inner eye height: lowest one less highest zero (negative when closed)."""
    values = np.asarray(values)
    bits = np.asarray(bits)
    ones, zeros = values[bits == 1], values[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasurementError("the eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def eye(time, wave, instants, bits, ui, steps=81):
    """Eye height at the instants, eye width around them, and its centre.

    Height in volts; width and centre in UI. The width is the span of offsets,
    contiguous with the best one, over which the inner eye stays open.
    """
    return joined_eye([(time, wave, instants, bits)], ui, steps)


def joined_eye(parts, ui, steps=81):
    """The eye of several runs taken together, each part (time, wave, instants,
    bits): every sample of every part counts at each offset, as one eye."""
    if not parts:
        raise MeasurementError("an eye needs at least one run")

    def opening(fraction):
        values = np.concatenate([sample(time, wave, np.asarray(instants) + fraction * ui)
                                 for time, wave, instants, _ in parts])
        return eye_opening(values, np.concatenate([np.asarray(bits) for *_, bits in parts]))

    height = opening(0.0)
    offsets = np.linspace(-0.5, 0.5, steps)
    heights = np.array([opening(f) for f in offsets])
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return height, 0.0, offsets[best]
    low = best
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    high = best
    while high < steps - 1 and heights[high + 1] > 0:
        high += 1
    width = (high - low) * (offsets[1] - offsets[0])
    return height, float(width), float((offsets[low] + offsets[high]) / 2)


def crossings(time, wave, level, rising=True):
    """Times at which the waveform crosses the level, by linear interpolation."""
    time = np.asarray(time)
    wave = np.asarray(wave) - level
    if rising:
        index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    else:
        index = np.nonzero((wave[:-1] > 0) & (wave[1:] <= 0))[0]
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def energy_per_bit(time, supply_current, vdd, start, stop, bits):
    """Supply energy in the window divided by the bits carried in it, in pJ."""
    if bits <= 0:
        raise MeasurementError("energy per bit needs a positive bit count")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("energy window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    current = np.interp(grid, time, supply_current)
    energy = vdd * np.trapezoid(current, grid)
    if energy < 0:
        raise MeasurementError("supply delivered negative energy; check the sign")
    return energy / bits * 1e12


def group_energies(time, currents, meters, vdd, start, stop, bits):
    """Energy per bit of each supply group, in pJ, over one window and bit count.

    meters names each group's meter; currents holds the current into the lane
    through each meter, as i(meter).
    """
    missing = [meter for meter in meters.values() if f"i({meter})" not in currents]
    if missing:
        raise MeasurementError("no current for the meters " + ", ".join(missing))
    return {group: energy_per_bit(time, currents[f"i({meter})"], vdd, start, stop, bits)
            for group, meter in meters.items()}


def saturation_margins(vds, vdsat):
    """Drain voltage over the saturation voltage at every point, refused if garbled."""
    vds = np.atleast_1d(np.asarray(vds, dtype=float))
    vdsat = np.atleast_1d(np.asarray(vdsat, dtype=float))
    if vds.ndim != 1 or vds.shape != vdsat.shape or len(vds) == 0:
        raise MeasurementError("drain and saturation voltages must be equal vectors")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat))):
        raise MeasurementError("a drain or saturation voltage is not finite")
    if np.any(vdsat <= 0):
        raise MeasurementError("a saturation voltage is not positive")
    return vds - vdsat


def tap_spares(time, tap_current, decision_clock, edge_clock, data_clock, vdd, window,
               fraction):
    """The DFE loop's spare for each change of the tap: the edge slicer's clock
    crossing less the instant at which the summer's differential tap current has
    settled within fraction of its step.

    Each rising crossing of decision_clock in the window is the other path's
    decision; the step runs from the current there to the current at the first
    rising crossing of data_clock after the next edge_clock crossing, and only
    steps of at least half the largest count as changes. Returns a list of
    (decision crossing, settled instant, edge crossing) for every change.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(tap_current, dtype=float)
    if time.ndim != 1 or current.shape != time.shape or len(time) < 2:
        raise MeasurementError("tap current and time differ in shape")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("tap current holds values that are not numbers")
    decisions = crossings(time, decision_clock, vdd / 2)
    edges = crossings(time, edge_clock, vdd / 2)
    datas = crossings(time, data_clock, vdd / 2)
    steps = []
    for start in decisions[(decisions >= window[0]) & (decisions <= window[1])]:
        edge = edges[edges > start]
        if not len(edge):
            continue
        end = datas[datas > edge[0]]
        if not len(end):
            continue
        before, after = np.interp([start, end[0]], time, current)
        steps.append((start, edge[0], end[0], before, after))
    if not steps:
        raise MeasurementError("no decision with an edge and a data crossing after it in the window")
    largest = max(abs(after - before) for *_, before, after in steps)
    if largest <= 0:
        raise MeasurementError("the tap current never changes: no spare to measure")
    found = []
    for start, edge, end, before, after in steps:
        step = after - before
        if abs(step) < largest / 2:
            continue
        inside = (time > start) & (time < end)
        span_time = np.concatenate(([start], time[inside], [end]))
        span = np.interp(span_time, time, current)
        outside = np.nonzero(np.abs(span - after) > fraction * abs(step))[0]
        last = outside[-1]
        # the band is left for the last time between samples last and last + 1
        band = after + np.sign(span[last] - after) * fraction * abs(step)
        share = (span[last] - band) / (span[last] - span[last + 1])
        settled = span_time[last] + share * (span_time[last + 1] - span_time[last])
        found.append((start, settled, edge))
    return found
