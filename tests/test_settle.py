# ============================================================================
# test_settle.py    settling run: fit, deck pieces and lock windows
# ============================================================================

import numpy as np
import pytest

from benches import settle
from benches.measure import MeasureError
from model.mash111 import mash111


def test_lag_fit_returns_the_share_and_time_constant_it_was_made_from():
    share, tau = 0.13, 95e-9
    windows = {"2ns": (1.5e-9, 2.5e-9), "50ns": (47.5e-9, 52.5e-9)}
    shares = {name: 1 - share * settle.decay_mean(tau, window) for name, window in windows.items()}
    found_share, found_tau = settle.fit_lag(shares, windows)
    assert found_share == pytest.approx(share, rel=1e-6)
    assert found_tau == pytest.approx(tau, rel=1e-6)


def test_lag_fit_refuses_shares_that_do_not_decay():
    windows = {"2ns": (1.5e-9, 2.5e-9), "50ns": (47.5e-9, 52.5e-9)}
    with pytest.raises(MeasureError):
        settle.fit_lag({"2ns": 0.95, "50ns": 0.90}, windows)


def test_preset_inverts_the_table():
    volts = [0.5, 1.0, 1.5, 2.0]
    freqs = [4.86e9, 4.89e9, 4.93e9, 4.96e9]
    vtune, slope = settle.preset(volts, freqs, 4.91e9)
    assert vtune == pytest.approx(1.25)
    assert slope == pytest.approx(80e6)
    assert settle.table_frequency(vtune, volts, freqs) == pytest.approx(4.91e9)


def test_preset_refuses_a_target_outside_the_band():
    with pytest.raises(MeasureError):
        settle.preset([0.5, 2.0], [4.86e9, 4.96e9], 5.0e9)


def test_lock_start_is_the_first_window_that_holds_to_the_end():
    assert settle.lock_start([False, True, False, True, True]) == 3
    assert settle.lock_start([True, True]) == 0
    assert settle.lock_start([True, False]) is None


def test_lock_windows_hold_on_a_clean_record():
    length, cycles = 8, 20
    counts = np.full(cycles + 1, 20)
    edges = np.arange(cycles + 1) * 2 * 20 / 4.9e9
    frequency, phase, holds = settle.lock_windows(edges, counts, np.arange(cycles), np.zeros(cycles),
                                                  length=length, phase_cycles=4, target=4.9e9)
    assert frequency.size == cycles - length + 1
    assert np.all(holds)
    assert np.allclose(frequency, 0.0)


def fit(fp=settle.F_TARGET):
    return {"fp": fp, "shift": 0.0, "volts": np.array([0.5, 1.0, 1.5, 2.0]),
            "freqs": np.array([4.86e9, 4.89e9, 4.93e9, 4.96e9]), "share": 0.13, "tau": 95e-9,
            "vdd": 2.5}


def test_edge_plan_follows_the_transistor_divider():
    edges = settle.edge_plan(fit(), 200e-9)
    twin = mash111(settle.FRAC, settle.N_INT, 64)
    assert edges["moduli"][0] == settle.N_INT
    assert list(edges["moduli"][1:20]) == list(twin[:19])
    assert np.allclose(np.diff(edges["cycles"]), 2 * edges["moduli"][:-1])
    assert edges["cycles"][-1] / settle.F_TARGET > 200e-9


def test_edge_times_at_the_preset_and_on_a_phase_record():
    cycles = np.array([10.0, 48.0, 86.0])
    assert np.allclose(settle.edge_times(cycles, 4.9e9), cycles / 4.9e9)
    time_axis = np.linspace(0, 30e-9, 3001)
    theta = 0.01e9 * time_axis
    assert np.allclose(settle.edge_times(cycles, 4.9e9, time_axis, theta), cycles / 4.91e9)


def test_table_points_carry_the_end_slopes_to_the_rails():
    volts, freqs = settle.table_points([0.5, 1.0, 2.0], [4.86e9, 4.89e9, 4.95e9], 2.5)
    assert list(volts) == [0.0, 0.5, 1.0, 2.0, 2.5]
    assert freqs[0] == pytest.approx(4.83e9)
    assert freqs[-1] == pytest.approx(4.98e9)


def test_placement_puts_the_reference_the_step_late_of_lock():
    edges = settle.edge_plan(fit(), 100e-9)
    paths = {"div": 80e-12, "ref": 20e-12}
    where = settle.placement({"vddl": 1.2}, fit(), edges, paths, 60e-12, 4)
    index = np.arange(1, 5)
    at_pin = edges["cycles"][index] / settle.F_TARGET + paths["div"]
    q = settle.measure.quantisation(edges["twin"], settle.N_MEAN, settle.T_REF / settle.N_MEAN,
                                    settle.LATENCY, index, where["centre"])
    ref_pin = (where["ref_start"] + settle.REF_EDGE / 2 + paths["ref"]
               + (index - where["first"]) * settle.T_REF)
    assert np.allclose(at_pin - ref_pin - q, 60e-12 - settle.STEP, atol=1e-15)
    assert where["enable"] > where["ref_start"]


def test_divider_output_and_comb_in_the_deck():
    edges = settle.edge_plan(fit(), 50e-9)
    text = settle.divider_lines({"vddl": 1.2}, fit(), edges, 130e-12)
    assert text.count("Bdiv") == 1 and "v(theta)" in text
    assert "Vcomb" in text and "sg13g2_buf_2" in text
    assert all(len(line) < 200 for line in text.splitlines())
