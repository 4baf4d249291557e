# ============================================================================
# spur.py    reference and fractional spurs from the tuning ripple
# ============================================================================

import argparse
import os
import re
import sys
import time

import numpy as np

from benches import bias, measure, pump, spice, vco
from benches.measure import MeasureError

# ----------------------------------------------------------------------------
# Loop and run settings
# ----------------------------------------------------------------------------

F_REF          = 125e6
T_REF          = 1 / F_REF
N_INT          = 19
FRAC           = 39322                  # N = 19.6, 4.9 GHz
F_TARGET       = 2 * (N_INT + FRAC / 65536) * F_REF
LOOP_STEPS     = 50                     # the loop bench's steps a carrier cycle
PATTERN        = 5                      # cycles of the modulator's pattern at 19.6
HARMONICS      = 3                      # of the reference, read in both modes
DETREND_ORDER  = 2
GRID           = 1000                   # resampled points a reference cycle

INT_WARM       = 1                      # cycles not read
INT_READ       = 2
FRAC_WARM      = 2
FRAC_READ      = 2 * PATTERN
MAX_STEP       = 100e-12

BALANCE_SPAN   = 30e-12                 # either side of the guessed balance
BALANCE_TOL    = 5e-12                  # an integer run this far off the balance is rerun
BALANCE_TRIES  = 2

KVCO_GUESS     = 65e6
KVCO_SPAN      = 0.15                   # K_vco points this far either side of the lock

# The oscillator's varactor and the window comparators load vtune as in the IP.
LOAD_CELLS     = ["varactor", "vtune_monitor"]
CELLS          = pump.SUBCELLS + LOAD_CELLS
PROBES         = pump.PROBES[:3] + ["v(vtune)"]


def log(message):
    print(message, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def load_lines():
    return "\n".join([
        "* oscillator's varactor and the monitor on vtune",
        "Xvar    vdd vdd vtune vdd 0 varactor",
        "Xmon    vtune mon_hi mon_lo ib_mon vdd vddl 0 vtune_monitor",
        "Xldhi   mon_hi_load mon_hi vddl 0 sg13g2_inv_1",
        "Xldlo   mon_lo_load mon_lo vddl 0 sg13g2_inv_1",
        "",
    ])


def load_includes():
    """Include lines of the vtune loads. Under signoff the phase deck's one
    include of $SIGNOFF_NETLIST already holds them, and spice.cells checks
    that it does."""
    text = spice.cells(CELLS)
    if os.environ.get("SIGNOFF_NETLIST"):
        return ""
    return "\n".join(line for line in text.splitlines()
                     if any(line.endswith(f"/{name}.sp") for name in LOAD_CELLS)) + "\n"


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise spice.SimulationError(f"the pump's phase deck no longer holds {what} once")
    return text.replace(old, new)


def spur_deck(entry, shifts, vmid, guess="", step=MAX_STEP, title="spur run", control=None):
    """The pump bench's phase deck on a free filter with the IP's loads on
    vtune, the monitor biased from it_mon, and the run's own step."""
    deck = pump.phase_deck(entry, shifts, vmid, held=False, guess=guess, probes=PROBES, title=title)
    monitor = bias.OUTPUTS.index("it_mon")
    deck = replace_once(deck, bias.diode_load("it_mon", monitor) + "\n", "Vtap_mon it_mon ib_mon 0\n",
                        "the monitor's bias load")
    deck = replace_once(deck, ".save", load_includes() + load_lines() + ".save", "a .save line")
    found = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    if len(found) != 1:
        raise spice.SimulationError("the pump's phase deck no longer holds one tran line")
    deck = re.sub(r"^tran (\S+) (\S+) 0 (\S+)$", lambda m: f"tran {m.group(1)} {m.group(2)} 0 {step:.4g}",
                  deck, flags=re.M)
    if control is not None:
        deck = deck[:deck.index(".save")] + control + "\n.end\n"
    return deck


def operating_point(entry, vmid):
    """Every node at the operating point as .nodeset lines."""
    control = ".control\nop\nprint all\n.endc"
    _, text = spice.run(spur_deck(entry, np.zeros(2), vmid, control=control), f"spur_{entry['name']}_op")
    nodes = spice.measures(text)
    if "pump_out" not in nodes or "vtune" not in nodes:
        raise spice.SimulationError("operating point of the spur decks not printed")
    names = sorted(nodes)
    return "\n".join(".nodeset " + " ".join(f"v({name})={nodes[name]:.10g}" for name in names[k:k + 8])
                     for k in range(0, len(names), 8))


def run_cycles(entry, shifts, vmid, guess, name, step=MAX_STEP, title="spur run"):
    """Record, phase errors and charges of every cycle of one run."""
    folder, _ = spice.run(spur_deck(entry, shifts, vmid, guess, step, title), name)
    wave = spice.wrdata(folder / "wave.txt", len(PROBES))
    phase, charge = pump.cycle_charges(wave, entry)
    if phase.size != len(shifts):
        raise spice.SimulationError(f"{name}: {phase.size} cycles read against {len(shifts)} run")
    return wave, phase, charge


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def zero_charge(sources, phases, charges):
    """Source offset and phase error at the PFD pins of zero net charge,
    and the slope (A), from straight lines through the points.

    The source is interpolated against the phase at the pins, because the
    divider's path to its pin moves by some ps with the offset."""
    sources = measure.series("source offsets", sources)
    phases = measure.series("phase errors", phases)
    charges = measure.series("charges", charges)
    if not sources.size == phases.size == charges.size:
        raise MeasureError("source offsets, phase errors and charges differ in length")
    if np.ptp(phases) <= 0:
        raise MeasureError("phase errors do not vary, so no slope can be fitted")
    slope, intercept = np.polyfit(phases, charges, 1)
    if slope <= 0:
        raise MeasureError("net charge does not rise with phase error")
    follow = np.polyfit(phases, sources, 1)
    if follow[0] <= 0:
        raise MeasureError("phase error at the pins does not follow the source offset")
    zero = -intercept / slope
    return float(np.polyval(follow, zero)), float(zero), float(slope)


def harmonics(time_axis, signal, fundamental, count, order=DETREND_ORDER, grid=GRID):
    """Amplitudes of the components at 1..count times fundamental over a
    whole number of its periods, with a polynomial drift of the given order
    fitted alongside them.

    The record is resampled on a uniform grid first, because ngspice's
    steps crowd at the pump edges."""
    t = measure.series("times", time_axis, least=8)
    v = measure.series("signal", signal, least=8)
    if t.size != v.size:
        raise MeasureError("times and signal differ in length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("times are not increasing")
    if not (fundamental > 0 and count >= 1):
        raise MeasureError("no fundamental to read")
    periods = (t[-1] - t[0]) * fundamental
    whole = int(np.round(periods))
    if whole < 1 or abs(periods - whole) > 1e-3:
        raise MeasureError(f"record holds {periods:.4f} periods, not a whole number")
    points = whole * grid
    uniform = t[0] + np.arange(points) * (t[-1] - t[0]) / points
    values = np.interp(uniform, t, v)
    x = (uniform - uniform[0]) / (t[-1] - t[0]) * 2 - 1
    columns = [x ** k for k in range(order + 1)]
    for k in range(1, count + 1):
        angle = 2 * np.pi * k * fundamental * (uniform - t[0])
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("record too short for the components asked")
    fit = np.linalg.lstsq(basis, values, rcond=None)[0]
    cosine, sine = fit[order + 1::2], fit[order + 2::2]
    return np.hypot(cosine, sine)


def spur_dbc(kvco, amplitude, offset):
    """Sideband of narrowband FM by a tone of amplitude (V) at offset (Hz)
    on vtune, against the carrier, in dBc."""
    for name, value in (("K_vco", kvco), ("amplitude", amplitude), ("offset", offset)):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} {value} is not a positive number")
    return float(20 * np.log10(kvco * amplitude / (2 * offset)))


def fractional_spur(amplitudes, fundamental, period, kvco, f_ref=F_REF):
    """Largest spur below f_ref that is not a harmonic of it, from the
    amplitudes at 1, 2, ... times fundamental; (dBc, offset in Hz)."""
    amplitudes = measure.series("amplitudes", amplitudes, least=1)
    if period < 2:
        raise MeasureError("a pattern of one cycle has no fractional spur")
    best = None
    for k, amplitude in enumerate(amplitudes, start=1):
        offset = k * fundamental
        if k % period == 0 or offset >= f_ref * (1 - 1e-9):
            continue
        level = spur_dbc(kvco, amplitude, offset)
        if best is None or level > best[0]:
            best = (level, offset)
    if best is None:
        raise MeasureError("no offset below the reference to read")
    return best


def read_ripple(wave, first, cycles, fundamental, count):
    """Component amplitudes of vtune over cycles whole reference cycles
    from cycle first."""
    start = pump.FIRST_EDGE + first * T_REF - T_REF / 2
    stop = start + cycles * T_REF
    t = wave[:, 0]
    if t[-1] < stop - 1e-15 or t[0] > start:
        raise MeasureError(f"record ends at {t[-1] * 1e9:.2f} ns, before the read window's end")
    inside = (t > start) & (t < stop)
    time_axis = np.concatenate([[start], t[inside], [stop]])
    signal = np.interp(time_axis, t, wave[:, 4])
    return harmonics(time_axis, signal, fundamental, count)


def settled_pattern(cycles, period=PATTERN):
    """The modulator's accumulated quantisation, centred over whole patterns."""
    whole = -(-cycles // period) * period
    return pump.mash_pattern(whole)[:cycles]


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def oscillator(entry):
    """The loop's band at 4.9 GHz, the vtune of 4.9 GHz on it and K_vco
    there, from one search at vdd/2 and one deck of two points about the
    lock."""
    from benches import filter as filter_bench

    middle = entry["vdd"] / 2
    readings = {}

    def at_middle(code):
        readings[code] = vco.simulate(entry, [(code, middle)], tag="_spur")[(code, middle)].frequency
        return readings[code]

    # the band as the loop bench places it, for the tank that trap shows at
    # the target at the loop's step
    placed = measure.trap_unwarp(F_TARGET, 1 / (LOOP_STEPS * F_TARGET))
    code, _ = filter_bench.place_band(placed, lambda c: vco._frequency_guess(entry, c, middle), at_middle)
    log(f"band {code}: " + ", ".join(f"{c} {f / 1e9:.5f}" for c, f in readings.items()) + " GHz at vdd/2")

    centre = middle + (F_TARGET - readings[code]) / KVCO_GUESS
    low = min(max(centre - KVCO_SPAN, 0.5), entry["vdd"] - 0.5 - 2 * KVCO_SPAN)
    volts = [round(low, 4), round(low + 2 * KVCO_SPAN, 4)]
    points = vco.simulate(entry, [(code, v) for v in volts], tag="_spur")
    freqs = [points[(code, v)].frequency for v in volts]
    return (code,) + lock_point(volts, freqs)


def lock_point(volts, freqs, target=F_TARGET):
    """vtune of the target between two points of a band, and the slope."""
    volts = measure.series("tuning voltages", volts)
    freqs = measure.series("frequencies", freqs)
    if volts.size != 2 or freqs.size != 2:
        raise MeasureError("two tuning points are needed")
    gain = (freqs[1] - freqs[0]) / (volts[1] - volts[0])
    if not gain > 0:
        raise MeasureError("frequency does not rise with vtune")
    vtune = volts[0] + (target - freqs[0]) / gain
    if not volts[0] - 0.05 <= vtune <= volts[1] + 0.05:
        raise MeasureError(f"{target / 1e9:.4f} GHz lies at {vtune:.3f} V, outside the points "
                           f"{volts[0]:.3f} to {volts[1]:.3f} V")
    return float(vtune), float(gain)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def balance(entry, vmid, guess):
    """Source offset of zero net charge on the free filter; (source, phase
    error at the pins, slope).

    One cycle with the source on the reference gives the divider's path
    and, at the nominal pump current, a guess at the balance. The second
    run reads a cycle at each side of that guess, the first after one
    cycle that clears the start, and interpolates."""
    name = f"spur_{entry['name']}_path"
    _, phase, charge = run_cycles(entry, np.zeros(1), vmid, guess, name, title="spur, divider path")
    path, first = phase[0], charge[0]
    estimate = -first / pump.ICP_NOMINAL
    log(f"divider path {path * 1e12:.2f} ps, {first * 1e15:.2f} fC there, balance guessed at source "
        f"{estimate * 1e12:.2f} ps")

    shifts = estimate + np.array([-1, -1, 1]) * BALANCE_SPAN
    _, phase, charge = run_cycles(entry, shifts, vmid, guess, f"spur_{entry['name']}_balance",
                                  title="spur balance")
    return zero_charge(shifts[1:], phase[1:], charge[1:])


def integer_run(entry, vmid, guess, source, slope, step=MAX_STEP, tag=""):
    """Integer run at the balance, rerun from its own mean charge while it
    lies more than BALANCE_TOL off; (amplitudes, source, phase, residual)."""
    cycles = INT_WARM + INT_READ
    for attempt in range(BALANCE_TRIES):
        wave, phase, charge = run_cycles(entry, np.full(cycles, source), vmid, guess,
                                         f"spur_{entry['name']}_int{tag}{attempt}", step, "spur, integer")
        residual = float(np.mean(charge[INT_WARM:]) / slope)
        log(f"integer run at source {source * 1e12:.2f} ps: error {np.mean(phase[INT_WARM:]) * 1e12:.2f} ps, "
            f"charge {np.mean(charge[INT_WARM:]) * 1e15:.3f} fC a cycle, {residual * 1e12:+.2f} ps off the balance")
        if abs(residual) <= BALANCE_TOL:
            return (read_ripple(wave, INT_WARM, INT_READ, F_REF, HARMONICS), source,
                    float(np.mean(phase[INT_WARM:])), residual)
        source -= residual
    raise MeasureError(f"integer run still {residual * 1e12:.1f} ps off the balance after {BALANCE_TRIES} runs")


def fractional_run(entry, vmid, guess, source, slope, step=MAX_STEP, tag=""):
    """The settled pattern about the integer balance; (amplitudes at the
    multiples of f_ref / PATTERN, mean charge as a phase error)."""
    cycles = FRAC_WARM + FRAC_READ
    shifts = source + settled_pattern(cycles)
    wave, _, charge = run_cycles(entry, shifts, vmid, guess, f"spur_{entry['name']}_frac{tag}", step,
                                 "spur, fractional")
    for k in range(cycles):
        log(f"  fractional cycle {k:2d}: shift {(shifts[k] - source) * 1e12:7.1f} ps, "
            f"charge {charge[k] * 1e15:8.2f} fC")
    amplitudes = read_ripple(wave, FRAC_WARM, FRAC_READ, F_REF / PATTERN, PATTERN * HARMONICS)
    return amplitudes, float(np.mean(charge[FRAC_WARM:]) / slope)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def figures_from(kvco, integer, fractional):
    """Spur figures from K_vco and the two modes' amplitudes."""
    ref_int = spur_dbc(kvco, integer[0], F_REF)
    ref_frac = spur_dbc(kvco, fractional[PATTERN - 1], F_REF)
    frac, offset = fractional_spur(fractional, F_REF / PATTERN, PATTERN, kvco)
    return {
        "ref_spur_dbc":         max(ref_int, ref_frac),
        "ref_spur_int_dbc":     ref_int,
        "ref_spur_frac_dbc":    ref_frac,
        "frac_spur_max_dbc":    frac,
        "frac_spur_offset_mhz": offset / 1e6,
        "ripple_int_uv":        integer[0] * 1e6,
        "ripple_frac_uv":       fractional[PATTERN - 1] * 1e6,
        "ripple_frac_spur_uv":  fractional[int(round(offset * PATTERN / F_REF)) - 1] * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description="reference and fractional spur bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--step-check", action="store_true",
                        help="also run both modes at half the step and print the change")
    args = parser.parse_args()
    start = time.time()
    entry = spice.corner(args.corner)
    log(f"spur bench at {entry['name']}: vdd {entry['vdd']} V, vddl {entry['vddl']} V, {entry['temp']} C")

    # oscillator band, lock vtune and gain
    code, vtune, kvco = oscillator(entry)
    log(f"band {code}: {F_TARGET / 1e9:.4f} GHz at vtune {vtune:.4f} V, K_vco {kvco / 1e6:.2f} MHz/V")

    # balance on the free filter preset to the lock vtune
    guess = operating_point(entry, vtune)
    source, zero, slope = balance(entry, vtune, guess)
    log(f"balance: source {source * 1e12:.2f} ps, {zero * 1e12:.2f} ps at the pins, "
        f"slope {slope * 1e6:.1f} uA")

    integer, source, zero, residual = integer_run(entry, vtune, guess, source, slope)
    fractional, lean = fractional_run(entry, vtune, guess, source, slope)
    figures = figures_from(kvco, integer, fractional)
    for k, amplitude in enumerate(integer, start=1):
        log(f"integer ripple at {k * F_REF / 1e6:.0f} MHz: {amplitude * 1e6:.1f} uV")
    for k, amplitude in enumerate(fractional, start=1):
        log(f"fractional ripple at {k * F_REF / PATTERN / 1e6:.0f} MHz: {amplitude * 1e6:.1f} uV, "
            f"{spur_dbc(kvco, amplitude, k * F_REF / PATTERN):.1f} dBc")

    if args.step_check:
        half = MAX_STEP / 2
        fine_int = integer_run(entry, vtune, guess, source, slope, half, "_half")[0]
        fine_frac = fractional_run(entry, vtune, guess, source, slope, half, "_half")[0]
        fine = figures_from(kvco, fine_int, fine_frac)
        figures.update({
            "half_step_int_pct":      100 * (integer[0] / fine_int[0] - 1),
            "half_step_frac_pct":     100 * (fractional[PATTERN - 1] / fine_frac[PATTERN - 1] - 1),
            "half_step_frac_spur_db": figures["frac_spur_max_dbc"] - fine["frac_spur_max_dbc"],
        })

    figures.update({
        "kvco_mhz_v":          kvco / 1e6,
        "band_code":           code,
        "lock_vtune_v":        vtune,
        "balance_ps":          zero * 1e12,
        "balance_residual_ps": residual * 1e12,
        "frac_lean_ps":        -lean * 1e12,
        "kpd_ua":              slope * 1e6,
        "wall_time_s":         round(time.time() - start),
        "core_time_s":         round(spice.core_seconds()),
    })
    spice.report(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, OSError, ValueError) as error:
        log(f"spur bench failed: {error}")
        sys.exit(1)
