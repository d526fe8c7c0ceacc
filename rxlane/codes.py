"""Control words of the lane's analog blocks, as rail-to-rail bits."""

PI_CODES = 64
FINE_STEPS = 8


def pi_bits(code):
    """Interpolator code 0..63 to (sela[3:0], selb[3:0], wb[7:0]), each MSB first.

    Pair k = code // 8 mixes phase k and phase k+1 (mod 8). Mux A carries the
    even phase of the pair and mux B the odd one. In an even pair the count of
    cells on B is the fine step f; in an odd pair it is 8 - f, so a coarse
    change only ever switches the mux whose weight is zero.
    """
    if not 0 <= code < PI_CODES:
        raise ValueError(f"interpolator code {code} outside 0..63")
    pair, fine = divmod(code, FINE_STEPS)
    first, second = pair, (pair + 1) % 8
    even, odd = (first, second) if first % 2 == 0 else (second, first)
    on_b = fine if pair % 2 == 0 else FINE_STEPS - fine
    sela = [1 if 2 * slot == even else 0 for slot in range(4)]
    selb = [1 if 2 * slot + 1 == odd else 0 for slot in range(4)]
    wb = [1 if cell < on_b else 0 for cell in range(FINE_STEPS)]
    return sela[::-1], selb[::-1], wb[::-1]


def pi_phase_degrees(code):
    """Ideal phase of a code: 45 degrees a pair, 5.625 degrees a fine step."""
    return (code % PI_CODES) * 360.0 / PI_CODES


def threshold_bits(code):
    """Signed threshold code -63..63 to thr[6:0]: sign (1 = negative), magnitude."""
    if not -63 <= code <= 63:
        raise ValueError(f"threshold code {code} outside -63..63")
    magnitude = abs(code)
    bits = [(magnitude >> k) & 1 for k in range(5, -1, -1)]
    return [1 if code < 0 else 0] + bits


def thermometer(count, width):
    """Count of ones, filled from bit 0: thermometer(2, 4) is [0, 0, 1, 1]."""
    if not 0 <= count <= width:
        raise ValueError(f"thermometer count {count} outside 0..{width}")
    return [1 if k < count else 0 for k in range(width - 1, -1, -1)]


def binary(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"code {value} outside 0..{(1 << width) - 1}")
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def pi_code(sela, selb, wb):
    """Interpolator code of a pin pattern, the inverse of pi_bits.

    The select of a mux that carries no cells is ignored, as the circuit
    ignores it. Raises ValueError on a pattern that no code produces.
    """
    sela, selb, wb = (list(bits) for bits in (sela, selb, wb))
    if len(sela) != 4 or len(selb) != 4 or len(wb) != FINE_STEPS:
        raise ValueError("expected sela[3:0], selb[3:0] and wb[7:0]")
    if any(bit not in (0, 1) for bit in sela + selb + wb):
        raise ValueError("pin bits must be 0 or 1")
    on_b = sum(wb)
    if wb != [1 if cell < on_b else 0 for cell in range(FINE_STEPS)][::-1]:
        raise ValueError(f"wb {wb} is not a thermometer filled from bit 0")

    def phase(select, offset):
        if sum(select) != 1:
            raise ValueError(f"select {select} does not pick exactly one phase")
        return 2 * (3 - select.index(1)) + offset

    if on_b == 0:
        return FINE_STEPS * phase(sela, 0)
    if on_b == FINE_STEPS:
        return FINE_STEPS * phase(selb, 1)
    even, odd = phase(sela, 0), phase(selb, 1)
    if odd == (even + 1) % 8:
        return FINE_STEPS * even + on_b
    if even == (odd + 1) % 8:
        return FINE_STEPS * odd + FINE_STEPS - on_b
    raise ValueError(f"phases {even} and {odd} are not a pair")
