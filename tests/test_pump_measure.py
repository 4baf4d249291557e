# ============================================================================
# test_pump_measure.py    pump bench overlap and divider edge placement
# ============================================================================

import numpy as np
import pytest

from benches import pump, spice
from benches.measure import MeasureError

ENTRY = {"vdd": 2.5, "vddl": 1.2}
STEP = 1e-12


def pulse(t, rise, fall, high):
    """Trapezoid with 20 ps edges, rising at rise and falling at fall (mid-swing)."""
    up = np.clip((t - rise) / 20e-12 + 0.5, 0, 1)
    down = np.clip((fall - t) / 20e-12 + 0.5, 0, 1)
    return high * np.minimum(up, down)


def wave_with(pulses):
    """A wave laid out as pump.PROBES, with pulses {column: [(rise, fall), ...]}."""
    t = np.arange(0, pump.FIRST_EDGE + (pump.CYCLES + 1) * pump.PERIOD, STEP)
    wave = np.zeros((t.size, len(pump.PROBES) + 1))
    wave[:, 0] = t
    for column, edges in pulses.items():
        high = ENTRY["vddl"] if column in (4, 5) else ENTRY["vdd"]
        for rise, fall in edges:
            wave[:, column] += pulse(t, rise, fall, high)
    return wave


def centre(cycle):
    return pump.FIRST_EDGE + cycle * pump.PERIOD


# ----------------------------------------------------------------------------
# Overlap of up and dn
# ----------------------------------------------------------------------------

def test_overlap_known_widths():
    c = centre(pump.CYCLES - 1)
    wave = wave_with({4: [(c, c + 600e-12)], 5: [(c + 30e-12, c + 600e-12)],
                      6: [(c + 500e-12, c + 1500e-12)], 7: [(c + 700e-12, c + 1300e-12)]})
    widths = pump.pulse_widths(wave, ENTRY)
    assert widths["pfd"] == pytest.approx(570e-12, abs=1e-12)
    assert widths["pump"] == pytest.approx(600e-12, abs=1e-12)


def test_overlap_does_not_depend_on_which_side_leads():
    c = centre(pump.CYCLES - 1)
    first = wave_with({4: [(c, c + 600e-12)], 5: [(c + 80e-12, c + 600e-12)],
                       6: [(c, c + 900e-12)], 7: [(c + 80e-12, c + 900e-12)]})
    second = wave_with({4: [(c + 80e-12, c + 600e-12)], 5: [(c, c + 600e-12)],
                        6: [(c + 80e-12, c + 900e-12)], 7: [(c, c + 900e-12)]})
    assert pump.pulse_widths(first, ENTRY) == pytest.approx(pump.pulse_widths(second, ENTRY), abs=1e-12)
    assert pump.pulse_widths(first, ENTRY)["pfd"] == pytest.approx(520e-12, abs=1e-12)


def test_overlap_reads_the_cycle_asked_for():
    early, late = centre(0), centre(1)
    wave = wave_with({4: [(early, early + 400e-12), (late, late + 900e-12)],
                      5: [(early, early + 400e-12), (late, late + 900e-12)],
                      6: [(early, early + 500e-12), (late, late + 1000e-12)],
                      7: [(early, early + 500e-12), (late, late + 1000e-12)]})
    assert pump.pulse_widths(wave, ENTRY, 0)["pfd"] == pytest.approx(400e-12, abs=1e-12)
    assert pump.pulse_widths(wave, ENTRY, 1)["pfd"] == pytest.approx(900e-12, abs=1e-12)


def test_overlap_missing_pulse_fails():
    c = centre(pump.CYCLES - 1)
    wave = wave_with({4: [(c, c + 600e-12)], 6: [(c, c + 900e-12)], 7: [(c, c + 900e-12)]})
    with pytest.raises(spice.SimulationError):
        pump.pulse_widths(wave, ENTRY)


# ----------------------------------------------------------------------------
# Divider edge placement
# ----------------------------------------------------------------------------

def test_shift_cancels_the_divider_path_delay():
    offsets = np.array([-500e-12, 500e-12])
    assert pump.source_shift(offsets, offsets + 40e-12) == pytest.approx(-40e-12, abs=1e-15)
    assert pump.source_shift(offsets, offsets - 25e-12) == pytest.approx(25e-12, abs=1e-15)


def test_shift_rejects_runs_that_disagree():
    with pytest.raises(MeasureError):
        pump.source_shift([-500e-12, 500e-12], [-460e-12, 560e-12])


@pytest.mark.parametrize("phases", [[-460e-12], [np.nan, 540e-12], []])
def test_shift_rejects_missing_or_garbled_phases(phases):
    with pytest.raises(MeasureError):
        pump.source_shift([-500e-12, 500e-12], phases)
