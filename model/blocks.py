import json
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rxlane.codes import pi_code

__all__ = ["BlockData", "BlockDataError", "CLOCKS", "pi_code"]

CTLE_CODES = 4
DELAY_CODES = 5
TAP_CODES = 32
PI_CODES = 64
THRESHOLD_CODES = 127
CLOCKS = ("ckd", "ckdb", "cke", "ckeb")   # rows of pi_instants
FORMAT = 1


class BlockDataError(ValueError):
    pass


@dataclass
class BlockData:
    """Block figures of one corner and one channel, from its own block simulations.

    Every time is in seconds and every voltage in volts, differential. A pulse is
    the summer output for one +1 symbol of the full transmitter swing, against
    the time since that symbol's bit edge left the transmitter. A sampling
    instant is the rising crossing of a slicer's clock pin after the rising
    crossing of ck0 at its source, within one clock period. The transmitter's
    first bit edge and ck0's first rising edge coincide, so both share one time
    base. The slicer decides aperture seconds after its clock crossing.
    """
    corner: str
    channel: str
    rate: float
    pulse_start: float
    pulse_step: float
    pulses: np.ndarray            # (ctle, dly, time)
    pulse_direct: np.ndarray      # (ctle, dly): fitted from a PRBS transient, else formed
    tap_start: float
    tap_step: float
    tap_wave: np.ndarray          # summer step after a decision, 0 before and 1 settled
    tap_amplitude: np.ndarray     # h1 subtracted for a decision of +1, by tap code
    pi_instants: np.ndarray       # (clock, code), rows as CLOCKS
    aperture: float
    threshold_volts: np.ndarray   # input-referred trip point of codes -63..63
    meta: dict = field(default_factory=dict)

    def __post_init__(self):
        self.rate = float(self.rate)
        self.pulse_start = float(self.pulse_start)
        self.pulse_step = float(self.pulse_step)
        self.tap_start = float(self.tap_start)
        self.tap_step = float(self.tap_step)
        self.aperture = float(self.aperture)
        self.pulses = np.asarray(self.pulses, dtype=float)
        self.pulse_direct = np.asarray(self.pulse_direct, dtype=bool)
        self.tap_wave = np.asarray(self.tap_wave, dtype=float)
        self.tap_amplitude = np.asarray(self.tap_amplitude, dtype=float)
        self.pi_instants = np.asarray(self.pi_instants, dtype=float)
        self.threshold_volts = np.asarray(self.threshold_volts, dtype=float)
        self.check()

    # CHECKS
    def check(self):
        def need(condition, text):
            if not condition:
                raise BlockDataError(f"block data {self.corner}/{self.channel}: {text}")

        need(self.rate > 0 and self.pulse_step > 0 and self.tap_step > 0,
             "rate and time steps must be positive")
        need(self.pulses.ndim == 3 and self.pulses.shape[:2] == (CTLE_CODES, DELAY_CODES)
             and self.pulses.shape[2] >= 2 * round(self.ui / self.pulse_step),
             f"pulses have shape {self.pulses.shape}")
        need(self.pulse_direct.shape == (CTLE_CODES, DELAY_CODES) and self.pulse_direct.any(),
             "no pulse was fitted directly")
        need(self.tap_wave.ndim == 1 and len(self.tap_wave) >= 4, "tap waveform is too short")
        need(self.tap_amplitude.shape == (TAP_CODES,), f"tap amplitude has shape "
             f"{self.tap_amplitude.shape}")
        need(self.pi_instants.shape == (len(CLOCKS), PI_CODES),
             f"interpolator instants have shape {self.pi_instants.shape}")
        need(self.threshold_volts.shape == (THRESHOLD_CODES,),
             f"thresholds have shape {self.threshold_volts.shape}")
        for name in ("pulses", "tap_wave", "tap_amplitude", "pi_instants", "threshold_volts"):
            need(np.all(np.isfinite(getattr(self, name))), f"{name} holds a value that is not finite")
        need(np.all((self.pi_instants >= 0) & (self.pi_instants < self.period)),
             "an interpolator instant lies outside one clock period")
        need(abs(self.aperture) < self.ui, "aperture is longer than a UI")

    # TIME BASE
    @property
    def ui(self):
        return 1.0 / self.rate

    @property
    def period(self):
        return 2.0 / self.rate

    @property
    def pulse_time(self):
        return self.pulse_start + self.pulse_step * np.arange(self.pulses.shape[2])

    @property
    def tap_time(self):
        return self.tap_start + self.tap_step * np.arange(len(self.tap_wave))

    # LOOK-UPS
    def pulse(self, ctle, dly):
        return self.pulses[ctle, dly]

    def pulse_at(self, ctle, dly, time):
        """The pulse at any time since the symbol's launch, zero outside its grid."""
        return np.interp(time, self.pulse_time, self.pulses[ctle, dly], left=0.0, right=0.0)

    def tap_at(self, time):
        """Fraction of the tap step reached this long after the deciding clock crossing."""
        return np.interp(time, self.tap_time, self.tap_wave, left=0.0, right=self.tap_wave[-1])

    def instant(self, clock, code):
        return self.pi_instants[CLOCKS.index(clock), code % PI_CODES]

    def sampling_instant(self, clock, code):
        return self.instant(clock, code) + self.aperture

    def threshold(self, code):
        if not -63 <= code <= 63:
            raise ValueError(f"threshold code {code} outside -63..63")
        return self.threshold_volts[code + 63]

    def cancelling_code(self, offset_mv):
        """The threshold code whose trip point best cancels a raw slicer offset of offset_mv."""
        return int(np.argmin(np.abs(self.threshold_volts + offset_mv * 1e-3))) - 63

    def zero_offset_code(self):
        """The threshold code whose trip point lies nearest zero."""
        return self.cancelling_code(0.0)

    # FILES
    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savez_compressed(
            path, format=np.array(FORMAT), meta=np.array(json.dumps(self.meta)),
            corner=np.array(self.corner), channel=np.array(self.channel),
            scalars=np.array([self.rate, self.pulse_start, self.pulse_step, self.tap_start,
                              self.tap_step, self.aperture]),
            pulses=self.pulses.astype(np.float32), pulse_direct=self.pulse_direct,
            tap_wave=self.tap_wave.astype(np.float32), tap_amplitude=self.tap_amplitude,
            pi_instants=self.pi_instants, threshold_volts=self.threshold_volts)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as data:
                if int(data["format"]) != FORMAT:
                    raise BlockDataError(f"{path}: format {int(data['format'])}, expected {FORMAT}")
                rate, pulse_start, pulse_step, tap_start, tap_step, aperture = data["scalars"]
                return cls(corner=str(data["corner"]), channel=str(data["channel"]), rate=rate,
                           pulse_start=pulse_start, pulse_step=pulse_step,
                           pulses=data["pulses"], pulse_direct=data["pulse_direct"],
                           tap_start=tap_start, tap_step=tap_step, tap_wave=data["tap_wave"],
                           tap_amplitude=data["tap_amplitude"], pi_instants=data["pi_instants"],
                           aperture=aperture, threshold_volts=data["threshold_volts"],
                           meta=json.loads(str(data["meta"])))
        except FileNotFoundError:
            raise
        except BlockDataError:
            raise
        except (KeyError, ValueError, OSError, EOFError, TypeError, zipfile.BadZipFile) as error:
            raise BlockDataError(f"{path}: not a block data file ({error})") from error
