# ============================================================================
# test_model_margin.py    phase margin of the loop model
# ============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from model import margin
from parameter_sets import F_REF, GAIN, hand_set

VTUNES = np.linspace(0.5, 2.0, 7)


def table(f_mid, kvco, bend=0.0):
    """Tuning table about 1.25 V with a quadratic bend (Hz/V^2)."""
    return VTUNES.copy(), f_mid + kvco * (VTUNES - 1.25) + bend * (VTUNES - 1.25) ** 2


def make_params(**changes):
    bands = {20: table(4.8e9, 65e6, 8e6), 12: table(5.04e9, 70e6, -6e6)}
    return hand_set(**{"bands": bands, **changes})


# ----------------------------------------------------------------------------
# Independent answers
# ----------------------------------------------------------------------------

def third_order(f, p):
    s = 2j * np.pi * f
    z_zero = p.r1 + 1 / (s * p.c1)
    z_in = 1 / (1 / z_zero + s * p.c2 + 1 / (p.r3 + 1 / (s * p.c3)))
    return z_in / (1 + s * p.r3 * p.c3)


def solved_margin(p, kvco, division, share, tau):
    """Crossover and margin found by root-finding on the closed-form loop."""
    def loop(f):
        s = 2j * np.pi * f
        lag = 1 - share + share / (1 + s * tau)
        return GAIN * third_order(f, p) * kvco * lag / (s * division) * np.exp(-s / (2 * F_REF))
    cross = brentq(lambda f: np.log(abs(loop(f))), 1e4, 1e8, xtol=1e-3)
    return cross, (np.degrees(np.angle(loop(cross))) + 360) % 360 - 180


def second_order_answer(gain, kvco, division, r, c, delay):
    """Crossover and margin of gain (R + 1/sC) kvco / (s N) exp(-s delay).

    |G| = 1 is a quadratic in w^2, and the phase is that of the zero less
    the delay."""
    k = gain * kvco / division
    a, b, q = c ** 2, -(k * r * c) ** 2, -k ** 2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * q)) / (2 * a))
    return omega / (2 * np.pi), np.degrees(np.arctan(omega * r * c) - omega * delay)


# ----------------------------------------------------------------------------
# Open loop and crossing
# ----------------------------------------------------------------------------

def test_margin_of_a_second_order_loop():
    f = np.logspace(4, 8, 801)
    z = 12e3 + 1 / (2j * np.pi * f * 20e-12)
    cross, pm = margin.margin(f, z, GAIN, 65e6, 39.0, 4e-9)
    expected_cross, expected_pm = second_order_answer(GAIN, 65e6, 39.0, 12e3, 20e-12, 4e-9)
    assert cross == pytest.approx(expected_cross, rel=1e-3)
    assert pm == pytest.approx(expected_pm, abs=0.02)
    assert abs(margin.margin(f, z, 2 * GAIN, 65e6, 39.0, 4e-9)[1] - expected_pm) > 1.0
    assert abs(margin.margin(f, z, GAIN, 65e6, 39.0, 0.0)[1] - expected_pm) > 1.0


def test_model_margin_matches_the_closed_form_loop():
    params = make_params()
    result = margin.phase_margin(params)
    answers = []
    for division, code in ((38.4, 20), (40.32, 12)):
        volts, freqs = params.bands[code]
        for vtune, kvco in zip(volts, np.gradient(freqs, volts, edge_order=2)):
            cross, pm = solved_margin(params, kvco, division, 0.12, 50e-9)
            answers.append((pm, cross, code, vtune, division, kvco))
    pm, cross, code, vtune, division, kvco = min(answers)
    assert result["pm_deg"] == pytest.approx(pm, abs=0.02)
    assert result["cross_hz"] == pytest.approx(cross, rel=2e-3)
    assert (result["band"], result["division"]) == (code, division)
    assert result["vtune"] == pytest.approx(vtune)
    assert result["kvco"] == pytest.approx(kvco, rel=1e-9)
    assert result["gain_a"] == pytest.approx(GAIN, rel=1e-9)
    assert len(result["points"]) == 14


def test_lag_lowers_the_margin():
    with_lag = margin.phase_margin(make_params())
    without = margin.phase_margin(make_params(lag_share=0.0))
    assert without["pm_deg"] - with_lag["pm_deg"] > 1.0
    assert without["pm_deg"] == pytest.approx(with_lag["pm_lag_free_deg"], abs=0.5)
    longer = margin.phase_margin(make_params(lag_share=0.24))
    assert longer["pm_deg"] < with_lag["pm_deg"] - 1.0


def test_unequal_band_gains_in_both_orders():
    low, high = table(4.8e9, 45e6), table(4.8e9, 95e6)
    first = margin.phase_margin(make_params(bands={3: low, 4: high}), divisions=(38.4,))
    second = margin.phase_margin(make_params(bands={3: high, 4: low}), divisions=(38.4,))
    assert first["pm_deg"] == pytest.approx(second["pm_deg"], abs=1e-9)
    assert first["kvco"] == pytest.approx(second["kvco"])
    assert first["band"] != second["band"]
    worse = 4 if first["kvco"] == pytest.approx(95e6) else 3
    assert first["band"] == worse
    spread = [point["pm"] for point in first["points"]]
    assert max(spread) - min(spread) > 2.0


# ----------------------------------------------------------------------------
# Pump and oscillator gains
# ----------------------------------------------------------------------------

def test_pump_gain_through_a_shifted_zero():
    error = np.linspace(-2e-9, 2e-9, 41)
    params = make_params(pump_charge=0.3e-3 * (error - 40e-12) + 2e12 * (error - 40e-12) ** 3)
    assert margin.detector_zero(params) == pytest.approx(40e-12, abs=1e-13)
    assert margin.phase_gain(params) == pytest.approx(0.3e-3, rel=0.06)
    assert margin.phase_gain(params) > 0.3e-3


def test_oscillator_gain_from_a_bent_table():
    params = make_params()
    gains = margin.oscillator_gain(params, 20, np.array([0.5, 1.0, 1.25, 2.0]))
    assert gains == pytest.approx(65e6 + 2 * 8e6 * (np.array([0.5, 1.0, 1.25, 2.0]) - 1.25), rel=1e-9)
    between = margin.oscillator_gain(params, 20, np.array([1.125]))
    assert between[0] == pytest.approx(65e6 + 2 * 8e6 * (1.125 - 1.25), rel=1e-9)


# ----------------------------------------------------------------------------
# Garbled loops
# ----------------------------------------------------------------------------

def test_gain_that_never_crosses_unity_fails():
    error = np.linspace(-2e-9, 2e-9, 41)
    with pytest.raises(margin.MarginError):
        margin.phase_margin(make_params(pump_charge=1e-9 * (error - 5e-12)))


def test_falling_curve_fails():
    error = np.linspace(-2e-9, 2e-9, 41)
    with pytest.raises(margin.MarginError):
        margin.phase_margin(make_params(pump_charge=-GAIN * error))


def test_division_that_no_band_reaches_fails():
    with pytest.raises(margin.MarginError):
        margin.phase_margin(make_params(), divisions=(38.4, 44.0))


def test_garbled_points_fail():
    with pytest.raises(margin.MarginError):
        margin.phase_margin(make_params(), points=0)
    with pytest.raises(margin.MarginError):
        margin.phase_margin(make_params(), divisions=())
    with pytest.raises(margin.MarginError):
        margin.least_margin([{"pm": float("nan")}])
