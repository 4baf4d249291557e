# ============================================================================
# test_model_jitter.py    jitter estimate of the loop model
# ============================================================================

import struct

import numpy as np
import pytest

from model import jitter, margin
from model import filter as loop_filter
from model.loop import Noise
from parameter_sets import F_REF, hand_set

GAIN   = 0.44e-3
ZERO   = 10e-12
VTUNES = np.linspace(0.5, 2.0, 7)

# Filter, pump and oscillator of the jitter runs, in place of the hand-set loop's
LOOP = dict(
    c1=70e-12, c2=2.2e-12, c3=0.7e-12,
    pump_noise_density=8e-23, pump_on_time=0.9e-9, divider_delay=0.2e-9,
    lag_share=0.14, lag_tau=80e-9, pn_1mhz_dbc=-110.0, corner_1f3=1.5e5,
)


def make_params(**changes):
    bands = {18: (VTUNES, 4.8e9 + 65e6 * (VTUNES - 1.25)),
             27: (VTUNES, 5.0e9 + 65e6 * (VTUNES - 1.25))}
    return hand_set(gain=GAIN, zero=ZERO, points=81, **{**LOOP, "bands": bands, **changes})


# ----------------------------------------------------------------------------
# Spectrum and integral
# ----------------------------------------------------------------------------

def tone(hertz, amplitude=1e-12, cycles=1 << 17):
    return amplitude * np.sin(2 * np.pi * hertz * np.arange(cycles) / F_REF + 0.3)


def test_integral_of_tones_and_white_timing():
    root_half = 1 / np.sqrt(2)
    assert jitter.rms_jitter_ps(tone(1e6), F_REF) == pytest.approx(root_half, rel=0.02)
    assert jitter.rms_jitter_ps(tone(15e6), F_REF) == pytest.approx(root_half, rel=0.02)
    assert jitter.rms_jitter_ps(tone(2e3), F_REF) < 0.1 * root_half
    assert jitter.rms_jitter_ps(tone(40e6), F_REF) < 0.01 * root_half
    white = np.random.default_rng(5).standard_normal(1 << 18) * 2e-12
    expected = 2 * np.sqrt(2 * (2e7 - 1e4) / F_REF)
    assert jitter.rms_jitter_ps(white, F_REF) == pytest.approx(expected, rel=0.03)
    assert jitter.rms_jitter_ps(white, F_REF, 1e4, 1e7) == pytest.approx(expected / np.sqrt(2), rel=0.03)


def test_segment_resolves_the_lower_limit():
    length = jitter.segment_length(F_REF)
    assert F_REF / length <= 1e4 / 2.5 < 2 * F_REF / length


def test_short_or_garbled_records_fail():
    with pytest.raises(ValueError):
        jitter.rms_jitter_ps(tone(1e6, cycles=1000), F_REF)
    broken = tone(1e6)
    broken[50] = np.nan
    with pytest.raises(ValueError):
        jitter.rms_jitter_ps(broken, F_REF)
    with pytest.raises(ValueError):
        jitter.rms_jitter_ps(tone(1e6), F_REF, 1e4, 1e8)


# ----------------------------------------------------------------------------
# Loop against its closed form
# ----------------------------------------------------------------------------

def closed_loop_power(params, band, n_int, sigma, low, high):
    """White reference timing of rms sigma through G / (1 + G), integrated.

    The pump delivers its charge as a pulse of about a nanosecond at the
    edges, so the stepper samples the error without a hold, and G here
    leaves out the half-period hold delay that the margin carries."""
    volts, freqs = params.bands[band]
    target = 2 * n_int * F_REF
    vtune = np.interp(target, freqs, volts)
    segment = np.searchsorted(volts, vtune) - 1
    kvco = (freqs[segment + 1] - freqs[segment]) / (volts[segment + 1] - volts[segment])
    f = np.logspace(np.log10(low), np.log10(high), 4001)
    z = loop_filter.impedance(params, f) * margin.lag_response(f, params.lag_share, params.lag_tau)
    loop = margin.open_loop(f, z, GAIN, kvco, 2 * n_int, 0.0)
    density = 2 * sigma ** 2 / F_REF * np.abs(loop / (1 + loop)) ** 2
    return np.trapezoid(density, f)


def test_white_reference_follows_the_loop_low_pass():
    params = make_params()
    sigma = 1e-12
    lead, cycles = 4096, 1 << 16
    reference = np.random.default_rng(21).standard_normal(lead + cycles) * sigma
    phase = jitter.output_phase(params, 27, 20, 0, Noise(reference=reference), cycles, lead)
    for low, high in ((1e4, 2e7), (1e4, 1e6), (3e6, 2e7), (1e7, 2e7)):
        expected = np.sqrt(closed_loop_power(params, 27, 20, sigma, low, high)) * 1e12
        assert jitter.rms_jitter_ps(phase, F_REF, low, high) == pytest.approx(expected, rel=0.1)
    in_band = jitter.rms_jitter_ps(phase, F_REF, 1e4, 1e6)
    assert in_band == pytest.approx(sigma * 1e12 * np.sqrt(2 * (1e6 - 1e4) / F_REF), rel=0.15)
    assert jitter.rms_jitter_ps(phase, F_REF, 1e7, 2e7) < 0.2 * sigma * 1e12 * np.sqrt(2 * 1e7 / F_REF)


def test_modulator_alone_is_deterministic():
    params = make_params()
    first = jitter.jitter_estimate(params, None, 19, 13107, seed=3, sources=())
    again = jitter.jitter_estimate(params, None, 19, 13107, seed=3, sources=())
    assert first["band"] == 18
    assert set(first["shares_ps"]) == {"modulator"}
    assert first["total_ps"] == first["shares_ps"]["modulator"] == again["total_ps"]
    assert np.array_equal(first["density"]["total"], again["density"]["total"])
    assert 0.1 < first["total_ps"] < 5.0


# ----------------------------------------------------------------------------
# Phase noise and plot
# ----------------------------------------------------------------------------

def synthetic_result():
    offset = np.linspace(0, F_REF / 2, 1001)
    f_osc = 4.8e9
    level = 2 * 1e-10 / (2 * np.pi * f_osc) ** 2
    density = {name: np.full(offset.size, level) for name in ("total",) + jitter.SHARES}
    return {"total_ps": 1.0, "shares_ps": {name: 0.5 for name in jitter.SHARES}, "offset_hz": offset,
            "density": density, "f_osc_hz": f_osc}


def test_phase_noise_of_a_known_density():
    levels = jitter.phase_noise_by_source(synthetic_result())
    assert levels["offset_hz"][0] > 0
    for name in ("total",) + jitter.SHARES:
        assert levels[name] == pytest.approx(np.full(1000, -100.0), abs=1e-9)


def test_plot_is_a_small_png(tmp_path):
    path = tmp_path / "sources.png"
    jitter.plot_sources(synthetic_result(), path, "synthetic, estimate")
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", head[16:24])
    assert (width, height) == (540, 360)


# ----------------------------------------------------------------------------
# Garbled requests
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"cycles": -5},
    {"cycles": 1000},
    {"cycles": 131072.0},
    {"sources": ("pump", "crystal")},
    {"sources": "pump"},
    {"seed": -1},
    {"lead": -1},
    {"frac": 70000},
    {"n_int": 26},
    {"band": 27},
])
def test_garbled_requests_fail(changes):
    request = dict(band=None, n_int=19, frac=13107)
    request.update(changes)
    with pytest.raises(ValueError):
        jitter.jitter_estimate(make_params(), **request)
