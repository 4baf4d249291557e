# ============================================================================
# test_settle.py    settling run: fit, deck pieces and lock windows
# ============================================================================

import re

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


DRIVE = {"p_high": 2.49, "p_low": 2.23, "n_high": 2.50, "n_low": 2.24,
         "rise": 60e-12, "fall": 80e-12, "high_time": 400e-12, "ohms": 893.0}


def pwl_corners(text, name):
    """(phase, volts) corners of one B-source's PWL."""
    joined = re.sub(r"\n\+ ", " ", text)
    line = next(line for line in joined.splitlines() if line.startswith(name + " "))
    numbers = [float(word) for word in line.split("v(theta),")[1].rstrip(")").split(",")]
    return np.array(numbers).reshape(-1, 2)


def test_mmd_output_follows_the_phase_with_its_levels_and_ramps():
    edges = settle.edge_plan(fit(), 50e-9)
    text = settle.divider_lines(DRIVE, fit(), edges, (-150e-12, 400e-12))
    fp = settle.F_TARGET
    p, n = pwl_corners(text, "Bmmd_p"), pwl_corners(text, "Bmmd_n")
    first = edges["cycles"][0]
    # p rises over 60 ps about the edge's phase and falls 400 ps later over 80 ps
    assert p[1:5, 0] == pytest.approx(first + fp * np.array([-30e-12, 30e-12, 360e-12, 440e-12]), abs=1e-5)
    assert list(p[1:5, 1]) == [2.23, 2.49, 2.49, 2.23]
    # n falls over the fall ramp at the same edge
    assert n[1:5, 0] == pytest.approx(first + fp * np.array([-40e-12, 40e-12, 370e-12, 430e-12]), abs=1e-5)
    assert list(n[1:5, 1]) == [2.50, 2.24, 2.24, 2.50]
    # flat ends, so the operating point and the run's end see the rest level
    assert p.shape[0] == 4 * edges["cycles"].size + 2
    assert p[0, 0] < 0 and p[0, 1] == p[1, 1] and p[-1, 1] == p[-2, 1] == 2.23
    assert re.search(r"^Rmmd_p mmd_src_p mmd_p 893$", text, re.M)
    assert re.search(r"^Xc2c +mmd_p mmd_n div_clk ib_c2c vdd vddl 0 cml2cmos$", text, re.M)
    assert "sg13g2_buf" not in text
    assert all(len(line) < 200 for line in text.splitlines())


def test_comb_covers_each_edge_from_its_ramp_to_the_pin():
    edges = settle.edge_plan(fit(), 30e-9)
    text = settle.divider_lines(DRIVE, fit(), edges, (-150e-12, 400e-12))
    body = text[text.index("Vcomb"):text.index("+ )")]
    corners = np.array([float(word) for word in body.split("pwl(0 0")[1].split() if word != "+"])
    times = corners[0::2]
    due = edges["cycles"][0] / settle.F_TARGET
    near = times[(times > due - 1e-9) & (times < due + 1e-9)]
    assert near.min() == pytest.approx(due - 150e-12, abs=1e-15)
    assert due + 400e-12 <= near.max() < due + 400e-12 + settle.COMB_SPACING
    assert np.allclose(np.diff(near), settle.COMB_SPACING)


@pytest.mark.parametrize("change", [{"rise": 0.0}, {"high_time": -1e-12}, {"ohms": float("nan")},
                                    {"high_time": 8.5e-9}])
def test_divider_lines_refuse_an_impossible_mmd_output(change):
    edges = settle.edge_plan(fit(), 30e-9)
    with pytest.raises(MeasureError):
        settle.divider_lines(dict(DRIVE, **change), fit(), edges, (-150e-12, 400e-12))


def test_converter_guess_names_its_own_nodes():
    line = settle.converter_guess({"vdd": 2.5, "vddl": 1.2, "temp": 27})
    assert line.startswith(".nodeset ")
    assert "v(xc2c.fol_p)=" in line and "v(xc2c.nc)=1.2" in line and "v(div_clk)=0" in line
    assert "xmmd" not in line


# ----------------------------------------------------------------------------
# Convergence settings and the comparison's record
# ----------------------------------------------------------------------------

def test_tight_run_divides_every_setting(monkeypatch):
    monkeypatch.setattr(settle, "RELTOL", 1e-4)
    monkeypatch.setattr(settle, "MAX_STEP", 50e-12)
    monkeypatch.setattr(settle, "COMB_SPACING", 20e-12)
    settle.tighten()
    assert settle.RELTOL == pytest.approx(1e-4 / 3)
    assert settle.MAX_STEP == pytest.approx(25e-12)
    assert settle.COMB_SPACING == pytest.approx(10e-12)


def test_record_carries_the_fit_and_every_cycle():
    fit = {"code": 13, "volts": np.array([0.5, 1.0]), "freqs": np.array([4.8e9, 4.9e9]),
           "share": 0.13, "tau": 95e-9, "preset": 1.0111234567}
    plant = {"pump_error": np.array([-1e-10, 1e-10]), "pump_charge": np.array([-4e-14, 4e-14]),
             "pump_on_time": 8.4e-10, "divider_delay": 1.8e-10}
    record = settle.plant_record({"name": "typ"}, {"plant": plant, "fit": fit, "zero": 1.089e-11,
                                                   "net": np.array([-5e-11, -4.9e-11])})
    assert record["preset"] == 1.0111234567
    assert record["code"] == 13 and record["net"] == [-5e-11, -4.9e-11]
    assert record["pump_charge"] == [-4e-14, 4e-14]


def test_edge_times_take_the_later_of_two_points_at_one_time():
    fp = 4.9e9
    time_axis = np.array([0.0, 1e-9, 1e-9, 2e-9, 3e-9])
    theta = np.array([0.0, 0.0, -1e-11, 0.0, 0.0])
    found = settle.edge_times([fp * 1.5e-9], fp, time_axis, theta)
    assert found == pytest.approx([1.5e-9], abs=1e-18)
    with pytest.raises(MeasureError):
        settle.edge_times([fp * 1.5e-9], fp, time_axis, np.array([0.0, 0.0, -10.0, 0.0, 0.0]))
