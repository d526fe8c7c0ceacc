import numpy as np

from model.lane import SLICERS, Codes
from model.stateye import statistical_eye

SEPARATION = 16
DELAY_CODE = 2
ROUNDS = 1


def pi_code_at(blocks, instant):
    """Interpolator code whose data sample lands nearest the instant, modulo a UI.
    Either of two codes a UI apart serves, the slicers swapping bits; the lower
    one is taken when they miss by the same femtosecond."""
    ui = blocks.ui
    misses = [abs((blocks.sampling_instant("ckd", code) - instant + ui / 2) % ui - ui / 2)
              for code in range(64)]
    return int(np.argmin(np.round(np.array(misses) * 1e15)))


def tap_code_for(blocks, ctle, dly, instant):
    """Tap code whose amplitude is nearest h1 at the main cursor sampled at instant."""
    time = blocks.pulse_time
    pulse = blocks.pulse(ctle, dly)
    cursors = np.interp(instant + blocks.ui * np.arange(-64, 64), time, pulse, left=0, right=0)
    main = int(np.argmax(cursors))
    h1 = cursors[main + 1]
    return int(np.argmin(np.abs(blocks.tap_amplitude - max(h1, 0.0))))


def codes_for(blocks, ctle, dly, rounds=ROUNDS):
    """Tap and interpolator codes for one CTLE and delay code: the data sample
    starts at the pulse's peak, then moves to the centre of the statistical eye
    with the tap re-chosen from h1 there."""
    thresholds = {name: blocks.zero_offset_code() for name in SLICERS}
    peak = blocks.pulse_time[int(np.argmax(blocks.pulse(ctle, dly)))]
    pi_data = pi_code_at(blocks, peak)
    eye = None
    for _ in range(rounds + 1):
        instant = blocks.sampling_instant("ckd", pi_data)
        if eye is not None:
            instant += eye["centre_ui"] * blocks.ui
            pi_data = pi_code_at(blocks, instant)
            instant = blocks.sampling_instant("ckd", pi_data)
        codes = Codes(ctle=ctle, dly=dly, tap=tap_code_for(blocks, ctle, dly, instant),
                      thresholds=dict(thresholds), pi_data=pi_data,
                      pi_edge=(pi_data + SEPARATION) % 64)
        eye = statistical_eye(blocks, codes)
    return codes, eye


def widest(eyes):
    """Key of the widest eye, the taller one where two are equally wide."""
    return max(eyes, key=lambda key: (round(eyes[key]["width_ui"], 6), eyes[key]["height_mv"]))


def search_codes(blocks, dly=DELAY_CODE):
    """CTLE code with the widest statistical eye, its tap and interpolator codes."""
    found = {ctle: codes_for(blocks, ctle, dly) for ctle in range(4)}
    best = widest({ctle: eye for ctle, (_, eye) in found.items()})
    return found[best][0], found[best][1], found
