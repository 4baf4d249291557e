# ============================================================================
# test_model_filter.py    loop filter: state space, exact steps, impedance
# ============================================================================

import numpy as np
import pytest
from scipy import linalg
from scipy.integrate import solve_ivp

from model import filter as loop_filter
from model.filter import FilterError, Propagator
from parameter_sets import typical


@pytest.fixture(scope="module")
def typ():
    return typical()


def test_state_space_holds_the_node_equations(typ):
    a, b = loop_filter.state_space(typ)
    r1, c1, c2, r3, c3 = typ.r1, typ.c1, typ.c2, typ.r3, typ.c3
    assert a[1, 1] == pytest.approx(-(1 / r1 + 1 / r3) / c2)
    assert a[0, 1] == pytest.approx(1 / (r1 * c1))
    assert a[2, 1] == pytest.approx(1 / (r3 * c3))
    assert b[1, 0] == pytest.approx(1 / c2)
    assert b[0, 0] == 0 and b[2, 0] == 0

    # equal voltages carry no current, and the charge is conserved
    assert np.allclose(a @ np.ones(3), 0, atol=1e-6)
    charge = np.array([c1, c2, c3])
    assert np.allclose(charge @ a, 0, atol=1e-18)
    assert charge @ b[:, 0] == pytest.approx(1.0)
    assert np.allclose(charge @ b[:, 1:], 0, atol=1e-18)


def test_noise_inputs_drive_their_resistors(typ):
    a, b = loop_filter.state_space(typ)
    # e_r1 acts as v_in raised on R1 alone, e_r3 on R3 alone
    assert b[0, 1] == pytest.approx(-a[0, 0])
    assert b[1, 1] == pytest.approx(-1 / (typ.r1 * typ.c2))
    assert b[2, 2] == pytest.approx(1 / (typ.r3 * typ.c3))
    assert b[0, 2] == 0 and b[2, 1] == 0


# ----------------------------------------------------------------------------
# Exact steps
# ----------------------------------------------------------------------------

def pulse_train():
    """Pump pulses of both signs and widths with the resistors' noise
    inputs stepped at the same times: (duration, input) pairs."""
    pieces = []
    for k, (current, width) in enumerate([(60e-6, 0.9e-9), (-40e-6, 1.4e-9), (300e-6, 0.2e-9),
                                          (-5e-6, 3.0e-9), (80e-6, 0.9e-9)]):
        noise = (1e-4 * (-1) ** k, -2e-4 * (k % 2))
        pieces.append((width, (current, *noise)))
        pieces.append((8e-9 - width, (0.0, *noise)))
    return pieces


def test_propagator_matches_solve_ivp_on_a_pulse_train(typ):
    a, b = loop_filter.state_space(typ)
    propagator = Propagator(a, b)
    x = np.array([1.10, 1.05, 0.98])
    reference = x.copy()
    for duration, u in pulse_train():
        x = propagator.advance(x, duration, np.array(u))
        drive = b @ np.array(u)
        result = solve_ivp(lambda t, state: a @ state + drive, (0.0, duration), reference,
                           method="DOP853", rtol=1e-13, atol=1e-15)
        assert result.success
        reference = result.y[:, -1]
        assert np.max(np.abs(x - reference)) <= 1e-9 * np.max(np.abs(reference))
    assert not np.allclose(x, [1.10, 1.05, 0.98], atol=1e-4)


def test_propagator_steps_compose(typ):
    a, b = loop_filter.state_space(typ)
    propagator = Propagator(a, b)
    x = np.array([0.9, 1.2, 1.0])
    u = np.array([50e-6, 0.0, 0.0])
    once = propagator.advance(x, 6e-9, u)
    twice = propagator.advance(propagator.advance(x, 2e-9, u), 4e-9, u)
    assert np.allclose(once, twice, rtol=1e-13, atol=1e-15)
    assert np.allclose(propagator.advance(x, 0.0, u), x, rtol=1e-14, atol=0)


def test_propagator_integrates_charge_exactly(typ):
    a, b = loop_filter.state_space(typ)
    propagator = Propagator(a, b)
    x = np.full(3, 1.0)
    after = propagator.advance(x, 1e-6, np.array([1e-6, 0.0, 0.0]))
    charge = np.array([typ.c1, typ.c2, typ.c3]) @ (after - x)
    assert charge == pytest.approx(1e-12, rel=1e-10)


def test_propagator_refuses_a_negative_step(typ):
    propagator = Propagator(*loop_filter.state_space(typ))
    with pytest.raises(FilterError):
        propagator.advance(np.ones(3), -1e-9, np.zeros(3))


def test_propagator_handles_complex_modes():
    a = np.array([[0.0, 1e8], [-1e8, -2e7]])
    b = np.array([[0.0], [1e8]])
    propagator = Propagator(a, b)
    x = propagator.advance(np.array([1.0, 0.0]), 30e-9, np.array([0.5]))
    result = solve_ivp(lambda t, s: a @ s + b[:, 0] * 0.5, (0, 30e-9), [1.0, 0.0],
                       method="DOP853", rtol=1e-13, atol=1e-15)
    assert np.allclose(x, result.y[:, -1], rtol=1e-9, atol=1e-12)


# ----------------------------------------------------------------------------
# Impedance
# ----------------------------------------------------------------------------

def third_order(params, f):
    s = 2j * np.pi * f
    zero_branch = params.r1 + 1 / (s * params.c1)
    tune_branch = params.r3 + 1 / (s * params.c3)
    z_in = 1 / (s * params.c2 + 1 / zero_branch + 1 / tune_branch)
    return z_in * (1 / (s * params.c3)) / tune_branch


def test_impedance_matches_the_third_order_formula(typ):
    f = np.logspace(3, 9, 121)
    assert np.allclose(loop_filter.impedance(typ, f), third_order(typ, f), rtol=1e-9, atol=0)


def test_impedance_matches_the_state_space_transfer_function(typ):
    a, b = loop_filter.state_space(typ)
    f = np.logspace(3, 9, 61)
    # C (sI - A)^-1 B summed over the modes of A
    rates, vectors = linalg.eig(a)
    residues = vectors[2, :] * (linalg.inv(vectors) @ b[:, 0])
    response = np.sum(residues / (2j * np.pi * f[:, None] - rates), axis=1)
    assert np.allclose(loop_filter.impedance(typ, f), response, rtol=1e-8, atol=0)


def test_impedance_integrates_on_all_capacitance_at_low_frequency(typ):
    f = 10.0
    total = typ.c1 + typ.c2 + typ.c3
    expected = 1 / (2j * np.pi * f * total)
    assert loop_filter.impedance(typ, [f])[0] == pytest.approx(expected, rel=1e-4)


def test_impedance_refuses_zero_frequency(typ):
    with pytest.raises(FilterError):
        loop_filter.impedance(typ, [0.0, 1e6])
