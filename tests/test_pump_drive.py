# ============================================================================
# test_pump_drive.py    switch drive delays, skews, overlap and power
# ============================================================================

import numpy as np
import pytest

from benches import pump, spice
from benches.measure import MeasureError

ENTRY = {"vdd": 2.5, "vddl": 1.2}
STEP = 1e-12
PS = 1e-12


def pulse(t, rise, fall, high):
    """Trapezoid with 20 ps edges, at mid-swing at rise and fall."""
    up = np.clip((t - rise) / 20e-12 + 0.5, 0, 1)
    down = np.clip((fall - t) / 20e-12 + 0.5, 0, 1)
    return high * np.minimum(up, down)


def centre(cycle=1):
    return pump.FIRST_EDGE + cycle * pump.PERIOD


def drive_wave(up=(0, 700, 300, 1000), dn=(20, 700, 340, 1010), extra=None):
    """A record laid out as pump.PROBES for cycle 1: each side as (PFD rise,
    PFD fall, gate on, gate off) in ps from the cycle's centre. The up gate
    cp_up_b falls to turn on and cp_dn rises."""
    t = np.arange(0, pump.FIRST_EDGE + 3 * pump.PERIOD, STEP)
    wave = np.zeros((t.size, len(pump.PROBES) + 1))
    wave[:, 0] = t
    c = centre()
    wave[:, 4] = pulse(t, c + up[0] * PS, c + up[1] * PS, ENTRY["vddl"])
    wave[:, 5] = pulse(t, c + dn[0] * PS, c + dn[1] * PS, ENTRY["vddl"])
    wave[:, 8] = ENTRY["vdd"] - pulse(t, c + up[2] * PS, c + up[3] * PS, ENTRY["vdd"])
    wave[:, 7] = pulse(t, c + dn[2] * PS, c + dn[3] * PS, ENTRY["vdd"])
    for column, values in (extra or {}).items():
        wave[:, column] = values(t)
    return wave


# ----------------------------------------------------------------------------
# Path delays and skews
# ----------------------------------------------------------------------------

def test_delays_and_skews_known():
    timing = pump.drive_timing(drive_wave(), ENTRY)
    assert timing["drive_up_on_ps"] == pytest.approx(300, abs=0.5)
    assert timing["drive_dn_on_ps"] == pytest.approx(320, abs=0.5)
    assert timing["drive_up_off_ps"] == pytest.approx(300, abs=0.5)
    assert timing["drive_dn_off_ps"] == pytest.approx(310, abs=0.5)
    assert timing["skew_on_ps"] == pytest.approx(-20, abs=0.5)
    assert timing["skew_off_ps"] == pytest.approx(-10, abs=0.5)


def test_skews_change_sign_with_the_slower_side():
    timing = pump.drive_timing(drive_wave(up=(20, 700, 340, 1010), dn=(0, 700, 300, 1000)), ENTRY)
    assert timing["skew_on_ps"] == pytest.approx(20, abs=0.5)
    assert timing["skew_off_ps"] == pytest.approx(10, abs=0.5)


def test_delay_doubles_with_the_path():
    timing = pump.drive_timing(drive_wave(up=(0, 700, 600, 1300)), ENTRY)
    assert timing["drive_up_on_ps"] == pytest.approx(600, abs=0.5)
    assert timing["drive_up_off_ps"] == pytest.approx(600, abs=0.5)
    assert timing["skew_on_ps"] == pytest.approx(280, abs=0.5)


def test_each_delay_runs_from_its_own_pfd_edge():
    timing = pump.drive_timing(drive_wave(dn=(200, 900, 520, 1210)), ENTRY)
    assert timing["drive_dn_on_ps"] == pytest.approx(320, abs=0.5)
    assert timing["drive_dn_off_ps"] == pytest.approx(310, abs=0.5)


def test_up_gate_of_the_wrong_polarity_fails():
    wave = drive_wave()
    wave[:, 8] = ENTRY["vdd"] - wave[:, 8]
    with pytest.raises(MeasureError):
        pump.drive_timing(wave, ENTRY)


def test_down_gate_read_on_cp_up_b_column_fails():
    wave = drive_wave()
    wave[:, 7] = wave[:, 8]
    with pytest.raises(MeasureError):
        pump.drive_timing(wave, ENTRY)


def test_missing_gate_edge_raises():
    wave = drive_wave()
    wave[:, 7] = 0.0
    with pytest.raises(MeasureError):
        pump.drive_timing(wave, ENTRY)


def test_missing_pfd_edge_raises():
    wave = drive_wave()
    wave[:, 4] = ENTRY["vddl"]
    with pytest.raises(MeasureError):
        pump.drive_timing(wave, ENTRY)


# ----------------------------------------------------------------------------
# Overlap at the switch gates
# ----------------------------------------------------------------------------

def test_overlap_known():
    assert pump.gate_overlap(drive_wave(), ENTRY) == pytest.approx(660 * PS, abs=0.5 * PS)


def test_overlap_is_read_on_the_switch_gates_not_cp_up():
    c = centre()
    dummy = {6: lambda t: pulse(t, c, c + 3000 * PS, ENTRY["vdd"])}
    assert pump.gate_overlap(drive_wave(extra=dummy), ENTRY) == pytest.approx(660 * PS, abs=0.5 * PS)


def test_overlap_does_not_depend_on_which_gate_leads():
    first = pump.gate_overlap(drive_wave(up=(0, 700, 300, 1000), dn=(0, 700, 400, 1200)), ENTRY)
    second = pump.gate_overlap(drive_wave(up=(0, 700, 400, 1200), dn=(0, 700, 300, 1000)), ENTRY)
    assert first == pytest.approx(600 * PS, abs=0.5 * PS)
    assert second == pytest.approx(first, abs=0.5 * PS)


def test_gates_that_never_overlap_raise():
    with pytest.raises(MeasureError):
        pump.gate_overlap(drive_wave(up=(0, 700, 300, 600), dn=(0, 700, 800, 1000)), ENTRY)


# ----------------------------------------------------------------------------
# Supply power and thin-device voltage
# ----------------------------------------------------------------------------

def test_supply_power_known():
    t = np.linspace(0, 10e-9, 1001)
    high = np.full(t.size, -1e-3)
    low = np.where(t < 5e-9, -0.2e-3, 0.0)
    power = pump.supply_power(t, [high, low], [2.5, 1.2], 0.0, 10e-9)
    assert power == pytest.approx(2.5e-3 + 0.12e-3, rel=1e-3)


def test_supply_power_outside_the_record_raises():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pump.supply_power(t, [np.full(t.size, -1e-3)], [2.5], 2e-9, 12e-9)


def test_supply_power_of_the_wrong_sign_raises():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        pump.supply_power(t, [np.full(t.size, 1e-3)], [2.5], 0.0, 10e-9)


def test_thin_stress_known():
    t = np.linspace(0, 1, 11)
    wave = np.column_stack([t, t, 1.2 - t, np.full(t.size, 1.3)])
    assert pump.thin_stress(wave, ENTRY, [(1, 2)]) == pytest.approx(1.2)
    assert pump.thin_stress(wave, ENTRY, [(1, 3)]) == pytest.approx(1.3)


def test_drive_deck_puts_both_shifters_on_their_own_supplies():
    entry = spice.corner("typ")
    deck = pump.drive_deck(entry, 0.0, entry["vdd"] / 2)
    assert deck.count("vdd_drive vddl_drive") == 2
    assert f"Vdd_drive  vdd_drive  0 {entry['vdd']}" in deck
    assert f"Vddl_drive vddl_drive 0 {entry['vddl']}" in deck
    assert "pfd_up cp_up cp_up_b vdd vddl " not in deck
