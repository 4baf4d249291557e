# ============================================================================
# test_pump_startup.py    pump start-up match time on known series
# ============================================================================

import numpy as np
import pytest

from benches import pump
from benches.measure import MeasureError

T_REF = 8e-9
I_CP = 446e-6


def cycle_times(count, start=100e-9):
    return start + T_REF * np.arange(count)


def settling_series(count, settled_at):
    """Up current at I_CP and a down current that comes in at one cycle.

    The down current starts at zero, passes through the window for a few
    cycles early on, leaves it again and is inside it from settled_at on."""
    up = np.full(count, I_CP)
    down = np.zeros(count)
    down[5:10] = 0.99 * I_CP
    down[10:settled_at] = 0.90 * I_CP
    down[settled_at:] = 0.985 * I_CP
    return up, down


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_settles_at_known_cycle():
    times = cycle_times(200)
    up, down = settling_series(200, 137)
    assert pump.match_settling(times, up, down) == pytest.approx(times[137], abs=1e-15)


def test_matched_from_the_first_cycle():
    times = cycle_times(60)
    up = np.full(60, I_CP)
    assert pump.match_settling(times, up, 1.01 * up) == pytest.approx(times[0], abs=1e-15)


def test_either_order_of_unequal_currents():
    times = cycle_times(200)
    up, down = settling_series(200, 90)
    assert pump.match_settling(times, down, up) == pytest.approx(times[90], abs=1e-15)

    # 2.5% apart never matches, 1.5% apart always does, whichever is larger
    high, low = np.full(200, I_CP), np.full(200, 0.975 * I_CP)
    for first, second in ((high, low), (low, high)):
        with pytest.raises(MeasureError):
            pump.match_settling(times, first, second)
    near = np.full(200, 0.985 * I_CP)
    assert pump.match_settling(times, high, near) == pump.match_settling(times, near, high) == times[0]


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_never_settles():
    times = cycle_times(200)
    up = np.full(200, I_CP)
    with pytest.raises(MeasureError):
        pump.match_settling(times, up, 0.9 * up)

    # matched only over the last few cycles is not settled
    down = 0.9 * up
    down[-5:] = up[-5:]
    with pytest.raises(MeasureError):
        pump.match_settling(times, up, down)


def test_refuses_missing_or_garbled_input():
    times = cycle_times(60)
    up = np.full(60, I_CP)
    with pytest.raises(MeasureError):
        pump.match_settling([], [], [])
    with pytest.raises(MeasureError):
        pump.match_settling(times, up, up[:-1])
    broken = up.copy()
    broken[30] = np.nan
    with pytest.raises(MeasureError):
        pump.match_settling(times, up, broken)
    with pytest.raises(MeasureError):
        pump.match_settling(times[::-1], up, up)
    with pytest.raises(MeasureError):
        pump.match_settling(np.stack([times, times]), up, up)
    with pytest.raises(MeasureError):
        pump.match_settling(times, ["446e-6"] * 59 + ["x"], up)
