# ============================================================================
# noise.py    random noise sources of the loop model
# ============================================================================
#
# Every source here is an estimate. ngspice devices are silent in transient,
# so each sequence is drawn from a density that a bench measured or that the
# datasheet condition gives, never from a transistor run.

import zlib

import numpy as np
from scipy.linalg import expm

from model import filter as loop_filter
from model.loop import Noise
from model.margin import phase_gain

SOURCES    = ("oscillator", "reference", "pump", "resistors", "departure")
BOLTZMANN  = 1.380649e-23
KELVIN     = 273.15
OFFSET_1M  = 1e6                      # oscillator phase noise is quoted at 1 MHz
OFFSET_REF = 1e4                      # reference phase noise is quoted at 10 kHz


def rng_for(seed, name):
    """Generator of one source, the same whichever other sources are drawn."""
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ValueError(f"seed must be a non-negative whole number, got {seed!r}")
    return np.random.default_rng([int(seed), zlib.crc32(name.encode())])


def shaped(rng, cycles, rate, density):
    """Zero-mean sequence with one-sided density density(f) (unit^2/Hz).

    A white sequence is shaped in frequency, so the record is periodic over
    its length and holds nothing below rate / cycles."""
    spectrum = np.fft.rfft(rng.standard_normal(cycles))
    f = np.fft.rfftfreq(cycles, 1.0 / rate)
    weight = np.zeros(f.size)
    weight[1:] = np.sqrt(density(f[1:]) * rate / 2.0)
    return np.fft.irfft(spectrum * weight, n=cycles)


def _finite(name, value, low=None):
    value = float(value)
    if not np.isfinite(value) or (low is not None and value < low):
        raise ValueError(f"{name} must be finite{'' if low is None else f' and at least {low}'}, got {value}")
    return value


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def oscillator_density(params, f, n_mean):
    """One-sided density (s^2/Hz) of the free-running oscillator's timing.

    L(f) = pn_1mhz (1 MHz / f)^2 (1 + corner_1f3 / f), the two regions summed
    as the phase-noise estimate sums them, at the output frequency 2 N f_ref.
    The timing density is 2 L / (2 pi f_osc)^2."""
    f = np.asarray(f, dtype=float)
    f_osc = 2.0 * n_mean * params.f_ref
    ssb = 10.0 ** (params.pn_1mhz_dbc / 10.0) * (OFFSET_1M / f) ** 2 * (1.0 + params.corner_1f3 / f)
    return 2.0 * ssb / (2.0 * np.pi * f_osc) ** 2


def oscillator(params, cycles, rng, n_mean):
    """Free-running oscillator's accumulated timing deviation (s) at every
    reference edge, an estimate from the ISF-based phase noise at 1 MHz and
    its 1/f^3 corner.

    White FM is a random walk whose step over one reference period T has
    the variance 2 pi^2 h T of a density h / f^2, which sampling makes exact.
    Flicker FM is drawn as the first difference of the timing, a 1/f
    sequence shaped in frequency to 4 sin^2(pi f T) h corner / f^3, and
    summed."""
    period = 1.0 / params.f_ref
    f_osc = 2.0 * n_mean * params.f_ref
    h = 2.0 * 10.0 ** (params.pn_1mhz_dbc / 10.0) * OFFSET_1M ** 2 / (2.0 * np.pi * f_osc) ** 2
    steps = rng.standard_normal(cycles) * np.sqrt(2.0 * np.pi ** 2 * h * period)
    if params.corner_1f3 > 0:
        steps += shaped(rng, cycles, params.f_ref,
                        lambda f: 4.0 * np.sin(np.pi * f * period) ** 2 * h * params.corner_1f3 / f ** 3)
    return np.cumsum(steps)


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def reference_density(params, f):
    """One-sided density (s^2/Hz) of the reference edges' timing.

    L(f) falls 10 dB a decade from its value at 10 kHz and is summed with
    the floor, and the timing density is 2 L / (2 pi f_ref)^2."""
    f = np.asarray(f, dtype=float)
    ssb = (10.0 ** (params.ref_noise_10khz_dbc / 10.0) * OFFSET_REF / f
           + 10.0 ** (params.ref_floor_dbc / 10.0))
    return 2.0 * ssb / (2.0 * np.pi * params.f_ref) ** 2


def reference(params, cycles, rng):
    """Timing error (s) of every reference edge, an estimate from the
    datasheet condition of the crystal oscillator.

    The floor is white up to half the reference frequency, which is all the
    edges can carry, and the 1/f part is shaped in frequency."""
    scale = 2.0 / (2.0 * np.pi * params.f_ref) ** 2
    floor = scale * 10.0 ** (params.ref_floor_dbc / 10.0)
    flicker = scale * 10.0 ** (params.ref_noise_10khz_dbc / 10.0) * OFFSET_REF
    white = rng.standard_normal(cycles) * np.sqrt(floor * params.f_ref / 2.0)
    return white + shaped(rng, cycles, params.f_ref, lambda f: flicker / f)


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------

def pump_charge_rms(params):
    """rms noise charge (C) a cycle of both pump sources over their overlap.

    A white current of single-sided density S over a window t carries a
    charge of variance S t / 2, and both sources conduct for the window."""
    density = _finite("pump noise density", params.pump_noise_density, 0.0)
    window = _finite("pump on-time", params.pump_on_time, 0.0)
    return float(np.sqrt(2.0 * density * window / 2.0))


def pump(params, cycles, rng):
    """Random charge (C) added to each cycle by the pump's own noise, an
    estimate from the pump bench's output noise density and its overlap."""
    return rng.standard_normal(cycles) * pump_charge_rms(params)


def departure_charge_rms(params):
    """rms charge (C) of the pump's departure under the modulator."""
    return _finite("pump departure", params.departure_rms, 0.0) * phase_gain(params)


def departure(params, cycles, rng):
    """Random charge (C) a cycle standing for the pump's departure from its
    static curve under the modulator, an estimate.

    The departure measured on the pump bench depends on the modulator's
    pattern and is not random. It is taken here as a white random charge of
    the same rms, the measured rms in phase times the curve's slope at its
    zero, which neither follows the pattern nor folds it."""
    return rng.standard_normal(cycles) * departure_charge_rms(params)


# ----------------------------------------------------------------------------
# Filter resistors
# ----------------------------------------------------------------------------

def discrete_covariance(a, q, h):
    """Covariance after h seconds of x' = a x + w, w white with two-sided
    density matrix q, by Van Loan's method."""
    a = np.asarray(a, dtype=float)
    n = a.shape[0]
    block = np.zeros((2 * n, 2 * n))
    block[:n, :n] = -a
    block[:n, n:] = q
    block[n:, n:] = a.T
    exponential = expm(block * h)
    covariance = exponential[n:, n:].T @ exponential[:n, n:]
    return (covariance + covariance.T) / 2.0


def resistor_covariance(params):
    """Covariance (V^2) of the filter states' increments over one reference
    period from the thermal noise of R1 and R3, 4kTR single-sided each."""
    a, b = loop_filter.state_space(params)
    kelvin = _finite("temperature", params.temperature) + KELVIN
    density = np.diag([0.0, 2.0 * BOLTZMANN * kelvin * params.r1, 2.0 * BOLTZMANN * kelvin * params.r3])
    b = np.asarray(b, dtype=float)
    return discrete_covariance(a, b @ density @ b.T, 1.0 / params.f_ref)


def resistors(params, cycles, rng):
    """Filter state increments (V), shape (cycles, 3), from the thermal noise
    of R1 and R3 over each reference period, an estimate at the corner's
    temperature.

    Drawn from the exact discrete covariance, so they stand for the
    continuous noise when the stepper carries the states across the period
    exactly and adds them at its end."""
    values, vectors = np.linalg.eigh(resistor_covariance(params))
    root = vectors * np.sqrt(np.clip(values, 0.0, None))
    return rng.standard_normal((cycles, root.shape[0])) @ root.T


# ----------------------------------------------------------------------------
# All sources
# ----------------------------------------------------------------------------

def synthesise(params, cycles, sources, seed, n_mean=None):
    """Noise of the chosen sources over cycles reference periods.

    n_mean, the mean division N, sets the output frequency 2 N f_ref that
    the oscillator's phase noise is quoted at, and is needed with that
    source alone. Pump noise and the departure both enter as charge and are
    summed. The modulator is no source here: its moduli run through the
    pump's measured curve in the stepper."""
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")
    if isinstance(sources, str):
        raise ValueError(f"sources must be a collection of names, got the string {sources!r}")
    sources = set(sources)
    unknown = sources - set(SOURCES)
    if unknown:
        raise ValueError(f"unknown noise sources {sorted(unknown)}, known are {list(SOURCES)}")
    cycles = int(cycles)
    rng = {name: rng_for(seed, name) for name in sources}

    fields = {}
    if "oscillator" in sources:
        if n_mean is None:
            raise ValueError("the oscillator's noise needs the mean division n_mean")
        fields["oscillator"] = oscillator(params, cycles, rng["oscillator"], _finite("n_mean", n_mean, 1.0))
    if "reference" in sources:
        fields["reference"] = reference(params, cycles, rng["reference"])
    charges = [generate(params, cycles, rng[name]) for name, generate in
               (("pump", pump), ("departure", departure)) if name in sources]
    if charges:
        fields["pump"] = sum(charges)
    if "resistors" in sources:
        fields["filter"] = resistors(params, cycles, rng["resistors"])
    return Noise(**fields)
