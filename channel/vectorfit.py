import numpy as np
from dataclasses import dataclass


@dataclass
class Rational:
    """constant + sum of residue/(s - pole), with real state-space blocks.

    Complex poles are kept once, with positive imaginary part, and stand for
    their conjugate pair. A real pole takes one real residue, a complex pair
    two (the real and imaginary part of the residue of the listed pole).
    """
    poles: np.ndarray
    residues: np.ndarray
    constant: float

    def __call__(self, s):
        return basis(np.atleast_1d(np.asarray(s, dtype=complex)), self.poles) @ self.residues + self.constant

    def terms(self):
        """(pole, residues) for each real pole or complex pair, in order."""
        k = 0
        for pole in self.poles:
            width = 1 if pole.imag == 0 else 2
            yield pole, self.residues[k:k + width]
            k += width


class FitError(ValueError):
    pass


def basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).reshape(len(columns), len(s)).T


def state_matrices(poles):
    """A and b of the real realization whose output row is the residues."""
    order = sum(1 if pole.imag == 0 else 2 for pole in poles)
    a = np.zeros((order, order))
    b = np.zeros(order)
    k = 0
    for pole in poles:
        if pole.imag == 0:
            a[k, k] = pole.real
            b[k] = 1
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[k] = 2
            k += 2
    return a, b


def solve(matrix, rhs):
    """Least squares on the stacked real and imaginary parts, columns normalised."""
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    return np.linalg.lstsq(stacked / scale, target, rcond=None)[0] / scale


def relocate(s, values, poles, weight, constant):
    """One relaxed vector-fitting step: the zeros of the weighting function."""
    phi = basis(s, poles)
    count = len(s)
    order = phi.shape[1]
    columns = [phi] + ([np.ones((count, 1))] if constant else [])
    columns += [-values[:, None] * phi, -values[:, None]]
    matrix = np.hstack(columns) * weight[:, None]

    # Relaxation row: the real part of sigma sums to the sample count.
    relaxation = np.zeros(matrix.shape[1], dtype=complex)
    relaxation[-order - 1:] = np.concatenate([phi.sum(axis=0), [count]]) * weight.mean()
    x = solve(np.vstack([matrix, relaxation.real]),
              np.concatenate([np.zeros(count), [count * weight.mean()]]))
    sigma_residues = x[-order - 1:-1]
    sigma_constant = x[-1]
    if abs(sigma_constant) < 1e-8:
        sigma_constant = 1e-8 if sigma_constant >= 0 else -1e-8

    a, b = state_matrices(poles)
    zeros = np.linalg.eigvals(a - np.outer(b, sigma_residues) / sigma_constant)

    # Unstable zeros are flipped into the left half plane.
    moved = []
    for zero in zeros:
        zero = complex(-abs(zero.real), zero.imag)
        if zero.imag < 0:
            continue
        if abs(zero.imag) < 1e-9 * abs(zero):
            zero = complex(zero.real, 0)
        moved.append(zero)
    return np.array(sorted(moved, key=abs))


def fit(f, values, poles, weight=None, iterations=15, constant=True):
    """Vector fit of values sampled at frequencies f (Hz) from starting poles (rad/s)."""
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=complex)
    if f.ndim != 1 or f.shape != values.shape or len(f) < 2:
        raise FitError("frequencies and values must be equal-length vectors")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(values))):
        raise FitError("frequencies and values must be finite")
    if np.any(f <= 0):
        raise FitError("frequencies must be above zero")
    s = 2j * np.pi * f
    weight = np.ones(len(f)) if weight is None else np.asarray(weight, dtype=float)
    poles = np.asarray(poles, dtype=complex)
    for _ in range(iterations):
        poles = relocate(s, values, poles, weight, constant)
    phi = basis(s, poles)
    columns = [phi] + ([np.ones((len(s), 1))] if constant else [])
    x = solve(np.hstack(columns) * weight[:, None], values * weight)
    if not np.all(np.isfinite(x)):
        raise FitError("fit did not converge")
    result = Rational(poles, x[:phi.shape[1]], float(x[-1]) if constant else 0.0)
    if np.any(result.poles.real >= 0):
        raise FitError("fit has a pole outside the left half plane")
    return result


def real_poles(low, high, count):
    """Starting poles on the negative real axis, log spaced from low to high Hz."""
    return -2 * np.pi * np.logspace(np.log10(low), np.log10(high), count) + 0j


def complex_poles(low, high, count):
    """Starting pairs with a Q of 50, log spaced from low to high Hz."""
    w = 2 * np.pi * np.logspace(np.log10(low), np.log10(high), count)
    return -w / 100 + 1j * w
