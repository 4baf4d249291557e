# ============================================================================
# loop.py    whole loop on transistors, started in lock
# ============================================================================

import argparse
import json
import os
import re
import resource
import sys
import threading
import time
from pathlib import Path

import numpy as np

from benches import measure, pump, settle, spice
from benches.plant import pump_plant
from model.mash111 import mash111
from model.params import ParamError, Params, load, write

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "circuits" / "behavioural"
TOP = ROOT / "circuits" / "echolock.sp"

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

F_REF      = 125e6
T_REF      = 1 / F_REF
N_INT      = 19
FRAC       = 39322                  # N = 19.6, f_vco = 4.9 GHz
N_MEAN     = N_INT + FRAC / 65536
F_TARGET   = 2 * N_MEAN * F_REF
REF_EDGE   = 100e-12
CYCLES     = 10                     # reference cycles after the loop closes
HOLD_FREQ  = 8                      # last cycles of the frequency and power window
HOLD_PHASE = 4                      # last cycles of the phase window
SIGN_FLOOR = 5e-12                  # cycles with smaller phase error are not judged
CHARGE_OPENS = 2e-9                 # a cycle's charge from this far before its edge, so a late turn-off stays in it
STEPS      = 50                     # time steps a carrier cycle
PROBE      = 2.00017e-9             # single reference pulse that times the source's path to the pin

# Transistor runs come in two ngspice sessions, because the whole loop has no
# operating point and ngspice keeps a transient's method and step limit
# after stop and resume. The power-up session ramps the supplies and lets
# the bias, the pump's replica servo and the filter preset settle with the
# tank at rest, at a long step under gear. The run session starts from the
# power-up's end state through .ic on every node but the tank's, kicks the
# tank, and runs under trap at a fixed step of 1/(STEPS f).
RAMP       = 100e-9
SETTLE     = 3.0e-6                 # the pump's replica servo settles about 2.4 us after the ramp
POWER_STEP = 5e-9
KICK_AT    = 0.2e-9                 # run-session times from here on
KICK       = 1.0e-12                # tank charge of the starting kick, about qmax
RELEASE    = 6e-9                   # MMD and modulator released after the kick
AMPLITUDE_SETTLE = 4e-9             # free-running rate measured from this long after the kick
FIRST_EDGE_BOUND = 2 * T_REF        # first divider edge after the MMD's release, with room

# Nodes left free in the run session's operating point: the coil joins the
# tank nodes at DC, and the core's emitters follow them.
FREE_NODES = ("xip.tank_p", "xip.tank_n", "xip.out_p", "xip.out_n", "xip.xcoil.", "xip.xcore.")

# The power-up presets the filter to vmid_source's vdd/2, as the IP does,
# because a filter placed at t = 0 of a supply ramp loses its charge through
# the preset pmos switches' drain junctions. The run session places the
# filter at the lock voltage and starts with the preset and vmid_source
# released. Nodes whose DC level follows the filter's (the pump, whose
# replica servo reads its output, and the monitor) or the released controls
# are left free, so the run's operating point solves them at the lock voltage.
FILTER_NETS = ("xip.pump_out", "xip.cp_out", "xip.vtune")
FILTER_CELL = "xip.xlf."                # with the MIM's inner nodes, but not its controls
LEVEL_NODES = ("xip.xcp.", "xip.xmon.", "xip.vtune_hi", "xip.vtune_lo", "xip.xvmid.", "xip.vmid",
               "xip.preset", "xip.xlf.preset_b", "xip.xctrl.preset_source",
               "xip.xctrl.vmid_en_source")

# IP inputs held low through every session: no standby, bus idle
IDLE_INPUTS = ("standby", "paddr", "psel", "penable", "pwrite", "pwdata")


def log(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def supplies(entry, ramp=0.0):
    if ramp <= 0:
        return f"""* supplies
Vvdd  vdd  0 {entry['vdd']}
Vvddl vddl 0 {entry['vddl']}
Vvss  vss  0 0
"""
    return f"""* supplies, ramped from zero
Vvdd  vdd  0 pwl(0 0 {ramp:.4g} {entry['vdd']})
Vvddl vddl 0 pwl(0 0 {ramp:.4g} {entry['vddl']})
Vvss  vss  0 0
"""


def compile_placer(folder):
    """The modulator and the reference placer in one image, because Icarus
    runs one simulation a process."""
    from benches import cosim

    sources = [BEHAVIOURAL / "loop_cosim.sv", BEHAVIOURAL / "ref_place.sv", *cosim.SOURCES]
    return cosim.build(folder, "loop_cosim", sources)


P_RAW = ["xip.xctrl.p_raw3", "xip.xctrl.p_raw2", "xip.xctrl.p_raw1", "xip.xctrl.p_raw0"]


def cosim_lines(entry, plan, placement=None, ref="ref", div="xip.div_clk", pfd_en="xip.pfd_en"):
    """mash111 in d_cosim onto the stand-in's p_raw nodes and, with a
    placement, ref_place in the same image: the reference from a 50 ohm
    source with 100 ps edges started from the first governed divider edges,
    and the PFD enable."""
    from benches import cosim

    vddl = entry["vddl"]
    rate = f'"+nint={N_INT}" "+frac={FRAC}" "+frac_mode=1"'
    bridges = f"""* modulator{" and reference placer" if placement else ""} in d_cosim
.model cos_adc adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay={cosim.ADC_DELAY:.6g} fall_delay={cosim.ADC_DELAY:.6g}
.model cos_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} t_rise={cosim.DAC_EDGE:.6g} t_fall={cosim.DAC_EDGE:.6g}
Acos_p [cos_p3_d cos_p2_d cos_p1_d cos_p0_d] [{" ".join(P_RAW)}] cos_dac
"""
    if placement is None:
        return bridges + f"""Acos_in [rst_n {div}] [cos_rst_d cos_div_d] cos_adc
Acos [cos_rst_d cos_div_d] [cos_p3_d cos_p2_d cos_p1_d cos_p0_d] cos_logic
.model cos_logic d_cosim simulation="ivlng" sim_args=["{plan['image']}" {rate}] delay={cosim.LOGIC_DELAY:.6g}
"""
    arguments = " ".join(f'"+{name}={value}"' for name, value in placement.items())
    return bridges + f"""Acos_in [{ref} rst_n {div}] [cos_ref_d cos_rst_d cos_div_d] cos_adc
Acos [cos_ref_d cos_rst_d cos_div_d] [place_done_d place_en_d place_src_d cos_p3_d cos_p2_d cos_p1_d cos_p0_d] cos_logic
.model cos_logic d_cosim simulation="ivlng" sim_args=["{plan['placer']}" {rate} {arguments}] delay={cosim.LOGIC_DELAY:.6g}
.model place_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} t_rise={REF_EDGE:.6g} t_fall={REF_EDGE:.6g}
Aplace_out [place_done_d place_en_d place_src_d] [place_done {pfd_en} ref_source] place_dac
Rref ref_source {ref} 50
"""


def placement(plan, twin, centre, close, cycles, offset):
    """Plusargs of ref_place: the first two governed divider edges with their
    quantisation, and the reference crossing offset from lock (positive
    late), where lock puts the divider edge the loop's expected balance
    after it: the detector zero and the pump's lean under the pattern."""
    latency = plan["latency"]
    index = np.arange(close + 1)
    q = measure.quantisation(twin, N_MEAN, T_REF / N_MEAN, latency, index, centre)
    first, second = (int(k) for k in index[np.isfinite(q)][:2])
    return {
        "after": f"{plan['release'] * 1e12:.4f}",
        "probe": f"{PROBE * 1e12:.4f}",
        "period": f"{T_REF * 1e12:.4f}",
        "first": first,
        "second": second,
        "q_first": f"{q[first] * 1e12:.4f}",
        "q_second": f"{q[second] * 1e12:.4f}",
        "offset": f"{(offset - plan['zero'] - plan['lean']) * 1e12:.4f}",
        "close": int(close),
        "cycles": int(cycles),
    }


def placed(log_text):
    """The placement ref_place printed: path, origin and enable in seconds."""
    for pattern in ("ref_place: +", "ref_place: needs", "ref_place: the"):
        if pattern in log_text:
            raise spice.SimulationError(log_text[log_text.index(pattern):].splitlines()[0])
    found = re.search(r"ref_place: path ([-0-9.]+) ps origin ([-0-9.]+) ps first reference (\d+) "
                      r"enable ([-0-9.]+) ps", log_text)
    if not found:
        raise spice.SimulationError("ref_place printed no placement")
    return {"path": float(found.group(1)) * 1e-12, "origin": float(found.group(2)) * 1e-12,
            "first_reference": int(found.group(3)), "enable_at": float(found.group(4)) * 1e-12}


# Waveform columns, probed inside Xip and its logic stand-in
COLUMNS = ["tank", "div", "ref", "icp", "p3", "p2", "p1", "p0", "ivdd", "ivddl", "vtune"]
IP_WAVES = ["v(xip.tank_p,xip.tank_n)", "v(xip.div_clk)", "v(ref)", "i(v.xip.vicp)",
            "v(xip.xctrl.p_raw3)", "v(xip.xctrl.p_raw2)", "v(xip.xctrl.p_raw1)",
            "v(xip.xctrl.p_raw0)", "i(Vvdd)", "i(Vvddl)", "v(xip.vtune)"]


def waves(folder):
    data = spice.wrdata(Path(folder) / "waves.txt", len(COLUMNS))
    return {"time": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(COLUMNS)}}


def edges(wave, entry):
    level = entry["vddl"] / 2
    return {
        "osc": spice.crossings(wave["time"], wave["tank"], 0.0, rising=True),
        "div": spice.crossings(wave["time"], wave["div"], level, rising=True),
        "ref": spice.crossings(wave["time"], wave["ref"], level, rising=True),
    }


def moduli_sent(wave, div_edges, entry, settle=2e-9):
    from benches import cosim

    bits = np.column_stack([wave[name] for name in ("p3", "p2", "p1", "p0")])
    return cosim.sent_moduli(wave["time"], bits, div_edges, entry["vddl"], settle)


# ----------------------------------------------------------------------------
# Tuning preset and plan
# ----------------------------------------------------------------------------

RUN_STEP    = 1 / (STEPS * F_TARGET)
TANK_TARGET = measure.trap_unwarp(F_TARGET, RUN_STEP)     # the tank that trap shows at the target


def preset_from_points(vtunes, freqs, target=TANK_TARGET):
    """vtune at which the quadratic through three oscillator points reaches
    target, and the quadratic's slope there (Hz/V)."""
    vtunes = np.asarray(vtunes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vtunes.size != 3 or freqs.size != 3 or np.any(np.diff(vtunes) <= 0):
        raise spice.SimulationError("the preset takes three points at rising vtunes")
    # the curve bends, so a quadratic through the three points
    curve = np.polyfit(vtunes, freqs - target, 2)
    roots = [r.real for r in np.roots(curve) if abs(r.imag) < 1e-9 and vtunes[0] <= r.real <= vtunes[-1]]
    if len(roots) != 1:
        raise spice.SimulationError("no single vtune for the target on the points' curve")
    vtune = roots[0]
    return float(vtune), float(np.polyval(np.polyder(curve), vtune))


def tuning_preset(entry):
    """Band code and vtune for the target, from the oscillator with its real
    loads and bias: {code, vtune, kvco (Hz/V at vtune), volts, freqs}, the
    last two the points the preset was read from."""
    from benches import vco

    code = vco.code_for(entry, TANK_TARGET / 1e9)
    vtunes = np.array([0.8, entry["vdd"] / 2, entry["vdd"] - 0.8])
    for attempt in range(4):
        result = vco.simulate(entry, [(code, v) for v in vtunes], loads="blocks", bias="track")
        f = np.array([result[(code, v)].frequency for v in vtunes])
        log(f"code {code}: " + ", ".join(f"{value / 1e9:.6f} GHz at {v:.3f} V" for v, value in zip(vtunes, f)))
        if f.min() <= TANK_TARGET <= f.max():
            try:
                vtune, gain = preset_from_points(vtunes, f)
            except spice.SimulationError as error:
                raise spice.SimulationError(f"band {code}: {error}") from error
            return {"code": code, "vtune": vtune, "kvco": gain, "volts": vtunes, "freqs": f}
        # more bank capacitance lowers the frequency
        code = code + 1 if TANK_TARGET < f.min() else code - 1
        if not 0 <= code < vco.CODES:
            break
    raise spice.SimulationError(f"no band code reaches {F_TARGET / 1e9:.4f} GHz inside the vtune window")


def points_reading(preset):
    """Rate (Hz) and slope (Hz/V) of the preset points' quadratic at the
    preset, as trap shows them at the transistor run's step."""
    curve = np.polyfit(preset["volts"], np.asarray(preset["freqs"], dtype=float) - TANK_TARGET, 2)
    tank = TANK_TARGET + float(np.polyval(curve, preset["vtune"]))
    slope = float(np.polyval(np.polyder(curve), preset["vtune"]))
    turn = np.pi * tank * RUN_STEP
    return measure.trap_warp(tank, RUN_STEP), slope / (1 + turn ** 2)


def fit_figures(preset, record):
    """The settling run's oscillator at the shared preset against the
    transistor run's own preset points there: both rates and slopes, and
    their differences."""
    if record["code"] != preset["code"] or record["preset"] != preset["vtune"]:
        raise spice.SimulationError(
            f"the settling run ran band {record['code']} at {record['preset']!r} V, not the bench's "
            f"band {preset['code']} at {preset['vtune']!r} V")
    rate, slope = points_reading(preset)
    fit_rate = float(settle.table_frequency(record["preset"], record["vtune"], record["frequency"]))
    fit_slope = settle.table_slope(record["preset"], record["vtune"], record["frequency"])
    return {
        "fit_freq_ghz":          fit_rate / 1e9,
        "points_freq_ghz":       rate / 1e9,
        "fit_freq_error_ppm":    (fit_rate / rate - 1) * 1e6,
        "fit_kvco_mhz_per_v":    fit_slope / 1e6,
        "points_kvco_mhz_per_v": slope / 1e6,
        "fit_kvco_error_pct":    (fit_slope / slope - 1) * 100,
    }


def transistor_plan(entry, folder, preset=None):
    from benches import cosim, vco

    preset = preset or tuning_preset(entry)
    code, vtune, gain = preset["code"], preset["vtune"], preset["kvco"]
    log(f"preset: band {code}, vtune {vtune:.4f} V, K_vco {gain / 1e6:.1f} MHz/V")
    log("stand-in logic: echolock_ctrl is ideal sources for the settings and release times, with mash111 in d_cosim")
    return {
        "cells": spice.LEAF_CELLS,
        "latency": 1,
        "gain_sign": 1 if gain > 0 else -1,
        "kvco": gain,
        "zero": None,
        "lean": None,
        "vtune": vtune,
        "code": code,
        "trim": vco.DEFAULT_TRIM,
        "image": cosim.build(Path(folder)),
        "placer": compile_placer(folder),
        "start": KICK_AT + AMPLITUDE_SETTLE,
        "release": RELEASE,
    }


# ----------------------------------------------------------------------------
# IP instance and the logic stand-in
# ----------------------------------------------------------------------------

def subcircuit_ports(text, name):
    """Port names of .subckt name in a netlist's text."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)$", joined, re.M | re.I)
    if not found:
        raise spice.SimulationError(f"no .subckt {name}")
    return [word for word in found.group(1).split() if "=" not in word]


def instance_pins(text, name):
    """Nets of instance name in a netlist's text, without its cell name."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^{name}\s+([^\n]*)$", joined, re.M | re.I)
    if not found:
        raise spice.SimulationError(f"no instance {name}")
    return found.group(1).split()[:-1]


def ip_instance(text):
    """Xip on the bench's nets: reference, reset, idle inputs and loaded outputs."""
    nets = []
    for port in subcircuit_ports(text, "echolock"):
        if port == "ref_clk":
            nets.append("ref")
        elif port.startswith(IDLE_INPUTS):
            nets.append("vss")
        else:
            nets.append(port)
    nets.append("echolock")
    rows = [" ".join(nets[k:k + 12]) for k in range(0, len(nets), 12)]
    return "Xip " + "\n+ ".join(rows)


def ip_lines(text):
    lines = [
        "* reset through the logic's input",
        "Rrst rst_source rst_n 1k",
        "* IP",
        ip_instance(text),
        "* output loads",
    ]
    lines += [f"Cload_{name} {name} vss {value}" for name, value in (
        ("clk_p", "200f"), ("clk_n", "200f"), ("clk_i_p", "100f"),
        ("clk_i_n", "100f"), ("clk_q_p", "100f"), ("clk_q_n", "100f"))]
    return lines


def logic_standin(entry, plan, text, timing):
    """echolock_ctrl for one session: fixed settings, release sources and the
    modulator's output buffers. The bus, lock, fault, standby, amp_ok and
    vtune_hi/lo pins are left open, because no logic reads or drives them
    yet."""
    pins = instance_pins(text, "Xctrl")
    # the I phase clocks the MMD, the sampler is off between readings, and
    # the lock window runs in fractional mode as in lock
    ties = {"bias_en": "vdd", "vco_en": "vdd", "div_en": "vdd", "buf_en": "vdd",
            "cp_en": "vdd", "boost": "vss", "sel2": "vss", "sel1": "vss", "sel0": "vss",
            "sel_en": "vdd", "smp_en": "vss", "win_frac": "vddl", "win_en": "vddl"}
    for bit in range(5):
        ties[f"b{bit}"] = "vdd" if (plan["code"] >> bit) & 1 else "vss"
    for bit in range(3):
        ties[f"trim{bit}"] = "vdd" if (plan["trim"] >> bit) & 1 else "vss"
    missing = [pin for pin in list(ties) + ["pfd_en", "preset", "vmid_en", "mmd_rst", "rel", "rst_n",
                                            "div_clk", "p3", "p2", "p1", "p0"] if pin not in pins]
    if missing:
        raise spice.SimulationError(f"echolock_ctrl has no pin {', '.join(missing)}")
    lines = [f".subckt echolock_ctrl {' '.join(pins)}", "* fixed settings"]
    lines += [f"Vtie_{pin} {pin} {supply} 0" for pin, supply in ties.items()]
    lines += ["* release times", *timing,
              "Rmmd_rst mmd_rst_source mmd_rst 1k",
              "Rpreset preset_source preset 1k",
              "Rvmid_en vmid_en_source vmid_en 1k",
              "Rrel rel_source rel 1k",
              "* modulus bits from the modulator in d_cosim, outside this cell"]
    for bit in (3, 2, 1, 0):
        lines += [f"Xmash_p{bit} p{bit} p_raw{bit} vddl vss sg13g2_buf_2", f"Cw_mash_p{bit} p_raw{bit} 0 2f"]
    lines.append(".ends echolock_ctrl")
    return "\n".join(lines)


def top_netlist(plan):
    """Leaf cells, the netlists above them and the IP's own netlist."""
    text = spice.cells(plan["cells"])
    if "echolock" not in spice.UPPER:
        text += f".include {TOP}\n"
    return text


# ----------------------------------------------------------------------------
# Transistor sessions: power-up, then the oscillating run from its end state
# ----------------------------------------------------------------------------

def power_deck(entry, plan):
    """Supplies ramped from zero, tank at rest, MMD and modulator in reset,
    PFD off, reference low and the filter preset by vmid_source, for SETTLE."""
    vdd = entry["vdd"]
    text = TOP.read_text()
    timing = [
        "Vpfd_en pfd_en 0 0",
        f"Vmmd_rst mmd_rst_source 0 pwl(0 0 {RAMP:.6g} {vdd})",
        "Vrel rel_source 0 0",
        f"Vvmid_en vmid_en_source 0 pwl(0 0 {RAMP:.6g} {vdd})",
        f"Vpreset preset_source 0 pwl(0 0 {RAMP:.6g} {vdd})",
    ]
    pieces = [f"* echolock loop power-up ({entry['name']})", spice.header(entry),
              top_netlist(plan), logic_standin(entry, plan, text, timing), supplies(entry, RAMP),
              cosim_lines(entry, plan)]
    # A running reference would cut the long step at every edge.
    pieces += [
        "* reference held low",
        "Vref ref_source 0 0",
        "Rref ref_source ref 50",
        "Vrst rst_source 0 0",
    ]
    pieces += ip_lines(text)
    # Only the last few points are kept: they are the run session's start.
    # KLU gave the same end state within 1.4 nV in three quarters of the time.
    pieces.append(f"""
.option method=gear klu
.control
tran {POWER_STEP:.4g} {SETTLE:.6g} {SETTLE - 3 * POWER_STEP:.6g} {POWER_STEP:.4g}
set filetype=ascii
write state.raw
.endc
.end
""")
    return "\n".join(pieces)


def end_state(folder):
    """Node voltages at the last point of an ascii raw file."""
    lines = (Path(folder) / "state.raw").read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise spice.SimulationError(f"{folder}/state.raw: not an ascii raw file") from error
    variables = [lines[first + k].split() for k in range(count)]
    tokens = " ".join(lines[values_at:]).split()
    points = len(tokens) // (count + 1)
    if points < 1 or len(tokens) != points * (count + 1):
        raise spice.SimulationError(f"{folder}/state.raw: {len(tokens)} values for {count} variables")
    last = tokens[(points - 1) * (count + 1) + 1:points * (count + 1)]
    state = {}
    for (_, name, kind), value in zip(variables, last):
        name = name.lower()
        if kind == "voltage" and "#" not in name:
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            state[name] = float(value)
    if not state or not all(np.isfinite(list(state.values()))):
        raise spice.SimulationError(f"{folder}/state.raw: no finite node voltages")
    return state


def run_state(state, vtune):
    """The power-up's end state as the run session holds it: the filter at
    vtune, and neither the tank nor the nodes that follow the filter's level
    or the released controls."""
    held = {node: value for node, value in state.items()
            if not node.startswith(FREE_NODES + LEVEL_NODES) and node not in ("vdd", "vddl", "vss")}
    missing = [node for node in FILTER_NETS + ("xip.xlf.r1_top",) if node not in held]
    if missing:
        raise spice.SimulationError(f"power-up state has no {', '.join(missing)}")
    # rppd's thermal nodes stay at their own value
    placed = [node for node in held if node in FILTER_NETS or (
        node.startswith(FILTER_CELL) and not node.endswith(".dt") and node != "xip.xlf.boost_b")]
    held.update({node: vtune for node in placed})
    return held


def run_deck(entry, plan, state, control, placement):
    """The oscillating part from the power-up's end state with the filter
    at the lock voltage, the preset and vmid_source released: kick, then the
    MMD and modulator released at RELEASE, and the reference and PFD enable
    from ref_place."""
    vdd, vddl = entry["vdd"], entry["vddl"]
    edge = 100e-12
    release = plan["release"]
    kick = KICK / 80e-12
    text = TOP.read_text()
    # pfd_en is driven from the bench's placer, at xip.pfd_en
    timing = [
        f"Vmmd_rst mmd_rst_source 0 pwl(0 {vdd} {release + 1e-9:.6g} {vdd} {release + 1e-9 + edge:.6g} 0)",
        # the selector's gate opens after the reset is released, as on wake
        f"Vrel rel_source 0 pwl(0 0 {release + 1.5e-9:.6g} 0 {release + 1.5e-9 + edge:.6g} {vddl})",
        "Vvmid_en vmid_en_source 0 0",
        "Vpreset preset_source 0 0",
    ]
    pieces = [f"* echolock loop run ({entry['name']})", spice.header(entry),
              top_netlist(plan), logic_standin(entry, plan, text, timing), supplies(entry),
              cosim_lines(entry, plan, placement)]
    pieces += [
        # one charge of about qmax puts the tank at its peak with no coil current
        f"Ikick xip.tank_p xip.tank_n pwl(0 0 {KICK_AT:.6g} 0 {KICK_AT + 10e-12:.6g} {kick:.4g}"
        f" {KICK_AT + 90e-12:.6g} {kick:.4g} {KICK_AT + 100e-12:.6g} 0)",
        f"Vrst rst_source 0 pwl(0 0 {release + 1.5e-9:.6g} 0 {release + 1.5e-9 + edge:.6g} {vddl})",
    ]
    pieces += ip_lines(text)
    held = run_state(state, plan["vtune"])
    # KLU runs the session about 1.7 times faster with the same waveform
    # (Loop bench design notes), and refuses .ic on nodes between rppd alone
    refused = spice.klu_refused(held, "\n".join(pieces))
    ics = [f"v({node})={value:.6g}" for node, value in sorted(held.items()) if node not in refused]
    pieces += [".ic " + " ".join(ics[k:k + 8]) for k in range(0, len(ics), 8)]
    # reltol at ngspice's default: the step is fixed, and 1e-4 multiplies
    # the Newton iterations of the whole loop
    pieces.append(f"""
.option method=trap reltol=1e-3 klu
.control
{control}
.endc
.end
""")
    return "\n".join(pieces)


def power_up(entry, plan, name):
    folder = simulate(entry, plan, power_deck(entry, plan), name)
    return end_state(folder)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A 40-cycle transistor run takes about an hour on one core and more beside
# other runs; this time-out only stops a run that has hung.
RUN_TIMEOUT = 4 * 3600


def simulate(entry, plan, text, name):
    from benches import cosim

    folder, log_text = spice.run(text, name, timeout=RUN_TIMEOUT)
    cosim.check_log(log_text, N_INT, FRAC)
    return folder


def run_control(entry, placement):
    """Transient at the fixed step, ended by the placer's done flag."""
    step = 1 / (STEPS * F_TARGET)
    stop = RELEASE + 1e-9 + FIRST_EDGE_BOUND + (placement["close"] + placement["cycles"] + 2) * T_REF
    # the stop condition reads place_done, so it is saved with the waves
    saved = ["xip.tank_p", "xip.tank_n"] + IP_WAVES[1:] + ["v(place_done)"]
    return f"""save {" ".join(saved)}
stop when v(place_done) > {entry['vddl'] / 2:.4g}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata waves.txt {" ".join(IP_WAVES)}"""


def plot(wave, ref, net, enable_at, entry):
    """Lock transient: phase error net of quantisation, and vtune."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot((ref - enable_at) * 1e9, net * 1e12, "o-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"Loop started in lock, transistors, {entry['name']}")
    inside = wave["time"] >= enable_at
    lower.plot((wave["time"][inside] - enable_at) * 1e9, wave["vtune"][inside], linewidth=0.6)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time after the loop closes (ns)")
    figure.tight_layout()
    path = ROOT / "doc" / "plots" / f"lock_tr_{entry['name']}.png"
    figure.savefig(path, dpi=90)
    log(f"wrote {path}")


def held_in_lock(entry, cycles, plot_it=False, preset=None, zero=None):
    """Power-up, then the oscillating session started at the loop's expected
    balance; returns (figures, plan). zero is the detector zero and the
    source shift of its calibrated edge (s) from the sweep that the loop
    bench shares between its runs; without it the run sweeps its own."""
    scratch = spice.workdir("loop_tr_image")
    twin = mash111(FRAC, N_INT, 4 * cycles + 128)
    centre = measure.mean_excess(mash111(FRAC, N_INT, 1 << 16), N_MEAN)
    plan = transistor_plan(entry, scratch, preset)
    state = power_up(entry, plan, "loop_tr_power")
    # The zero moves by about -100 ps/V with the output's level, so it is
    # measured with the output at the preset. The lean is where the pump
    # balances under the modulator's pattern against that zero, from the
    # leading cycles of the pump bench's sweep and fractional case.
    if zero is None:
        zero_ps, lean_ps = pump.loop_zero_and_lean_ps(entry, plan["vtune"], "_loop")
        plan["zero"], plan["lean"] = zero_ps * 1e-12, lean_ps * 1e-12
    else:
        line = pump.loop_line_zero(entry, zero[1], zero[0], plan["vtune"], "_loop")
        plan["zero"], plan["lean"] = zero[0], line - zero[0]
        zero_ps, lean_ps = plan["zero"] * 1e12, plan["lean"] * 1e12
    log(f"detector zero {zero_ps:.2f} ps and pump lean {lean_ps:.2f} ps with the output at {plan['vtune']:.4f} V")

    close, residue = measure.closing_edge(twin, N_MEAN, plan["latency"], centre, plan["latency"])
    log(f"PFD enabled before divider edge {close}, integrated quantisation {residue:.3f} input cycles off its mean")
    where = placement(plan, twin, centre, close, cycles, 0.0)
    folder = simulate(entry, plan, run_deck(entry, plan, state, run_control(entry, where), where), "loop_tr_run")
    log_text = (folder / "ngspice.log").read_text()
    found_place = placed(log_text)
    if "condition met: stop" not in log_text:
        raise spice.SimulationError("the run ended before the placer's done flag")
    enable_at = found_place["enable_at"]
    log(f"reference path {found_place['path'] * 1e12:.2f} ps, origin {found_place['origin'] * 1e9:.4f} ns, "
        f"PFD enabled at {enable_at * 1e9:.4f} ns")

    wave = waves(folder)
    found = edges(wave, entry)
    sent = moduli_sent(wave, found["div"], entry)
    mismatches = int(np.count_nonzero(sent[:-1] != twin[:sent.size - 1]))

    # phase, net of the modulator's quantisation and of the detector's zero
    ref = found["ref"][found["ref"] > enable_at][:cycles]
    if ref.size < cycles:
        raise spice.SimulationError(f"only {ref.size} reference edges in the run")
    ref_paired, raw, net = measure.phase_errors(ref, found["div"], twin, N_MEAN,
                                                plan["latency"], plan["zero"], centre)
    if ref_paired.size < cycles:
        raise spice.SimulationError("reference edges without a divider edge")
    counts, periods = measure.count_errors(found["osc"], found["div"], twin[:found["div"].size],
                                           plan["latency"])
    charge = measure.cycle_charge(wave["time"], wave["icp"], ref_paired, T_REF, CHARGE_OPENS)
    signs, judged = measure.sign_errors(charge, raw - plan["zero"], plan["gain_sign"], SIGN_FLOOR)
    balance = measure.charge_zero(raw, charge, plan["gain_sign"])
    for k in range(raw.size):
        wrong = (abs(raw[k] - plan["zero"]) >= SIGN_FLOOR
                 and np.sign(charge[k]) != plan["gain_sign"] * np.sign(raw[k] - plan["zero"]))
        log(f"cycle {k}: raw {raw[k] * 1e12:7.1f} ps, net {net[k] * 1e12:6.2f} ps, "
            f"charge {charge[k] * 1e15:7.2f} fC{'  wrong sign' if wrong else ''}")

    # free-running rate between the release and the first PFD action
    settled = plan["start"] + 4e-9
    start_ppm = (measure.mean_frequency(found["osc"], settled, enable_at) / F_TARGET - 1) * 1e6

    # last cycles: frequency and power, then phase
    window = (ref[-HOLD_FREQ - 1], ref[-1])
    frequency = measure.mean_frequency(found["osc"], *window)
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
    power = -np.mean(wave["ivdd"][inside]) * entry["vdd"] - np.mean(wave["ivddl"][inside]) * entry["vddl"]
    if plot_it:
        plot(wave, ref_paired, net, enable_at, entry)

    figures = {
        "start_phase_error_ps": net[0] * 1e12,
        "start_freq_error_ppm": start_ppm,
        "hold_freq_error_ppm": abs(frequency / F_TARGET - 1) * 1e6,
        "hold_phase_error_ps": abs(np.mean(net[-HOLD_PHASE:])) * 1e12,
        "count_errors": counts,
        "counted_periods": periods,
        "sign_errors": signs,
        "judged_cycles": judged,
        "moduli_mismatches": mismatches,
        "charge_zero_ps": balance * 1e12,
        "detector_zero_ps": plan["zero"] * 1e12,
        "pump_lean_ps": plan["lean"] * 1e12,
        "balance_ps": (balance - plan["zero"] - plan["lean"]) * 1e12,
        "balance_raw_ps": (balance - plan["zero"]) * 1e12,
        "preset_vtune_v": plan["vtune"],
        "kvco_mhz_per_v": plan["kvco"] / 1e6,
        "band_code": plan["code"],
        "power_mw": power * 1e3,
    }
    return figures, plan


# ----------------------------------------------------------------------------
# The two runs side by side
# ----------------------------------------------------------------------------

# Under signoff a bench runs one simulation at a time, since signoff fills
# the cores. The loop bench is the exception: its transistor run and its
# settling run share the preset and the zero sweep, found here first, and
# they set the sign-off run's wall time, so they then run as two processes
# at once, each with its own block measurements and run folders.

def printed_figures(text):
    """Figures a run printed as `name = number`, ints kept as ints."""
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not found:
            continue
        name, value = found.groups()
        try:
            figures[name] = int(value) if re.fullmatch(r"[-+]?\d+", value) else float(value)
        except ValueError as error:
            raise spice.SimulationError(f"{name}: {value!r} is not a number") from error
        if not np.isfinite(figures[name]):
            raise spice.SimulationError(f"{name} = {value} is not finite")
    if not figures:
        raise spice.SimulationError("the run printed no figures")
    return figures


# The settling child writes its fit, its preset and zero and every cycle's
# net phase error in full precision, and the model's response is held
# against that record, with the pump's part of the plant from the zero
# sweep that both runs were given.
RECORD_SCALARS = ("preset", "zero", "lag_share", "lag_tau")
RECORD_ARRAYS = ("vtune", "frequency", "net")
PUMP_SCALARS = ("pump_on_time", "divider_delay")
PUMP_ARRAYS = ("pump_error", "pump_charge")
ZERO_SLOPE_BOUND = 30e-12              # s/V, the pump_zero_slope row's limit


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"settling record {path}: {error}") from error
    if not isinstance(record, dict):
        raise spice.SimulationError(f"settling record {path}: not a table")
    return record


def checked_record(record, scalars, arrays):
    """The band code, scalars as floats and arrays as float arrays, each
    present and finite."""
    checked = {}
    code = record.get("code")
    if isinstance(code, bool) or not isinstance(code, int):
        raise spice.SimulationError(f"settling record: code {code!r} is not an integer")
    checked["code"] = code

    def number(value):
        return not isinstance(value, bool) and isinstance(value, (int, float)) and np.isfinite(value)

    for key in scalars + arrays:
        if key not in record:
            raise spice.SimulationError(f"settling record: {key} missing")
        value = record[key]
        if key in scalars:
            if not number(value):
                raise spice.SimulationError(f"settling record: {key} {value!r} is not a finite number")
            checked[key] = float(value)
        else:
            if not isinstance(value, list) or not all(number(item) for item in value):
                raise spice.SimulationError(f"settling record: {key} is not a list of finite numbers")
            checked[key] = np.array(value, dtype=float)
    return checked


def settle_record(path, pump_part=None):
    """The settling child's record, checked, with the pump's part of the
    plant from pump_part or, without it, from the record of a run that
    swept its own zero."""
    record = read_record(path)
    if pump_part is not None:
        carried = [key for key in PUMP_SCALARS + PUMP_ARRAYS if key in record]
        if carried:
            raise spice.SimulationError(f"settling record carries its own {', '.join(carried)}, "
                                        "though the bench gave it the shared zero sweep")
        record = dict(record)
        for key in PUMP_SCALARS:
            record[key] = pump_part[key]
        for key in PUMP_ARRAYS:
            record[key] = [float(value) for value in pump_part[key]]
    checked = checked_record(record, RECORD_SCALARS + PUMP_SCALARS, RECORD_ARRAYS + PUMP_ARRAYS)
    if checked["net"].size < 2:
        raise spice.SimulationError("settling record: fewer than two cycles")
    return checked


def fit_record(path):
    """The settling child's band, preset and oscillator table, checked."""
    return checked_record(read_record(path), ("preset",), ("vtune", "frequency"))


def plant_params(entry, record, elements, folder):
    """The comparison's plant: the settling child's band table, lag and
    pump, and the filter from its AC deck, as a plant file read back."""
    values = {name: None for name in Params.__dataclass_fields__}
    values.update(
        corner=entry["name"], vdd=float(entry["vdd"]), temperature=float(entry["temp"]),
        f_ref=F_REF, pump_error=record["pump_error"], pump_charge=record["pump_charge"],
        pump_level=record["preset"], pump_on_time=record["pump_on_time"],
        divider_delay=record["divider_delay"], lag_share=record["lag_share"],
        lag_tau=record["lag_tau"], bands={record["code"]: (record["vtune"], record["frequency"])},
        **elements)
    path = Path(folder) / f"plant_{entry['name']}.toml"
    header = [f"plant_{entry['name']}.toml    loop plant of the settling run, {entry['name']} corner",
              "",
              "Written by benches/loop.py from the settling run's record and one filter AC deck."]
    try:
        write(Params(**values), path, header)
        return load(path, plant=True)
    except ParamError as error:
        raise spice.SimulationError(f"plant file: {error}") from error


# A child reaped while the comparison runs would add its whole run to the
# comparison's core seconds, so children are reaped only outside it.
REAPING = threading.Lock()


def thread_core_seconds():
    """CPU seconds of the calling thread and of every process reaped so far."""
    thread = resource.getrusage(resource.RUSAGE_THREAD)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return thread.ru_utime + thread.ru_stime + children.ru_utime + children.ru_stime


def model_agreement(entry, record_path, plot_it=False, pump_part=None):
    """loop.model_error_pct: the model run from the settling run's own start
    on the settling run's plant, against that run's net phase error, with
    the bound on holding the zero and the wall and core seconds of the
    comparison's own deck and model run."""
    with REAPING:
        before, started = thread_core_seconds(), time.time()
        figures = compare(entry, record_path, plot_it, pump_part)
        figures["model_wall_s"] = round(time.time() - started)
        figures["model_core_s"] = round(thread_core_seconds() - before)
    return figures


def compare(entry, record_path, plot_it, pump_part):
    from benches import model as model_bench
    from model.loop import response_error_pct

    record = settle_record(record_path, pump_part)
    folder = spice.workdir("loop_model")
    with model_bench.runs_under(folder):
        elements = model_bench.measure_filter(entry, record["preset"], {})
    params = plant_params(entry, record, elements, folder)
    net, preset, code = record["net"], record["preset"], record["code"]
    response = model_bench.response(params, code, preset, net[0], net.size, N_INT, FRAC, levels=True)
    error = response_error_pct(response["net"], net)
    peak = float(np.max(np.abs(net)))
    excursion = float(np.max(np.abs(response["level"] - preset)))
    bound = 100.0 * ZERO_SLOPE_BOUND * excursion / peak
    log(f"model: {net.size} cycles from {net[0] * 1e12:.2f} ps at {preset:.6f} V on band {code}, "
        f"largest difference {error:.2f}% of the settling run's peak")
    log(f"model: the pump's output stays within {excursion * 1e3:.2f} mV of the preset, so a zero "
        f"moving at {ZERO_SLOPE_BOUND * 1e12:.0f} ps/V would move it by {bound:.3f}% of the peak at most")
    if plot_it:
        plot_agreement(entry, response["net"], net)
    return {"model_error_pct": error, "model_zero_hold_pct": bound}


def plot_agreement(entry, model_net, transistor_net):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shared = min(model_net.size, transistor_net.size)
    cycles = np.arange(shared)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.plot(cycles, transistor_net[:shared] * 1e12, ".-", markersize=2, linewidth=0.6,
              label="settling run (transistor PFD, pump and filter)")
    axis.plot(cycles, model_net[:shared] * 1e12, "-", linewidth=0.9, label="model")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("reference cycle after the loop closes")
    axis.set_ylabel("net phase error (ps)")
    axis.set_title(f"Response to a 50 ps phase step, {entry['name']}", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path = ROOT / "doc" / "plots" / f"model_agreement_{entry['name']}.png"
    figure.savefig(path, dpi=90)
    plt.close(figure)
    log(f"wrote {path}")


def child_run(name, command, on_line=None):
    """One run as a process of its own, its log passed on line by line and
    to on_line; returns (exit code, stdout, wall seconds, core seconds of the
    process and every simulation it waited for)."""
    import subprocess

    started = time.time()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    out = {}
    reader = threading.Thread(target=lambda: out.update(text=process.stdout.read()))
    reader.start()
    for line in process.stderr:
        log(f"{name}: {line.rstrip()}")
        if on_line is not None:
            on_line(line)
    reader.join()
    # the run's end, left unreaped until the comparison is not running
    os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
    wall = time.time() - started
    # wait4 rather than Popen.wait, for the resource use of this run alone
    with REAPING:
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, out.get("text", ""), wall, usage.ru_utime + usage.ru_stime


def shared_commands(entry, cycles, preset, swept, record, plot_it=False):
    """The two children's command lines, each given the shared band, preset
    and zero in full precision: (transistor run, settling run)."""
    python = [sys.executable, "-m"]
    # with the values joined to their options, since argparse takes a
    # negative number in exponent form for an option of its own
    zero, shift, vtune = (repr(float(value)) for value in (swept["zero"], swept["shift"], preset["vtune"]))
    transistor = python + ["benches.loop", "--corner", entry["name"], "--cycles", str(cycles), "--no-settle",
                           "--preset", str(preset["code"]), vtune, repr(float(preset["kvco"])),
                           f"--zero={zero}", f"--shift={shift}"]
    # the ten-cycle run draws no lock plot, which is the 40-cycle run's (make loop40)
    settling = python + ["benches.settle", "--corner", entry["name"], "--code", str(preset["code"]),
                         f"--preset={vtune}", f"--zero={zero}", "--record", str(record)]
    settling += ["--plot"] if plot_it else []
    return transistor, settling


def side_by_side(entry, cycles, plot_it, transistor_run=True):
    """Band preset and zero sweep here, then the transistor run and the
    settling run at once, or the settling run alone; returns (figures,
    exit code)."""
    from concurrent.futures import ThreadPoolExecutor

    # preset and zero, found once for both runs
    before = spice.core_seconds()
    started = time.time()
    preset = tuning_preset(entry)
    log(f"preset: band {preset['code']}, vtune {preset['vtune']:.6f} V, "
        f"K_vco {preset['kvco'] / 1e6:.2f} MHz/V")
    swept = pump.loop_zero_sweep(entry, preset["vtune"], "_loop")
    shared_wall, shared_core = time.time() - started, spice.core_seconds() - before
    log(f"detector zero {swept['zero'] * 1e12:.4f} ps with the output at {preset['vtune']:.6f} V; "
        f"preset and sweep took {shared_core:.0f} core seconds")

    record = spice.workdir("loop_settle_record") / "settle.json"
    transistor, settling = shared_commands(entry, cycles, preset, swept, record, plot_it)
    agreement, agreement_error = {}, None
    fit, fit_error = {}, None
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {"settle": pool.submit(child_run, "settling run", settling)}
        if transistor_run:
            runs["transistor"] = pool.submit(child_run, "transistor run", transistor)
        # the model's own deck takes the settling run's place beside the
        # transistor run, so no more than two simulations run at once
        done = {"settle": runs["settle"].result()}
        if done["settle"][0] == 0:
            try:
                fit = fit_figures(preset, fit_record(record))
                log(f"fit at the preset: {fit['fit_freq_ghz']:.7f} GHz and {fit['fit_kvco_mhz_per_v']:.3f} MHz/V, "
                    f"preset points {fit['points_freq_ghz']:.7f} GHz and {fit['points_kvco_mhz_per_v']:.3f} MHz/V "
                    f"at the run's step")
            except (spice.SimulationError, measure.MeasureError, ValueError) as error:
                fit_error = error
            try:
                agreement = model_agreement(entry, record, plot_it, pump_plant(entry, swept, preset["vtune"]))
            except (spice.SimulationError, measure.MeasureError, ValueError) as error:
                agreement_error = error
        if transistor_run:
            done["transistor"] = runs["transistor"].result()

    # with no figure printed, the agreement and fit rows fail on their own
    # and the runs' rows still stand
    figures, failed = dict(agreement, **fit), 0
    if agreement_error is not None or not agreement:
        log(f"model: no agreement figure ({agreement_error or 'the settling run failed'})")
    if fit_error is not None or not fit:
        log(f"no fit figure ({fit_error or 'the settling run failed'})")
    for name, (code_exit, text, wall, core) in done.items():
        try:
            printed = printed_figures(text)
        except spice.SimulationError as error:
            log(f"{name} run: {error}")
            printed = {}
        if code_exit != 0:
            log(f"{name} run exited {code_exit}")
            failed = 1
        figures.update({key: value for key, value in printed.items()
                        if key not in ("wall_time_s", "core_time_s")})
        figures[f"{name}_wall_s"] = round(wall)
        figures[f"{name}_core_s"] = round(core)
    figures["shared_wall_s"] = round(shared_wall)
    figures["shared_core_s"] = round(shared_core)
    return figures, failed


def argument_parser():
    parser = argparse.ArgumentParser(description="whole loop started in lock, and the settling run")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--no-settle", action="store_true", help="transistor run only, in this process")
    parser.add_argument("--agreement", action="store_true",
                        help="settling run and the model's comparison only, without the transistor run")
    parser.add_argument("--compare", default=None, metavar="RECORD",
                        help="the model's comparison alone, on a settling run's record")
    parser.add_argument("--preset", nargs=3, metavar=("CODE", "VTUNE", "KVCO"), default=None,
                        help="band code, vtune (V) and K_vco (Hz/V) from an earlier preset")
    parser.add_argument("--zero", type=float, default=None, metavar="SECONDS",
                        help="detector zero (s) swept at that preset")
    parser.add_argument("--shift", type=float, default=None, metavar="SECONDS",
                        help="source shift (s) of that sweep's calibrated edge")
    return parser


def handed_preset(args):
    """The preset and zero a transistor run was given, or None for each."""
    preset = zero = None
    if args.preset:
        preset = {"code": int(args.preset[0]), "vtune": float(args.preset[1]), "kvco": float(args.preset[2])}
    if args.zero is not None or args.shift is not None:
        if preset is None or args.zero is None or args.shift is None:
            raise spice.SimulationError("a zero is given with its shift and the preset it was swept at")
        zero = (args.zero, args.shift)
    return preset, zero


def main():
    # the model bench is this script's second bench
    if "--model" in sys.argv[1:]:
        from benches import model as model_bench
        return model_bench.main([arg for arg in sys.argv[1:] if arg != "--model"])

    args = argument_parser().parse_args()
    started = time.time()
    entry = spice.corner(args.corner)

    # taken off the environment, so the runs started below plot only as told
    import os
    plot_it = args.plot or os.environ.pop("ECHOLOCK_PLOTS", "") == "1"

    if args.no_settle:
        preset, zero = handed_preset(args)
        figures, _ = held_in_lock(entry, args.cycles, plot_it, preset, zero)
        failed = 1 if figures["moduli_mismatches"] else 0
    elif args.compare:
        figures, failed = model_agreement(entry, args.compare, plot_it), 0
    elif args.agreement:
        figures, failed = side_by_side(entry, args.cycles, plot_it, transistor_run=False)
        if "model_error_pct" not in figures:
            failed = 1
    else:
        figures, failed = side_by_side(entry, args.cycles, plot_it)
        if "moduli_mismatches" not in figures or figures["moduli_mismatches"]:
            failed = 1
    spice.report(figures)
    print(f"wall_time_s = {time.time() - started:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")
    return failed


if __name__ == "__main__":
    sys.exit(main())
