# ============================================================================
# test_vco.py    oscillator bench measures on known signals
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from benches import spice, vco

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Tuning figures
# ----------------------------------------------------------------------------

def linear_band(f_low, gain, vtunes):
    return {v: f_low + gain * (v - vtunes[0]) for v in vtunes}


def bands_with_overlaps(overlaps, span=100e6):
    """Adjacent bands of equal span whose overlaps are the given shares."""
    vtunes = [0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
    gain = span / (vtunes[-1] - vtunes[0])
    bands, f_low = {}, 5.0e9
    for code in range(len(overlaps) + 1):
        bands[code] = linear_band(f_low, gain, vtunes)
        if code < len(overlaps):
            f_low -= span * (1 - overlaps[code])
    return bands


def test_gain_and_range_known_answer():
    vtunes = [0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0]
    bands = {7: linear_band(4.95e9, 60e6, vtunes), 8: linear_band(4.925e9, 60e6, vtunes)}
    out = vco.figures(bands, [7, 8])
    assert out["kvco_min_mhz_v"] == pytest.approx(60, rel=1e-6)
    assert out["kvco_max_mhz_v"] == pytest.approx(60, rel=1e-6)
    assert out["fmin_ghz"] == pytest.approx(4.925, rel=1e-9)
    assert out["fmax_ghz"] == pytest.approx(4.95 + 0.09, rel=1e-9)
    # 90 MHz spans, 25 MHz apart
    assert out["overlap_min_pct"] == pytest.approx(100 * 65 / 90, rel=1e-6)
    assert out["band_step_max_pct"] == pytest.approx(100 * 25e6 / (4.95e9 + 45e6), rel=1e-6)


def test_gain_picks_the_worst_segment_in_both_orders():
    vtunes = [0.5, 1.0, 1.5, 2.0]
    rising = {v: 5e9 + f for v, f in zip(vtunes, [0, 20e6, 60e6, 90e6])}
    falling = {v: 4.95e9 + f for v, f in zip(vtunes, [0, 40e6, 70e6, 80e6])}
    for order in ([3, 4], [4, 3]):
        bands = {order[0]: rising, order[1]: falling}
        out = vco.figures(bands, [3, 4])
        assert out["kvco_min_mhz_v"] == pytest.approx(20, rel=1e-6)
        assert out["kvco_max_mhz_v"] == pytest.approx(80, rel=1e-6)


def test_overlap_takes_the_least_pair_in_both_orders():
    for overlaps in ([0.6, 0.35, 0.5], [0.35, 0.6, 0.5], [0.5, 0.6, 0.35]):
        out = vco.figures(bands_with_overlaps(overlaps), [0, 1, 2, 3])
        assert out["overlap_min_pct"] == pytest.approx(35, rel=1e-6)


def test_gap_between_bands_is_negative_overlap():
    out = vco.figures(bands_with_overlaps([-0.2]), [0, 1])
    assert out["overlap_min_pct"] == pytest.approx(-20, rel=1e-6)


def test_single_points_count_for_range_only():
    bands = bands_with_overlaps([0.5])
    bands[31] = {0.5: 4.5e9}
    out = vco.figures(bands, [0, 1])
    assert out["fmin_ghz"] == pytest.approx(4.5)
    assert out["overlap_min_pct"] == pytest.approx(50, rel=1e-6)


def test_figures_refuse_bad_inputs():
    with pytest.raises(spice.SimulationError):
        vco.figures({}, [])
    bands = bands_with_overlaps([0.5, 0.5])
    bands[1] = {0.5: bands[1][0.5]}
    with pytest.raises(spice.SimulationError):
        vco.figures(bands, [0, 1, 2])
    with pytest.raises(spice.SimulationError):
        vco.figures(bands_with_overlaps([0.5, 0.5]), [0, 2])


def test_in_range_edges():
    assert vco.in_range([4.70e9, 4.81e9])
    assert vco.in_range([5.03e9, 5.10e9])
    assert not vco.in_range([4.70e9, 4.79e9])
    assert not vco.in_range([5.05e9, 5.10e9])


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def stress_levels(vce_p, vce_n, vbc_fwd=0.1):
    """Node levels with a known worst V_CE on each core device."""
    phase = np.linspace(0, 2 * np.pi, 200)
    levels = {node: np.full(200, 0.5) for device in vco.NPN + vco.LV_MOS + vco.HV_MOS
              for node in device}
    levels["vdd"] = np.full(200, 2.5)
    levels["xcore.emit"] = np.full(200, 1.0)
    levels["tank_p"] = 1.0 + vce_p - 0.2 + 0.2 * np.sin(phase)
    levels["tank_n"] = 1.0 + vce_n - 0.2 - 0.2 * np.sin(phase)
    levels["xcore.base_p"] = levels["tank_p"].min() + vbc_fwd + 0 * phase
    levels["xcore.base_n"] = np.full(200, 1.0)
    for node in ("xcore.tap_p", "xcore.tap_n", "xdet.dp", "xdet.dn", "xdet.rbase"):
        levels[node] = np.full(200, 1.8)
    for node in ("out_p", "out_n", "xdet.peak", "xdet.ref"):
        levels[node] = np.full(200, 1.0)
    for side in "pn":
        levels[f"@q.xcore.xq{side}.qnpn13g2[ic]"] = np.full(200, 2.5e-3)
    return levels


def test_vce_known_answer_in_both_orders():
    for vce_p, vce_n in ((1.55, 1.40), (1.40, 1.55)):
        levels = stress_levels(vce_p, vce_n)
        result = vco.stress(lambda node: levels[node])
        assert result["vce"] == pytest.approx(1.55, abs=1e-3)


def test_vce_is_collector_minus_emitter():
    levels = stress_levels(1.2, 1.2)
    levels["xcore.emit"] = np.full(200, 2.2)
    result = vco.stress(lambda node: levels[node])
    # Emitter above collector leaves the followers' 1.5 V as the worst
    assert result["vce"] == pytest.approx(1.5, abs=1e-3)


def test_forward_vbc_known_answer():
    levels = stress_levels(1.4, 1.3, vbc_fwd=0.25)
    result = vco.stress(lambda node: levels[node])
    assert result["vbc_fwd"] == pytest.approx(0.25, abs=1e-3)


# ----------------------------------------------------------------------------
# Restart and base path
# ----------------------------------------------------------------------------

def restart_waves(t_enable=2e-9, t_ready=30e-9, vdd=2.5, vddl=1.2):
    time = np.linspace(0, 60e-9, 6001)
    enable = np.clip((time - t_enable) / 100e-12 + 0.5, 0, 1) * vdd
    amp_ok = np.clip((time - t_ready) / 50e-12 + 0.5, 0, 1) * vddl
    return time, enable, amp_ok


def test_restart_known_answer():
    time, enable, amp_ok = restart_waves(2e-9, 30e-9)
    assert vco.restart_time(time, enable, amp_ok, 2.5, 1.2) == pytest.approx(28e-9, abs=20e-12)


def test_restart_is_from_enable_to_amp_ok():
    time, enable, amp_ok = restart_waves(10e-9, 14e-9)
    assert vco.restart_time(time, enable, amp_ok, 2.5, 1.2) == pytest.approx(4e-9, abs=20e-12)
    time, enable, amp_ok = restart_waves(14e-9, 10e-9)
    with pytest.raises(spice.SimulationError):
        vco.restart_time(time, enable, amp_ok, 2.5, 1.2)


def test_restart_refuses_missing_edges():
    time, enable, amp_ok = restart_waves(2e-9, 80e-9)
    with pytest.raises(spice.SimulationError):
        vco.restart_time(time, enable, amp_ok, 2.5, 1.2)
    with pytest.raises(spice.SimulationError):
        vco.restart_time(time, np.zeros_like(time), amp_ok, 2.5, 1.2)
    amp_ok[100] = np.nan
    with pytest.raises(spice.SimulationError):
        vco.restart_time(time, enable, amp_ok, 2.5, 1.2)


def test_base_path_known_answer():
    tests = np.array([0, 10e-6, 20e-6])
    base = np.array([3e-6, 2e-6, 1e-6])
    voltages = 2.0 - 4000 * (tests + base - base[0])
    assert vco.base_path(voltages, base, tests) == pytest.approx(4000, rel=1e-6)


def test_base_path_counts_the_device_current():
    tests = np.array([0, 10e-6, 20e-6])
    base = np.array([3e-6, 0e-6, -3e-6])
    voltages = 2.0 - 1000 * (tests + base - base[0])
    assert vco.base_path(voltages, base, tests) == pytest.approx(1000, rel=1e-6)


def test_base_path_refuses_bad_sweeps():
    with pytest.raises(spice.SimulationError):
        vco.base_path([2.0], [1e-6], [0.0])
    with pytest.raises(spice.SimulationError):
        vco.base_path([2.0, np.nan], [1e-6, 1e-6], [0.0, 1e-5])
    with pytest.raises(spice.SimulationError):
        vco.base_path([2.0, 1.9], [1e-6, -20e-6], [0.0, 1e-5])


# ----------------------------------------------------------------------------
# Waveform reading
# ----------------------------------------------------------------------------

def write_waves(path, frequency, amplitude, cycles):
    nodes = vco._probes()
    time = np.arange(0, cycles / frequency, 1 / (frequency * 50))
    columns = []
    for node in nodes:
        if node == "tank_p":
            value = 2.5 + 0.5 * amplitude * np.sin(2 * np.pi * frequency * time)
        elif node == "tank_n":
            value = 2.5 - 0.5 * amplitude * np.sin(2 * np.pi * frequency * time)
        else:
            value = np.full_like(time, 1.0)
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))
    return nodes


def test_point_reads_frequency_and_swing(tmp_path):
    nodes = write_waves(tmp_path / "waves.txt", 4.9e9, 0.5, 45)
    point = vco.Point(tmp_path / "waves.txt", nodes, vco.MEASURE_CYCLES)
    assert point.simulated_frequency == pytest.approx(4.9e9, rel=1e-5)
    # a tank that trap shows at 4.9 GHz at 50 steps a cycle runs about 0.13% faster
    assert point.frequency / 4.9e9 - 1 == pytest.approx(np.pi ** 2 / 3 / 2500, rel=0.02)
    assert point.amplitude == pytest.approx(0.5, rel=2e-3)


def test_point_refuses_short_garbled_or_missing_waves(tmp_path):
    nodes = write_waves(tmp_path / "short.txt", 4.9e9, 0.5, vco.SETTLE_CYCLES + vco.MEASURE_CYCLES - 1)
    with pytest.raises(spice.SimulationError):
        vco.Point(tmp_path / "short.txt", nodes, vco.MEASURE_CYCLES)
    with pytest.raises((spice.SimulationError, ValueError)):
        vco.Point(CASES / "vco_waves_garbled.txt", nodes, vco.MEASURE_CYCLES)
    with pytest.raises(OSError):
        vco.Point(tmp_path / "absent.txt", nodes, vco.MEASURE_CYCLES)


# ----------------------------------------------------------------------------
# Tank capacitance and vtune step
# ----------------------------------------------------------------------------

def test_tank_capacitance_resonates_the_coil():
    c = vco.tank_capacitance(4.92e9)
    omega = 2 * np.pi * 4.92e9
    r = 2 * vco.COIL_R_HALF
    # admittance of C across the series R-L is real at the frequency
    y = 1j * omega * c + 1 / (r + 1j * omega * vco.COIL_L)
    assert abs(y.imag) < 1e-9 * abs(1j * omega * c)
    assert 1.7e-12 < c < 1.8e-12
    assert vco.tank_capacitance(5.0e9) < c


def stepped_tank(before, after, lag, tau, at=5e-9, stop=70e-9, per_cycle=60):
    """Tank whose frequency steps at `at`, a share `lag` of it arriving with time constant tau."""
    step = 1 / (per_cycle * after)
    time = np.arange(0, stop, step)
    frequency = np.where(time < at, before,
                         before + (after - before) * (1 - lag * np.exp(-(time - at) / tau)))
    # trap turns the tank by 2 atan(pi f h) a step
    turn = np.concatenate([[0.0], np.cumsum(2 * np.arctan(np.pi * frequency[:-1] * step))])
    return time, np.sin(turn)


def test_step_shares_known_answer():
    before, after, lag, tau = 4.90e9, 4.93e9, 0.12, 30e-9
    time, wave = stepped_tank(before, after, lag, tau)
    windows = {"2ns": (1.5e-9, 2.5e-9), "50ns": (47.5e-9, 52.5e-9)}
    shares = vco.step_shares(time, wave, 5e-9, before, after, windows)
    assert shares["2ns"] == pytest.approx(1 - lag * np.exp(-2 / 30), abs=2e-3)
    assert shares["50ns"] == pytest.approx(1 - lag * np.exp(-50 / 30), abs=2e-3)


def test_step_shares_refuse_short_runs_and_no_step():
    time, wave = stepped_tank(4.90e9, 4.93e9, 0.1, 30e-9, stop=40e-9)
    with pytest.raises(spice.SimulationError):
        vco.step_shares(time, wave, 5e-9, 4.90e9, 4.93e9, {"50ns": (47.5e-9, 52.5e-9)})
    with pytest.raises(spice.SimulationError):
        vco.step_shares(time, wave, 5e-9, 4.90e9, 4.90e9, {"2ns": (1.5e-9, 2.5e-9)})
    with pytest.raises(spice.SimulationError):
        vco.window_frequency(time, wave, 10e-9, 10.3e-9)


def test_nearest_takes_each_code_once():
    bands = {code: 5.075e9 - 30e6 * code for code in range(20)}
    chosen = vco.nearest(bands, (4.8e9, 4.92e9, 5.04e9))
    assert [round(bands[code] / 1e6) for code in chosen] == [4805, 4925, 5045]
    assert vco.nearest(bands, (4.92e9, 4.921e9)) == [chosen[1]]
