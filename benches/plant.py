# ============================================================================
# plant.py    the pump's part of the loop's plant from one held sweep
# ============================================================================
#
# The model bench and the settling run both read the pump's charge curve,
# its switch gates' overlap and the divider's delay through cml2cmos from
# one held sweep of the pump bench's decks (pump.loop_zero_sweep), so both
# take them from here.

import sys

import numpy as np

from benches import pump, spice
from benches.measure import MeasureError, series
from model.margin import GAIN_SPAN     # the margin's span for the pump's gain, the curve line's too

DELAY_SPREAD  = 3e-12                   # largest spread of the divider's delay over cycles
CURVE_LEAST   = 5                       # fewest points of a held curve


def log(message):
    print(message, file=sys.stderr, flush=True)


def held_curve(phase, charge, least=CURVE_LEAST, reach=2e-9):
    """The held sweep's charge against phase error, in order of error,
    checked to rise through zero."""
    phase = series("phase errors", phase, least=least)
    charge = series("charges", charge, least=least)
    if phase.size != charge.size:
        raise MeasureError(f"{phase.size} phase errors against {charge.size} charges")
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("two cycles of the sweep share one phase error")
    if np.any(np.diff(charge) <= 0):
        raise MeasureError("net charge does not rise with phase error at every step")
    if not charge[0] < 0 < charge[-1]:
        raise MeasureError("net charge does not cross zero within the sweep")
    if np.max(np.abs(phase)) > reach:
        raise MeasureError(f"a phase error lies beyond {reach * 1e9:g} ns")
    return phase, charge


def curve_line(error, charge, zero, span=GAIN_SPAN):
    """The held curve's points on the least-squares line through those
    within span of the zero, moved to pass through the measured zero; its
    gain (A) and the points' rms departure from it as phase (s)."""
    error = series("phase errors", error, least=2)
    charge = series("charges", charge, least=2)
    if error.size != charge.size:
        raise MeasureError(f"{error.size} phase errors against {charge.size} charges")
    if not np.isfinite(zero) or not error[0] < zero < error[-1]:
        raise MeasureError(f"zero {zero * 1e12:.2f} ps lies outside the curve")
    near = np.abs(error - zero) <= span * (1 + 1e-9)
    if np.count_nonzero(near) < 2:
        raise MeasureError(f"fewer than two points within {span * 1e12:.0f} ps of the zero")
    gain = float(np.polyfit(error[near], charge[near], 1)[0])
    if not gain > 0:
        raise MeasureError(f"net charge does not rise with phase error ({gain:.3g} A)")
    line = gain * (error - zero)
    return error, line, gain, float(np.sqrt(np.mean((charge - line) ** 2)) / gain)


def divider_delays(time_axis, div_clk, sources, level):
    """Delay from each MMD output edge at its source (the middle of its
    ramp) to div_clk crossing level upwards at the PFD pin."""
    time_axis = series("times", time_axis)
    div_clk = series("div_clk", div_clk)
    sources = series("source edges", sources, least=1)
    if time_axis.size != div_clk.size:
        raise MeasureError("div_clk is not one value a time point")
    rising = spice.crossings(time_axis, div_clk, level, rising=True)
    delays = []
    for source in sources:
        after = rising[(rising > source) & (rising < source + pump.PERIOD / 2)]
        if after.size != 1:
            raise MeasureError(f"{after.size} div_clk edges within half a period after "
                               f"the source edge at {source * 1e9:.3f} ns")
        delays.append(after[0] - source)
    return np.array(delays)


def divider_delay(delays, spread=DELAY_SPREAD):
    delays = series("divider delays", delays, least=1)
    if np.ptp(delays) > spread:
        raise MeasureError(f"the divider's delay spreads by {np.ptp(delays) * 1e12:.2f} ps")
    if np.mean(delays) <= 0:
        raise MeasureError("div_clk rises before the MMD's output")
    return float(np.mean(delays))


def pump_plant(entry, swept, level):
    """The pump's part of the loop's plant from one held sweep of
    pump.loop_zero_sweep: the curve as its points' line through the zero,
    the switch gates' overlap at the calibrated edge and the divider's
    delay through cml2cmos near the zero."""
    zero, wave, offsets = swept["zero"], swept["wave"], swept["offsets"]
    phase = np.asarray(swept["phase"], dtype=float)[:pump.SWEEP_POINTS]
    charge = np.asarray(swept["charge"], dtype=float)[:pump.SWEEP_POINTS]
    found = {}

    # The points step by up to a third of their mean slope from one to the
    # next, and the model carries the curve on along its end segments, so
    # it is written as the points' line. The departure carries the pump's
    # nonlinearity instead (Loop model design notes).
    error, measured = held_curve(phase, charge)
    found["pump_error"], found["pump_charge"], gain, scatter = curve_line(error, measured, zero)
    log(f"model: detector zero {zero * 1e12:.2f} ps with the output held at {level:.4f} V, "
        f"curve of {phase.size} points from {phase.min() * 1e12:.1f} to {phase.max() * 1e12:.1f} ps")
    log(f"model: segment slopes {np.min(np.diff(measured) / np.diff(error)) * 1e6:.0f} to "
        f"{np.max(np.diff(measured) / np.diff(error)) * 1e6:.0f} uA; line {gain * 1e6:.1f} uA "
        f"through the zero, points {scatter * 1e12:.2f} ps rms from it")

    # the record's cycle at the calibrated edge, and its divider edges near the zero
    half = (pump.SWEEP_POINTS - 1) // 2
    found["pump_on_time"] = pump.gate_overlap(wave, entry, half + 1)
    shifts = np.concatenate([[offsets[0]], offsets])
    sources = pump.FIRST_EDGE + pump.PERIOD * np.arange(shifts.size) + shifts
    delays = divider_delays(wave[:, 0], wave[:, 2], sources, entry["vddl"] / 2)[1:phase.size + 1]
    near = np.abs(phase - zero) <= pump.FRAC_RANGE + 1e-15
    found["divider_delay"] = divider_delay(delays[near])
    log(f"model: switch gates overlap {found['pump_on_time'] * 1e12:.1f} ps at zero error; "
        f"divider delay through cml2cmos {found['divider_delay'] * 1e12:.2f} ps")
    return found
