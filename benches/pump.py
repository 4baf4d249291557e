# ============================================================================
# pump.py    PFD, level shifters and charge pump into the filter
# ============================================================================

import argparse
import sys
import time

import numpy as np

from benches import bias, spice
from benches.measure import MeasureError

# ----------------------------------------------------------------------------
# Stimulus and measurement settings
# ----------------------------------------------------------------------------

PERIOD       = 8e-9      # 125 MHz reference
FIRST_EDGE   = 2e-9
CYCLES       = 2         # the first cycle from the operating point is not read
EDGE         = 100e-12   # source rise and fall
SOURCE_OHMS  = 50
MAX_STEP     = 20e-12
PRESET_UNTIL = 0.5e-9
ENABLE_AT    = 0.5e-9

ICP_NOMINAL  = 0.44e-3
SWEEP_STEP   = 5e-12
SWEEP_POINTS = 41        # -100 ps to +100 ps
WIDE_PHASE   = 500e-12
ZERO_POINTS  = 9         # -20 ps to +20 ps for zero_offset_ps

RAMP         = 100e-9    # supplies from zero, as in the loop
LEAD         = 500e-12   # reference ahead of the divider at the PFD pins
STARTUP_STOP = 4e-6
STARTUP_STEP = 50e-12
MATCH        = 0.02
HOLD_CYCLES  = 25        # least run of matched cycles at the end of the record

FRAC_CYCLES  = 40        # as many reference cycles as the typical loop run
FRAC_POINTS  = 5         # offsets of the pattern against the static zero
FRAC_SPAN    = 150e-12   # offsets from -FRAC_SPAN to +FRAC_SPAN
FRAC_SKIP    = 2         # the first cycles only clear the flops
N_INT        = 19
FRAC         = 39322     # N = 19.6, the loop's fraction
MASH_WARM    = 64        # moduli dropped so the pattern is the settled one

SUBCELLS = ["bias_beta", "bias_track", "pfd", "level_up", "charge_pump", "loop_filter"]
STARTUP_CELLS = SUBCELLS
STARTUP_PROBES = ["v(ref)", "v(div_clk)", "i(Vicp)", "v(cp_up_b)", "v(cp_dn)"]

PROBES = ["v(ref)", "v(div_clk)", "i(Vicp)", "v(pfd_up)", "v(pfd_dn)",
          "v(cp_up)", "v(cp_dn)", "v(cp_up_b)", "v(cp_dn_b)", "v(pump_out)",
          "v(xcp.pu)", "v(xcp.pd)", "v(xcp.idle)", "v(xlu_up.a_b)", "v(xlu_dn.a_b)"]


def log(message):
    print(message, file=sys.stderr)


# ----------------------------------------------------------------------------
# Netlist pieces
# ----------------------------------------------------------------------------

def pump_lines(pfd_en="pfd_en", cp_en="cp_en", vss="0", vdd=2.5):
    """PFD, two level shifters, pump and filter between ref, div_clk and vtune.

    The pump current is read as i(Vicp), positive into the filter."""
    # The kit flops and the shifter latches need a starting guess, or the
    # operating point fails in gmin and source stepping.
    guess = " ".join([
        "v(xpfd.q_up)=0", "v(xpfd.q_dn)=0", "v(pfd_up)=0", "v(pfd_dn)=0",
        "v(cp_up)=0", "v(cp_dn)=0", f"v(cp_up_b)={vdd}", f"v(cp_dn_b)={vdd}",
        f"v(xlu_up.lat_p)={vdd}", "v(xlu_up.lat_q)=0",
        f"v(xlu_dn.lat_p)={vdd}", "v(xlu_dn.lat_q)=0",
        f"v(xcp.pu_x)={vdd}", "v(xcp.pd_x)=0",
    ])
    return "\n".join([
        f"Xpfd    ref div_clk {pfd_en} pfd_up pfd_dn vddl {vss} pfd",
        f"Xlu_up  pfd_up cp_up cp_up_b vdd vddl {vss} level_up",
        f"Xlu_dn  pfd_dn cp_dn cp_dn_b vdd vddl {vss} level_up",
        f"Xcp     cp_up cp_up_b cp_dn cp_dn_b {cp_en} boost cp_out ib_cp vdd {vss} charge_pump",
        "Vicp    cp_out pump_out 0",
        f"Xlf     pump_out vtune vmid preset boost vdd {vss} loop_filter",
        f".nodeset {guess}",
        "",
    ])


def supplies(entry):
    return "\n".join([
        f"Vdd     vdd  0 {entry['vdd']}",
        f"Vddl    vddl 0 {entry['vddl']}",
        "",
    ])


def pump_bias(vdd="vdd", vss="0"):
    """The pump's ib from bias_track's it_cp, as in the loop, and every
    other tracking output into a block load."""
    loads = "\n".join(bias.diode_load(net, k) for k, net in enumerate(bias.OUTPUTS) if net != "it_cp")
    return "\n".join([
        bias.bias_lines(vdd=vdd, vss=vss),
        "Vicp_bias it_cp ib_cp 0",
        loads,
        "",
    ])


def transient_deck(entry, offset, vmid, boost=False, guess=""):
    """One phase point: ref and div sources, divider edge late by offset.

    guess holds .nodeset lines of the operating point, which is the same
    for every offset."""
    vddl = entry["vddl"]
    vdd = entry["vdd"]
    stop = FIRST_EDGE + (CYCLES - 0.5) * PERIOD
    div_at = FIRST_EDGE + offset
    width = PERIOD / 2 - EDGE
    return f"""* pump phase point
{spice.header(entry)}
{spice.cells(SUBCELLS)}
.option method=trap reltol=1e-4
{supplies(entry)}
* reference behind 50 ohm
Vref    ref_src 0 pulse(0 {vddl} {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} {width} {PERIOD})
Rref    ref_src ref {SOURCE_OHMS}

* divider edge through a kit inverter, so the source falls
Vdiv    div_src 0 pulse({vddl} 0 {div_at - EDGE / 2} {EDGE} {EDGE} {width} {PERIOD})
Rdiv    div_src div_in {SOURCE_OHMS}
Xdivinv div_clk div_in vddl 0 sg13g2_inv_1

* controls
Vpfden  pfd_en 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + EDGE} {vddl})
Vcpen   cp_en  0 {vdd}
Vboost  boost  0 {vdd if boost else 0}
Vpreset preset 0 pwl(0 {vdd} {PRESET_UNTIL} {vdd} {PRESET_UNTIL + EDGE} 0)
Vmid    vmid   0 {vmid}
{pump_bias()}

{pump_lines(vdd=vdd)}
{guess}
.control
tran 2p {stop} 0 {MAX_STEP}
wrdata wave.txt {' '.join(PROBES)}
.endc
.end
"""


def fractional_deck(entry, offset, vmid, pattern, probes=("v(ref)", "v(div_clk)", "i(Vicp)")):
    """As transient_deck, for len(pattern) cycles, with divider edge k late
    by offset + pattern[k]: the modulator's accumulated quantisation, or
    the steps of a phase sweep."""
    vddl = entry["vddl"]
    vdd = entry["vdd"]
    stop = FIRST_EDGE + len(pattern) * PERIOD - PERIOD / 2
    width = PERIOD / 2 - EDGE
    points = [(0.0, vddl)]
    for k, shift in enumerate(pattern):
        fall = FIRST_EDGE + k * PERIOD + offset + shift - EDGE / 2
        points += [(fall, vddl), (fall + EDGE, 0.0), (fall + EDGE + width, 0.0),
                   (fall + 2 * EDGE + width, vddl)]
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"""* pump under the modulator's pattern
{spice.header(entry)}
{spice.cells(SUBCELLS)}
.option method=trap reltol=1e-4
{supplies(entry)}
* reference behind 50 ohm
Vref    ref_src 0 pulse(0 {vddl} {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} {width} {PERIOD})
Rref    ref_src ref {SOURCE_OHMS}

* divider edges through a kit inverter, so the source falls
Vdiv    div_src 0 pwl({pwl})
Rdiv    div_src div_in {SOURCE_OHMS}
Xdivinv div_clk div_in vddl 0 sg13g2_inv_1

* controls
Vpfden  pfd_en 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + EDGE} {vddl})
Vcpen   cp_en  0 {vdd}
Vboost  boost  0 0
Vpreset preset 0 pwl(0 {vdd} {PRESET_UNTIL} {vdd} {PRESET_UNTIL + EDGE} 0)
Vmid    vmid   0 {vmid}
{pump_bias()}

{pump_lines(vdd=vdd)}
.save {' '.join(probes)}
.control
tran 2p {stop} 0 {MAX_STEP}
wrdata wave.txt {' '.join(probes)}
.endc
.end
"""


def mash_pattern(cycles):
    """Accumulated quantisation of the settled modulator at the loop's
    fraction, centred on its long-run mean, in seconds at the divider."""
    from model.mash111 import mash111
    n_mean = N_INT + FRAC / 65536
    moduli = mash111(FRAC, N_INT, MASH_WARM + cycles)[MASH_WARM:]
    excess = np.concatenate([[0.0], np.cumsum(moduli - n_mean)])[:cycles]
    return (excess - np.mean(excess)) * PERIOD / n_mean


def cycle_charges(folder, entry, columns=3):
    """Phase error at the PFD pins and net charge of every cycle."""
    wave = spice.wrdata(folder / "wave.txt", columns)
    t = wave[:, 0]
    half = entry["vddl"] / 2
    ref = spice.crossings(t, wave[:, 1], half, True)
    div = spice.crossings(t, wave[:, 2], half, True)
    phases, charges = [], []
    cycle = 0
    while FIRST_EDGE + (cycle + 0.5) * PERIOD <= t[-1] + 1e-15:
        centre = FIRST_EDGE + cycle * PERIOD
        ref_edge = ref[np.abs(ref - centre) < PERIOD / 4]
        div_edge = div[np.abs(div - centre) < PERIOD / 4]
        if ref_edge.size != 1 or div_edge.size != 1:
            raise spice.SimulationError(f"{folder}: cycle {cycle} edges not found")
        window = (t >= centre - PERIOD / 2) & (t <= centre + PERIOD / 2)
        phases.append(div_edge[0] - ref_edge[0])
        charges.append(np.trapezoid(wave[window, 3], t[window]))
        cycle += 1
    return np.array(phases), np.array(charges)


def fractional(entry):
    """Balance of the pump under the modulator's pattern against the same
    run with no pattern: the phase error that the loop settles about in
    fractional mode, against its zero in integer mode."""
    start = time.time()
    vmid = entry["vdd"] / 2
    shift = calibrate(entry, vmid)
    pattern = mash_pattern(FRAC_CYCLES)
    offsets = np.linspace(-FRAC_SPAN, FRAC_SPAN, FRAC_POINTS)
    decks = {}
    for k, offset in enumerate(offsets):
        decks[f"pump_{entry['name']}_frac_{k:02d}"] = fractional_deck(entry, shift + offset, vmid, pattern)
        decks[f"pump_{entry['name']}_int_{k:02d}"] = fractional_deck(entry, shift + offset, vmid, 0 * pattern)
    done = spice.run_many(decks)
    result = {}
    for tag in ("int", "frac"):
        means, nets = [], []
        for k in range(FRAC_POINTS):
            phase, charge = cycle_charges(done[f"pump_{entry['name']}_{tag}_{k:02d}"][0], entry)
            used = slice(FRAC_SKIP, None)
            means.append(np.mean(phase[used] - (pattern[used] if tag == "frac" else 0.0)))
            nets.append(np.mean(charge[used]))
            log(f"  {tag} offset {means[-1] * 1e12:8.2f} ps  mean charge {nets[-1] * 1e15:8.3f} fC")
            if tag == "frac" and k == FRAC_POINTS // 2:
                for p, q in zip(phase[used], charge[used]):
                    log(f"    cycle error {p * 1e12:8.2f} ps  charge {q * 1e15:8.3f} fC")
        result[tag] = zero_crossing(np.array(means), np.array(nets))
    spice.report({"int_zero_ps": result["int"] * 1e12, "frac_zero_ps": result["frac"] * 1e12,
                  "frac_shift_ps": (result["frac"] - result["int"]) * 1e12,
                  "wall_time_s": time.time() - start,
                  "core_time_s": round(spice.core_seconds())})
    return 0


HOLD_PROBES = ["v(xcp.rep)", "v(xcp.out_f)", "v(xcp.idle)", "v(pump_out)", "v(xcp.vbp)"]


def hold(entry, offset):
    """Cycles at one constant phase error from the calibrated edge, with the
    servo's nodes probed: how the charge at a fixed error drifts while the
    net charge moves the output."""
    start = time.time()
    vmid = entry["vdd"] / 2
    shift = calibrate(entry, vmid)
    probes = " ".join(HOLD_PROBES)
    deck = fractional_deck(entry, shift + offset, vmid, np.zeros(FRAC_CYCLES))
    deck = deck.replace(".save v(ref) v(div_clk) i(Vicp)", f".save v(ref) v(div_clk) i(Vicp) {probes}")
    deck = deck.replace(".endc", f"wrdata probes.txt {probes}\n.endc")
    folder, _ = spice.run(deck, f"pump_{entry['name']}_hold")
    phase, charge = cycle_charges(folder, entry)
    wave = spice.wrdata(folder / "probes.txt", len(HOLD_PROBES))
    t = wave[:, 0]
    for k in range(phase.size):
        at = FIRST_EDGE + k * PERIOD - PERIOD / 2
        values = "  ".join(f"{name} {np.interp(at, t, wave[:, j + 1]):.4f}"
                           for j, name in enumerate(HOLD_PROBES))
        log(f"  cycle {k:2d}  error {phase[k] * 1e12:7.2f} ps  charge {charge[k] * 1e15:8.3f} fC  {values}")
    end = FIRST_EDGE + (phase.size - 1) * PERIOD - PERIOD / 2
    gap = np.interp(end, t, wave[:, 1]) - np.interp(end, t, wave[:, 2])
    spice.report({"hold_charge_first_fc": charge[FRAC_SKIP] * 1e15,
                  "hold_charge_last_fc": charge[-1] * 1e15,
                  "hold_servo_gap_mv": gap * 1e3,
                  "wall_time_s": time.time() - start,
                  "core_time_s": round(spice.core_seconds())})
    return 0


def startup_deck(entry, offset, step=STARTUP_STEP):
    """Pump from the supply ramp on the tracking bias, enabled from the
    start, with the divider edge late by offset at the sources."""
    vddl = entry["vddl"]
    vdd = entry["vdd"]
    width = PERIOD / 2 - EDGE
    return f"""* pump start-up
{spice.header(entry)}
{spice.cells(STARTUP_CELLS)}
.option method=trap reltol=1e-4

* supplies, ramped from zero
Vdd     vdd  0 pwl(0 0 {RAMP} {vdd})
Vddl    vddl 0 pwl(0 0 {RAMP} {vddl})
Vvss    vss  0 0

* bias as in the loop, other outputs into block loads
{pump_bias(vdd="vdd", vss="vss")}
* reference and divider from the end of the ramp
Vref    ref_src 0 pulse(0 {vddl} {RAMP - EDGE / 2:.6g} {EDGE} {EDGE} {width} {PERIOD})
Rref    ref_src ref {SOURCE_OHMS}
Vdiv    div_src 0 pulse({vddl} 0 {RAMP + offset - EDGE / 2:.6g} {EDGE} {EDGE} {width} {PERIOD})
Rdiv    div_src div_in {SOURCE_OHMS}
Xdivinv div_clk div_in vddl vss sg13g2_inv_1

* filter held at vmid
Vmid    vmid 0 pwl(0 0 {RAMP} {vdd / 2})
Vpreset preset_src 0 pwl(0 0 {RAMP} {vdd})
Rpreset preset_src preset 1k
Vboost  boost 0 0

{pump_lines(pfd_en="vddl", cp_en="vdd", vss="vss", vdd=vdd).replace(".nodeset", "* no guess:")}
.save {' '.join(STARTUP_PROBES)}
.control
tran 2p {STARTUP_STOP} 0 {step}
wrdata startup.txt {' '.join(STARTUP_PROBES)}
.endc
.end
"""


def static_deck(entry, mode):
    """DC sweep of the pump output with the pump held up, down or off."""
    vdd = entry["vdd"]
    up, dn, enable = {"up": (1, 0, 1), "dn": (0, 1, 1), "off": (0, 0, 0)}[mode]
    return f"""* pump static {mode}
{spice.header(entry)}
{spice.cells(SUBCELLS)}
{supplies(entry)}
Vu      cp_up   0 {up * vdd}
Vub     cp_up_b 0 {(1 - up) * vdd}
Vd      cp_dn   0 {dn * vdd}
Vdb     cp_dn_b 0 {(1 - dn) * vdd}
Vcpen   cp_en   0 {enable * vdd}
Vboost  boost   0 0
Vpreset preset  0 0
Vmid    vmid    0 {vdd / 2}
{pump_bias()}
Xcp     cp_up cp_up_b cp_dn cp_dn_b cp_en boost cp_out ib_cp vdd 0 charge_pump
Vicp    cp_out pump_out 0
Xlf     pump_out vtune vmid preset boost vdd 0 loop_filter
Vforce  pump_out 0 {vdd / 2}
* The tri-stated pump leaves its inner nodes floating, and at fast the
* operating point then fails unless they and the bias core get a guess.
.nodeset v(xcp.idle)={vdd / 2} v(xcp.rep)={vdd / 2} v(xcp.out_f)={vdd / 2} v(xcp.pu)={vdd / 2 + 0.3} v(xcp.pd)={vdd / 2 - 0.3}
.nodeset v(xbias_beta.ng)=0.9 v(xbias_beta.pg)={vdd - 1}
.control
dc Vforce 0.3 {vdd - 0.3} 0.025
wrdata static.txt i(Vicp) i(Vforce) v(ib_cp)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def phase_charge(folder, entry):
    """Measured phase error at the PFD pins and net charge, per cycle."""
    wave = spice.wrdata(folder / "wave.txt", len(PROBES))
    t = wave[:, 0]
    half = entry["vddl"] / 2
    ref = spice.crossings(t, wave[:, 1], half, True)
    div = spice.crossings(t, wave[:, 2], half, True)
    current = wave[:, 3]
    phases, charges = [], []
    for cycle in range(1, CYCLES):
        centre = FIRST_EDGE + cycle * PERIOD
        ref_edge = ref[np.abs(ref - centre) < PERIOD / 4]
        div_edge = div[np.abs(div - centre) < PERIOD / 4]
        if ref_edge.size != 1 or div_edge.size != 1:
            raise spice.SimulationError(f"{folder}: cycle {cycle} edges not found")
        window = (t >= centre - PERIOD / 2) & (t <= centre + PERIOD / 2)
        if np.count_nonzero(window) < 50:
            raise spice.SimulationError(f"{folder}: cycle {cycle} holds too few points")
        phases.append(div_edge[0] - ref_edge[0])
        charges.append(np.trapezoid(current[window], t[window]))
    return float(np.mean(phases)), float(np.mean(charges)), wave


def match_settling(times, up, down, tolerance=MATCH, hold=HOLD_CYCLES):
    """Time of the first cycle from which up and down stay within tolerance
    of their mean to the end of the record.

    A cycle whose mean current is not positive counts as unmatched. The
    record must end in at least hold matched cycles, or the currents are
    taken as not settled."""
    series = []
    for label, values in (("times", times), ("up current", up), ("down current", down)):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{label}: not numbers ({error})") from error
        if array.ndim != 1 or array.size < hold:
            raise MeasureError(f"{label}: need at least {hold} cycles, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{label}: values are not all finite")
        series.append(array)
    t, i_up, i_dn = series
    if not t.size == i_up.size == i_dn.size:
        raise MeasureError("times and currents differ in length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("cycle times are not increasing")

    mean = (i_up + i_dn) / 2
    spread = np.full(t.size, np.inf)
    positive = mean > 0
    spread[positive] = np.abs(i_up - i_dn)[positive] / mean[positive]
    outside = np.nonzero(spread > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    if t.size - first < hold:
        raise MeasureError(f"up and down currents are not within {100 * tolerance:g}% "
                           f"for the last {hold} cycles of the record")
    return t[first]


def startup_currents(folder, entry):
    """Up and down current of every reference cycle after the ramp.

    The pump gates give two intervals a cycle: up alone, from up_b falling
    to dn rising, and the reset overlap, from dn rising until either gate
    turns off. i(Vicp) is I_up in the first and I_up - I_dn in the second,
    each taken as its mean over the middle fifth of the interval."""
    wave = spice.wrdata(folder / "startup.txt", len(STARTUP_PROBES))
    t, ref, _, current, up_b, dn = wave.T
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    half = entry["vdd"] / 2
    ref_edges = spice.crossings(t, ref, entry["vddl"] / 2, True)
    up_on = spice.crossings(t, up_b, half, False)
    up_off = spice.crossings(t, up_b, half, True)
    dn_on = spice.crossings(t, dn, half, True)
    dn_off = spice.crossings(t, dn, half, False)

    def middle(start, stop):
        low, high = start + 0.4 * (stop - start), start + 0.6 * (stop - start)
        return (np.interp(high, t, charge) - np.interp(low, t, charge)) / (high - low)

    times, i_up, i_dn = [], [], []
    for edge in ref_edges[ref_edges + PERIOD < t[-1]]:
        start = up_on[(up_on > edge) & (up_on < edge + PERIOD / 2)]
        if start.size != 1:
            raise spice.SimulationError(f"{folder}: up gate edge not found after {edge * 1e9:.2f} ns")
        overlap = dn_on[(dn_on > start[0]) & (dn_on < edge + PERIOD / 2)]
        if overlap.size != 1:
            raise spice.SimulationError(f"{folder}: down gate edge not found after {edge * 1e9:.2f} ns")
        ends = np.concatenate([up_off[up_off > overlap[0]][:1], dn_off[dn_off > overlap[0]][:1]])
        if ends.size != 2 or ends.min() > edge + PERIOD / 2:
            raise spice.SimulationError(f"{folder}: reset overlap not found after {edge * 1e9:.2f} ns")
        alone = middle(start[0], overlap[0])
        times.append(edge)
        i_up.append(alone)
        i_dn.append(alone - middle(overlap[0], ends.min()))
    return np.array(times), np.array(i_up), np.array(i_dn)


def pulse_widths(wave, entry, cycle=CYCLES - 1):
    """Overlap of up and dn at the PFD and at the pump in one cycle."""
    t = wave[:, 0]
    centre = FIRST_EDGE + cycle * PERIOD
    window = (t >= centre - PERIOD / 2) & (t <= centre + PERIOD / 2)
    t = t[window]
    result = {}
    for label, up, dn, level in (("pfd", 4, 5, entry["vddl"] / 2), ("pump", 6, 7, entry["vdd"] / 2)):
        both = np.minimum(wave[window, up], wave[window, dn])
        rise = spice.crossings(t, both, level, True)
        fall = spice.crossings(t, both, level, False)
        if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
            raise spice.SimulationError(f"{label} overlap pulse not found")
        result[label] = fall[0] - rise[0]
    return result


def shifter_timing(wave, entry, icp, side):
    """Level shifter delay and pump turn-on of one side, from a run where
    that side switches on alone first.

    The up output switch is driven by up_b and the down switch by dn, so the
    shifter delay runs to those edges."""
    t = wave[:, 0]
    centre = FIRST_EDGE + (CYCLES - 1) * PERIOD
    window = (t >= centre - PERIOD / 4) & (t <= centre + PERIOD / 4)
    t = t[window]
    if side == "up":
        start = spice.crossings(t, wave[window, 4], entry["vddl"] / 2, True)
        switch = spice.crossings(t, wave[window, 8], entry["vdd"] / 2, False)
        current = spice.crossings(t, wave[window, 3], 0.9 * icp, True)
    else:
        start = spice.crossings(t, wave[window, 5], entry["vddl"] / 2, True)
        switch = spice.crossings(t, wave[window, 7], entry["vdd"] / 2, True)
        current = spice.crossings(t, -wave[window, 3], 0.9 * icp, True)
    if start.size != 1 or switch.size != 1 or current.size < 1:
        raise spice.SimulationError(f"{side} edge or pump current not found")
    return switch[0] - start[0], current[0] - switch[0]


def stress(wave, entry):
    """Largest terminal pair on thin devices and largest node span on thick."""
    vddl = entry["vddl"]
    thin = 0.0
    for column in (13, 14):
        node = wave[:, column + 1]
        for other in (wave[:, 4], wave[:, 5]):
            thin = max(thin, np.max(np.abs(node - other)))
        thin = max(thin, np.max(np.abs(node)), np.max(np.abs(vddl - node)))
    thick_nodes = wave[:, 6:14]
    thick = max(entry["vdd"], np.max(thick_nodes)) - min(0.0, np.min(thick_nodes))
    return thin, thick


def source_shift(offsets, phases):
    """Source offset that puts the divider edge on the reference edge at the
    PFD pins, from runs at known source offsets and their measured errors."""
    offsets = np.asarray(offsets, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if offsets.shape != phases.shape or offsets.size == 0:
        raise MeasureError(f"offsets {offsets.shape} and phase errors {phases.shape} do not pair up")
    if not np.all(np.isfinite(phases)):
        raise MeasureError("phase errors are not all finite")
    lag = phases - offsets
    if np.ptp(lag) > 5e-12:
        raise MeasureError(f"divider path delay differs by {np.ptp(lag) * 1e12:.1f} ps between runs")
    return -float(np.mean(lag))


def calibrate(entry, vmid, guess=""):
    """Source offset that puts the divider edge on the reference edge."""
    folder, _ = spice.run(transient_deck(entry, 0.0, vmid, guess=guess), f"pump_{entry['name']}_cal")
    phase, _, _ = phase_charge(folder, entry)
    return source_shift([0.0], [phase])


def operating_point(entry, vmid):
    """Every node of the phase decks at their operating point, as .nodeset
    lines, so that each deck's own operating point needs a few iterations
    instead of gmin stepping."""
    deck = transient_deck(entry, 0.0, vmid)
    control = deck[deck.index(".control"):deck.index(".endc")]
    deck = deck.replace(control, ".control\nop\nprint all\n")
    _, text = spice.run(deck, f"pump_{entry['name']}_op")
    nodes = spice.measures(text)
    if "pump_out" not in nodes or "vtune" not in nodes:
        raise spice.SimulationError("operating point of the phase decks not printed")
    names = sorted(nodes)
    return "\n".join(".nodeset " + " ".join(f"v({name})={nodes[name]:.10g}" for name in names[k:k + 8])
                     for k in range(0, len(names), 8))


def phase_decks(entry, offsets, vmid, tag, guess=""):
    return {f"pump_{entry['name']}_{tag}_{k:02d}": transient_deck(entry, offset, vmid, guess=guess)
            for k, offset in enumerate(offsets)}


def phase_points(done, names, entry):
    points = [phase_charge(done[name][0], entry) for name in names]
    return np.array([p[0] for p in points]), np.array([p[1] for p in points]), points


def sweep(entry, offsets, vmid, tag, guess=""):
    decks = phase_decks(entry, offsets, vmid, tag, guess)
    return phase_points(spice.run_many(decks), decks, entry)


def zero_crossing(phase, charge):
    """Phase error of zero net charge, interpolated, or from the line fit
    when the zero lies outside the points swept."""
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    sign = np.nonzero(np.diff(np.sign(charge)) > 0)[0]
    if sign.size > 1:
        raise spice.SimulationError("net charge crosses zero more than once")
    if sign.size == 0:
        slope, intercept = np.polyfit(phase, charge, 1)
        if slope <= 0:
            raise spice.SimulationError("net charge does not rise with phase error")
        log("zero lies outside the sweep, taken from the line fit")
        return -intercept / slope
    k = sign[0]
    return phase[k] - charge[k] * (phase[k + 1] - phase[k]) / (charge[k + 1] - charge[k])


def zero_offset_ps(corner=None):
    """Detector zero at a corner (name or entry): the phase error in ps with
    no net pump charge."""
    entry = corner if isinstance(corner, dict) else spice.corner(corner)
    vmid = entry["vdd"] / 2
    shift = calibrate(entry, vmid)
    half = (ZERO_POINTS - 1) // 2
    offsets = shift + SWEEP_STEP * np.arange(-half, half + 1)
    phase, charge, _ = sweep(entry, offsets, vmid, "zero")
    return zero_crossing(phase, charge) * 1e12


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="PFD and charge pump bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--startup", action="store_true",
                        help="run only the start-up case from the supply ramp")
    parser.add_argument("--fractional", action="store_true",
                        help="run only the balance under the modulator's pattern")
    parser.add_argument("--hold", type=float, default=None, metavar="PS",
                        help="run only the cycles held at this error from the calibrated edge")
    args = parser.parse_args()
    if args.hold is not None:
        return hold(spice.corner(args.corner), args.hold * 1e-12)
    if args.fractional:
        return fractional(spice.corner(args.corner))
    if args.startup:
        return startup(spice.corner(args.corner))
    start = time.time()
    entry = spice.corner(args.corner)
    vdd = entry["vdd"]
    vmid = vdd / 2
    log(f"pump bench at {entry['name']}: vdd {vdd} V, vddl {entry['vddl']} V, {entry['temp']} C")

    # static currents
    static = spice.run_many({f"pump_{entry['name']}_{mode}": static_deck(entry, mode)
                             for mode in ("up", "dn", "off")})
    data = {mode: spice.wrdata(static[f"pump_{entry['name']}_{mode}"][0] / "static.txt", 3)
            for mode in ("up", "dn", "off")}
    vout = data["up"][:, 0]
    i_up = data["up"][:, 1]
    i_dn = -data["dn"][:, 1]
    leak_total = np.abs(data["off"][:, 2])
    inside = (vout >= 0.5 - 1e-6) & (vout <= vdd - 0.5 + 1e-6)
    if np.any(i_up[inside] <= 0) or np.any(i_dn[inside] <= 0):
        raise spice.SimulationError("pump current has the wrong sign inside the output range")
    mismatch = 200 * (i_up - i_dn) / (i_up + i_dn)
    icp_up = np.interp(vmid, vout, i_up)
    icp_dn = np.interp(vmid, vout, i_dn)
    ib_pin = np.interp(vmid, vout, data["up"][:, 3])

    # phase sweeps
    guess = operating_point(entry, vmid)
    shift = calibrate(entry, vmid, guess)
    log(f"divider source offset for zero phase: {shift * 1e12:.1f} ps")
    half = (SWEEP_POINTS - 1) // 2
    offsets = shift + SWEEP_STEP * np.arange(-half, half + 1)
    phase, charge, points = sweep(entry, offsets, vmid, "fine", guess)
    wide_phase, wide_charge, wide_points = sweep(entry, shift + np.array([-WIDE_PHASE, WIDE_PHASE]), vmid, "wide", guess)
    early_wave, late_wave = wide_points[0][2], wide_points[1][2]
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    for p, q in zip(phase, charge):
        log(f"  phase {p * 1e12:8.2f} ps  charge {q * 1e15:9.3f} fC")
    log(f"  wide: {wide_phase * 1e12} ps -> {wide_charge * 1e15} fC")
    steps = np.diff(charge)
    flat = int(np.count_nonzero(steps < 0.5 * ICP_NOMINAL * SWEEP_STEP))
    slope_zero = np.polyfit(phase, charge, 1)[0]
    slope_wide = (wide_charge[1] - wide_charge[0]) / (wide_phase[1] - wide_phase[0])
    zero = zero_crossing(phase, charge)

    centre = points[half][2]
    widths = pulse_widths(centre, entry)
    thin, thick = stress(centre, entry)
    timing = [shifter_timing(late_wave, entry, icp_up, "up"),
              shifter_timing(early_wave, entry, icp_dn, "dn")]
    delay = max(row[0] for row in timing)
    turn_on = max(row[1] for row in timing)
    required = max(row[0] + row[1] for row in timing) + 100e-12

    figures = {
        "reset_pulse_ps":   widths["pump"] * 1e12,
        "pfd_pulse_ps":     widths["pfd"] * 1e12,
        "shifter_delay_ps": delay * 1e12,
        "turn_on_ps":       turn_on * 1e12,
        "pulse_margin_ps":  (widths["pfd"] - required) * 1e12,
        "flat_steps":       flat,
        "gain_error_pct":   100 * (slope_zero / slope_wide - 1),
        "zero_offset_ps":   zero * 1e12,
        "kpd_ua":           slope_zero * 1e6,
        "icp_up_ua":        icp_up * 1e6,
        "icp_dn_ua":        icp_dn * 1e6,
        "mismatch_max_pct": np.max(np.abs(mismatch[inside])),
        "leakage_na":       np.max(leak_total[inside]) * 1e9,
        "ib_pin_v":         ib_pin,
        "lv_max_v":         thin,
        "hv_max_v":         thick,
        "wall_time_s":      time.time() - start,
        "core_time_s":      round(spice.core_seconds()),
    }
    spice.report(figures)
    return 0


def startup(entry):
    """Start-up case: time until up and down match, printed as figures.

    It runs for minutes, so it is a target of its own and not part of the
    sign-off bench."""
    start = time.time()
    vmid = entry["vdd"] / 2
    shift = calibrate(entry, vmid)
    name = f"pump_{entry['name']}_startup"
    folder, _ = spice.run(startup_deck(entry, shift + LEAD), name)
    cycle_at, start_up, start_dn = startup_currents(folder, entry)
    for k in range(0, cycle_at.size, 25):
        log(f"  start-up {cycle_at[k] * 1e9:7.1f} ns  up {start_up[k] * 1e6:7.1f} uA  down {start_dn[k] * 1e6:7.1f} uA")
    spice.report({"startup_up_ua": start_up[-1] * 1e6, "startup_dn_ua": start_dn[-1] * 1e6})
    matched_at = match_settling(cycle_at, start_up, start_dn)
    spice.report({"startup_match_ns": matched_at * 1e9, "wall_time_s": time.time() - start,
                  "core_time_s": round(spice.core_seconds())})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, OSError, ValueError) as error:
        log(f"pump bench failed: {error}")
        sys.exit(1)
