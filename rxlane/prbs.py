"""PRBS sequences and the bench transmitter's piecewise-linear drive."""
import numpy as np

POLYNOMIALS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=0x5A):
    """Fibonacci LFSR x^order + x^tap + 1; seed is the register's start state."""
    width, tap = POLYNOMIALS[order]
    state = seed & ((1 << width) - 1)
    if state == 0:
        raise ValueError("a PRBS register seeded with zero never leaves it")
    bits = np.empty(count, dtype=np.int8)
    for k in range(count):
        new = ((state >> (width - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & ((1 << width) - 1)
        bits[k] = new
    return bits


def pwl_points(levels, ui, edge, start=0.0, idle=None):
    """Corner points of an NRZ waveform with linear edges of 0-100% time edge.

    levels holds one voltage a bit. Before start the waveform sits at idle
    (default: the first bit's level), and after the last bit it holds.
    """
    first = levels[0] if idle is None else idle
    points = [(0.0, first)]
    level = first
    for k, target in enumerate(levels):
        if target != level:
            t0 = start + k * ui
            points.append((t0, level))
            points.append((t0 + edge, target))
            level = target
    points.append((start + len(levels) * ui + edge, level))
    return points


def nrz_levels(bits, high, low):
    return [high if bit else low for bit in bits]


def pwl_source(name, plus, minus, points):
    """An ngspice voltage source from corner points, wrapped at 8 pairs a line."""
    pairs = [f"{t:.6e} {v:.6f}" for t, v in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for k in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)
