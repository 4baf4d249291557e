# ============================================================================
# jitter.py    integrated jitter estimate of the loop model
# ============================================================================
#
# Every figure here is an estimate: the model carries noise drawn from
# measured or datasheet densities, never noise from a transistor run.

import math
import time

import numpy as np
from scipy import signal

from model import noise as noise_model
from model.loop import Loop
from model.margin import band_table, bands_for, detector_zero
from model.mash111 import M as FRACTION_STEPS, mash111

SHARES        = ("modulator",) + noise_model.SOURCES
JITTER_BAND   = (1e4, 2e7)            # integration limits (Hz)
LEAD          = 8192                  # settling cycles dropped before the record
RECORD        = 131072                # cycles kept, 1.05 ms at 125 MHz
LEAST_RECORD  = 1e-3                  # least output phase record (s)
BINS_PER_EDGE = 2.5                   # Welch bins below the lower limit
PLOT_SIZE     = (6.0, 4.0)
PLOT_DPI      = 90
PLOT_BINS_DEC = 20


def _whole(name, value, least):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def _sources(names):
    if isinstance(names, str):
        raise ValueError(f"sources must be a collection of names, got the string {names!r}")
    names = list(names)
    unknown = sorted(set(names) - set(noise_model.SOURCES))
    if unknown:
        raise ValueError(f"unknown noise sources {unknown}, known are {list(noise_model.SOURCES)}")
    return [name for name in noise_model.SOURCES if name in names]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def lock_vtune(params, band, n_mean):
    """vtune at which the band's table gives 2 N f_ref."""
    volts, freqs = band_table(params, band)
    target = 2.0 * n_mean * params.f_ref
    if not freqs[0] <= target <= freqs[-1]:
        raise ValueError(f"band {band} spans {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz, "
                         f"not {target / 1e9:.4f} GHz")
    return float(np.interp(target, freqs, volts))


def pick_band(params, n_mean):
    """Band that reaches 2 N f_ref nearest the middle of its table."""
    codes = bands_for(params, 2.0 * n_mean)

    def distance(code):
        volts, _ = band_table(params, code)
        return abs(lock_vtune(params, code, n_mean) - (volts[0] + volts[-1]) / 2)
    return min(codes, key=distance)


def output_phase(params, band, n_int, frac, noise=None, cycles=RECORD, lead=LEAD):
    """Output phase (s) over cycles reference cycles after lead cycles of
    settling, in fractional mode from the modulator's reset.

    The loop starts with vtune where the band gives 2 N f_ref and the first
    divider edge at the detector's zero. noise must cover lead + cycles."""
    cycles = _whole("cycles", cycles, 1)
    lead = _whole("lead", lead, 0)
    n_mean = n_int + frac / FRACTION_STEPS
    moduli = mash111(frac, n_int, lead + cycles, frac_mode=True)
    loop = Loop(params, band, n_mean)
    loop.preset(lock_vtune(params, band, n_mean), detector_zero(params))
    run = loop.run(moduli, noise=noise)
    phase = np.asarray(run["output_phase"], dtype=float)[lead:]
    if phase.size != cycles or not np.all(np.isfinite(phase)):
        raise ValueError(f"the loop gave {phase.size} output phases for {cycles} cycles, or values not finite")
    return phase


# ----------------------------------------------------------------------------
# Spectrum and integral
# ----------------------------------------------------------------------------

def segment_length(f_ref, low=JITTER_BAND[0]):
    """Welch segment, a power of two, with 2.5 bins below the lower limit."""
    return 1 << int(math.ceil(math.log2(BINS_PER_EDGE * f_ref / low)))


def spectrum(phase, f_ref, low=JITTER_BAND[0]):
    """One-sided density (s^2/Hz) of a timing record sampled at f_ref."""
    phase = np.asarray(phase, dtype=float)
    length = segment_length(f_ref, low)
    if phase.ndim != 1 or phase.size < length:
        raise ValueError(f"need {length} samples to resolve {low:.0f} Hz, got shape {phase.shape}")
    if not np.all(np.isfinite(phase)):
        raise ValueError("timing record holds values that are not finite")
    return signal.welch(phase, fs=f_ref, nperseg=length, detrend="linear")


def band_power(f, density, low=JITTER_BAND[0], high=JITTER_BAND[1]):
    """Integral of a one-sided density from low to high, trapezoidal, with
    the density interpolated at both limits."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if not 0 < low < high <= f[-1] or low < f[0]:
        raise ValueError(f"limits {low:g} to {high:g} Hz are not inside the spectrum {f[0]:g} to {f[-1]:g} Hz")
    inside = (f > low) & (f < high)
    grid = np.concatenate([[low], f[inside], [high]])
    values = np.concatenate([[np.interp(low, f, density)], density[inside], [np.interp(high, f, density)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2.0)


def rms_jitter_ps(phase, f_ref, low=JITTER_BAND[0], high=JITTER_BAND[1]):
    """rms of a timing record (ps) between low and high.

    The segments resolve 10 kHz, or low where it is lower, because shorter
    ones would leak the loop's in-band noise into a band above it."""
    f, density = spectrum(phase, f_ref, min(low, JITTER_BAND[0]))
    return math.sqrt(band_power(f, density, low, high)) * 1e12


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def jitter_estimate(params, band, n_int, frac, cycles=RECORD, seed=1, lead=LEAD, sources=noise_model.SOURCES):
    """Integrated jitter estimate (ps rms, 10 kHz to 20 MHz) of the output in
    fractional mode, all sources together and each alone.

    The modulator alone is a run with its moduli through the pump's
    measured curve and every noise source off. Each noise source is run
    with the modulator, and its share is taken from that run's output
    phase less the modulator's own, so the two are counted apart. The total
    is a run with the modulator and every source in sources at once. band
    None takes the band that reaches 2 N f_ref nearest its middle.

    The result holds total_ps, shares_ps (by name), the densities (s^2/Hz)
    of the total and every share against offset_hz, f_osc_hz, band and the
    run's length."""
    started = time.perf_counter()
    n_int = _whole("n_int", n_int, 0)
    frac = _whole("frac", frac, 0)
    seed = _whole("seed", seed, 0)
    lead = _whole("lead", lead, 0)
    least = math.ceil(LEAST_RECORD * params.f_ref)
    cycles = _whole("cycles", cycles, max(least, segment_length(params.f_ref)))
    names = _sources(sources)
    n_mean = n_int + frac / FRACTION_STEPS
    if band is None:
        band = pick_band(params, n_mean)
    lock_vtune(params, band, n_mean)
    mash111(frac, n_int, 1)

    # one record a source, the modulator's subtracted
    records = {"modulator": output_phase(params, band, n_int, frac, None, cycles, lead)}
    for name in names:
        drawn = noise_model.synthesise(params, lead + cycles, {name}, seed, n_mean=n_mean)
        records[name] = output_phase(params, band, n_int, frac, drawn, cycles, lead) - records["modulator"]
    if names:
        drawn = noise_model.synthesise(params, lead + cycles, names, seed, n_mean=n_mean)
        records["total"] = output_phase(params, band, n_int, frac, drawn, cycles, lead)
    else:
        records["total"] = records["modulator"]

    density = {}
    for name, record in records.items():
        offset, density[name] = spectrum(record, params.f_ref)
    rms = {name: math.sqrt(band_power(offset, values)) * 1e12 for name, values in density.items()}
    return {
        "total_ps":  rms["total"],
        "shares_ps": {name: rms[name] for name in SHARES if name in rms},
        "offset_hz": offset,
        "density":   density,
        "f_osc_hz":  2.0 * n_mean * params.f_ref,
        "band":      band,
        "n_int":     n_int,
        "frac":      frac,
        "cycles":    cycles,
        "lead":      lead,
        "seed":      seed,
        "run_s":     time.perf_counter() - started,
    }


def phase_noise_by_source(result):
    """Output phase noise L(f) (dBc/Hz) of the total and every share, an
    estimate, from a jitter_estimate result: L = (2 pi f_osc)^2 S / 2 for a
    timing density S. The offsets (Hz) are under offset_hz."""
    offset = np.asarray(result["offset_hz"], dtype=float)
    positive = offset > 0
    scale = (2.0 * np.pi * result["f_osc_hz"]) ** 2 / 2.0
    found = {"offset_hz": offset[positive]}
    for name, values in result["density"].items():
        values = np.asarray(values, dtype=float)[positive]
        found[name] = 10.0 * np.log10(np.maximum(scale * values, 1e-300))
    return found


def plot_sources(result, path, title):
    """Small PNG of the output phase noise by source, an estimate."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    offset = np.asarray(result["offset_hz"], dtype=float)
    positive = offset > 0
    offset = offset[positive]
    edges = np.logspace(np.log10(JITTER_BAND[0]), np.log10(offset[-1]),
                        int(PLOT_BINS_DEC * np.log10(offset[-1] / JITTER_BAND[0])) + 1)
    groups = [(offset >= lower) & (offset < upper) for lower, upper in zip(edges[:-1], edges[1:])]
    centres = np.array([np.mean(offset[group]) for group in groups if group.any()])
    scale = (2.0 * np.pi * result["f_osc_hz"]) ** 2 / 2.0

    # densities averaged over twentieths of a decade
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for name in ("total",) + SHARES:
        if name not in result["density"]:
            continue
        density = np.asarray(result["density"][name], dtype=float)[positive]
        means = np.array([np.mean(density[group]) for group in groups if group.any()])
        ps = result["total_ps"] if name == "total" else result["shares_ps"][name]
        axes.semilogx(centres, 10.0 * np.log10(np.maximum(scale * means, 1e-300)),
                      linewidth=1.6 if name == "total" else 1.0, color="black" if name == "total" else None,
                      label=f"{name} {ps:.3f} ps")
    axes.axvspan(*JITTER_BAND, color="0.93", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) estimate (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    low, high = axes.get_ylim()
    axes.set_ylim(low - 0.4 * (high - low), high)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
