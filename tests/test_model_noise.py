# ============================================================================
# test_model_noise.py    noise sources of the loop model
# ============================================================================

import numpy as np
import pytest
from scipy import signal
from scipy.linalg import expm

from model import filter as loop_filter
from model import noise
from model.margin import phase_gain
from parameter_sets import F_REF, hand_set

N_MEAN    = 19.2
CYCLES    = 1 << 20
SEGMENT   = 1 << 16
BOLTZMANN = 1.380649e-23
ALIASES   = 100


def welch(values):
    return signal.welch(values, fs=F_REF, nperseg=SEGMENT, detrend="linear")


def band_errors_db(f, estimate, target, low=1e4, high=2e7, per_decade=3):
    """Estimate over target in dB, averaged over bands a third of a decade wide."""
    edges = np.logspace(np.log10(low), np.log10(high), int(np.ceil(per_decade * np.log10(high / low))) + 1)
    errors = []
    for lower, upper in zip(edges[:-1], edges[1:]):
        inside = (f >= lower) & (f < upper)
        assert inside.sum() >= 3
        errors.append(10 * np.log10(np.mean(estimate[inside] / target[inside])))
    return np.array(errors)


def assert_matches(f, estimate, target, **bands):
    assert np.max(np.abs(band_errors_db(f, estimate, target, **bands))) < 1.0
    assert np.min(np.abs(band_errors_db(f, estimate, 2 * target, **bands))) > 1.0
    assert np.min(np.abs(band_errors_db(f, estimate, target / 2, **bands))) > 1.0


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def oscillator_target(params, f):
    """2 L / (2 pi f_osc)^2 with L -106 dBc/Hz at 1 MHz, 1/f^2 plus 1/f^3 below the corner."""
    ssb = 10 ** (params.pn_1mhz_dbc / 10) * (1e6 / f) ** 2 * (1 + params.corner_1f3 / f)
    return 2 * ssb / (2 * np.pi * 2 * N_MEAN * F_REF) ** 2


def test_oscillator_steps_follow_the_phase_noise():
    params = hand_set()
    timing = noise.synthesise(params, CYCLES, {"oscillator"}, seed=3, n_mean=N_MEAN).oscillator
    f, psd = welch(np.diff(timing))
    f, psd = f[1:], psd[1:]
    assert_matches(f, psd, 4 * np.sin(np.pi * f / F_REF) ** 2 * oscillator_target(params, f))


def test_oscillator_timing_follows_the_phase_noise():
    params = hand_set(corner_1f3=0.0)
    timing = noise.synthesise(params, CYCLES, {"oscillator"}, seed=4, n_mean=N_MEAN).oscillator
    f, psd = welch(timing)
    assert_matches(f[1:], psd[1:], oscillator_target(params, f[1:]), low=1e5, high=1e7)


def test_oscillator_flicker_gives_thirty_db_a_decade():
    params = hand_set(corner_1f3=5e6)
    timing = noise.synthesise(params, CYCLES, {"oscillator"}, seed=5, n_mean=N_MEAN).oscillator
    f, psd = welch(np.diff(timing))
    inside = (f > 1e4) & (f < 2e5)
    slope = np.polyfit(np.log10(f[inside]), np.log10(psd[inside] / np.sin(np.pi * f[inside] / F_REF) ** 2), 1)[0]
    assert slope == pytest.approx(-3.0, abs=0.1)


# ----------------------------------------------------------------------------
# Reference, pump and departure
# ----------------------------------------------------------------------------

def test_reference_follows_the_datasheet_condition():
    params = hand_set()
    timing = noise.synthesise(params, CYCLES, {"reference"}, seed=6).reference
    f, psd = welch(timing)
    ssb = 10 ** (-140 / 10) * 1e4 / f[1:] + 10 ** (-155 / 10)
    assert_matches(f[1:], psd[1:], 2 * ssb / (2 * np.pi * F_REF) ** 2)


def test_pump_charge_counts_both_sources():
    params = hand_set()
    charge = noise.synthesise(params, CYCLES, {"pump"}, seed=7).pump
    f, psd = welch(charge)
    variance = 2 * (2e-23 / 2) * 1.5e-9
    assert_matches(f[1:], psd[1:], np.full(f.size - 1, 2 * variance / F_REF))


def test_departure_is_the_rms_through_the_slope():
    params = hand_set()
    assert phase_gain(params) == pytest.approx(0.4e-3, rel=1e-9)
    charge = noise.synthesise(params, CYCLES, {"departure"}, seed=8).pump
    f, psd = welch(charge)
    variance = (5e-12 * 0.4e-3) ** 2
    assert_matches(f[1:], psd[1:], np.full(f.size - 1, 2 * variance / F_REF))


# ----------------------------------------------------------------------------
# Filter resistors
# ----------------------------------------------------------------------------

def test_van_loan_on_one_rc():
    r, c, h, kelvin = 10e3, 1e-12, 8e-9, 300.0
    a = np.array([[-1 / (r * c)]])
    b = np.array([[1 / (r * c)]])
    covariance = noise.discrete_covariance(a, b @ [[2 * BOLTZMANN * kelvin * r]] @ b.T, h)
    expected = BOLTZMANN * kelvin / c * (1 - np.exp(-2 * h / (r * c)))
    assert covariance[0, 0] == pytest.approx(expected, rel=1e-9)


def filter_run(params, increments):
    """Filter states over the cycles with the increments added at each end."""
    a, _ = loop_filter.state_space(params)
    values, vectors = np.linalg.eig(expm(np.asarray(a) / F_REF))
    modal = np.linalg.solve(vectors, increments.T.astype(complex))
    for k, value in enumerate(values):
        modal[k] = signal.lfilter([1.0], [1.0, -value], modal[k])
    return (vectors @ modal).real.T


def test_resistor_noise_on_vtune_follows_4ktr():
    params = hand_set(temperature=85.0)
    increments = noise.synthesise(params, CYCLES, {"resistors"}, seed=9).filter
    assert increments.shape == (CYCLES, 3)
    vtune = filter_run(params, increments)[:, 2]
    f, psd = welch(vtune)

    # continuous 4kTR density on vtune, folded by the sampling at each edge
    a, b = loop_filter.state_space(params)
    kelvin = 85.0 + 273.15
    inside = (f > 0) & (f <= 2e7)
    f, psd = f[inside], psd[inside]
    poles, vectors = np.linalg.eig(a)
    residues = vectors[2][:, None] * np.linalg.solve(vectors, b)
    images = 2j * np.pi * (f[:, None] + F_REF * np.arange(-ALIASES, ALIASES + 1))
    density = 0
    for column, resistance in ((1, params.r1), (2, params.r3)):
        gain = sum(residue / (images - pole) for pole, residue in zip(poles, residues[:, column]))
        density = density + 4 * BOLTZMANN * kelvin * resistance * np.sum(abs(gain) ** 2, axis=1)
    assert_matches(f, psd, density)


# ----------------------------------------------------------------------------
# Seeds and garbled input
# ----------------------------------------------------------------------------

def test_each_source_is_the_same_whichever_others_are_on():
    params = hand_set()
    alone = noise.synthesise(params, 4096, {"oscillator"}, seed=11, n_mean=N_MEAN)
    every = noise.synthesise(params, 4096, noise.SOURCES, seed=11, n_mean=N_MEAN)
    other = noise.synthesise(params, 4096, {"oscillator"}, seed=12, n_mean=N_MEAN)
    assert np.array_equal(alone.oscillator, every.oscillator)
    assert not np.array_equal(alone.oscillator, other.oscillator)
    assert alone.reference is None and alone.pump is None and alone.filter is None
    pump = noise.synthesise(params, 4096, {"pump"}, seed=11).pump
    departure = noise.synthesise(params, 4096, {"departure"}, seed=11).pump
    assert np.allclose(every.pump, pump + departure, rtol=0, atol=1e-24)


@pytest.mark.parametrize("cycles, sources, seed", [
    (-5, {"pump"}, 1),
    (0, {"pump"}, 1),
    (2.5, {"pump"}, 1),
    (100, {"pump", "crystal"}, 1),
    (100, "pump", 1),
    (100, {"pump"}, -1),
    (100, {"pump"}, 1.5),
])
def test_garbled_requests_fail(cycles, sources, seed):
    with pytest.raises(ValueError):
        noise.synthesise(hand_set(), cycles, sources, seed)


def test_oscillator_needs_the_division():
    with pytest.raises(ValueError):
        noise.synthesise(hand_set(), 100, {"oscillator"}, seed=1)


def test_departure_needs_a_curve_through_zero():
    error = np.linspace(-2e-9, 2e-9, 41)
    with pytest.raises(ValueError):
        noise.synthesise(hand_set(pump_charge=0.4e-3 * error + 1e-12), 100, {"departure"}, seed=1)
