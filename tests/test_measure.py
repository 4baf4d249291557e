# ============================================================================
# test_measure.py    loop waveform measures on known signals
# ============================================================================

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

T_REF = 8e-9


def divider_from(moduli, latency, t_in, start=1e-9, first=20):
    """Edges of an ideal divider: the first `latency` periods use `first`."""
    periods = [first] * latency + list(moduli)
    return start + t_in * np.concatenate([[0], np.cumsum(periods)])


def oscillator_for(div_edges, t_in, offset=0.3):
    """Oscillator edges every t_in / 2, placed between divider edges."""
    t_osc = t_in / 2
    return np.arange(div_edges[0] - 3 * t_osc, div_edges[-1] + 3 * t_osc, t_osc) + offset * t_osc


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_counts_match_sent_moduli():
    moduli = np.array([19, 23, 16, 24, 20, 17, 22, 19, 21, 18])
    t_in = T_REF / 19.6
    div = divider_from(moduli, 2, t_in)
    osc = oscillator_for(div, t_in)
    assert measure.count_errors(osc, div, moduli, 2) == (0, 10)


def test_counts_catch_wrong_modulus_factor_and_latency():
    moduli = np.array([19, 23, 16, 24, 20, 17, 22, 19, 21, 18])
    t_in = T_REF / 19.6
    div = divider_from(moduli, 2, t_in)
    osc = oscillator_for(div, t_in)
    wrong = moduli.copy()
    wrong[4] = 21
    assert measure.count_errors(osc, div, wrong, 2)[0] == 1
    assert measure.count_errors(osc, div, 2 * moduli, 2)[0] == 10
    assert measure.count_errors(osc, div, moduli, 1)[0] >= 8


def test_counts_hold_with_edges_on_a_crossing():
    moduli = np.array([19, 23, 16, 24, 20, 17, 22, 19, 21, 18])
    t_in = T_REF / 19.6
    div = divider_from(moduli, 2, t_in)
    osc = oscillator_for(div, t_in, offset=0.0)
    # divider edges a hair either side of an oscillator crossing
    wobble = 1e-4 * t_in * np.where(np.arange(div.size) % 2, 1, -1)
    assert measure.count_errors(osc, div + wobble, moduli, 2) == (0, 10)


def test_counts_catch_a_half_cycle_period():
    moduli = np.array([19, 23, 16, 24, 20, 17, 22, 19, 21, 18])
    t_in = T_REF / 19.6
    div = divider_from(moduli, 2, t_in)
    osc = oscillator_for(div, t_in)
    div[7:] += 0.5 * t_in / 2
    assert measure.count_errors(osc, div, moduli, 2)[0] == 1


def test_counts_refuse_garbled_input():
    with pytest.raises(MeasureError):
        measure.count_errors([1.0, np.nan, 3.0], [1.0, 2.0], [19], 0)
    with pytest.raises(MeasureError):
        measure.count_errors([1.0, 2.0, 3.0], [3.0, 2.0], [19], 0)
    with pytest.raises(MeasureError):
        measure.count_errors([], [1.0, 2.0], [19], 0)


# ----------------------------------------------------------------------------
# Phase net of quantisation
# ----------------------------------------------------------------------------

def test_phase_net_of_quantisation_is_the_planted_offset():
    n_mean = 19.6
    t_in = T_REF / n_mean
    moduli = np.tile([19, 20, 20, 19, 20], 8).astype(float)
    latency = 2
    div = divider_from(moduli, latency, t_in, start=2e-9, first=n_mean)
    ref = 2e-9 + T_REF * np.arange(div.size) - 37e-12
    _, raw, net = measure.phase_errors(ref, div, moduli, n_mean, latency)
    assert np.allclose(net, 37e-12, atol=1e-15)
    assert np.ptp(raw) > 50e-12
    _, _, shifted = measure.phase_errors(ref, div, moduli, n_mean, latency, zero=7e-12)
    assert np.allclose(shifted, 30e-12, atol=1e-15)


def test_phase_sign_follows_late_divider():
    n_mean = 20.0
    t_in = T_REF / n_mean
    moduli = np.full(10, 20.0)
    div = divider_from(moduli, 0, t_in, start=1e-9)
    early = 1e-9 + T_REF * np.arange(div.size) + 50e-12
    late = 1e-9 + T_REF * np.arange(div.size) - 50e-12
    assert np.all(measure.phase_errors(early, div, moduli, n_mean, 0)[2] < 0)
    assert np.all(measure.phase_errors(late, div, moduli, n_mean, 0)[2] > 0)


def test_quantisation_history():
    q = measure.quantisation([19.0, 20.0], 19.5, 4e-10, 1, np.array([0, 1, 2, 3]))
    assert np.isnan(q[0])
    assert q[1:] == pytest.approx([0.0, -0.2e-9, 0.0], abs=1e-18)
    with pytest.raises(MeasureError):
        measure.quantisation([19.0, 20.0], 19.5, 4e-10, 1, np.array([4]))


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def test_mean_frequency_known_answer():
    f = 4.9e9
    edges = np.arange(2000) / f + 3e-12
    assert measure.mean_frequency(edges, 0, 1e-6) == pytest.approx(f, rel=1e-12)
    assert measure.mean_frequency(edges, 0, 1e-6) != pytest.approx(2 * f, rel=1e-3)


def test_mean_frequency_refuses_empty_window():
    with pytest.raises(MeasureError):
        measure.mean_frequency(np.arange(10) * 1e-9, 20e-9, 30e-9)


# ----------------------------------------------------------------------------
# Charge sign
# ----------------------------------------------------------------------------

def test_charge_and_sign():
    time = np.linspace(0, 80e-9, 80001)
    centres = 4e-9 + T_REF * np.arange(9)
    errors = np.array([30, -20, 10, -5, 40, -60, 2, 15, -15]) * 1e-12
    current = np.zeros_like(time)
    for centre, error in zip(centres, errors):
        on = (time >= centre) & (time < centre + abs(error))
        current[on] = 0.44e-3 * np.sign(error)
    charge = measure.cycle_charge(time, current, centres, T_REF)
    assert charge == pytest.approx(0.44e-3 * errors, abs=0.5e-15)
    assert measure.sign_errors(charge, errors, 1, 5e-12) == (0, 8)
    assert measure.sign_errors(charge, errors, -1, 5e-12) == (8, 8)
    assert measure.sign_errors(-charge, errors, 1, 5e-12)[0] == 8


def test_charge_window_opens_before_the_edge():
    # a turn-off glitch 4.6 ns after the edge belongs to that cycle only
    # when the window opens a quarter period before it
    time = np.linspace(0, 40e-9, 40001)
    centres = 6e-9 + T_REF * np.arange(3)
    current = np.zeros_like(time)
    for centre in centres:
        current[(time >= centre) & (time < centre + 100e-12)] = 0.44e-3
        current[(time >= centre + 4.6e-9) & (time < centre + 4.7e-9)] = -0.2e-3
    late = measure.cycle_charge(time, current, centres, T_REF, before=2e-9)
    assert late == pytest.approx(np.full(3, 0.24e-3 * 100e-12), abs=0.1e-15)
    centred = measure.cycle_charge(time, current, centres, T_REF)
    assert centred[0] == pytest.approx(0.44e-3 * 100e-12, abs=0.1e-15)
    with pytest.raises(MeasureError):
        measure.cycle_charge(time, current, centres, T_REF, before=9e-9)


def test_charge_refuses_window_outside_record():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.cycle_charge(time, np.zeros(101), [9e-9], T_REF)
    with pytest.raises(MeasureError):
        measure.sign_errors([1.0], [1.0, 2.0], 1, 0.0)


def test_cycle_positions_known_answer_and_refusals():
    osc = np.arange(10) * 0.2e-9
    places = measure.cycle_positions(osc, [0.05e-9, 0.9e-9])
    assert np.allclose(places, [0.25, 4.5])
    with pytest.raises(MeasureError):
        measure.cycle_positions(osc, [2.0e-9])
    with pytest.raises(MeasureError):
        measure.cycle_positions(osc, [0.9e-9, 0.5e-9])
    with pytest.raises(MeasureError):
        measure.cycle_positions(osc[:1], [0.0])


# ----------------------------------------------------------------------------
# Trapezoidal warp
# ----------------------------------------------------------------------------

def test_trap_warp_known_answer():
    # a quarter turn of tan: pi f h = pi / 4 at f h = 1/4, so 5 GHz at 50 ps
    assert measure.trap_unwarp(5e9, 50e-12) == pytest.approx(1 / (np.pi * 50e-12), rel=1e-12)
    # 25 steps a cycle reads the tank about 3.3/625 slow
    shown = measure.trap_warp(5e9, 1 / (25 * 5e9))
    assert 1 - shown / 5e9 == pytest.approx(np.pi ** 2 / 3 / 625, rel=0.02)


def test_trap_warp_round_trip_and_direction():
    step = 1 / (25 * 4.9e9)
    for f in (4.6e9, 4.9e9, 5.3e9):
        shown = measure.trap_warp(f, step)
        assert shown < f
        assert measure.trap_unwarp(shown, step) == pytest.approx(f, rel=1e-12)


@pytest.mark.parametrize("frequency, step", [(0.0, 1e-12), (5e9, -1e-12), (np.nan, 1e-12),
                                             (5e9, 1e-10), ("fast", 1e-12)])
def test_trap_warp_rejects_bad_input(frequency, step):
    with pytest.raises((MeasureError, ValueError)):
        measure.trap_unwarp(frequency, step)
    with pytest.raises((MeasureError, ValueError)):
        measure.trap_warp(frequency, step)


def test_trap_unwarp_steps_matches_fixed_step():
    # at a fixed step the turns-by-step reading is the closed form
    f, step = 4.9e9, 1 / (30 * 4.9e9)
    shown = measure.trap_warp(f, step)
    times = np.arange(0, 400) * step
    start, stop = 10 * step + 0.3 * step, 10 * step + 0.3 * step + 8 / shown
    assert measure.trap_unwarp_steps(times, start, stop, 8) == pytest.approx(f, rel=1e-9)


def test_trap_unwarp_steps_mixed_steps():
    # a tank turned by trap over steps of two lengths, read back exactly
    f = 5.1e9
    steps = np.where(np.arange(600) % 3 == 0, 1 / (25 * f), 1 / (40 * f))
    times = np.concatenate([[0.0], np.cumsum(steps)])
    turn = np.concatenate([[0.0], np.cumsum(2 * np.arctan(np.pi * f * steps))]) / (2 * np.pi)
    # crossings of whole turns, placed linearly inside their step as a reader would
    first, last = np.interp([3.0, 13.0], turn, times)
    assert measure.trap_unwarp_steps(times, first, last, 10) == pytest.approx(f, rel=1e-9)
    # the fixed-step unwarp at the longest step reads it differently
    shown = 10 / (last - first)
    assert abs(measure.trap_unwarp(shown, steps.max()) / f - 1) > 1e-4


@pytest.mark.parametrize("times, start, stop, cycles", [
    ([0, 1e-12, 2e-12], 0, 3e-12, 1),          # window past the points
    ([0, 2e-12, 1e-12], 0, 1e-12, 1),          # points out of order
    ([0, 1e-11, 2e-11, 3e-11], 0, 3e-11, 0),   # no cycles
    ([0, 1e-10, 2e-10], 0, 2e-10, 1),          # a cycle in two steps
])
def test_trap_unwarp_steps_rejects(times, start, stop, cycles):
    with pytest.raises(MeasureError):
        measure.trap_unwarp_steps(times, start, stop, cycles)


# ----------------------------------------------------------------------------
# Closing edge
# ----------------------------------------------------------------------------

def pulse_moduli(at, size=100):
    """Moduli at 20 but for one cycle of excess: 21 at `at`, 19 after it."""
    moduli = np.full(size, 20)
    moduli[at], moduli[at + 1] = 21, 19
    return moduli


@pytest.mark.parametrize("latency", [1, 2])
def test_closing_edge_waits_until_the_excess_has_passed(latency):
    # the integral steps from 0 to 1 at position 7 and stays there, so
    # position 8 is the first whose past equals its future
    edge, residue = measure.closing_edge(pulse_moduli(6), 20.0, latency, 0.0, latency)
    assert (edge, residue) == (latency + 8, 0.0)


def test_closing_edge_known_residue_on_a_lasting_step():
    # a lasting one-cycle excess from step 15 makes the integral ramp, and
    # the earliest edge lies closest to the mean ahead: 52 x 53 / 2 / 64
    moduli = np.full(100, 20)
    moduli[14] = 21
    edge, residue = measure.closing_edge(moduli, 20.0, 1, 0.0, 1)
    assert edge == 4
    assert residue == pytest.approx(52 * 53 / 2 / 64)
    _, doubled = measure.closing_edge(2 * moduli - 20, 20.0, 1, 0.0, 1)
    assert doubled == pytest.approx(2 * residue)


def test_closing_edge_respects_the_earliest_edge():
    edge, _ = measure.closing_edge(pulse_moduli(2), 20.0, 1, 0.0, 12)
    assert edge == 12


@pytest.mark.parametrize("moduli, earliest", [
    (np.full(60, 20), 1),                       # short of the window
    (np.r_[np.full(99, 20.0), np.nan], 1),      # not a number
    (np.full(100, 20), 17),                     # nothing left to choose
])
def test_closing_edge_refuses_garbled_input(moduli, earliest):
    with pytest.raises(MeasureError):
        measure.closing_edge(moduli, 20.0, 1, 0.0, earliest)


# ----------------------------------------------------------------------------
# Loop balance
# ----------------------------------------------------------------------------

def test_charge_zero_known_answer_either_gain_sign():
    raw = np.array([-250, 310, 60, -40, 180, -120, 90]) * 1e-12
    charge = 0.45e-3 * (raw - 85e-12) + np.array([3, -2, 1, -3, 2, 0, -1]) * 1e-17
    assert measure.charge_zero(raw, charge, 1) == pytest.approx(85e-12, abs=0.1e-12)
    assert measure.charge_zero(raw, -charge, -1) == pytest.approx(85e-12, abs=0.1e-12)
    early = 0.45e-3 * (raw + 85e-12)
    assert measure.charge_zero(raw, early, 1) == pytest.approx(-85e-12, abs=1e-15)


def test_charge_zero_refuses_the_wrong_slope_and_garbled_input():
    raw = np.array([-100, 0, 100, 200]) * 1e-12
    charge = 0.45e-3 * (raw - 50e-12)
    with pytest.raises(MeasureError):
        measure.charge_zero(raw, charge, -1)
    with pytest.raises(MeasureError):
        measure.charge_zero(raw, charge[:3], 1)
    with pytest.raises(MeasureError):
        measure.charge_zero(np.full(4, 1e-12), charge, 1)
    with pytest.raises(MeasureError):
        measure.charge_zero(raw, [1e-15, np.nan, 2e-15, 3e-15], 1)
