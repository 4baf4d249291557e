# ============================================================================
# test_pump_pattern.py    the modulator pattern that the pump's fractional case applies
# ============================================================================

import numpy as np

from benches import pump
from model.mash111 import mash111

N_MEAN = pump.N_INT + pump.FRAC / 65536
T_IN = pump.PERIOD / N_MEAN
CYCLES = 42


def test_pattern_is_centred():
    pattern = pump.mash_pattern(CYCLES)
    assert pattern.size == CYCLES
    assert abs(np.mean(pattern)) < 1e-15


def test_pattern_steps_are_the_moduli_sent():
    """Each step of the pattern is one divider period's excess over N, in
    divider input periods, as the settled twin sends them."""
    pattern = pump.mash_pattern(CYCLES)
    moduli = mash111(pump.FRAC, pump.N_INT, pump.MASH_WARM + CYCLES)[pump.MASH_WARM:]
    steps = np.diff(pattern) / T_IN
    assert np.allclose(steps, moduli[:-1] - N_MEAN, atol=1e-9)


def test_pattern_swings_over_several_input_periods():
    pattern = pump.mash_pattern(CYCLES)
    swing = (pattern.max() - pattern.min()) / T_IN
    assert 1.0 < swing < 8.0
