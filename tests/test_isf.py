# ============================================================================
# test_isf.py    ISF extractor, van der Pol proof and phase noise
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import isf, phase_noise, vdp
from model.isf import IsfError

TWO_PI = 2.0 * np.pi
DQ = 0.01
QMAX = 1.0


def truth(theta):
    """Known ISF with c0 = 0.4, c1 = 1 and c2 = 0.3."""
    return 0.2 - np.sin(theta) + 0.3 * np.cos(2.0 * theta)


TRUE_C0 = 0.4
TRUE_RMS = np.sqrt(0.2 ** 2 + 0.5 + 0.5 * 0.3 ** 2)


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def stepped_record(scale=1.0, kicks=36, spacing=12, points=200, cycle=1.0, lag=0.0):
    """Sine whose phase steps by scale x truth(theta) dq/qmax at each kick.

    With lag > 0 each step is reached exponentially with that time constant,
    like an amplitude transient leaking into the phase."""
    w0 = TWO_PI / cycle
    total = spacing * (kicks + 1) + 2
    time = np.arange(total * points) * cycle / points
    phase = w0 * time
    targets = TWO_PI * (np.arange(kicks) + 0.37) / kicks
    kick_times, steps, accumulated = [], [], 0.0
    for k, target in enumerate(targets):
        fraction = ((target - accumulated) / TWO_PI) % 1.0
        kick = cycle * (spacing * (k + 1) + fraction)
        step = scale * truth(target) * DQ / QMAX
        after = time > kick
        if lag > 0.0:
            phase[after] += step * (1.0 - np.exp(-(time[after] - kick) / lag))
        else:
            phase[after] += step
        kick_times.append(kick)
        steps.append(step)
        accumulated += step
    return time, np.sin(phase), np.array(kick_times), targets


def stepped_runs(scale=1.0, kicks=36, cycles=20, points=200, cycle=1.0):
    """A reference sine and one run a kick, each kicked a few cycles in."""
    w0 = TWO_PI / cycle
    time = np.arange(cycles * points) * cycle / points
    targets = TWO_PI * (np.arange(kicks) + 0.61) / kicks
    kick_times = cycle * (4.0 + targets / TWO_PI)
    steps = scale * truth(targets) * DQ / QMAX
    kicked = np.sin(w0 * time[:, None] + steps[None, :] * (time[:, None] > kick_times[None, :]))
    return time, np.sin(w0 * time), kicked, kick_times, targets


@pytest.fixture(scope="module")
def record():
    return stepped_record()


@pytest.fixture(scope="module")
def record_isf(record):
    time, signal, kicks, _ = record
    return isf.from_record(time, signal, kicks, DQ, QMAX, settle=2.0)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_record_gives_the_known_isf(record, record_isf):
    _, _, _, targets = record
    assert np.allclose(record_isf.phase, np.sort(targets), atol=1e-5)
    assert np.allclose(record_isf.gamma, truth(record_isf.phase), atol=2e-3)
    assert record_isf.c0 == pytest.approx(TRUE_C0, abs=2e-3)
    assert record_isf.c1 == pytest.approx(1.0, abs=2e-3)
    assert record_isf.coefficient(2) == pytest.approx(0.3, abs=2e-3)
    assert record_isf.rms == pytest.approx(TRUE_RMS, rel=2e-3)
    assert record_isf.period == pytest.approx(1.0, rel=1e-6)


def test_record_with_reference_gives_the_known_isf(record):
    time, signal, kicks, _ = record
    reference = (time, np.sin(TWO_PI * time))
    found = isf.from_record(time, signal, kicks, DQ, QMAX, settle=2.0, reference=reference)
    assert np.allclose(found.gamma, truth(found.phase), atol=2e-3)


def test_runs_give_the_known_isf():
    time, reference, kicked, kick_times, targets = stepped_runs()
    found = isf.from_runs(time, reference, kicked, kick_times, DQ, QMAX, settle=2.0)
    assert np.allclose(found.phase, np.sort(targets), atol=1e-5)
    assert np.allclose(found.gamma, truth(found.phase), atol=2e-3)
    assert found.c0 == pytest.approx(TRUE_C0, abs=2e-3)
    assert found.rms == pytest.approx(TRUE_RMS, rel=2e-3)


def test_gamma_scales_with_qmax_over_dq(record):
    time, signal, kicks, _ = record
    found = isf.from_record(time, signal, kicks, 2.0 * DQ, QMAX, settle=2.0)
    assert np.allclose(found.gamma, 0.5 * truth(found.phase), atol=1e-3)


def test_shift_is_in_time_units():
    time, signal, kicks, _ = stepped_record(cycle=200e-12)
    found = isf.from_record(time, signal, kicks, DQ, QMAX, settle=400e-12)
    assert found.period == pytest.approx(200e-12, rel=1e-6)
    assert np.allclose(found.gamma, truth(found.phase), atol=2e-3)


# ----------------------------------------------------------------------------
# Factor of two and sign
# ----------------------------------------------------------------------------

def test_double_shift_gives_double_gamma(record_isf):
    time, signal, kicks, _ = stepped_record(scale=2.0)
    double = isf.from_record(time, signal, kicks, DQ, QMAX, settle=2.0)
    assert np.allclose(double.gamma, 2.0 * record_isf.gamma, rtol=1e-3, atol=1e-4)
    assert not np.allclose(double.gamma, record_isf.gamma, atol=0.05)
    assert not np.allclose(record_isf.gamma, 2.0 * truth(record_isf.phase), atol=0.05)


def test_swapped_sign_gives_negated_gamma(record_isf):
    time, signal, kicks, _ = stepped_record(scale=-1.0)
    negated = isf.from_record(time, signal, kicks, DQ, QMAX, settle=2.0)
    assert np.allclose(negated.gamma, -record_isf.gamma, rtol=1e-3, atol=1e-4)
    assert negated.c0 == pytest.approx(-TRUE_C0, abs=2e-3)
    assert not np.allclose(record_isf.gamma, -truth(record_isf.phase), atol=0.05)


def test_late_crossings_mean_negative_gamma():
    time, reference, kicked, kick_times, _ = stepped_runs(kicks=1)
    late = np.sin(TWO_PI * (time - 0.001) * (time > kick_times[0]) + TWO_PI * time * (time <= kick_times[0]))
    found = isf.from_runs(time, reference, late, kick_times, DQ, QMAX, settle=2.0)
    assert found.shift[0] == pytest.approx(0.001, rel=1e-3)
    assert found.gamma[0] == pytest.approx(-TWO_PI * 0.001 / DQ, rel=1e-3)


def test_shift_wraps_to_half_a_period():
    assert isf.wrap(0.7, 1.0) == pytest.approx(-0.3)
    assert isf.wrap(-0.7, 1.0) == pytest.approx(0.3)
    assert isf.wrap(0.2, 1.0) == pytest.approx(0.2)


# ----------------------------------------------------------------------------
# Garbled and missing inputs
# ----------------------------------------------------------------------------

def test_nan_in_signal_raises(record):
    time, signal, kicks, _ = record
    bad = signal.copy()
    bad[5000] = np.nan
    with pytest.raises(IsfError, match="NaN"):
        isf.from_record(time, bad, kicks, DQ, QMAX, settle=2.0)


def test_nan_in_time_raises(record):
    time, signal, kicks, _ = record
    bad = time.copy()
    bad[10] = np.nan
    with pytest.raises(IsfError):
        isf.from_record(bad, signal, kicks, DQ, QMAX, settle=2.0)


def test_mismatched_lengths_raise(record):
    time, signal, kicks, _ = record
    with pytest.raises(IsfError, match="points"):
        isf.from_record(time[:-1], signal, kicks, DQ, QMAX, settle=2.0)
    run_time, reference, kicked, kick_times, _ = stepped_runs(kicks=3)
    with pytest.raises(IsfError, match="points"):
        isf.from_runs(run_time, reference, kicked[:-1], kick_times, DQ, QMAX, settle=2.0)
    with pytest.raises(IsfError, match="kick times"):
        isf.from_runs(run_time, reference, kicked, kick_times[:2], DQ, QMAX, settle=2.0)


def test_too_few_crossings_raise():
    time = np.linspace(0.0, 10.0, 2001)
    with pytest.raises(IsfError, match="crossings"):
        isf.from_record(time, np.ones_like(time), [5.0], DQ, QMAX, settle=1.0)
    with pytest.raises(IsfError, match="crossings"):
        isf.period(isf.rising_crossings(time, np.sin(TWO_PI * time / 6.0)))


def test_kick_outside_record_raises(record):
    time, signal, kicks, _ = record
    for outside in (time[-1] + 1.0, time[0] - 1.0):
        with pytest.raises(IsfError, match="outside"):
            isf.from_record(time, signal, np.append(kicks, outside), DQ, QMAX, settle=2.0)


def test_kick_before_settling_raises(record):
    time, signal, kicks, _ = record
    with pytest.raises(IsfError, match="settled"):
        isf.from_record(time, signal, np.insert(kicks, 0, 0.5), DQ, QMAX, settle=2.0)


def test_unsettled_phase_transient_raises():
    time, signal, kicks, _ = stepped_record(lag=2.0, spacing=24)
    with pytest.raises(IsfError, match="steady state"):
        isf.from_record(time, signal, kicks, DQ, QMAX, settle=4.0)
    found = isf.from_record(time, signal, kicks, DQ, QMAX, settle=18.0)
    assert np.allclose(found.gamma, truth(found.phase), atol=5e-3)


def test_drifting_frequency_raises(record):
    time, _, kicks, _ = record
    chirp = np.sin(TWO_PI * time * (1.0 + 2e-5 * time))
    with pytest.raises(IsfError, match="steady state"):
        isf.from_record(time, chirp, kicks, DQ, QMAX, settle=2.0)


def test_kicks_closer_than_settling_raise(record):
    time, signal, kicks, _ = record
    with pytest.raises(IsfError, match="settled rising crossings"):
        isf.from_record(time, signal, kicks, DQ, QMAX, settle=11.0)


def test_bad_charge_scale_raises(record):
    time, signal, kicks, _ = record
    for dq, qmax in ((0.0, QMAX), (-DQ, QMAX), (DQ, np.nan), (DQ, None)):
        with pytest.raises(IsfError):
            isf.from_record(time, signal, kicks, dq, qmax, settle=2.0)


def test_time_not_increasing_raises(record):
    time, signal, kicks, _ = record
    bad = time.copy()
    bad[100], bad[101] = bad[101], bad[100]
    with pytest.raises(IsfError, match="increasing"):
        isf.from_record(bad, signal, kicks, DQ, QMAX, settle=2.0)
    with pytest.raises(IsfError, match="increasing"):
        isf.from_record(time, signal, kicks[::-1], DQ, QMAX, settle=2.0)


def test_empty_and_text_inputs_raise(record):
    time, signal, kicks, _ = record
    with pytest.raises(IsfError):
        isf.from_record([], [], kicks, DQ, QMAX, settle=2.0)
    with pytest.raises(IsfError):
        isf.from_record(time, ["x"] * time.size, kicks, DQ, QMAX, settle=2.0)


def test_sparse_phases_refuse_a_fourier_series():
    theta = np.array([0.1, 0.2, 0.3, 3.0, 3.1, 3.2, 3.3, 3.4, 3.5])
    sparse = isf.Isf(theta, -np.sin(theta), theta, 1.0, DQ, QMAX)
    with pytest.raises(IsfError, match="gap"):
        sparse.rms
    few = isf.Isf(theta[:4], -np.sin(theta[:4]), theta[:4], 1.0, DQ, QMAX)
    with pytest.raises(IsfError, match="too few"):
        few.c0


# ----------------------------------------------------------------------------
# Shape measures
# ----------------------------------------------------------------------------

def test_skew_of_known_lobes():
    theta = TWO_PI * (np.arange(72) + 0.3) / 72
    sine = isf.Isf(theta, -np.sin(theta), theta, 1.0, DQ, QMAX)
    assert abs(sine.skew()) < 0.01
    assert sine.harmonic_fraction() == pytest.approx(0.0, abs=1e-3)

    # Sawtooth-like lobes with the peak three quarters of the way along
    warped = np.where(theta < np.pi, theta, theta - np.pi)
    lobe = np.where(warped < 0.75 * np.pi, warped / (0.75 * np.pi), (np.pi - warped) / (0.25 * np.pi))
    shaped = np.where(theta < np.pi, lobe, -lobe)
    late = isf.Isf(theta, shaped, theta, 1.0, DQ, QMAX)
    early = isf.Isf(theta, shaped[::-1].copy(), theta, 1.0, DQ, QMAX)
    assert late.skew() == pytest.approx(0.5, abs=0.05)
    assert early.skew() == pytest.approx(-0.5, abs=0.05)


# ----------------------------------------------------------------------------
# Van der Pol
# ----------------------------------------------------------------------------

# Shape bounds. At mu 0.1 the peak-normalised ISF must correlate with -sin
# at 0.99 or better and differ from it by at most 5% rms (the exact ISF
# leads -sin by about mu/2 rad, which is most of that). At mu 3.0 the ISF
# must carry at least 3% of its power outside the fundamental and have lobes
# skewed by at least 0.3 of their half-width, and mu 0.1 must miss both.
SINE_CORRELATION = 0.99
SINE_ERROR = 0.05
HARMONIC_FRACTION = 0.03
SKEW = 0.3


@pytest.fixture(scope="module")
def van_der_pol():
    found = {}
    for mu in (0.1, 1.0, 3.0):
        run = vdp.kicked_runs(mu)
        found[mu] = isf.from_runs(run["time"], run["reference"], run["kicked"], run["kick_times"],
                                  run["dq"], run["qmax"], run["settle"])
    return found


def sine_measures(found):
    normalised = found.gamma / np.max(np.abs(found.gamma))
    reference = -np.sin(found.phase)
    correlation = np.corrcoef(normalised, reference)[0, 1]
    error = np.sqrt(np.mean((normalised - reference) ** 2))
    return correlation, error


def test_van_der_pol_periods():
    assert vdp.period(1.0) == pytest.approx(6.6633, abs=2e-4)
    assert vdp.period(0.1) == pytest.approx(TWO_PI * (1.0 + 0.1 ** 2 / 16.0), abs=2e-4)


def test_van_der_pol_uses_400_steps_a_period():
    run = vdp.kicked_runs(0.1, phases=1)
    dt = run["time"][1] - run["time"][0]
    assert run["period"] / dt == pytest.approx(400.0)
    assert run["dq"] == 0.02
    assert run["settle"] == pytest.approx(max(60.0, 10.0 * run["period"]))


def test_van_der_pol_small_mu_is_minus_sine(van_der_pol):
    found = van_der_pol[0.1]
    correlation, error = sine_measures(found)
    assert correlation >= SINE_CORRELATION
    assert error <= SINE_ERROR
    assert found.rms == pytest.approx(1.0 / np.sqrt(2.0), rel=0.02)
    assert abs(found.c0) < 0.01
    assert found.harmonic_fraction() < HARMONIC_FRACTION
    assert abs(found.skew()) < SKEW


def test_van_der_pol_large_mu_is_asymmetric(van_der_pol):
    found = van_der_pol[3.0]
    assert found.harmonic_fraction() >= HARMONIC_FRACTION
    assert found.skew() >= SKEW
    correlation, error = sine_measures(found)
    assert error > SINE_ERROR


def test_van_der_pol_middle_mu_printed(van_der_pol):
    print()
    for mu, found in van_der_pol.items():
        correlation, error = sine_measures(found)
        print(f"mu {mu:3.1f}  rms {found.rms:.4f}  c0 {found.c0:+.4f}  c1 {found.c1:.4f}  "
              f"correlation {correlation:.4f}  error {error:.4f}  "
              f"harmonics {found.harmonic_fraction():.4f}  skew {found.skew():+.3f}")
    assert 0.0 < van_der_pol[1.0].harmonic_fraction() < van_der_pol[3.0].harmonic_fraction()


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------

F0 = 4.92e9
TEMPERATURE = 300.0
Q = 10.0
L_TANK = 0.5e-9
V_PEAK = 1.0


def ideal_tank():
    w0 = TWO_PI * F0
    resistance = Q * w0 * L_TANK
    capacitance = 1.0 / (w0 ** 2 * L_TANK)
    power = V_PEAK ** 2 / (2.0 * resistance)
    return resistance, capacitance * V_PEAK, power


def resistor_source(found, resistance, points=12):
    phase = TWO_PI * np.arange(points) / points
    white = np.full(points, 4.0 * phase_noise.BOLTZMANN * TEMPERATURE / resistance)
    return phase_noise.Source("tank resistor", found, phase, white)


def test_ideal_tank_matches_leeson():
    resistance, qmax, power = ideal_tank()
    theta = TWO_PI * np.arange(36) / 36
    sine = isf.Isf(theta, -np.sin(theta), theta, 1.0 / F0, DQ, qmax)
    source = resistor_source(sine, resistance)
    for offset in (1e5, 1e6, 1e7):
        estimate = phase_noise.phase_noise_dbc(offset, [source], qmax)
        leeson = phase_noise.leeson_dbc(TEMPERATURE, power, F0, Q, offset)
        assert estimate == pytest.approx(leeson, abs=0.5)

    # Worked by hand: R 154.6 ohm, P 3.235 mW, kT/2P 6.40e-19, (f0/Q df)^2 2.42e5
    assert phase_noise.phase_noise_dbc(1e6, [source], qmax) == pytest.approx(-128.1, abs=0.1)


def test_van_der_pol_tank_matches_leeson(van_der_pol):
    resistance, qmax, power = ideal_tank()
    found = van_der_pol[0.1]
    scaled = isf.Isf(found.phase, found.gamma, found.shift, 1.0 / F0, DQ, qmax)
    estimate = phase_noise.phase_noise_dbc(1e6, [resistor_source(scaled, resistance)], qmax)
    assert estimate == pytest.approx(phase_noise.leeson_dbc(TEMPERATURE, power, F0, Q, 1e6), abs=0.5)


def test_noise_modulation_weights_the_isf():
    theta = TWO_PI * np.arange(72) / 72
    sine = isf.Isf(theta, -np.sin(theta), theta, 1.0, DQ, QMAX)
    points = TWO_PI * np.arange(36) / 36
    density = 2e-22 * (1.0 + np.cos(2.0 * points)) / 2.0
    effective, peak = phase_noise.effective(sine, points, density)
    assert peak == pytest.approx(2e-22)
    assert effective.rms ** 2 == pytest.approx(1.0 / 8.0, rel=0.02)

    # Noise only where Gamma is small counts for little, and the reverse
    quiet = 1e-22 * np.cos(points) ** 2
    loud = 1e-22 * np.sin(points) ** 2
    low = phase_noise.phase_noise_dbc(1e6, [phase_noise.Source("a", sine, points, quiet)], QMAX)
    high = phase_noise.phase_noise_dbc(1e6, [phase_noise.Source("b", sine, points, loud)], QMAX)
    assert high - low == pytest.approx(10.0 * np.log10(3.0), abs=0.3)


def test_sources_add_in_power():
    theta = TWO_PI * np.arange(36) / 36
    sine = isf.Isf(theta, -np.sin(theta), theta, 1.0, DQ, QMAX)
    points = TWO_PI * np.arange(8) / 8
    one = phase_noise.Source("one", sine, points, np.full(8, 1e-22))
    alone = phase_noise.phase_noise_dbc(1e6, [one], QMAX)
    both = phase_noise.phase_noise_dbc(1e6, [one, one], QMAX)
    assert both - alone == pytest.approx(10.0 * np.log10(2.0), abs=1e-9)
    assert phase_noise.phase_noise_dbc(2e6, [one], QMAX) - alone == pytest.approx(-20.0 * np.log10(2.0))


def test_flicker_corner_follows_the_paper():
    theta = TWO_PI * np.arange(36) / 36
    shaped = isf.Isf(theta, 0.1 - np.sin(theta), theta, 1.0, DQ, QMAX)
    points = TWO_PI * np.arange(8) / 8
    white, flicker_corner = 1e-22, 200e3
    source = phase_noise.Source("device", shaped, points, np.full(8, white),
                                np.full(8, white * flicker_corner))
    corner = phase_noise.corner_1f3([source])
    assert corner == pytest.approx(phase_noise.paper_corner(flicker_corner, shaped.c0, shaped.rms), rel=1e-9)
    assert corner == pytest.approx(flicker_corner * 0.04 / (4.0 * (0.01 + 0.5)), rel=1e-3)
    assert phase_noise.density_flicker(corner, [source], QMAX) == pytest.approx(
        phase_noise.density_white(corner, [source], QMAX), rel=1e-9)

    # 3 dB above the white region at the corner, 1/f^3 well below it
    white_only = phase_noise.Source("device", shaped, points, np.full(8, white))
    excess = (phase_noise.phase_noise_dbc(corner, [source], QMAX)
              - phase_noise.phase_noise_dbc(corner, [white_only], QMAX))
    assert excess == pytest.approx(10.0 * np.log10(2.0), abs=1e-6)
    slope = (phase_noise.phase_noise_dbc(corner / 100.0, [source], QMAX)
             - phase_noise.phase_noise_dbc(corner / 1000.0, [source], QMAX))
    assert slope == pytest.approx(-30.0, abs=0.1)


def test_common_mode_path_known_answer():
    # 1 MHz/mA and K = 1e-16 A^2: (1e9)^2 1e-16 / (2 1e18) = 5e-17, -163.0 dBc/Hz
    path = phase_noise.CommonMode("tail", 1e9, 1e-16)
    assert phase_noise.density_common_mode(1e6, [path]) == pytest.approx(5e-17)
    assert phase_noise.density_common_mode(1e5, [path]) == pytest.approx(5e-14)
    negative = phase_noise.CommonMode("tail", -1e9, 1e-16)
    assert phase_noise.density_common_mode(1e6, [negative]) == pytest.approx(5e-17)

    theta = TWO_PI * np.arange(36) / 36
    sine = isf.Isf(theta, -np.sin(theta), theta, 1.0, DQ, QMAX)
    points = TWO_PI * np.arange(8) / 8
    source = phase_noise.Source("white", sine, points, np.full(8, 1e-22))
    alone = 10.0 ** (phase_noise.phase_noise_dbc(1e6, [source], QMAX) / 10.0)
    total = 10.0 ** (phase_noise.phase_noise_dbc(1e6, [source], QMAX, [path]) / 10.0)
    assert total - alone == pytest.approx(5e-17, rel=1e-9)


def test_common_mode_path_moves_the_corner():
    theta = TWO_PI * np.arange(36) / 36
    sine = isf.Isf(theta, -np.sin(theta), theta, 1.0, DQ, QMAX)
    points = TWO_PI * np.arange(8) / 8
    source = phase_noise.Source("white", sine, points, np.full(8, 1e-22))
    path = phase_noise.CommonMode("tail", 1e9, 1e-16)
    assert phase_noise.corner_1f3([source]) == 0.0
    corner = phase_noise.corner_1f3([source], [path], QMAX)
    assert phase_noise.density_common_mode(corner, [path]) == pytest.approx(
        phase_noise.density_white(corner, [source], QMAX), rel=1e-9)

    # Both paths present: the corner is where their sum meets the white region
    shaped = isf.Isf(theta, 0.1 - np.sin(theta), theta, 1.0, DQ, QMAX)
    device = phase_noise.Source("device", shaped, points, np.full(8, 1e-22), np.full(8, 1e-22 * 2e5))
    corner = phase_noise.corner_1f3([device], [path], QMAX)
    assert corner > phase_noise.corner_1f3([device])
    flicker = (phase_noise.density_flicker(corner, [device], QMAX)
               + phase_noise.density_common_mode(corner, [path]))
    assert flicker == pytest.approx(phase_noise.density_white(corner, [device], QMAX), rel=1e-9)


def test_common_mode_path_refuses_garbage():
    for gain, flicker in ((np.nan, 1e-16), (1e9, -1e-16), (1e9, np.inf)):
        with pytest.raises(IsfError):
            phase_noise.CommonMode("tail", gain, flicker)
    theta = TWO_PI * np.arange(36) / 36
    sine = isf.Isf(theta, -np.sin(theta), theta, 1.0, DQ, QMAX)
    source = phase_noise.Source("white", sine, TWO_PI * np.arange(8) / 8, np.full(8, 1e-22))
    with pytest.raises(IsfError):
        phase_noise.corner_1f3([source], [phase_noise.CommonMode("tail", 1e9, 1e-16)])


def test_garbled_noise_raises():
    theta = TWO_PI * np.arange(36) / 36
    sine = isf.Isf(theta, -np.sin(theta), theta, 1.0, DQ, QMAX)
    points = TWO_PI * np.arange(8) / 8
    for density in (np.full(8, np.nan), np.zeros(8), -np.ones(8), np.ones(7)):
        with pytest.raises(IsfError):
            phase_noise.phase_noise_dbc(1e6, [phase_noise.Source("x", sine, points, density)], QMAX)
    with pytest.raises(IsfError):
        phase_noise.phase_noise_dbc(1e6, [], QMAX)
    with pytest.raises(IsfError):
        phase_noise.phase_noise_dbc(1e6, [phase_noise.Source("x", sine, points, np.ones(8))], 0.0)


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


def test_netlist_nodes_and_exposure(monkeypatch):
    from benches import isf as bench
    assert bench.element_nodes("XQ1 c b e vss npn13G2 Nx=4") == ["c", "b", "e", "vss"]
    assert bench.element_nodes("Cw_emit emit vss 5f") == ["emit", "vss"]
    with pytest.raises(bench.BenchError):
        bench.element_nodes("Zodd a b")

    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "isf_subckt.sp"))
    text, internal = bench.frozen_subckt("pair_core")
    assert internal == ["base_p", "emit", "base_n", "bias"]
    assert text.splitlines()[0] == ".subckt pair_core_frozen out_p out_n ib vdd vss base_p emit base_n bias"
    assert "XQ2 out_n base_n emit vss npn13G2 Nx=4" in [" ".join(line.split()) for line in text.splitlines()]
    with pytest.raises(bench.BenchError, match="not found"):
        bench.frozen_subckt("missing_core")


def test_noise_tables_refuse_garbage(tmp_path):
    from benches import isf as bench
    for name in ("isf_noise_garbled.txt", "isf_noise_short.txt"):
        with pytest.raises(bench.BenchError):
            bench.read_noise(CASES / name)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_noise(tmp_path / "noise.txt")
    (tmp_path / "noise.txt").write_text("frequency onoise\n1 2\n")
    with pytest.raises(bench.BenchError):
        bench.read_noise(tmp_path / "noise.txt")


def test_density_interpolates_in_log():
    from benches import isf as bench
    frequency = np.logspace(3, 10, 71)
    density = 1e-14 / frequency + 1e-22
    assert bench.density_at(frequency, density, 1e3) == pytest.approx(density[0])
    assert bench.density_at(frequency, density, 3.3e5) == pytest.approx(1e-14 / 3.3e5 + 1e-22, rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.density_at(frequency, density, 2e10)


def test_settling_counts_cycles_to_the_band():
    from benches import isf as bench
    offsets = np.concatenate([np.zeros(5), 1.0 - np.exp(-np.arange(20) / 2.0)])
    cycles = bench.settle_cycles(offsets, 5, 25, fraction=0.02)
    assert cycles == int(np.ceil(2.0 * np.log(1.0 / 0.02)))
    assert bench.settle_cycles(-offsets, 5, 25, fraction=0.02) == cycles


def test_worst_stress_in_both_orders():
    from benches import isf as bench
    levels = {"c1": np.array([2.5, 1.8]), "b1": np.array([1.9, 2.0]), "e1": np.array([1.0, 1.1]),
              "c2": np.array([3.0, 2.6]), "b2": np.array([1.5, 1.6]), "e2": np.array([1.7, 0.8])}
    devices = [("c1", "b1", "e1"), ("c2", "b2", "e2")]
    for order in (devices, devices[::-1]):
        worst = bench.worst_stress(levels, order)
        assert worst["vbc_fwd_max_v"] == pytest.approx(0.2)
        assert worst["vcb_max_v"] == pytest.approx(1.5)
        assert worst["vbe_rev_max_v"] == pytest.approx(0.2)


def test_trim_choice_in_both_orders():
    from benches import isf as bench
    rows = {2: {"gamma_rms": 0.70, "c0": 0.01}, 5: {"gamma_rms": 0.68, "c0": 0.20},
            6: {"gamma_rms": 0.72, "c0": -0.01}, 3: {"gamma_rms": 0.69, "c0": -0.02}}
    assert bench.choose_trim(rows) == 3
    assert bench.choose_trim(dict(reversed(list(rows.items())))) == 3
    assert bench.choose_trim(rows, c0_limit=0.5) == 5
    with pytest.raises(bench.BenchError):
        bench.choose_trim(rows, c0_limit=0.001)


def test_flicker_coefficient_from_the_excess():
    from benches import isf as bench
    frequency = np.logspace(3, 10, 71)
    assert bench.flicker_coefficient(frequency, 4e-18 / frequency + 1e-22) == pytest.approx(4e-18, rel=0.01)
    assert bench.flicker_coefficient(frequency, np.full(71, 1e-22)) == 0.0


def test_window_mean_and_settled_amplitude():
    from benches import isf as bench
    time = np.linspace(0.0, 10.0, 10001)
    assert bench.window_mean(time, 3.0 + np.sin(TWO_PI * time), 2.0, 7.0) == pytest.approx(3.0, abs=1e-6)
    assert bench.window_mean(time, time, 2.0, 4.0) == pytest.approx(3.0)
    with pytest.raises(bench.BenchError):
        bench.window_mean(time, time, 20.0, 30.0)

    # A swing of 2 V, with a bump after each kick that the settle time leaves out
    kicks = np.array([3.0, 6.0, 9.0])
    bump = np.zeros_like(time)
    for kick in kicks:
        bump += np.where((time > kick) & (time < kick + 1.0), 0.5, 0.0)
    signal = (2.0 + bump) * np.sin(TWO_PI * time)
    assert bench.settled_amplitude(time, signal, kicks, settle=1.2) == pytest.approx(2.0, rel=1e-4)
    assert bench.settled_amplitude(time, signal, kicks, settle=0.2) > 2.1
    with pytest.raises(bench.BenchError):
        bench.settled_amplitude(time, signal, kicks, settle=3.5)


def test_kick_settling_ignores_drift():
    from benches import isf as bench
    cycles = np.arange(60.0)
    kicks = np.array([12.5, 24.5, 36.5])
    drift = cycles * (1.0 + 1e-5 * cycles / 60.0)
    step = np.zeros_like(cycles)
    for kick in kicks:
        later = cycles > kick
        step[later] += 0.01 * (1.0 - np.exp(-(cycles[later] - kick) / 1.4))

    # exp(-4.5 / 1.4) is 4% and exp(-5.5 / 1.4) is 2%, less the 0.4% tail in the final value
    expected = 5
    for sign in (1.0, -1.0):
        assert bench.kick_settling(drift + sign * step, kicks, settle=8.0, floor=0.0) == expected
    with pytest.raises(bench.BenchError):
        bench.kick_settling(drift + step, np.array([12.5, 13.5]), settle=8.0, floor=0.0)


def test_tail_gain_sign_and_scale():
    from benches import isf as bench
    time = np.linspace(0.0, 40e-9, 40001)

    def run(frequency, current):
        return {"time": time, "tank_p": 0.3 * np.sin(TWO_PI * frequency * time),
                "tank_n": -0.3 * np.sin(TWO_PI * frequency * time), "i(vsense_ct)": np.full_like(time, current)}

    base, stepped = run(5.0e9, 4.0e-3), run(4.99e9, 4.4e-3)
    gain, step = bench.tail_gain((5e-9, 35e-9), base, stepped)
    assert step == pytest.approx(0.4e-3)
    assert gain == pytest.approx(-10e6 / 0.4e-3, rel=1e-4)
    gain, step = bench.tail_gain((5e-9, 35e-9), stepped, base)
    assert gain == pytest.approx(-10e6 / 0.4e-3, rel=1e-4)
    assert step == pytest.approx(-0.4e-3)
    with pytest.raises(bench.BenchError, match="only"):
        bench.tail_gain((5e-9, 35e-9), base, run(4.99e9, 4.0e-3))
    with pytest.raises(bench.BenchError, match="cycles"):
        bench.tail_gain((5e-9, 6e-9), base, stepped)
