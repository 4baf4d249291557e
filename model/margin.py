# ============================================================================
# margin.py    least phase margin of the loop model
# ============================================================================

import numpy as np

from model import filter as loop_filter

# ----------------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------------

DIVISION      = (38.4, 40.32)         # 2N at 9.6 and 10.08 Gb/s
RANGE_EDGE    = 0.5                   # pump output range is 0.5 V to vdd - 0.5 V
VTUNE_POINTS  = 7
F_START       = 1e4
F_STOP        = 1e8
POINTS_DEC    = 200
GAIN_SPAN     = 100e-12               # phase points about the zero for the pump's gain
LAG_TAUS      = np.logspace(np.log10(3e-9), np.log10(3e-6), 76)


class MarginError(ValueError):
    pass


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MarginError(f"{name} is not a number ({error})") from error
    if not np.isfinite(value) or value <= 0:
        raise MarginError(f"{name} must be a positive number, got {value}")
    return value


# ----------------------------------------------------------------------------
# Pump gain
# ----------------------------------------------------------------------------

def curve_zero(error, charge):
    """Phase error (s) at which a pump curve gives no charge."""
    error = np.asarray(error, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if error.ndim != 1 or error.shape != charge.shape or error.size < 2:
        raise MarginError("pump curve needs matching error and charge arrays")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(charge))):
        raise MarginError("pump curve holds values that are not finite")
    if np.any(np.diff(error) <= 0) or np.any(np.diff(charge) <= 0):
        raise MarginError("pump curve is not increasing")
    if not charge[0] <= 0.0 <= charge[-1]:
        raise MarginError(f"pump charge {charge[0]:.3g} to {charge[-1]:.3g} C never crosses zero")
    return float(np.interp(0.0, charge, error))


def curve_gain(error, charge):
    """Net pump charge per second of phase error through a curve's zero (A),
    the least-squares line through its points within GAIN_SPAN of the zero."""
    zero = curve_zero(error, charge)
    error = np.asarray(error, dtype=float)
    charge = np.asarray(charge, dtype=float)
    near = np.abs(error - zero) <= GAIN_SPAN * (1 + 1e-9)
    if near.sum() < 2:
        raise MarginError(f"pump curve has {near.sum()} points within {GAIN_SPAN * 1e12:.0f} ps "
                          f"of its zero at {zero * 1e12:.1f} ps, two or more are needed")
    slope = float(np.polyfit(error[near], charge[near], 1)[0])
    if not slope > 0:
        raise MarginError(f"pump charge does not rise with phase error ({slope:.3g} A)")
    return slope


def detector_zero(params):
    """Phase error (s) at which the pump's measured curve gives no charge."""
    return curve_zero(params.pump_error, params.pump_charge)


def phase_gain(params):
    """The pump's phase gain (A) of its measured curve, as curve_gain."""
    return curve_gain(params.pump_error, params.pump_charge)


# ----------------------------------------------------------------------------
# Oscillator gain
# ----------------------------------------------------------------------------

def band_table(params, band):
    """Tuning voltages (V) and frequencies (Hz) of one band, checked."""
    if band not in params.bands:
        raise MarginError(f"band {band} is not in the parameter file (bands {sorted(params.bands)})")
    volts, freqs = (np.asarray(values, dtype=float) for values in params.bands[band])
    if volts.ndim != 1 or volts.size < 2 or freqs.shape != volts.shape:
        raise MarginError(f"band {band}: tuning table needs two or more matching points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise MarginError(f"band {band}: tuning table holds values that are not finite")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise MarginError(f"band {band}: tuning table is not increasing")
    return volts, freqs


def oscillator_gain(params, band, vtune):
    """Local tuning gain (Hz/V) of a band's table at each vtune inside it.

    The gain at the table's own points is that of np.gradient, as the filter
    bench takes it, and is interpolated linearly between them."""
    volts, freqs = band_table(params, band)
    vtune = np.asarray(vtune, dtype=float)
    if np.any(vtune < volts[0]) or np.any(vtune > volts[-1]):
        raise MarginError(f"band {band}: vtune outside its table {volts[0]:.3f} to {volts[-1]:.3f} V")
    gains = np.gradient(freqs, volts, edge_order=2 if volts.size > 2 else 1)
    if np.any(gains <= 0):
        raise MarginError(f"band {band}: oscillator gain is not positive over its table")
    return np.interp(vtune, volts, gains)


def lag_share(share):
    """The lagging share of a step, checked to lie in [0, 1)."""
    try:
        share = float(share)
    except (TypeError, ValueError) as error:
        raise MarginError(f"lag share is not a number ({error})") from error
    if not np.isfinite(share) or not 0.0 <= share < 1.0:
        raise MarginError(f"lag share must lie in [0, 1), got {share}")
    return share


def lag_response(f, share, tau):
    """K_vco(s)/K_vco when a share of the frequency step lags by one pole."""
    share = lag_share(share)
    tau = _positive("lag time constant", tau)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 1.0 - share + share / (1.0 + s * tau)


# ----------------------------------------------------------------------------
# Open loop and margin
# ----------------------------------------------------------------------------

def open_loop(f, z, gain, kvco, division, delay):
    """Open-loop gain of pump, filter transimpedance, oscillator and divider.

    gain is the pump's charge per second of phase error (A), kvco in Hz/V
    and z the transimpedance onto vtune, lag included where it applies."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return gain * np.asarray(z) * kvco / (s * division) * np.exp(-s * delay)


def sweep(f, z):
    """Frequencies and impedances of one sweep, checked."""
    freq = np.asarray(f, dtype=float)
    try:
        imp = np.asarray(z, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MarginError(f"impedance is not numbers ({error})") from error
    if freq.ndim != 1 or freq.size < 10 or imp.shape != freq.shape:
        raise MarginError(f"need at least 10 frequencies with an impedance each, got {freq.shape} and {imp.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(imp))):
        raise MarginError("frequency or impedance holds values that are not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MarginError("frequencies are not positive and increasing")
    return freq, imp


def margin(f, z, gain, kvco, division, delay):
    """Crossover (Hz) and phase margin (deg) of the open loop.

    The gain must cross unity exactly once inside the sweep, downwards."""
    freq, imp = sweep(f, z)
    gain = _positive("pump gain", gain)
    kvco = _positive("oscillator gain", kvco)
    division = _positive("division", division)
    if not np.isfinite(delay) or delay < 0:
        raise MarginError(f"delay must be zero or positive, got {delay}")

    loop = open_loop(freq, imp, gain, kvco, division, delay)
    level = np.log(np.abs(loop))
    if np.any(~np.isfinite(level)):
        raise MarginError("open-loop gain is zero somewhere in the sweep")
    changes = np.nonzero(np.diff(np.sign(level)) != 0)[0]
    if changes.size != 1 or level[changes[0]] <= 0:
        raise MarginError(f"open-loop gain crosses unity {changes.size} times, not once downwards")

    # log-log interpolation between the samples either side
    k = changes[0]
    ratio = level[k] / (level[k] - level[k + 1])
    f_cross = np.exp(np.log(freq[k]) + ratio * np.log(freq[k + 1] / freq[k]))
    step = np.angle(loop[k + 1] / loop[k])
    phase = np.angle(loop[k]) + ratio * step
    pm = (180.0 + np.degrees(phase) + 180.0) % 360.0 - 180.0
    return float(f_cross), float(pm)


def lag_margin(f, z, gain, kvco, division, share, delay, taus=LAG_TAUS):
    """Crossover (Hz), margin (deg) and tau (s) of the least margin over the
    lag time constants in taus.

    The tail of the step response is not one pole. A mix of poles with the
    same total share lags less in phase, to first order in the share, than
    one pole at the worst tau, so the least margin over a wide span of tau
    stands below the margin of the real response."""
    freq, imp = sweep(f, z)
    taus = np.asarray(taus, dtype=float)
    if taus.ndim != 1 or taus.size == 0:
        raise MarginError("no lag time constants")
    worst = None
    for tau in taus:
        cross, pm = margin(freq, imp * lag_response(freq, share, tau), gain, kvco, division, delay)
        if worst is None or pm < worst[1]:
            worst = (cross, pm, float(tau))
    return worst


def least_margin(points):
    """The point of least phase margin from a list of dicts with key "pm"."""
    if not points:
        raise MarginError("no margin points")
    for point in points:
        if "pm" not in point or not np.isfinite(point["pm"]):
            raise MarginError(f"margin point without a finite margin: {point}")
    return min(points, key=lambda point: point["pm"])


# ----------------------------------------------------------------------------
# Model margin
# ----------------------------------------------------------------------------

def bands_for(params, division):
    """Codes whose table reaches division times the reference frequency."""
    target = division * params.f_ref
    codes = []
    for code in sorted(params.bands):
        _, freqs = band_table(params, code)
        if freqs[0] <= target <= freqs[-1]:
            codes.append(code)
    if not codes:
        raise MarginError(f"no band reaches {target / 1e9:.4f} GHz for 2N {division}")
    return codes


def phase_margin(params, divisions=DIVISION, points=VTUNE_POINTS):
    """Least phase margin over division, band and vtune, and where it lies.

    Each division is taken on every band whose table reaches it, at the
    vtune points from 0.5 V to vdd - 0.5 V that lie inside that band's
    table. The loop is the exact filter impedance, the hold delay of half a
    reference period, the pump's phase gain and the oscillator's lag. The
    result holds pm_deg, cross_hz, band, vtune, division and kvco of the
    least margin, the margin without the lag there (pm_lag_free_deg), the
    pump gain and every point."""
    if int(points) != points or points < 1:
        raise MarginError(f"points must be a positive whole number, got {points}")
    if len(divisions) == 0:
        raise MarginError("no division given")
    delay = 0.5 / _positive("reference frequency", params.f_ref)
    gain = phase_gain(params)
    freq = np.logspace(np.log10(F_START), np.log10(F_STOP),
                       int(round(POINTS_DEC * np.log10(F_STOP / F_START))) + 1)
    z = np.asarray(loop_filter.impedance(params, freq), dtype=complex)
    lag = lag_response(freq, params.lag_share, params.lag_tau)
    vtunes = np.linspace(RANGE_EDGE, params.vdd - RANGE_EDGE, int(points))

    found = []
    for division in divisions:
        division = _positive("division", division)
        for code in bands_for(params, division):
            volts, _ = band_table(params, code)
            inside = vtunes[(vtunes >= volts[0]) & (vtunes <= volts[-1])]
            if inside.size == 0:
                raise MarginError(f"band {code}: no vtune point from {RANGE_EDGE} V to "
                                  f"{params.vdd - RANGE_EDGE:.2f} V inside its table")
            for vtune, kvco in zip(inside, oscillator_gain(params, code, inside)):
                cross, pm = margin(freq, z * lag, gain, kvco, division, delay)
                free_cross, free_pm = margin(freq, z, gain, kvco, division, delay)
                found.append({"pm": pm, "cross": cross, "pm_lag_free": free_pm, "cross_lag_free": free_cross,
                              "band": code, "vtune": float(vtune), "division": division, "kvco": float(kvco)})

    worst = least_margin(found)
    return {
        "pm_deg":          worst["pm"],
        "cross_hz":        worst["cross"],
        "band":            worst["band"],
        "vtune":           worst["vtune"],
        "division":        worst["division"],
        "kvco":            worst["kvco"],
        "pm_lag_free_deg": worst["pm_lag_free"],
        "gain_a":          gain,
        "points":          found,
    }
