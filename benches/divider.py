# ============================================================================
# divider.py    divide-by-2 and MMD testbench, with netlist helper
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches import bias, cosim, measure, spice
from benches.bias import OUTPUTS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SEQUENCER = CASES / "divider_sequencer.sv"

# Leaf cells of the chain, and the netlist above them
CELLS = ["div2_quad", "div23_cell", "retime_flop", "cml2cmos"]
NETLISTS = CELLS + ["mmd"]

# Bias pins of the MMD, in port order
MMD_BIAS = ["it_d23a", "it_d23b", "it_d23c", "it_d23d",
            "it_rta", "it_rtb", "it_rtc", "it_rtd", "it_c2c"]

# One transient a corner, in two segments of oscillator frequency (Hz) and
# tap amplitude (V peak a side). The largest swing runs at the low rate end,
# where it reaches the clock pairs least attenuated, and the smallest swing at
# the high rate end, where division is hardest.
SEGMENTS = [
    (4.80e9, 0.35),
    (5.04e9, 0.15),
]
MODULI = CASES / "divider_moduli.hex"

# Periods run at the first segment's rate; the second starts this many
# oscillator cycles into the next period.
FIRST_PERIODS = 2
SWITCH_INTO   = 4

# Timing (s)
# Bridge delays are kept off the picosecond grid, because an event within
# rounding distance of a timepoint stops the transient.
RELEASE        = 1.0331e-9
EDGE           = 100e-12
AMPLITUDE_RAMP = 0.5e-9
LOGIC_DELAY    = 1.4017e-9                # late modulus, the harder case for the retiming flops
ADC_DELAY      = cosim.ADC_DELAY
DAC_EDGE       = cosim.DAC_EDGE
SETTLE_AFTER   = 1.6e-9
QUAD_SKIP      = 1e-9

# Oscillator cycles from the release to the first divider edge, and after the
# last expected edge
RELEASE_CYCLES = 36
TAIL_CYCLES    = 8

# Largest departure of a period from 2 x modulus oscillator cycles. A rate
# step moves the chain delay by about 0.15 cycle, and a miscount by one.
CYCLE_SLACK = measure.CYCLE_TOLERANCE

# Source, loads and steps
TAP_OFFSET  = 0.95
SOURCE_OHMS = 150
CLK_LOAD    = 100e-15
DIV_LOAD    = 20e-15
STEPS       = 50

# The deck relaxes the sign-off reltol of 1e-4 to 1e-3. The tighter value took
# 1.5 times as long and moved no count, forward V_BC or converter figure.
# With three more bias_track outputs the operating point at fast lost its
# way in a spare output's diode load; 1e12 ohm from every node to ground
# brings it back with every figure as it was.
OPTIONS     = "method=trap reltol=1e-3 rshunt=1e12"


def log(message):
    print(message, file=sys.stderr)


# ----------------------------------------------------------------------------
# Netlist helper
# ----------------------------------------------------------------------------

def divider_lines(vdd=2.5, vddl=1.2, ck=("ck_p", "ck_n"), i=("i_p", "i_n"), q=("q_p", "q_n"),
                  p=("p3", "p2", "p1", "p0"), div_clk="div_clk", en="div_en",
                  rst="div_rst", it_div2="it_div2", bias=None, vdd_node="vdd",
                  vddl_node="vddl", vss="vss", vdd_div2=None, vdd_mmd=None,
                  guess=".nodeset", temp=27):
    """Lines for Xdiv2 (div2_quad) and Xmmd (mmd) between the oscillator taps and div_clk.

    bias maps each MMD bias pin (MMD_BIAS) to a node, by default its own name.
    guess (".nodeset" or None) gives every latch and mirror a starting value
    for the supply vdd and temperature temp, with the chain in reset. Without it the operating point of the self-heating HBT models
    can end in NaN. A kit cell on div_clk can still break it, and settled()
    then gives the full deck a guess for every node."""
    bias = dict({name: name for name in MMD_BIAS}, **(bias or {}))
    vdd_div2 = vdd_div2 or vdd_node
    vdd_mmd = vdd_mmd or vdd_node
    lines = [
        f"Xdiv2 {ck[0]} {ck[1]} {i[0]} {i[1]} {q[0]} {q[1]} {en} {it_div2} {vdd_div2} {vss} div2_quad",
        f"Xmmd {i[0]} {i[1]} {' '.join(p)} {rst} {div_clk} "
        f"{' '.join(bias[name] for name in MMD_BIAS)} {vdd_mmd} {vddl_node} {vss} mmd",
    ]
    if guess:
        values = starting_guess(vdd, vddl, temp, [it_div2] + [bias[name] for name in MMD_BIAS], i, q, div_clk)
        lines.append(f"{guess} " + " ".join(f"v({node})={value:.4g}" for node, value in values.items()))
    return "\n".join(lines) + "\n"


def starting_guess(vdd, vddl, temp, bias_nodes, i, q, div_clk):
    """Node voltages in reset: the slave latches track the master, o, s and m
    are low, and the retiming flops hold a low d."""
    vbe = 0.85 - 1.5e-3 * (temp - 27)
    high, low = vdd, vdd - 0.3
    emitter, follower, tail = vdd - 0.15 - vbe, vdd - 0.1 - vbe, vdd - 0.1 - 2 * vbe
    guess = {node: 0.9 for node in bias_nodes}
    guess["xdiv2.gate"] = 0.9
    guess["xdiv2.rb"] = vdd - vbe + 0.05
    for node in ("vck", "kp", "kn"):
        guess[f"xdiv2.{node}"] = vdd - vbe - 0.2
    for latch in ("ma", "sb"):
        guess[f"xdiv2.{latch}_p"], guess[f"xdiv2.{latch}_n"] = high, low
    for node in ("da", "ha", "db", "hb"):
        guess[f"xdiv2.{node}"] = emitter
    for node in ("ta", "tb"):
        guess[f"xdiv2.{node}"] = tail
    for node in list(i) + list(q):
        guess[node] = follower
    for stage in range(4):
        cell, flop = f"xmmd.xcell{stage}.", f"xmmd.xflop{stage}."
        guess[cell + "n_p"], guess[cell + "n_n"] = high, low
        for latch in (cell + "oq", cell + "s", f"xmmd.mc{stage}", f"xmmd.pq{stage}", flop + "mq"):
            guess[latch + "_p"], guess[latch + "_n"] = low, high
        guess[cell + "vref"] = vdd - 0.15
        for node in ("dpm", "hpm", "dps", "hps", "dem", "hem", "dss", "hss"):
            guess[cell + node] = emitter
        for node in ("tpm", "tps", "tem", "tss"):
            guess[cell + node] = tail
        guess[flop + "in"], guess[flop + "thr"] = high, vdd - 0.15
        for node in ("dm", "hm", "ds", "hs"):
            guess[flop + node] = emitter
        for node in ("tm", "ts"):
            guess[flop + node] = tail
        for side in ("p", "n"):
            guess[f"xmmd.o{stage}_{side}"] = follower
    for side in ("p", "n"):
        guess[f"xmmd.xc2c.fol_{side}"] = follower
        guess[f"xmmd.xc2c.g{side}"] = 1.0
    guess["xmmd.xc2c.cs"] = 0.3
    guess["xmmd.xc2c.na"] = vddl - 0.5
    guess["xmmd.xc2c.nb"] = 0.3
    guess["xmmd.xc2c.nc"] = vddl
    guess[div_clk] = 0.0
    return guess


# ----------------------------------------------------------------------------
# HBT terminals from the netlists
# ----------------------------------------------------------------------------

def subcircuits(names=NETLISTS):
    """{name: (ports, element lines)} for the chain's own netlists."""
    found = {}
    for name in names:
        text = (ROOT / "circuits" / f"{name}.sp").read_text()
        joined = re.sub(r"\n\+", " ", text)
        lines = [line.split(";")[0].strip() for line in joined.splitlines()]
        lines = [line for line in lines if line and not line.startswith("*")]
        header = next(line for line in lines if line.lower().startswith(".subckt"))
        ports = [token for token in header.split()[2:] if "=" not in token]
        body = [line for line in lines if line[0] in "Xx"]
        found[name] = (ports, body)
    return found


def npn_terminals(top_instances, names=NETLISTS):
    """(c, b, e) node names of every npn13G2 below the given instances.

    top_instances lists (instance name, subcircuit, [nets in port order])
    and names the netlists they may use."""
    known = subcircuits(names)
    found = []

    def walk(prefix, name, nets):
        ports, body = known[name]
        mapping = dict(zip(ports, nets))
        for line in body:
            tokens = line.split()
            model_at = max(index for index, token in enumerate(tokens) if "=" not in token)
            model, nodes = tokens[model_at], tokens[1:model_at]
            nodes = [mapping.get(node, f"{prefix}.{node}") for node in nodes]
            child = f"{prefix}.{tokens[0]}".lower()
            if model == "npn13G2":
                found.append((child, nodes[0], nodes[1], nodes[2]))
            elif model in known:
                walk(child, model, nodes)

    for instance, name, nets in top_instances:
        walk(instance.lower(), name, nets)
    return found


def stress_lines(devices):
    """Control lines that print each device's worst V_BC, V_CB and reverse V_BE."""
    def volts(node):
        return "0" if node in ("0", "vss", "gnd") else f"v({node.lower()})"
    lines = []
    for index, (_, c, b, e) in enumerate(devices):
        lines += [
            f"let vbcf{index} = vecmax({volts(b)} - {volts(c)})",
            f"let vcbm{index} = vecmax({volts(c)} - {volts(b)})",
            f"let vber{index} = vecmax({volts(e)} - {volts(b)})",
            f"print vbcf{index} vcbm{index} vber{index}",
        ]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def build_sequencer(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "divider_sequencer.vvp"
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-s", "divider_sequencer", "-o", str(image), str(SEQUENCER)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise spice.SimulationError("iverilog not found") from error
    if done.returncode != 0 or not image.exists():
        raise spice.SimulationError(f"iverilog failed: {done.stdout}{done.stderr}")
    return image


def read_moduli(path):
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("//")[0].strip()
        if not line:
            continue
        try:
            value = int(line, 16)
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: not a hex modulus: {line!r}") from error
        if not 16 <= value <= 31:
            raise measure.MeasureError(f"{path}:{number}: modulus {value} outside 16 to 31")
        values.append(value)
    if not values:
        raise measure.MeasureError(f"{path}: no moduli")
    return values


def schedule(moduli, segments=SEGMENTS, first_periods=FIRST_PERIODS):
    """(switch time, stop time, step) of the two-segment transient.

    The edges are predicted from RELEASE_CYCLES, so the switch lands
    SWITCH_INTO cycles into period first_periods, and the run ends
    TAIL_CYCLES after the last expected edge."""
    (f1, _), (f2, _) = segments
    if not 0 < first_periods < len(moduli):
        raise measure.MeasureError("the first segment must hold some but not all periods")
    first_edge = RELEASE + EDGE + RELEASE_CYCLES / f1
    switch = first_edge + (2 * sum(moduli[:first_periods]) + SWITCH_INTO) / f1
    stop = switch + (2 * sum(moduli[first_periods:]) - SWITCH_INTO + TAIL_CYCLES) / f2
    step = 1 / (STEPS * max(f1, f2))
    return switch, stop, step


def tap_lines(cm, segments, switch):
    """Tap sources with a phase-continuous frequency step and an amplitude ramp at switch."""
    (f1, a1), (f2, a2) = segments
    amplitude = f"({a1} + ({a2 - a1:.6g}) * min(max((time - {switch:.6g}) / {AMPLITUDE_RAMP:.6g}, 0), 1))"
    phase = f"2 * pi * ({f1:.6g} * time + {f2 - f1:.6g} * max(time - {switch:.6g}, 0))"
    return "\n".join([
        f"Btap_p tap_p 0 v = {cm:.4g} + {amplitude} * sin({phase})",
        f"Btap_n tap_n 0 v = {cm:.4g} - {amplitude} * sin({phase})",
    ])


def bias_lines():
    """bias_beta and bias_track, the blocks' unused outputs in the bias
    bench's diode loads."""
    used = set(["it_div2"] + MMD_BIAS)
    spares = [bias.diode_load(net, k) for k, net in enumerate(OUTPUTS) if net not in used]
    return bias.bias_lines(vdd="vdd", vss="0") + "\n".join(spares)


def bias_guess(entry):
    """A .nodeset of the bias blocks, solved alone into the chain's mirrors.

    The chain's operating point ends in NaN when the bias blocks start from
    no guess."""
    values = bias.solved_alone(entry, bias_lines(), ["it_div2"] + MMD_BIAS, "divider")
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())


def deck(entry, image, moduli_file, devices, guess=""):
    vdd, vddl = entry["vdd"], entry["vddl"]
    moduli = read_moduli(moduli_file)
    switch, stop, step = schedule(moduli)
    caps = "\n".join(f"C{node} {node} 0 {CLK_LOAD:.4g}" for node in ("i_p", "i_n", "q_p", "q_n"))
    stress = stress_lines(devices)
    arguments = f'"{image}" "+moduli{moduli_file}"'
    rates = " and ".join(f"{frequency / 1e9:.2f}" for frequency, _ in SEGMENTS)
    return f"""* divider chain at {rates} GHz
{spice.header(entry)}
{spice.cells(CELLS + ["bias_beta", "bias_track"])}

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------

Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vm_div2 vdd vdd_div2 0
Vm_mmd vdd vdd_mmd 0
Vm_mmdl vddl vddl_mmd 0
{bias_lines()}
{guess}

* ----------------------------------------------------------------------------
* oscillator taps behind their source impedance
* ----------------------------------------------------------------------------

{tap_lines(vdd - TAP_OFFSET, SEGMENTS, switch)}
Rtap_p tap_p ck_p {SOURCE_OHMS}
Rtap_n tap_n ck_n {SOURCE_OHMS}

* ----------------------------------------------------------------------------
* divider chain and loads
* ----------------------------------------------------------------------------

Vdiv_en div_en 0 {vdd}
Vdiv_rst div_rst 0 pwl(0 {vdd} {RELEASE:.6g} {vdd} {RELEASE + EDGE:.6g} 0)
{divider_lines(vdd=vdd, vddl=vddl, vss="0", vdd_div2="vdd_div2", vdd_mmd="vdd_mmd", vddl_node="vddl_mmd", temp=entry["temp"])}
{caps}
Xpfd_flop pfd_q pfd_qn div_clk 0 vddl vddl 0 sg13g2_dfrbp_1
.nodeset v(pfd_q)=0 v(pfd_qn)={vddl}
Cdiv_clk div_clk 0 {DIV_LOAD:.4g}

* ----------------------------------------------------------------------------
* modulus sequencer clocked by div_clk, through kit buffers
* ----------------------------------------------------------------------------

* The sequencer and its bridges stand in for the modulator, where no analog
* block is judged.
Vseq_rst seq_rst 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + EDGE:.6g} {vddl})
Aseq_in [seq_rst div_clk] [seq_rst_d seq_clk_d] seq_adc
.model seq_adc adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay={ADC_DELAY:.6g} fall_delay={ADC_DELAY:.6g}
Aseq [seq_rst_d seq_clk_d] [seq3_d seq2_d seq1_d seq0_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=[{arguments}] delay={LOGIC_DELAY:.6g}
Aseq_out [seq3_d seq2_d seq1_d seq0_d] [p_raw3 p_raw2 p_raw1 p_raw0] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise={DAC_EDGE:.6g} t_fall={DAC_EDGE:.6g}
Xbuf3 p3 p_raw3 vddl 0 sg13g2_buf_2
Xbuf2 p2 p_raw2 vddl 0 sg13g2_buf_2
Xbuf1 p1 p_raw1 vddl 0 sg13g2_buf_2
Xbuf0 p0 p_raw0 vddl 0 sg13g2_buf_2

.option {OPTIONS}
.control
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata waves.txt v(ck_p,ck_n) v(i_p,i_n) v(q_p,q_n) v(div_clk) v(xmmd.mc0_p,xmmd.mc0_n) v(p_raw3) v(p_raw2) v(p_raw1) v(p_raw0) v(p0) i(Vm_div2) i(Vm_mmd) i(Vm_mmdl) v(div_rst)
{stress}
.endc
.end
"""


def settled(deck_text, name):
    """The deck with a .nodeset of every node from an operating point solved
    without the load flop.

    The guessed operating point of the whole deck has failed at some corners
    with the kit flop on div_clk. Without the flop it converges, and from
    that solution the full deck does too, at about twice the cost of a
    guess that works."""
    lines = [line for line in deck_text.splitlines()
             if not line.startswith(("Xpfd_flop", ".nodeset v(pfd_q)"))]
    text = "\n".join(lines)
    start, stop = text.index(".control"), text.index(".endc")
    solve = text[:start] + ".control\nop\nprint all\n" + text[stop:]
    _, solved = spice.run(solve, f"{name}_op")
    values = {node: value for node, value in spice.measures(solved).items()
              if "#" not in node and not node.startswith("@")}
    if len(values) < 100:
        raise spice.SimulationError(f"{name}_op: only {len(values)} node voltages printed")
    guess = ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())
    return deck_text.replace("\n.control", "\n" + guess + "\n.control", 1)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def quadrature_error(time_axis, i_wave, q_wave, start, skip=(0.0, 0.0)):
    """Worst |I-to-Q phase - 90| in degrees over rising and falling edges.

    Each lag is taken against its own I period. I edges inside the skip
    window (s), which holds the change of rate, are left out."""
    worst = None
    for rising in (True, False):
        i_edges = spice.crossings(time_axis, i_wave, 0.0, rising)
        q_edges = spice.crossings(time_axis, q_wave, 0.0, rising)
        i_edges = i_edges[i_edges > start]
        q_edges = q_edges[q_edges > start]
        if i_edges.size < 4 or q_edges.size < 4:
            raise measure.MeasureError("too few I or Q edges for the quadrature error")
        periods = np.diff(i_edges)
        following = np.searchsorted(q_edges, i_edges[:-1])
        outside = (i_edges[1:] < skip[0]) | (i_edges[:-1] > skip[1])
        keep = (following < q_edges.size) & outside
        if not np.any(keep):
            raise measure.MeasureError("no Q edge follows an I edge")
        lag = q_edges[following[keep]] - i_edges[:-1][keep]
        phase = 360.0 * lag / periods[keep]
        error = float(np.max(np.abs(phase - 90.0)))
        worst = error if worst is None else max(worst, error)
    return worst


def converter_timing(time_axis, cml, out, vddl, start):
    """Worst c2c delay (CML zero crossing to vddl/2) and 20-80% edge of out (s)."""
    delays, edges = [], []
    for rising in (True, False):
        inputs = spice.crossings(time_axis, cml, 0.0, rising)
        outputs = spice.crossings(time_axis, out, vddl / 2, rising)
        low = spice.crossings(time_axis, out, 0.2 * vddl, rising)
        high = spice.crossings(time_axis, out, 0.8 * vddl, rising)
        for edge in inputs[inputs > start]:
            later = outputs[outputs > edge]
            if later.size == 0:
                continue
            delays.append(later[0] - edge)
        first, second = (low, high) if rising else (high, low)
        for edge in first[first > start]:
            later = second[second > edge]
            if later.size:
                edges.append(later[0] - edge)
    if not delays or not edges:
        raise measure.MeasureError("no converter edge could be timed")
    return max(delays), max(edges)


def sent_with_reset(time_axis, raw_bits, div_edges, vddl):
    """Moduli governing each period from the first divider edge on.

    The first is the word held through reset, read just before the first
    edge. Each later one is the word sent after the edge before it."""
    index = np.searchsorted(time_axis, div_edges[0]) - 1
    if index < 0:
        raise measure.MeasureError("the first divider edge precedes the record")
    bits = raw_bits[index] > vddl / 2
    held = 16 + int(np.dot(bits, [8, 4, 2, 1]))
    after = cosim.sent_moduli(time_axis, raw_bits, div_edges, vddl, SETTLE_AFTER)
    return np.concatenate([[held], after])


def judge_periods(osc_edges, div_edges, sent, moduli, switch):
    """(errors, periods judged, highest clean rate, period lengths) of one run.

    Period k runs from divider edge k to k + 1 and must last 2 x moduli[k]
    oscillator cycles to within CYCLE_SLACK. Lengths are taken between the
    edges' places on the oscillator record rather than by counting edges
    between them, because an edge within a picosecond of an oscillator
    crossing moves one cycle between neighbouring periods. A period the
    record does not finish is an error, and it belongs to the segment in
    which it ends."""
    expected = len(moduli)
    compare = min(expected, len(sent))
    if list(sent[:compare]) != list(moduli[:compare]):
        raise measure.MeasureError(f"sent {list(sent[:compare])} differs from the file {list(moduli)}")
    osc = np.asarray(osc_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if div.size < 1 or osc.size < 2:
        raise measure.MeasureError("no divider period can be judged")
    div = div[div < osc[-1]]
    lengths = np.diff(measure.cycle_positions(osc, div))
    errors = judged = 0
    clean = [True] * len(SEGMENTS)
    for k in range(expected):
        if k < lengths.size:
            judged += 1
            end = div[k + 1]
            right = abs(lengths[k] - 2 * moduli[k]) < CYCLE_SLACK
        else:
            end, right = np.inf, False
        if not right:
            errors += 1
            clean[0 if end < switch else 1] = False
    passing = [SEGMENTS[k][0] for k in range(len(SEGMENTS)) if clean[k]]
    return errors, judged, max(passing) if passing else 0.0, lengths[:expected]


def analyse(name, folder, run_log, entry, moduli, switch, devices):
    vddl = entry["vddl"]
    data = spice.wrdata(Path(folder) / "waves.txt", 14)
    time_axis = data[:, 0]
    osc_edges = spice.crossings(time_axis, data[:, 1], 0.0, True)
    div_edges = spice.crossings(time_axis, data[:, 4], vddl / 2, True)
    div_edges = div_edges[div_edges > RELEASE + EDGE]
    if div_edges.size < 2:
        raise measure.MeasureError(f"{name}: only {div_edges.size} divider edges")

    # Moduli and counts against the sequence file
    sent = sent_with_reset(time_axis, data[:, 6:10], div_edges, vddl)
    errors, judged, fmax, lengths = judge_periods(osc_edges, div_edges, sent, moduli, switch)
    log(f"{name}: sent {[int(value) for value in sent[:len(moduli)]]}")
    log(f"{name}: oscillator cycles a period {' '.join(f'{value:.3f}' for value in lengths)}")

    release = int(np.count_nonzero((osc_edges > RELEASE + EDGE / 2) & (osc_edges <= div_edges[0])))
    start = div_edges[0]
    steady = time_axis > start
    changes = spice.crossings(time_axis, data[:, 10], vddl / 2, True)
    changes = np.concatenate([changes, spice.crossings(time_axis, data[:, 10], vddl / 2, False)])
    lags = [c - e for c in changes for e in div_edges if 0 < c - e < 5e-9]
    if lags:
        log(f"{name}: p0 changes {min(lags) * 1e9:.3f} to {max(lags) * 1e9:.3f} ns after div_clk")

    delay, edge = converter_timing(time_axis, data[:, 5], data[:, 4], vddl, start)
    values = spice.measures(run_log)
    stress = [(values.get(f"vbcf{k}"), values.get(f"vcbm{k}"), values.get(f"vber{k}"))
              for k in range(len(devices))]
    if any(value is None for triple in stress for value in triple):
        raise measure.MeasureError(f"{name}: a device stress was not printed")
    worst = max(range(len(devices)), key=lambda k: stress[k][0])
    log(f"{name}: worst forward V_BC {stress[worst][0]:.3f} V on {devices[worst][0]}")
    return {
        "errors": errors,
        "judged": judged,
        "fmax": fmax,
        "release_cycles": release,
        "quad": quadrature_error(time_axis, data[:, 2], data[:, 3], start,
                                 (switch - QUAD_SKIP, switch + AMPLITUDE_RAMP + QUAD_SKIP)),
        "div2_ma": 1e3 * float(np.mean(data[steady, 11])),
        "mmd_ma": 1e3 * float(np.mean(data[steady, 12])),
        "mmd_vddl_ma": 1e3 * float(np.mean(data[steady, 13])),
        "c2c_delay": delay,
        "c2c_edge": edge,
        "vbc_fwd": max(triple[0] for triple in stress),
        "vcb": max(triple[1] for triple in stress),
        "vbe_rev": max(triple[2] for triple in stress),
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="divider chain testbench")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    began = time.monotonic()
    entry = spice.corner(arguments.corner)

    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs")
    image = build_sequencer(base / f"divider_image_{entry['name']}")
    devices = npn_terminals([
        ("Xdiv2", "div2_quad", ["ck_p", "ck_n", "i_p", "i_n", "q_p", "q_n", "div_en", "it_div2", "vdd_div2", "0"]),
        ("Xmmd", "mmd", ["i_p", "i_n", "p3", "p2", "p1", "p0", "div_rst", "div_clk"] + MMD_BIAS
         + ["vdd_mmd", "vddl_mmd", "0"]),
    ])
    log(f"divider: {len(devices)} HBTs checked for stress")

    moduli = read_moduli(MODULI)
    switch, stop, _ = schedule(moduli)
    log(f"divider: rate step at {switch * 1e9:.3f} ns, stop at {stop * 1e9:.3f} ns")
    name = f"divider_{entry['name']}"
    text = deck(entry, image, MODULI, devices, bias_guess(entry))
    try:
        folder, run_log = spice.run(text, name)
    except spice.SimulationError as error:
        record = base / name / "ngspice.log"
        if record.exists() and "Initial Transient Solution" in record.read_text():
            raise
        if record.exists():
            record.replace(base / f"{name}_guess.log")
        log(f"{name}: no operating point from the guess ({error}), solving it without the load flop")
        folder, run_log = spice.run(settled(text, name), name)
    if "divider_sequencer: loaded" not in run_log:
        raise spice.SimulationError(f"{name}: the sequencer did not load its moduli")
    result = analyse(name, folder, run_log, entry, moduli, switch, devices)

    print(f"count_errors = {result['errors']}")
    print(f"periods_judged = {result['judged']}")
    print(f"fmax_ok_ghz = {result['fmax'] / 1e9:.3f}")
    print(f"quad_error_deg = {result['quad']:.2f}")
    print(f"div2_ma = {result['div2_ma']:.3f}")
    print(f"mmd_ma = {result['mmd_ma']:.3f}")
    print(f"mmd_vddl_ma = {result['mmd_vddl_ma']:.3f}")
    print(f"c2c_delay_ps = {result['c2c_delay'] * 1e12:.1f}")
    print(f"c2c_edge_ps = {result['c2c_edge'] * 1e12:.1f}")
    print(f"release_osc_cycles = {result['release_cycles']}")
    print(f"vbc_fwd_max_v = {result['vbc_fwd']:.3f}")
    print(f"vcb_max_v = {result['vcb']:.3f}")
    print(f"vbe_rev_max_v = {result['vbe_rev']:.3f}")
    print(f"wall_time_s = {time.monotonic() - began:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        log(f"divider: {error}")
        sys.exit(1)
