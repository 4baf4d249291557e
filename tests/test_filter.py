# ============================================================================
# test_filter.py    phase margin arithmetic and filter readers
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from benches import filter as bench
from benches.measure import MeasureError
from model import margin as loop_margin
from model.margin import MarginError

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
    f_c, pm = loop_margin.margin(f, z, ICP, KVCO, DIVISION, DELAY)
    f_expected, pm_expected = known_answer()
    assert f_c == pytest.approx(f_expected, rel=1e-3)
    assert pm == pytest.approx(pm_expected, abs=0.02)


def test_margin_on_the_bench_grid():
    f, z = simple_loop(bench.POINTS_DEC)
    f_c, pm = loop_margin.margin(f, z, ICP, KVCO, DIVISION, DELAY)
    f_expected, pm_expected = known_answer()
    assert f_c == pytest.approx(f_expected, rel=5e-3)
    assert pm == pytest.approx(pm_expected, abs=0.1)


def test_known_answer_tells_gain_and_delay_errors_apart():
    _, pm_expected = known_answer()
    f, z = simple_loop(200)
    doubled = loop_margin.margin(f, z, 2 * ICP, KVCO, DIVISION, DELAY)[1]
    advanced = loop_margin.margin(f, z, ICP, KVCO, DIVISION, 0.0)[1]
    assert abs(doubled - pm_expected) > 1.0
    assert abs(advanced - pm_expected) > 1.0
    assert abs(known_answer(delay=-DELAY)[1] - pm_expected) > 2.0
    assert doubled == pytest.approx(known_answer(icp=2 * ICP)[1], abs=0.02)


def test_margin_of_a_third_order_filter_falls_with_the_ripple_pole():
    f = np.logspace(4, 8, 161)
    light = bench.third_order(f, 12e3, 70e-12, 2e-12, 10e3, 0.7e-12)
    heavy = bench.third_order(f, 12e3, 70e-12, 4e-12, 10e3, 0.7e-12)
    pm_light = loop_margin.margin(f, light, ICP, KVCO, DIVISION, DELAY)[1]
    pm_heavy = loop_margin.margin(f, heavy, ICP, KVCO, DIVISION, DELAY)[1]
    assert 40 < pm_heavy < pm_light < 75


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

def test_least_margin_in_both_orders():
    low = {"pm": 49.4, "vtune": 0.73, "division": 40.32}
    high = {"pm": 55.2, "vtune": 1.88, "division": 38.4}
    assert loop_margin.least_margin([low, high]) is low
    assert loop_margin.least_margin([high, low]) is low
    assert loop_margin.least_margin([high, low, high])["vtune"] == 0.73


def test_least_margin_refuses_empty_or_missing():
    with pytest.raises(MarginError):
        loop_margin.least_margin([])
    with pytest.raises(MarginError):
        loop_margin.least_margin([{"pm": 50.0}, {"pm": float("nan")}])
    with pytest.raises(MarginError):
        loop_margin.least_margin([{"cross": 1e6}])


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_margin_refuses_garbled_impedance():
    f, z = simple_loop(40)
    broken = z.copy()
    broken[50] = np.nan
    with pytest.raises(MarginError):
        loop_margin.margin(f, broken, ICP, KVCO, DIVISION, DELAY)
    with pytest.raises(MarginError):
        loop_margin.margin(f, z[:-3], ICP, KVCO, DIVISION, DELAY)
    with pytest.raises(MarginError):
        loop_margin.margin(f, ["1+2j", "x"] * (f.size // 2) + ["0"], ICP, KVCO, DIVISION, DELAY)
    with pytest.raises(MarginError):
        loop_margin.margin(f[::-1], z, ICP, KVCO, DIVISION, DELAY)


def test_margin_refuses_bad_loop_parameters():
    f, z = simple_loop(40)
    with pytest.raises(MarginError):
        loop_margin.margin(f, z, 0.0, KVCO, DIVISION, DELAY)
    with pytest.raises(MarginError):
        loop_margin.margin(f, z, ICP, -KVCO, DIVISION, DELAY)
    with pytest.raises(MarginError):
        loop_margin.margin(f, z, ICP, KVCO, DIVISION, delay=-1e-9)


def test_margin_needs_one_crossing():
    f, z = simple_loop(40)
    with pytest.raises(MarginError):
        loop_margin.margin(f, z, 1e-12, KVCO, DIVISION, DELAY)
    with pytest.raises(MarginError):
        loop_margin.margin(f, z, 1e6, KVCO, DIVISION, DELAY)
    notch = z * (1 + 50 * np.exp(-((np.log10(f) - 6.6) / 0.05) ** 2))
    with pytest.raises(MarginError):
        loop_margin.margin(f, notch, ICP, KVCO, DIVISION, DELAY)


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


def static_records(up, down, low=0.3, high=2.2):
    """Static records of the pump held up and held down, as the pump bench
    reads them: output voltage, current into the filter, forced current."""
    volts = np.arange(low, high + 1e-9, 0.025)
    return [np.column_stack([volts, amps(volts), -amps(volts)]) for amps in (up, down)]


def test_pump_currents_at_each_vtune():
    vtunes = np.linspace(0.5, 2.0, 7)
    up, down = bench.pump_currents(*static_records(lambda v: 440e-6 + 10e-6 * (v - 1), lambda v: -(430e-6 + 0 * v)),
                                   vtunes)
    assert up == pytest.approx(440e-6 + 10e-6 * (vtunes - 1), rel=1e-9)
    assert down == pytest.approx(np.full(7, 430e-6), rel=1e-9)


def test_pump_currents_refuse_swapped_sign_short_sweep_and_garbled_record():
    vtunes = np.linspace(0.5, 2.0, 7)
    with pytest.raises(MeasureError):
        bench.pump_currents(*static_records(lambda v: -440e-6 + 0 * v, lambda v: 440e-6 + 0 * v), vtunes)
    with pytest.raises(MeasureError):
        bench.pump_currents(*static_records(lambda v: 440e-6 + 0 * v, lambda v: -440e-6 + 0 * v, high=1.8), vtunes)
    up, down = static_records(lambda v: 440e-6 + 0 * v, lambda v: -440e-6 + 0 * v)
    down[3, 1] = np.nan
    with pytest.raises(MeasureError):
        bench.pump_currents(up, down, vtunes)
    with pytest.raises(MeasureError):
        bench.pump_currents(up, down[:, :1], vtunes)


# ----------------------------------------------------------------------------
# Oscillator lag
# ----------------------------------------------------------------------------

def lag_known_answer(share, tau, delay=DELAY):
    """Crossover and margin of the second-order loop with K_vco scaled by
    1 - a + a / (1 + s tau), by bisection on |G| = 1."""
    gain = ICP * KVCO / DIVISION

    def loop(omega):
        s = 1j * omega
        lag = 1 - share + share / (1 + s * tau)
        return gain * (R_ZERO + 1 / (s * C_ZERO)) * lag / s * np.exp(-s * delay)

    low, high = 2 * np.pi * 1e4, 2 * np.pi * 1e8
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    omega = np.sqrt(low * high)
    return omega / (2 * np.pi), 180.0 + np.degrees(np.angle(loop(omega)))


def third_order_loop():
    f = np.logspace(4, 8, 4 * bench.POINTS_DEC + 1)
    return f, bench.third_order(f, 12e3, 70e-12, 2e-12, 10e3, 0.6e-12)


def test_lag_margin_without_lag_is_the_margin():
    f, z = third_order_loop()
    cross, pm = loop_margin.margin(f, z, ICP, KVCO, DIVISION, DELAY)
    lag_cross, lag_pm, tau = loop_margin.lag_margin(f, z, ICP, KVCO, DIVISION, 0.0, DELAY)
    assert (lag_cross, lag_pm) == (cross, pm)
    assert tau in loop_margin.LAG_TAUS


def test_lag_margin_matches_known_answer_at_one_tau():
    f, z = simple_loop(400)
    for share, tau in ((0.13, 150e-9), (0.13, 10e-9), (0.3, 1e-6)):
        cross, pm, found = loop_margin.lag_margin(f, z, ICP, KVCO, DIVISION, share, DELAY, [tau])
        f_expected, pm_expected = lag_known_answer(share, tau)
        assert found == tau
        assert cross == pytest.approx(f_expected, rel=1e-3)
        assert pm == pytest.approx(pm_expected, abs=0.02)


def test_lag_lowers_the_margin_of_a_type_two_loop_near_its_peak():
    f, z = third_order_loop()
    scales = np.linspace(0.4, 1.2, 81)
    icp = ICP * max(scales, key=lambda scale: loop_margin.margin(f, z, ICP * scale, KVCO, DIVISION, DELAY)[1])
    pm = loop_margin.margin(f, z, icp, KVCO, DIVISION, DELAY)[1]
    for share in (0.02, 0.13, 0.3):
        at_each = [loop_margin.lag_margin(f, z, icp, KVCO, DIVISION, share, DELAY, [tau])[1] for tau in loop_margin.LAG_TAUS]
        assert max(at_each) < pm
        _, least, tau = loop_margin.lag_margin(f, z, icp, KVCO, DIVISION, share, DELAY)
        assert least == min(at_each)
        assert at_each[list(loop_margin.LAG_TAUS).index(tau)] == least
        # the worst pole sits near the crossover, not at an end of the grid
        assert loop_margin.LAG_TAUS[0] < tau < loop_margin.LAG_TAUS[-1]


def test_more_lag_gives_less_margin():
    f, z = third_order_loop()
    margins = [loop_margin.lag_margin(f, z, ICP, KVCO, DIVISION, share, DELAY)[1] for share in (0.0, 0.05, 0.13, 0.3)]
    assert margins == sorted(margins, reverse=True)
    assert margins[0] - margins[2] > 1.0


def test_lag_refuses_garbled_or_out_of_range_share():
    f, z = third_order_loop()
    for share in (-0.01, 1.0, 1.3, float("nan"), float("inf"), "x", None):
        with pytest.raises(MarginError):
            loop_margin.lag_margin(f, z, ICP, KVCO, DIVISION, share, DELAY)
    with pytest.raises(MarginError):
        loop_margin.lag_share("0.1.2")
    assert loop_margin.lag_share("0.125") == 0.125


def test_lag_refuses_bad_time_constants():
    f, z = third_order_loop()
    for taus in ([], [0.0], [-1e-9], [np.nan], [[1e-9, 2e-9]]):
        with pytest.raises(MarginError):
            loop_margin.lag_margin(f, z, ICP, KVCO, DIVISION, 0.13, DELAY, taus)


# ----------------------------------------------------------------------------
# Band placement
# ----------------------------------------------------------------------------

def bank(code, top=5.40e9, step=0.0142, var=0.023):
    return top / np.sqrt(1 + step * code + var)


def counted(frequency):
    calls = []

    def measure(code):
        calls.append(code)
        return frequency(code)
    return measure, calls


def test_place_band_on_an_exact_guess():
    for code in (9, 17):
        for offset, points in ((0.001, 1), (-0.001, 1), (0.002, 2), (-0.0025, 2)):
            target = bank(code) * (1 + offset)
            measure, calls = counted(bank)
            found, measured = bench.place_band(target, bank, measure)
            assert found == code
            assert len(calls) == points and len(set(calls)) == points
            assert measured == {c: bank(c) for c in calls}


def test_place_band_moves_from_a_wrong_guess():
    # the bank runs 2.5% above its guess, about four band steps
    def fast(code):
        return 1.025 * bank(code)

    for target in (4.8e9, 4.92e9, 5.04e9):
        measure, calls = counted(fast)
        code, _ = bench.place_band(target, bank, measure)
        assert code == min(range(32), key=lambda c: abs(fast(c) - target))
        assert len(calls) <= 4


def test_place_band_takes_the_nearest_when_the_steps_are_uneven():
    # bits 3 and 4 half again as large as the guess
    def uneven(code):
        return bank(code + 0.5 * (code & 8) / 8 * 4 + 0.5 * (code & 16) / 16 * 8)

    for target in np.linspace(4.75e9, 5.1e9, 15):
        code, _ = bench.place_band(target, bank, uneven)
        assert code == min(range(32), key=lambda c: abs(uneven(c) - target))


def test_place_band_stops_at_the_end_of_the_bank():
    code, _ = bench.place_band(1.002 * bank(0), bank, bank)
    assert code == 0
    code, _ = bench.place_band(0.998 * bank(31), bank, bank)
    assert code == 31
    with pytest.raises(MeasureError):
        bench.place_band(6e9, bank, bank)
    with pytest.raises(MeasureError):
        bench.place_band(4e9, bank, bank)


def test_place_band_fails_when_it_cannot_settle():
    with pytest.raises(MeasureError):
        bench.place_band(4.92e9, bank, lambda code: bank(31 - code))
    with pytest.raises(MeasureError):
        bench.place_band(4.92e9, bank, lambda code: 1.3 * bank(code))
    with pytest.raises(MeasureError):
        bench.place_band(4.92e9, bank, lambda code: 1.01 * bank(code), tries=1)
    with pytest.raises(MeasureError):
        bench.place_band(4.92e9, bank, lambda code: float("nan"))
    with pytest.raises(MeasureError):
        bench.place_band(4.92e9, bank, lambda code: -bank(code))
