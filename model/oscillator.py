# ============================================================================
# oscillator.py    band tuning table and the frequency's lag behind vtune
# ============================================================================
#
# The frequency follows the band's table at
#
#   v_eff = (1 - lag_share) v_tune + lag_share v_lag,   v_lag' = (v_tune - v_lag) / lag_tau
#
# linear between the table's points and on its end slopes outside them.
# The lag adds a fourth state to the filter's three, so the phase is the
# integral of a linear state over each cycle once the table's segment is
# frozen.

from bisect import bisect_right

import numpy as np

from model.filter import modes

LAG_CLEARANCE = 1e-3              # least relative gap of the lag's rate to a filter rate


class OscillatorError(ValueError):
    pass


class Table:
    def __init__(self, vtune, frequency):
        self.vtune = [float(value) for value in vtune]
        self.frequency = [float(value) for value in frequency]
        if len(self.vtune) < 2 or len(self.vtune) != len(self.frequency):
            raise OscillatorError("a tuning table needs two or more points, one frequency each")

        # each segment as f = intercept + slope v
        self.slopes = [(f1 - f0) / (v1 - v0) for v0, v1, f0, f1
                       in zip(self.vtune, self.vtune[1:], self.frequency, self.frequency[1:])]
        self.intercepts = [f0 - slope * v0 for v0, f0, slope
                           in zip(self.vtune, self.frequency, self.slopes)]
        self.last = len(self.vtune) - 2

    def segment(self, v):
        """(slope, intercept) of the table's line at v."""
        k = bisect_right(self.vtune, v) - 1
        k = 0 if k < 0 else self.last if k > self.last else k
        return self.slopes[k], self.intercepts[k]

    def at(self, v):
        slope, intercept = self.segment(v)
        return intercept + slope * v

    def inverse(self, target):
        """vtune at which the table gives target (Hz)."""
        k = bisect_right(self.frequency, target) - 1
        k = 0 if k < 0 else self.last if k > self.last else k
        return (target - self.intercepts[k]) / self.slopes[k]


def with_lag(a, drive, share, tau):
    """The filter's A and pump input column with v_lag added as a fourth
    state, and the weights of v_eff on the four states.

    Where the lag's rate nearly meets a filter rate the modal form turns
    defective, so tau is moved by twice the clearance then, far inside
    its measured accuracy."""
    filter_rates = np.linalg.eigvals(a).real
    rate = -1.0 / tau
    while np.any(np.abs(filter_rates - rate) < LAG_CLEARANCE * abs(rate)):
        tau *= 1.0 + 2.0 * LAG_CLEARANCE
        rate = -1.0 / tau
    matrix = np.zeros((4, 4))
    matrix[:3, :3] = a
    matrix[3, 2] = 1.0 / tau
    matrix[3, 3] = -1.0 / tau
    column = np.concatenate([np.asarray(drive, dtype=float), [0.0]])
    weights = np.array([0.0, 0.0, 1.0 - share, share])
    return matrix, column, weights, tau


def lag_modes(a, drive, share, tau):
    """Modal form of the filter with the lag: rates, eigenvectors, their
    inverse, the pump's drive on each mode and v_eff's weight on each."""
    matrix, column, weights, tau = with_lag(a, drive, share, tau)
    rates, vectors, inverse = modes(matrix)
    if np.iscomplexobj(rates):
        raise OscillatorError("the filter with the lag has complex rates")
    return rates, vectors, inverse, inverse @ column, weights @ vectors
