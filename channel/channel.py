import numpy as np
import skrf
from scipy.optimize import brentq

# PER-UNIT-LENGTH PARAMETERS OF THE PAIR

L_SELF = 367e-9         # H/m, external inductance of each leg
L_MUTUAL = 33e-9        # H/m
C_GROUND = 111e-12      # F/m, each leg to the planes, at F_REFERENCE
C_MUTUAL = 11e-12       # F/m, leg to leg, at F_REFERENCE
R_DC = 20.0             # ohm/m, each leg with its share of the return
R_SKIN = 3.5e-3         # ohm/m/sqrt(Hz), rough copper included
EPS_R = 4.0             # at F_REFERENCE
TAN_DELTA = 0.025       # at F_REFERENCE
F_REFERENCE = 1e9

# The wideband Debye model keeps the loss tangent flat between these two
# frequencies and makes the permittivity fall with frequency, as causality needs.
F_DEBYE_LOW = 1e3
F_DEBYE_HIGH = 1e12

# TERMINATIONS

C_COUPLING = 100e-9     # series, each leg, transmitter end
C_PAD = 150e-15         # pad and ESD, each leg to ground, receiver end
Z_REFERENCE = 50.0      # each side

# CHANNELS

F_NYQUIST = 6e9
TARGET_LOSS_DB = {"short": 5.0, "long": 16.0}


def skin_corner():
    """Frequency where the skin resistance law meets R_DC."""
    return 0.5 * (R_DC / R_SKIN) ** 2


def conductor_impedance(f):
    """Internal impedance per leg and metre.

    The real part is R_DC at DC and R_SKIN*sqrt(f) well above skin_corner().
    The imaginary part is the internal inductance that comes with it.
    """
    return R_DC * np.sqrt(1 + 1j * np.asarray(f) / skin_corner())


def permittivity(f):
    """Complex relative permittivity eps' - j eps'' of the laminate."""
    w_low = 2 * np.pi * F_DEBYE_LOW
    w_high = 2 * np.pi * F_DEBYE_HIGH

    def shape(f):
        w = 2 * np.pi * np.asarray(f)
        return np.log10((w_high + 1j * w) / (w_low + 1j * w)) / np.log10(w_high / w_low)

    at_reference = shape(F_REFERENCE)
    spread = -EPS_R * TAN_DELTA / at_reference.imag
    eps_infinite = EPS_R - spread * at_reference.real
    return eps_infinite + spread * shape(f)


def mode_parameters(mode):
    """External L and reference C per metre of one leg in the odd or even mode."""
    if mode == "odd":
        return L_SELF - L_MUTUAL, C_GROUND + 2 * C_MUTUAL
    if mode == "even":
        return L_SELF + L_MUTUAL, C_GROUND
    raise ValueError(f"unknown mode {mode!r}")


def mode_rlgc(mode, f):
    """R, L, G and C per metre of one leg in a mode, as arrays over f."""
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * f
    inductance, capacitance = mode_parameters(mode)
    internal = conductor_impedance(f)
    relative = permittivity(f) / EPS_R
    r = internal.real
    l = inductance + internal.imag / w
    c = capacitance * relative.real
    g = -w * capacitance * relative.imag
    return r, l, g, c


def half_circuit(mode, length, frequency):
    """One leg of a mode: coupling capacitor, line and pad, 50 ohm ports."""
    r, l, g, c = mode_rlgc(mode, frequency.f)
    line = skrf.media.DistributedCircuit(
        frequency, z0_port=Z_REFERENCE, R=r, L=l, G=g, C=c)
    return line.capacitor(C_COUPLING) ** line.line(length, unit="m") ** line.shunt_capacitor(C_PAD)


def grid(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if np.any(f <= 0):
        raise ValueError("frequencies must be above zero")
    return skrf.Frequency.from_f(f, unit="Hz")


def pair_network(length, f):
    """Mixed-mode four-port of the channel (ports d1, d2, c1, c2).

    The pair is symmetric and every lumped part sits on one leg, so the odd
    and even modes never mix. The differential ports see the odd-mode half
    circuit (100 ohm reference) and the common-mode ports the even one (25 ohm).
    """
    frequency = grid(f)
    odd = half_circuit("odd", length, frequency).s
    even = half_circuit("even", length, frequency).s
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    s[:, :2, :2] = odd
    s[:, 2:, 2:] = even
    z0 = np.array([2, 2, 0.5, 0.5]) * Z_REFERENCE
    return skrf.Network(frequency=frequency, s=s, z0=z0, name="channel")


def pair_sdd21(length, f):
    return pair_network(length, f).s[:, 1, 0]


def loss_db(length, f=F_NYQUIST):
    return -20 * np.log10(np.abs(pair_sdd21(length, [f])[0]))


def solve_length(target_db):
    """Length in metres whose SDD21 at F_NYQUIST is target_db of loss."""
    return brentq(lambda length: loss_db(length) - target_db, 1e-3, 2.0, xtol=1e-12)


_lengths = {}


def length(name):
    if name not in TARGET_LOSS_DB:
        raise KeyError(f"unknown channel {name!r}; known: {', '.join(TARGET_LOSS_DB)}")
    if name not in _lengths:
        _lengths[name] = solve_length(TARGET_LOSS_DB[name])
    return _lengths[name]


def network(name, f):
    """Mixed-mode network of a named channel over the frequencies f (Hz)."""
    ntwk = pair_network(length(name), f)
    ntwk.name = f"channel_{name}"
    return ntwk


def sdd21(name, f):
    return network(name, f).s[:, 1, 0]


def single_ended(name, f):
    """Single-ended four-port (txp, txn, rxp, rxn) at 50 ohm."""
    ntwk = network(name, f)
    ntwk.gmm2se(p=2, z0_se=Z_REFERENCE)
    return ntwk


def delay(name):
    """Odd-mode delay of the bare line at F_REFERENCE in seconds."""
    inductance, capacitance = mode_parameters("odd")
    return length(name) * np.sqrt(inductance * capacitance)


if __name__ == "__main__":
    for name in TARGET_LOSS_DB:
        loss = [-20 * np.log10(abs(x)) for x in sdd21(name, [3e9, 6e9, 12e9])]
        print(f"{name}_length_mm = {length(name) * 1e3:.2f}")
        print(f"{name}_delay_ps = {delay(name) * 1e12:.1f}")
        for f, value in zip((3, 6, 12), loss):
            print(f"{name}_loss_{f}ghz_db = {value:.2f}")
