# ============================================================================
# wake.py    divider realignment after standby, on transistors
# ============================================================================

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import bias, cosim, divider, measure, spice
from benches.bias import OUTPUTS

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "cases" / "wake_logic.sv"

# Leaf cells of the deck, and the netlists walked for device stress
CELLS = ["div2_quad", "phase_select", "phase_sampler", "div23_cell", "retime_flop", "cml2cmos"]
NETLISTS = CELLS + ["mmd"]
BIAS_USED = ["it_div2", "it_sel", "it_smp"] + divider.MMD_BIAS

# Oscillator frequency (Hz), integer modulus and tap amplitude (V peak a
# side). The smaller swing runs at the high end, where division is hardest.
RATES = [
    (4.80e9, 19, 0.35),
    (5.04e9, 20, 0.15),
]

# Releases, each with the reference moved by a step of T_in/32 from the
# lock position, over two sectors and the boundary between them
STEPS_OF_32 = list(range(-4, 4))

# Logic timing (s), as in the logic model. Bridge delays stay off the
# picosecond grid, because an event within rounding distance of a
# timepoint stops the transient.
FIRST_RELEASE = 1.0e-9
WORD_WAIT     = 2.4e-9
CLOSE_WAIT    = 0.6e-9
GUARD         = 1.2e-9
LOGIC_DELAY   = 320.29e-12
ADC_DELAY     = cosim.ADC_DELAY
DAC_EDGE      = 100.13e-12

# Reference port: 1.2 V CMOS behind 50 ohm with 100 ps edges
REF_OHMS  = 50
REF_EDGE  = 100e-12
REF_HIGH  = 3.0e-9
REF_LOAD  = 10e-15
FIRST_REF = 2.0e-9

# Input cycles from a reading to its release, and after the last edge
READ_TO_RELEASE = 10
TAIL            = 0.6e-9

# Source and loads
TAP_OFFSET  = 0.95
SOURCE_OHMS = 150
CLK_LOAD    = 100e-15
WINDOW_LOAD = 20e-15
DIV_LOAD    = 20e-15
STEPS       = 50
WARM        = 27
OPTIONS     = "method=trap reltol=1e-3"

# Waveform columns after time
COLUMNS = ["ref", "div_clk", "m", "s0", "s1", "s2", "s3", "gate_d", "sel0", "sel1", "sel2",
           "mmd_rst", "i_sel", "i_smp", "i_smpl", "ck"]


def log(message):
    print(message, file=sys.stderr)


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def scatter(index):
    """Delay from an edge to the closing of the gate (s), as the logic model."""
    return (310 + 370 * ((index * 5) % 9)) * 1e-12


def latest_edge(first_edge, frequency, modulus):
    """Latest first divider edge expected after a release edge (s).

    The first run's delay from its release edge to its first divider edge
    is taken when it exceeds a reference period, as it does by two input
    cycles at 4.8 GHz, slow corner. One more input cycle covers the lag of
    the selected phase and a count one longer than the first run's."""
    if not frequency > 0 or modulus < 16:
        raise measure.MeasureError("a rate needs a positive frequency and a modulus of 16 or more")
    if not np.isfinite(first_edge) or first_edge <= FIRST_REF:
        raise measure.MeasureError("no first divider edge to place the lock edge on")
    t_in = 2 / frequency
    return max(first_edge - FIRST_REF, modulus * t_in) + t_in


def schedule(first_edge, frequency, modulus, steps=STEPS_OF_32):
    """Reference edges of the main run: (lock edge, [(reading, release)]).

    The lock edge is one reference period after the divider's first edge.
    Every reading sits a whole number of input cycles from the lock edge
    plus its step, and its release READ_TO_RELEASE cycles later, so both
    see the same phase of the input."""
    latest = latest_edge(first_edge, frequency, modulus)
    t_in = 2 / frequency
    period = modulus * t_in
    lock = first_edge + period
    pairs = []
    earliest = lock + WORD_WAIT + scatter(0) + CLOSE_WAIT + GUARD
    for index, step in enumerate(steps):
        offset = step * t_in / 32
        cycles = np.ceil((earliest - lock - offset) / t_in)
        reading = lock + cycles * t_in + offset
        release = reading + READ_TO_RELEASE * t_in
        pairs.append((reading, release))
        earliest = release + latest + scatter(index + 1) + CLOSE_WAIT + GUARD
    return lock, pairs


def ref_source(edges, vddl):
    """PWL of the reference source: a rising edge centred on each time."""
    points = [(0.0, 0.0)]
    for edge in sorted(edges):
        start = edge - REF_EDGE / 2
        if start <= points[-1][0]:
            raise measure.MeasureError("reference edges overlap")
        points += [(start, 0.0), (start + REF_EDGE, vddl),
                   (start + REF_EDGE + REF_HIGH, vddl), (start + 2 * REF_EDGE + REF_HIGH, 0.0)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.4g}" for t, v in points) + ")"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def check_cells():
    known = spice.LEAF_CELLS
    for name in CELLS:
        if name not in known:
            raise spice.SimulationError(f"{name} is not a leaf cell of the bench library")
        if not os.environ.get("SIGNOFF_NETLIST") and not (ROOT / "circuits" / f"{name}.sp").exists():
            raise spice.SimulationError(f"circuits/{name}.sp is missing")


def bias_lines():
    # Spare outputs go into hv nmos diodes. The npn diode loads put NaN in
    # their thermal nodes in the first Newton steps, and at fast no
    # operating point was then found from any guess.
    spares = [f"XMspare_{net[3:]} {net} {net} 0 0 sg13_hv_nmos w=20u l=1u ng=2"
              for net in OUTPUTS if net not in BIAS_USED]
    return bias.bias_lines(vdd="vdd", vss="0") + "\n".join(spares)


def bias_guess(entry):
    """A .nodeset of the bias blocks, solved alone into the blocks' mirrors."""
    values = bias.solved_alone(entry, bias_lines(), ["it_sel"] + [net for net in BIAS_USED if net != "it_sel"], "wake")
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())


def blocks_guess(entry):
    """A .nodeset of the selector and the sampler, solved alone on ideal
    bias with unequal inputs at the divide-by-2's output level. Equal inputs
    leave every latch of the clock gate balanced, and that operating point
    failed.

    The full deck found no operating point from the chain's guess alone."""
    vdd, vddl = entry["vdd"], entry["vddl"]
    level = vdd - TAP_OFFSET
    sums = " ".join(SUMS)
    text = f"""* wake blocks alone
{spice.header(entry)}
{spice.cells(["phase_select", "phase_sampler"])}
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Iit_sel vdd it_sel 50u
Iit_smp vdd it_smp 50u
Vi i_p 0 {level + 0.13:.4g}
Vin i_n 0 {level - 0.13:.4g}
Vq q_p 0 {level + 0.05:.4g}
Vqn q_n 0 {level - 0.05:.4g}
Vsel2 sel2 0 0
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Vsel_en sel_en 0 {vdd}
Vrel rel 0 0
Vref ref 0 0
Vsmp_en smp_en 0 {vddl}
Xsel i_p i_n q_p q_n sel2 sel1 sel0 sel_en rel mck_p mck_n {sums} it_sel vdd 0 phase_select
Xsmp {sums} ref smp_en ph2 ph1 ph0 it_smp vdd vddl 0 phase_sampler
.control
op
print all
.endc
.end
"""
    name = f"wake_blocks_{entry['name']}"
    _, solved = spice.run(text, name)
    values = {node: value for node, value in spice.measures(solved).items()
              if node.startswith(("xsel.", "xsmp.", "mck_", "ph")) or node in SUMS}
    if len(values) < 100:
        raise spice.SimulationError(f"{name}: only {len(values)} node voltages printed")
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())


def devices():
    return divider.npn_terminals([
        ("Xdiv2", "div2_quad", ["ck_p", "ck_n", "i_p", "i_n", "q_p", "q_n", "div_en", "it_div2", "vdd_div2", "0"]),
        ("Xsel", "phase_select", ["i_p", "i_n", "q_p", "q_n", "sel2", "sel1", "sel0", "sel_en", "rel",
                                  "mck_p", "mck_n"] + SUMS + ["it_sel", "vdd_sel", "0"]),
        ("Xsmp", "phase_sampler", SUMS + ["ref", "smp_en", "ph2", "ph1", "ph0", "it_smp", "vdd_smp",
                                          "vddl_smp", "0"]),
        ("Xmmd", "mmd", ["mck_p", "mck_n", "p3", "p2", "p1", "p0", "mmd_rst", "div_clk"] + divider.MMD_BIAS
         + ["vdd_mmd", "vddl_mmd", "0"]),
    ], NETLISTS)


SUMS = [f"s{k}_{side}" for k in range(4) for side in ("p", "n")]


def deck(entry, image, frequency, modulus, amplitude, edges, stop, stress, guess=""):
    vdd, vddl = entry["vdd"], entry["vddl"]
    if not 16 <= modulus <= 31:
        raise measure.MeasureError(f"modulus {modulus} outside 16 to 31")
    loads = "\n".join(f"Cclk_{node} {node} 0 {CLK_LOAD:.4g}\nCwin_{node} {node} 0 {WINDOW_LOAD:.4g}"
                      for node in ("i_p", "i_n", "q_p", "q_n"))
    moduli = "\n".join(f"Vp{k} p{k} 0 {vddl if (modulus - 16) >> k & 1 else 0}" for k in range(4))
    step = 1 / (STEPS * frequency)
    guess_lines = divider.starting_guess(vdd, vddl, entry["temp"], ["it_div2"] + divider.MMD_BIAS,
                                         ("i_p", "i_n"), ("q_p", "q_n"), "div_clk")
    nodeset = ".nodeset " + " ".join(f"v({node})={value:.4g}" for node, value in guess_lines.items())
    arguments = f'"{image}"'
    sums = " ".join(SUMS)
    return f"""* wake realignment at {frequency / 1e9:.2f} GHz, modulus {modulus}
{spice.header(entry)}
{spice.cells(CELLS + ["bias_beta", "bias_track"])}

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------

Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vm_div2 vdd vdd_div2 0
Vm_sel vdd vdd_sel 0
Vm_smp vdd vdd_smp 0
Vm_smpl vddl vddl_smp 0
Vm_mmd vdd vdd_mmd 0
Vm_mmdl vddl vddl_mmd 0
{bias_lines()}
{guess}

* ----------------------------------------------------------------------------
* oscillator taps behind their source impedance
* ----------------------------------------------------------------------------

Btap_p tap_p 0 v = {vdd - TAP_OFFSET:.4g} + {amplitude} * sin(2 * pi * {frequency:.6g} * time)
Btap_n tap_n 0 v = {vdd - TAP_OFFSET:.4g} - {amplitude} * sin(2 * pi * {frequency:.6g} * time)
Rtap_p tap_p ck_p {SOURCE_OHMS}
Rtap_n tap_n ck_n {SOURCE_OHMS}

* ----------------------------------------------------------------------------
* divide-by-2, selector, sampler, MMD and loads
* ----------------------------------------------------------------------------

Vdiv_en div_en 0 {vdd}
Vsel_en sel_en 0 {vdd}
Xdiv2 ck_p ck_n i_p i_n q_p q_n div_en it_div2 vdd_div2 0 div2_quad
{loads}
Xsel i_p i_n q_p q_n sel2 sel1 sel0 sel_en rel mck_p mck_n {sums} it_sel vdd_sel 0 phase_select
Xsmp {sums} ref smp_en ph2 ph1 ph0 it_smp vdd_smp vddl_smp 0 phase_sampler
Xmmd mck_p mck_n p3 p2 p1 p0 mmd_rst div_clk {' '.join(divider.MMD_BIAS)} vdd_mmd vddl_mmd 0 mmd
{moduli}
{nodeset}
Xpfd_flop pfd_q pfd_qn div_clk 0 vddl vddl 0 sg13g2_dfrbp_1
.nodeset v(pfd_q)=0 v(pfd_qn)={vddl}
Cdiv_clk div_clk 0 {DIV_LOAD:.4g}

* ----------------------------------------------------------------------------
* reference port
* ----------------------------------------------------------------------------

Vref_src ref_src 0 {ref_source(edges, vddl)}
Rref ref_src ref {REF_OHMS}
Cref ref 0 {REF_LOAD:.4g}

* ----------------------------------------------------------------------------
* realignment logic
* ----------------------------------------------------------------------------

* The logic around the blocks is a model: it reads the word, sets sel,
* holds the MMD in reset and requests the release on a reference edge.
Alogic_in [ph2 ph1 ph0 div_clk ref] [ph2_d ph1_d ph0_d div_d ref_d] logic_adc
.model logic_adc adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay={ADC_DELAY:.6g} fall_delay={ADC_DELAY:.6g}
Alogic [ph2_d ph1_d ph0_d div_d ref_d] [smp_en_d rel_d rst_d sel2_d sel1_d sel0_d] wake_logic
.model wake_logic d_cosim simulation="ivlng" sim_args=[{arguments}] delay={LOGIC_DELAY:.6g}
Alogic_high [rst_d sel2_d sel1_d sel0_d] [mmd_rst sel2 sel1 sel0] logic_high
.model logic_high dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={DAC_EDGE:.6g} t_fall={DAC_EDGE:.6g}
Alogic_low [smp_en_d rel_d] [smp_en_raw rel_raw] logic_low
.model logic_low dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise={DAC_EDGE:.6g} t_fall={DAC_EDGE:.6g}
Xbuf_smp smp_en smp_en_raw vddl 0 sg13g2_buf_2
Xbuf_rel rel rel_raw vddl 0 sg13g2_buf_2

.option {OPTIONS}
.control
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata waves.txt v(ref) v(div_clk) v(xsel.m_p,xsel.m_n) v(s0_p,s0_n) v(s1_p,s1_n) v(s2_p,s2_n) v(s3_p,s3_n) v(xsel.rin,xsel.rthr) v(sel0) v(sel1) v(sel2) v(mmd_rst) i(Vm_sel) i(Vm_smp) i(Vm_smpl) v(mck_p,mck_n)
{stress}
.endc
.end
"""


def run_deck(build, guesses, name):
    """(folder, log, guesses) of the deck that build(guess) gives, trying each
    guess in turn, and last from an operating point solved without the load
    flop. The guesses returned start with the one that worked, so that the
    main run starts from the same state as the first run.

    The operating point of this deck has failed from one guess and converged
    from the other, in either order, depending on the corner and rate."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs")
    record = base / name / "ngspice.log"
    for index, guess in enumerate(guesses):
        try:
            folder, text = spice.run(build(guess), name)
            return folder, text, guesses[index:]
        except spice.SimulationError as error:
            if record.exists() and "Initial Transient Solution" in record.read_text():
                raise
            if record.exists():
                record.replace(base / f"{name}_guess{index}.log")
            log(f"{name}: no operating point from guess {index} ({error})")
    log(f"{name}: solving the operating point without the load flop")
    try:
        folder, text = spice.run(divider.settled(build(guesses[-1]), name), name)
        return folder, text, guesses[-1:]
    except spice.SimulationError as error:
        if record.exists() and "Initial Transient Solution" in record.read_text():
            raise
        log(f"{name}: no operating point without the load flop ({error})")
    log(f"{name}: solving the operating point at {WARM} C as a guess")
    warm = warm_guess(build(guesses[-1]), name)
    folder, text = spice.run(build(guesses[-1] + "\n" + warm), name)
    return folder, text, [guesses[-1] + "\n" + warm]


def warm_guess(text, name):
    """A .nodeset of every node, from the deck's operating point solved at
    WARM degrees without the load flop.

    At the fast corner (-40 C) the operating point failed from every guess,
    with the self-heating HBT models ending in NaN. At 27 C it converges,
    and its node voltages are close enough for the cold deck."""
    warm, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {WARM}", text)
    if count != 1:
        raise spice.SimulationError(f"{name}: no single .temp line to solve the deck warm")
    lines = [line for line in warm.splitlines() if not line.startswith(("Xpfd_flop", ".nodeset v(pfd_q)"))]
    warm = "\n".join(lines)
    start, stop = warm.index(".control"), warm.index(".endc")
    _, solved = spice.run(warm[:start] + ".control\nop\nprint all\n" + warm[stop:], f"{name}_warm")
    values = {node: value for node, value in spice.measures(solved).items()
              if "#" not in node and not node.startswith("@")}
    if len(values) < 100:
        raise spice.SimulationError(f"{name}_warm: only {len(values)} node voltages printed")
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def first_after(edges, times, limits=None):
    """First edge after each time and before its limit; a time with none
    raises."""
    edges = np.asarray(edges, dtype=float)
    limits = [np.inf] * len(times) if limits is None else limits
    found = []
    for index, (moment, limit) in enumerate(zip(times, limits)):
        later = edges[(edges > moment) & (edges < limit)]
        if later.size == 0:
            raise measure.MeasureError(f"release {index} gave no divider edge between {moment * 1e9:.3f} ns "
                                       f"and {limit * 1e9:.3f} ns")
        found.append(float(later[0]))
    return np.array(found)


def lock_offset(div_edges, lock_ref, window):
    """Divider edge less the lock reference edge (s), from the divider edge
    nearest the reference edge, which must lie within window."""
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size == 0:
        raise measure.MeasureError("no divider edge in lock")
    nearest = div_edges[np.argmin(np.abs(div_edges - lock_ref))]
    if abs(nearest - lock_ref) > window:
        raise measure.MeasureError(f"no divider edge within {window * 1e12:.0f} ps of the lock edge")
    return float(nearest - lock_ref)


def release_errors(div_edges, releases, period, offset, limits=None):
    """Error of each release (s): its first divider edge against the edge
    that lock would give, one reference period after the release edge.
    The first edge must come before the release's limit, the next reading
    or the end of the record."""
    firsts = first_after(div_edges, releases, limits)
    return firsts - (np.asarray(releases, dtype=float) + period + offset)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite value to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def grid_error(time_axis, sums, t_in, start):
    """Largest departure (s) of the eight phases from a T_in/8 grid.

    sums holds the four sum waveforms (I, I+Q, Q, Q-I). Their rising and
    falling crossings after start give phases 0 to 7, each taken against
    the rising crossing of I before it."""
    sums = [np.asarray(wave, dtype=float) for wave in sums]
    if len(sums) != 4:
        raise measure.MeasureError("four sums are needed")
    anchors = spice.crossings(time_axis, sums[0], 0.0, True)
    anchors = anchors[anchors > start]
    if anchors.size < 3:
        raise measure.MeasureError("too few crossings of I for the phase grid")
    worst_error = 0.0
    for phase in range(8):
        wave, rising = sums[phase % 4], phase < 4
        edges = spice.crossings(time_axis, wave, 0.0, rising)
        for anchor in anchors[:-1]:
            later = edges[(edges >= anchor - t_in / 32) & (edges < anchor + t_in - t_in / 32)]
            if later.size != 1:
                raise measure.MeasureError(f"phase {phase} has {later.size} crossings in a period")
            error = (later[0] - anchor) - phase * t_in / 8
            worst_error = max(worst_error, abs(error))
    return worst_error


def capture_margins(time_axis, data_wave, phase_wave, requests):
    """Distance (s) from each release request, where the first gate flop's
    input crosses its threshold, to the nearer rising edge of the selected
    phase, on which that flop loads."""
    crosses = spice.crossings(time_axis, data_wave, 0.0, False)
    rises = spice.crossings(time_axis, phase_wave, 0.0, True)
    margins = []
    for moment in requests:
        after = crosses[crosses > moment]
        if after.size == 0:
            raise measure.MeasureError(f"the release request after {moment * 1e9:.3f} ns never reached the gate")
        cross = after[0]
        before, later = rises[rises <= cross], rises[rises > cross]
        if before.size == 0 or later.size == 0:
            raise measure.MeasureError("no phase edge on both sides of a release request")
        margins.append(min(cross - before[-1], later[0] - cross))
        log(f"release request {(cross - before[-1]) / (later[0] - before[-1]):.3f} of a cycle after a rising edge")
    return np.array(margins)


LOGIC_LINE = re.compile(r"wake_logic: (lock word (\d+)|release (\d+) word (\d+) sel (\d+))")


def logic_record(text, releases):
    """(lock word, [(word, sel)]) printed by the logic model."""
    lock, found = None, {}
    for match in LOGIC_LINE.finditer(text):
        if match.group(2) is not None:
            lock = int(match.group(2))
        else:
            found[int(match.group(3))] = (int(match.group(4)), int(match.group(5)))
    if lock is None:
        raise measure.MeasureError("the logic printed no lock word")
    missing = [index for index in range(releases) if index not in found]
    if missing:
        raise measure.MeasureError(f"the logic printed no word for releases {missing}")
    for word, sel in found.values():
        if not (0 <= word < 8 and 0 <= sel < 8) or sel != (word - lock) % 8:
            raise measure.MeasureError(f"word {word} and sel {sel} do not follow lock word {lock}")
    return lock, [found[index] for index in range(releases)]


# ----------------------------------------------------------------------------
# One rate
# ----------------------------------------------------------------------------

def run_rate(entry, image, frequency, modulus, amplitude, stress_devices, guesses):
    vddl = entry["vddl"]
    t_in = 2 / frequency
    label = f"wake_{entry['name']}_f{frequency / 1e7:.0f}"
    stress = divider.stress_lines(stress_devices)

    # First run: one release, to place the lock edge
    start_stop = FIRST_REF + (modulus + 8) * t_in + 1.0e-9
    folder, _, guesses = run_deck(lambda given: deck(entry, image, frequency, modulus, amplitude, [FIRST_REF],
                                            start_stop, "", given), guesses, f"{label}_start")
    data = spice.wrdata(Path(folder) / "waves.txt", len(COLUMNS))
    div_edges = spice.crossings(data[:, 0], data[:, 1 + COLUMNS.index("div_clk")], vddl / 2, True)
    div_edges = div_edges[div_edges > FIRST_REF]
    if div_edges.size == 0:
        raise measure.MeasureError(f"{label}_start: no divider edge after the first release")
    first_edge = float(div_edges[0])
    log(f"{label}: first divider edge {(first_edge - FIRST_REF) * 1e9:.4f} ns after the first reference edge")

    # Main run
    lock, pairs = schedule(first_edge, frequency, modulus)
    edges = [FIRST_REF, lock] + [time_point for pair in pairs for time_point in pair]
    stop = pairs[-1][1] + latest_edge(first_edge, frequency, modulus) + TAIL
    folder, run_log, _ = run_deck(lambda given: deck(entry, image, frequency, modulus, amplitude, edges,
                                                  stop, stress, given), guesses, label)
    if "wake_logic: loaded" not in run_log:
        raise spice.SimulationError(f"{label}: the logic model did not load")
    return analyse(label, folder, run_log, entry, frequency, modulus, lock, pairs, stress_devices)


def analyse(label, folder, run_log, entry, frequency, modulus, lock, pairs, stress_devices):
    vddl = entry["vddl"]
    t_in = 2 / frequency
    period = modulus * t_in
    data = spice.wrdata(Path(folder) / "waves.txt", len(COLUMNS))
    time_axis = data[:, 0]
    column = {name: data[:, 1 + k] for k, name in enumerate(COLUMNS)}
    ref_edges = spice.crossings(time_axis, column["ref"], vddl / 2, True)
    div_edges = spice.crossings(time_axis, column["div_clk"], vddl / 2, True)
    if ref_edges.size != 2 + 2 * len(pairs):
        raise measure.MeasureError(f"{label}: {ref_edges.size} reference edges, expected {2 + 2 * len(pairs)}")
    lock_ref = ref_edges[1]
    releases = ref_edges[3::2]
    limits = list(ref_edges[4::2]) + [time_axis[-1]]
    offset = lock_offset(div_edges, lock_ref, t_in / 2)
    errors = release_errors(div_edges, releases, period, offset, limits)
    lock_word, record = logic_record(run_log, len(pairs))

    # Phase grid in lock, and the gate flop's margins
    grid = grid_error(time_axis, [column[f"s{k}"] for k in range(4)], t_in, lock_ref - 4 * t_in)
    margins = capture_margins(time_axis, column["gate_d"], column["m"], releases)

    log(f"{label}: lock word {lock_word}, divider edge {offset * 1e12:+.1f} ps from the lock reference edge")
    for index, ((word, sel), error, margin) in enumerate(zip(record, errors, margins)):
        step = STEPS_OF_32[index]
        log(f"{label}: release {index} step {step:+d}/32 word {word} sel {sel} "
            f"error {error * 1e12:+.1f} ps gate margin {margin * 1e12:.1f} ps")

    values = spice.measures(run_log)
    stress = [values.get(f"vbcf{k}") for k in range(len(stress_devices))]
    if any(value is None for value in stress):
        raise measure.MeasureError(f"{label}: a device stress was not printed")
    worst_device = int(np.argmax(stress))
    log(f"{label}: worst forward V_BC {stress[worst_device]:.3f} V on {stress_devices[worst_device][0]}")

    after = time_axis > lock_ref
    return {
        "align": worst(errors),
        "grid": grid,
        "margin": float(np.min(margins)),
        "vbc_fwd": float(max(stress)),
        "sel_ma": 1e3 * float(np.mean(column["i_sel"][after])),
        "smp_ma": 1e3 * float(np.mean(column["i_smp"][after] + column["i_smpl"][after])),
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="wake realignment testbench")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    began = time.monotonic()
    entry = spice.corner(arguments.corner)
    check_cells()
    if not LOGIC.exists():
        raise spice.SimulationError(f"{LOGIC} is missing")

    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs")
    image = cosim.build((base / f"wake_image_{entry['name']}").resolve(), top="wake_logic", sources=[LOGIC])
    stress_devices = devices()
    log(f"wake: {len(stress_devices)} HBTs checked for stress")
    bias_only = bias_guess(entry)
    guesses = [bias_only, bias_only + "\n" + blocks_guess(entry)]

    # The rates run side by side only when ECHOLOCK_JOBS allows, because
    # under signoff every core already runs a bench.
    with ThreadPoolExecutor(min(spice.jobs(), len(RATES))) as pool:
        runs = {frequency: pool.submit(run_rate, entry, image, frequency, modulus, amplitude,
                                       stress_devices, guesses)
                for frequency, modulus, amplitude in RATES}
        results = {frequency: run.result() for frequency, run in runs.items()}

    low, high = (results[rate[0]] for rate in RATES)
    print(f"align_max_ps = {max(abs(low['align']), abs(high['align'])) * 1e12:.1f}")
    print(f"align_max_4800_ps = {abs(low['align']) * 1e12:.1f}")
    print(f"align_max_5040_ps = {abs(high['align']) * 1e12:.1f}")
    print(f"grid_error_max_ps = {max(low['grid'], high['grid']) * 1e12:.1f}")
    print(f"gate_margin_min_ps = {min(low['margin'], high['margin']) * 1e12:.1f}")
    print(f"vbc_fwd_max_v = {max(low['vbc_fwd'], high['vbc_fwd']):.3f}")
    print(f"sel_ma = {max(low['sel_ma'], high['sel_ma']):.3f}")
    print(f"smp_ma = {max(low['smp_ma'], high['smp_ma']):.3f}")
    print(f"wall_time_s = {time.monotonic() - began:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        log(f"wake: {error}")
        sys.exit(1)
