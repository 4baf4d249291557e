# ============================================================================
# loop.py    edge-by-edge loop model, one reference cycle a step
# ============================================================================
#
# Reference edge k lies at k T_ref plus its timing error. The oscillator's
# phase psi, in output cycles, is kept relative to the count of the next
# divider edge, so that edge leaves the oscillator where psi reaches zero
# and reaches the PFD pin divider_delay later. Over a cycle the table's
# segment at the cycle's start is frozen, f = F + K v_eff, so with the
# filter and lag in modal form (rates mu_i, modes y_i, pump drive b_i,
# v_eff = sum c_i y_i) a stretch of h seconds at constant pump current I
# gives exactly
#
#   y_i(h) = exp(mu_i h) y_i + phi1(mu_i, h) b_i I
#   psi(h) = psi + F h + K sum c_i (phi1(mu_i, h) y_i + phi2(mu_i, h) b_i I)
#
# with phi1 = (exp(mu h) - 1) / mu and phi2 = (exp(mu h) - 1 - mu h) / mu^2.
# The divider edge is the root of psi(h) by Newton, whose slope is the
# frequency f(v_eff(h)).
#
# The modulus sent at divider edge k governs the period from edge k + 1 to
# edge k + 2, so each step's modulus is held for a cycle. The net phase
# error is the error less the modulator's accumulated quantisation at the
# edge and less the detector zero at the pump's output level, as the loop
# bench reads its transistor runs.

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.filter import SERIES_LIMIT, state_space
from model.oscillator import Table, lag_modes
from model.pump import Pump

ROOT = Path(__file__).resolve().parents[1]
NEWTON_LIMIT  = 12
NEWTON_STEP   = 1e-13             # a last Newton step this short leaves far under an attosecond
IMPULSE_WIDTH = 1e-15             # shorter pulses are delivered as a step of charge


class LoopError(ValueError):
    pass


@dataclass
class Noise:
    """Per-cycle noise, None for a silent source.

    reference: timing error of each reference edge (s). oscillator: the
    free-running oscillator's accumulated timing deviation at each
    reference period (s); its first difference is added to the phase in
    each cycle, so cycle 0 adds nothing. pump: random charge added to each
    cycle's pulse (C). filter: filter state increments from the resistors'
    noise, shape (cycles, 3), added at the end of each cycle (V)."""
    reference: np.ndarray = None
    oscillator: np.ndarray = None
    pump: np.ndarray = None
    filter: np.ndarray = None


@dataclass(frozen=True)
class Cycle:
    ref_edge: float
    div_edge: float
    error: float
    charge: float
    vtune: float
    output_phase: float
    net: float
    level: float


FIELDS = ("ref_edge", "div_edge", "error", "charge", "vtune", "output_phase", "net", "level")


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise LoopError(f"{name} {value!r} is not finite")
    return value


class Loop:
    def __init__(self, params, band, n_mean):
        if band not in params.bands:
            raise LoopError(f"band {band!r} is not in the {params.corner} parameters "
                            f"(bands {sorted(params.bands)})")
        self.n_mean = _finite("mean division", n_mean)
        if self.n_mean <= 0:
            raise LoopError(f"mean division {n_mean} must be positive")
        self.params = params
        self.band = band
        self.period = 1.0 / params.f_ref
        self.f_target = 2.0 * self.n_mean * params.f_ref
        self.t_in = self.period / self.n_mean
        self.delay = float(params.divider_delay)
        self.pump = Pump(params)
        self.table = Table(*params.bands[band])

        # filter and lag in modal form
        a, b = state_space(params)
        rates, vectors, inverse, drive, weights = lag_modes(a, b[:, 0], params.lag_share, params.lag_tau)
        self.vectors = vectors
        self.inverse = inverse
        self.noise_map = inverse[:, :3]
        self.modes = [(float(mu), float(c), float(d)) for mu, c, d in zip(rates, weights, drive)]
        self.tune_row = [float(value) for value in vectors[2]]
        self.in_row = [float(value) for value in vectors[1]]

        self.noise = None
        self.state = None

    # ------------------------------------------------------------------------
    # Set-up
    # ------------------------------------------------------------------------

    def lock_vtune(self):
        """vtune at which the band's table gives 2 N f_ref."""
        return self.table.inverse(self.f_target)

    def detector_zero(self, level):
        """Detector zero (s) with the pump's output at level (V)."""
        return self.pump.zero(level)

    def preset(self, vtune, phase_error, modulus=None, quantisation=0.0):
        """Every filter state at vtune, the lag at rest, and the first
        divider edge phase_error late of the first reference edge (raw,
        t_div - t_ref).

        modulus governs the period after the first divider edge, having
        been sent at the edge before it (n_int when not given, as a divider
        starts). quantisation is the modulator's accumulated quantisation
        at the first divider edge (s), as benches/measure.py's quantisation
        gives it about its centre, from which the net error is counted."""
        vtune = _finite("vtune", vtune)
        phase_error = _finite("phase error", phase_error)
        if abs(phase_error) >= self.period / 2:
            raise LoopError(f"phase error {phase_error:.4g} s is not within half a reference period")
        modulus = int(self.n_mean) if modulus is None else int(modulus)
        y = [float(value) for value in self.inverse @ np.full(4, vtune)]

        # at rest the frequency is constant up to the first edge
        frequency = self.table.at(vtune)
        edge = phase_error - self.delay
        start = min(edge, 0.0)
        psi = -frequency * (edge - start)
        self.state = {
            "y": y, "psi": psi, "time": start, "count": 0, "cycle": 0,
            "governing": modulus, "quantisation": _finite("quantisation", quantisation),
            "origin": psi + frequency * (0.0 - start),
        }

    # ------------------------------------------------------------------------
    # Exact stretch at constant current
    # ------------------------------------------------------------------------

    def _stretch(self, y, h, current):
        """Modes after h seconds at current, the integral of v_eff over
        them and v_eff at their end."""
        after = []
        integral = 0.0
        level = 0.0
        for (rate, weight, drive), z in zip(self.modes, y):
            x = rate * h
            if -SERIES_LIMIT < x < SERIES_LIMIT:
                p1 = h * (1.0 + x * (0.5 + x * (1.0 / 6.0 + x * (1.0 / 24.0))))
                p2 = h * h * (0.5 + x * (1.0 / 6.0 + x * (1.0 / 24.0 + x * (1.0 / 120.0))))
                grow = 1.0 + rate * p1
            else:
                m1 = math.expm1(x)
                p1 = m1 / rate
                p2 = (m1 - x) / (rate * rate)
                grow = m1 + 1.0
            forced = drive * current
            new = grow * z + p1 * forced
            integral += weight * (p1 * z + p2 * forced)
            level += weight * new
            after.append(new)
        return after, integral, level

    # ------------------------------------------------------------------------
    # One reference cycle
    # ------------------------------------------------------------------------

    def _cycle(self, modulus, enable, boost, standby, index):
        state = self.state
        if state is None:
            raise LoopError("preset the loop before stepping it")
        y = state["y"]
        psi = state["psi"]
        now = state["time"]
        cycle = state["cycle"]
        pump = self.pump
        f_target = self.f_target

        # noise of this cycle
        ref_error = osc_step = pump_noise = 0.0
        increment = None
        if index is not None:
            noise = self.noise
            if noise is None:
                raise LoopError("a noise index without noise")
            if noise.reference is not None:
                ref_error = float(noise.reference[index])
            if noise.oscillator is not None and index > 0:
                osc_step = float(noise.oscillator[index]) - float(noise.oscillator[index - 1])
            if noise.pump is not None:
                pump_noise = float(noise.pump[index])
            if noise.filter is not None:
                increment = noise.filter[index]

        # a later-running oscillator is behind in phase
        psi -= f_target * osc_step

        # table segment frozen at the cycle's start
        level = sum(weight * z for (_, weight, _), z in zip(self.modes, y))
        slope, intercept = self.table.segment(level)
        idle = 0.0
        if standby:
            if pump.leakage is None:
                raise LoopError("standby asked of a plant's parameters, which hold no leakage")
            idle = pump.leakage

        # oscillator edge, Newton on psi(h) = 0
        frequency = intercept + slope * level
        if frequency <= 0:
            raise LoopError(f"cycle {cycle}: the band's table gives {frequency:.4g} Hz at {level:.4g} V")
        h = -psi / frequency
        for _ in range(NEWTON_LIMIT):
            _, integral, end = self._stretch(y, h, idle)
            correction = (psi + intercept * h + slope * integral) / (intercept + slope * end)
            h -= correction
            if abs(correction) < NEWTON_STEP:
                break
        else:
            raise LoopError(f"cycle {cycle}: the divider edge did not converge")
        if h < 0:
            raise LoopError(f"cycle {cycle}: the oscillator's edge falls before the last pump pulse ended")
        ref_edge = cycle * self.period + ref_error
        div_edge = now + h + self.delay
        error = div_edge - ref_edge
        if abs(error) >= self.period / 2:
            raise LoopError(f"cycle {cycle}: phase error {error * 1e12:.1f} ps beyond half a reference "
                            f"period, a cycle slip the model does not hold")

        # the count moves on to the next edge
        governing = state["governing"]
        count = state["count"] + 2 * governing
        psi -= 2 * governing
        quantisation = state["quantisation"]

        # up to the pulse's start
        start = ref_edge if ref_edge < div_edge else div_edge
        if start < now:
            raise LoopError(f"cycle {cycle}: the pump pulse starts before the last one ended")
        if start > now:
            y, integral, _ = self._stretch(y, start - now, idle)
            psi += intercept * (start - now) + slope * integral
        output_level = sum(row * z for row, z in zip(self.in_row, y))

        # pump pulse, the error's length and at least the on time. This
        # cycle's divider edge was solved without its own pulse: through R3
        # and C3 a 300 ps pulse moves vtune by about 1.5 mV by that edge,
        # which moves it by far less than a femtosecond.
        charge = 0.0
        current = idle
        width = abs(error)
        if enable and not standby:
            charge = pump.charge(error, output_level, boost) + pump_noise
            width = pump.width(error)
            if width < IMPULSE_WIDTH:
                y = [z + drive * charge for (_, _, drive), z in zip(self.modes, y)]
                width = abs(error)
            else:
                current = idle + charge / width

        # through the pulse, sampled at the reference edge
        stop = start + width
        before = ref_edge - start
        if before > 0:
            y, integral, _ = self._stretch(y, before, current)
            psi += intercept * before + slope * integral
        vtune = sum(row * z for row, z in zip(self.tune_row, y))
        output_phase = ref_edge - count / f_target - (psi - state["origin"]) / f_target
        after = stop - ref_edge
        if after > 0:
            y, integral, _ = self._stretch(y, after, current)
            psi += intercept * after + slope * integral

        # resistor noise at the cycle's end
        if increment is not None:
            shift = self.noise_map @ np.asarray(increment, dtype=float)
            y = [z + float(d) for z, d in zip(y, shift)]

        net = error - quantisation - pump.zero(output_level)
        state.update(y=y, psi=psi, time=stop if stop > ref_edge else ref_edge, count=count,
                     cycle=cycle + 1, governing=int(modulus),
                     quantisation=quantisation + self.t_in * (governing - self.n_mean))
        return ref_edge, div_edge, error, charge, vtune, output_phase, net, output_level

    def step(self, modulus, pump_enable=True, boost=False, standby=False, noise_index=None):
        """One reference cycle; modulus is the one sent at this cycle's
        divider edge. noise_index picks this cycle's entries of the loop's
        noise (a Noise), which run() sets."""
        return Cycle(*self._cycle(modulus, pump_enable, boost, standby, noise_index))

    def run(self, moduli, noise=None, pump_enable=True, boost=False, standby=False):
        """One cycle for each modulus; flags are one value or one a cycle.
        Returns arrays named as the fields of Cycle."""
        moduli = [int(value) for value in np.asarray(moduli).ravel()]
        cycles = len(moduli)
        flags = []
        for name, value in (("pump_enable", pump_enable), ("boost", boost), ("standby", standby)):
            array = np.asarray(value, dtype=bool)
            if array.ndim == 0:
                array = np.full(cycles, bool(array))
            if array.shape != (cycles,):
                raise LoopError(f"{name}: {array.shape} values for {cycles} cycles")
            flags.append(array.tolist())
        if noise is not None:
            _check_noise(noise, cycles)

        rows = []
        saved = self.noise
        self.noise = noise
        try:
            for k, modulus in enumerate(moduli):
                rows.append(self._cycle(modulus, flags[0][k], flags[1][k], flags[2][k],
                                        None if noise is None else k))
        finally:
            self.noise = saved
        table = np.array(rows, dtype=float).reshape(cycles, len(FIELDS))
        return {name: table[:, column] for column, name in enumerate(FIELDS)}


def _check_noise(noise, cycles):
    for name in ("reference", "oscillator", "pump"):
        values = getattr(noise, name)
        if values is None:
            continue
        array = np.asarray(values, dtype=float)
        if array.ndim != 1 or array.size < cycles:
            raise LoopError(f"noise {name}: shape {array.shape}, need {cycles} values")
        if not np.all(np.isfinite(array[:cycles])):
            raise LoopError(f"noise {name}: values are not all finite")
    if noise.filter is not None:
        array = np.asarray(noise.filter, dtype=float)
        if array.ndim != 2 or array.shape[1] != 3 or array.shape[0] < cycles:
            raise LoopError(f"noise filter: shape {array.shape}, need ({cycles}, 3)")
        if not np.all(np.isfinite(array[:cycles])):
            raise LoopError("noise filter: values are not all finite")


# ----------------------------------------------------------------------------
# Agreement with the transistor run
# ----------------------------------------------------------------------------

def response_error_pct(model, transistor):
    """Largest difference of two phase-error responses over the cycles they
    share, in percent of the transistor response's largest magnitude there."""
    responses = []
    for name, values in (("model", model), ("transistor", transistor)):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise LoopError(f"{name} response: not numbers ({error})") from error
        if array.ndim != 1:
            raise LoopError(f"{name} response: shape {array.shape}, not one value a cycle")
        if array.size == 0:
            raise LoopError(f"{name} response: empty")
        if not np.all(np.isfinite(array)):
            raise LoopError(f"{name} response: values are not all finite")
        responses.append(array)
    shared = min(array.size for array in responses)
    model, transistor = (array[:shared] for array in responses)
    scale = np.max(np.abs(transistor))
    if scale == 0:
        raise LoopError("transistor response is zero throughout")
    return float(100.0 * np.max(np.abs(model - transistor)) / scale)


# ----------------------------------------------------------------------------
# Speed
# ----------------------------------------------------------------------------

BENCH_PARAMS = ROOT / "tests" / "cases" / "model_typ.toml"
BENCH_N_INT  = 19
BENCH_FRAC   = 39322                 # N = 19.6


def lock_band(params, n_mean):
    """Band whose table reaches 2 N f_ref nearest its middle vtune."""
    target = 2.0 * n_mean * params.f_ref
    best = None
    for code, (vtune, frequency) in params.bands.items():
        if not frequency[0] <= target <= frequency[-1]:
            continue
        distance = abs(Table(vtune, frequency).inverse(target) - 0.5 * (vtune[0] + vtune[-1]))
        if best is None or distance < best[0]:
            best = (distance, code)
    if best is None:
        raise LoopError(f"no band of {params.corner} reaches {target / 1e9:.5f} GHz")
    return best[1]


def benchmark(params, cycles=100_000, n_int=BENCH_N_INT, frac=BENCH_FRAC):
    """Reference cycles a second of a noiseless fractional run from lock."""
    from model.mash111 import mash111

    n_mean = n_int + frac / 65536
    loop = Loop(params, lock_band(params, n_mean), n_mean)
    moduli = mash111(frac, n_int, cycles + 1)
    loop.preset(loop.lock_vtune(), loop.detector_zero(loop.lock_vtune()), modulus=moduli[0])
    started = time.perf_counter()
    loop.run(moduli[1:])
    return cycles / (time.perf_counter() - started)


def main():
    parser = argparse.ArgumentParser(description="edge-by-edge loop model")
    parser.add_argument("--benchmark", action="store_true", help="print the model's speed")
    parser.add_argument("--params", default=str(BENCH_PARAMS), help="parameter file of one corner")
    parser.add_argument("--cycles", type=int, default=100_000)
    args = parser.parse_args()
    if not args.benchmark:
        parser.error("nothing to do without --benchmark")
    if args.cycles < 1:
        parser.error("--cycles must be positive")
    from model.params import load

    speed = benchmark(load(args.params), args.cycles)
    print(f"model speed: {speed:,.0f} reference cycles a second ({args.cycles:,} cycles, fractional, one core)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
