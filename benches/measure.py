# ============================================================================
# measure.py    loop figures from simulated waveforms
# ============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


def series(name, values, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers ({error})") from error
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{name}: need at least {least} values, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: values are not all finite")
    return array


def _increasing(name, times):
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name}: edge times are not increasing")


# ----------------------------------------------------------------------------
# Divider counts
# ----------------------------------------------------------------------------

CYCLE_TOLERANCE = 0.4              # a period this far from whole cycles is an error


def cycle_positions(osc_edges, div_edges):
    """Each divider edge's place on the oscillator record, in cycles.

    The whole part counts the oscillator edges up to it and the fraction is
    its place between the two around it. Periods are taken between these
    places rather than by counting edges, because an edge within a hair of
    an oscillator crossing would move one cycle between neighbouring periods."""
    osc = series("oscillator edges", osc_edges, least=2)
    div = series("divider edges", div_edges, least=0)
    _increasing("oscillator edges", osc)
    _increasing("divider edges", div)
    index = np.searchsorted(osc, div, side="right") - 1
    if np.any(index < 0) or np.any(index >= osc.size - 1):
        raise MeasureError("a divider edge lies outside the oscillator record")
    return index + (div - osc[index]) / (osc[index + 1] - osc[index])


def count_errors(osc_edges, div_edges, moduli, latency):
    """Divider periods whose oscillator cycle count differs from 2 x modulus.

    moduli[i] is the modulus sent after divider edge i; it governs the
    period from edge i + latency to edge i + latency + 1. Returns
    (errors, periods judged)."""
    osc = series("oscillator edges", osc_edges)
    div = series("divider edges", div_edges)
    sent = series("moduli", moduli, least=1)
    _increasing("oscillator edges", osc)
    _increasing("divider edges", div)
    if latency < 0:
        raise MeasureError("latency must not be negative")
    errors = judged = 0
    for index, modulus in enumerate(sent):
        start = index + latency
        if start + 1 >= div.size:
            break
        length = np.diff(cycle_positions(osc, div[start:start + 2]))[0]
        judged += 1
        errors += int(abs(length - 2 * round(modulus)) >= CYCLE_TOLERANCE)
    if judged == 0:
        raise MeasureError("no divider period could be judged")
    return errors, judged


# ----------------------------------------------------------------------------
# Phase and frequency
# ----------------------------------------------------------------------------

def pair_edges(ref_edges, div_edges):
    """For each reference edge, the nearest divider edge within half a period."""
    ref = series("reference edges", ref_edges)
    div = series("divider edges", div_edges)
    _increasing("reference edges", ref)
    _increasing("divider edges", div)
    period = np.median(np.diff(ref))
    index = np.clip(np.searchsorted(div, ref), 1, div.size - 1)
    left, right = div[index - 1], div[index]
    nearest = np.where(ref - left < right - ref, left, right)
    chosen = np.where(ref - left < right - ref, index - 1, index)
    keep = np.abs(nearest - ref) < period / 2
    return ref[keep], nearest[keep], chosen[keep]


def mean_excess(moduli, n_mean):
    """Long-run mean of the accumulated modulus excess, in input cycles.

    The modulator's signal path delays the fraction by a few cycles, so the
    accumulated excess of a settled modulator sits about a constant rather
    than about zero. A locked loop centres the raw phase error, so this
    constant is removed from the quantisation."""
    sent = series("moduli", moduli, least=64)
    return float(np.mean(np.cumsum(sent - n_mean)))


def quantisation(moduli, n_mean, t_in, latency, boundaries, centre=0.0):
    """Accumulated modulator quantisation at divider edge indices.

    The modulus sent after edge i governs period i + latency, so the error
    accumulated at edge k is t_in x sum of (modulus - N) over the moduli
    sent at edges 0 .. k - latency - 1. Edges before the first governed
    period have no modulator history and come back as NaN."""
    sent = series("moduli", moduli, least=1)
    excess = np.concatenate([[0.0], np.cumsum(sent - n_mean)])
    steps = np.asarray(boundaries) - latency
    if np.any(steps >= excess.size):
        raise MeasureError("a divider edge lies past the moduli sent")
    result = np.full(steps.shape, np.nan)
    known = steps >= 0
    result[known] = t_in * (excess[steps[known]] - centre)
    return result


def phase_errors(ref_edges, div_edges, moduli, n_mean, latency, zero=0.0, centre=0.0):
    """Phase error at the PFD for each paired reference edge, net of the
    modulator's accumulated quantisation and of the detector's zero.

    Positive means the divider edge is late. Returns (reference edges,
    raw errors, net errors)."""
    ref, div, index = pair_edges(ref_edges, div_edges)
    t_in = np.median(np.diff(ref)) / n_mean
    raw = div - ref
    net = raw - quantisation(moduli, n_mean, t_in, latency, index, centre) - zero
    keep = np.isfinite(net)
    if not np.any(keep):
        raise MeasureError("no reference edge pairs with a governed divider period")
    return ref[keep], raw[keep], net[keep]


def closing_edge(moduli, n_mean, latency, centre, earliest, window=64):
    """Divider edge at which to enable the PFD, and how far the integrated
    quantisation there lies from its mean, in input cycles.

    From that edge on, the pump integrates the modulator's quantisation. The
    edge is chosen after the modulator's start-up where the integrated
    quantisation equals its mean over the following `window` cycles, so the
    loop starts in its fractional steady state."""
    sent = series("moduli", moduli, least=1)
    last = latency + 16
    if latency < 0 or window < 1:
        raise MeasureError("latency must not be negative and the window must hold a cycle")
    if earliest >= last:
        raise MeasureError(f"no closing edge from {earliest} before edge {last}")
    if sent.size < last + window:
        raise MeasureError(f"{sent.size} moduli, short of the {last + window} the choice reads")
    index = np.arange(latency, sent.size)
    q = quantisation(sent, n_mean, 1.0, latency, index, centre)
    integral = np.cumsum(q)
    best, choice = None, None
    for edge in range(max(earliest, latency + 3), last):
        position = edge - latency
        offset = abs(integral[position - 1] - np.mean(integral[position:position + window]))
        if best is None or offset < best - 1e-9:
            best, choice = offset, edge
    return choice, float(best)


def mean_frequency(osc_edges, start, stop):
    """Mean frequency of the oscillator edges inside [start, stop]."""
    osc = series("oscillator edges", osc_edges)
    _increasing("oscillator edges", osc)
    inside = osc[(osc >= start) & (osc <= stop)]
    if inside.size < 3:
        raise MeasureError("window holds fewer than three oscillator edges")
    return (inside.size - 1) / (inside[-1] - inside[0])


# ----------------------------------------------------------------------------
# Pump charge sign
# ----------------------------------------------------------------------------

def cycle_charge(time, current, centres, period, before=None):
    """Net charge of current over one period about each time, opening
    `before` ahead of it (half a period when not given)."""
    t = series("time", time)
    i = series("current", current)
    if t.size != i.size:
        raise MeasureError("time and current differ in length")
    _increasing("time", t)
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    centres = series("centres", centres, least=1)
    before = period / 2 if before is None else float(before)
    if not 0 <= before <= period:
        raise MeasureError("the window must open within a period before the edge")
    low, high = centres - before, centres - before + period
    if low[0] < t[0] or high[-1] > t[-1]:
        raise MeasureError("a charge window lies outside the record")
    return np.interp(high, t, cumulative) - np.interp(low, t, cumulative)


def sign_errors(charges, errors, gain_sign, threshold):
    """Cycles whose net charge has the wrong sign for the phase error.

    A late divider edge (positive error) needs the oscillator faster, so the
    charge into the filter must have the sign of the tuning gain. Cycles with
    |error| under threshold are not judged. Returns (errors, cycles judged)."""
    charge = series("charges", charges, least=1)
    error = series("errors", errors, least=1)
    if charge.size != error.size:
        raise MeasureError("charges and errors differ in length")
    if gain_sign not in (-1, 1):
        raise MeasureError("gain sign must be +1 or -1")
    judged = np.abs(error) >= threshold
    wrong = np.sign(charge[judged]) != gain_sign * np.sign(error[judged])
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def charge_zero(errors, charges, gain_sign):
    """Raw phase error at which the line through each cycle's charge against
    its error crosses zero: the loop's own balance.

    The line must rise with the error when the tuning gain is positive and
    fall when it is negative, as sign_errors judges each cycle."""
    error = series("errors", errors, least=3)
    charge = series("charges", charges, least=3)
    if charge.size != error.size:
        raise MeasureError("charges and errors differ in length")
    if gain_sign not in (-1, 1):
        raise MeasureError("gain sign must be +1 or -1")
    if np.ptp(error) <= 0:
        raise MeasureError("errors do not vary, so no line can be fitted")
    slope, intercept = np.polyfit(error, charge, 1)
    if np.sign(slope) != gain_sign:
        raise MeasureError(f"charge moves by {slope * 1e3:.3g} fC/ps against the error, "
                           f"the wrong way for a gain sign of {gain_sign:+d}")
    return float(-intercept / slope)


# ----------------------------------------------------------------------------
# Trapezoidal frequency warp
# ----------------------------------------------------------------------------

def _warp_args(frequency, step):
    f = float(frequency)
    h = float(step)
    if not (np.isfinite(f) and np.isfinite(h)) or f <= 0 or h <= 0:
        raise MeasureError("frequency and step must be positive and finite")
    if f * h >= 0.5:
        raise MeasureError(f"{f * h:.3g} cycles a step: under two steps a cycle")
    return f, h


def trap_warp(frequency, step):
    """Rate at which trap at a fixed step runs an LC tank of this frequency.

    The trapezoidal rule turns a harmonic oscillator by 2 atan(w h / 2) a
    step instead of w h, so the tank runs slow by about 3.3/n^2 at n steps
    a cycle."""
    f, h = _warp_args(frequency, step)
    return float(np.arctan(np.pi * f * h) / (np.pi * h))


def trap_unwarp(frequency, step):
    """Tank frequency from the rate that trap at a fixed step showed."""
    f, h = _warp_args(frequency, step)
    return float(np.tan(np.pi * f * h) / (np.pi * h))


def trap_unwarp_steps(times, start, stop, cycles):
    """Tank frequency from whole cycles between start and stop, read from
    the time points that trap actually took.

    Each step h turns the tank by 2 atan(pi f h) instead of 2 pi f h. The
    frequency is the f whose turns over the steps inside the window, with
    the steps at its ends counted by the share that lies inside, add up to
    2 pi a cycle. At a fixed step this is trap_unwarp."""
    t = series("time points", times, least=3)
    _increasing("time points", t)
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)) or not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the time points")
    if not (float(cycles) > 0 and np.isfinite(float(cycles))):
        raise MeasureError("cycles must be positive")
    h = np.diff(t)
    inside = np.clip(np.minimum(t[1:], stop) - np.maximum(t[:-1], start), 0.0, None) / h
    used = inside > 0
    h, inside = h[used], inside[used]
    shown = float(cycles) / (stop - start)
    if shown * h.max() >= 0.5:
        raise MeasureError(f"{shown * h.max():.3g} cycles a step: under two steps a cycle")

    def turns(f):
        return np.sum(inside * 2 * np.arctan(np.pi * f * h)) / (2 * np.pi) - float(cycles)

    # turns() rises with f; the tank runs at least as fast as trap shows it
    low, high = shown, shown
    while turns(high) < 0:
        high *= 1.01
        if np.pi * high * h.max() >= 0.5 * np.pi - 1e-9:
            raise MeasureError("steps too long for the shown frequency")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if turns(middle) < 0:
            low = middle
        else:
            high = middle
        if high - low <= 1e-13 * high:
            break
    return 0.5 * (low + high)
