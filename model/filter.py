# ============================================================================
# filter.py    third-order loop filter: state space and exact steps
# ============================================================================
#
# C1 sits behind R1 from the pump node `in`, C2 is on `in`, and R3 runs from
# `in` to vtune, where C3 holds all of vtune's capacitance. With the states
# x = [v_c1, v_in, v_tune] and the inputs u = [i_pump, e_r1, e_r3], where
# e_r1 and e_r3 are noise voltages in series with R1 and R3 that raise the
# `in` end of each resistor,
#
#   C1 v_c1'   =  i_r1
#   C2 v_in'   =  i_pump - i_r1 - i_r3
#   C3 v_tune' =  i_r3
#   i_r1 = (v_in + e_r1 - v_c1) / R1,   i_r3 = (v_in + e_r3 - v_tune) / R3
#
# No resistor returns to ground, so A has one eigenvalue at zero, with all
# three voltages equal: the pump's charge is integrated.

import math

import numpy as np


class FilterError(ValueError):
    pass


def state_space(params):
    """(A, B) of x' = A x + B u."""
    r1, c1, c2, r3, c3 = params.r1, params.c1, params.c2, params.r3, params.c3
    g1, g3 = 1.0 / r1, 1.0 / r3
    a = np.array([
        [-g1 / c1,   g1 / c1,          0.0],
        [g1 / c2,    -(g1 + g3) / c2,  g3 / c2],
        [0.0,        g3 / c3,          -g3 / c3],
    ])
    b = np.array([
        [0.0,        g1 / c1,   0.0],
        [1.0 / c2,   -g1 / c2,  -g3 / c2],
        [0.0,        0.0,       g3 / c3],
    ])
    return a, b


def impedance(params, f):
    """v_tune / i_pump at the frequencies f (Hz), from the state space."""
    freq = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise FilterError("frequencies must be positive and finite")
    a, b = state_space(params)
    s = 2j * np.pi * freq.reshape(-1)
    system = s[:, None, None] * np.eye(3) - a
    states = np.linalg.solve(system, np.broadcast_to(b[:, 0], (s.size, 3))[..., None])[..., 0]
    return states[:, 2].reshape(freq.shape)


# ----------------------------------------------------------------------------
# Exact steps
# ----------------------------------------------------------------------------

SERIES_LIMIT = 1e-3               # |lambda h| below which phi takes its series


def phi1(rate, h):
    """(exp(rate h) - 1) / rate, and h at rate 0."""
    x = rate * h
    if abs(x) < SERIES_LIMIT:
        return h * (1.0 + x * (0.5 + x * (1.0 / 6.0 + x * (1.0 / 24.0))))
    return math.expm1(x) / rate


def phi2(rate, h):
    """Integral of phi1 from 0 to h: (exp(rate h) - 1 - rate h) / rate^2."""
    x = rate * h
    if abs(x) < SERIES_LIMIT:
        return h * h * (0.5 + x * (1.0 / 6.0 + x * (1.0 / 24.0 + x * (1.0 / 120.0))))
    return (math.expm1(x) - x) / (rate * rate)


def modes(a):
    """Eigenvalues, eigenvectors and their inverse of A.

    An eigenvalue within rounding of zero is set to exactly zero, so the
    filter's integrator holds its charge over any run length."""
    rates, vectors = np.linalg.eig(np.asarray(a, dtype=float))
    scale = np.max(np.abs(rates))
    if scale == 0:
        raise FilterError("the state matrix has no dynamics")
    rates = np.where(np.abs(rates) < 1e-12 * scale, 0.0, rates)
    if np.all(np.abs(rates.imag) <= 1e-12 * scale) and np.all(np.abs(vectors.imag) < 1e-12):
        rates, vectors = rates.real, vectors.real
    inverse = np.linalg.inv(vectors)
    if np.linalg.cond(vectors) > 1e8:
        raise FilterError("the state matrix is too close to defective for a modal form")
    return rates, vectors, inverse


class Propagator:
    """Exact state after h seconds of constant input, in modal form.

    With A = V diag(lambda) V^-1 and z = V^-1 x, each mode follows
    z(h) = exp(lambda h) z(0) + phi1(lambda, h) (V^-1 B u)."""

    def __init__(self, a, b):
        self.a = np.asarray(a, dtype=float)
        self.b = np.asarray(b, dtype=float)
        if self.a.ndim != 2 or self.a.shape[0] != self.a.shape[1] or self.b.shape[0] != self.a.shape[0]:
            raise FilterError(f"A {self.a.shape} and B {self.b.shape} do not fit")
        self.rates, self.vectors, self.inverse = modes(self.a)
        self.input = self.inverse @ self.b
        self.complex = np.iscomplexobj(self.rates)

    def advance(self, x, h, u):
        h = float(h)
        if not math.isfinite(h) or h < 0:
            raise FilterError(f"step {h!r} must be finite and not negative")
        z = self.inverse @ np.asarray(x, dtype=float)
        drive = self.input @ np.asarray(u, dtype=float)
        x_rate = self.rates * h
        grow = np.exp(x_rate)
        small = np.abs(x_rate) < SERIES_LIMIT
        with np.errstate(divide="ignore", invalid="ignore"):
            whole = np.where(small, 1.0, np.expm1(x_rate) / np.where(small, 1.0, x_rate))
        series = 1.0 + x_rate * (0.5 + x_rate * (1.0 / 6.0 + x_rate * (1.0 / 24.0)))
        weight = h * np.where(small, series, whole)
        state = self.vectors @ (grow * z + weight * drive)
        return state.real if self.complex else state
