# ============================================================================
# test_wake.py    measures and schedule of the wake testbench
# ============================================================================

import numpy as np
import pytest

from benches import measure, spice, wake

T_IN = 2 / 4.8e9


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def test_schedule_places_lock_edge_one_period_after_first_edge():
    lock, pairs = wake.schedule(10e-9, 4.8e9, 19)
    assert lock == pytest.approx(10e-9 + 19 * T_IN)
    assert len(pairs) == len(wake.STEPS_OF_32)


def test_schedule_steps_each_reading_by_a_32nd_of_the_input_period():
    lock, pairs = wake.schedule(10e-9, 4.8e9, 19)
    for step, (reading, release) in zip(wake.STEPS_OF_32, pairs):
        cycles = (reading - lock - step * T_IN / 32) / T_IN
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
        assert release - reading == pytest.approx(wake.READ_TO_RELEASE * T_IN)


def test_schedule_leaves_room_for_the_gate_to_close():
    lock, pairs = wake.schedule(10e-9, 4.8e9, 19)
    assert pairs[0][0] > lock + wake.WORD_WAIT + wake.scatter(0) + wake.CLOSE_WAIT
    for index in range(1, len(pairs)):
        first_edge = pairs[index - 1][1] + 19 * T_IN
        assert pairs[index][0] > first_edge + wake.scatter(index) + wake.CLOSE_WAIT


def test_schedule_makes_room_for_a_late_first_edge():
    first_edge = wake.FIRST_REF + 19 * T_IN + 2.3 * T_IN
    lock, pairs = wake.schedule(first_edge, 4.8e9, 19)
    latest = wake.latest_edge(first_edge, 4.8e9, 19)
    assert latest == pytest.approx(22.3 * T_IN)
    for index in range(1, len(pairs)):
        edge = pairs[index - 1][1] + latest
        assert pairs[index][0] > edge + wake.scatter(index) + wake.CLOSE_WAIT + wake.GUARD


def test_latest_edge_is_at_least_a_period_and_a_cycle():
    assert wake.latest_edge(wake.FIRST_REF + 18 * T_IN, 4.8e9, 19) == pytest.approx(20 * T_IN)


def test_schedule_refuses_a_missing_first_edge():
    with pytest.raises(measure.MeasureError):
        wake.schedule(float("nan"), 4.8e9, 19)
    with pytest.raises(measure.MeasureError):
        wake.schedule(10e-9, 0.0, 19)


def test_scatter_matches_the_logic_model():
    text = wake.LOGIC.read_text()
    assert "310 + 370 * ((index * 5) % 9)" in text
    assert wake.scatter(1) == pytest.approx(2.16e-9)


def test_reference_source_centres_each_edge():
    text = wake.ref_source([2e-9, 7e-9], 1.2)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    edges = spice.crossings(times, levels, 0.6, True)
    assert edges == pytest.approx([2e-9, 7e-9], abs=1e-15)


def test_reference_source_refuses_overlapping_edges():
    with pytest.raises(measure.MeasureError):
        wake.ref_source([2e-9, 2.5e-9], 1.2)


# ----------------------------------------------------------------------------
# Alignment
# ----------------------------------------------------------------------------

def test_lock_offset_takes_the_nearest_edge_with_its_sign():
    edges = [1e-9, 9.03e-9, 17e-9]
    assert wake.lock_offset(edges, 9e-9, T_IN / 2) == pytest.approx(30e-12)
    assert wake.lock_offset(edges, 9.06e-9, T_IN / 2) == pytest.approx(-30e-12)


def test_lock_offset_fails_without_an_edge_near_the_reference():
    with pytest.raises(measure.MeasureError):
        wake.lock_offset([1e-9, 17e-9], 9e-9, T_IN / 2)
    with pytest.raises(measure.MeasureError):
        wake.lock_offset([], 9e-9, T_IN / 2)


def test_release_errors_against_the_locked_edge():
    period, offset = 19 * T_IN, 12e-12
    releases = np.array([20e-9, 40e-9])
    edges = [releases[0] + period + offset + 40e-12, releases[1] + period + offset - 25e-12]
    errors = wake.release_errors(edges, releases, period, offset)
    assert errors == pytest.approx([40e-12, -25e-12], abs=1e-15)


def test_release_errors_show_a_slipped_count_as_a_whole_cycle():
    period = 19 * T_IN
    edges = [20e-9 + period + T_IN]
    assert wake.release_errors(edges, [20e-9], period, 0.0)[0] == pytest.approx(T_IN)


def test_release_errors_fail_when_no_edge_follows():
    with pytest.raises(measure.MeasureError):
        wake.release_errors([10e-9], [20e-9], 19 * T_IN, 0.0)


def test_release_errors_fail_when_the_edge_comes_after_the_next_reading():
    period = 19 * T_IN
    edges = [20e-9 + period, 45e-9]
    with pytest.raises(measure.MeasureError, match="release 1"):
        wake.release_errors(edges, [20e-9, 32e-9], period, 0.0, [30e-9, 40e-9])


def test_worst_keeps_the_sign_in_either_order():
    assert wake.worst([10e-12, -30e-12, 20e-12]) == pytest.approx(-30e-12)
    assert wake.worst([-30e-12, 20e-12, 10e-12]) == pytest.approx(-30e-12)
    assert wake.worst([40e-12, -30e-12]) == pytest.approx(40e-12)
    assert wake.worst([-30e-12, 40e-12]) == pytest.approx(40e-12)


def test_worst_fails_on_nothing_or_nan():
    with pytest.raises(measure.MeasureError):
        wake.worst([])
    with pytest.raises(measure.MeasureError):
        wake.worst([1e-12, float("nan")])


# ----------------------------------------------------------------------------
# Phase grid and gate margin
# ----------------------------------------------------------------------------

def sums(shift=0.0):
    time_axis = np.arange(0, 20 * T_IN, T_IN / 400)
    waves = [np.sin(2 * np.pi * (time_axis / T_IN - k / 8)) for k in range(4)]
    waves[1] = np.sin(2 * np.pi * (time_axis - shift) / T_IN - 2 * np.pi / 8)
    return time_axis, waves


def test_grid_error_is_zero_on_an_ideal_grid():
    time_axis, waves = sums()
    assert wake.grid_error(time_axis, waves, T_IN, T_IN) < 0.2e-12


def test_grid_error_finds_a_shifted_phase():
    time_axis, waves = sums(7e-12)
    assert wake.grid_error(time_axis, waves, T_IN, T_IN) == pytest.approx(7e-12, abs=0.3e-12)


def test_grid_error_needs_four_sums():
    time_axis, waves = sums()
    with pytest.raises(measure.MeasureError):
        wake.grid_error(time_axis, waves[:3], T_IN, T_IN)


def test_grid_error_fails_on_a_flat_record():
    time_axis, waves = sums()
    with pytest.raises(measure.MeasureError):
        wake.grid_error(time_axis, [np.ones_like(time_axis)] * 4, T_IN, T_IN)


def test_capture_margin_takes_the_nearer_rising_edge():
    time_axis = np.arange(0, 10 * T_IN, T_IN / 400)
    phase = -np.sin(2 * np.pi * time_axis / T_IN)
    request = 3 * T_IN + 0.5 * T_IN + 100e-12
    data = np.where(time_axis < request, 1.0, -1.0)
    margins = wake.capture_margins(time_axis, data, phase, [3 * T_IN])
    assert margins[0] == pytest.approx(100e-12, abs=2e-12)
    request = 3 * T_IN + 1.5 * T_IN - 60e-12
    data = np.where(time_axis < request, 1.0, -1.0)
    margins = wake.capture_margins(time_axis, data, phase, [3 * T_IN])
    assert margins[0] == pytest.approx(60e-12, abs=2e-12)


def test_capture_margin_fails_when_the_request_never_arrives():
    time_axis = np.arange(0, 10 * T_IN, T_IN / 400)
    phase = -np.sin(2 * np.pi * time_axis / T_IN)
    with pytest.raises(measure.MeasureError):
        wake.capture_margins(time_axis, np.ones_like(time_axis), phase, [3 * T_IN])


# ----------------------------------------------------------------------------
# Logic record
# ----------------------------------------------------------------------------

def test_logic_record_reads_lock_word_and_selections():
    text = ("wake_logic: lock word 5\n"
            "wake_logic: release 0 word 6 sel 1\n"
            "wake_logic: release 1 word 4 sel 7\n")
    assert wake.logic_record(text, 2) == (5, [(6, 1), (4, 7)])


def test_logic_record_fails_on_a_missing_release():
    text = "wake_logic: lock word 5\nwake_logic: release 0 word 6 sel 1\n"
    with pytest.raises(measure.MeasureError):
        wake.logic_record(text, 2)


def test_logic_record_fails_without_a_lock_word():
    with pytest.raises(measure.MeasureError):
        wake.logic_record("wake_logic: release 0 word 6 sel 1\n", 1)


def test_logic_record_fails_on_a_wrong_selection():
    text = "wake_logic: lock word 5\nwake_logic: release 0 word 6 sel 2\n"
    with pytest.raises(measure.MeasureError):
        wake.logic_record(text, 1)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_unknown_corner_stops_the_bench():
    with pytest.raises(spice.SimulationError):
        spice.corner("nominal")


def test_a_cell_outside_the_library_stops_the_bench(monkeypatch):
    monkeypatch.setattr(wake, "CELLS", wake.CELLS + ["phase_blender"])
    with pytest.raises(spice.SimulationError):
        wake.check_cells()


def test_a_missing_cell_file_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(wake, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError):
        wake.check_cells()


def test_deck_refuses_a_modulus_outside_the_range():
    entry = spice.corner("typ")
    with pytest.raises(measure.MeasureError):
        wake.deck(entry, "image.vvp", 4.8e9, 35, 0.35, [2e-9], 10e-9, "")


def test_cells_are_known_leaf_cells():
    wake.check_cells()
