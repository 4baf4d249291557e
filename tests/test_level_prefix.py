# ============================================================================
# test_level_prefix.py    detector zero at the outer output levels
# ============================================================================

import numpy as np
import pytest

from benches import pump

SLOPE = 0.44e-3
SHIFT = 7e-12


def level_pump(monkeypatch, zero, slope=SLOPE):
    """Held sweeps as a line of charge against phase about zero, with the
    length of every sweep recorded."""
    calls = []
    monkeypatch.setattr(pump, "operating_point", lambda entry, vmid, tag="": "guess")

    def sweep(entry, offsets, vmid, tag, guess="", reltol=None):
        calls.append((len(offsets), tag))
        phase = np.asarray(offsets) - SHIFT
        return phase, slope * (phase - zero), None

    monkeypatch.setattr(pump, "sweep", sweep)
    return calls


def test_a_zero_near_the_centre_needs_the_leading_points_only(monkeypatch):
    calls = level_pump(monkeypatch, 12.3e-12)
    zero = pump.level_zero({"name": "typ"}, 0.5, SHIFT, 10e-12, "_low")
    assert zero == pytest.approx(12.3e-12, abs=1e-16)
    assert calls == [(pump.LEVEL_PREFIX, "level_low_0")]


def test_a_zero_late_of_the_centre_is_read_from_the_leading_points(monkeypatch):
    calls = level_pump(monkeypatch, 55e-12)
    assert pump.level_zero({"name": "slow"}, 2.25, SHIFT, 10e-12, "_high") == pytest.approx(55e-12, abs=1e-16)
    assert len(calls) == 1


def test_a_zero_early_of_the_leading_points_runs_the_whole_sweep(monkeypatch):
    calls = level_pump(monkeypatch, -31.3e-12)
    zero = pump.level_zero({"name": "fast"}, 0.5, SHIFT, 10e-12, "_low")
    assert zero == pytest.approx(-31.3e-12, abs=1e-16)
    assert calls == [(pump.LEVEL_PREFIX, "level_low_0"), (pump.LEVEL_POINTS, "level_low_0_whole")]


def test_the_prefix_leaves_points_past_every_zero_it_accepts():
    # the last leading point lies LOOP_PAST_ZERO steps early of the
    # earliest zero that the prefix alone may return
    half = (pump.LEVEL_POINTS - 1) // 2
    offsets = pump.LEVEL_STEP * np.arange(half, -half - 1, -1)[:pump.LEVEL_PREFIX]
    assert offsets[0] == pytest.approx(100e-12)
    assert offsets[-1] < 0
    assert pump.LEVEL_PREFIX < pump.LEVEL_POINTS


def test_a_zero_outside_both_sweeps_moves_the_centre(monkeypatch):
    calls = level_pump(monkeypatch, 181.7e-12)
    zero = pump.level_zero({"name": "slow"}, 2.25, SHIFT, 0.0, "_high")
    assert zero == pytest.approx(181.7e-12, abs=1e-16)
    assert [tag for _, tag in calls][-1].startswith("level_high_1")
