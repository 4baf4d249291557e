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
    t = np.arange(0, pump.FIRST_EDGE + 3 * pump.PERIOD, STEP)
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
    c = centre(1)
    wave = wave_with({4: [(c, c + 600e-12)], 5: [(c + 30e-12, c + 600e-12)],
                      6: [(c + 500e-12, c + 1500e-12)], 7: [(c + 700e-12, c + 1300e-12)]})
    widths = pump.pulse_widths(wave, ENTRY)
    assert widths["pfd"] == pytest.approx(570e-12, abs=1e-12)
    assert widths["pump"] == pytest.approx(600e-12, abs=1e-12)


def test_overlap_does_not_depend_on_which_side_leads():
    c = centre(1)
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
    c = centre(1)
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


# ----------------------------------------------------------------------------
# Departure from the charge line
# ----------------------------------------------------------------------------

SLOPE = 0.4e-3                          # 0.4 fC/ps
ZERO = 60e-12


def line_cycles(bumps=()):
    """Cycles on a line through ZERO at SLOPE, with charge bumps {index: charge}."""
    errors = np.linspace(-400e-12, 500e-12, 40) + ZERO
    charges = SLOPE * (errors - ZERO)
    for index, bump in bumps:
        charges[index] += bump
    return errors, charges


def test_departure_of_a_clean_line_is_nil():
    rms, departure, wrong, slope, zero = pump.line_departure(*line_cycles())
    assert rms == pytest.approx(0, abs=1e-16)
    assert departure == pytest.approx(0, abs=1e-16)
    assert wrong == 0
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert zero == pytest.approx(ZERO, abs=1e-16)


def test_departure_is_phase_at_the_fitted_slope():
    # Equal bumps at equal distance from the centre leave the slope alone
    # and lift the line by 8 fC over 40 cycles, so each bump departs by
    # 3.8 fC, which is 9.5 ps at 0.4 fC/ps. The other 38 depart by -0.2 fC,
    # so the rms is sqrt((38 x 0.04 + 2 x 14.44) / 40) = 0.8718 fC, 2.179 ps.
    errors, charges = line_cycles([(10, 4e-15), (29, 4e-15)])
    rms, departure, _, slope, _ = pump.line_departure(errors, charges)
    assert slope == pytest.approx(SLOPE, rel=1e-6)
    assert departure == pytest.approx(9.5e-12, rel=1e-3)
    assert rms == pytest.approx(2.1794e-12, rel=1e-3)


@pytest.mark.parametrize("bumps", [[(10, 2e-15), (29, -6e-15)], [(10, -6e-15), (29, 2e-15)]])
def test_departure_takes_the_larger_bump_either_way(bumps):
    _, departure, _, _, _ = pump.line_departure(*line_cycles(bumps))
    assert 13e-12 < departure < 17e-12


def test_wrong_sign_cycles_are_counted_past_the_floor():
    errors = ZERO + np.array([-300, -100, -20, -3, 4, 20, 100, 300]) * 1e-12
    charges = SLOPE * (errors - ZERO)
    charges[2] = +1e-15                 # 20 ps early with up charge: wrong
    charges[5] = -1e-15                 # 20 ps late with down charge: wrong
    charges[3] = +0.5e-15               # within the floor: not judged
    charges[4] = -0.5e-15
    _, _, wrong, _, zero = pump.line_departure(errors, charges)
    assert zero == pytest.approx(ZERO, abs=2e-12)
    assert wrong == 2


def test_a_swapped_sign_fails():
    errors, charges = line_cycles()
    with pytest.raises(MeasureError):
        pump.line_departure(errors, -charges)


@pytest.mark.parametrize("errors, charges", [
    ([1e-12, 2e-12], [1e-15, 2e-15]),
    ([1e-12, 2e-12, np.nan], [1e-15, 2e-15, 3e-15]),
    ([1e-12, 2e-12, 3e-12], [1e-15, 2e-15]),
    ([5e-12, 5e-12, 5e-12], [1e-15, 2e-15, 3e-15]),
    (["a", "b", "c"], [1e-15, 2e-15, 3e-15]),
    ([[1e-12, 2e-12, 3e-12]], [[1e-15, 2e-15, 3e-15]]),
])
def test_missing_or_garbled_cycles_fail(errors, charges):
    with pytest.raises(MeasureError):
        pump.line_departure(errors, charges)


# ----------------------------------------------------------------------------
# Charge of each cycle under a pattern
# ----------------------------------------------------------------------------

def write_cycles(folder, errors, charges, late=3.5e-9, drop=None):
    """wave.txt as wrdata writes it for v(ref), v(div_clk) and i(Vicp): one
    reference edge a cycle, the divider edge late by errors[k], and a
    current pulse of charges[k] that starts late after the edge and lasts
    1 ns, so it runs past half a period."""
    cycles = len(errors)
    t = np.arange(0, pump.FIRST_EDGE + (cycles - 1) * pump.PERIOD + pump.CLOSE_AFTER + STEP / 2, STEP)
    ref = np.zeros_like(t)
    div = np.zeros_like(t)
    current = np.zeros_like(t)
    for k in range(cycles):
        centre = pump.FIRST_EDGE + k * pump.PERIOD
        ref += pulse(t, centre, centre + pump.PERIOD / 2, ENTRY["vddl"])
        if k != drop:
            div += pulse(t, centre + errors[k], centre + errors[k] + pump.PERIOD / 2, ENTRY["vddl"])
        current += pulse(t, centre + late, centre + late + 1e-9, charges[k] / 1e-9)
    columns = [t, ref, t, div, t, current]
    np.savetxt(folder / "wave.txt", np.column_stack(columns))


def test_cycle_charges_keep_a_pulse_that_runs_past_half_a_period(tmp_path):
    errors = np.array([40, -300, 650, 0]) * 1e-12
    charges = np.array([16, -120, 260, 0]) * 1e-15
    write_cycles(tmp_path, errors, charges)
    phases, measured = pump.cycle_charges(spice.wrdata(tmp_path / "wave.txt", 3), ENTRY)
    assert phases == pytest.approx(errors, abs=1e-13)
    assert measured == pytest.approx(charges, abs=0.05e-15)


def test_cycle_charges_missing_divider_edge_fails(tmp_path):
    write_cycles(tmp_path, np.zeros(3), np.zeros(3), drop=1)
    with pytest.raises(spice.SimulationError):
        pump.cycle_charges(spice.wrdata(tmp_path / "wave.txt", 3), ENTRY)


def test_cycle_charges_garbled_record_fails(tmp_path):
    write_cycles(tmp_path, np.zeros(3), np.zeros(3))
    text = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(text[:10] + ["1e-9 0.6 nan"] + text[11:]))
    with pytest.raises((spice.SimulationError, ValueError)):
        pump.cycle_charges(spice.wrdata(tmp_path / "wave.txt", 3), ENTRY)
