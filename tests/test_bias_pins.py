# ============================================================================
# test_bias_pins.py    bias output compliance read by pin level
# ============================================================================

import numpy as np
import pytest

from benches import bias, spice


def write_pins(folder, levels, current):
    columns = []
    for k in range(len(bias.OUTPUTS)):
        columns += [levels, current(levels, k)]
    np.savetxt(folder / "pins.txt", np.column_stack(columns))


def test_pins_read_at_both_levels_of_any_sweep(tmp_path):
    diode = np.full(len(bias.OUTPUTS), 50e-6)
    current = lambda v, k: 50e-6 * (1 + 0.01 * (v - 1.0)) + 1e-7 * k
    found = []
    for levels in (np.array([0.5, 1.0, 1.5]), np.arange(0.5, 1.5 + 1e-9, 0.25)):
        write_pins(tmp_path, levels, current)
        found.append(bias.pin_figures(tmp_path, diode))
    assert found[0] == pytest.approx(found[1], rel=1e-12)
    assert found[0]["it_rout_pct"] == pytest.approx(1.0, rel=1e-3)


def test_pins_missing_a_level_fail(tmp_path):
    write_pins(tmp_path, np.array([0.5, 1.0, 1.4]), lambda v, k: 50e-6 + 0 * v)
    with pytest.raises(spice.SimulationError):
        bias.pin_figures(tmp_path, np.full(len(bias.OUTPUTS), 50e-6))
