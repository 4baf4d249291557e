# ============================================================================
# test_loop_agreement.py    settling run's record for the model comparison
# ============================================================================

import numpy as np
import pytest

from benches import loop, spice

LINES = [
    "band 13: 4.86465, 4.88169 GHz at 0.500, 0.771 V\n",
    "preset 1.0354 V for 4.9000 GHz, K_vco 69.18 MHz/V\n",
    "cycle   0   0.0040 us  net phase error  -49.659 ps\n",
    "cycle   1   0.0120 us  net phase error  -49.538 ps\n",
    "cycle   2   0.0200 us  net phase error  -46.181 ps\n",
]


def test_record_of_a_settling_log():
    net, preset = loop.settle_record(LINES)
    assert preset == pytest.approx(1.0354)
    assert net == pytest.approx(np.array([-49.659, -49.538, -46.181]) * 1e-12)


def test_record_keeps_the_order_of_the_cycles():
    net, _ = loop.settle_record([LINES[1], LINES[4], LINES[2], LINES[3]])
    assert net[0] == pytest.approx(-49.659e-12)
    assert net[2] == pytest.approx(-46.181e-12)


def test_record_with_a_missing_cycle_fails():
    with pytest.raises(spice.SimulationError):
        loop.settle_record([LINES[1], LINES[2], LINES[4]])


def test_record_without_a_preset_fails():
    with pytest.raises(spice.SimulationError):
        loop.settle_record(LINES[2:])


def test_record_with_a_garbled_value_fails():
    with pytest.raises((spice.SimulationError, ValueError)):
        loop.settle_record([LINES[1], "cycle   0   0.0040 us  net phase error  nan ps\n"])
