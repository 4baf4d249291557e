# ============================================================================
# settle.py    loop settling run, behavioural oscillator and divider
# ============================================================================

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches import bias, divider, measure, pump, spice, vco
from benches.measure import MeasureError
from model.mash111 import mash111

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "circuits" / "behavioural"
IMAGES = {
    "divider_settle": [BEHAVIOURAL / "divider_settle.sv", ROOT / "rtl" / "mash111.sv"],
    "settle_cosim":   [BEHAVIOURAL / "settle_cosim.sv", BEHAVIOURAL / "divider_settle.sv",
                       BEHAVIOURAL / "ref_place.sv", ROOT / "rtl" / "mash111.sv"],
}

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
RUN_CYCLES    = 320                   # reference cycles after the loop closes
NEVER_US      = 99.0                  # lock time printed when no window holds to the end

# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------

RANGE_EDGE    = 0.5                   # tuning curve from 0.5 V to vdd - 0.5 V
CURVE_POINTS  = 7
STEP_POINTS   = (2, 4)                # curve points the vtune step runs between
LAG_FARAD     = 1e-12
TAU_RANGE     = (1e-10, 1e-4)

DIVIDER_MODULUS = N_INT
DIVIDER_EDGES   = 4                   # divider edges read after the first
DIVIDER_SETTLE  = 2                   # edges left out after the release
DIVIDER_SPREAD  = 0.5e-12             # largest spread of the delay over the edges read
DIVIDER_STEPS   = 50                  # time steps a carrier cycle

# ----------------------------------------------------------------------------
# Timing (s)
# ----------------------------------------------------------------------------

# Every delay and release is kept off the picosecond grid, because a
# d_cosim event within rounding distance of a breakpoint stops the transient.
PROBE         = 1.00017e-9            # probe pulse that times the reference's path to the pin
RELEASE       = 6.00031e-9            # divider and modulator out of reset
ADC_DELAY     = 10.37e-12
GATE_DELAY    = 1.37e-12
DAC_EDGE      = 49.71e-12             # divider output into its kit buffer
LEAST_DELAY   = 5.03e-12              # least d_cosim delay on the divider output
CHECK_DELAY   = 100.37e-12            # d_cosim delay of the path check
MAX_STEP      = 20e-12
CHECK_RAMP    = 0.1                   # vtune ramp of the model check (V)
CHECK_LIMIT   = 0.5e-12               # largest edge error any model check may show

CELLS = ["bias_beta", "bias_track", "pfd", "level_up", "charge_pump", "loop_filter",
         "varactor", "vtune_monitor"]
WAVES = ["v(ref)", "v(div_clk)", "v(vtune)", "v(ctl)", "v(pfd_en)", "i(Vicp)"]


def log(message):
    print(message, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Tuning table, preset and lag
# ----------------------------------------------------------------------------

def table_frequency(control, volts, freqs):
    """Frequency of d_osc's table at each control value: linear between the
    points and carried on the end slopes outside them."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    control = np.asarray(control, dtype=float)
    index = np.clip(np.searchsorted(volts, control, side="right") - 1, 0, volts.size - 2)
    slope = (freqs[index + 1] - freqs[index]) / (volts[index + 1] - volts[index])
    return freqs[index] + (control - volts[index]) * slope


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
# Images and log records
# ----------------------------------------------------------------------------

def build(folder, top):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in IMAGES[top]]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise spice.SimulationError("iverilog not found") from error
    if done.returncode != 0 or not image.exists():
        raise spice.SimulationError(f"iverilog failed on {top}: {done.stdout}{done.stderr}")
    return image


COSIM_FAULTS = ("impossible delay", "in the past", "queue overflow", "Cannot open", "$fatal", "missing")


def divider_edges(text, nint=N_INT, frac=FRAC):
    """(times in s, periods in half-rate cycles) of every divider edge that
    divider_settle logged; period k is the count that ended at edge k."""
    banner = re.search(r"divider_settle: nint (\d+) frac (\d+)", text)
    if not banner or (int(banner.group(1)), int(banner.group(2))) != (int(nint), int(frac)):
        raise spice.SimulationError("divider_settle did not report the requested nint and frac")
    for fault in COSIM_FAULTS:
        if fault in text:
            raise spice.SimulationError(f"d_cosim: {fault}")
    found = re.findall(r"divider_settle: edge (\d+) at (\d+) fs period (\d+)", text)
    if len(found) < 3:
        raise spice.SimulationError(f"divider_settle logged {len(found)} edges")
    index = np.array([int(row[0]) for row in found])
    if np.any(index != np.arange(index.size)):
        raise spice.SimulationError("divider_settle's edge log is not contiguous")
    times = np.array([int(row[1]) for row in found], dtype=float) * 1e-15
    periods = np.array([int(row[2]) for row in found])
    return times, periods


def placer_record(text):
    """Path, origin, first reference index and enable time that ref_place printed (s)."""
    found = re.search(r"ref_place: path ([-0-9.]+) ps origin ([-0-9.]+) ps first reference (\d+) "
                      r"enable ([-0-9.]+) ps", text)
    if not found:
        raise spice.SimulationError("ref_place did not print its placement")
    return {"path": float(found.group(1)) * 1e-12, "origin": float(found.group(2)) * 1e-12,
            "first": int(found.group(3)), "enable": float(found.group(4)) * 1e-12}


def check_moduli(periods, twin):
    """Raise unless the counts after edge 1 are the twin's moduli, one period late."""
    governed = periods[2:]
    expected = np.asarray(twin[:governed.size])
    if governed.size > len(twin) or np.any(governed != expected):
        bad = int(np.nonzero(governed != expected[:governed.size])[0][0])
        raise spice.SimulationError(f"divider period {bad + 1} counted {governed[bad]}, the twin sent "
                                    f"{expected[bad]}")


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
# Deck pieces
# ----------------------------------------------------------------------------

def oscillator_lines(volts, freqs, share, tau, control="ctl"):
    """d_osc at half the carrier rate on a control node that carries the
    frequency's lag behind vtune."""
    resistance = tau / LAG_FARAD
    cntl = " ".join(f"{v:.6g}" for v in volts)
    half = " ".join(f"{f / 2:.10g}" for f in freqs)
    return f"""* oscillator: the lagging share follows vtune through one pole
Blag_in lag_in 0 v = v(vtune)
Rlag    lag_in lag {resistance:.6g}
Clag    lag    0   {LAG_FARAD:.6g}
B{control}    {control} 0 v = {1 - share:.8f} * v(vtune) + {share:.8f} * v(lag)
Aosc    {control} osc_d vco_half
.model vco_half d_osc cntl_array=[{cntl}] freq_array=[{half}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-15 fall_delay=1e-15
"""


def divider_lines_beh(image, vddl, delay, div_clk="div_clk", osc="osc_d", tag=""):
    """divider_settle on the half-rate clock, its output through a kit buffer."""
    arguments = f'"{image}" "+nint={N_INT}" "+frac={FRAC}" "+release={RELEASE * 1e12:.4f}"'
    return f"""* divider chain and modulator
Adiv{tag}     [{osc}] [div{tag}_d] div_logic{tag}
.model div_logic{tag} d_cosim simulation="ivlng" sim_args=[{arguments}] delay={delay:.6g}
Adiv_out{tag} [div{tag}_d] [div_raw{tag}] div_dac{tag}
.model div_dac{tag} dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} t_rise={DAC_EDGE:.6g} t_fall={DAC_EDGE:.6g}
Xdiv_buf{tag} {div_clk} div_raw{tag} vddl 0 sg13g2_buf_2
"""


def cosim_lines(entry, image, delay, close, twin, centre, zero, cycles):
    """The divider and ref_place in one d_cosim (Icarus runs one simulation
    a process): the divider output through a kit buffer, the reference
    behind 50 ohm started from the first governed divider edges, the PFD
    enable, and the preset released with it."""
    vdd, vddl = entry["vdd"], entry["vddl"]
    index = np.arange(close + 1)
    q = measure.quantisation(twin, N_MEAN, T_REF / N_MEAN, LATENCY, index, centre)
    first, second = (int(k) for k in index[np.isfinite(q)][:2])
    plusargs = {
        "nint": N_INT, "frac": FRAC, "release": f"{RELEASE * 1e12:.4f}",
        "after": f"{RELEASE * 1e12:.4f}", "probe": f"{PROBE * 1e12:.4f}", "period": f"{T_REF * 1e12:.4f}",
        "first": first, "second": second, "q_first": f"{q[first] * 1e12:.4f}",
        "q_second": f"{q[second] * 1e12:.4f}", "offset": f"{(STEP - zero) * 1e12:.4f}",
        "close": int(close), "cycles": int(cycles),
    }
    arguments = " ".join(f'"+{name}={value}"' for name, value in plusargs.items())
    return f"""* divider and reference placer in one d_cosim
Aplace_in  [ref div_clk] [place_ref_d place_div_d] place_adc
.model place_adc adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay={ADC_DELAY:.6g} fall_delay={ADC_DELAY:.6g}
Asettle    [place_ref_d place_div_d osc_d] [place_done_d place_en_d place_src_d div_d] settle_logic
.model settle_logic d_cosim simulation="ivlng" sim_args=["{image}" {arguments}] delay={delay:.6g}
Adiv_out   [div_d] [div_raw] div_dac
.model div_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} t_rise={DAC_EDGE:.6g} t_fall={DAC_EDGE:.6g}
Xdiv_buf   div_clk div_raw vddl 0 sg13g2_buf_2
Aplace_out [place_done_d place_en_d place_src_d] [place_done pfd_en ref_source] place_dac
.model place_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} t_rise={REF_EDGE:.6g} t_fall={REF_EDGE:.6g}
Rref       ref_source ref {SOURCE_OHMS}

* preset held until the PFD is enabled
Aclose     place_en_d preset_d close_inv
.model close_inv d_inverter rise_delay={GATE_DELAY:.6g} fall_delay={GATE_DELAY:.6g}
Apreset    [preset_d] [preset_source] preset_dac
.model preset_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={REF_EDGE:.6g} t_fall={REF_EDGE:.6g}
Rpreset    preset_source preset 1k
"""


def settle_deck(entry, fit, image, close, twin, centre, zero, stop):
    vdd, vddl = entry["vdd"], entry["vddl"]
    return f"""* loop settling run, behavioural oscillator and divider ({entry['name']})
{spice.header(entry)}
{spice.cells(CELLS)}
.option method=trap
{pump.supplies(entry)}
* bias: pump and monitor on bias_track, other outputs into block loads
{bias.bias_lines()}{bias.tap_lines({"it_cp": "ib_cp", "it_mon": "ib_mon"})}
* PFD, shifters, pump and filter, preset to vmid
{pump.pump_lines(pfd_en="pfd_en", cp_en="cp_en", vss="0", vdd=vdd)}
Vcpen   cp_en 0 {vdd}
Vboost  boost 0 0
Vmid    vmid  0 {fit['preset']:.6f}

* vtune loads
Xvar    vdd vdd vtune vdd 0 varactor
Xmon    vtune mon_hi mon_lo ib_mon vdd vddl 0 vtune_monitor
Xldhi   mon_hi_load mon_hi vddl 0 sg13g2_inv_1
Xldlo   mon_lo_load mon_lo vddl 0 sg13g2_inv_1

{oscillator_lines(fit['volts'], fit['freqs'], fit['share'], fit['tau'])}
{cosim_lines(entry, image, fit['cosim_delay'], close, twin, centre, zero, RUN_CYCLES)}
.control
save {' '.join(WAVES)}
tran 2p {stop:.9g} 0 {MAX_STEP:.4g}
wrdata waves.txt {' '.join(WAVES)}
.endc
.end
"""


def check_deck(entry, fit, image, ramp):
    """The behavioural oscillator and divider alone on a fixed or ramped
    control, the divider output into a PFD's div pin."""
    vddl = entry["vddl"]
    low = fit["preset"] - CHECK_RAMP / 2 if ramp else fit["preset"]
    high = fit["preset"] + CHECK_RAMP / 2 if ramp else fit["preset"]
    stop = RELEASE + (RUN_CYCLES + 20) * T_REF
    return f"""* settling model check, {'ramped' if ramp else 'fixed'} control ({entry['name']})
{spice.header(entry)}
{spice.cells(["pfd"])}
.option method=trap
Vddl    vddl 0 {vddl}
Vtune   vtune 0 pwl(0 {low:.6f} {stop:.6g} {high:.6f})
{oscillator_lines(fit['volts'], fit['freqs'], 0.0, 1e-9)}
{divider_lines_beh(image, vddl, CHECK_DELAY)}
Xpfd    0 div_clk 0 up dn vddl 0 pfd
.nodeset v(xpfd.q_up)=0 v(xpfd.q_dn)=0 v(up)=0 v(dn)=0
.control
save v(div_clk) v(ctl)
tran 2p {stop:.9g} 0 {MAX_STEP:.4g}
wrdata check.txt v(div_clk) v(ctl)
.endc
.end
"""


def divider_deck(entry, frequency, tap_dc, tap_amplitude, guess):
    """The transistor divider chain at the loop's frequency, behind the
    oscillator's source impedance, at a fixed modulus."""
    vdd, vddl = entry["vdd"], entry["vddl"]
    bits = [(DIVIDER_MODULUS - 16) >> k & 1 for k in (3, 2, 1, 0)]
    ties = "\n".join(f"Vp{3 - k} p{3 - k} 0 {vddl if bit else 0}" for k, bit in enumerate(bits))
    step = 1 / (DIVIDER_STEPS * frequency)
    first = divider.RELEASE + divider.EDGE + divider.RELEASE_CYCLES / frequency
    stop = first + (2 * DIVIDER_MODULUS * (DIVIDER_SETTLE + DIVIDER_EDGES) + divider.TAIL_CYCLES) / frequency
    loads = "\n".join(f"C{node} {node} 0 {divider.CLK_LOAD:.4g}" for node in ("i_p", "i_n", "q_p", "q_n"))
    return f"""* divider chain delay at {frequency / 1e9:.4f} GHz, modulus {DIVIDER_MODULUS} ({entry['name']})
{spice.header(entry)}
{spice.cells(divider.CELLS + ["bias_beta", "bias_track"])}
Vvdd    vdd  0 {vdd}
Vvddl   vddl 0 {vddl}
{divider.bias_lines()}
{guess}

* oscillator taps behind their source impedance
Btap_p  tap_p 0 v = {tap_dc:.6g} + {tap_amplitude:.6g} * sin(2 * pi * {frequency:.10g} * time)
Btap_n  tap_n 0 v = {tap_dc:.6g} - {tap_amplitude:.6g} * sin(2 * pi * {frequency:.10g} * time)
Rtap_p  tap_p ck_p {divider.SOURCE_OHMS}
Rtap_n  tap_n ck_n {divider.SOURCE_OHMS}

* chain at a fixed modulus, into a PFD flop
Vdiv_en  div_en  0 {vdd}
Vdiv_rst div_rst 0 pwl(0 {vdd} {divider.RELEASE:.6g} {vdd} {divider.RELEASE + divider.EDGE:.6g} 0)
{ties}
{divider.divider_lines(vdd=vdd, vddl=vddl, vss="0", temp=entry["temp"])}
{loads}
Xpfd_flop pfd_q pfd_qn div_clk 0 vddl vddl 0 sg13g2_dfrbp_1
.nodeset v(pfd_q)=0 v(pfd_qn)={vddl}
Cdiv_clk div_clk 0 {divider.DIV_LOAD:.4g}

.option {divider.OPTIONS}
.control
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata delay.txt v(div_clk) v(ck_p,ck_n)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Fit at the corner
# ----------------------------------------------------------------------------

def chain_delay(folder, entry, frequency):
    """Delay from the tap source's rising crossing to div_clk at vddl/2,
    modulo one carrier period, and the count of carrier cycles a period."""
    data = spice.wrdata(Path(folder) / "delay.txt", 2)
    edges = spice.crossings(data[:, 0], data[:, 1], entry["vddl"] / 2, rising=True)
    edges = edges[edges > divider.RELEASE + divider.EDGE]
    if edges.size < DIVIDER_SETTLE + DIVIDER_EDGES:
        raise MeasureError(f"divider chain gave {edges.size} edges, short of {DIVIDER_SETTLE + DIVIDER_EDGES}")
    edges = edges[DIVIDER_SETTLE:DIVIDER_SETTLE + DIVIDER_EDGES]
    cycles = np.diff(edges) * frequency
    if np.any(np.abs(cycles - 2 * DIVIDER_MODULUS) > measure.CYCLE_TOLERANCE):
        raise MeasureError(f"divider periods of {np.round(cycles, 3)} carrier cycles, not {2 * DIVIDER_MODULUS}")

    # the source crosses zero rising at whole periods
    period = 1 / frequency
    phase = np.mod(edges, period)
    phase = np.mod(phase - phase[0] + period / 2, period) - period / 2 + phase[0]
    if np.ptp(phase) > DIVIDER_SPREAD:
        raise MeasureError(f"divider delay spreads by {np.ptp(phase) * 1e12:.2f} ps over its edges")
    return float(np.mod(np.mean(phase), period))


def table_edges(times, periods, volts, freqs, start, stop, low, high):
    """Times at which the half-rate clock on a control ramped in a straight
    line from low at start to high at stop reaches the logged edges' phases,
    from the table's exact integral."""
    grid = np.linspace(start, stop, 400001)
    rate = table_frequency(low + (high - low) * (grid - start) / (stop - start), volts, freqs) / 2
    turns = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(grid))])

    # d_osc starts at phase zero and rises at each half turn
    first = np.round(np.interp(times[0], grid, turns) - 0.5) + 0.5
    wanted = first + np.concatenate([[0], np.cumsum(periods[1:])])
    if wanted[-1] > turns[-1]:
        raise MeasureError("logged edges run past the ramp")
    return np.interp(wanted, turns, grid)


def model_check(folder, text, entry, fit, ramp):
    """Largest error of the logged divider edges against the table's
    integrated phase, the count of carrier cycles a period, and the delay
    from a divider event to div_clk at vddl/2 on a PFD's pin (s)."""
    times, periods = divider_edges(text)
    stop = RELEASE + (RUN_CYCLES + 20) * T_REF
    swing = CHECK_RAMP / 2 if ramp else 0.0
    expected = table_edges(times, periods, fit["volts"], fit["freqs"], 0.0, stop,
                           fit["preset"] - swing, fit["preset"] + swing)
    worst = float(np.max(np.abs(times - expected)))
    if not ramp:
        cycles = np.diff(times) * float(table_frequency(fit["preset"], fit["volts"], fit["freqs"]))
        miscount = float(np.max(np.abs(cycles - 2 * periods[1:])))
        if miscount > measure.CYCLE_TOLERANCE:
            raise MeasureError(f"a divider period holds {miscount:.3f} carrier cycles more or less than 2 M")

    data = spice.wrdata(Path(folder) / "check.txt", 2)
    crossings = spice.crossings(data[:, 0], data[:, 1], entry["vddl"] / 2, rising=True)
    count = min(crossings.size, times.size)
    if count < times.size - 1:
        raise MeasureError(f"{crossings.size} div_clk edges against {times.size} logged")
    delay = crossings[:count] - times[:count] - CHECK_DELAY
    if np.ptp(delay[1:]) > 0.1e-12:
        raise MeasureError(f"divider output path delay spreads by {np.ptp(delay[1:]) * 1e12:.3f} ps")
    return worst, float(np.mean(delay[1:]))


def fit_corner(entry, code):
    """Tuning table, lag, preset, divider delay and the model check at one
    band code; the cosim delay that puts div_clk the chain's delay after
    the oscillator's crossing."""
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

    # divider chain delay, driven like the tap nearest the preset
    nearest = results[(code, min(vtunes, key=lambda v: abs(v - vtune)))]
    guess = divider.bias_guess(entry)
    deck_text = divider_deck(entry, F_TARGET, nearest.tap_dc, nearest.tap_swing / 2, guess)
    deck_name = f"settle_{name}_divider"
    try:
        folder, _ = spice.run(deck_text, deck_name)
    except spice.SimulationError as error:
        log(f"{deck_name}: no operating point from the guess ({error}), solving it without the load flop")
        folder, _ = spice.run(divider.settled(deck_text, deck_name), deck_name)
    delay = chain_delay(folder, entry, F_TARGET)
    log(f"divider chain: taps at {nearest.tap_dc:.3f} V, {nearest.tap_swing / 2:.3f} V peak a side, "
        f"delay {delay * 1e12:.2f} ps modulo the carrier period")

    fit = {"code": code, "volts": np.array(vtunes), "freqs": curve, "share": share, "tau": tau,
           "preset": vtune, "kvco": kvco, "divider_delay": delay}

    # model check, fixed and ramped control
    folder = spice.workdir(f"settle_{name}_image")
    image = build(folder, "divider_settle")
    checks = {f"settle_{name}_check_{kind}": check_deck(entry, fit, image, kind == "ramp")
              for kind in ("fixed", "ramp")}
    done = spice.run_many(checks)
    (fixed_error, path), (ramp_error, _) = (model_check(*done[key], entry, fit, key.endswith("ramp"))
                                            for key in checks)
    log(f"model check: divider edges within {fixed_error * 1e12:.4f} ps of the fixed control's phase and "
        f"{ramp_error * 1e12:.4f} ps over a {CHECK_RAMP:.2f} V ramp, divider output path {path * 1e12:.2f} ps")
    if max(fixed_error, ramp_error) > CHECK_LIMIT:
        raise MeasureError(f"behavioural divider edges {max(fixed_error, ramp_error) * 1e12:.3f} ps "
                           "off the integrated phase")

    # The chain's delay is read modulo one carrier period (see chain_delay),
    # so any whole number of periods may be added to keep the cosim delay
    # positive. The carrier-free oscillator gives the same edges either way
    # to within its drift over that time, a few ppm of a period.
    period = 1 / F_TARGET
    cosim = np.mod(delay - path, period)
    while cosim < LEAST_DELAY:
        cosim += period
    fit.update({"path": path, "cosim_delay": float(cosim), "check_fixed": fixed_error, "check_ramp": ramp_error})
    return fit


# ----------------------------------------------------------------------------
# Run and analysis
# ----------------------------------------------------------------------------

def cycle_phase_check(time_axis, control, times, counts, fit, start):
    """Largest gap between the logged divider edges and the phase integrated
    from the saved control, after the edge at start, in s."""
    after = np.nonzero(times >= start)[0]
    if after.size < 3:
        raise MeasureError("too few divider edges to check the integrated phase")
    rate = table_frequency(control, fit["volts"], fit["freqs"])
    turns = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time_axis))])
    first = after[0]
    at = np.interp(times[first:], time_axis, turns)
    wanted = at[0] + np.concatenate([[0], np.cumsum(2 * counts[first:first + at.size - 1])])
    return float(np.max(np.abs(np.interp(wanted, turns, time_axis) - times[first:])))


def analyse(folder, text, entry, fit, zero, twin, centre):
    vddl = entry["vddl"]
    times, periods = divider_edges(text)
    check_moduli(periods, twin)
    placed = placer_record(text)
    data = spice.wrdata(Path(folder) / "waves.txt", len(WAVES))
    time_axis = data[:, 0]
    wave = {name: data[:, k + 1] for k, name in enumerate(["ref", "div", "vtune", "ctl", "pfd_en", "icp"])}

    # div_clk at the PFD against the logged events
    div = spice.crossings(time_axis, wave["div"], vddl / 2, rising=True)
    if div.size < times.size - 1 or div.size > times.size:
        raise MeasureError(f"{div.size} div_clk edges against {times.size} logged")
    path = div - times[:div.size]
    if np.ptp(path) > 0.1e-12:
        raise MeasureError(f"divider output delay spreads by {np.ptp(path) * 1e12:.3f} ps")
    counts = periods[1:]

    # loop closes at the PFD enable
    enabled = spice.crossings(time_axis, wave["pfd_en"], vddl / 2, rising=True)
    if enabled.size != 1:
        raise MeasureError(f"PFD enable rose {enabled.size} times")
    closes = placed["enable"]
    ref = spice.crossings(time_axis, wave["ref"], vddl / 2, rising=True)
    ref = ref[ref > closes][:RUN_CYCLES]
    if ref.size < RUN_CYCLES:
        raise MeasureError(f"{ref.size} reference cycles after the loop closed, short of {RUN_CYCLES}")
    ref, index, net = cycle_errors(ref, div, twin, zero, centre)
    if ref.size < RUN_CYCLES:
        raise MeasureError(f"{RUN_CYCLES - ref.size} reference edges without a divider edge")
    frequency, phase, holds = lock_windows(div, counts, index, net)
    start = lock_start(holds)
    drift = cycle_phase_check(time_axis, wave["ctl"], times, counts, fit, closes)
    return {
        "time": time_axis, "wave": wave, "ref": ref, "net": net, "closes": closes, "index": index,
        "frequency": frequency, "phase": phase, "holds": holds, "start": start, "drift": drift,
        "output_delay": float(np.mean(path)), "enabled": float(enabled[0]),
    }


def run(entry, code, zero_s, cycles_log=True):
    """Fit the behavioural blocks at the corner and run the loop from its
    preset with a 50 ps phase step; the figures as floats."""
    return settle(entry, code, zero_s, cycles_log)[0]


def settle(entry, code, zero_s, cycles_log=True):
    """The figures of run() and the record they came from."""
    from benches.loop import closing_edge

    name = entry["name"]
    fit = fit_corner(entry, code)
    folder = spice.workdir(f"settle_{name}_images")
    image = build(folder, "settle_cosim")
    twin = mash111(FRAC, N_INT, RUN_CYCLES + 64)
    centre = measure.mean_excess(mash111(FRAC, N_INT, 1 << 16), N_MEAN)
    close, residue = closing_edge(twin, LATENCY, centre, LATENCY)
    log(f"PFD enabled before divider edge {close}, integrated quantisation {residue:.3f} input cycles off its mean")
    stop = RELEASE + (close + RUN_CYCLES + 2) * T_REF
    deck = settle_deck(entry, fit, image, close, twin, centre, zero_s, stop)
    folder, text = spice.run(deck, f"settle_{name}_run")
    result = analyse(folder, text, entry, fit, zero_s, twin, centre)

    net, ref, closes = result["net"], result["ref"], result["closes"]
    log(f"divider output {result['output_delay'] * 1e12:.2f} ps after the oscillator's crossing, "
        f"chain {fit['divider_delay'] * 1e12:.2f} ps modulo {1e12 / F_TARGET:.2f} ps")
    log(f"divider edges within {result['drift'] * 1e12:.4f} ps of the phase integrated from the saved control")
    if result["drift"] > CHECK_LIMIT:
        raise MeasureError(f"divider edges {result['drift'] * 1e12:.3f} ps off the integrated phase")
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
        "settle_divider_delay_ps":     fit["divider_delay"] * 1e12,
        "settle_preset_vtune_v":       fit["preset"],
        "settle_start_phase_error_ps": float(net[0] * 1e12),
    }, result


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
    inside = result["time"] >= closes
    lower.plot((result["time"][inside] - closes) * 1e6, result["wave"]["vtune"][inside], linewidth=0.5)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time after the loop closes (us)")
    figure.tight_layout()
    path = ROOT / "doc" / "plots" / f"lock_settle_{entry['name']}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)
    log(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="loop settling run")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--code", type=int, default=None, help="band code; by default the one nearest the target")
    parser.add_argument("--zero", type=float, default=None, metavar="PS",
                        help="detector zero; by default from the pump bench's sweep")
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args()
    started = time.time()
    entry = spice.corner(args.corner)
    code = vco.code_for(entry, F_TARGET / 1e9) if args.code is None else args.code
    zero = pump.zero_offset_ps(entry) if args.zero is None else args.zero
    log(f"settling run at {entry['name']}: band {code}, detector zero {zero:.2f} ps")
    figures, result = settle(entry, code, zero * 1e-12)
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
