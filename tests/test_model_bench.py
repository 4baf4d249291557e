# ============================================================================
# test_model_bench.py    model bench readers, fits and the step response
# ============================================================================

import dataclasses
import os

import numpy as np
import pytest

from benches import filter as filter_bench
from benches import model as bench
from benches import plant
from benches import spice
from benches.measure import MeasureError
from model.loop import Loop, lock_band
import parameter_sets

DRAWN = {"r1": 14e3, "c1": 70e-12, "c2": 2.2e-12, "r3": 10e3, "c3": 0.2e-12}


# ----------------------------------------------------------------------------
# Filter elements and capacitance
# ----------------------------------------------------------------------------

def element_currents(values, frequency=1e6):
    """AC source currents of the element deck for given element values."""
    omega = 2 * np.pi * frequency
    return [-(1 / values[name]) if name.startswith("r") else -(1j * omega * values[name])
            for name in filter_bench.ELEMENT_DEVICES]


def test_drawn_elements_read_back_their_values():
    drawn = bench.drawn_elements(element_currents(DRAWN))
    for name, value in DRAWN.items():
        assert drawn[name] == pytest.approx(value, rel=1e-12)


def test_drawn_elements_follow_the_deck_frequency():
    drawn = bench.drawn_elements(element_currents(DRAWN, 2e6))
    assert drawn["c1"] == pytest.approx(2 * DRAWN["c1"], rel=1e-12)
    assert drawn["r1"] == pytest.approx(DRAWN["r1"], rel=1e-12)


def test_drawn_elements_refuse_a_swapped_sign():
    currents = element_currents(DRAWN)
    currents[0] = -currents[0]
    with pytest.raises(MeasureError):
        bench.drawn_elements(currents)


@pytest.mark.parametrize("currents", [
    [1e-3, 2e-3],
    ["x"] * 5,
    [np.nan] * 5,
])
def test_drawn_elements_refuse_garbled_currents(currents):
    with pytest.raises(MeasureError):
        bench.drawn_elements(currents)


FREQ = np.logspace(4, 8, 161)


def test_capacitance_fit_finds_c2_and_c3():
    z = filter_bench.third_order(FREQ, 14e3, 70e-12, 2.31e-12, 10e3, 0.72e-12)
    c2, c3, worst = bench.fit_capacitance(FREQ, z, DRAWN)
    assert c2 == pytest.approx(2.31e-12, rel=1e-5)
    assert c3 == pytest.approx(0.72e-12, rel=1e-5)
    assert worst < 1e-6


def test_capacitance_fit_follows_a_doubled_c3():
    z = filter_bench.third_order(FREQ, 14e3, 70e-12, 2.31e-12, 10e3, 1.44e-12)
    _, c3, _ = bench.fit_capacitance(FREQ, z, DRAWN)
    assert c3 == pytest.approx(1.44e-12, rel=1e-5)


def test_capacitance_fit_refuses_an_impedance_twice_the_filter():
    z = 2 * filter_bench.third_order(FREQ, 14e3, 70e-12, 2.31e-12, 10e3, 0.72e-12)
    with pytest.raises(MeasureError):
        bench.fit_capacitance(FREQ, z, DRAWN)


def test_capacitance_fit_refuses_garbled_input():
    z = filter_bench.third_order(FREQ, 14e3, 70e-12, 2.31e-12, 10e3, 0.72e-12)
    broken = z.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        bench.fit_capacitance(FREQ, broken, DRAWN)
    with pytest.raises(MeasureError):
        bench.fit_capacitance(FREQ[:20], z[:20], DRAWN)
    with pytest.raises(MeasureError):
        bench.fit_capacitance(FREQ, z[:-1], DRAWN)


# ----------------------------------------------------------------------------
# Pump curve, currents, leakage and noise
# ----------------------------------------------------------------------------

SWEEP = 5e-12 * np.arange(20, -5, -1)
CHARGE = 0.44e-3 * (SWEEP - 40e-12)


def test_held_curve_comes_back_in_order_of_error():
    error, charge = plant.held_curve(SWEEP, CHARGE)
    assert np.all(np.diff(error) > 0)
    assert error[0] == pytest.approx(-20e-12)
    assert charge[-1] == pytest.approx(0.44e-3 * 60e-12)
    assert np.interp(0.0, charge, error) == pytest.approx(40e-12)


def test_held_curve_refuses_a_falling_charge():
    with pytest.raises(MeasureError):
        plant.held_curve(SWEEP, -CHARGE)


@pytest.mark.parametrize("phase, charge", [
    (SWEEP, CHARGE + 1e-13),
    (SWEEP, CHARGE[:-1]),
    (SWEEP[:4], CHARGE[:4]),
    (np.where(SWEEP == 0, np.nan, SWEEP), CHARGE),
    (np.concatenate([SWEEP[:3], SWEEP[2:]]), np.concatenate([CHARGE[:3], CHARGE[2:]])),
    (SWEEP * 1e3, CHARGE),
])
def test_held_curve_refuses_garbled_sweeps(phase, charge):
    with pytest.raises(MeasureError):
        plant.held_curve(phase, charge)


def test_curve_line_keeps_a_straight_curve():
    error, charge = plant.held_curve(SWEEP, CHARGE)
    _, line, gain, scatter = plant.curve_line(error, charge, 40e-12)
    assert line == pytest.approx(charge, abs=1e-24)
    assert gain == pytest.approx(0.44e-3, rel=1e-9)
    assert scatter == pytest.approx(0.0, abs=1e-18)


def test_curve_line_takes_the_slope_of_jagged_points_through_the_zero():
    error, charge = plant.held_curve(SWEEP, CHARGE)
    jagged = charge + 0.3e-15 * np.where(np.arange(error.size) % 2, 1.0, -1.0)
    _, line, gain, scatter = plant.curve_line(error, jagged, 41e-12)
    assert gain == pytest.approx(0.44e-3, rel=0.01)
    assert np.interp(0.0, line, error) == pytest.approx(41e-12, abs=1e-18)
    assert np.all(np.diff(line) > 0)
    assert scatter == pytest.approx(0.3e-15 / gain, rel=0.05)


def test_curve_line_reads_only_points_near_the_zero():
    error = np.concatenate([[-400e-12], SWEEP[::-1]])
    charge = np.concatenate([[-0.2e-3 * 440e-12], CHARGE[::-1]])
    _, _, gain, _ = plant.curve_line(error, charge, 40e-12)
    assert gain == pytest.approx(0.44e-3, rel=1e-9)


def test_curve_line_refuses_a_falling_curve_or_a_zero_outside():
    error, charge = plant.held_curve(SWEEP, CHARGE)
    with pytest.raises(MeasureError):
        plant.curve_line(error, -charge, 40e-12)
    with pytest.raises(MeasureError):
        plant.curve_line(error, charge, 300e-12)
    with pytest.raises(MeasureError):
        plant.curve_line(error, charge, np.nan)
    with pytest.raises(MeasureError):
        plant.curve_line(error[:-1], charge, 40e-12)


VOUT = np.arange(0.3, 2.2 + 1e-9, 0.025)


def record(current, extra=0.0):
    columns = [current, extra, 0.8]
    return np.column_stack([VOUT] + [np.broadcast_to(np.asarray(c, dtype=float), VOUT.shape) for c in columns])


def test_currents_at_the_level():
    up = record(440e-6 - 10e-6 * (VOUT - 1.25))
    down = record(-(430e-6 + 20e-6 * (VOUT - 1.25)))
    i_up, i_dn = bench.currents_at(up, down, 1.05)
    assert i_up == pytest.approx(442e-6, rel=1e-9)
    assert i_dn == pytest.approx(426e-6, rel=1e-9)


def test_currents_refuse_swapped_records():
    up = record(np.full(VOUT.size, 440e-6))
    down = record(np.full(VOUT.size, -430e-6))
    with pytest.raises(MeasureError):
        bench.currents_at(down, up, 1.05)


def test_currents_refuse_a_level_outside_or_unequal_records():
    up = record(np.full(VOUT.size, 440e-6))
    down = record(np.full(VOUT.size, -430e-6))
    with pytest.raises(MeasureError):
        bench.currents_at(up, down, 2.4)
    with pytest.raises(MeasureError):
        bench.currents_at(up, down[:-1], 1.05)


def test_leakage_keeps_its_sign():
    assert bench.leakage_at(record(0.0, 0.2e-9), 1.1) == pytest.approx(0.2e-9)
    assert bench.leakage_at(record(0.0, -0.35e-9), 1.1) == pytest.approx(-0.35e-9)
    sloped = np.column_stack([VOUT, np.zeros(VOUT.size), 1e-9 * (VOUT - 1.0)])
    assert bench.leakage_at(sloped, 1.5) == pytest.approx(0.5e-9)


def test_leakage_refuses_garbled_records():
    with pytest.raises(MeasureError):
        bench.leakage_at(record(0.0, 0.2e-9), 0.1)
    with pytest.raises(MeasureError):
        bench.leakage_at(record(0.0, np.nan), 1.1)
    with pytest.raises(MeasureError):
        bench.leakage_at(record(0.0)[:, :2], 1.1)


def write_noise(path, amplitude, points=11):
    """A wrdata file of a noise spectrum: frequency, then V/sqrt(Hz) twice
    with its frequency column, as ngspice writes it."""
    frequency = np.logspace(5, 7, points)
    value = amplitude * np.sqrt(1 + 1e5 / frequency)
    np.savetxt(path, np.column_stack([frequency, value]))
    return path


def test_noise_density_is_the_square_at_one_megahertz(tmp_path):
    path = write_noise(tmp_path / "noise_up.txt", 3e-12)
    assert bench.noise_density(path) == pytest.approx(9e-24 * 1.1, rel=1e-9)


def test_noise_density_refuses_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        bench.noise_density(write_noise(tmp_path / "short.txt", 3e-12, points=5))
    with pytest.raises(MeasureError):
        bench.noise_density(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e5 3e-12\nfrequency value\n")
    with pytest.raises(MeasureError):
        bench.noise_density(garbled)


def test_noise_deck_runs_each_source_alone_without_klu():
    entry = spice.corner("typ")
    deck = bench.pump_noise_deck(entry, 1.1)
    assert "klu" not in deck.lower()
    assert deck.count("noise v(sense) Vforce") == 3
    assert "Vforce  cp_out  0 dc 1.100000 ac 1" in deck
    first, rest = deck.split("wrdata noise_up.txt")
    second, third = rest.split("wrdata noise_dn.txt")
    assert "Vu      cp_up   0 2.5" in first and "Vd      cp_dn   0 0" in first
    assert "alter vu dc = 0" in second and "alter vd dc = 2.5" in second
    assert "alter vu dc = 2.5" in third and "wrdata noise_both.txt" in third


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------

def divider_record(delay, width=3e-9, edge=60e-12, cycles=6, inverted=False):
    step = 1e-12
    time_axis = np.arange(0.0, 2e-9 + cycles * 8e-9, step)
    sources = 2e-9 + 8e-9 * np.arange(cycles) + 1e-12 * np.arange(cycles)
    level = np.zeros(time_axis.size)
    for source in sources:
        rise = np.clip((time_axis - (source + delay - edge / 2)) / edge, 0, 1)
        fall = np.clip((time_axis - (source + delay + width - edge / 2)) / edge, 0, 1)
        level += 1.2 * (rise - fall)
    return time_axis, (1.2 - level if inverted else level), sources


def test_divider_delay_from_the_source_edges():
    time_axis, div_clk, sources = divider_record(183e-12)
    delays = plant.divider_delays(time_axis, div_clk, sources, 0.6)
    assert delays == pytest.approx(np.full(sources.size, 183e-12), abs=1e-15)
    assert plant.divider_delay(delays) == pytest.approx(183e-12, abs=1e-15)


def test_divider_delay_of_an_inverted_output_is_not_the_delay():
    time_axis, div_clk, sources = divider_record(183e-12, inverted=True)
    delays = plant.divider_delays(time_axis, div_clk, sources, 0.6)
    assert np.all(delays > 3e-9)


def test_divider_delay_refuses_a_missing_edge_or_a_spread():
    time_axis, div_clk, sources = divider_record(183e-12)
    with pytest.raises(MeasureError):
        plant.divider_delays(time_axis, div_clk, np.append(sources, sources[-1] + 8e-9), 0.6)
    with pytest.raises(MeasureError):
        plant.divider_delays(time_axis, div_clk[:-1], sources, 0.6)
    with pytest.raises(MeasureError):
        plant.divider_delay([180e-12, 190e-12])
    with pytest.raises(MeasureError):
        plant.divider_delay([-5e-12, -5e-12])
    with pytest.raises(MeasureError):
        plant.divider_delay([])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

SHARES = {"modulator": 0.7, "departure": 0.9, "pump": 0.2, "oscillator": 0.3,
          "reference": 0.15, "resistors": 0.1}
MARGIN = {"pm_deg": 55.2, "band": 21, "vtune": 0.75, "division": 40.32, "cross_hz": 0.95e6}


def jitter(total, scale=1.0):
    return {"total_ps": total, "shares_ps": {k: v * scale for k, v in SHARES.items()}}


def test_worse_fraction_in_either_order():
    assert bench.worse({"frac20": jitter(1.2), "frac16": jitter(1.5)}) == "frac16"
    assert bench.worse({"frac16": jitter(1.5), "frac20": jitter(1.2)}) == "frac16"
    assert bench.worse({"frac20": jitter(1.6), "frac16": jitter(1.5)}) == "frac20"


def test_worse_fraction_refuses_garbled_results():
    with pytest.raises(MeasureError):
        bench.worse({})
    with pytest.raises(MeasureError):
        bench.worse({"frac20": jitter(np.nan), "frac16": jitter(1.5)})


def test_figures_take_the_shares_of_the_worse_fraction():
    figures, name = bench.model_figures(MARGIN, {"frac20": jitter(1.2, 1.0), "frac16": jitter(1.5, 2.0)})
    assert name == "frac16"
    assert figures["jitter_frac_est_ps"] == pytest.approx(1.5)
    assert figures["jitter_frac20_est_ps"] == pytest.approx(1.2)
    assert figures["jitter_departure_est_ps"] == pytest.approx(1.8)
    assert figures["margin_cross_mhz"] == pytest.approx(0.95)
    assert figures["margin_band"] == 21
    assert set(figures) == {"phase_margin_deg", "margin_band", "margin_vtune_v", "margin_division",
                            "margin_cross_mhz", "jitter_frac_est_ps", "jitter_frac20_est_ps",
                            "jitter_frac16_est_ps"} | {f"jitter_{k}_est_ps" for k in SHARES}


def test_figures_refuse_a_missing_share_or_fraction():
    short = jitter(1.5)
    del short["shares_ps"]["departure"]
    with pytest.raises(MeasureError):
        bench.model_figures(MARGIN, {"frac20": jitter(1.2), "frac16": short})
    with pytest.raises(MeasureError):
        bench.model_figures(MARGIN, {"frac20": jitter(1.2)})


# ----------------------------------------------------------------------------
# Parameter file and run folders
# ----------------------------------------------------------------------------

def test_parameters_are_checked_through_a_round_trip(tmp_path):
    params = parameter_sets.typical()
    again = bench.checked(params, tmp_path / "model_typ.toml", ["model_typ.toml    test"])
    assert again.c3 == params.c3
    assert np.array_equal(again.pump_charge, params.pump_charge)
    assert (tmp_path / "model_typ.toml").read_text().startswith("# model_typ.toml")


def test_parameters_out_of_range_fail(tmp_path):
    params = dataclasses.replace(parameter_sets.typical(), c3=2 * 10e-12)
    with pytest.raises(MeasureError):
        bench.checked(params, tmp_path / "model_typ.toml")


def test_runs_lie_under_the_folder_and_the_setting_comes_back(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with bench.runs_under(tmp_path):
        assert spice.workdir("deck").parent == tmp_path
    assert "SIGNOFF_DIR" not in os.environ
    monkeypatch.setenv("SIGNOFF_DIR", "/elsewhere")
    with bench.runs_under(tmp_path):
        assert os.environ["SIGNOFF_DIR"] == str(tmp_path)
    assert os.environ["SIGNOFF_DIR"] == "/elsewhere"


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical():
    params = parameter_sets.typical()
    n_mean = 19 + 39322 / 65536
    code = lock_band(params, n_mean)
    return params, code, Loop(params, code, n_mean).lock_vtune()


def test_response_settles_from_fifty_picoseconds_late(typical):
    params, code, vtune = typical
    net = bench.response(params, code, vtune, 50e-12, 256)
    assert net.shape == (256,)
    assert net[0] == pytest.approx(50e-12, abs=1e-18)
    assert net[1] < net[0]
    assert np.min(net) < 0

    # every 16-cycle mean of the last 128 cycles within the lock's 10 ps,
    # about the pump's lean under the pattern
    means = np.convolve(net[-128:], np.ones(16) / 16, mode="valid")
    assert np.max(np.abs(means)) < 10e-12
    assert np.max(np.abs(net[-128:])) < 15e-12


def test_response_to_an_early_edge_starts_early(typical):
    params, code, vtune = typical
    late = bench.response(params, code, vtune, 50e-12, 64)
    early = bench.response(params, code, vtune, -50e-12, 64)
    assert early[0] == pytest.approx(-50e-12, abs=1e-18)
    assert early[1] > early[0]
    assert np.max(np.abs(early[:8] + late[:8])) < 10e-12


def test_response_refuses_garbled_input(typical):
    params, code, vtune = typical
    with pytest.raises(MeasureError):
        bench.response(params, code, vtune, 50e-12, 0)
    with pytest.raises(MeasureError):
        bench.response(params, code, np.nan, 50e-12, 16)
    with pytest.raises(ValueError):
        bench.response(params, 5, vtune, 50e-12, 16)
