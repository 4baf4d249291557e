# ============================================================================
# model.py    loop model parameters, phase margin and jitter estimate
# ============================================================================

import argparse
import contextlib
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import filter as filter_bench
from benches import isf, pump, settle, spice, vco
from benches import measure as cycles_of
from benches.measure import MeasureError, series
from benches.plant import pump_plant
from model.loop import Loop
from model import margin
from model.mash111 import mash111
from model.params import ParamError, Params, load, write

ROOT = Path(__file__).resolve().parents[1]
PLOT = ROOT / "doc" / "plots" / "phase_noise_sources_slow.png"

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

F_REF         = settle.F_REF
LOOP_N        = settle.N_MEAN                 # 19.6, the loop's own rate
DIVISIONS     = (38.4, 40.32)                 # 2N at the ends of the output range
FRACTIONS     = {                             # name: (n_int, frac, 2N of its band)
    "frac20": (19, 13107, 38.4),
    "frac16": (20, 10486, 40.32),
}
LATENCY       = settle.LATENCY
SEED          = 1
SPEED_CYCLES  = 20000
TAG           = "_model"

# The reference is no block of the IP. Its noise is the datasheet's stated
# condition of a 125 MHz crystal oscillator (echolock architecture, section 5).
REF_NOISE_10KHZ = -140.0                      # dBc/Hz
REF_FLOOR       = -155.0                      # dBc/Hz

# ----------------------------------------------------------------------------
# Measurement settings
# ----------------------------------------------------------------------------

EDGE_MARGIN   = 0.5                           # outer tuning points, inside the pump's range
ELEMENT_HZ    = 1e6                           # the filter deck reads its drawn elements here
FIT_BAND      = (1e5, 5e7)                    # impedance fitted for C2 and C3 over this span
FIT_LIMIT     = 0.05                          # largest departure of the fitted impedance
NOISE_HZ      = 1e6
NOISE_SWEEP   = "dec 5 1e5 1e9"
NOISE_CHECKS  = (1e7, 1e8)                    # logged beside the figure, for the spectrum's shape


def log(message):
    print(message, file=sys.stderr, flush=True)


@contextlib.contextmanager
def runs_under(folder):
    """Every run folder made inside the block lies under folder.

    The decks reuse the benches' own run names (settle_<corner>_step_...,
    pump_<corner>_op...), so a bench of the same corner running beside
    this one would otherwise clear the folders it is reading."""
    before = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    try:
        yield
    finally:
        if before is None:
            os.environ.pop("SIGNOFF_DIR", None)
        else:
            os.environ["SIGNOFF_DIR"] = before


@contextlib.contextmanager
def costed(costs, name):
    before = spice.core_seconds()
    yield
    costs[name] = costs.get(name, 0.0) + spice.core_seconds() - before
    log(f"model: {name} took {costs[name]:.0f} core seconds")


# ----------------------------------------------------------------------------
# Readers and fits
# ----------------------------------------------------------------------------

def drawn_elements(meters, frequency=ELEMENT_HZ):
    """R1, C1, C2, R3 and C3 of the filter from the currents of its element
    deck's AC sources, one a drawn element in the order of ELEMENT_DEVICES."""
    names = list(filter_bench.ELEMENT_DEVICES)
    if len(meters) != len(names):
        raise MeasureError(f"{len(meters)} element currents for {len(names)} elements")
    drawn = {}
    for name, current in zip(names, meters):
        try:
            admittance = -complex(current)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name}: current {current!r} is not a number") from error
        if name.startswith("r"):
            value = 1.0 / admittance.real if admittance.real != 0 else np.inf
        else:
            value = admittance.imag / (2 * np.pi * frequency)
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name}: drawn value {value:.4g} is not a positive number")
        drawn[name] = float(value)
    return drawn


def fit_capacitance(f, z, drawn, band=FIT_BAND, limit=FIT_LIMIT):
    """C2 and C3 that bring the exact third-order impedance of the drawn R1,
    C1 and R3 nearest a measured transimpedance, and the largest relative
    departure left over the band.

    C2 then holds the pump's output capacitance on in, and C3 every
    capacitance on vtune: the drawn C3, the varactor and the monitor."""
    from scipy.optimize import least_squares

    freq = series("frequencies", f, least=10)
    try:
        imp = np.asarray(z, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"impedance is not numbers ({error})") from error
    if imp.shape != freq.shape or not np.all(np.isfinite(imp)) or np.any(imp == 0):
        raise MeasureError("impedance is not one finite, non-zero value a frequency")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 points between {band[0]:g} and {band[1]:g} Hz")
    freq, imp = freq[inside], imp[inside]
    r1, c1, r3 = drawn["r1"], drawn["c1"], drawn["r3"]

    def model(x):
        return filter_bench.third_order(freq, r1, c1, np.exp(x[0]), r3, np.exp(x[1]))

    def residual(x):
        ratio = np.log(model(x) / imp)
        return np.concatenate([ratio.real, ratio.imag])

    start = np.log([drawn["c2"], drawn["c3"]])
    found = least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not found.success or not np.all(np.isfinite(found.x)):
        raise MeasureError(f"capacitance fit did not converge ({found.message})")
    worst = float(np.max(np.abs(model(found.x) / imp - 1)))
    if worst > limit:
        raise MeasureError(f"the fitted filter departs {worst * 100:.1f}% from the measured "
                           f"impedance, more than {limit * 100:.0f}%")
    c2, c3 = (float(value) for value in np.exp(found.x))
    return c2, c3, worst


def currents_at(up, down, level):
    """Up and down current (A, both positive) at an output level, from the
    static records of the pump held up and held down."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.ndim != 2 or up.shape[1] < 2 or down.shape != up.shape:
        raise MeasureError("up and down records differ in shape")
    vout = up[:, 0]
    if np.any(np.abs(down[:, 0] - vout) > 1e-9) or np.any(np.diff(vout) <= 0):
        raise MeasureError("up and down records are not on the same rising output voltages")
    if not vout[0] <= level <= vout[-1]:
        raise MeasureError(f"level {level:.3f} V lies outside the records")
    i_up = float(np.interp(level, vout, up[:, 1]))
    i_dn = -float(np.interp(level, vout, down[:, 1]))
    if not (np.isfinite(i_up) and np.isfinite(i_dn)) or i_up <= 0 or i_dn <= 0:
        raise MeasureError(f"pump current has the wrong sign at {level:.3f} V "
                           f"(up {i_up * 1e6:.1f} uA, down {i_dn * 1e6:.1f} uA)")
    return i_up, i_dn


def leakage_at(standby, level):
    """Current (A) into the filter with the pump in standby, at an output
    level, from the forcing source's column of the standby record."""
    standby = np.asarray(standby, dtype=float)
    if standby.ndim != 2 or standby.shape[1] < 3 or standby.shape[0] < 2:
        raise MeasureError("standby record is not one row a point of three or more columns")
    vout = standby[:, 0]
    if np.any(np.diff(vout) <= 0) or not vout[0] <= level <= vout[-1]:
        raise MeasureError(f"standby record does not span {level:.3f} V")
    value = float(np.interp(level, vout, standby[:, 2]))
    if not np.isfinite(value):
        raise MeasureError("standby leakage is not finite")
    return value


def noise_density(path, at=NOISE_HZ):
    """Single-sided output current density (A^2/Hz) at one frequency, from a
    noise deck whose output voltage is 1 V an ampere."""
    try:
        frequency, density = isf.read_noise(path)
        return isf.density_at(frequency, density, at)
    except (isf.BenchError, spice.SimulationError) as error:
        raise MeasureError(str(error)) from error


def worse(results):
    """Name of the jitter result with the larger total."""
    if not results:
        raise MeasureError("no jitter results")
    for name, result in results.items():
        if not np.isfinite(result["total_ps"]):
            raise MeasureError(f"{name}: total jitter is not finite")
    return max(results, key=lambda name: results[name]["total_ps"])


# ----------------------------------------------------------------------------
# Decks of the bench's own
# ----------------------------------------------------------------------------

def pump_noise_deck(entry, level):
    """The pump on the tracking bias with one source on at a time, then
    both on as in the reset overlap, its output held at level; the current
    into the holding source, read through a noiseless 1 ohm
    transresistance. KLU stays off, because it breaks .noise."""
    vdd = entry["vdd"]
    return f"""* pump output current noise, each source alone and both on
{spice.header(entry)}
{spice.cells(["bias_beta", "bias_track", "charge_pump"])}
{pump.supplies(entry)}
Vu      cp_up   0 {vdd}
Vub     cp_up_b 0 0
Vd      cp_dn   0 0
Vdb     cp_dn_b 0 {vdd}
Vcpen   cp_en   0 {vdd}
Vboost  boost   0 0
{pump.pump_bias()}
Xcp     cp_up cp_up_b cp_dn cp_dn_b cp_en boost cp_out ib_cp vdd 0 charge_pump
Vforce  cp_out  0 dc {level:.6f} ac 1
Hsense  sense   0 Vforce 1
.control
noise v(sense) Vforce {NOISE_SWEEP}
setplot noise1
wrdata noise_up.txt onoise_spectrum
alter vu dc = 0
alter vub dc = {vdd}
alter vd dc = {vdd}
alter vdb dc = 0
noise v(sense) Vforce {NOISE_SWEEP}
setplot noise3
wrdata noise_dn.txt onoise_spectrum
alter vu dc = {vdd}
alter vub dc = 0
noise v(sense) Vforce {NOISE_SWEEP}
setplot noise5
wrdata noise_both.txt onoise_spectrum
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurement at one corner
# ----------------------------------------------------------------------------

def edge_vtunes(entry):
    return [EDGE_MARGIN, entry["vdd"] / 2, entry["vdd"] - EDGE_MARGIN]


def band_codes(entry, costs):
    """{2N: code} for the loop's rate and both ends of the range, each the
    band that the oscillator bench's code_for picks."""
    codes = {}
    with costed(costs, "band search"):
        for division in (2 * LOOP_N,) + DIVISIONS:
            codes[division] = vco.code_for(entry, division * F_REF / 1e9)
            log(f"model: 2N {division:.2f} on band {codes[division]}")
    return codes


def measure_bands(entry, codes, costs):
    """Tuning tables, the lag and the loop's preset: seven points and the
    settling run's vtune step on the loop's band (the first code), three
    points on each other band."""
    bands = {}
    with costed(costs, "loop band and lag"):
        fit = settle.fit_corner(entry, codes[0])
    bands[codes[0]] = (np.asarray(fit["volts"], dtype=float), np.asarray(fit["freqs"], dtype=float))
    others = [code for code in dict.fromkeys(codes[1:]) if code != codes[0]]
    if others:
        vtunes = edge_vtunes(entry)
        with costed(costs, "band tables"):
            points = vco.simulate(entry, [(code, v) for code in others for v in vtunes], tag=TAG)
        for code in others:
            freqs = np.array([points[(code, v)].frequency for v in vtunes])
            log(f"model: band {code}, " + ", ".join(f"{f / 1e9:.5f}" for f in freqs) + " GHz at "
                + ", ".join(f"{v:.3f}" for v in vtunes) + " V")
            bands[code] = (np.array(vtunes), freqs)
    return bands, fit


def filter_elements(folder, index, level):
    """R1, C1, R3 drawn and C2, C3 fitted in the IP, from the element record
    and the AC record of point index (at level) of an impedance deck."""
    _, meters = filter_bench.read_ac_point(folder / "element.txt", len(filter_bench.ELEMENT_DEVICES))
    drawn = drawn_elements(meters)
    f, (z, _, var_current) = filter_bench.read_ac(folder / f"ac{index}.txt", 3)
    c2, c3, worst = fit_capacitance(f, z, drawn)
    band = (f > 1e5) & (f < 1e7)
    varactor = float(np.median(-var_current.imag[band] / (2 * np.pi * f[band])))
    log("model: drawn " + ", ".join(f"{k} {v:.4g}" for k, v in drawn.items())
        + f"; varactor {varactor * 1e15:.1f} fF at {level:.4f} V")
    log(f"model: fitted C2 {c2 * 1e12:.4f} pF and C3 {c3 * 1e12:.4f} pF in the IP, "
        f"within {worst * 100:.2f}% of its impedance from {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz")
    return {"r1": drawn["r1"], "c1": drawn["c1"], "c2": c2, "r3": drawn["r3"], "c3": c3}


def measure_filter(entry, level, costs):
    """The filter's elements in the IP from an AC deck of its own at level."""
    name = entry["name"]
    with costed(costs, "filter"):
        folder, _ = spice.run(filter_bench.impedance_deck(entry, [level]), f"filter_{name}_ac{TAG}")
    return filter_elements(folder, 0, level)


def measure_pump(entry, preset, costs):
    """The pump's rows with the output at vdd/2, and the loop model's pump
    parameters from the same decks: the held curve as its points' line
    through the zero, the gate overlap and divider delay from that record,
    the zero's slope over three levels, the departure under the modulator
    with the filter at the loop's preset, the static currents and leakage
    at vdd/2, and the output noise."""
    name = entry["name"]
    with costed(costs, "pump"):
        figures, records = pump.measure(entry, frac_level=preset)
    level = records["level"]
    found = pump_plant(entry, records["swept"], level)
    found["departure_rms"] = figures["frac_departure_rms_ps"] * 1e-12
    found["zero_slope"] = figures["zero_slope_ps_per_v"] * 1e-12
    log(f"model: departure under the modulator {figures['frac_departure_rms_ps']:.3f} ps rms, "
        f"zero slope {figures['zero_slope_ps_per_v']:.2f} ps/V")

    # static currents and standby leakage at the level
    static = records["static"]
    i_up, i_dn = currents_at(static["up"], static["dn"], level)
    b_up, b_dn = currents_at(static["boost_up"], static["boost_dn"], level)
    found["icp"], found["icp_boost"] = (i_up + i_dn) / 2, (b_up + b_dn) / 2
    found["leakage"] = leakage_at(static["standby"], level)
    log(f"model: at {level:.4f} V up {i_up * 1e6:.1f} and down {i_dn * 1e6:.1f} uA, boosted "
        f"{b_up * 1e6:.1f} and {b_dn * 1e6:.1f} uA, standby leakage {found['leakage'] * 1e9:+.3f} nA")

    # output current noise
    with costed(costs, "pump noise"):
        folder, _ = spice.run(pump_noise_deck(entry, level), f"pump_{name}_noise{TAG}")
    up_noise, dn_noise = (noise_density(folder / f"noise_{side}.txt") for side in ("up", "dn"))
    found["pump_noise_density"] = (up_noise + dn_noise) / 2
    log(f"model: output current noise at {NOISE_HZ / 1e6:g} MHz, up alone {up_noise:.3e} and "
        f"down alone {dn_noise:.3e} A^2/Hz")
    for side in ("up", "dn", "both"):
        log(f"model: {side} on, " + ", ".join(
            f"{noise_density(folder / f'noise_{side}.txt', at):.3e} at {at / 1e6:g} MHz"
            for at in (NOISE_HZ,) + NOISE_CHECKS) + " (A^2/Hz)")
    found["level"] = level
    return found, figures, records


def measure_oscillator(entry, code, vtune, costs):
    """Phase noise at 1 MHz and its 1/f^3 corner, estimates from the ISF
    extractor at the oscillator bench's default trim."""
    with costed(costs, "oscillator phase noise"):
        try:
            inductance = isf.coil_inductance(entry)
            row = isf.extract(entry, code, [vco.DEFAULT_TRIM], vtune, inductance)[vco.DEFAULT_TRIM]
        except (isf.BenchError, isf.extractor.IsfError) as error:
            raise MeasureError(f"ISF extraction: {error}") from error
    pn, corner = float(row["pn"]), float(row["corner"])
    if not (np.isfinite(pn) and np.isfinite(corner)):
        raise MeasureError("the ISF extraction gave a phase noise or corner that is not finite")
    log(f"model: band {code} at {vtune:.4f} V, trim {vco.DEFAULT_TRIM}: {pn:.2f} dBc/Hz at 1 MHz "
        f"(estimate), 1/f^3 corner {corner / 1e3:.1f} kHz, Gamma_rms {row['gamma_rms']:.4f}")
    return pn, corner


def checked(params, path, header=()):
    """Write params and read them back, so that every range is checked."""
    try:
        write(params, path, header)
        return load(path)
    except ParamError as error:
        raise MeasureError(f"parameter file: {error}") from error


def measure(entry, codes, folder=None, costs=None):
    """Every parameter of the loop model at the corner entry, from its own
    decks one simulation at a time, written to model_<corner>.toml in folder
    and read back, with the pump's and the filter's figures from the same
    decks.

    codes[0] is the loop's band, which gets the settling run's seven tuning
    points and vtune step; every other code gets three points. The pump's
    decks hold its output at vdd/2, and the filter's AC deck runs at the
    filter's seven vtune points, of which vdd/2 is the middle one."""
    codes = [int(code) for code in codes]
    if not codes:
        raise MeasureError("no band code to measure")
    folder = Path(folder or spice.workdir(f"model_{entry['name']}"))
    costs = {} if costs is None else costs
    started = spice.core_seconds() - sum(costs.values())
    vtunes = filter_bench.vtune_points(entry)
    middle = filter_bench.VTUNE_POINTS // 2
    with runs_under(folder):
        bands, fit = measure_bands(entry, codes, costs)
        log(f"model: loop band {codes[0]}, preset {fit['preset']:.4f} V, lag {fit['share']:.4f} "
            f"through {fit['tau'] * 1e9:.1f} ns")
        found, pump_figures, records = measure_pump(entry, fit["preset"], costs)
        if abs(vtunes[middle] - found["level"]) > 1e-9:
            raise MeasureError(f"the filter's middle point {vtunes[middle]:.4f} V is not the pump's "
                               f"level {found['level']:.4f} V")
        with costed(costs, "filter"):
            ac_folder, _ = spice.run(filter_bench.impedance_deck(entry, vtunes), f"filter_{entry['name']}_ac")
            elements = filter_elements(ac_folder, middle, found["level"])
            static = records["static"]
            filter_figures = filter_bench.figures(entry, ac_folder, static["up"], static["dn"],
                                                  margin.curve_gain(found["pump_error"], found["pump_charge"]))
        pn, corner = measure_oscillator(entry, codes[0], fit["preset"], costs)
    total = spice.core_seconds() - started
    log(f"model: measurement took {total:.0f} core seconds")
    with open(folder / "costs.txt", "w") as handle:
        for name, seconds in costs.items():
            handle.write(f"{name:<24} {seconds:8.0f}\n")
        handle.write(f"{'all':<24} {total:8.0f}\n")

    params = Params(
        corner=entry["name"], vdd=float(entry["vdd"]), temperature=float(entry["temp"]),
        f_ref=F_REF, ref_noise_10khz_dbc=REF_NOISE_10KHZ, ref_floor_dbc=REF_FLOOR,
        r1=elements["r1"], c1=elements["c1"], c2=elements["c2"], r3=elements["r3"], c3=elements["c3"],
        pump_error=found["pump_error"], pump_charge=found["pump_charge"], pump_level=found["level"],
        zero_slope=found["zero_slope"], departure_rms=found["departure_rms"], icp=found["icp"],
        icp_boost=found["icp_boost"], pump_noise_density=found["pump_noise_density"],
        pump_on_time=found["pump_on_time"], leakage=found["leakage"],
        divider_delay=found["divider_delay"], lag_share=fit["share"], lag_tau=fit["tau"],
        pn_1mhz_dbc=pn, corner_1f3=corner, bands=bands,
    )
    header = [f"model_{entry['name']}.toml    loop model parameters, {entry['name']} corner",
              "",
              "Measured by benches/model.py from its own decks; the reference noise is",
              "the datasheet condition, and the oscillator's noise an ISF estimate."]
    rows = {f"pump_{key}": value for key, value in pump_figures.items()}
    rows.update({f"filter_{key}": value for key, value in filter_figures.items()})
    return checked(params, folder / f"model_{entry['name']}.toml", header), rows


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def response(params, code, vtune, phase_error, cycles, n_int=settle.N_INT, frac=settle.FRAC, levels=False):
    """The model's net phase error (s) a cycle, noise off, from every filter
    state at vtune and the first divider edge phase_error late of its lock
    position, with the modulator's pattern from the settling run's closing
    edge on. With levels, {"net": ..., "level": the pump's output level (V)
    a cycle}."""
    cycles = int(cycles)
    if cycles < 1:
        raise MeasureError(f"{cycles} cycles asked for")
    if not (np.isfinite(vtune) and np.isfinite(phase_error)):
        raise MeasureError("vtune and phase error must be finite")
    n_mean = n_int + frac / 65536
    t_in = 1.0 / (params.f_ref * n_mean)

    # the settling run's closing edge, and the moduli from it on
    twin = mash111(frac, n_int, max(1 << 16, cycles + 256))
    centre = cycles_of.mean_excess(twin[:1 << 16], n_mean)
    close, _ = cycles_of.closing_edge(twin[:256], n_mean, LATENCY, centre, LATENCY)
    start = float(cycles_of.quantisation(twin, n_mean, t_in, LATENCY, np.array([close]), centre)[0])

    loop = Loop(params, code, n_mean)
    raw = phase_error + start + loop.detector_zero(vtune)
    loop.preset(vtune, raw, modulus=int(twin[close - LATENCY]), quantisation=start)
    run = loop.run(twin[close:close + cycles])
    if levels:
        return {"net": np.asarray(run["net"], dtype=float), "level": np.asarray(run["level"], dtype=float)}
    return np.asarray(run["net"], dtype=float)


def model_figures(margin, results):
    """Printed figures from a phase_margin result and {name: jitter result}."""
    name = worse(results)
    worst = results[name]
    figures = {
        "phase_margin_deg": float(margin["pm_deg"]),
        "margin_band":      int(margin["band"]),
        "margin_vtune_v":   float(margin["vtune"]),
        "margin_division":  float(margin["division"]),
        "margin_cross_mhz": float(margin["cross_hz"]) / 1e6,
        "jitter_frac_est_ps": float(worst["total_ps"]),
    }
    for key in FRACTIONS:
        if key not in results:
            raise MeasureError(f"no jitter result for {key}")
        figures[f"jitter_{key}_est_ps"] = float(results[key]["total_ps"])
    for source in ("modulator", "departure", "pump", "oscillator", "reference", "resistors"):
        if source not in worst["shares_ps"]:
            raise MeasureError(f"the jitter result holds no {source} share")
        figures[f"jitter_{source}_est_ps"] = float(worst["shares_ps"][source])
    return figures, name


def run_model(params, codes, plot=False):
    from model import jitter
    from model.loop import benchmark
    from model.margin import phase_margin

    margin = phase_margin(params, divisions=DIVISIONS, points=7)
    log(f"model: least phase margin {margin['pm_deg']:.2f} deg on band {margin['band']} at "
        f"{margin['vtune']:.3f} V and 2N {margin['division']}, crossover {margin['cross_hz'] / 1e6:.3f} MHz, "
        f"{margin['pm_lag_free_deg']:.2f} deg without the lag")
    results = {}
    for key, (n_int, frac, division) in FRACTIONS.items():
        results[key] = jitter.jitter_estimate(params, codes[division], n_int, frac, seed=SEED)
        shares = results[key]["shares_ps"]
        log(f"model: N {n_int + frac / 65536:.5f} on band {codes[division]}: {results[key]['total_ps']:.3f} ps "
            "rms estimate, " + ", ".join(f"{k} {v:.3f}" for k, v in shares.items())
            + f" ps, {results[key]['run_s']:.0f} s")
    figures, name = model_figures(margin, results)
    figures["model_speed_cycles_per_s"] = float(benchmark(params, SPEED_CYCLES))
    if plot:
        if params.corner == "slow":
            n_int, frac, _ = FRACTIONS[name]
            jitter.plot_sources(results[name], PLOT, f"Output phase noise by source, estimate, slow, "
                                f"N {n_int + frac / 65536:.4f}")
            log(f"model: wrote {PLOT}")
        else:
            log("model: the phase-noise plot is made at slow only")
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="loop model bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", action="store_true", help="phase noise by source at slow")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        entry = spice.corner(args.corner)
        folder = spice.workdir(f"model_{entry['name']}")
        costs = {}
        with runs_under(folder):
            by_division = band_codes(entry, costs)
        codes = list(dict.fromkeys([by_division[2 * LOOP_N], *(by_division[d] for d in DIVISIONS)]))
        params, rows = measure(entry, codes, folder, costs)
        log(f"model: parameters in {folder / ('model_' + entry['name'] + '.toml')}")
        figures = rows
        figures.update(run_model(params, by_division, args.plot or os.environ.get("ECHOLOCK_PLOTS") == "1"))
    except (spice.SimulationError, MeasureError, ValueError, OSError, RuntimeError) as error:
        log(f"model bench failed: {error}")
        return 1
    figures["wall_time_s"] = round(time.time() - started)
    figures["core_time_s"] = round(spice.core_seconds())
    spice.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
