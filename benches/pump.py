# ============================================================================
# pump.py    PFD, level shifters and charge pump into the filter
# ============================================================================

import argparse
import sys
import time

import numpy as np

from benches import bias, spice
from benches.measure import MeasureError
from benches.measure import series

# ----------------------------------------------------------------------------
# Stimulus and measurement settings
# ----------------------------------------------------------------------------

PERIOD       = 8e-9      # 125 MHz reference
FIRST_EDGE   = 2e-9
CYCLES       = 2         # the first cycle from the operating point is not read
EDGE         = 100e-12   # source rise and fall
SOURCE_OHMS  = 50
MAX_STEP     = 20e-12
RELTOL       = 1e-4      # the bench's decks; the loop's own decks take LOOP_RELTOL
# A cycle's charge is read from a quarter period before its edges, because
# at slow the late side's turn-off ends up to 4.6 ns after them.
OPEN_BEFORE  = 2e-9
CLOSE_AFTER  = 6e-9
PRESET_UNTIL = 0.5e-9
ENABLE_AT    = 0.5e-9

ICP_NOMINAL  = 0.44e-3
SWEEP_STEP   = 5e-12
SWEEP_POINTS = 41        # -100 ps to +100 ps
WIDE_PHASE   = 500e-12

RAMP         = 100e-9    # supplies from zero, as in the loop
LEAD         = 500e-12   # reference ahead of the divider at the PFD pins
STARTUP_STOP = 4e-6
STARTUP_STEP = 50e-12
MATCH        = 0.02
HOLD_CYCLES  = 25        # least run of matched cycles at the end of the record

# The fractional case runs the settled pattern at each offset from the
# detector zero in turn, in one transient, after two cycles that only clear
# the flops. The row is judged on the offsets within the loop's range in lock.
FRAC_OFFSETS = [-60e-12, 0.0, 60e-12, -150e-12, 150e-12]
FRAC_RANGE   = 60e-12
FRAC_RUN     = 8         # cycles at each offset, more than the pattern's period of 5
FRAC_SKIP    = 2
FRAC_CORNERS = ("typ", "slow", "fast")
HOLD_RUN     = 40
WRONG_FLOOR  = 5e-12     # errors this close to the zero are not judged for sign
N_INT        = 19
FRAC         = 39322     # N = 19.6, the loop's fraction
MASH_WARM    = 64        # moduli dropped so the pattern is the settled one

# Detector zero against the output level: each outer level sweeps a few
# points about the zero at vdd/2, late to early, and a wider set about the
# line's zero only when they do not bracket it.
LEVEL_MARGIN = 0.5       # outer levels this far inside the rails
LEVEL_STEP   = 5e-12
LEVEL_TRIES  = (5, 9, 21)

# Modulator kick on C2: the largest phase error of the settled pattern over
# N from 19.2 to 20.16 in steps of 0.01, each over this many cycles
KICK_N       = np.round(np.arange(19.20, 20.16 + 1e-9, 0.01), 2)
KICK_CYCLES  = 16384
C2_FREQUENCY = 1e9       # C2's reactance is 1% of R1 and R3 here
BOOST_RATIO  = 4         # three more sources switched in with boost

# ----------------------------------------------------------------------------
# Divider edge: the MMD's output (mc0) into cml2cmos
# ----------------------------------------------------------------------------

# Levels of each side in V below vdd, source ramps (0 to 100%) of a rising
# and a falling side, the time the output stays high, and the source
# impedance (cell 0's load resistor, 3.2 um of rppd), at each corner. The
# levels and high time are means over the divider bench's deck, the ramps give
# the 20-80% edges of that deck at the converter pin.
DIV_OUTPUT = {
    #          p high  p low   n high  n low   rise     fall     high      ohms
    "typ":  (0.0126, 0.2672, 0.0010, 0.2578, 115e-12, 70e-12,  403e-12,  893),
    "slow": (0.0213, 0.2469, 0.0044, 0.2337, 159e-12, 109e-12, 398e-12,  987),
    "fast": (0.0076, 0.2897, 0.0003, 0.2836, 82e-12,  55e-12,  406e-12,  808),
}
DIV_WIRE = 10e-15        # Cw_mc0_p and Cw_mc0_n of the MMD

SUBCELLS = ["bias_beta", "bias_track", "pfd", "level_up", "charge_pump", "loop_filter", "cml2cmos"]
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


def pump_bias(vdd="vdd", vss="0", converter=False):
    """The pump's ib from bias_track's it_cp, as in the loop, and every
    other tracking output into a block load. With converter, it_c2c feeds
    the net ib_c2c of cml2cmos instead of a load."""
    used = ("it_cp", "it_c2c") if converter else ("it_cp",)
    loads = "\n".join(bias.diode_load(net, k) for k, net in enumerate(bias.OUTPUTS) if net not in used)
    return "\n".join([
        bias.bias_lines(vdd=vdd, vss=vss),
        "Vicp_bias it_cp ib_cp 0",
        "Vic2c_bias it_c2c ib_c2c 0" if converter else "",
        loads,
        "",
    ])


def divider_output(entry):
    """The MMD output at a corner: absolute side levels (V), ramps and high
    time (s) and source impedance (ohm), as a dict."""
    name = entry["name"]
    if name not in DIV_OUTPUT:
        raise spice.SimulationError(f"no MMD output levels for corner {name!r}")
    p_high, p_low, n_high, n_low, rise, fall, high, ohms = DIV_OUTPUT[name]
    vdd = entry["vdd"]
    return {"p_high": vdd - p_high, "p_low": vdd - p_low, "n_high": vdd - n_high, "n_low": vdd - n_low,
            "rise": rise, "fall": fall, "high_time": high, "ohms": ohms}


def divider_drive_lines(entry, edges, div_clk="div_clk", ib="ib_c2c", vss="0", instance="Xc2c", guess=True):
    """The MMD's output into cml2cmos, whose output drives div_clk, as in
    the loop.

    edges holds the times (s) at which the output rises, each the middle of
    the rising side's ramp at the source. Each side is a PWL source with the
    MMD's levels and edges (DIV_OUTPUT at the entry's corner) behind cell 0's
    load resistor, with the MMD's wire load on the pin. ib must be fed from
    bias_track's it_c2c, and the deck must have nets vdd and vddl. guess adds
    the divider bench's starting guess for the converter's nodes."""
    drive = divider_output(entry)
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size == 0 or np.any(np.diff(edges) <= drive["high_time"] + drive["rise"] + drive["fall"]):
        raise spice.SimulationError("divider edges must be given, each after the last pulse has ended")
    sides = {"p": ("p_low", "p_high", drive["rise"], drive["fall"]),
             "n": ("n_high", "n_low", drive["fall"], drive["rise"])}
    lines = []
    for side, (rest, pulse, first, second) in sides.items():
        rest, pulse = drive[rest], drive[pulse]
        points = [(0.0, rest)]
        for edge in edges:
            end = edge + drive["high_time"]
            points += [(edge - first / 2, rest), (edge + first / 2, pulse),
                       (end - second / 2, pulse), (end + second / 2, rest)]
        pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines += [f"Vmmd_{side}  mmd_src_{side} 0 pwl({pwl})",
                  f"Rmmd_{side}  mmd_src_{side} mmd_{side} {drive['ohms']}",
                  f"Cw_mmd_{side} mmd_{side} {vss} {DIV_WIRE:.4g}"]
    lines.append(f"{instance} mmd_p mmd_n {div_clk} {ib} vdd vddl {vss} cml2cmos")
    if guess:
        from benches.divider import starting_guess
        values = starting_guess(entry["vdd"], entry["vddl"], entry["temp"], [ib], ("i_p", "i_n"),
                                ("q_p", "q_n"), div_clk)
        inner = {f"{instance.lower()}.{node[len('xmmd.xc2c.'):]}": value
                 for node, value in values.items() if node.startswith("xmmd.xc2c.")}
        inner.update({ib: values[ib], div_clk: values[div_clk]})
        lines.append(".nodeset " + " ".join(f"v({node})={value:.4g}" for node, value in inner.items()))
    return "\n".join(lines) + "\n"


def phase_deck(entry, shifts, vmid, held=False, guess="", probes=PROBES, title="pump phase points",
               reltol=RELTOL, max_step=MAX_STEP):
    """Reference and divider sources for len(shifts) cycles, the divider
    edge of cycle k late by shifts[k] at its source.

    held puts a source on the pump output at vmid, so every cycle sees the
    same output and its charge is read from the current into that source.
    guess holds .nodeset lines of the operating point, and reltol and
    max_step are the transient's relative tolerance and longest step."""
    vddl = entry["vddl"]
    vdd = entry["vdd"]
    stop = FIRST_EDGE + (len(shifts) - 1) * PERIOD + CLOSE_AFTER
    width = PERIOD / 2 - EDGE
    edges = FIRST_EDGE + PERIOD * np.arange(len(shifts)) + np.asarray(shifts, dtype=float)
    hold_line = f"Vhold   pump_out 0 {vmid}" if held else ""
    return f"""* {title}
{spice.header(entry)}
{spice.cells(SUBCELLS)}
.option method=trap reltol={reltol:g}
{supplies(entry)}
* reference behind 50 ohm
Vref    ref_src 0 pulse(0 {vddl} {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} {width} {PERIOD})
Rref    ref_src ref {SOURCE_OHMS}

* divider edges from the MMD's output through cml2cmos
{divider_drive_lines(entry, edges)}
* controls
Vpfden  pfd_en 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + EDGE} {vddl})
Vcpen   cp_en  0 {vdd}
Vboost  boost  0 0
Vpreset preset 0 pwl(0 {vdd} {PRESET_UNTIL} {vdd} {PRESET_UNTIL + EDGE} 0)
Vmid    vmid   0 {vmid}
{pump_bias(converter=True)}

{pump_lines(vdd=vdd)}
{hold_line}
{guess}
.save {' '.join(probes)}
.control
tran 2p {stop} 0 {max_step:.6g}
wrdata wave.txt {' '.join(probes)}
.endc
.end
"""


def phase_pattern(n_int, frac, cycles):
    """Accumulated quantisation of the settled modulator at one fraction,
    centred on its mean over the cycles, in seconds at the divider."""
    from model.mash111 import mash111
    n_mean = n_int + frac / 65536
    moduli = mash111(frac, n_int, MASH_WARM + cycles)[MASH_WARM:]
    excess = np.concatenate([[0.0], np.cumsum(moduli - n_mean)])[:cycles]
    return (excess - np.mean(excess)) * PERIOD / n_mean


def mash_pattern(cycles):
    """The settled pattern at the loop's fraction (see phase_pattern)."""
    return phase_pattern(N_INT, FRAC, cycles)


def largest_phase_error(divisions=KICK_N, cycles=KICK_CYCLES):
    """Largest phase error (s) of the settled pattern over the given mean
    divisions, and the division where it occurs."""
    worst, where = 0.0, None
    for n in divisions:
        n_int = int(np.floor(n + 1e-9))
        frac = int(round((n - n_int) * 65536))
        error = float(np.max(np.abs(phase_pattern(n_int, frac, cycles))))
        if error > worst:
            worst, where = error, n
    if where is None:
        raise MeasureError("no phase error found over the divisions given")
    return worst, float(where)


def cycle_charges(wave, entry):
    """Phase error at the PFD pins and net charge of every whole cycle of a
    record laid out as PROBES (time, ref, div_clk, pump current first)."""
    t = wave[:, 0]
    half = entry["vddl"] / 2
    ref = spice.crossings(t, wave[:, 1], half, True)
    div = spice.crossings(t, wave[:, 2], half, True)
    phases, charges = [], []
    cycle = 0
    while FIRST_EDGE + cycle * PERIOD + CLOSE_AFTER <= t[-1] + 1e-15:
        centre = FIRST_EDGE + cycle * PERIOD
        ref_edge = ref[np.abs(ref - centre) < PERIOD / 4]
        div_edge = div[np.abs(div - centre) < PERIOD / 4]
        if ref_edge.size != 1 or div_edge.size != 1:
            raise spice.SimulationError(f"cycle {cycle}: reference or divider edge not found")
        window = (t >= centre - OPEN_BEFORE) & (t <= centre + CLOSE_AFTER)
        if np.count_nonzero(window) < 50:
            raise spice.SimulationError(f"cycle {cycle} holds too few points")
        phases.append(div_edge[0] - ref_edge[0])
        charges.append(np.trapezoid(wave[window, 3], t[window]))
        cycle += 1
    if cycle == 0:
        raise spice.SimulationError("the record holds no whole cycle")
    return np.array(phases), np.array(charges)


def line_departure(errors, charges, floor=WRONG_FLOOR):
    """Straight line through charge against phase error, and how far the
    cycles depart from it.

    Returns the rms and the largest departure as phase at the fitted slope,
    the count of cycles whose charge has the wrong sign for their error from
    the fitted zero (errors within floor of the zero are not judged), the
    slope and the zero."""
    errors = series("phase errors", errors, least=3)
    charges = series("charges", charges, least=3)
    if errors.size != charges.size:
        raise MeasureError(f"{errors.size} phase errors against {charges.size} charges")
    if np.ptp(errors) <= 0:
        raise MeasureError("phase errors do not vary, so no slope can be fitted")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise MeasureError("net charge does not rise with phase error")
    zero = -intercept / slope
    residual = (charges - (slope * errors + intercept)) / slope
    offset = errors - zero
    judged = np.abs(offset) >= floor
    wrong = int(np.count_nonzero(judged & (np.sign(charges) != np.sign(offset))))
    return (float(np.sqrt(np.mean(residual ** 2))), float(np.max(np.abs(residual))),
            wrong, float(slope), float(zero))


def fractional(entry, shift, zero, vmid=None, tag=""):
    """Charge of every cycle under the settled modulator's pattern against
    its phase error, at offsets about the detector zero, and its departure
    from one line: within the loop's range in lock, and over all offsets.

    shift puts the divider edge on the reference edge at the PFD pins and
    zero is the detector zero there. The filter is preset to vmid (vdd/2
    by default)."""
    vmid = entry["vdd"] / 2 if vmid is None else vmid
    offsets = np.concatenate([np.zeros(FRAC_SKIP)] + [np.full(FRAC_RUN, offset) for offset in FRAC_OFFSETS])
    pattern = mash_pattern(offsets.size)
    deck = phase_deck(entry, shift + zero + offsets + pattern, vmid, probes=PROBES[:3],
                      title="pump under the modulator's pattern")
    folder, _ = spice.run(deck, f"pump_{entry['name']}_frac{tag}")
    phase, charge = cycle_charges(spice.wrdata(folder / "wave.txt", 3), entry)
    if phase.size != offsets.size:
        raise spice.SimulationError(f"{folder}: {phase.size} cycles read against {offsets.size} run")
    phase, charge, offsets = phase[FRAC_SKIP:], charge[FRAC_SKIP:], offsets[FRAC_SKIP:]
    for k in range(phase.size):
        log(f"  offset {offsets[k] * 1e12:6.0f} ps  error {(phase[k] - zero) * 1e12:8.2f} ps"
            f"  charge {charge[k] * 1e15:8.3f} fC")
    inside = np.abs(offsets) <= FRAC_RANGE + 1e-15
    rms, largest, wrong, slope, line_zero = line_departure(phase[inside], charge[inside])
    rms_all, largest_all, wrong_all, _, _ = line_departure(phase, charge)
    return {
        "frac_departure_rms_ps":      rms * 1e12,
        "frac_departure_max_ps":      largest * 1e12,
        "frac_departure_rms_wide_ps": rms_all * 1e12,
        "frac_departure_max_wide_ps": largest_all * 1e12,
        "frac_slope_ua":              slope * 1e6,
        "frac_line_zero_ps":          line_zero * 1e12,
        "frac_wrong_sign":            wrong_all,
    }


HOLD_PROBES = ["v(xcp.rep)", "v(xcp.out_f)", "v(xcp.idle)", "v(pump_out)", "v(xcp.vbp)"]


def hold(entry, offset):
    """Cycles at one constant phase error from the calibrated edge, with the
    servo's nodes probed: how the charge at a fixed error drifts while the
    net charge moves the output."""
    start = time.time()
    vmid = entry["vdd"] / 2
    shift = calibrate(entry, vmid)
    probes = PROBES[:3] + HOLD_PROBES
    deck = phase_deck(entry, np.full(HOLD_RUN, shift + offset), vmid, probes=probes,
                      title="pump held at one phase error")
    folder, _ = spice.run(deck, f"pump_{entry['name']}_hold")
    wave = spice.wrdata(folder / "wave.txt", len(probes))
    phase, charge = cycle_charges(wave, entry)
    t = wave[:, 0]
    for k in range(phase.size):
        at = FIRST_EDGE + k * PERIOD - PERIOD / 2
        values = "  ".join(f"{name} {np.interp(at, t, wave[:, j + 4]):.4f}"
                           for j, name in enumerate(HOLD_PROBES))
        log(f"  cycle {k:2d}  error {phase[k] * 1e12:7.2f} ps  charge {charge[k] * 1e15:8.3f} fC  {values}")
    end = FIRST_EDGE + (phase.size - 1) * PERIOD - PERIOD / 2
    gap = np.interp(end, t, wave[:, 4]) - np.interp(end, t, wave[:, 5])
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


STATIC_MODES = {
    #             up dn en boost
    "up":        (1, 0, 1, 0),
    "dn":        (0, 1, 1, 0),
    "standby":   (0, 0, 1, 0),   # steering switches open, mirrors and servo biased
    "powerdown": (0, 0, 0, 0),   # en low
    "boost_up":  (1, 0, 1, 1),
    "boost_dn":  (0, 1, 1, 1),
}


def static_deck(entry, mode):
    """DC sweep of the pump output with the pump held up, down, in standby
    or powered down, with or without boost."""
    vdd = entry["vdd"]
    up, dn, enable, boost = STATIC_MODES[mode]
    return f"""* pump static {mode}
{spice.header(entry)}
{spice.cells(SUBCELLS)}
{supplies(entry)}
Vu      cp_up   0 {up * vdd}
Vub     cp_up_b 0 {(1 - up) * vdd}
Vd      cp_dn   0 {dn * vdd}
Vdb     cp_dn_b 0 {(1 - dn) * vdd}
Vcpen   cp_en   0 {enable * vdd}
Vboost  boost   0 {boost * vdd}
Vpreset preset  0 0
Vmid    vmid    0 {vdd / 2}
{pump_bias()}
Xcp     cp_up cp_up_b cp_dn cp_dn_b cp_en boost cp_out ib_cp vdd 0 charge_pump
Vicp    cp_out pump_out 0
Xlf     pump_out vtune vmid preset boost vdd 0 loop_filter
Vforce  pump_out 0 {vdd / 2}
.control
dc Vforce 0.3 {vdd - 0.3} 0.025
wrdata static.txt i(Vicp) i(Vforce) v(ib_cp)
.endc
.end
"""


def capacitance_deck(entry):
    """AC admittance of the filter's input, boost off and on, each held at
    vdd/2 for DC through 1 Gohm."""
    vdd = entry["vdd"]
    return f"""* filter capacitance at the pump output
{spice.header(entry)}
{spice.cells(["loop_filter"])}
Vdd     vdd       0 {vdd}
Vmid    vmid      0 {vdd / 2}
Vpreset preset    0 0
Voff    boost_off 0 0
Von     boost_on  0 {vdd}
Xlf_off in_off vtune_off vmid preset boost_off vdd 0 loop_filter
Xlf_on  in_on  vtune_on  vmid preset boost_on  vdd 0 loop_filter
Rdc_off in_off vmid 1e9
Rdc_on  in_on  vmid 1e9
Iac_off 0 in_off dc 0 ac 1
Iac_on  0 in_on  dc 0 ac 1
.control
ac lin 1 {C2_FREQUENCY:g} {C2_FREQUENCY:g}
let c2_off = imag(1 / v(in_off)) / (2 * pi * {C2_FREQUENCY:g})
let c2_on = imag(1 / v(in_on)) / (2 * pi * {C2_FREQUENCY:g})
print c2_off c2_on
.endc
.end
"""


def filter_capacitance(entry):
    """Capacitance (F) that a pump kick lands on, boost off and on."""
    name = f"pump_{entry['name']}_c2"
    _, text = spice.run(capacitance_deck(entry), name)
    values = spice.measures(text)
    found = {state: values.get(f"c2_{state}") for state in ("off", "on")}
    for state, value in found.items():
        if value is None or not 0.5e-12 < value < 10e-12:
            raise spice.SimulationError(f"{name}: filter capacitance with boost {state} read as {value}")
    return found


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def match_settling(times, up, down, tolerance=MATCH, hold=HOLD_CYCLES):
    """Time of the first cycle from which up and down stay within tolerance
    of their mean to the end of the record.

    A cycle whose mean current is not positive counts as unmatched. The
    record must end in at least hold matched cycles, or the currents are
    taken as not settled."""
    t, i_up, i_dn = (series(label, values, least=hold) for label, values in
                     (("times", times), ("up current", up), ("down current", down)))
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


def pulse_widths(wave, entry, cycle=1):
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


def shifter_timing(wave, entry, icp, side, cycle=1):
    """Level shifter delay and pump turn-on of one side, from a cycle where
    that side switches on alone first.

    The up output switch is driven by up_b and the down switch by dn, so the
    shifter delay runs to those edges."""
    t = wave[:, 0]
    centre = FIRST_EDGE + cycle * PERIOD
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


def single_edge(t, signal, level, rising, label):
    """Time of the one crossing of level in a record, or an error."""
    found = spice.crossings(t, signal, level, rising)
    if found.size != 1:
        raise MeasureError(f"{label}: {found.size} {'rising' if rising else 'falling'} crossings, expected one")
    return found[0]


def cycle_window(wave, cycle, before, after):
    t = wave[:, 0]
    centre = FIRST_EDGE + cycle * PERIOD
    window = (t >= centre - before) & (t <= centre + after)
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"cycle {cycle} holds too few points")
    return window


def drive_timing(wave, entry, cycle=1):
    """Delay of each path from its PFD output edge at vddl/2 to its switch
    gate at vdd/2, on turn-on and turn-off, in one cycle, and the skews.

    The up switch's gate is cp_up_b (falls to turn on) and the down switch's
    gate is cp_dn (rises to turn on)."""
    window = cycle_window(wave, cycle, PERIOD / 4, PERIOD / 2)
    t = wave[window, 0]
    low, high = entry["vddl"] / 2, entry["vdd"] / 2
    paths = {"up": (4, 8, False), "dn": (5, 7, True)}
    result = {}
    for side, (pfd, gate, on_rising) in paths.items():
        start_on = single_edge(t, wave[window, pfd], low, True, f"pfd_{side} rise")
        start_off = single_edge(t, wave[window, pfd], low, False, f"pfd_{side} fall")
        gate_on = single_edge(t, wave[window, gate], high, on_rising, f"{side} gate turn-on")
        gate_off = single_edge(t, wave[window, gate], high, not on_rising, f"{side} gate turn-off")
        if gate_on <= start_on or gate_off <= start_off:
            raise MeasureError(f"{side} gate moves before its PFD edge")
        result[f"drive_{side}_on_ps"] = (gate_on - start_on) * 1e12
        result[f"drive_{side}_off_ps"] = (gate_off - start_off) * 1e12
    result["skew_on_ps"] = result["drive_up_on_ps"] - result["drive_dn_on_ps"]
    result["skew_off_ps"] = result["drive_up_off_ps"] - result["drive_dn_off_ps"]
    return result


def gate_overlap(wave, entry, cycle=1):
    """Time in one cycle for which both switches are on: cp_up_b below
    vdd/2 and cp_dn above it."""
    window = cycle_window(wave, cycle, PERIOD / 2, PERIOD / 2)
    t = wave[window, 0]
    vdd = entry["vdd"]
    both = np.minimum(wave[window, 7], vdd - wave[window, 8])
    start = single_edge(t, both, vdd / 2, True, "switch overlap start")
    end = single_edge(t, both, vdd / 2, False, "switch overlap end")
    if end <= start:
        raise MeasureError("switch overlap ends before it starts")
    return end - start


DRIVE_PROBES = ["v(pfd_up)", "i(Vdd_drive)", "i(Vddl_drive)",
                "v(xlu_up.a_b)", "v(xlu_up.a_t)", "v(xlu_up.src_p)", "v(xlu_up.src_q)",
                "v(xlu_dn.a_b)", "v(xlu_dn.a_t)", "v(xlu_dn.src_p)", "v(xlu_dn.src_q)"]
# source inverters of the common-gate pull-downs, as (gate, drain) columns
DRIVE_THIN = [(5, 6), (4, 7), (9, 10), (8, 11)]


def drive_deck(entry, shift, vmid, guess=""):
    """Two cycles at one divider offset with both shifters on supply sources
    of their own."""
    deck = phase_deck(entry, np.full(CYCLES, shift), vmid, held=True, guess=guess,
                      probes=DRIVE_PROBES, title="pump drive supplies")
    swaps = [("pfd_up cp_up cp_up_b vdd vddl", "pfd_up cp_up cp_up_b vdd_drive vddl_drive"),
             ("pfd_dn cp_dn cp_dn_b vdd vddl", "pfd_dn cp_dn cp_dn_b vdd_drive vddl_drive"),
             (f"Vddl    vddl 0 {entry['vddl']}\n",
              f"Vddl    vddl 0 {entry['vddl']}\nVdd_drive  vdd_drive  0 {entry['vdd']}\n"
              f"Vddl_drive vddl_drive 0 {entry['vddl']}\n")]
    for old, new in swaps:
        if deck.count(old) != 1:
            raise spice.SimulationError(f"drive deck: {old.strip()!r} not found once in the phase deck")
        deck = deck.replace(old, new)
    return deck


def supply_power(t, currents, volts, start, stop):
    """Mean power delivered by supply sources over [start, stop], from their
    ngspice currents (negative when a source delivers)."""
    if t[0] > start or t[-1] < stop - 1e-15:
        raise MeasureError("the record does not cover the power window")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few points in the power window")
    power = -sum(np.trapezoid(current[window], t[window]) * volt
                 for current, volt in zip(currents, volts)) / (stop - start)
    if not power > 0:
        raise MeasureError(f"supplies deliver {power:.3g} W, not a positive power")
    return power


def thin_stress(wave, entry, pairs):
    """Largest voltage across any pair of thin-device terminals, from node
    columns and (column, column) pairs within one device."""
    vddl = entry["vddl"]
    largest = 0.0
    for column in {c for pair in pairs for c in pair}:
        node = wave[:, column]
        largest = max(largest, np.max(np.abs(node)), np.max(np.abs(vddl - node)))
    for first, second in pairs:
        largest = max(largest, np.max(np.abs(wave[:, first] - wave[:, second])))
    return float(largest)


def drive_supply(entry, shift, vmid, guess=""):
    """Mean power of both shifters over the second reference cycle, and the
    largest voltage on their common-gate sources' thin drivers."""
    folder, _ = spice.run(drive_deck(entry, shift, vmid, guess), f"pump_{entry['name']}_drive")
    wave = spice.wrdata(folder / "wave.txt", len(DRIVE_PROBES))
    start = FIRST_EDGE + PERIOD - OPEN_BEFORE
    power = supply_power(wave[:, 0], [wave[:, 2], wave[:, 3]], [entry["vdd"], entry["vddl"]],
                         start, start + PERIOD)
    thin = thin_stress(wave, entry, DRIVE_THIN)
    return power, thin


def stress(wave, entry, cycle=1):
    """Largest terminal pair on thin devices and largest node span on thick,
    over one cycle."""
    vddl = entry["vddl"]
    centre = FIRST_EDGE + cycle * PERIOD
    wave = wave[(wave[:, 0] >= centre - PERIOD / 2) & (wave[:, 0] <= centre + PERIOD / 2)]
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


def calibrate(entry, vmid, guess="", tag="", reltol=RELTOL, max_step=MAX_STEP):
    """Source offset that puts the divider edge on the reference edge."""
    deck = phase_deck(entry, np.zeros(CYCLES), vmid, guess=guess, probes=PROBES[:3], reltol=reltol,
                      max_step=max_step)
    folder, _ = spice.run(deck, f"pump_{entry['name']}_cal{tag}")
    phase, _ = cycle_charges(spice.wrdata(folder / "wave.txt", 3), entry)
    return source_shift([0.0], [np.mean(phase[1:])])


def operating_point(entry, vmid, tag=""):
    """Every node of the phase decks at their operating point, as .nodeset
    lines, so that each deck's own operating point needs a few iterations
    instead of gmin stepping."""
    deck = phase_deck(entry, np.zeros(CYCLES), vmid)
    control = deck[deck.index(".save"):deck.index(".endc")]
    deck = deck.replace(control, ".control\nop\nprint all\n")
    _, text = spice.run(deck, f"pump_{entry['name']}_op{tag}")
    nodes = spice.measures(text)
    if "pump_out" not in nodes or "vtune" not in nodes:
        raise spice.SimulationError("operating point of the phase decks not printed")
    names = sorted(nodes)
    return "\n".join(".nodeset " + " ".join(f"v({name})={nodes[name]:.10g}" for name in names[k:k + 8])
                     for k in range(0, len(names), 8))


def sweep(entry, offsets, vmid, tag, guess="", reltol=RELTOL, max_step=MAX_STEP):
    """Phase error and charge at each source offset, one cycle an offset in
    one transient with the output held at vmid, and the record.

    The first cycle repeats the first offset and is not read, so offset k
    is cycle k + 1 of the record."""
    shifts = np.concatenate([[offsets[0]], offsets])
    deck = phase_deck(entry, shifts, vmid, held=True, guess=guess, reltol=reltol, max_step=max_step)
    folder, _ = spice.run(deck, f"pump_{entry['name']}_{tag}")
    wave = spice.wrdata(folder / "wave.txt", len(PROBES))
    phase, charge = cycle_charges(wave, entry)
    if phase.size != shifts.size:
        raise spice.SimulationError(f"{folder}: {phase.size} cycles read against {shifts.size} run")
    return phase[1:], charge[1:], wave


def separate_sweep(entry, offsets, vmid, tag, guess=""):
    """The same points as separate two-cycle decks with the output on the
    filter, each read in its second cycle, to check the stepped sweep."""
    decks = {f"pump_{entry['name']}_{tag}_{k:02d}": phase_deck(entry, np.full(CYCLES, offset), vmid,
                                                               guess=guess, probes=PROBES[:3])
             for k, offset in enumerate(offsets)}
    done = spice.run_many(decks)
    points = [cycle_charges(spice.wrdata(done[name][0] / "wave.txt", 3), entry) for name in decks]
    return np.array([p[0][1] for p in points]), np.array([p[1][1] for p in points])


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


def phase_sweep(entry, vmid, shift, guess="", tag=""):
    """The 41 fine points about the calibrated edge, then the two wide
    ones, as phase errors, charges and the record (see sweep).

    The fine points run from late to early. The pump remembers the charge
    of the last tens of cycles, and the detector zero lies 40 to 90 ps late
    of the calibrated edge, so this order reaches the zero after the fewest
    and smallest charges."""
    half = (SWEEP_POINTS - 1) // 2
    fine = shift + SWEEP_STEP * np.arange(half, -half - 1, -1)
    wide = shift + np.array([-WIDE_PHASE, WIDE_PHASE])
    return sweep(entry, np.concatenate([fine, wide]), vmid, "sweep" + tag, guess)


def held_zero(entry, vmid, tag=""):
    """Detector zero (s) with the output held at vmid, and the source shift
    of the calibrated edge, from the bench's full sweep."""
    guess = operating_point(entry, vmid, tag)
    shift = calibrate(entry, vmid, guess, tag)
    phase, charge, _ = phase_sweep(entry, vmid, shift, guess, tag)
    return zero_crossing(phase[:SWEEP_POINTS], charge[:SWEEP_POINTS]), shift


def zero_offset_ps(corner=None, vmid=None, tag=""):
    """Detector zero at a corner (name or entry): the phase error in ps with
    no net pump charge, from the same sweep as the bench's zero_offset_ps,
    with the output held at vmid (vdd/2 by default). tag keeps the run
    folders of each caller apart."""
    entry = corner if isinstance(corner, dict) else spice.corner(corner)
    vmid = entry["vdd"] / 2 if vmid is None else vmid
    return held_zero(entry, vmid, tag)[0] * 1e12


def zero_and_lean_ps(corner=None, vmid=None, tag=""):
    """Detector zero and the pump's lean at a corner (name or entry), in ps,
    with the output held at vmid (vdd/2 by default) for the zero and the
    filter preset to vmid under the modulator's pattern.

    The lean is the zero of the line through charge against error under
    the pattern (frac_line_zero_ps) less the detector zero. tag keeps the
    run folders of each caller apart."""
    entry = corner if isinstance(corner, dict) else spice.corner(corner)
    vmid = entry["vdd"] / 2 if vmid is None else vmid
    zero, shift = held_zero(entry, vmid, tag)
    line = fractional(entry, shift, zero, vmid, tag)
    return zero * 1e12, line["frac_line_zero_ps"] - zero * 1e12


# ----------------------------------------------------------------------------
# Zero and lean for the loop bench, from the leading cycles of the same decks
# ----------------------------------------------------------------------------

LOOP_SWEEP_POINTS = 25      # the fine sweep's first points, +100 ps to -20 ps
LOOP_PAST_ZERO    = 5       # least points swept past the zero
LOOP_FRAC_OFFSETS = 3       # FRAC_OFFSETS within FRAC_RANGE, which come first
# The loop's zero decks place both loop runs. At 1e-3 and a 20 ps longest
# step the zero at fast moved by 2.4 ps when they were tightened, and the
# settled phase with it, so they run at a third of that tolerance and half
# that step (Loop bench design notes, section 28)
LOOP_RELTOL       = 1e-3 / 3
LOOP_MAX_STEP     = 10e-12


def prefix_zero(phase, charge, past=LOOP_PAST_ZERO):
    """Zero of a sweep's leading points as zero_crossing finds it, or None
    when fewer than past points lie early of the zero."""
    phase = series("phase errors", phase, least=2)
    charge = series("charges", charge, least=2)
    if phase.size != charge.size:
        raise MeasureError(f"{phase.size} phase errors against {charge.size} charges")
    order = np.argsort(phase)
    rising = np.nonzero(np.diff(np.sign(charge[order])) > 0)[0]
    if rising.size > 1:
        raise MeasureError("net charge crosses zero more than once")
    if rising.size == 0 or rising[0] + 1 < past:
        return None
    return float(zero_crossing(phase, charge))


def loop_zero_sweep(entry, vmid, tag=""):
    """The detector zero from the fine sweep's first LOOP_SWEEP_POINTS, or
    from the whole sweep when the zero is not crossed LOOP_PAST_ZERO points
    before they end, with the sweep it came from: zero and shift (s), the
    source offsets of the record's cycles after its first, their phase
    errors and charges, and the record.

    The sweep runs late to early and the points after the leading ones do
    not act on them, so the leading points are the same transient as the
    bench's and cross the zero where it does."""
    guess = operating_point(entry, vmid, tag)
    shift = calibrate(entry, vmid, guess, tag, LOOP_RELTOL, max_step=LOOP_MAX_STEP)
    half = (SWEEP_POINTS - 1) // 2
    fine = shift + SWEEP_STEP * np.arange(half, -half - 1, -1)
    offsets = fine[:LOOP_SWEEP_POINTS]
    phase, charge, wave = sweep(entry, offsets, vmid, "sweep" + tag, guess, LOOP_RELTOL,
                                max_step=LOOP_MAX_STEP)
    zero = prefix_zero(phase, charge)
    if zero is None:
        log(f"zero not crossed within the first {LOOP_SWEEP_POINTS} points, so the whole sweep")
        phase, charge, wave = phase_sweep(entry, vmid, shift, guess, tag)
        offsets = np.concatenate([fine, shift + np.array([-WIDE_PHASE, WIDE_PHASE])])
        zero = zero_crossing(phase[:SWEEP_POINTS], charge[:SWEEP_POINTS])
    return {"zero": float(zero), "shift": float(shift), "offsets": offsets,
            "phase": phase, "charge": charge, "wave": wave}


def loop_held_zero(entry, vmid, tag=""):
    """Detector zero and source shift (s) of loop_zero_sweep."""
    found = loop_zero_sweep(entry, vmid, tag)
    return found["zero"], found["shift"]


def loop_line_zero(entry, shift, zero, vmid, tag=""):
    """frac_line_zero_ps of fractional() in s, from its leading offsets
    within the loop's range, with the pattern of the whole deck."""
    kept = FRAC_OFFSETS[:LOOP_FRAC_OFFSETS]
    if any(abs(offset) > FRAC_RANGE + 1e-15 for offset in kept):
        raise MeasureError("the leading fractional offsets are not all within the loop's range")
    whole = FRAC_SKIP + FRAC_RUN * len(FRAC_OFFSETS)
    offsets = np.concatenate([np.zeros(FRAC_SKIP)] + [np.full(FRAC_RUN, offset) for offset in kept])
    pattern = mash_pattern(whole)[:offsets.size]
    deck = phase_deck(entry, shift + zero + offsets + pattern, vmid, probes=PROBES[:3],
                      title="pump under the modulator's pattern", reltol=LOOP_RELTOL,
                      max_step=LOOP_MAX_STEP)
    folder, _ = spice.run(deck, f"pump_{entry['name']}_frac{tag}")
    phase, charge = cycle_charges(spice.wrdata(folder / "wave.txt", 3), entry)
    if phase.size != offsets.size:
        raise spice.SimulationError(f"{folder}: {phase.size} cycles read against {offsets.size} run")
    return line_departure(phase[FRAC_SKIP:], charge[FRAC_SKIP:])[4]


def loop_zero_ps(corner=None, vmid=None, tag=""):
    """zero_offset_ps from loop_held_zero."""
    entry = corner if isinstance(corner, dict) else spice.corner(corner)
    vmid = entry["vdd"] / 2 if vmid is None else vmid
    return loop_held_zero(entry, vmid, tag)[0] * 1e12


def loop_zero_and_lean_ps(corner=None, vmid=None, tag=""):
    """zero_and_lean_ps from loop_held_zero and loop_line_zero."""
    entry = corner if isinstance(corner, dict) else spice.corner(corner)
    vmid = entry["vdd"] / 2 if vmid is None else vmid
    zero, shift = loop_held_zero(entry, vmid, tag)
    line = loop_line_zero(entry, shift, zero, vmid, tag)
    return zero * 1e12, (line - zero) * 1e12


def crosses_zero(charge):
    """Whether net charge, in order of phase error, goes from below zero to
    above it within the points."""
    return bool(np.any(np.diff(np.sign(charge)) > 0))


def level_zero(entry, vmid, shift, around, tag, tries=LEVEL_TRIES):
    """Detector zero (s) with the output held at vmid, from a few points
    about around, late to early.

    Points that do not bracket the zero are swept once more, wider, about
    their line's zero, because the zero moves by tens of ps over the
    output range at some corners."""
    guess = operating_point(entry, vmid, tag)
    centre = around
    for attempt, points in enumerate(tries):
        half = (points - 1) // 2
        offsets = shift + centre + LEVEL_STEP * np.arange(half, -half - 1, -1)
        phase, charge, _ = sweep(entry, offsets, vmid, f"level{tag}_{attempt}", guess)
        zero = zero_crossing(phase, charge)
        if crosses_zero(charge[np.argsort(phase)]):
            return zero
        log(f"zero at {vmid:.3f} V not bracketed by {points} points about {centre * 1e12:.1f} ps")
        centre = zero
    raise spice.SimulationError(f"detector zero at {vmid:.3f} V not found in {len(tries)} sweeps")


def zero_slope(levels, zeros):
    """Least-squares slope of the detector zero against the output level,
    in the units of zeros a volt."""
    levels = series("output levels", levels, least=3)
    zeros = series("detector zeros", zeros, least=3)
    if levels.size != zeros.size:
        raise MeasureError(f"{levels.size} output levels against {zeros.size} zeros")
    if np.ptp(levels) <= 0:
        raise MeasureError("output levels do not vary, so no slope can be fitted")
    return float(np.polyfit(levels, zeros, 1)[0])


def kick_volts(current, phase_error, capacitance):
    """Step on C2 from the charge of one phase error at a pump current."""
    values = np.array([current, phase_error, capacitance], dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"kick needs a positive current, phase error and capacitance, got {values}")
    return float(current * phase_error / capacitance)


def boost_window(vdd, kick, margin=LEVEL_MARGIN):
    """Span of vtune (V) inside which a kick stays inside the pump's matched
    range, from margin above ground to margin below vdd."""
    if not (np.isfinite(vdd) and np.isfinite(kick)) or kick < 0 or vdd <= 2 * margin:
        raise MeasureError(f"no window for vdd {vdd} and kick {kick}")
    return float((vdd - margin - kick) - (margin + kick))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def static_record(path, vdd):
    """A static sweep as written by static_deck (output voltage, pump
    current, forced current, ib pin), checked to be whole and to span the
    matched range."""
    try:
        data = spice.wrdata(path, 3)
    except (OSError, ValueError, spice.SimulationError) as error:
        raise MeasureError(f"{path}: static record missing or unreadable ({error})") from error
    if data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: static record too short or not finite")
    vout = data[:, 0]
    if np.any(np.diff(vout) <= 0):
        raise MeasureError(f"{path}: output voltage does not rise through the record")
    if vout[0] > LEVEL_MARGIN + 1e-6 or vout[-1] < vdd - LEVEL_MARGIN - 1e-6:
        raise MeasureError(f"{path}: record spans {vout[0]:.3f} to {vout[-1]:.3f} V, "
                           f"not {LEVEL_MARGIN} V to vdd - {LEVEL_MARGIN} V")
    return data


def current_figures(up, dn, vdd):
    """Up and down current at vdd/2, largest mismatch and largest current
    over LEVEL_MARGIN to vdd - LEVEL_MARGIN, from the up and down records
    of one boost state. Currents in A, mismatch in percent."""
    vout = up[:, 0]
    if dn.shape != up.shape or np.any(np.abs(dn[:, 0] - vout) > 1e-9):
        raise MeasureError("up and down records are not on the same output voltages")
    i_up, i_dn = up[:, 1], -dn[:, 1]
    inside = (vout >= LEVEL_MARGIN - 1e-6) & (vout <= vdd - LEVEL_MARGIN + 1e-6)
    if np.any(i_up[inside] <= 0) or np.any(i_dn[inside] <= 0):
        raise MeasureError("pump current has the wrong sign inside the output range")
    mismatch = 200 * (i_up - i_dn) / (i_up + i_dn)
    return {
        "up":       float(np.interp(vdd / 2, vout, i_up)),
        "dn":       float(np.interp(vdd / 2, vout, i_dn)),
        "mismatch": float(np.max(np.abs(mismatch[inside]))),
        "largest":  float(max(np.max(i_up[inside]), np.max(i_dn[inside]))),
    }


def static_records(entry):
    """The DC sweeps of the output in every mode of STATIC_MODES, checked."""
    vdd = entry["vdd"]
    static = spice.run_many({f"pump_{entry['name']}_{mode}": static_deck(entry, mode)
                             for mode in STATIC_MODES})
    return {mode: static_record(static[f"pump_{entry['name']}_{mode}"][0] / "static.txt", vdd)
            for mode in STATIC_MODES}


def static_figures(entry, data):
    """Currents, match and leakage from the DC sweeps of the output, in
    both boost states, with each state's current against output voltage
    logged."""
    vdd = entry["vdd"]
    vmid = vdd / 2
    vout = data["up"][:, 0]
    inside = (vout >= LEVEL_MARGIN - 1e-6) & (vout <= vdd - LEVEL_MARGIN + 1e-6)
    normal = current_figures(data["up"], data["dn"], vdd)
    boost = current_figures(data["boost_up"], data["boost_dn"], vdd)

    # current against output voltage
    log("  vout (V)    up (uA)    down (uA)   boost up (uA)   boost down (uA)")
    for k in range(0, vout.size, 4):
        log(f"  {vout[k]:8.3f}  {data['up'][k, 1] * 1e6:9.2f}  {-data['dn'][k, 1] * 1e6:9.2f}"
            f"  {data['boost_up'][k, 1] * 1e6:14.2f}  {-data['boost_dn'][k, 1] * 1e6:14.2f}")
    return {
        "icp_up_ua":              normal["up"] * 1e6,
        "icp_dn_ua":              normal["dn"] * 1e6,
        "mismatch_max_pct":       normal["mismatch"],
        "icp_max_ua":             normal["largest"] * 1e6,
        "icp_boost_up_ua":        boost["up"] * 1e6,
        "icp_boost_dn_ua":        boost["dn"] * 1e6,
        "boost_mismatch_max_pct": boost["mismatch"],
        "icp_boost_max_ua":       boost["largest"] * 1e6,
        "leakage_na":             np.max(np.abs(data["standby"][inside, 2])) * 1e9,
        "leakage_off_na":         np.max(np.abs(data["powerdown"][inside, 2])) * 1e9,
        "ib_pin_v":               np.interp(vmid, vout, data["up"][:, 3]),
    }


def kick_figures(entry, figures):
    """Largest modulator kick on C2 in each boost state, and the span of
    vtune that keeps a boosted kick inside the matched range."""
    error, division = largest_phase_error()
    capacitance = filter_capacitance(entry)
    log(f"largest phase error of the settled pattern {error * 1e12:.1f} ps at N {division:.2f}; "
        f"filter capacitance {capacitance['off'] * 1e12:.4f} pF, {capacitance['on'] * 1e12:.4f} pF in boost")
    kick = kick_volts(figures["icp_max_ua"] * 1e-6, error, capacitance["off"])
    kick_boost = kick_volts(figures["icp_boost_max_ua"] * 1e-6, error, capacitance["on"])
    return {
        "kick_error_ps":  error * 1e12,
        "c2_pf":          capacitance["off"] * 1e12,
        "kick_v":         kick,
        "kick_boost_v":   kick_boost,
        "boost_window_v": boost_window(entry["vdd"], kick_boost),
    }


def charge_figures(phase, charge, wide_phase, wide_charge):
    """Flat steps, gain through zero against the wide slope, zero and gain."""
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    for p, q in zip(phase, charge):
        log(f"  phase {p * 1e12:8.2f} ps  charge {q * 1e15:9.3f} fC")
    log(f"  wide: {wide_phase * 1e12} ps -> {wide_charge * 1e15} fC")
    flat = int(np.count_nonzero(np.diff(charge) < 0.5 * ICP_NOMINAL * SWEEP_STEP))
    slope_zero = np.polyfit(phase, charge, 1)[0]
    slope_wide = (wide_charge[1] - wide_charge[0]) / (wide_phase[1] - wide_phase[0])
    return {
        "flat_steps":     flat,
        "gain_error_pct": 100 * (slope_zero / slope_wide - 1),
        "zero_offset_ps": zero_crossing(phase, charge) * 1e12,
        "kpd_ua":         slope_zero * 1e6,
    }


def measure(entry, fractional_case=True, separate=False, frac_level=None):
    """Every figure of the bench at one corner with the output at vdd/2,
    and the records that the loop model reads from the same decks: the
    static sweeps, the held sweep (its zero, calibrated shift, source
    offsets, phase errors, charges and wave) and the departure under the
    modulator's pattern.

    The case under the pattern presets the filter to frac_level (vdd/2 by
    default) about the zero there, moved from vdd/2 along the zero's
    measured slope."""
    vmid = entry["vdd"] / 2
    log(f"pump bench at {entry['name']}: vdd {entry['vdd']} V, vddl {entry['vddl']} V, {entry['temp']} C")
    static = static_records(entry)
    figures = static_figures(entry, static)
    figures.update(kick_figures(entry, figures))

    # phase sweep: 41 fine points, then the two wide ones
    guess = operating_point(entry, vmid)
    shift = calibrate(entry, vmid, guess)
    log(f"divider source offset for zero phase: {shift * 1e12:.1f} ps")
    phase, charge, wave = phase_sweep(entry, vmid, shift, guess)
    figures.update(charge_figures(phase[:SWEEP_POINTS], charge[:SWEEP_POINTS],
                                  phase[SWEEP_POINTS:], charge[SWEEP_POINTS:]))
    zero = figures["zero_offset_ps"] * 1e-12
    half = (SWEEP_POINTS - 1) // 2
    offsets = shift + np.concatenate([SWEEP_STEP * np.arange(half, -half - 1, -1), [-WIDE_PHASE, WIDE_PHASE]])
    swept = {"zero": zero, "shift": shift, "offsets": offsets, "phase": phase, "charge": charge, "wave": wave}

    # switch drive at the calibrated edge, one-sided cycles at the wide points
    centre, early, late = SWEEP_POINTS // 2 + 1, SWEEP_POINTS + 1, SWEEP_POINTS + 2
    icp = {"up": figures["icp_up_ua"] * 1e-6, "dn": figures["icp_dn_ua"] * 1e-6}
    widths = pulse_widths(wave, entry, centre)
    thin, thick = stress(wave, entry, centre)
    timing = [shifter_timing(wave, entry, icp["up"], "up", late),
              shifter_timing(wave, entry, icp["dn"], "dn", early)]
    drive = drive_timing(wave, entry, centre)
    overlap = gate_overlap(wave, entry, centre)
    power, drive_thin = drive_supply(entry, shift, vmid, guess)

    # worst on-delay of the one-sided and the zero-offset cycles
    on_delay = max([row[0] for row in timing] + [drive["drive_up_on_ps"] * 1e-12, drive["drive_dn_on_ps"] * 1e-12])
    turn_on = max(row[1] for row in timing)
    figures.update(drive)
    figures.update({
        "gate_overlap_ps":        overlap * 1e12,
        "gate_overlap_margin_ps": (overlap - turn_on - 100e-12) * 1e12,
        "reset_pulse_ps":         overlap * 1e12,
        "pfd_pulse_ps":           widths["pfd"] * 1e12,
        "shifter_delay_ps":       on_delay * 1e12,
        "turn_on_ps":             turn_on * 1e12,
        "pulse_margin_ps":        (widths["pfd"] - on_delay - turn_on - 100e-12) * 1e12,
        "drive_power_uw":         power * 1e6,
        "lv_max_v":               max(thin, drive_thin),
        "hv_max_v":               thick,
    })

    # detector zero against the output level
    low, high = LEVEL_MARGIN, entry["vdd"] - LEVEL_MARGIN
    zero_low = level_zero(entry, low, shift, zero, "_low") * 1e12
    zero_high = level_zero(entry, high, shift, zero, "_high") * 1e12
    figures.update({
        "zero_low_ps":         zero_low,
        "zero_high_ps":        zero_high,
        "zero_slope_ps_per_v": zero_slope([low, vmid, high], [zero_low, figures["zero_offset_ps"], zero_high]),
    })

    if separate:
        ahead = shift + np.concatenate([SWEEP_STEP * np.arange(-half, half + 1), [-WIDE_PHASE, WIDE_PHASE]])
        points = separate_sweep(entry, ahead, vmid, "point", guess)
        alone = charge_figures(points[0][:SWEEP_POINTS], points[1][:SWEEP_POINTS],
                               points[0][SWEEP_POINTS:], points[1][SWEEP_POINTS:])
        figures.update({f"separate_{name}": value for name, value in alone.items()})

    if fractional_case:
        frac_level = vmid if frac_level is None else float(frac_level)
        if not LEVEL_MARGIN <= frac_level <= entry["vdd"] - LEVEL_MARGIN:
            raise MeasureError(f"level {frac_level:.4f} V lies outside the pump's range")
        frac_zero = zero + figures["zero_slope_ps_per_v"] * 1e-12 * (frac_level - vmid)
        log(f"pattern case with the filter preset to {frac_level:.4f} V, about the zero there, "
            f"{frac_zero * 1e12:.2f} ps")
        figures.update(fractional(entry, shift, frac_zero, frac_level))
        figures["frac_level_v"] = frac_level
        figures["frac_lean_ps"] = figures["frac_line_zero_ps"] - frac_zero * 1e12
    return figures, {"static": static, "swept": swept, "level": vmid}


def fractional_only(entry):
    """The phase sweep and the case under the modulator's pattern alone."""
    vmid = entry["vdd"] / 2
    guess = operating_point(entry, vmid)
    shift = calibrate(entry, vmid, guess)
    phase, charge, _ = phase_sweep(entry, vmid, shift, guess)
    figures = charge_figures(phase[:SWEEP_POINTS], charge[:SWEEP_POINTS],
                             phase[SWEEP_POINTS:], charge[SWEEP_POINTS:])
    figures.update(fractional(entry, shift, figures["zero_offset_ps"] * 1e-12))
    figures["frac_lean_ps"] = figures["frac_line_zero_ps"] - figures["zero_offset_ps"]
    return figures


def main():
    parser = argparse.ArgumentParser(description="PFD and charge pump bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--startup", action="store_true",
                        help="run only the start-up case from the supply ramp")
    parser.add_argument("--fractional", action="store_true",
                        help="run only the phase sweep and the case under the modulator's pattern")
    parser.add_argument("--separate", action="store_true",
                        help="also run the phase points as separate decks on the filter, for comparison")
    parser.add_argument("--hold", type=float, default=None, metavar="PS",
                        help="run only the cycles held at this error from the calibrated edge")
    args = parser.parse_args()
    entry = spice.corner(args.corner)
    if args.hold is not None:
        return hold(entry, args.hold * 1e-12)
    if args.startup:
        return startup(entry)
    start = time.time()
    if args.fractional:
        figures = fractional_only(entry)
    else:
        figures, _ = measure(entry, entry["name"] in FRAC_CORNERS, args.separate)
    figures.update({"wall_time_s": time.time() - start, "core_time_s": round(spice.core_seconds())})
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
