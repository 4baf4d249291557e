# ============================================================================
# settle.py    loop settling run, behavioural oscillator and divider
# ============================================================================

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from benches import bias, measure, pump, spice, vco
from benches.measure import MeasureError
from benches.plant import pump_plant
from model.mash111 import mash111

ROOT = Path(__file__).resolve().parents[1]
OSCILLATOR = ROOT / "circuits" / "behavioural" / "settle_osc.sp"

# ----------------------------------------------------------------------------
# Operating point and lock
# ----------------------------------------------------------------------------

F_REF         = 125e6
T_REF         = 1 / F_REF
N_INT         = 19
FRAC          = 39322                 # N = 19.6
N_MEAN        = N_INT + FRAC / 65536
F_TARGET      = 2 * N_MEAN * F_REF
LATENCY       = 1                     # modulus sent at edge k sets period k + 1
STEP          = 50e-12                # reference placed this late against its lock position
REF_EDGE      = 100e-12
SOURCE_OHMS   = 50

FREQ_WINDOW   = 128                   # reference cycles of the frequency window
PHASE_WINDOW  = 16                    # last cycles of a window that the phase is averaged over
FREQ_LIMIT    = 10e-6
PHASE_LIMIT   = 10e-12
RUN_CYCLES    = 256                   # reference cycles after the loop closes
RUN_STEP      = 1 / (50 * F_TARGET)   # the transistor run's fixed step
PRESET_BOUND  = 1e-3                  # largest departure of the oscillator from the target at the preset
NEVER_US      = 99.0                  # lock time printed when no window holds to the end

# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------

CURVE_POINTS  = 7
STEP_POINTS   = (2, 4)                # curve points the vtune step runs between
TAU_RANGE     = (1e-10, 1e-4)

# ----------------------------------------------------------------------------
# Timing (s)
# ----------------------------------------------------------------------------

FIRST_EDGE    = 2.00031e-9            # first divider edge, off the picosecond grid
# With a 200 ps longest step, 40 ps between the comb's corners and reltol
# 1e-3 the run settled 8 ps off the converged balance at typical, most of
# the phase row's limit, and with 50 ps, 20 ps and 1e-4 the model's
# agreement still moved by more than a tenth of its margin when all three
# were tightened again (Loop bench design notes). --tight divides all three
# once more for the record.
MAX_STEP      = 25e-12
RELTOL        = 1e-4 / 3
COMB_LEAD     = 100e-12               # breakpoints from this far ahead of each divider edge's phase
COMB_SPAN     = 100e-12               # to this far past its time at the PFD pin once settled
COMB_SPACING  = 10e-12
PATH_REACH    = 700e-12               # comb end of the path deck, past the converter's slowest delay
PATH_CYCLES   = 8                     # reference periods of the path deck
PATH_SPREAD   = 0.5e-12               # largest spread of each path with the PFD held
EDGE_LIMIT    = 2e-12                 # largest departure of a divider edge from its phase
                                      # in the run, where the converter's delay into the PFD
                                      # flop moves with the flop's state
PHASE_CHECK   = 0.5e-12               # largest departure of the phase from the table's integral

CELLS = ["bias_beta", "bias_track", "cml2cmos", "pfd", "level_up", "charge_pump", "loop_filter", "vmid_source",
         "varactor", "vtune_monitor"]
# the filter's input, vtune and C1's plate, placed at the preset
FILTER_NODES = ("pump_out", "vtune", "xlf.r1_top", "xlf.r1_mid")
WAVES = ["v(ref)", "v(div_clk)", "v(vtune)", "v(xosc.ctl)", "v(theta)", "v(pfd_en)", "i(Vicp)"]
NAMES = ["ref", "div", "vtune", "ctl", "theta", "pfd_en", "icp"]


def log(message):
    print(message, file=sys.stderr, flush=True)

# ----------------------------------------------------------------------------
# Tuning table, preset and lag
# ----------------------------------------------------------------------------

def table_frequency(control, volts, freqs):
    """Frequency of the oscillator's table at each control value: linear between the
    points and carried on the end slopes outside them."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    control = np.asarray(control, dtype=float)
    index = np.clip(np.searchsorted(volts, control, side="right") - 1, 0, volts.size - 2)
    slope = (freqs[index + 1] - freqs[index]) / (volts[index + 1] - volts[index])
    return freqs[index] + (control - volts[index]) * slope


def table_slope(control, volts, freqs):
    """Slope of the oscillator's table (Hz/V) at a control value, that of
    the segment table_frequency reads it on."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    index = int(np.clip(np.searchsorted(volts, float(control), side="right") - 1, 0, volts.size - 2))
    return float((freqs[index + 1] - freqs[index]) / (volts[index + 1] - volts[index]))


def preset(volts, freqs, target=F_TARGET):
    """vtune at which the table gives target, and the table's slope there (Hz/V)."""
    volts = measure.series("tuning voltages", volts, least=2)
    freqs = measure.series("tuning frequencies", freqs, least=2)
    if volts.size != freqs.size or np.any(np.diff(volts) <= 0):
        raise MeasureError("tuning table needs increasing voltages, one frequency each")
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("tuning curve does not rise with vtune")
    if not freqs[0] <= target <= freqs[-1]:
        raise MeasureError(f"band spans {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz, "
                           f"not {target / 1e9:.4f} GHz")
    k = min(int(np.searchsorted(freqs, target, side="right")) - 1, freqs.size - 2)
    slope = (freqs[k + 1] - freqs[k]) / (volts[k + 1] - volts[k])
    return float(volts[k] + (target - freqs[k]) / slope), float(slope)


def decay_mean(tau, window):
    """Mean of exp(-t / tau) over a window (start, stop) after a step."""
    start, stop = window
    return tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)


def fit_lag(shares, windows):
    """Lagging share a and time constant tau from the step shares of two windows.

    The frequency follows (1 - a) v + a v_lp with v_lp = v through one pole,
    so a window's share is 1 - a times the mean of exp(-t / tau) over it."""
    (early, late) = sorted(windows, key=lambda name: windows[name][0])
    short = 1.0 - float(shares[early])
    long = 1.0 - float(shares[late])
    if not (np.isfinite(short) and np.isfinite(long)):
        raise MeasureError("step shares are not finite")
    if not 0 < long < short < 1:
        raise MeasureError(f"shares {shares[early]:.4f} and {shares[late]:.4f} give no lag that decays")
    ratio = short / long

    def excess(log_tau):
        tau = np.exp(log_tau)
        return decay_mean(tau, windows[early]) / decay_mean(tau, windows[late]) - ratio

    # the ratio of the window means falls as tau grows
    low, high = np.log(TAU_RANGE[0]), np.log(TAU_RANGE[1])
    if excess(low) < 0 or excess(high) > 0:
        raise MeasureError(f"lag time constant outside {TAU_RANGE[0]:.0e} to {TAU_RANGE[1]:.0e} s")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    tau = float(np.exp(0.5 * (low + high)))
    share = short / decay_mean(tau, windows[early])
    if not 0 < share < 1:
        raise MeasureError(f"lagging share {share:.4f} outside 0 to 1")
    return float(share), tau


# ----------------------------------------------------------------------------
# Lock windows
# ----------------------------------------------------------------------------

def window_frequencies(div_edges, counts, starts, length=FREQ_WINDOW):
    """Mean output frequency over `length` divider periods from each start
    index, from the edges and the counts: period j, from edge j to j + 1,
    holds exactly 2 x counts[j] carrier cycles."""
    edges = measure.series("divider edges", div_edges)
    counts = np.asarray(counts, dtype=float)
    starts = np.asarray(starts, dtype=int)
    if counts.size < edges.size - 1:
        raise MeasureError(f"{counts.size} counts for {edges.size - 1} divider periods")
    if np.any(starts < 0) or np.any(starts + length > edges.size - 1):
        raise MeasureError("a frequency window runs past the divider edges")
    cycles = np.concatenate([[0.0], np.cumsum(2 * counts[:edges.size - 1])])
    return (cycles[starts + length] - cycles[starts]) / (edges[starts + length] - edges[starts])


def cycle_errors(ref_edges, div_edges, moduli, zero, centre):
    """Reference edges, their divider edge indices and the net phase error of
    each cycle: divider late of reference, net of the modulator's accumulated
    quantisation and of the detector's zero."""
    ref, div, index = measure.pair_edges(ref_edges, div_edges)
    t_in = np.median(np.diff(ref)) / N_MEAN
    q = measure.quantisation(moduli, N_MEAN, t_in, LATENCY, index, centre)
    net = div - ref - q - zero
    if not np.all(np.isfinite(net)):
        raise MeasureError("a cycle pairs with a divider edge that no modulus governs")
    return ref, index, net


def lock_windows(div_edges, periods, index, net, length=FREQ_WINDOW, phase_cycles=PHASE_WINDOW,
                 target=F_TARGET, freq_limit=FREQ_LIMIT, phase_limit=PHASE_LIMIT):
    """Frequency error (fraction), mean net phase over the last phase_cycles
    and whether each window holds, for every window of `length` reference
    cycles that the record finishes."""
    index = np.asarray(index, dtype=int)
    net = measure.series("net phase errors", net, least=1)
    if index.size != net.size:
        raise MeasureError(f"{index.size} divider indices against {net.size} phase errors")
    if np.any(np.diff(index) != 1):
        raise MeasureError("reference cycles do not pair with consecutive divider edges")
    count = net.size - length + 1
    if count < 1:
        raise MeasureError(f"{net.size} cycles, short of one {length}-cycle window")
    frequency = window_frequencies(div_edges, periods, index[:count], length) / target - 1
    phase = np.array([np.mean(net[k + length - phase_cycles:k + length]) for k in range(count)])
    holds = (np.abs(frequency) <= freq_limit) & (np.abs(phase) <= phase_limit)
    return frequency, phase, holds


def lock_start(holds):
    """First window from which every later window holds, or None."""
    holds = np.asarray(holds, dtype=bool)
    if holds.size == 0 or not holds[-1]:
        return None
    failing = np.nonzero(~holds)[0]
    return int(failing[-1] + 1) if failing.size else 0


# ----------------------------------------------------------------------------
# Divider edges and reference placement
# ----------------------------------------------------------------------------

def edge_plan(fit, stop):
    """Cycle count of every divider edge and the modulus of every period.

    Period k, from edge k to k + 1, holds 2 M carrier cycles. The first runs
    at nint, and after it the twin's modulus sent at edge k - 1 governs, as
    in the transistor MMD."""
    count = int(np.ceil(stop * F_TARGET * 1.05 / (2 * N_MEAN))) + 4
    twin = mash111(FRAC, N_INT, count + 64)
    moduli = np.concatenate([[N_INT], twin[:count - 1]]).astype(int)
    first = FIRST_EDGE * fit["fp"]
    cycles = first + np.concatenate([[0], np.cumsum(2 * moduli[:-1])])
    return {"twin": twin, "moduli": moduli, "cycles": cycles}


def side_points(edges, width, rest, pulse, first, second):
    """PWL corners of one CML side in cycles: a ramp of width first centred
    on each edge, to pulse, and back to rest over second after width."""
    # A B-source's pwl carries its end segments on outside the corners, so
    # flat ends hold the rest level at the operating point and past the run.
    points = [(min(0.0, edges[0] - first) - 1.0, rest)]
    for start in edges:
        points += [(start - first / 2, rest), (start + first / 2, pulse),
                   (start + width - second / 2, pulse), (start + width + second / 2, rest)]
    return points + [(points[-1][0] + 1.0, rest)]


def pwl_source(name, node, fp, points):
    """A B-source following the oscillator's phase through PWL corners,
    folded into continuation lines."""
    body = ", ".join(f"{x:.6f}, {y:.6g}" for x, y in points)
    text = f"{name} {node} 0 v = pwl({fp:.10g} * time + v(theta), {body})"
    lines = []
    while len(text) > 160:
        cut = text.rfind(", ", 0, 160) + 2
        lines.append(text[:cut].rstrip())
        text = "+ " + text[cut:]
    lines.append(text)
    return lines


def divider_lines(drive, fit, edges, comb):
    """The MMD's output as a function of the oscillator's phase, with the
    MMD's levels, ramps, high time and source impedance (drive, from
    pump.divider_output), into the transistor cml2cmos on the PFD's div
    pin. comb is the (start, stop) of the breakpoints about each edge's
    phase time."""
    for name in ("rise", "fall", "high_time", "ohms"):
        if not drive[name] > 0:
            raise MeasureError(f"MMD output {name} {drive[name]!r} is not positive")
    fp = fit["fp"]
    width = drive["high_time"] * fp
    rise, fall = drive["rise"] * fp, drive["fall"] * fp
    if edges["cycles"].size > 1 and np.min(np.diff(edges["cycles"])) <= width + rise + fall:
        raise MeasureError("the MMD's output pulse outlasts a divider period")
    lines = []
    sides = {"p": (drive["p_low"], drive["p_high"], rise, fall),
             "n": (drive["n_high"], drive["n_low"], fall, rise)}
    for side, (rest, pulse, first, second) in sides.items():
        lines += pwl_source(f"Bmmd_{side}", f"mmd_src_{side}", fp,
                            side_points(edges["cycles"], width, rest, pulse, first, second))
        lines += [f"Rmmd_{side} mmd_src_{side} mmd_{side} {drive['ohms']:g}",
                  f"Cw_mmd_{side} mmd_{side} 0 {pump.DIV_WIRE:.4g}"]
    lines.append("Xc2c    mmd_p mmd_n div_clk ib_c2c vdd vddl 0 cml2cmos")

    # A B-source sets no breakpoints, and a step of the longest length
    # across an edge misplaces the converter's edge by picoseconds, so a
    # source with corners every COMB_SPACING sets them from ahead of each
    # edge's ramp at the source to past the time at which it reaches the
    # PFD pin.
    start, stop = comb
    count = int(np.ceil((stop - start) / COMB_SPACING - 1e-9))
    offsets = start + COMB_SPACING * np.arange(count + 1)
    corners = (edges["cycles"][:, None] / fp + offsets[None, :]).ravel()
    corners = corners[corners > 0]
    pairs = [f"{at:.7g} {k % 2}" for k, at in enumerate(corners)]
    lines.append("Vcomb   comb 0 pwl(0 0")
    lines += ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    lines += ["+ )", "Rcomb   comb 0 1meg"]
    return "\n".join(lines) + "\n"


def converter_guess(entry):
    """The divider bench's starting guess for cml2cmos with the MMD's output
    low, as one .nodeset line."""
    from benches.divider import starting_guess

    values = starting_guess(entry["vdd"], entry["vddl"], entry["temp"], ["ib_c2c"], ("i_p", "i_n"),
                            ("q_p", "q_n"), "div_clk")
    inner = {f"xc2c.{node[len('xmmd.xc2c.'):]}": value for node, value in values.items()
             if node.startswith("xmmd.xc2c.")}
    inner.update({"ib_c2c": values["ib_c2c"], "div_clk": values["div_clk"]})
    return ".nodeset " + " ".join(f"v({node})={value:.4g}" for node, value in inner.items()) + "\n"


def oscillator_line(fit):
    volts, freqs = table_points(fit["volts"], fit["freqs"], fit["vdd"])
    values = " ".join(f"v{k}={v:.6g}" for k, v in enumerate(volts))
    values += "\n+ " + " ".join(f"f{k}={f:.10g}" for k, f in enumerate(freqs))
    return (f"Xosc    vtune theta settle_osc share={fit['share']:.6f} tau={fit['tau']:.6g} "
            f"fp={fit['fp']:.10g}\n+ {values}\n")


def table_points(volts, freqs, vdd):
    """The curve's points with its end slopes carried to 0 and vdd."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    ends = table_frequency(np.array([0.0, vdd]), volts, freqs)
    return np.concatenate([[0.0], volts, [vdd]]), np.concatenate([[ends[0]], freqs, [ends[1]]])


def edge_times(cycles, fp, time_axis=None, theta=None):
    """Times at which fp t + theta(t) reaches each cycle count; with no
    theta, the times at the preset."""
    cycles = np.asarray(cycles, dtype=float)
    if theta is None:
        return cycles / fp
    # ngspice can write a breakpoint twice at one time, and the later point holds
    time_axis, theta = np.asarray(time_axis, dtype=float), np.asarray(theta, dtype=float)
    later = np.concatenate([np.diff(time_axis) != 0, [True]])
    time_axis, theta = time_axis[later], theta[later]
    phase = fp * time_axis + theta
    if np.any(np.diff(phase) <= 0):
        raise MeasureError("the oscillator's phase does not rise through the run")
    inside = cycles <= phase[-1]
    return np.interp(cycles[inside], phase, time_axis)


def placement(entry, fit, edges, paths, zero, close):
    """Reference start and PFD enable from the closing divider edge at the
    preset, with the reference STEP late of lock, where lock puts the
    divider edge at the PFD pin the detector's zero and its quantisation
    after the reference."""
    # The oscillator runs at the table's rate at the preset, which the
    # shared preset puts near the target but not on it, so the edges before
    # the closing one drift against the reference and only that one is locked.
    index = np.array([close])
    at_pin = edge_times(edges["cycles"][index], fit["fp"]) + paths["div"]
    centre = measure.mean_excess(mash111(FRAC, N_INT, 1 << 16), N_MEAN)
    q = measure.quantisation(edges["twin"], N_MEAN, T_REF / N_MEAN, LATENCY, index, centre)
    if not np.all(np.isfinite(q)):
        raise MeasureError(f"no modulus governs the closing divider edge {close}")
    origin = float(at_pin[0] - zero - q[0] - close * T_REF)
    first = 1
    start = origin + first * T_REF + STEP - paths["ref"] - REF_EDGE / 2
    while start < FIRST_EDGE:
        first += 1
        start += T_REF
    return {"origin": origin, "centre": centre, "ref_start": start, "first": first,
            "enable": origin + close * T_REF - T_REF / 2,
            "comb": (-COMB_LEAD, paths["div"] + STEP + COMB_SPAN)}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def settle_deck(entry, fit, edges, where, stop, closed=True):
    """The settling run, or with closed=False the same deck with the PFD
    held, which times the paths to the PFD pins. The filter starts at the
    preset by .ic with the preset switches open and vmid_source off, as the
    IP leaves them once the loop closes."""
    vdd, vddl = entry["vdd"], entry["vddl"]
    enable = where["enable"] if closed else 2 * stop
    return f"""* loop settling run, behavioural oscillator and divider ({entry['name']})
{spice.header(entry)}
{spice.cells(CELLS)}
.include {OSCILLATOR}
.option method=trap reltol={RELTOL:g} klu
{pump.supplies(entry)}
* bias: pump, converter and monitor on bias_track, other outputs into block loads
{bias.bias_lines()}{bias.tap_lines({"it_cp": "ib_cp", "it_mon": "ib_mon", "it_c2c": "ib_c2c"})}
* PFD, shifters, pump and filter, the filter at the oscillator's preset
{pump.pump_lines(pfd_en="pfd_en", cp_en="cp_en", vss="0", vdd=vdd)}
Vcpen   cp_en 0 {vdd}
Vboost  boost 0 0
Xvmid   vmid_en vmid vdd 0 vmid_source
Vvmid_en vmid_en 0 0
Vpreset preset 0 0
.ic {" ".join(f"v({node})={fit['preset']:.17g}" for node in FILTER_NODES)}
Vpfd_en pfd_en 0 pwl(0 0 {enable:.6g} 0 {enable + REF_EDGE:.6g} {vddl})

* vtune loads
Xvar    vdd vdd vtune vdd 0 varactor
Xmon    vtune mon_hi mon_lo ib_mon vdd vddl 0 vtune_monitor
Xldhi   mon_hi_load mon_hi vddl 0 sg13g2_inv_1
Xldlo   mon_lo_load mon_lo vddl 0 sg13g2_inv_1

* oscillator, divider output and its converter
{oscillator_line(fit)}.ic v(theta)=0
{divider_lines(pump.divider_output(entry), fit, edges, where['comb'])}{converter_guess(entry)}
* reference behind its source impedance
Vref    ref_source 0 pulse(0 {vddl} {where['ref_start']:.9g} {REF_EDGE:.4g} {REF_EDGE:.4g} {T_REF / 2 - REF_EDGE:.6g} {T_REF:.6g})
Rref    ref_source ref {SOURCE_OHMS}

.control
save {' '.join(WAVES)}
tran 2p {stop:.9g} 0 {MAX_STEP:.4g}
wrdata waves.txt {' '.join(WAVES)}
.endc
.end
"""


def read_waves(folder):
    data = spice.wrdata(Path(folder) / "waves.txt", len(WAVES))
    return {"time": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(NAMES)}}


def path_delays(entry, fit, edges, wave, ref_start):
    """Delay from the divider's phase to div_clk at the PFD pin, and from
    the reference source's mid-edge to the ref pin, with their spreads."""
    vddl = entry["vddl"]
    div = spice.crossings(wave["time"], wave["div"], vddl / 2, rising=True)
    ref = spice.crossings(wave["time"], wave["ref"], vddl / 2, rising=True)
    due = edge_times(edges["cycles"], fit["fp"], wave["time"], wave["theta"])
    count = min(div.size, due.size)
    if count < 3 or ref.size < 3:
        raise MeasureError(f"path deck gave {div.size} divider and {ref.size} reference edges")
    div_path = div[:count] - due[:count]
    sources = ref_start + REF_EDGE / 2 + T_REF * np.arange(ref.size)
    ref_path = ref - sources
    for name, path in (("divider", div_path), ("reference", ref_path)):
        if np.ptp(path) > PATH_SPREAD:
            raise MeasureError(f"{name} path delay spreads by {np.ptp(path) * 1e12:.3f} ps")
    return {"div": float(np.mean(div_path)), "ref": float(np.mean(ref_path))}


# ----------------------------------------------------------------------------
# Fit at the corner
# ----------------------------------------------------------------------------

def fit_corner(entry, code):
    """Tuning table, lag and preset at one band code."""
    name = entry["name"]
    vtunes = vco.curve_vtunes(entry)
    v_from, v_to = (vtunes[k] for k in STEP_POINTS)

    # tuning curve and vtune step
    step_name = f"settle_{name}_step_c{code:02d}"
    text, nodes = vco.step_deck(entry, code, v_from, v_to, static=False)
    results = vco.simulate(entry, [(code, v) for v in vtunes], loads="blocks", bias="track",
                           extra={step_name: (text, vco.read_step(nodes, static=False))}, tag="_settle")
    curve = np.array([results[(code, v)].frequency for v in vtunes])
    (record,) = results[step_name]
    before, at = vco.read_before_step(entry, code, v_from, v_to, record)
    after = curve[STEP_POINTS[1]] * before / curve[STEP_POINTS[0]]
    shares = vco.step_shares(*record, at, before, after, vco.STEP_WINDOWS)
    share, tau = fit_lag(shares, vco.STEP_WINDOWS)
    vtune, kvco = preset(vtunes, curve)
    log(f"band {code}: " + ", ".join(f"{f / 1e9:.5f}" for f in curve) + " GHz at "
        + ", ".join(f"{v:.3f}" for v in vtunes) + " V")
    log(f"vtune step {v_from:.3f} to {v_to:.3f} V: " + ", ".join(f"{shares[k] * 100:.2f}% at {k}" for k in shares)
        + f", lagging share {share:.4f} through {tau * 1e9:.1f} ns")
    log(f"preset {vtune:.4f} V for {F_TARGET / 1e9:.4f} GHz, K_vco {kvco / 1e6:.2f} MHz/V")

    fp = float(table_frequency(vtune, vtunes, curve))
    return {"code": code, "volts": np.array(vtunes), "freqs": curve, "share": share, "tau": tau,
            "preset": vtune, "kvco": kvco, "fp": fp, "vdd": entry["vdd"]}


def run_oscillator(fit, vtune=None):
    """The settling run's oscillator: the fit's table as trap shows it at the
    transistor run's fixed step, at the preset given or, without one, at the
    table's own crossing of the target.

    The transistor run's oscillator runs slow of its tank by about 1300 ppm
    at that step, so its preset lies about 0.1 V above the tank's. The two
    runs share one preset and one zero sweep at that level, and the
    settling run's oscillator must then show the target there as well."""
    volts = np.asarray(fit["volts"], dtype=float)
    freqs = np.array([measure.trap_warp(f, RUN_STEP) for f in fit["freqs"]])
    if vtune is None:
        vtune, kvco = preset(volts, freqs)
    else:
        vtune = float(vtune)
        if not (np.isfinite(vtune) and volts[0] <= vtune <= volts[-1]):
            raise MeasureError(f"preset {vtune!r} V lies outside the table")
        kvco = table_slope(vtune, volts, freqs)
    fp = float(table_frequency(vtune, volts, freqs))
    if abs(fp / F_TARGET - 1) > PRESET_BOUND:
        raise MeasureError(f"the oscillator runs {(fp / F_TARGET - 1) * 1e6:.0f} ppm off the target "
                           f"at the preset {vtune:.4f} V")
    return dict(fit, freqs=freqs, tank=np.asarray(fit["freqs"], dtype=float), preset=vtune, kvco=kvco, fp=fp)


def place_paths(entry, fit):
    """Paths from the divider's phase and from the reference source to the
    PFD pins, with the PFD held."""
    stop = FIRST_EDGE + PATH_CYCLES * T_REF
    edges = edge_plan(fit, stop)
    where = {"ref_start": FIRST_EDGE + 1.00017e-9, "comb": (-COMB_LEAD, PATH_REACH)}
    folder, _ = spice.run(settle_deck(entry, fit, edges, where, stop, closed=False),
                          f"settle_{entry['name']}_paths")
    paths = path_delays(entry, fit, edges, read_waves(folder), where["ref_start"])
    log(f"paths to the PFD pins: divider through its converter {paths['div'] * 1e12:.2f} ps, reference {paths['ref'] * 1e12:.2f} ps")
    return paths


# ----------------------------------------------------------------------------
# Run and analysis
# ----------------------------------------------------------------------------

def integral_error(wave, fit):
    """Largest departure of the saved phase from the table's integral over
    the saved control, in s of the carrier."""
    rate = table_frequency(wave["ctl"], fit["volts"], fit["freqs"]) - fit["fp"]
    time_axis = wave["time"]
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time_axis))])
    return float(np.max(np.abs(integral - wave["theta"])) / fit["fp"])


def analyse(folder, entry, fit, edges, where, paths, zero):
    vddl = entry["vddl"]
    wave = read_waves(folder)

    # divider edges against the phase
    div = spice.crossings(wave["time"], wave["div"], vddl / 2, rising=True)
    due = edge_times(edges["cycles"], fit["fp"], wave["time"], wave["theta"]) + paths["div"]
    due = due[due < wave["time"][-1] - 1e-9]
    if div.size < due.size:
        raise MeasureError(f"{due.size - div.size} divider edges missing at the PFD pin")
    departure = float(np.max(np.abs(div[:due.size] - due)))
    if departure > EDGE_LIMIT:
        raise MeasureError(f"a divider edge lies {departure * 1e12:.3f} ps off the oscillator's phase")
    drift = integral_error(wave, fit)
    if drift > PHASE_CHECK:
        raise MeasureError(f"the oscillator's phase departs {drift * 1e12:.3f} ps from the table's integral")

    # reference edges after the loop closes
    enabled = spice.crossings(wave["time"], wave["pfd_en"], vddl / 2, rising=True)
    if enabled.size != 1:
        raise MeasureError(f"PFD enable rose {enabled.size} times")
    closes = float(enabled[0])
    ref = spice.crossings(wave["time"], wave["ref"], vddl / 2, rising=True)
    ref = ref[ref > closes][:RUN_CYCLES]
    if ref.size < RUN_CYCLES:
        raise MeasureError(f"{ref.size} reference cycles after the loop closed, short of {RUN_CYCLES}")
    ref, index, net = cycle_errors(ref, div, edges["twin"], zero, where["centre"])
    if ref.size < RUN_CYCLES:
        raise MeasureError(f"{RUN_CYCLES - ref.size} reference edges without a divider edge")
    frequency, phase, holds = lock_windows(div, edges["moduli"], index, net)
    return {"wave": wave, "ref": ref, "net": net, "closes": closes, "index": index,
            "frequency": frequency, "phase": phase, "holds": holds, "start": lock_start(holds),
            "departure": departure, "drift": drift}


def run(entry, code, zero_s=None, cycles_log=True, vtune=None):
    """Fit the behavioural blocks at the corner and run the loop from its
    preset with a 50 ps phase step; the figures as floats."""
    return settle(entry, code, zero_s, cycles_log, vtune)[0]


def settle(entry, code, zero_s=None, cycles_log=True, vtune=None):
    """The figures of run() and the record they came from. vtune and zero_s
    are the preset and detector zero that the loop bench shares between
    its runs. Without zero_s the detector zero is measured with the pump's
    output at the preset, since it moves with the output's level."""
    name = entry["name"]
    fit = run_oscillator(fit_corner(entry, code), vtune)
    log(f"oscillator at the run's step: {fit['fp'] / 1e9:.6f} GHz at the preset {fit['preset']:.6f} V, "
        f"{(fit['fp'] / F_TARGET - 1) * 1e6:.1f} ppm off the target, slope {fit['kvco'] / 1e6:.2f} MHz/V")
    paths = place_paths(entry, fit)
    plant = None
    if zero_s is None:
        # the model's comparison takes the pump's part of its plant from this sweep
        swept = pump.loop_zero_sweep(entry, fit["preset"], "_settle")
        zero_s = swept["zero"]
        log(f"detector zero {zero_s * 1e12:.2f} ps with the output at {fit['preset']:.4f} V")
        plant = pump_plant(entry, swept, fit["preset"])
    else:
        log(f"detector zero {zero_s * 1e12:.4f} ps, swept once for both runs at the preset")

    twin = mash111(FRAC, N_INT, 256)
    centre = measure.mean_excess(mash111(FRAC, N_INT, 1 << 16), N_MEAN)
    close, residue = measure.closing_edge(twin, N_MEAN, LATENCY, centre, LATENCY)
    log(f"PFD enabled before divider edge {close}, integrated quantisation {residue:.3f} input cycles off its mean")
    stop = FIRST_EDGE + (close + RUN_CYCLES + 2) * T_REF
    edges = edge_plan(fit, stop)
    where = placement(entry, fit, edges, paths, zero_s, close)
    log(f"reference from {where['ref_start'] * 1e9:.4f} ns, {STEP * 1e12:.0f} ps late of lock; "
        f"PFD enabled at {where['enable'] * 1e9:.4f} ns")
    folder, _ = spice.run(settle_deck(entry, fit, edges, where, stop), f"settle_{name}_run")
    result = analyse(folder, entry, fit, edges, where, paths, zero_s)
    log(f"divider edges within {result['departure'] * 1e12:.4f} ps of the oscillator's phase, "
        f"phase within {result['drift'] * 1e12:.4f} ps of the table's integral")

    net, ref, closes = result["net"], result["ref"], result["closes"]
    if cycles_log:
        for k in range(net.size):
            log(f"cycle {k:3d}  {(ref[k] - closes) * 1e6:7.4f} us  net phase error {net[k] * 1e12:8.3f} ps")
    start = result["start"]
    if start is None:
        log(f"no window holds from any cycle to the end of the run: settle_time_us = {NEVER_US:g} marks it")
        lock_us = NEVER_US
    else:
        lock_us = (ref[start] - closes) * 1e6
    return {
        "settle_freq_error_ppm":       float(abs(result["frequency"][-1]) * 1e6),
        "settle_phase_error_ps":       float(abs(result["phase"][-1]) * 1e12),
        "settle_time_us":              float(lock_us),
        "settle_kvco_mhz_per_v":       fit["kvco"] / 1e6,
        "settle_lag_share":            fit["share"],
        "settle_lag_tau_ns":           fit["tau"] * 1e9,
        "settle_preset_vtune_v":       fit["preset"],
        "settle_start_phase_error_ps": float(net[0] * 1e12),
        "settle_detector_zero_ps":     zero_s * 1e12,
    }, dict(result, fit=fit, zero=zero_s, plant=plant)


def plant_record(entry, result):
    """What the loop bench's model comparison reads of this run, in full
    precision: the oscillator's table, lag and preset, the detector zero,
    every cycle's net phase error and, when this run swept its own zero,
    the pump's part of the plant from that sweep. A run given its zero
    leaves the pump to the sweep it was given."""
    fit, found = result["fit"], result["plant"]
    record = {
        "corner": entry["name"],
        "code": int(fit["code"]),
        "vtune": [float(v) for v in fit["volts"]],
        "frequency": [float(f) for f in fit["freqs"]],
        "lag_share": float(fit["share"]),
        "lag_tau": float(fit["tau"]),
        "preset": float(fit["preset"]),
        "zero": float(result["zero"]),
        "net": [float(e) for e in result["net"]],
    }
    if found is not None:
        record.update({
            "pump_error": [float(e) for e in found["pump_error"]],
            "pump_charge": [float(q) for q in found["pump_charge"]],
            "pump_on_time": float(found["pump_on_time"]),
            "divider_delay": float(found["divider_delay"]),
        })
    return record


def plot(result, entry):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    closes = result["closes"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot((result["ref"] - closes) * 1e6, result["net"] * 1e12, ".-", markersize=2, linewidth=0.6)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("net phase error (ps)")
    upper.set_title(f"Settling run, behavioural oscillator and divider, {entry['name']}", fontsize=10)
    inside = result["wave"]["time"] >= closes
    lower.plot((result["wave"]["time"][inside] - closes) * 1e6, result["wave"]["vtune"][inside], linewidth=0.5)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time after the loop closes (us)")
    figure.tight_layout()
    path = ROOT / "doc" / "plots" / f"lock_settle_{entry['name']}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    log(f"wrote {path}")


def tighten():
    """The run's convergence check: reltol divided by three and the
    longest step and the comb's spacing halved."""
    global RELTOL, MAX_STEP, COMB_SPACING
    RELTOL, MAX_STEP, COMB_SPACING = RELTOL / 3, MAX_STEP / 2, COMB_SPACING / 2


def argument_parser():
    parser = argparse.ArgumentParser(description="loop settling run")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--code", type=int, default=None, help="band code; by default the one nearest the target")
    parser.add_argument("--preset", type=float, default=None, metavar="VTUNE",
                        help="preset (V); by default where the table shows the target")
    parser.add_argument("--zero", type=float, default=None, metavar="SECONDS",
                        help="detector zero (s); by default from the pump's sweep at the preset")
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--record", default=None, metavar="PATH",
                        help="write the plant and the response for the model's comparison here, as JSON")
    parser.add_argument("--tight", action="store_true",
                        help="reltol divided by three, longest step and comb spacing halved")
    return parser


def main():
    args = argument_parser().parse_args()
    started = time.time()
    if args.tight:
        tighten()
    entry = spice.corner(args.corner)
    code = vco.code_for(entry, F_TARGET / 1e9) if args.code is None else args.code
    log(f"settling run at {entry['name']}: band {code}, reltol {RELTOL:.3g}, longest step "
        f"{MAX_STEP * 1e12:g} ps, comb every {COMB_SPACING * 1e12:g} ps")
    figures, result = settle(entry, code, args.zero, vtune=args.preset)
    if args.record:
        Path(args.record).write_text(json.dumps(plant_record(entry, result), indent=1) + "\n")
        log(f"plant and response written to {args.record}")
    if args.plot:
        plot(result, entry)
    spice.report(figures)
    print(f"wall_time_s = {time.time() - started:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, OSError, ValueError) as error:
        log(f"settling run failed: {error}")
        sys.exit(1)
