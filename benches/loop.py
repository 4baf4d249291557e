# ============================================================================
# loop.py    whole loop on transistors, held near lock
# ============================================================================

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import measure, pump, spice
from model.mash111 import mash111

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
STEP       = 50e-12                 # reference placed this late against its lock position
REF_EDGE   = 100e-12
CYCLES     = {"typ": 40}            # 10 elsewhere, started in lock
SIGN_FLOOR = 5e-12                  # cycles with smaller phase error are not judged
CHARGE_OPENS = 2e-9                 # a cycle's charge from this far before its edge, so a late turn-off stays in it
STEPS      = 50                     # time steps a carrier cycle
PROBE      = 2e-9                   # single reference pulse that times the source's crossing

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
RELEASE    = 6e-9                   # preset, MMD and modulator released after the kick
AMPLITUDE_SETTLE = 4e-9             # free-running rate measured from this long after the kick

# Nodes left free in the run session's operating point: the coil joins the
# tank nodes at DC, and the core's emitters follow them.
FREE_NODES = ("xip.tank_p", "xip.tank_n", "xip.out_p", "xip.out_n", "xip.xcoil.", "xip.xcore.")

# IP inputs held low through every session: no standby, bus idle
IDLE_INPUTS = ("standby", "paddr", "psel", "penable", "pwrite", "pwdata")

BLOCKS = ("bias", "tank", "divider", "pump")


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


def reference(entry, delay=None):
    """125 MHz reference from a 50 ohm source with 100 ps edges.

    One probe pulse at PROBE times the crossing after its source edge. The
    running clock, in series with it, starts at delay once the pre-run has
    placed it; without a delay it stays low."""
    vddl = entry["vddl"]
    high = T_REF / 2 - REF_EDGE
    clock = (f"pulse(0 {vddl} {delay:.9g} {REF_EDGE:.3g} {REF_EDGE:.3g} {high:.6g} {T_REF:.9g})"
             if delay is not None else "0")
    return f"""* reference
Vprobe ref_source ref_clock pulse(0 {vddl} {PROBE:.6g} {REF_EDGE:.3g} {REF_EDGE:.3g} {high:.6g} 1)
Vref ref_clock 0 {clock}
Rref ref_source ref 50
"""


def behavioural_tank(f0, kvco, v0):
    return f"""* behavioural oscillator
.include {BEHAVIOURAL / 'vco_beh.sp'}
Xvco vtune out_p out_n vdd vss vco_beh f0={f0:.6g} kvco={kvco:.6g} v0={v0:.6g}
Etank_p tank_p vss out_p vss 1
Etank_n tank_n vss out_n vss 1
"""


def behavioural_divider(image, entry):
    vddl = entry["vddl"]
    return f"""* behavioural divider chain and modulator
Adiv_in [out_p] [vco_d] div_adc
.model div_adc adc_bridge in_low=1.55 in_high=1.55 rise_delay=1p fall_delay=1p
Arst_in [rst_n] [rst_d] rst_adc
.model rst_adc adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=1p fall_delay=1p
Adiv [rst_d vco_d] [div_d p3_d p2_d p1_d p0_d] div_logic
.model div_logic d_cosim simulation="ivlng" sim_args=["{image}" "+nint={N_INT}" "+frac={FRAC}"] delay=100p
Adiv_out [div_d p3_d p2_d p1_d p0_d] [div_raw p_raw3 p_raw2 p_raw1 p_raw0] div_dac
.model div_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} t_rise=50p t_fall=50p
Xdiv_buf div_clk div_raw vddl vss sg13g2_buf_2
Vrst rst_n 0 {vddl}
"""


def behavioural_pump():
    return f"""* behavioural pump and filter
.include {BEHAVIOURAL / 'pump_beh.sp'}
.include {BEHAVIOURAL / 'filter_beh.sp'}
Xpfd ref div_clk pfd_en up dn vddl vss pfd
Xcp up dn cp_out vddl vss pump_beh
Vicp cp_out lf_in 0
Xlf lf_in vtune vss filter_beh
"""


def compile_behavioural(folder):
    image = Path(folder) / "divider_beh.vvp"
    command = ["iverilog", "-g2012", "-s", "divider_beh", "-o", str(image),
               str(BEHAVIOURAL / "divider_beh.sv"), str(ROOT / "rtl" / "mash111.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        raise spice.SimulationError(f"iverilog failed: {done.stdout}{done.stderr}")
    return image


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pfd_enable(entry, placed):
    if placed is None:
        return "Vpfd_en pfd_en 0 0"
    at, vddl = placed["enable_at"], entry["vddl"]
    return f"Vpfd_en pfd_en 0 pwl(0 0 {at:.9g} 0 {at + 100e-12:.9g} {vddl})"


def deck(entry, plan, control, placed=None):
    """Behavioural loop deck, started at amplitude with the filter preset."""
    pieces = [f"* echolock loop ({entry['name']})", spice.header(entry), spice.cells(plan["cells"]),
              supplies(entry), reference(entry, placed and placed["ref_delay"]),
              pfd_enable(entry, placed)]
    pieces += plan["lines"]
    ics = " ".join(f"v({node})={plan['vtune']:.6g}" for node in plan["tune_nodes"])
    pieces.append(f"""
.ic {ics}
.option method=trap
.control
{control}
.endc
.end
""")
    return "\n".join(pieces)


COLUMNS = ["tank", "div", "ref", "icp", "p3", "p2", "p1", "p0", "ivdd", "ivddl", "vtune"]
WAVES   = ["v(tank_p,tank_n)", "v(div_clk)", "v(ref)", "i(Vicp)", "v(p_raw3)", "v(p_raw2)",
           "v(p_raw1)", "v(p_raw0)", "i(Vvdd)", "i(Vvddl)", "v(vtune)"]

# The same columns in the transistor decks, inside Xip and its logic stand-in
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
# Plans: which blocks are behavioural
# ----------------------------------------------------------------------------

def tuning_preset(entry):
    """Band code and vtune for the target, from the oscillator with its real
    loads and bias; returns (code, vtune, K_vco in Hz/V)."""
    from benches import vco

    # the tank that trap shows at the target at the run's step
    target = measure.trap_unwarp(F_TARGET, 1 / (STEPS * F_TARGET))
    code = vco.code_for(entry, target / 1e9)
    low, high = 0.8, entry["vdd"] - 0.8
    for attempt in range(4):
        points = [(code, low), (code, high)]
        result = vco.simulate(entry, points, loads="blocks", bias="track")
        f_low, f_high = (result[point].frequency for point in points)
        log(f"code {code}: {f_low / 1e9:.4f} GHz at {low} V, {f_high / 1e9:.4f} GHz at {high:.3f} V")
        gain = (f_high - f_low) / (high - low)
        vtune = low + (target - f_low) / gain
        if low <= vtune <= high:
            return code, vtune, gain
        # more bank capacitance lowers the frequency
        lower = (target < min(f_low, f_high))
        code = code + 1 if lower else code - 1
        if not 0 <= code < vco.CODES:
            break
    raise spice.SimulationError(f"no band code reaches {F_TARGET / 1e9:.4f} GHz inside the vtune window")


def transistor_plan(entry, folder):
    from benches import cosim, vco

    code, vtune, gain = tuning_preset(entry)
    vvp = cosim.build(Path(folder))
    log(f"K_vco {gain / 1e6:.1f} MHz/V")
    log("stand-in logic: echolock_ctrl is ideal sources for the settings, release times and vmid, with mash111 in d_cosim")
    return {
        "cells": spice.LEAF_CELLS,
        "latency": 1,
        "gain_sign": 1 if gain > 0 else -1,
        "kvco": gain,
        "zero": None,                   # from the pump bench's sweep, beside the run
        "vtune": vtune,
        "code": code,
        "trim": vco.DEFAULT_TRIM,
        "image": vvp,
        "cosim": True,
        "sessions": True,
        "start": KICK_AT + AMPLITUDE_SETTLE,
        "release": RELEASE,
        "waves": IP_WAVES,
        "saved": ["xip.tank_p", "xip.tank_n"] + IP_WAVES[1:],
        "div": "xip.div_clk",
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
    modulator. The bus, lock, fault, standby, amp_ok and vtune_hi/lo pins are
    left open, because no logic reads or drives them yet."""
    from benches import cosim

    pins = instance_pins(text, "Xctrl")
    ties = {"bias_en": "vdd", "vco_en": "vdd", "div_en": "vdd", "buf_en": "vdd",
            "cp_en": "vdd", "boost": "vss"}
    for bit in range(5):
        ties[f"b{bit}"] = "vdd" if (plan["code"] >> bit) & 1 else "vss"
    for bit in range(3):
        ties[f"trim{bit}"] = "vdd" if (plan["trim"] >> bit) & 1 else "vss"
    missing = [pin for pin in list(ties) + ["pfd_en", "preset", "vmid", "mmd_rst", "rst_n",
                                            "div_clk", "p3", "p2", "p1", "p0"] if pin not in pins]
    if missing:
        raise spice.SimulationError(f"echolock_ctrl has no pin {', '.join(missing)}")
    lines = [f".subckt echolock_ctrl {' '.join(pins)}", "* fixed settings"]
    lines += [f"Vtie_{pin} {pin} {supply} 0" for pin, supply in ties.items()]
    lines += ["* release times", *timing,
              "Rmmd_rst mmd_rst_source mmd_rst 1k",
              "Rpreset preset_source preset 1k",
              cosim.mash_lines(plan["image"], "div_clk", "rst_n", ["p3", "p2", "p1", "p0"],
                               N_INT, FRAC),
              ".ends echolock_ctrl"]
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
    PFD off, reference low and the filter preset to vmid, for SETTLE."""
    vdd = entry["vdd"]
    text = TOP.read_text()
    timing = [
        "Vpfd_en pfd_en 0 0",
        f"Vmmd_rst mmd_rst_source 0 pwl(0 0 {RAMP:.6g} {vdd})",
        f"Vvmid vmid 0 pwl(0 0 {RAMP:.6g} {plan['vtune']:.5f})",
        f"Vpreset preset_source 0 pwl(0 0 {RAMP:.6g} {vdd})",
    ]
    pieces = [f"* echolock loop power-up ({entry['name']})", spice.header(entry),
              top_netlist(plan), logic_standin(entry, plan, text, timing), supplies(entry, RAMP)]
    # A running reference would cut the long step at every edge.
    pieces += [
        "* reference held low",
        "Vref ref_source 0 0",
        "Rref ref_source ref 50",
        "Vrst rst_source 0 0",
    ]
    pieces += ip_lines(text)
    # Only the last few points are kept: they are the run session's start.
    pieces.append(f"""
.option method=gear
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


def run_deck(entry, plan, state, control, placed=None):
    """The oscillating part from the power-up's end state: kick, then the
    preset, MMD and modulator released at RELEASE."""
    vdd, vddl = entry["vdd"], entry["vddl"]
    edge = 100e-12
    release = plan["release"]
    kick = KICK / 80e-12
    text = TOP.read_text()
    timing = [
        pfd_enable(entry, placed),
        f"Vmmd_rst mmd_rst_source 0 pwl(0 {vdd} {release + 1e-9:.6g} {vdd} {release + 1e-9 + edge:.6g} 0)",
        f"Vvmid vmid 0 {plan['vtune']:.5f}",
        f"Vpreset preset_source 0 pwl(0 {vdd} {release:.6g} {vdd} {release + edge:.6g} 0)",
    ]
    pieces = [f"* echolock loop run ({entry['name']})", spice.header(entry),
              top_netlist(plan), logic_standin(entry, plan, text, timing), supplies(entry),
              reference(entry, placed and placed["ref_delay"])]
    pieces += [
        # one charge of about qmax puts the tank at its peak with no coil current
        f"Ikick xip.tank_p xip.tank_n pwl(0 0 {KICK_AT:.6g} 0 {KICK_AT + 10e-12:.6g} {kick:.4g}"
        f" {KICK_AT + 90e-12:.6g} {kick:.4g} {KICK_AT + 100e-12:.6g} 0)",
        f"Vrst rst_source 0 pwl(0 0 {release + 1.5e-9:.6g} 0 {release + 1.5e-9 + edge:.6g} {vddl})",
    ]
    pieces += ip_lines(text)
    held = {node: value for node, value in state.items()
            if not node.startswith(FREE_NODES) and node not in ("vdd", "vddl", "vss")}
    ics = [f"v({node})={value:.6g}" for node, value in sorted(held.items())]
    pieces += [".ic " + " ".join(ics[k:k + 8]) for k in range(0, len(ics), 8)]
    # reltol at ngspice's default: the step is fixed, and 1e-4 multiplies
    # the Newton iterations of the whole loop
    pieces.append(f"""
.option method=trap reltol=1e-3
.control
{control}
.endc
.end
""")
    return "\n".join(pieces)


def power_up(entry, plan, name):
    folder = simulate(entry, plan, power_deck(entry, plan), name)
    return end_state(folder)


def plan_for(entry, folder, behavioural):
    """Deck lines, initial conditions, modulus latency and tuning gain sign."""
    if not behavioural:
        return transistor_plan(entry, folder)
    if set(behavioural) != set(BLOCKS):
        raise spice.SimulationError("mixed plans are added block by block; only the "
                                    "all-behavioural plan and the transistor plan exist")
    image = compile_behavioural(folder)
    kvco = 65e6
    # the harmonic oscillator is pre-warped to run at the target under trap
    # at the run's fixed step
    lines = [
        behavioural_tank(measure.trap_unwarp(F_TARGET, 1 / (STEPS * F_TARGET)), kvco, 1.2),
        behavioural_divider(image, entry).replace(
            f"Vrst rst_n 0 {entry['vddl']}",
            f"Vrst rst_n 0 pwl(0 0 0.5n 0 0.6n {entry['vddl']})"),
        behavioural_pump(),
    ]
    return {
        "lines": lines,
        "cells": ["pfd"],
        "tune_nodes": ["vtune", "lf_in", "xlf.mid"],
        "latency": 1,
        "gain_sign": 1,
        "kvco": kvco,
        "zero": 0.0,
        "vtune": 1.2,
        "release": 0.5e-9,
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A 40-cycle transistor run takes about an hour on one core and more beside
# other runs; this time-out only stops a run that has hung.
RUN_TIMEOUT = 4 * 3600


def simulate(entry, plan, text, name):
    folder, log_text = spice.run(text, name, timeout=RUN_TIMEOUT)
    if plan.get("cosim"):
        from benches import cosim
        cosim.check_log(log_text, N_INT, FRAC)
    return folder

def placement(entry, plan, twin, centre, close, cycles):
    """Control lines of the pre-run, which places the reference.

    The pre-run ends once the first governed divider edges are known. It
    prints the reference delay that puts the reference STEP after its lock
    position, where the divider edge lags the reference by the detector's
    zero, the PFD enable half a period before divider edge close, and the
    end of the main run. The main run repeats the pre-run exactly up to its
    end, so the divider edges it measured hold there too."""
    vddl, latency = entry["vddl"], plan["latency"]
    release = plan["release"]
    div = plan.get("div", "div_clk")
    index = np.arange(close + 1)
    q = measure.quantisation(twin, N_MEAN, T_REF / N_MEAN, latency, index, centre)
    first, second = index[np.isfinite(q)][:2]
    stop = release + 1e-9 + (second + 1.5) * T_REF
    step = 1 / (STEPS * F_TARGET)
    level = vddl / 2
    # lock puts the divider edge the detector's zero after the reference
    late = STEP - plan["zero"]
    return f"""save v(ref) v({div})
tran {step:.4g} {stop:.6g} 0 {step:.4g}
meas tran ref_cross when v(ref)={level:.6g} rise=1
meas tran div_first when v({div})={level:.6g} rise={first + 1} td={release:.6g}
meas tran div_second when v({div})={level:.6g} rise={second + 1} td={release:.6g}
let ref_offset = ref_cross - {PROBE:.6g}
let origin = (div_first - {q[first]:.9g} - {first * T_REF:.9g} + div_second - {q[second]:.9g} - {second * T_REF:.9g}) / 2
let ref_index = ceil(({stop:.9g} - origin - {late:.9g} + ref_offset) / {T_REF:.9g})
let ref_delay = origin + ref_index * {T_REF:.9g} + {late:.9g} - ref_offset
let enable_at = origin + {close * T_REF - T_REF / 2:.9g}
let run_end = enable_at + {(cycles + 1) * T_REF:.9g}
print ref_offset origin ref_index ref_delay enable_at run_end"""


def main_control(plan, placed):
    step = 1 / (STEPS * F_TARGET)
    waves = " ".join(plan.get("waves", WAVES))
    saved = " ".join(plan.get("saved", ["tank_p", "tank_n"] + WAVES[1:]))
    return f"""save {saved}
tran {step:.4g} {placed["run_end"]:.9g} 0 {step:.4g}
wrdata waves.txt {waves}"""


def closing_edge(moduli, latency, centre, earliest, window=64):
    """Divider edge at which to enable the PFD.

    From that edge on, the pump integrates the modulator's quantisation. The
    edge is chosen after the modulator's start-up where the integrated
    quantisation equals its mean over the following cycles, so the loop
    starts in its fractional steady state and sees only the planted step."""
    index = np.arange(latency, moduli.size)
    q = measure.quantisation(moduli, N_MEAN, 1.0, latency, index, centre)
    integral = np.cumsum(q)
    best, choice = None, None
    for edge in range(max(earliest, latency + 3), latency + 16):
        position = edge - latency
        offset = abs(integral[position - 1] - np.mean(integral[position:position + window]))
        if best is None or offset < best - 1e-9:
            best, choice = offset, edge
    return choice, best


def plot(wave, ref, net, enable_at, tag, entry):
    """Lock transient: phase error net of quantisation, and vtune."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    kind = "behavioural blocks" if tag == "beh" else "transistors"
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot((ref - enable_at) * 1e9, net * 1e12, "o-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(f"Lock transient from a 50 ps step, {kind}, {entry['name']}")
    inside = wave["time"] >= enable_at
    lower.plot((wave["time"][inside] - enable_at) * 1e9, wave["vtune"][inside], linewidth=0.6)
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("time after the loop closes (ns)")
    figure.tight_layout()
    path = ROOT / "doc" / "plots" / f"lock_{tag}_{entry['name']}.png"
    figure.savefig(path, dpi=90)
    log(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="whole loop held near lock")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--cycles", type=int, default=None)
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to run behavioural: " + ",".join(BLOCKS))
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--prerun-only", action="store_true",
                        help="stop after the pre-run and print the reference placement")
    args = parser.parse_args()
    started = time.time()
    entry = spice.corner(args.corner)
    cycles = args.cycles or CYCLES.get(entry["name"], 10)
    behavioural = [block for block in args.behavioural.split(",") if block]
    tag = "beh" if behavioural else "tr"

    scratch = spice.workdir(f"loop_{tag}_image")
    twin = mash111(FRAC, N_INT, 4 * cycles + 16)
    centre = measure.mean_excess(mash111(FRAC, N_INT, 1 << 16), N_MEAN)
    with ThreadPoolExecutor(max_workers=1) as pool:
        # the detector zero comes from the pump bench's sweep, beside the preset
        zero = None if behavioural else pool.submit(pump.zero_offset_ps, entry)
        plan = plan_for(entry, scratch, behavioural)
        if plan.get("sessions"):
            state = power_up(entry, plan, f"loop_{tag}_power")
        if zero is not None:
            plan["zero"] = zero.result() * 1e-12
    log(f"detector zero {plan['zero'] * 1e12:.2f} ps")

    def write(control, placed=None):
        if plan.get("sessions"):
            return run_deck(entry, plan, state, control, placed)
        return deck(entry, plan, control, placed)

    close, residue = closing_edge(twin, plan["latency"], centre, plan["latency"])
    log(f"PFD enabled before divider edge {close}, integrated quantisation {residue:.3f} input cycles off its mean")
    folder = simulate(entry, plan, write(placement(entry, plan, twin, centre, close, cycles)),
                      f"loop_{tag}_pre")
    placed = spice.measures((folder / "ngspice.log").read_text())
    missing = [name for name in ("ref_delay", "enable_at", "ref_offset", "run_end") if name not in placed]
    if missing:
        raise spice.SimulationError(f"the pre-run did not place the reference: no {', '.join(missing)}")
    log(f"reference placed at {placed['ref_delay'] * 1e9:.4f} ns, crossing offset "
        f"{placed['ref_offset'] * 1e12:.2f} ps, PFD enabled at {placed['enable_at'] * 1e9:.4f} ns")
    if args.prerun_only:
        for name in ("ref_offset", "origin", "ref_index", "ref_delay", "enable_at", "run_end"):
            if name not in placed:
                raise spice.SimulationError(f"the pre-run printed no {name}")
            print(f"{name} = {placed[name]:.12g}")
        print(f"wall_time_s = {time.time() - started:.0f}")
        print(f"core_time_s = {spice.core_seconds():.0f}")
        return 0
    folder = simulate(entry, plan, write(main_control(plan, placed), placed), f"loop_{tag}_main")
    enable_at = placed["enable_at"]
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
    if ref_paired.size < cycles - 1:
        raise spice.SimulationError("reference edges without a divider edge")
    counts, periods = measure.count_errors(found["osc"], found["div"], twin[:found["div"].size],
                                           plan["latency"])
    charge = measure.cycle_charge(wave["time"], wave["icp"], ref_paired, T_REF, CHARGE_OPENS)
    signs, judged = measure.sign_errors(charge, raw - plan["zero"], plan["gain_sign"], SIGN_FLOOR)
    # where the run's own charges balance, against the pump bench's zero
    slope, offset = np.polyfit(raw, charge, 1)
    charge_zero = -offset / slope
    for k in np.nonzero((np.abs(raw - plan["zero"]) >= SIGN_FLOOR)
                        & (np.sign(charge) != plan["gain_sign"] * np.sign(raw - plan["zero"])))[0]:
        log(f"wrong sign at cycle {k}: raw error {raw[k] * 1e12:.1f} ps, charge {charge[k] * 1e15:.2f} fC")

    # free-running rate between the release and the first PFD action
    settled = plan.get("start", 0.0) + 4e-9
    error_ppm = (measure.mean_frequency(found["osc"], settled, enable_at) / F_TARGET - 1) * 1e6

    # last 16 cycles: frequency and power; last 8: phase
    window = (ref[-min(17, ref.size)], ref[-1])
    frequency = measure.mean_frequency(found["osc"], *window)
    inside = (wave["time"] >= window[0]) & (wave["time"] <= window[1])
    power = -np.mean(wave["ivdd"][inside]) * entry["vdd"] - np.mean(wave["ivddl"][inside]) * entry["vddl"]

    print(f"start_phase_error_ps = {net[0] * 1e12:.2f}")
    print(f"start_freq_error_ppm = {error_ppm:.1f}")
    print(f"hold_freq_error_ppm = {abs(frequency / F_TARGET - 1) * 1e6:.1f}")
    print(f"hold_phase_error_ps = {abs(np.mean(net[-8:])) * 1e12:.2f}")
    print(f"count_errors = {counts}")
    print(f"counted_periods = {periods}")
    print(f"sign_errors = {signs}")
    print(f"judged_cycles = {judged}")
    print(f"moduli_mismatches = {mismatches}")
    print(f"charge_zero_ps = {charge_zero * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"wall_time_s = {time.time() - started:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")
    log("net phase error (ps): " + " ".join(f"{value * 1e12:.1f}" for value in net))
    if args.plot:
        plot(wave, ref_paired, net, enable_at, tag, entry)
    failed = mismatches != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
