import numpy as np
from scipy.special import ndtr

from model.lane import clock_offsets

SPAN_UI = 1.2               # sampling offsets traced around the main cursor
STEP_UI = 1 / 256           # offset step when no jitter sets a finer one
JITTER_SIGMAS = 8
NOISE_SIGMAS = 8
BINS_PER_SIGMA = 4
CURSOR_FLOOR = 1e-6         # cursors below this many volts are left out
SMALLEST_BIN = 20e-6


def cursor_table(blocks, codes, summer, offsets):
    """Effective cursors of one summer for samples at the given offsets from its
    data slicer's sampling instant.

    Row i, column k holds the contribution of the symbol sent k UI before the
    main one (k < 0 after it). The main symbol is the one whose cursor is
    largest at the codes' own instant. The tap subtracts A * [g(t - c_b) -
    g(t - c_b+2)] from the cursor of each bit b that the other data slicer
    decides at clock crossing c_b, decisions taken as correct; the clock
    crossings stay put while the sample moves, as on an oscilloscope. Also
    returns the pulse's peak less the main cursor's time at zero offset.
    """
    ui, period = blocks.ui, blocks.period
    own, other = ("de", "do") if summer == "even" else ("do", "de")
    clocks = clock_offsets(blocks, codes)
    instant = blocks.instant("ckd", codes.pi_data) + clocks[own] + blocks.aperture
    time = blocks.pulse_time
    pulse = blocks.pulse(codes.ctle, codes.dly)
    q = np.arange(np.ceil((time[0] - instant) / ui) - 1, np.floor((time[-1] - instant) / ui) + 2)
    main = q[int(np.argmax(np.interp(q * ui + instant, time, pulse, left=0, right=0)))]
    centre = instant + main * ui                       # main cursor time at zero offset
    ks = np.arange(int(np.floor((time[0] - centre) / ui)) - 1,
                   int(np.ceil((time[-1] - centre) / ui)) + 2)
    sample = centre + np.asarray(offsets)[:, None]
    table = np.interp(sample + ks[None, :] * ui, time, pulse, left=0.0, right=0.0)

    # clock crossing of the other slicer's decision on bit -1, one UI or so before ours
    own_crossing = centre - blocks.aperture
    previous = own_crossing - ((clocks[own] - clocks[other]) % period)
    amplitude = blocks.tap_amplitude[codes.tap]
    for column, k in enumerate(ks):
        if k % 2 == 1 or k % 2 == -1:
            crossing = previous - (k - 1) / 2 * period
            held = blocks.tap_at(sample[:, 0] - crossing) - blocks.tap_at(sample[:, 0] - crossing
                                                                         - period)
            table[:, column] -= amplitude * held
    return table, ks, time[int(np.argmax(pulse))] - centre


def shift_step(histogram, shift, signs=(1.0, -1.0)):
    """One more symbol of +-shift bins with equal odds:
    h'[i, j] = (h[i, j - s_i] + h[i, j + s_i]) / 2, read between bins linearly.
    Reading between bins spreads each mass over two bins, which adds f(1 - f)
    bins squared of variance (f the fraction of a bin in s_i); that is
    returned so that the noise can be narrowed by as much."""
    pad = int(np.ceil(np.abs(shift).max())) + 2
    padded = np.pad(histogram, ((0, 0), (pad, pad)))
    columns = np.arange(histogram.shape[1]) + pad
    result = np.zeros_like(histogram)
    for sign in signs:
        position = columns[None, :] - sign * shift[:, None]
        low = np.floor(position).astype(int)
        fraction = position - low
        result += ((1 - fraction) * np.take_along_axis(padded, low, axis=1)
                   + fraction * np.take_along_axis(padded, low + 1, axis=1)) / len(signs)
    fraction = shift - np.floor(shift)
    return result, fraction * (1 - fraction)


def ones_histogram(table, ks, step, reach):
    """Distribution of the summer output when the main symbol is a 1 and every
    other symbol is +1 or -1 with equal odds: one row a sampling offset, bins of
    step volts on a grid symmetric about zero, reach volts wider than the
    largest sum. Also returns the variance that splitting between bins added.

    The other symbols are summed on a grid just wide enough for them, the
    smallest first, and the main cursor moves each row onto the full grid."""
    main = table[:, ks == 0][:, 0]
    others = table[:, ks != 0]
    others = others[:, np.abs(others).max(axis=0) > CURSOR_FLOOR]
    others = others[:, np.argsort(np.abs(others).max(axis=0))]
    spread = np.zeros(table.shape[0])
    histogram = np.ones((table.shape[0], 1))
    for column in range(others.shape[1]):
        grow = int(np.ceil(np.abs(others[:, column]).max() / step)) + 1
        histogram = np.pad(histogram, ((0, 0), (grow, grow)))
        histogram, added = shift_step(histogram, others[:, column] / step)
        spread += added
    inner = (histogram.shape[1] - 1) // 2
    half = inner + int(np.ceil((np.abs(main).max() + reach) / step)) + 2
    histogram = np.pad(histogram, ((0, 0), (half - inner, half - inner)))
    histogram, added = shift_step(histogram, main / step, signs=(1.0,))
    return histogram, step * (np.arange(2 * half + 1) - half), (spread + added) * step ** 2


def summer_eye(blocks, codes, summer, noise_mv, jitter_fs, ber, threshold):
    """Inner eye height and bathtub of one summer against the sampling offset.

    The 1s lie at main + ISI + noise, mixed over the jittered offsets, and the 0s
    at the mirror image. The height is twice the level F(v) = ber below which
    the 1s fall, and the error ratio at the trip point v is (F(v) + F(-v)) / 2.
    """
    ui = blocks.ui
    sigma_n = max(noise_mv * 1e-3, 1e-9)
    sigma_j = jitter_fs * 1e-15
    step = min(STEP_UI * ui, sigma_j) if sigma_j > 0 else STEP_UI * ui

    # offsets from the codes' instant, spanning the eye around the main cursor
    _, _, lead = cursor_table(blocks, codes, summer, [0.0])
    count = int(round(SPAN_UI * ui / step / 2))
    offsets = lead + step * np.arange(-count, count + 1)
    pad = int(np.ceil(JITTER_SIGMAS * sigma_j / step)) if sigma_j > 0 else 0
    traced = lead + step * np.arange(-count - pad, count + pad + 1)
    table, ks, _ = cursor_table(blocks, codes, summer, traced)
    bin_width = max(sigma_n / BINS_PER_SIGMA, SMALLEST_BIN)
    histogram, levels, spread = ones_histogram(table, ks, bin_width, NOISE_SIGMAS * sigma_n)

    # jitter: the distribution at each offset is the mixture of its neighbours'
    if pad:
        weights = np.exp(-0.5 * (step * np.arange(-pad, pad + 1) / sigma_j) ** 2)
        weights /= weights.sum()
        rows = len(offsets)
        histogram = sum(weight * histogram[pad + shift:pad + shift + rows]
                        for shift, weight in zip(range(-pad, pad + 1), weights))
        spread = sum(weight * spread[pad + shift:pad + shift + rows]
                     for shift, weight in zip(range(-pad, pad + 1), weights))

    # noise: Gaussian over the bins, less the spread the bins added, then the
    # distribution function at bin tops
    reach = int(np.ceil(NOISE_SIGMAS * sigma_n / bin_width))
    centres = np.arange(-reach, reach + 2) - 0.5
    for row, added in enumerate(spread):
        sigma = np.sqrt(max(sigma_n ** 2 - added, (bin_width / BINS_PER_SIGMA) ** 2))
        kernel = np.diff(ndtr(centres * bin_width / sigma))
        histogram[row] = np.convolve(histogram[row], kernel, mode="same")
    below = np.minimum(np.cumsum(histogram, axis=1), 1.0)
    tops = levels + bin_width / 2

    # level with ber of the 1s below it, linear within its bin
    index = np.argmax(below >= ber, axis=1)
    rows = np.arange(len(index))
    before = np.where(index > 0, below[rows, np.maximum(index - 1, 0)], 0.0)
    fraction = (ber - before) / np.maximum(below[rows, index] - before, 1e-300)
    heights = 2 * (tops[index] - bin_width + fraction * bin_width)

    def distribution(value):
        return np.array([np.interp(value, tops, row, left=0.0, right=1.0) for row in below])

    errors = 0.5 * (distribution(threshold) + distribution(-threshold))
    return offsets, heights, errors


def eye_figures(offsets, heights, ui):
    best = int(np.argmax(heights))
    height_now = float(np.interp(0.0, offsets, heights))
    if heights[best] <= 0:
        return {"height_mv": min(height_now, 0.0) * 1e3, "width_ui": 0.0,
                "centre_ui": float(offsets[best] / ui), "best_height_mv": heights[best] * 1e3}
    low = high = best
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    while high < len(heights) - 1 and heights[high + 1] > 0:
        high += 1

    # the open span, with its ends placed where the height crosses zero
    def zero(inner, outer):
        if outer == inner:
            return offsets[inner]
        return offsets[inner] + (offsets[outer] - offsets[inner]) * heights[inner] / (
            heights[inner] - heights[outer])

    start = zero(low, max(low - 1, 0))
    stop = zero(high, min(high + 1, len(heights) - 1))
    return {"height_mv": height_now * 1e3, "width_ui": float((stop - start) / ui),
            "centre_ui": float((start + stop) / 2 / ui), "best_height_mv": heights[best] * 1e3}


def statistical_eye(blocks, codes, noise_mv=0.7, jitter_fs=300.0, ber=1e-12):
    """Statistical eye of both summers at the bit error ratio ber.

    Heights in mV at the data slicer's instant for codes.pi_data, widths in UI
    where the eye is open; the worse summer of the two is reported at the top
    level. offsets_ui, heights_mv and ber give the traced eye and its bathtub at
    the data slicer's trip point.
    """
    result = {}
    for summer, slicer in (("even", "de"), ("odd", "do")):
        threshold = blocks.threshold(codes.thresholds[slicer])
        offsets, heights, errors = summer_eye(blocks, codes, summer, noise_mv, jitter_fs, ber,
                                              threshold)
        figures = eye_figures(offsets, heights, blocks.ui)
        figures.update(offsets_ui=offsets / blocks.ui, heights_mv=heights * 1e3, ber=errors)
        result[summer] = figures
    worse = min(result.values(), key=lambda item: item["height_mv"])
    result.update(height_mv=min(r["height_mv"] for r in (result["even"], result["odd"])),
                  width_ui=min(r["width_ui"] for r in (result["even"], result["odd"])),
                  centre_ui=worse["centre_ui"], offsets_ui=worse["offsets_ui"],
                  heights_mv=worse["heights_mv"], ber=worse["ber"], noise_mv=noise_mv,
                  jitter_fs=jitter_fs, target_ber=ber)
    return result
