"""Measurements of the lane bench: bit alignment, errors, eye, energy."""
import numpy as np


class MeasurementError(ValueError):
    pass


def align(received, sent, skip, compare, stride=1, max_offset=64):
    """Find the offset at which received[j] == sent[stride * j + offset].

    Only received[skip:skip + compare] is compared. Returns (offset, errors,
    bits) for the offset with the fewest errors.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    if received.ndim != 1 or sent.ndim != 1:
        raise MeasurementError("bit streams must be one-dimensional")
    if received.size and not np.isin(received, (0, 1)).all():
        raise MeasurementError("received stream holds values other than 0 and 1")
    if compare <= 0 or skip < 0 or skip + compare > len(received):
        raise MeasurementError(
            f"need {skip + compare} received bits, have {len(received)}")
    index = stride * np.arange(skip, skip + compare)
    window = received[skip:skip + compare]
    best = None
    for offset in range(-max_offset, max_offset + 1):
        where = index + offset
        if where[0] < 0 or where[-1] >= len(sent):
            continue
        errors = int(np.count_nonzero(window != sent[where]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    if best is None:
        raise MeasurementError("no offset fits the sent stream")
    return best[0], best[1], compare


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
    height = eye_opening(sample(time, wave, instants), bits)
    offsets = np.linspace(-0.5, 0.5, steps)
    heights = np.array([
        eye_opening(sample(time, wave, np.asarray(instants) + f * ui), bits)
        for f in offsets])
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
