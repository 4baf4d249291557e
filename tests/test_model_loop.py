# ============================================================================
# test_model_loop.py    loop model: pump, oscillator, stepper and agreement
# ============================================================================

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from benches import measure, settle
from model import loop as model_loop
from model.filter import state_space
from model.loop import Loop, LoopError, Noise, response_error_pct
from model.mash111 import mash111
from model.oscillator import Table, with_lag
from model.pump import Pump
from parameter_sets import typical

ROOT = Path(__file__).resolve().parents[1]

F_LINEAR = 5e9                    # linear band: 5 GHz at 1.2 V, 70 MHz/V
K_LINEAR = 70e6
V_LINEAR = 1.2


@pytest.fixture(scope="module")
def typ():
    return typical()


@pytest.fixture(scope="module")
def linear(typ):
    """The typical corner with band 22 one straight line, locked at N = 20."""
    volts = np.array([0.0, 2.5])
    return dataclasses.replace(typ, bands={22: (volts, F_LINEAR + K_LINEAR * (volts - V_LINEAR))})


def pattern(cycles):
    """Moduli of mean 19.6, for the typical corner's band 22."""
    return ([20, 19, 20, 20, 19] * cycles)[:cycles]


def charge_on_filter(loop, params):
    """C1 v_c1 + C2 v_in + C3 v_tune of the loop's present state."""
    x = loop.vectors @ np.array(loop.state["y"])
    return params.c1 * x[0] + params.c2 * x[1] + params.c3 * x[2]


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------

def test_pump_reads_its_curve_between_and_beyond_the_points(typ):
    curve = dataclasses.replace(typ, pump_error=np.array([-2.0, -1.0, 0.0, 1.0, 3.0]) * 1e-10,
                                pump_charge=np.array([-30.0, -10.0, 5.0, 20.0, 60.0]) * 1e-15)
    pump = Pump(curve)
    level = curve.pump_level
    assert pump.charge(-1e-10, level) == pytest.approx(-10e-15)
    assert pump.charge(2e-10, level) == pytest.approx(40e-15)
    assert pump.charge(-4e-10, level) == pytest.approx(-70e-15)
    assert pump.charge(5e-10, level) == pytest.approx(100e-15)
    assert pump.curve_zero == pytest.approx(-1e-10 / 3)


def test_pump_zero_moves_with_the_output_level(typ):
    pump = Pump(typ)
    assert pump.curve_zero == pytest.approx(10.4e-12, abs=0.1e-12)
    for level in (0.6, 1.15, 1.9):
        zero = pump.zero(level)
        assert zero == pytest.approx(pump.curve_zero + typ.zero_slope * (level - typ.pump_level))
        assert pump.charge(zero, level) == pytest.approx(0.0, abs=1e-22)
    # with a negative slope the zero comes earlier as the level rises
    assert pump.zero(1.9) < pump.zero(0.6)
    assert pump.charge(20e-12, 1.9) > pump.charge(20e-12, 0.6)


def test_pump_boost_and_width(typ):
    pump = Pump(typ)
    level = typ.pump_level
    assert pump.charge(60e-12, level, boost=True) == pytest.approx(
        pump.charge(60e-12, level) * typ.icp_boost / typ.icp)
    assert pump.width(0.3e-9) == typ.pump_on_time
    assert pump.width(-1.3e-9) == pytest.approx(1.3e-9)


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def test_table_interpolates_and_carries_its_end_slopes():
    table = Table([0.5, 1.0, 2.0], [4.9e9, 4.95e9, 5.0e9])
    assert table.at(0.75) == pytest.approx(4.925e9)
    assert table.at(1.5) == pytest.approx(4.975e9)
    assert table.at(0.0) == pytest.approx(4.85e9)
    assert table.at(2.5) == pytest.approx(5.025e9)
    for volts in (0.2, 0.75, 1.5, 2.4):
        assert table.inverse(table.at(volts)) == pytest.approx(volts)


def test_lag_adds_a_pole_on_vtune(typ):
    a, b = state_space(typ)
    matrix, column, weights, tau = with_lag(a, b[:, 0], 0.2, 50e-9)
    assert tau == 50e-9
    assert np.allclose(matrix[3], [0, 0, 1 / tau, -1 / tau])
    assert np.allclose(weights, [0, 0, 0.8, 0.2])
    assert column[3] == 0


def test_lag_on_a_filter_rate_is_moved_off_it(typ):
    a, b = state_space(typ)
    rate = np.sort(np.linalg.eigvals(a).real)[0]
    _, _, _, tau = with_lag(a, b[:, 0], 0.2, -1 / rate)
    assert tau == pytest.approx(-1 / rate, rel=5e-3) and tau != -1 / rate
    Loop(dataclasses.replace(typ, lag_tau=-1 / rate), 22, 19.6)


# ----------------------------------------------------------------------------
# Stepper against a brute-force integration
# ----------------------------------------------------------------------------

def brute_force(params, n_mean, vtune, phase_error, first, moduli):
    """The stepper's own rules integrated by solve_ivp on the filter, the
    lag and the phase, with the divider edge found as an event."""
    a, b = state_space(params)
    matrix, column, weights, _ = with_lag(a, b[:, 0], params.lag_share, params.lag_tau)
    intercept = F_LINEAR - K_LINEAR * V_LINEAR
    pump = Pump(params)
    period = 1 / params.f_ref
    f_target = 2 * n_mean * params.f_ref

    def rhs(current):
        return lambda t, z: np.concatenate([matrix @ z[:4] + column * current,
                                            [intercept + K_LINEAR * (weights @ z[:4])]])

    def along(z, start, stop, current, event=None):
        if stop <= start:
            return z, None
        result = solve_ivp(rhs(current), (start, stop), z, method="DOP853", rtol=1e-13,
                           atol=[1e-14] * 4 + [1e-11], events=event)
        assert result.success
        return result.y[:, -1], result

    frequency = F_LINEAR + K_LINEAR * (vtune - V_LINEAR)
    now = min(phase_error - params.divider_delay, 0.0)
    z = np.concatenate([np.full(4, vtune), [-frequency * (phase_error - params.divider_delay - now)]])
    origin = z[4] - frequency * now
    count, governing, quantisation = 0, first, 0.0
    rows = []
    for k, modulus in enumerate(moduli):
        ref_edge = k * period

        def crossing(t, state):
            return state[4] - count
        crossing.terminal, crossing.direction = True, 1

        if z[4] >= count:
            edge = now
        else:
            # the event's place on the dense output, then Newton on whole integrations
            _, result = along(z, now, now + 2 * period, 0.0, crossing)
            edge = result.t_events[0][0]
            for _ in range(2):
                there, _ = along(z, now, edge, 0.0)
                edge -= (there[4] - count) / rhs(0.0)(edge, there)[4]
        div_edge = edge + params.divider_delay
        error = div_edge - ref_edge
        start = min(ref_edge, div_edge)
        width = pump.width(error)
        z, _ = along(z, now, start, 0.0)
        level = z[1]
        charge = pump.charge(error, level)
        at_ref, _ = along(z, start, ref_edge, charge / width)
        z, _ = along(z, start, start + width, charge / width)
        now = start + width
        rows.append((error, at_ref[2], ref_edge - (at_ref[4] - origin) / f_target,
                     error - quantisation - pump.zero(level)))
        count += 2 * governing
        quantisation += period / n_mean * (governing - n_mean)
        governing = modulus
    return np.array(rows)


def test_stepper_matches_a_brute_force_integration(linear):
    moduli = [20, 21, 19, 20, 22, 18, 20, 21, 20, 19, 20, 20, 21, 19]
    expected = brute_force(linear, 20.0, 1.25, 80e-12, 20, moduli)
    loop = Loop(linear, 22, 20.0)
    loop.preset(1.25, 80e-12, modulus=20)
    result = loop.run(moduli)
    assert np.max(np.abs(result["error"] - expected[:, 0])) < 1e-18
    assert np.max(np.abs(result["vtune"] - expected[:, 1])) < 1e-11
    assert np.max(np.abs(result["output_phase"] - expected[:, 2])) < 1e-18
    assert np.max(np.abs(result["net"] - expected[:, 3])) < 1e-18
    # the pump moved the edges by far more than the tolerance
    loop.preset(1.25, 80e-12, modulus=20)
    held = loop.run(moduli, pump_enable=False)
    assert np.max(np.abs(held["error"] - expected[:, 0])) > 10e-12


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_open_loop_edges_follow_the_moduli_one_period_late(linear):
    sent = [20, 23, 20, 20, 17, 20, 22, 20]
    loop = Loop(linear, 22, 20.0)
    loop.preset(V_LINEAR, 30e-12, modulus=21)
    result = loop.run(sent, pump_enable=False)
    t_in = 8e-9 / 20
    governing = np.array([21] + sent[:-1])
    expected = 30e-12 + np.concatenate([[0.0], np.cumsum(governing[:-1] - 20)]) * t_in
    assert np.allclose(result["error"], expected, rtol=0, atol=1e-16)
    assert np.allclose(result["div_edge"], np.arange(8) * 8e-9 + expected, rtol=0, atol=1e-16)
    assert np.all(result["charge"] == 0)
    assert np.allclose(result["vtune"], V_LINEAR, rtol=0, atol=1e-12)

    # the net error is the raw error less the quantisation
    zero = loop.detector_zero(V_LINEAR)
    quantisation = result["error"] - result["net"] - zero
    assert quantisation[0] == 0
    assert np.allclose(quantisation[1:], t_in * np.cumsum(governing - 20)[:-1], rtol=0, atol=1e-16)


def test_net_error_takes_the_quantisation_as_the_loop_bench_does(linear):
    sent = mash111(30000, 20, 40)
    loop = Loop(linear, 22, 20 + 30000 / 65536)
    t_in = 8e-9 / loop.n_mean
    volts = loop.lock_vtune()
    loop.preset(volts, 0.0, modulus=20)
    result = loop.run(sent, pump_enable=False)
    quantisation = result["error"] - result["net"] - loop.detector_zero(volts)
    # measure.quantisation does not see the preset's period, which runs at 20 here
    governing = np.concatenate([[20], sent])
    bench = measure.quantisation(governing, loop.n_mean, t_in, 0, np.arange(1, 40))
    assert np.allclose(quantisation[1:], bench, rtol=0, atol=1e-16)
    assert np.ptp(quantisation) > 0.5 * t_in


def test_off_frequency_oscillator_drifts_at_its_offset(linear):
    loop = Loop(linear, 22, 20.0)
    volts = V_LINEAR + 0.01
    loop.preset(volts, 0.0, modulus=20)
    result = loop.run([20] * 20, pump_enable=False)
    offset = K_LINEAR * 0.01 / F_LINEAR
    times = np.arange(20) * 8e-9
    # an oscillator 700 kHz fast brings the divider edges early
    assert np.allclose(result["error"], -offset / (1 + offset) * times, rtol=1e-9, atol=1e-18)
    assert np.allclose(result["output_phase"], -offset * times, rtol=1e-9, atol=1e-18)


def test_one_late_edge_charges_the_filter_up(typ):
    loop = Loop(typ, 22, 19.6)
    volts = loop.lock_vtune()
    loop.preset(volts, 60e-12)
    before = charge_on_filter(loop, typ)
    first = loop.step(20)
    assert first.error == pytest.approx(60e-12)
    assert first.charge == pytest.approx(Pump(typ).charge(60e-12, volts))
    assert first.charge > 0
    rest = loop.run(pattern(5), pump_enable=False)
    assert charge_on_filter(loop, typ) - before == pytest.approx(first.charge, rel=1e-9)
    assert rest["vtune"][-1] > volts


def test_boost_scales_the_charge(typ):
    charges = []
    for boost in (False, True):
        loop = Loop(typ, 22, 19.6)
        loop.preset(loop.lock_vtune(), -40e-12)
        charges.append(loop.step(20, boost=boost).charge)
    assert charges[0] < 0
    assert charges[1] == pytest.approx(charges[0] * typ.icp_boost / typ.icp)


def test_standby_leaks_into_the_filter_and_nothing_else(typ):
    leaky = dataclasses.replace(typ, leakage=-0.5e-6)
    loop = Loop(leaky, 22, 19.6)
    loop.preset(loop.lock_vtune(), 200e-12)
    start, before = loop.state["time"], charge_on_filter(loop, leaky)
    result = loop.run(pattern(30), standby=True)
    elapsed = loop.state["time"] - start
    assert np.all(result["charge"] == 0)
    assert charge_on_filter(loop, leaky) - before == pytest.approx(-0.5e-6 * elapsed, rel=1e-9)
    assert result["vtune"][-1] < result["vtune"][0] - 1e-3


def test_a_disabled_pump_holds_the_filter(typ):
    loop = Loop(typ, 22, 19.6)
    volts = loop.lock_vtune()
    loop.preset(volts, 200e-12)
    result = loop.run(pattern(10), pump_enable=False)
    assert np.all(result["charge"] == 0)
    assert np.allclose(result["vtune"], volts, rtol=0, atol=1e-12)


def test_flags_may_change_each_cycle(typ):
    loop = Loop(typ, 22, 19.6)
    loop.preset(loop.lock_vtune(), 100e-12)
    result = loop.run(pattern(4), pump_enable=[False, True, False, True])
    assert result["charge"][0] == 0 and result["charge"][2] == 0
    assert result["charge"][1] != 0 and result["charge"][3] != 0
    with pytest.raises(LoopError):
        loop.run(pattern(4), boost=[True, False])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def open_loop(linear, noise, cycles=10):
    loop = Loop(linear, 22, 20.0)
    loop.preset(V_LINEAR, 0.0, modulus=20)
    return loop.run([20] * cycles, noise=noise, pump_enable=False)


def test_reference_noise_moves_its_edges(linear):
    jitter = np.linspace(-3e-12, 5e-12, 10)
    quiet = open_loop(linear, None)
    noisy = open_loop(linear, Noise(reference=jitter))
    assert np.allclose(noisy["ref_edge"] - quiet["ref_edge"], jitter, rtol=0, atol=1e-18)
    assert np.allclose(noisy["error"] - quiet["error"], -jitter, rtol=0, atol=1e-18)


def test_oscillator_noise_adds_its_first_difference(linear):
    deviation = np.where(np.arange(10) >= 4, 2e-12, 0.0) + 7e-12
    quiet = open_loop(linear, None)
    noisy = open_loop(linear, Noise(oscillator=deviation))
    late = np.where(np.arange(10) >= 4, 2e-12, 0.0)
    assert np.allclose(noisy["error"] - quiet["error"], late, rtol=0, atol=1e-17)
    assert np.allclose(noisy["output_phase"] - quiet["output_phase"], late, rtol=0, atol=1e-17)


def test_pump_noise_adds_its_charge(typ):
    extra = np.zeros(6)
    extra[2] = 3e-15
    results = []
    for noise in (None, Noise(pump=extra)):
        loop = Loop(typ, 22, 19.6)
        loop.preset(loop.lock_vtune(), 20e-12)
        results.append(loop.run(pattern(6), noise=noise))
    assert np.allclose(results[1]["charge"][:3] - results[0]["charge"][:3], [0, 0, 3e-15], rtol=0, atol=1e-22)


def test_filter_noise_adds_its_increments(linear):
    increments = np.zeros((10, 3))
    increments[3] = [1e-3, -2e-3, 4e-3]
    loop = Loop(linear, 22, 20.0)
    loop.preset(V_LINEAR, 0.0, modulus=20)
    before = charge_on_filter(loop, linear)
    loop.run([20] * 10, noise=Noise(filter=increments), pump_enable=False)
    added = linear.c1 * 1e-3 - linear.c2 * 2e-3 + linear.c3 * 4e-3
    assert charge_on_filter(loop, linear) - before == pytest.approx(added, rel=1e-9)


def test_short_noise_is_refused(linear):
    with pytest.raises(LoopError):
        open_loop(linear, Noise(reference=np.zeros(5)))
    with pytest.raises(LoopError):
        open_loop(linear, Noise(filter=np.zeros((10, 2))))


def test_preset_and_band_are_checked(typ):
    with pytest.raises(LoopError):
        Loop(typ, 5, 19.6)
    loop = Loop(typ, 22, 19.6)
    with pytest.raises(LoopError):
        loop.step(20)
    with pytest.raises(LoopError):
        loop.preset(1.0, 5e-9)


# ----------------------------------------------------------------------------
# Agreement figure
# ----------------------------------------------------------------------------

def test_response_error_is_a_share_of_the_transistor_response():
    transistor = np.array([50.0, 30.0, -10.0, 2.0])
    assert response_error_pct(transistor, transistor) == 0.0
    assert response_error_pct(transistor * 1.1, transistor) == pytest.approx(10.0)
    assert response_error_pct(2 * transistor, transistor) == pytest.approx(100.0)
    assert response_error_pct(transistor, 2 * transistor) == pytest.approx(50.0)


def test_response_error_takes_the_cycles_both_share():
    transistor = np.array([50.0, 30.0, -10.0])
    model = np.array([50.0, 30.0, -5.0, 400.0, 900.0])
    assert response_error_pct(model, transistor) == pytest.approx(10.0)


@pytest.mark.parametrize("model, transistor", [
    ([], [1.0, 2.0]),
    ([1.0, 2.0], []),
    ([1.0, np.nan], [1.0, 2.0]),
    ([1.0, 2.0], [np.inf, 2.0]),
    ([[1.0, 2.0]], [1.0, 2.0]),
    ([1.0, 2.0], [0.0, 0.0]),
    (["a", "b"], [1.0, 2.0]),
])
def test_response_error_refuses_bad_input(model, transistor):
    with pytest.raises(LoopError):
        response_error_pct(model, transistor)


# ----------------------------------------------------------------------------
# Step response from the typical corner
# ----------------------------------------------------------------------------

N_INT, FRAC = 19, 39322
N_MEAN = N_INT + FRAC / 65536


def step_response(params, cycles, step=50e-12):
    """Net phase error from the lock vtune with the divider edge step late
    of lock, closed at the modulator's closing edge as the settling run is."""
    twin = mash111(FRAC, N_INT, cycles + 64)
    centre = measure.mean_excess(mash111(FRAC, N_INT, 1 << 16), N_MEAN)
    close, _ = measure.closing_edge(twin, N_MEAN, 1, centre, 1)
    loop = Loop(params, 22, N_MEAN)
    quantisation = measure.quantisation(twin, N_MEAN, loop.t_in, 1, np.array([close]), centre)[0]
    volts = loop.lock_vtune()
    loop.preset(volts, step + loop.detector_zero(volts) + quantisation, modulus=twin[close - 1],
                quantisation=quantisation)
    return loop.run(twin[close:close + cycles])["net"]


def doubled_gain(bands):
    steeper = {}
    for code, (vtune, frequency) in bands.items():
        middle = frequency[frequency.size // 2]
        steeper[code] = (vtune, middle + 2 * (frequency - middle))
    return steeper


def test_typical_step_response_settles(typ):
    net = step_response(typ, 256)
    assert net[0] == pytest.approx(50e-12, abs=1e-15)
    assert np.max(np.abs(net[64:])) < 10e-12
    assert np.min(net) < -5e-12            # it overshoots, as a type-II loop of this margin does


def test_wrong_pump_sign_and_doubled_gain_are_seen(typ):
    nominal = step_response(typ, 64)
    reversed_pump = step_response(dataclasses.replace(typ, pump_charge=-typ.pump_charge), 64)
    steeper = step_response(dataclasses.replace(typ, bands=doubled_gain(typ.bands)), 64)
    assert response_error_pct(reversed_pump, nominal) > 20
    assert response_error_pct(steeper, nominal) > 20
    assert response_error_pct(nominal, nominal) == 0


# ----------------------------------------------------------------------------
# DR-4: the 128-cycle frequency window holds in fractional lock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("n_int, frac", [(19, 13107), (20, 10486), (19, 40503)])
def test_frequency_windows_in_fractional_lock(typ, n_int, frac):
    cycles = 50_000
    n_mean = n_int + frac / 65536
    twin = mash111(frac, n_int, cycles + 64)
    centre = measure.mean_excess(mash111(frac, n_int, 1 << 16), n_mean)
    close, _ = measure.closing_edge(twin, n_mean, 1, centre, 1)
    loop = Loop(typ, model_loop.lock_band(typ, n_mean), n_mean)
    quantisation = measure.quantisation(twin, n_mean, loop.t_in, 1, np.array([close]), centre)[0]
    volts = loop.lock_vtune()
    loop.preset(volts, loop.detector_zero(volts) + quantisation, modulus=twin[close - 1],
                quantisation=quantisation)
    result = loop.run(twin[close:close + cycles])

    counts = np.concatenate([[twin[close - 1]], twin[close:close + cycles]])
    worst = {}
    for length in (128, 16):
        starts = np.arange(cycles - length)
        frequency = settle.window_frequencies(result["div_edge"], counts, starts, length)
        worst[length] = np.max(np.abs(frequency / loop.f_target - 1))
    assert worst[128] < 10e-6
    assert worst[16] > 10e-6


# ----------------------------------------------------------------------------
# Speed
# ----------------------------------------------------------------------------

def test_benchmark_runs_and_prints_a_speed():
    done = subprocess.run([sys.executable, "-m", "model.loop", "--benchmark", "--cycles", "2000"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    found = re.fullmatch(r"model speed: ([\d,]+) reference cycles a second \(2,000 cycles, fractional, one core\)\n",
                         done.stdout)
    assert found, done.stdout
    assert int(found.group(1).replace(",", "")) > 0
