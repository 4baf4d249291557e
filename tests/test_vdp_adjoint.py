# ============================================================================
# test_vdp_adjoint.py    kick extractor against the van der Pol adjoint
# ============================================================================

import functools
import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import isf, vdp

TWO_PI = 2.0 * np.pi
ROOT = Path(__file__).resolve().parents[1]
PATCHES = Path(__file__).resolve().parent / "patches"
AGREEMENT = 0.015
RMS_AGREEMENT = 0.005
TOLERANCE = dict(rtol=1e-9, atol=1e-10)


# ----------------------------------------------------------------------------
# Limit cycle and its adjoint
# ----------------------------------------------------------------------------

def field(mu, state):
    x, y = state
    return np.array([y, mu * (1.0 - x * x) * y - x])


def jacobian(mu, state):
    x, y = state
    return np.array([[0.0, 1.0], [-2.0 * mu * x * y - 1.0, mu * (1.0 - x * x)]])


def rising_x(t, state):
    return state[0]


rising_x.direction = 1.0


def limit_cycle(mu):
    """One period from a rising crossing of x, as a dense solution."""
    settled = solve_ivp(lambda t, s: field(mu, s), (0.0, 150.0), [2.0, 0.0], rtol=1e-6, atol=1e-8)
    events = solve_ivp(lambda t, s: field(mu, s), (0.0, 25.0), settled.y[:, -1],
                       events=rising_x, **TOLERANCE)
    crossings = events.t_events[0]
    start = events.y_events[0][-2]
    cycle = float(crossings[-1] - crossings[-2])
    orbit = solve_ivp(lambda t, s: field(mu, s), (0.0, cycle), start, dense_output=True,
                      method="DOP853", **TOLERANCE)
    return cycle, orbit.sol


@functools.lru_cache(maxsize=None)
def adjoint(mu, periods=40, periodic=1e-8):
    """Perturbation projection vector v over one period, with v . f = 1.

    v' = -J^T v is integrated backwards, where the non-periodic Floquet
    mode dies out, one period at a time and renormalised, until v returns
    to itself within periodic."""
    cycle, orbit = limit_cycle(mu)

    def slope(t, v):
        return -jacobian(mu, orbit(t % cycle)).T @ v

    v = np.array([0.0, 1.0])
    for _ in range(periods):
        step = solve_ivp(slope, (cycle, 0.0), v, dense_output=True, **TOLERANCE)
        start = step.y[:, -1] / (step.y[:, -1] @ field(mu, orbit(0.0)))
        drift = float(np.linalg.norm(start - v) / np.linalg.norm(v))
        v = start
        if drift < periodic:
            break
    return cycle, orbit, step.sol, drift


def adjoint_gamma(mu, phase):
    """Gamma = w0 qmax v_y, with qmax the peak of |y| on the limit cycle.

    A kick dq on y moves the orbit dq v_y later in time, so the rising
    crossings come dq v_y earlier."""
    cycle, orbit, vector, drift = adjoint(mu)
    samples = orbit(np.linspace(0.0, cycle, 4001))
    qmax = float(np.max(np.abs(samples[1])))
    t = (np.asarray(phase) % TWO_PI) / TWO_PI * cycle
    return TWO_PI / cycle * qmax * vector(t)[1], cycle, orbit, drift


def x_peak_phase(mu, cycle, orbit):
    t = np.linspace(0.0, cycle, 40001)
    return TWO_PI * t[np.argmax(orbit(t)[0])] / cycle


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def kick_isf(model, mu):
    run = model.kicked_runs(mu)
    return isf.from_runs(run["time"], run["reference"], run["kicked"], run["kick_times"],
                         run["dq"], run["qmax"], run["settle"])


def disagreement(found, expected):
    """rms of the difference over rms of the adjoint Gamma."""
    return float(np.sqrt(np.mean((found - expected) ** 2)) / np.sqrt(np.mean(expected ** 2)))


@pytest.fixture(scope="module")
def solutions():
    result = {}
    for mu in (1.0, 3.0):
        found = kick_isf(vdp, mu)
        expected, cycle, orbit, drift = adjoint_gamma(mu, found.phase)
        result[mu] = (found, expected, cycle, orbit, drift)
    return result


def test_adjoint_is_periodic_and_normalised(solutions):
    for mu, (_, _, cycle, orbit, drift) in solutions.items():
        assert drift < 1e-8
        _, _, vector, _ = adjoint(mu)
        t = np.linspace(0.0, cycle, 50)
        products = [vector(moment) @ field(mu, orbit(moment)) for moment in t]
        assert np.allclose(products, 1.0, atol=1e-6)


def test_small_mu_adjoint_is_minus_sine():
    phase = np.array([0.0, np.pi / 2, np.pi, 1.5 * np.pi])
    expected, cycle, _, drift = adjoint_gamma(0.2, phase)
    assert drift < 1e-8
    assert cycle == pytest.approx(TWO_PI * (1.0 + 0.2 ** 2 / 16.0), rel=1e-3)
    assert expected == pytest.approx([0.0, -1.0, 0.0, 1.0], abs=0.15)


@pytest.mark.parametrize("mu", [1.0, 3.0])
def test_kick_isf_matches_the_adjoint(solutions, mu):
    found, expected, cycle, _, _ = solutions[mu]
    assert found.period == pytest.approx(cycle, rel=1e-4)
    assert disagreement(found.gamma, expected) < AGREEMENT
    assert found.rms == pytest.approx(np.sqrt(np.mean(expected ** 2)), rel=RMS_AGREEMENT)


@pytest.mark.parametrize("mu", [1.0, 3.0])
def test_gamma_is_negative_at_the_positive_peak_of_x(solutions, mu):
    found, _, cycle, orbit, _ = solutions[mu]
    peak = x_peak_phase(mu, cycle, orbit)
    expected, _, _, _ = adjoint_gamma(mu, peak)
    assert expected < 0.0
    assert found.at(peak) < 0.0
    assert found.at(peak) == pytest.approx(expected, rel=0.05)


def test_qmax_from_x_fails_the_comparison(solutions, tmp_path):
    copy = tmp_path / "model"
    shutil.copytree(ROOT / "model", copy, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(PATCHES / "vdp_qmax_from_x.patch")],
                   check=True)
    spec = importlib.util.spec_from_file_location("vdp_planted", copy / "vdp.py")
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)

    _, expected, _, _, _ = solutions[3.0]
    found = kick_isf(planted, 3.0)
    assert disagreement(found.gamma, expected) > 10 * AGREEMENT
