# ============================================================================
# test_pump_zero.py    zero slope, modulator kick and boost static records
# ============================================================================

import numpy as np
import pytest

from benches import pump, spice
from benches.measure import MeasureError

VDD = 2.5
VOUT = np.arange(0.3, VDD - 0.3 + 1e-9, 0.025)


# ----------------------------------------------------------------------------
# Zero against the output level
# ----------------------------------------------------------------------------

def test_zero_slope_of_a_line():
    levels = [0.5, 1.25, 2.0]
    zeros = [58.0 - 100.0 * (level - 1.25) for level in levels]
    assert pump.zero_slope(levels, zeros) == pytest.approx(-100.0, abs=1e-9)


def test_zero_slope_is_least_squares():
    """The middle point off the line by 3 ps moves the fit's slope not at all
    and its ends by a third each, so the slope stays that of the ends."""
    assert pump.zero_slope([0.5, 1.25, 2.0], [90.0, 63.0, 30.0]) == pytest.approx(-40.0, abs=1e-9)


def test_zero_slope_keeps_its_sign_in_any_order():
    levels = np.array([0.5, 1.25, 2.0])
    zeros = np.array([80.0, 60.0, 35.0])
    slope = pump.zero_slope(levels, zeros)
    assert slope == pytest.approx(-30.0, abs=1e-9)
    assert pump.zero_slope(levels[::-1], zeros[::-1]) == pytest.approx(slope, abs=1e-9)
    assert pump.zero_slope(levels, zeros[::-1]) == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("levels, zeros", [
    ([0.5, 1.25, 2.0], [80.0, np.nan, 35.0]),
    ([0.5, 1.25, 2.0], [80.0, 35.0]),
    ([0.5, 1.25], [80.0, 35.0]),
    ([1.25, 1.25, 1.25], [80.0, 60.0, 35.0]),
    ([0.5, 1.25, 2.0], ["80", "x", "35"]),
    ([], []),
])
def test_zero_slope_refuses_garbled_input(levels, zeros):
    with pytest.raises(MeasureError):
        pump.zero_slope(levels, zeros)


def test_crosses_zero_only_from_below():
    assert pump.crosses_zero(np.array([-3.0, -1.0, 2.0, 4.0]))
    assert not pump.crosses_zero(np.array([1.0, 2.0, 3.0]))
    assert not pump.crosses_zero(np.array([4.0, 2.0, -1.0]))


# ----------------------------------------------------------------------------
# Modulator kick and boost window
# ----------------------------------------------------------------------------

def test_kick_is_charge_over_capacitance():
    # architecture's typical case: 2 T_in of 416.7 ps at 0.44 mA on 2 pF
    assert pump.kick_volts(0.44e-3, 833.3e-12, 2.0e-12) == pytest.approx(0.18333, rel=1e-4)
    assert pump.kick_volts(4 * 0.44e-3, 833.3e-12, 2.0e-12) == pytest.approx(0.73330, rel=1e-4)


def test_kick_scales_with_each_factor():
    base = pump.kick_volts(1e-3, 500e-12, 2e-12)
    assert base == pytest.approx(0.25, rel=1e-12)
    assert pump.kick_volts(2e-3, 500e-12, 2e-12) == pytest.approx(2 * base, rel=1e-12)
    assert pump.kick_volts(1e-3, 500e-12, 4e-12) == pytest.approx(base / 2, rel=1e-12)


@pytest.mark.parametrize("current, error, capacitance", [
    (0.0, 800e-12, 2e-12), (1e-3, -800e-12, 2e-12), (1e-3, 800e-12, 0.0), (np.nan, 800e-12, 2e-12),
])
def test_kick_refuses_bad_input(current, error, capacitance):
    with pytest.raises(MeasureError):
        pump.kick_volts(current, error, capacitance)


def test_boost_window():
    assert pump.boost_window(2.5, 0.2) == pytest.approx(1.1, abs=1e-12)
    assert pump.boost_window(2.5, 0.75) == pytest.approx(0.0, abs=1e-12)
    assert pump.boost_window(2.375, 0.8) == pytest.approx(-0.225, abs=1e-12)
    with pytest.raises(MeasureError):
        pump.boost_window(2.5, np.nan)
    with pytest.raises(MeasureError):
        pump.boost_window(2.5, -0.1)


def test_largest_phase_error_is_near_two_input_periods():
    """The settled MASH 1-1-1 pattern stays within two divider input periods
    of its mean, and comes within 2% of it at N 19.6."""
    error, division = pump.largest_phase_error([19.6], 4096)
    t_in = pump.PERIOD / (19 + 39322 / 65536)
    assert division == pytest.approx(19.6)
    assert 1.96 * t_in < error < 2.0 * t_in


def test_largest_phase_error_picks_the_worst_division():
    """At N 19.5 the pattern swings by one input period at most, so the
    worst of the two divisions is 19.6 in either order."""
    half, _ = pump.largest_phase_error([19.5], 4096)
    assert half < 1.01 * pump.PERIOD / 19.5
    assert pump.largest_phase_error([19.5, 19.6], 4096)[1] == pytest.approx(19.6)
    assert pump.largest_phase_error([19.6, 19.5], 4096)[1] == pytest.approx(19.6)


# ----------------------------------------------------------------------------
# Static records of one boost state
# ----------------------------------------------------------------------------

def record(current, columns=4):
    """A static sweep as pump.static_deck writes it, with ib pin at 1 V."""
    data = np.column_stack([VOUT, current, -current, np.ones_like(VOUT)])[:, :columns]
    return data


def write_record(path, data):
    """wrdata layout: the time column repeated before every vector."""
    columns = [np.column_stack([data[:, 0], data[:, k]]) for k in range(1, data.shape[1])]
    np.savetxt(path, np.hstack(columns))
    return path


def test_current_figures_of_known_currents():
    up = record(np.full(VOUT.size, 1.76e-3))
    dn = record(np.full(VOUT.size, -1.72e-3))
    found = pump.current_figures(up, dn, VDD)
    assert found["up"] == pytest.approx(1.76e-3, rel=1e-12)
    assert found["dn"] == pytest.approx(1.72e-3, rel=1e-12)
    assert found["mismatch"] == pytest.approx(200 * 0.04 / 3.48, rel=1e-9)
    assert found["largest"] == pytest.approx(1.76e-3, rel=1e-12)


def test_current_figures_worst_in_either_order():
    """The largest current and mismatch are taken inside 0.5 V to vdd - 0.5 V
    only, whichever side carries them."""
    rising = 1.7e-3 + 0.1e-3 * (VOUT - 0.5)
    outside = (VOUT < 0.5 - 1e-6) | (VOUT > VDD - 0.5 + 1e-6)
    rising[outside] = 3e-3
    flat = np.full(VOUT.size, 1.7e-3)
    first = pump.current_figures(record(rising), record(-flat), VDD)
    second = pump.current_figures(record(flat), record(-rising), VDD)
    assert first["largest"] == pytest.approx(1.85e-3, rel=1e-9)
    assert second["largest"] == pytest.approx(1.85e-3, rel=1e-9)
    assert first["mismatch"] == pytest.approx(second["mismatch"], rel=1e-12)
    assert first["mismatch"] == pytest.approx(200 * 0.15 / 3.55, rel=1e-9)


def test_current_figures_refuse_a_wrong_sign_or_axis():
    up = record(np.full(VOUT.size, 1.76e-3))
    with pytest.raises(MeasureError):
        pump.current_figures(up, record(np.full(VOUT.size, 1.72e-3)), VDD)
    shifted = record(np.full(VOUT.size, -1.72e-3))
    shifted[:, 0] += 0.01
    with pytest.raises(MeasureError):
        pump.current_figures(up, shifted, VDD)


def test_static_record_reads_a_whole_sweep(tmp_path):
    data = record(np.full(VOUT.size, 440e-6))
    read = pump.static_record(write_record(tmp_path / "static.txt", data), VDD)
    assert np.allclose(read, data)


def test_static_record_missing(tmp_path):
    with pytest.raises(MeasureError):
        pump.static_record(tmp_path / "static.txt", VDD)


def test_static_record_garbled(tmp_path):
    path = tmp_path / "static.txt"
    path.write_text("0.3 4.4e-4 0.3 -4.4e-4\n0.325 garbled\n")
    with pytest.raises(MeasureError):
        pump.static_record(path, VDD)


def test_static_record_short_of_the_range(tmp_path):
    data = record(np.full(VOUT.size, 440e-6))
    inside = data[(VOUT > 0.6) & (VOUT < 1.9)]
    with pytest.raises(MeasureError):
        pump.static_record(write_record(tmp_path / "static.txt", inside), VDD)


def test_static_record_missing_a_column(tmp_path):
    data = record(np.full(VOUT.size, 440e-6), columns=3)
    with pytest.raises(MeasureError):
        pump.static_record(write_record(tmp_path / "static.txt", data), VDD)


def test_static_record_not_finite(tmp_path):
    data = record(np.full(VOUT.size, 440e-6))
    data[10, 1] = np.nan
    with pytest.raises(MeasureError):
        pump.static_record(write_record(tmp_path / "static.txt", data), VDD)


# ----------------------------------------------------------------------------
# Divider drive
# ----------------------------------------------------------------------------

ENTRY = {"name": "typ", "vdd": 2.5, "vddl": 1.2, "temp": 27}


def pwl_points(lines, source):
    line = next(line for line in lines.splitlines() if line.startswith(source))
    values = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_divider_drive_crosses_at_each_edge():
    """The two sides cross at the given edges, rising, and at the end of each
    pulse, falling, with the MMD's levels."""
    drive = pump.divider_output(ENTRY)
    edges = np.array([2e-9, 10e-9, 18.1e-9])
    lines = pump.divider_drive_lines(ENTRY, edges)
    t_p, v_p = pwl_points(lines, "Vmmd_p")
    t_n, v_n = pwl_points(lines, "Vmmd_n")
    t = np.arange(0, 20e-9, 0.1e-12)
    diff = np.interp(t, t_p, v_p) - np.interp(t, t_n, v_n)
    rising = spice.crossings(t, diff, 0.0, True)
    falling = spice.crossings(t, diff, 0.0, False)
    assert rising.size == falling.size == 3
    assert np.all(np.abs(rising - edges) < 0.3 * drive["rise"])
    assert np.all(np.abs(falling - edges - drive["high_time"]) < 0.3 * drive["rise"])
    assert v_p.max() == pytest.approx(drive["p_high"]) and v_p.min() == pytest.approx(drive["p_low"])
    assert v_n.max() == pytest.approx(drive["n_high"]) and v_n.min() == pytest.approx(drive["n_low"])
    assert f"Rmmd_p  mmd_src_p mmd_p {drive['ohms']}" in lines
    assert "Xc2c mmd_p mmd_n div_clk ib_c2c vdd vddl 0 cml2cmos" in lines


def test_divider_drive_refuses_overlapping_pulses_and_unknown_corners():
    with pytest.raises(spice.SimulationError):
        pump.divider_drive_lines(ENTRY, [2e-9, 2.3e-9])
    with pytest.raises(spice.SimulationError):
        pump.divider_drive_lines(ENTRY, [])
    with pytest.raises(spice.SimulationError):
        pump.divider_drive_lines(dict(ENTRY, name="cold"), [2e-9])


# ----------------------------------------------------------------------------
# Entry point for the loop bench
# ----------------------------------------------------------------------------

def test_zero_and_lean_from_the_sweep_and_the_pattern(monkeypatch):
    """The zero is the held sweep's and the lean is the pattern line's zero
    less it, both at the level asked for."""
    seen = {}
    phase = np.linspace(-100e-12, 100e-12, pump.SWEEP_POINTS)
    charge = 430e-6 * (phase - 60e-12)

    def sweep(entry, vmid, shift, guess, tag):
        seen["sweep"] = (vmid, shift, tag)
        return np.concatenate([phase, [-500e-12, 500e-12]]), np.concatenate([charge, [-0.2e-12, 0.2e-12]]), None

    def fractional(entry, shift, zero, vmid, tag):
        seen["fractional"] = (shift, zero, vmid, tag)
        return {"frac_line_zero_ps": 65.5}

    monkeypatch.setattr(pump, "operating_point", lambda entry, vmid, tag: "guess")
    monkeypatch.setattr(pump, "calibrate", lambda entry, vmid, guess, tag: -250e-12)
    monkeypatch.setattr(pump, "phase_sweep", sweep)
    monkeypatch.setattr(pump, "fractional", fractional)
    zero, lean = pump.zero_and_lean_ps(dict(ENTRY), 0.9, "_test")
    assert zero == pytest.approx(60.0, abs=1e-6)
    assert lean == pytest.approx(5.5, abs=1e-6)
    assert seen["sweep"] == (0.9, -250e-12, "_test")
    assert seen["fractional"][2:] == (0.9, "_test")
    assert seen["fractional"][1] == pytest.approx(60e-12, abs=1e-18)
    assert pump.zero_offset_ps(dict(ENTRY), 0.9, "_test") == pytest.approx(zero, abs=1e-9)
