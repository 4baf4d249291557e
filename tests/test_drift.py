# ============================================================================
# test_drift.py    drift bench measures on known values
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from benches import drift, spice
from benches.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Deck conditions
# ----------------------------------------------------------------------------

HEADER = "* typ\n.option reltol=1e-4\n.temp 27\n.param vdd=2.5\n.param vddl=1.2\n"


def test_conditioned_replaces_temperature_and_supplies():
    deck = drift.conditioned(HEADER + "Vdd vdd 0 {vdd}\n", -40, 2.375, 1.14)
    assert ".temp -40\n" in deck
    assert ".param vdd=2.375\n" in deck
    assert ".param vddl=1.14\n" in deck
    assert ".temp 27" not in deck and "vdd=2.5" not in deck


def test_conditioned_fails_without_or_with_two_temperature_lines():
    with pytest.raises(spice.SimulationError):
        drift.conditioned(HEADER.replace(".temp 27\n", ""), 125, 2.625, 1.26)
    with pytest.raises(spice.SimulationError):
        drift.conditioned(HEADER + ".temp 50\n", 125, 2.625, 1.26)


def test_vddl_follows_vdd():
    assert drift.vddl_for(2.375) == pytest.approx(1.14)
    assert drift.vddl_for(2.625) == pytest.approx(1.26)


# ----------------------------------------------------------------------------
# C2 and pump current
# ----------------------------------------------------------------------------

def test_c2_geometry_from_the_filter():
    text = drift.netlist_text("loop_filter")
    width, length = drift.c2_geometry(text)
    assert width == pytest.approx(38.25e-6)
    assert length == pytest.approx(38.25e-6)


def test_c2_geometry_fails_on_a_garbled_filter():
    garbled = (CASES / "drift_filter_garbled.sp").read_text()
    with pytest.raises(spice.SimulationError):
        drift.c2_geometry(garbled)
    with pytest.raises(spice.SimulationError):
        drift.c2_geometry("* no subcircuit here\n")


def test_pump_readings_need_every_point():
    text = "up_0 = 4.4e-4\nup_1 = 4.5e-4\nup_2 = 4.6e-4\ndn_0 = -4.3e-4\ndn_1 = -4.4e-4\ndn_2 = -4.45e-4\n"
    found = drift.pump_readings(text, 2.5)
    assert found["up"] == pytest.approx([4.4e-4, 4.5e-4, 4.6e-4])
    assert found["dn"][2] == pytest.approx(-4.45e-4)
    with pytest.raises(MeasureError):
        drift.pump_readings(text.replace("dn_1 = -4.4e-4\n", ""), 2.5)


def test_pump_current_takes_the_largest_of_either_direction():
    assert drift.pump_current([4.4e-4, 4.6e-4], [-4.3e-4, -4.5e-4]) == pytest.approx(4.6e-4)
    assert drift.pump_current([4.4e-4, 4.5e-4], [-4.3e-4, -4.7e-4]) == pytest.approx(4.7e-4)


def test_pump_current_fails_on_a_wrong_sign_or_a_gap():
    with pytest.raises(MeasureError):
        drift.pump_current([4.4e-4, 4.6e-4], [4.3e-4, 4.5e-4])
    with pytest.raises(MeasureError):
        drift.pump_current([4.4e-4, np.nan], [-4.3e-4, -4.5e-4])
    with pytest.raises(MeasureError):
        drift.pump_current([], [-4.3e-4])


# ----------------------------------------------------------------------------
# Kick and windows
# ----------------------------------------------------------------------------

def test_kick_known_answer():
    # 2 T_in of 416.7 ps at 0.44 mA on 2.0 pF is 0.1833 V
    assert drift.kick_volts(0.44e-3, 2.0e-12) == pytest.approx(0.18333, rel=1e-4)
    assert drift.kick_volts(0.44e-3, 2.0e-12, f_vco=5.04e9) == pytest.approx(0.17460, rel=1e-4)


def test_kick_fails_on_a_bad_input():
    for current, capacitance in ((-0.44e-3, 2e-12), (0.44e-3, 0.0), (np.nan, 2e-12)):
        with pytest.raises(MeasureError):
            drift.kick_volts(current, capacitance)


def test_lock_window_known_answer_and_failure():
    assert drift.lock_window(2.5, 0.18) == pytest.approx((0.68, 1.82))
    with pytest.raises(MeasureError):
        drift.lock_window(2.5, -0.1)
    with pytest.raises(MeasureError):
        drift.lock_window(1.2, 0.2)


def test_windows_take_the_largest_kick_and_the_widest_acceptance():
    cold = {"kick": 0.15, "accept_low": 0.75, "accept_high": 1.70}
    hot = {"kick": 0.17, "accept_low": 0.73, "accept_high": 1.68}
    for order in ((cold, hot), (hot, cold)):
        measured = {2.5: {-40.0: order[0], 125.0: order[1]}}
        window = drift.windows_from(measured)[2.5]
        assert window["kick"] == pytest.approx(0.17)
        assert (window["lock_low"], window["lock_high"]) == pytest.approx((0.67, 1.83))
        assert (window["accept_low"], window["accept_high"]) == pytest.approx((0.73, 1.70))


def comparator(vtune, rise_at, fall_at, rising_first, vddl=1.2):
    """A flag that rises where vtune crosses rise_at on one ramp direction."""
    flag = np.zeros_like(vtune)
    state = False
    for index in range(1, vtune.size):
        going_up = vtune[index] > vtune[index - 1]
        if not state and going_up == rising_first and \
                (vtune[index] >= rise_at if going_up else vtune[index] <= rise_at):
            state = True
        elif state and going_up != rising_first and \
                (vtune[index] <= fall_at if rising_first else vtune[index] >= fall_at):
            state = False
        flag[index] = vddl if state else 0.0
    return flag


def test_monitor_thresholds_known_answer():
    vdd = 2.5
    points = drift.monitor_ramp(vdd)
    time_axis = np.linspace(0, points[-1][0], 20001)
    vtune = np.interp(time_axis, [p[0] for p in points], [p[1] for p in points])
    high = comparator(vtune, 1.72, 1.67, rising_first=True)
    low = comparator(vtune, 0.78, 0.83, rising_first=False)
    found = drift.monitor_thresholds(time_axis, vtune, high, low, 1.2)
    assert found == pytest.approx((0.78, 1.72), abs=2e-3)


def test_monitor_thresholds_fail_without_an_edge_or_upside_down():
    time_axis = np.linspace(0, 1, 101)
    vtune = np.linspace(1.25, 2.0, 101)
    never = np.zeros(101)
    with pytest.raises(MeasureError):
        drift.monitor_thresholds(time_axis, vtune, never, never, 1.2)
    edge = np.where(time_axis > 0.5, 1.2, 0.0)
    with pytest.raises(MeasureError):
        drift.monitor_thresholds(time_axis, vtune, edge, edge, 1.2)


# ----------------------------------------------------------------------------
# Code, band step and drift
# ----------------------------------------------------------------------------

def test_fixed_code_nearest_the_target_in_both_orders():
    assert drift.fixed_code({12: 4.944e9, 13: 4.916e9, 14: 4.887e9}) == 13
    assert drift.fixed_code({14: 4.887e9, 13: 4.930e9, 12: 4.944e9}) == 13
    with pytest.raises(MeasureError):
        drift.fixed_code({})


def test_band_step_takes_the_larger_neighbour_in_both_orders():
    below, above = 4.92e9 * (1 - 5000e-6), 4.92e9 * (1 + 6000e-6)
    assert drift.band_step_ppm({6: 4.92e9, 7: below, 5: above}, 6) == pytest.approx(6000)
    assert drift.band_step_ppm({6: 4.92e9, 5: below, 7: above}, 6) == pytest.approx(6000)
    with pytest.raises(MeasureError):
        drift.band_step_ppm({6: 4.92e9}, 6)
    with pytest.raises(MeasureError):
        drift.band_step_ppm({6: np.nan, 7: below}, 6)


def test_drift_known_answer_both_signs():
    falling = {-40.0: 4.90e9, 27.0: 4.88e9, 125.0: 4.87e9}
    up, down = drift.drift_ppm(falling)
    assert down == pytest.approx(30e6 / 4.90e9 * 1e6)
    assert up == pytest.approx(30e6 / 4.87e9 * 1e6)


def test_drift_takes_a_peak_in_the_middle():
    peak = {-40.0: 4.90e9, 27.0: 4.92e9, 125.0: 4.89e9}
    up, down = drift.drift_ppm(peak)
    assert up == pytest.approx(30e6 / 4.89e9 * 1e6)
    assert down == pytest.approx(30e6 / 4.92e9 * 1e6)
    assert drift.drift_ppm(dict(reversed(list(peak.items())))) == pytest.approx((up, down))


def test_drift_fails_on_too_few_or_garbled_points():
    with pytest.raises(MeasureError):
        drift.drift_ppm({27.0: 4.9e9})
    with pytest.raises(MeasureError):
        drift.drift_ppm({27.0: 4.9e9, 125.0: np.nan})
    with pytest.raises(MeasureError):
        drift.drift_ppm({27.0: 4.9e9, 125.0: -4.9e9})


def test_span_and_tuning_left_known_answers():
    assert drift.span_ppm(4.90e9, 4.95e9) == pytest.approx(50e6 / 4.925e9 * 1e6)
    with pytest.raises(MeasureError):
        drift.span_ppm(4.95e9, 4.90e9)
    assert drift.left_ppm(4.90e9, 4.89e9) == pytest.approx(10e6 / 4.90e9 * 1e6)
    assert drift.left_ppm(4.89e9, 4.90e9) == pytest.approx(-10e6 / 4.89e9 * 1e6)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

WINDOW = {"lock_low": 0.7, "accept_low": 0.8, "accept_high": 1.6, "lock_high": 1.7}


def linear_table(f_at_07, gain_ppm_per_v, fall_ppm):
    """{temperature: {vtune: Hz}} on a line in vtune, falling with temperature."""
    table = {}
    for temperature, share in ((-40.0, 0.0), (27.0, 0.5), (125.0, 1.0)):
        base = f_at_07 * (1 - share * fall_ppm * 1e-6)
        table[temperature] = {v: base * (1 + gain_ppm_per_v * 1e-6 * (v - 0.7)) for v in WINDOW.values()}
    return table


def test_figures_known_answer():
    table = {2.5: linear_table(4.9e9, 10000, 1000)}
    out = drift.figures(table, {2.5: WINDOW}, 5000.0)
    assert out["down_ppm"] == pytest.approx(1000, rel=2e-3)
    assert out["up_ppm"] == pytest.approx(1000, rel=2e-3)
    assert out["span_ppm"] == pytest.approx(10000, rel=1e-2)
    assert out["span_margin_ppm"] == pytest.approx(out["span_ppm"] - 5000 - 2 * out["fixed_code_ppm"])
    # 0.1 V of tuning left each side at 10,000 ppm/V, less 1000 ppm of drift
    assert out["left_margin_ppm"] == pytest.approx(0.0, abs=15)


def test_figures_take_the_worse_supply_in_both_orders():
    small = linear_table(4.9e9, 10000, 3000)
    large = linear_table(4.9e9, 10000, 500)
    for order in ((small, large), (large, small)):
        table = {2.375: order[0], 2.625: order[1]}
        out = drift.figures(table, {2.375: WINDOW, 2.625: WINDOW}, 5000.0)
        assert out["fixed_code_ppm"] == pytest.approx(3000, rel=5e-3)
        assert out["left_margin_ppm"] == pytest.approx(1000 - 3000, abs=30)


def test_figures_fail_on_a_missing_point():
    table = {2.5: linear_table(4.9e9, 10000, 1000)}
    del table[2.5][125.0][0.8]
    with pytest.raises(MeasureError):
        drift.figures(table, {2.5: WINDOW}, 5000.0)
    with pytest.raises(MeasureError):
        drift.figures({}, {2.5: WINDOW}, 5000.0)


# ----------------------------------------------------------------------------
# Inputs that must stop the bench
# ----------------------------------------------------------------------------

def test_netlist_text_fails_on_a_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(spice.SimulationError):
        drift.netlist_text("loop_filter")


def test_unknown_corner_stops_the_bench():
    with pytest.raises(spice.SimulationError):
        spice.corner("nowhere")


def test_pump_deck_holds_every_point_at_its_own_temperature(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    deck = drift.pump_deck(spice.corner("typ"), 125.0, 2.375)
    assert ".temp 125\n" in deck and ".param vdd=2.375\n" in deck
    assert deck.count("tran ") == 2 * len(drift.pump_levels(2.375))
    assert "alter Vforce dc = 0.5000" in deck and "alter Vforce dc = 1.8750" in deck
