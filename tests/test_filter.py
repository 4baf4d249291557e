# ============================================================================
# test_filter.py    phase margin and filter bench readers
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from benches import filter as bench
from benches.measure import MeasureError

CASES = Path(__file__).parent / "cases"

ICP = 0.44e-3
KVCO = 65e6
DIVISION = 39.0
R_ZERO = 12e3
C_ZERO = 20e-12
DELAY = 4e-9


# ----------------------------------------------------------------------------
# Second-order loop with a known answer
# ----------------------------------------------------------------------------

def simple_loop(points_dec):
    f = np.logspace(4, 8, 4 * points_dec + 1)
    z = R_ZERO + 1 / (2j * np.pi * f * C_ZERO)
    return f, z


def known_answer(icp=ICP, delay=DELAY):
    """Crossover and margin of icp (R + 1/sC) kvco / (s N) exp(-s delay).

    |G| = 1 is a quadratic in w^2, and the phase is that of the zero less
    the delay."""
    gain = icp * KVCO / DIVISION
    a, b, c = C_ZERO ** 2, -(gain * R_ZERO * C_ZERO) ** 2, -gain ** 2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = np.degrees(np.arctan(omega * R_ZERO * C_ZERO) - omega * delay)
    return omega / (2 * np.pi), pm


def test_margin_matches_known_answer():
    f, z = simple_loop(200)
    f_c, pm = bench.margin(f, z, ICP, KVCO, DIVISION, DELAY)
    f_expected, pm_expected = known_answer()
    assert f_c == pytest.approx(f_expected, rel=1e-3)
    assert pm == pytest.approx(pm_expected, abs=0.02)


def test_margin_on_the_bench_grid():
    f, z = simple_loop(bench.POINTS_DEC)
    f_c, pm = bench.margin(f, z, ICP, KVCO, DIVISION, DELAY)
    f_expected, pm_expected = known_answer()
    assert f_c == pytest.approx(f_expected, rel=5e-3)
    assert pm == pytest.approx(pm_expected, abs=0.1)


def test_known_answer_tells_gain_and_delay_errors_apart():
    _, pm_expected = known_answer()
    f, z = simple_loop(200)
    doubled = bench.margin(f, z, 2 * ICP, KVCO, DIVISION, DELAY)[1]
    advanced = bench.margin(f, z, ICP, KVCO, DIVISION, 0.0)[1]
    assert abs(doubled - pm_expected) > 1.0
    assert abs(advanced - pm_expected) > 1.0
    assert abs(known_answer(delay=-DELAY)[1] - pm_expected) > 2.0
    assert doubled == pytest.approx(known_answer(icp=2 * ICP)[1], abs=0.02)


def test_margin_of_a_third_order_filter_falls_with_the_ripple_pole():
    f = np.logspace(4, 8, 161)
    light = bench.third_order(f, 12e3, 70e-12, 2e-12, 10e3, 0.7e-12)
    heavy = bench.third_order(f, 12e3, 70e-12, 4e-12, 10e3, 0.7e-12)
    pm_light = bench.margin(f, light, ICP, KVCO, DIVISION)[1]
    pm_heavy = bench.margin(f, heavy, ICP, KVCO, DIVISION)[1]
    assert 40 < pm_heavy < pm_light < 75


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

def test_least_margin_in_both_orders():
    low = {"pm": 49.4, "vtune": 0.73, "division": 40.32}
    high = {"pm": 55.2, "vtune": 1.88, "division": 38.4}
    assert bench.least_margin([low, high]) is low
    assert bench.least_margin([high, low]) is low
    assert bench.least_margin([high, low, high])["vtune"] == 0.73


def test_least_margin_refuses_empty_or_missing():
    with pytest.raises(MeasureError):
        bench.least_margin([])
    with pytest.raises(MeasureError):
        bench.least_margin([{"pm": 50.0}, {"pm": float("nan")}])
    with pytest.raises(MeasureError):
        bench.least_margin([{"cross": 1e6}])


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_margin_refuses_garbled_impedance():
    f, z = simple_loop(40)
    broken = z.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        bench.margin(f, broken, ICP, KVCO, DIVISION)
    with pytest.raises(MeasureError):
        bench.margin(f, z[:-3], ICP, KVCO, DIVISION)
    with pytest.raises(MeasureError):
        bench.margin(f, ["1+2j", "x"] * (f.size // 2) + ["0"], ICP, KVCO, DIVISION)
    with pytest.raises(MeasureError):
        bench.margin(f[::-1], z, ICP, KVCO, DIVISION)


def test_margin_refuses_bad_loop_parameters():
    f, z = simple_loop(40)
    with pytest.raises(MeasureError):
        bench.margin(f, z, 0.0, KVCO, DIVISION)
    with pytest.raises(MeasureError):
        bench.margin(f, z, ICP, -KVCO, DIVISION)
    with pytest.raises(MeasureError):
        bench.margin(f, z, ICP, KVCO, DIVISION, delay=-1e-9)


def test_margin_needs_one_crossing():
    f, z = simple_loop(40)
    with pytest.raises(MeasureError):
        bench.margin(f, z, 1e-12, KVCO, DIVISION)
    with pytest.raises(MeasureError):
        bench.margin(f, z, 1e6, KVCO, DIVISION)
    notch = z * (1 + 50 * np.exp(-((np.log10(f) - 6.6) / 0.05) ** 2))
    with pytest.raises(MeasureError):
        bench.margin(f, notch, ICP, KVCO, DIVISION)


def test_ac_reader_refuses_garbled_file():
    with pytest.raises(MeasureError):
        bench.read_ac(CASES / "filter_ac_garbled.txt", 3)


def test_ac_reader_reads_and_checks_columns(tmp_path):
    f = np.logspace(4, 8, 12)
    rows = np.column_stack([f, 1 / f, -2 / f, f, 3 + 0 * f, -1 + 0 * f])
    good = tmp_path / "good.txt"
    np.savetxt(good, rows)
    freq, (first, second) = bench.read_ac(good, 2)
    assert np.allclose(freq, f)
    assert first[3] == pytest.approx((1 - 2j) / f[3])
    assert second[0] == pytest.approx(3 - 1j)
    with pytest.raises(MeasureError):
        bench.read_ac(good, 3)
    rows[4, 3] *= 1.01
    skewed = tmp_path / "skewed.txt"
    np.savetxt(skewed, rows)
    with pytest.raises(MeasureError):
        bench.read_ac(skewed, 2)
    with pytest.raises(MeasureError):
        bench.read_ac(tmp_path / "missing.txt", 2)


# ----------------------------------------------------------------------------
# Oscillator gain and pump current
# ----------------------------------------------------------------------------

def test_oscillator_gain_of_a_known_curve():
    volts = np.linspace(0.5, 2.0, 7)
    freqs = 4.8 + 0.065 * (volts - 0.5) - 0.004 * (volts - 0.5) ** 2
    gains = bench.oscillator_gains(volts, freqs)
    assert gains == pytest.approx((0.065 - 0.008 * (volts - 0.5)) * 1e9, rel=1e-9)


def test_oscillator_gain_refuses_bad_curves():
    volts = np.linspace(0.5, 2.0, 7)
    with pytest.raises(MeasureError):
        bench.oscillator_gains(volts, 5.0 - 0.06 * volts)
    with pytest.raises(MeasureError):
        bench.oscillator_gains(volts[::-1], 4.8 + 0.06 * volts[::-1])
    with pytest.raises(MeasureError):
        bench.oscillator_gains(volts, np.where(volts > 1, np.nan, 4.8 + 0.06 * volts))
    with pytest.raises(MeasureError):
        bench.oscillator_gains(volts[:2], [4.8, 4.9])


def write_sweeps(folder, up, down, low=0.45, high=2.05):
    volts = np.arange(low, high + 1e-9, 0.05)
    for side, amps in (("up", up(volts)), ("dn", down(volts))):
        np.savetxt(folder / f"pump_{side}.txt", np.column_stack([volts, amps]))


def test_pump_currents_at_each_vtune(tmp_path):
    write_sweeps(tmp_path, lambda v: 440e-6 + 10e-6 * (v - 1), lambda v: -(430e-6 + 0 * v))
    vtunes = np.linspace(0.5, 2.0, 7)
    up, down = bench.pump_currents(tmp_path, vtunes)
    assert up == pytest.approx(440e-6 + 10e-6 * (vtunes - 1), rel=1e-9)
    assert down == pytest.approx(np.full(7, 430e-6), rel=1e-9)


def test_pump_currents_refuse_swapped_sign_and_short_sweep(tmp_path):
    vtunes = np.linspace(0.5, 2.0, 7)
    write_sweeps(tmp_path, lambda v: -440e-6 + 0 * v, lambda v: 440e-6 + 0 * v)
    with pytest.raises(MeasureError):
        bench.pump_currents(tmp_path, vtunes)
    write_sweeps(tmp_path, lambda v: 440e-6 + 0 * v, lambda v: -440e-6 + 0 * v, high=1.8)
    with pytest.raises(MeasureError):
        bench.pump_currents(tmp_path, vtunes)
    (tmp_path / "pump_dn.txt").write_text("0.5 garbled\n")
    with pytest.raises(MeasureError):
        bench.pump_currents(tmp_path, vtunes)
