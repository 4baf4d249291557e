# ============================================================================
# test_spur.py    spur arithmetic, ripple harmonics and balance
# ============================================================================

import numpy as np
import pytest

from benches import pump, spice, spur
from benches.measure import MeasureError

F_REF = spur.F_REF
T_REF = spur.T_REF


def sideband_by_fft(kvco, amplitude, offset, carrier=1e9, points=1 << 16):
    """Sideband of a carrier whose frequency is moved by kvco * amplitude *
    cos(2 pi offset t), read from its spectrum, in dBc."""
    cycles = 64
    t = np.arange(points) * cycles / offset / points
    phase = 2 * np.pi * carrier * t + kvco * amplitude / offset * np.sin(2 * np.pi * offset * t)
    spectrum = np.abs(np.fft.fft(np.exp(1j * phase)))
    bin_of = lambda f: int(round(f * cycles / offset))
    return 20 * np.log10(spectrum[bin_of(carrier + offset)] / spectrum[bin_of(carrier)])


def ripple_record(components, drift, cycles=6, fundamental=F_REF, seed=3):
    """vtune with a drift and tones {harmonic: (amplitude, phase)}, on
    uneven steps as ngspice writes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 60e-12, size=20000)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= cycles / fundamental]
    t = np.append(t, cycles / fundamental)
    v = 1.1 + drift(t)
    for k, (amplitude, phase) in components.items():
        v = v + amplitude * np.cos(2 * np.pi * k * fundamental * t + phase)
    return t, v


# ----------------------------------------------------------------------------
# Spur arithmetic
# ----------------------------------------------------------------------------

def test_spur_of_a_known_tone():
    # 70 MHz/V and 1 mV at 125 MHz: beta 5.6e-4, sideband 2.8e-4
    assert spur.spur_dbc(70e6, 1e-3, F_REF) == pytest.approx(20 * np.log10(2.8e-4), abs=1e-9)
    assert spur.spur_dbc(70e6, 1e-3, F_REF) == pytest.approx(-71.06, abs=0.01)


def test_spur_agrees_with_the_spectrum_of_the_modulated_carrier():
    for kvco, amplitude, offset in ((70e6, 3e-3, F_REF), (55e6, 15e-3, 25e6)):
        assert spur.spur_dbc(kvco, amplitude, offset) == pytest.approx(
            sideband_by_fft(kvco, amplitude, offset), abs=0.05)


def test_spur_moves_by_six_db_with_a_factor_of_two():
    base = spur.spur_dbc(70e6, 1e-3, F_REF)
    assert spur.spur_dbc(140e6, 1e-3, F_REF) - base == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(70e6, 2e-3, F_REF) - base == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(70e6, 1e-3, F_REF / 2) - base == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, offset", [
    (0.0, 1e-3, F_REF), (70e6, -1e-3, F_REF), (70e6, 1e-3, 0.0), (70e6, float("nan"), F_REF),
])
def test_spur_refuses_values_that_are_not_positive(kvco, amplitude, offset):
    with pytest.raises(MeasureError):
        spur.spur_dbc(kvco, amplitude, offset)


def test_worst_of_the_two_modes_is_the_row_figure():
    integer = np.array([2e-3, 1e-3, 0.5e-3])
    fractional = np.zeros(spur.PATTERN * spur.HARMONICS)
    fractional[:spur.PATTERN] = [10e-3, 4e-3, 2e-3, 1e-3, 3e-3]
    figures = spur.figures_from(70e6, integer, fractional)
    assert figures["ref_spur_dbc"] == pytest.approx(spur.spur_dbc(70e6, 3e-3, F_REF))
    assert figures["ref_spur_int_dbc"] == pytest.approx(spur.spur_dbc(70e6, 2e-3, F_REF))
    fractional[spur.PATTERN - 1] = 1e-3
    figures = spur.figures_from(70e6, integer, fractional)
    assert figures["ref_spur_dbc"] == pytest.approx(spur.spur_dbc(70e6, 2e-3, F_REF))


# ----------------------------------------------------------------------------
# Ripple harmonics
# ----------------------------------------------------------------------------

def test_harmonics_read_tones_under_a_drift():
    window = 6 * T_REF
    drift = lambda t: 40e-3 * t / window - 15e-3 * (t / window) ** 2
    tones = {1: (2.5e-3, 0.4), 2: (1.0e-3, -1.1), 3: (0.4e-3, 2.0)}
    t, v = ripple_record(tones, drift)
    found = spur.harmonics(t, v, F_REF, 3)
    assert found == pytest.approx([2.5e-3, 1.0e-3, 0.4e-3], rel=2e-3)


def test_drift_alone_leaves_no_tone():
    window = 6 * T_REF
    t, v = ripple_record({}, lambda t: 50e-3 * t / window + 10e-3 * (t / window) ** 2)
    assert np.max(spur.harmonics(t, v, F_REF, 3)) < 5e-6


def test_drift_is_what_the_detrend_removes():
    # a plain Fourier sum over whole cycles would read a ramp's slope as a tone
    window = 6 * T_REF
    t, v = ripple_record({1: (1e-3, 0.0)}, lambda t: 50e-3 * t / window)
    assert spur.harmonics(t, v, F_REF, 1)[0] == pytest.approx(1e-3, rel=2e-3)
    assert spur.harmonics(t, v, F_REF, 1, order=0)[0] > 1.5e-3


def test_fractional_tones_on_the_pattern_frequency():
    fundamental = F_REF / spur.PATTERN
    tones = {1: (15e-3, 0.2), 2: (6e-3, 1.0), 5: (3e-3, -0.5)}
    t, v = ripple_record(tones, lambda t: 5e-3 * t / (80e-9), cycles=2, fundamental=fundamental)
    found = spur.harmonics(t, v, fundamental, spur.PATTERN * spur.HARMONICS)
    assert found[[0, 1, 4]] == pytest.approx([15e-3, 6e-3, 3e-3], rel=2e-3)
    assert np.max(np.delete(found, [0, 1, 4])) < 1e-5


def test_read_ripple_takes_whole_cycles_from_the_record():
    cycles = spur.INT_WARM + spur.INT_READ
    t, v = ripple_record({1: (2e-3, 0.0), 2: (0.7e-3, 0.3)}, lambda t: 0.0 * t,
                         cycles=cycles + 1)
    wave = np.column_stack([t, np.zeros_like(t), np.zeros_like(t), np.zeros_like(t), v])
    found = spur.read_ripple(wave, spur.INT_WARM, spur.INT_READ, F_REF, 2)
    assert found == pytest.approx([2e-3, 0.7e-3], rel=2e-3)
    with pytest.raises(MeasureError):
        spur.read_ripple(wave[wave[:, 0] < 2 * T_REF], spur.INT_WARM, spur.INT_READ, F_REF, 2)


def test_harmonics_refuse_broken_records():
    t, v = ripple_record({1: (1e-3, 0.0)}, lambda t: 0.0 * t)
    with pytest.raises(MeasureError):
        spur.harmonics(t[:-50], v[:-50], F_REF, 1)          # not whole cycles
    with pytest.raises(MeasureError):
        spur.harmonics(t, v[:-1], F_REF, 1)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        spur.harmonics(t, broken, F_REF, 1)
    with pytest.raises(MeasureError):
        spur.harmonics(t[::-1], v, F_REF, 1)
    with pytest.raises(MeasureError):
        spur.harmonics(["a", "b"], [1, 2], F_REF, 1)
    with pytest.raises(MeasureError):
        spur.harmonics(t, v, F_REF, 0)


# ----------------------------------------------------------------------------
# Fractional spur pick
# ----------------------------------------------------------------------------

def test_fractional_pick_takes_the_largest_level_not_the_largest_amplitude():
    fundamental = F_REF / spur.PATTERN
    # 8 mV at 75 MHz is above 4 mV at 25 MHz in amplitude but below in dBc
    amplitudes = [4e-3, 1e-3, 8e-3, 1e-3, 50e-3]
    level, offset = spur.fractional_spur(amplitudes, fundamental, spur.PATTERN, 70e6)
    assert offset == pytest.approx(25e6)
    assert level == pytest.approx(spur.spur_dbc(70e6, 4e-3, 25e6))


def test_fractional_pick_in_both_orders():
    fundamental = F_REF / spur.PATTERN
    first = [4e-3, 1e-3, 2e-3, 20e-3, 1e-3]
    second = [20e-3, 1e-3, 2e-3, 4e-3, 1e-3]
    level, offset = spur.fractional_spur(first, fundamental, spur.PATTERN, 70e6)
    assert offset == pytest.approx(100e6)
    assert level == pytest.approx(spur.spur_dbc(70e6, 20e-3, 100e6))
    level, offset = spur.fractional_spur(second, fundamental, spur.PATTERN, 70e6)
    assert offset == pytest.approx(25e6)
    assert level == pytest.approx(spur.spur_dbc(70e6, 20e-3, 25e6))


def test_fractional_pick_skips_the_reference_and_above():
    fundamental = F_REF / spur.PATTERN
    amplitudes = [1e-3, 1e-3, 1e-3, 1e-3, 90e-3, 90e-3, 90e-3]
    level, offset = spur.fractional_spur(amplitudes, fundamental, spur.PATTERN, 70e6)
    assert offset == pytest.approx(25e6)
    with pytest.raises(MeasureError):
        spur.fractional_spur([1e-3, 1e-3], F_REF, 1, 70e6)
    with pytest.raises(MeasureError):
        spur.fractional_spur([], fundamental, spur.PATTERN, 70e6)
    with pytest.raises(MeasureError):
        spur.fractional_spur([1e-3, np.nan], fundamental, spur.PATTERN, 70e6)


def test_settled_pattern_is_centred_over_whole_patterns():
    pattern = spur.settled_pattern(spur.FRAC_WARM + spur.FRAC_READ)
    assert pattern.size == spur.FRAC_WARM + spur.FRAC_READ
    # 39322/65536 is not exactly 0.6, so the pattern creeps by about 12 fs a period
    assert abs(np.mean(pattern[:2 * spur.PATTERN])) < 0.1e-12
    assert np.allclose(pattern[:spur.PATTERN], pattern[spur.PATTERN:2 * spur.PATTERN], atol=0.1e-12)


# ----------------------------------------------------------------------------
# Balance and oscillator gain
# ----------------------------------------------------------------------------

def test_zero_charge_of_a_known_line():
    phases = np.array([60e-12, 120e-12])
    sources = phases - 250e-12
    charges = 0.4e-3 * (phases - 90e-12)
    source, zero, slope = spur.zero_charge(sources, phases, charges)
    assert zero == pytest.approx(90e-12, abs=1e-15)
    assert source == pytest.approx(-160e-12, abs=1e-15)
    assert slope == pytest.approx(0.4e-3)
    source, zero, slope = spur.zero_charge(sources[::-1], phases[::-1], charges[::-1])
    assert zero == pytest.approx(90e-12, abs=1e-15)


def test_zero_charge_follows_a_path_that_moves_with_the_offset():
    phases = np.array([60e-12, 120e-12])
    sources = np.array([-190e-12, -140e-12])      # the path grows by 10 ps over the two points
    charges = 0.4e-3 * (phases - 90e-12)
    source, _, _ = spur.zero_charge(sources, phases, charges)
    assert source == pytest.approx(-165e-12, abs=1e-15)


def test_zero_charge_refuses_a_wrong_sign_or_flat_points():
    phases = np.array([60e-12, 120e-12])
    with pytest.raises(MeasureError):
        spur.zero_charge(phases - 250e-12, phases, -0.4e-3 * (phases - 90e-12))
    with pytest.raises(MeasureError):
        spur.zero_charge([0.0, 1e-12], [60e-12, 60e-12], [1e-15, 2e-15])
    with pytest.raises(MeasureError):
        spur.zero_charge([0.0], [60e-12, 120e-12], [1e-15, 2e-15])


def test_lock_point_between_two_points():
    vtune, gain = spur.lock_point([0.9, 1.2], [4.89e9, 4.911e9], 4.9e9)
    assert gain == pytest.approx(70e6)
    assert vtune == pytest.approx(0.9 + 10e6 / 70e6)
    with pytest.raises(MeasureError):
        spur.lock_point([0.9, 1.2], [4.911e9, 4.89e9], 4.9e9)
    with pytest.raises(MeasureError):
        spur.lock_point([0.9, 1.2], [4.89e9, 4.911e9], 4.95e9)
    with pytest.raises(MeasureError):
        spur.lock_point([0.9], [4.89e9], 4.9e9)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

ENTRY = {"name": "typ", "process": "tt", "res": "typ", "cap": "typ", "hbt": "typ",
         "vdd": 2.5, "vddl": 1.2, "temp": 27}


def test_deck_loads_vtune_and_biases_the_monitor():
    deck = spur.spur_deck(ENTRY, np.zeros(3), 1.1, step=80e-12)
    assert "Xvar    vdd vdd vtune vdd 0 varactor" in deck
    assert "Vtap_mon it_mon ib_mon 0" in deck
    assert "Vm13 it_mon" not in deck
    assert len([line for line in deck.splitlines() if line.startswith("tran ")]) == 1
    assert any(line.startswith("tran ") and line.endswith(" 0 8e-11") for line in deck.splitlines())


def test_deck_fails_when_the_phase_deck_changes_under_it(monkeypatch):
    plain = pump.phase_deck
    monkeypatch.setattr(pump, "phase_deck", lambda *args, **kwargs: plain(*args, **kwargs).replace("Vm13 ", "Vx13 "))
    with pytest.raises(spice.SimulationError):
        spur.spur_deck(ENTRY, np.zeros(3), 1.1)
