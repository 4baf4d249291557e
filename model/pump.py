# ============================================================================
# pump.py    charge pump's net charge a cycle from its measured curve
# ============================================================================
#
# The curve q(e) is the net charge into the filter against the phase error
# e = t_div - t_ref, measured with the output held at pump_level. The
# detector's zero moves with the output's level, so at an output level v
# the curve is read at e - zero_slope (v - pump_level). Between its points
# the curve is linear, and outside them it carries on along its end slopes.
# A plant's parameters hold no zero slope, boost current or leakage: its
# zero stays put, and boost or standby stops the model.

from bisect import bisect_right

import numpy as np


class Pump:
    def __init__(self, params):
        self.error = [float(value) for value in params.pump_error]
        self.charges = [float(value) for value in params.pump_charge]
        self.level = float(params.pump_level)
        self.zero_slope = 0.0 if params.zero_slope is None else float(params.zero_slope)
        self.boost_ratio = None
        if params.icp_boost is not None and params.icp is not None:
            self.boost_ratio = float(params.icp_boost) / float(params.icp)
        self.on_time = float(params.pump_on_time)
        self.leakage = None if params.leakage is None else float(params.leakage)

        # segment slopes, the last index a lookup may take
        self.slopes = [(q1 - q0) / (e1 - e0) for e0, e1, q0, q1
                       in zip(self.error, self.error[1:], self.charges, self.charges[1:])]
        self.last = len(self.error) - 2

        # curve's own zero, where it first changes sign
        crossings = [k for k in range(self.last + 1)
                     if (self.charges[k] <= 0.0) != (self.charges[k + 1] <= 0.0)]
        if not crossings:
            raise ValueError("pump curve does not cross zero")
        k = crossings[0]
        self.curve_zero = self.error[k] - self.charges[k] / self.slopes[k]
        self.gain = self.slopes[k]

    def curve(self, error):
        """Charge of the measured curve at error, at its own level."""
        k = bisect_right(self.error, error) - 1
        k = 0 if k < 0 else self.last if k > self.last else k
        return self.charges[k] + (error - self.error[k]) * self.slopes[k]

    def charge(self, error, level, boost=False):
        """Net charge (C) of one cycle at phase error (s) with the output at
        level (V); boost scales it by icp_boost / icp."""
        charge = self.curve(error - self.zero_slope * (level - self.level))
        if not boost:
            return charge
        if self.boost_ratio is None:
            raise ValueError("boost asked of a plant's parameters, which hold no boost current")
        return charge * self.boost_ratio

    def zero(self, level):
        """Detector zero (s) with the output at level (V)."""
        return self.curve_zero + self.zero_slope * (level - self.level)

    def width(self, error):
        """Time over which the net charge is delivered: the error, and at
        least the time both sources conduct."""
        spread = abs(error)
        return spread if spread > self.on_time else self.on_time

    def curve_array(self, error):
        """The curve at an array of errors, for plots and checks."""
        return np.array([self.curve(float(value)) for value in np.ravel(error)]).reshape(np.shape(error))
