# ============================================================================
# test_level_prefix.py    detector zero at the outer output levels
# ============================================================================

import numpy as np
import pytest

from benches import pump, spice

SLOPE = 0.44e-3
SHIFT = 7e-12


def level_pump(monkeypatch, zero, slope=SLOPE):
    """Held sweeps as a line of charge against phase about zero, with the
    offsets of every sweep recorded."""
    calls = []
    monkeypatch.setattr(pump, "operating_point", lambda entry, vmid, tag="": "guess")

    def sweep(entry, offsets, vmid, tag, guess="", reltol=None):
        calls.append((np.asarray(offsets) - SHIFT, tag))
        phase = np.asarray(offsets) - SHIFT
        return phase, slope * (phase - zero), None

    monkeypatch.setattr(pump, "sweep", sweep)
    return calls


def test_a_zero_near_the_first_needs_a_few_points(monkeypatch):
    calls = level_pump(monkeypatch, 12.3e-12)
    zero = pump.level_zero({"name": "typ"}, 0.5, SHIFT, 10e-12, "_low")
    assert zero == pytest.approx(12.3e-12, abs=1e-16)
    assert len(calls) == 1
    phase, tag = calls[0]
    assert tag == "level_low_0"
    assert phase.size == pump.LEVEL_TRIES[0]
    assert phase == pytest.approx(10e-12 + pump.LEVEL_STEP * np.array([2, 1, 0, -1, -2]), abs=1e-18)


def test_the_points_run_late_to_early():
    assert pump.LEVEL_TRIES[0] == 5
    assert list(pump.LEVEL_TRIES) == sorted(pump.LEVEL_TRIES)
    assert all(points % 2 == 1 for points in pump.LEVEL_TRIES)


def test_a_zero_outside_the_few_points_is_swept_wider_about_their_line(monkeypatch):
    calls = level_pump(monkeypatch, 31.7e-12)
    zero = pump.level_zero({"name": "slow"}, 2.25, SHIFT, 0.0, "_high")
    assert zero == pytest.approx(31.7e-12, abs=1e-16)
    assert [tag for _, tag in calls] == ["level_high_0", "level_high_1"]
    wider, _ = calls[1]
    assert wider.size == pump.LEVEL_TRIES[1]
    assert np.mean(wider) == pytest.approx(31.7e-12, abs=1e-16)


def test_a_zero_that_no_sweep_brackets_fails(monkeypatch):
    # charge rises with error but never reaches zero
    calls = []
    monkeypatch.setattr(pump, "operating_point", lambda entry, vmid, tag="": "guess")

    def sweep(entry, offsets, vmid, tag, guess="", reltol=None):
        calls.append(tag)
        phase = np.asarray(offsets) - SHIFT
        return phase, 1e-15 * np.exp(phase / 10e-12), None

    monkeypatch.setattr(pump, "sweep", sweep)
    with pytest.raises(spice.SimulationError):
        pump.level_zero({"name": "fast"}, 0.5, SHIFT, 0.0, "_low")
    assert len(calls) == len(pump.LEVEL_TRIES)
