# ============================================================================
# vco.py    oscillator tuning, gain, swing, stress and restart bench
# ============================================================================

import argparse
import csv
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import measure, spice

# ----------------------------------------------------------------------------
# Tank constants
# ----------------------------------------------------------------------------

CODES = 32
DEFAULT_TRIM = 3                 # ISF optimum: codes 1 to 3 tie on Gamma_rms, 3 keeps the slow swing
CORE_NX = 5                      # emitter units of each core transistor
COIL_L = 0.6e-9                  # differential inductance of coil_pi
COIL_R_HALF = 0.9274             # series resistance of each half winding
SETTLE_CYCLES = 6                # 6 and 10 read within 70 ppm of 100 steps a cycle (doc/notes/tank.md)
MEASURE_CYCLES = 10
STEPS_PER_CYCLE = 30             # longest step; 25 failed to start a fast band
CURVE_POINTS = 7
CURVE_TARGETS = (4.8e9, 4.92e9, 5.04e9)   # bands with seven vtune points, nearest at vdd/2
BAND_LOW, BAND_HIGH = 4.8e9, 5.04e9
DEFAULT_LOADS = "blocks"
DEFAULT_BIAS = "track"

# Steady differential peak at 4.92 GHz and the default trim, used only to
# place the starting state. It grows with frequency because the coil
# resistance is fixed.
AMPLITUDE_GUESS = {"typ": 0.56, "slow": 0.50, "fast": 0.62}
AMPLITUDE_SLOPE = 2.5

# Frequency guess for step size and start state, f = F_TOP / sqrt(1 + code * C_STEP + var),
# fitted to both ends of the range at each corner
F_TOP = 5.40e9
C_STEP = {"typ": 0.0142, "slow": 0.0147, "fast": 0.0134}
C_VARACTOR = 0.046
CORNER_SHIFT = {"typ": 1.0, "slow": 0.958, "fast": 1.045}

# Frequency response to a vtune step, from its own operating point
STEP_SOURCE_OHM = 100
STEP_EDGE = 50e-12
STEP_AFTER = 52.5e-9
STEP_WINDOWS = {"2ns": (1.5e-9, 2.5e-9), "50ns": (47.5e-9, 52.5e-9)}
STEP_LOG_TIMES = (1e-9, 5e-9, 15e-9, 25e-9, 35e-9)

# Restart from enable
ENABLE_AT = 2e-9
ENABLE_EDGE = 100e-12
ENABLE_SOURCE_OHM = 1e3
SEED_CHARGE = 0.1e-15            # about 60 uV across the tank, near its own kT/C noise
RESTART_WINDOW = 400e-9
RESTART_STEPS_PER_CYCLE = 50

# Base path
BASE_TEST_CURRENT = 10e-6

# Nodes read back for stress: (collector, base, emitter) of every npn, core pair first
NPN = [
    ("tank_p", "xcore.base_p", "xcore.emit"),
    ("tank_n", "xcore.base_n", "xcore.emit"),
    ("vdd", "xcore.tap_p", "out_p"),
    ("vdd", "xcore.tap_n", "out_n"),
    ("vdd", "xdet.dp", "xdet.peak"),
    ("vdd", "xdet.dn", "xdet.peak"),
    ("vdd", "xdet.rbase", "xdet.ref"),
]

# Terminals (d, g, s, b) of the thin-oxide devices
LV_MOS = [
    ("xdet.lvl_b", "xdet.lvl", "vddl", "vddl"),
    ("xdet.lvl_b", "xdet.lvl", "vss", "vss"),
    ("amp_ok", "xdet.lvl_b", "vddl", "vddl"),
    ("amp_ok", "xdet.lvl_b", "vss", "vss"),
]

# Terminals of the thick-oxide devices that carry the tank swing
HV_MOS = [
    ("xbank.x4", "vdd", "xbank.y4", "vss"),
    ("xbank.x0", "vdd", "xbank.y0", "vss"),
    ("xvar.well_p1", "vtune", "xvar.well_p1", "xvar.well_p1"),
    ("xvar.well_p4", "vtune", "xvar.well_p4", "xvar.well_p4"),
    ("xcore.emit", "ib_vco", "xcore.src", "vss"),
]


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def tank_lines(code, trim=None, loads="stand-in", enable="vdd"):
    """SPICE lines for coil, core, bank, varactor and detector at one band code."""
    trim = DEFAULT_TRIM if trim is None else trim
    band = " ".join("vdd" if bit else "vss" for bit in bits(code, 5))
    trims = " ".join("vdd" if bit else "vss" for bit in bits(trim, 3))
    lines = [
        "Vsense_ct vdd ct 0",
        "Xcoil  tank_p tank_n ct vss coil_pi",
        f"Xcore  tank_p tank_n out_p out_n {enable} {trims} ib_vco vdd vss vco_core",
        f"Xbank  tank_p tank_n {band} vdd vss cap_bank",
        "Xvar   tank_p tank_n vtune vdd vss varactor",
        "Xdet   tank_p tank_n amp_ok ib_amp vdd vddl vss amp_detect",
        "Cw_tank_p tank_p vss 10f",
        "Cw_tank_n tank_n vss 10f",
        "Cw_amp_ok amp_ok vss 5f",
    ]
    if loads == "stand-in":
        # Estimated input of div2_quad and out_buffer on each tap
        for side in ("p", "n"):
            lines += [
                f"Cload_tap_{side} out_{side} vss 30f",
                f"Rload_tap_{side} out_{side} load_{side} 1.5k",
                f"Cload_block_{side} load_{side} vss 10p",
            ]
    elif loads == "blocks":
        lines += [
            "Xdiv2 out_p out_n clk_i_p clk_i_n clk_q_p clk_q_n vdd ib_div2 vdd vss div2_quad",
            "Xbuf  out_p out_n clk_p clk_n vdd ib_buf vdd vss out_buffer",
        ]
        lines += [f"Cload_{name} {name} vss {value}" for name, value in (
            ("clk_p", "200f"), ("clk_n", "200f"), ("clk_i_p", "100f"),
            ("clk_i_n", "100f"), ("clk_q_p", "100f"), ("clk_q_n", "100f"))]
    else:
        raise ValueError(f"unknown loads {loads!r}")
    return "\n".join(lines) + "\n"


def bias_lines(source="bench", loads="stand-in"):
    """Bias currents into ib_vco and ib_amp, from bench sources or bias_track."""
    users = ["vco", "amp"] + (["div2", "buf"] if loads == "blocks" else [])
    if source == "bench":
        return "\n".join(f"Iref_{name} vdd ib_{name} 50u" for name in users) + "\n"
    if source == "track":
        taps = {"vco": "ib_vco", "amp": "ib_amp", "div2": "ib_div2", "buf": "ib_buf"}
        outputs = ["it_vco", "it_amp", "it_div2", "it_d23a", "it_d23b", "it_d23c",
                   "it_d23d", "it_rta", "it_rtb", "it_rtc", "it_rtd", "it_c2c",
                   "it_cp", "it_mon", "it_buf", "it_sel", "it_smp", "it_win"]
        nets = []
        for name in outputs:
            user = name[3:]
            nets.append(taps[user] if user in taps and user in users else f"spare_{name}")
        lines = ["Xbeta vdd ib_track vdd vss bias_beta",
                 f"Xtrack vdd ib_track {' '.join(nets)} vdd vss bias_track"]
        # Unused outputs land in a diode so the tracking loop sees its normal load
        for net in nets:
            if net.startswith("spare_"):
                lines.append(f"XMspare_{net[6:]} {net} {net} vss vss sg13_hv_nmos w=20u l=1u ng=2")
        return "\n".join(lines) + "\n"
    raise ValueError(f"unknown bias source {source!r}")


def _frequency_guess(entry, code, vtune):
    share = min(max((vtune - 0.5) / max(entry["vdd"] - 1.0, 0.1), 0.0), 1.0)
    shift = CORNER_SHIFT.get(entry["name"], 1.0)
    step = C_STEP.get(entry["name"], C_STEP["typ"])
    return shift * F_TOP / math.sqrt(1.0 + code * step + C_VARACTOR * (1.0 - share))


def start_current(entry, code, vtune):
    """Peak winding current of the running tank, from the guessed frequency and swing."""
    guess = _frequency_guess(entry, code, vtune)
    amplitude = AMPLITUDE_GUESS.get(entry["name"], 0.58) * (guess / 4.92e9) ** AMPLITUDE_SLOPE
    return amplitude / (2 * math.pi * guess * COIL_L)


def initial_conditions(entry, code, vtune):
    """.ic lines that start the tank at its zero crossing with the coil at peak current."""
    if isinstance(entry, str):
        entry = spice.corner(entry)
    # Held at DC the coil is its series resistance, so this offset sets the
    # winding current; every capacitor starts at its balanced value.
    offset = start_current(entry, code, vtune) * COIL_R_HALF
    vdd = entry["vdd"]
    return f".ic v(tank_p)={vdd + offset:.6f} v(tank_n)={vdd - offset:.6f}\n"


def _supplies(vtune):
    return [
        "Vdd  vdd  0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Vss  vss  0 0",
        f"Vtune_source vtune_drive 0 {vtune:.4f}",
        "Rfilter_r3 vtune_drive vtune 10k",
        "Cfilter_c3 vtune vss 0.2p",
    ]


def _cells(loads, bias):
    return spice.cells(["vco_core", "cap_bank", "varactor", "amp_detect"]
                       + (["div2_quad", "out_buffer"] if loads == "blocks" else [])
                       + (["bias_beta", "bias_track"] if bias == "track" else []))


def _probes():
    nodes = ["tank_p", "tank_n", "out_p", "out_n", "amp_ok", "i(vsense_ct)", "ib_vco", "ib_amp"]
    extra = {node for device in NPN + LV_MOS + HV_MOS for node in device}
    extra -= set(nodes)
    nodes += sorted(extra)
    nodes += ["@q.xcore.xqp.qnpn13g2[ic]", "@q.xcore.xqn.qnpn13g2[ic]"]
    return nodes


def _vectors(nodes):
    return " ".join(node if node.startswith(("i(", "@")) else f"v({node})" for node in nodes)


def band_deck(entry, code, vtunes, trim=None, loads=DEFAULT_LOADS, bias=DEFAULT_BIAS,
              cycles=MEASURE_CYCLES, settle=SETTLE_CYCLES, per_cycle=STEPS_PER_CYCLE):
    """One ngspice session that runs every vtune point of a band in turn.

    Each point gets its own operating point, so the varactor wells start
    settled. A current into the tank, ramped off over the first step, sets
    the coil at its peak current, which starts the tank at amplitude."""
    nodes = _probes()
    saves = _vectors(nodes)
    control = [".control", f"save {saves}"]
    for index, vtune in enumerate(vtunes):
        frequency = _frequency_guess(entry, code, vtune)
        step = point_step(entry, code, vtune, per_cycle)
        # Two spare cycles and 3% of margin on the guess
        stop = (settle + cycles + 2) / (0.97 * frequency)
        control += [
            f"alter vtune_source dc = {vtune:.4f}",
            f"alter vstart_level dc = {start_current(entry, code, vtune):.6e}",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"wrdata waves_{index}.txt {saves}",
            "destroy all",
            "reset",
        ]
    first_step = point_step(entry, code, vtunes[0], per_cycle)
    text = "\n".join([
        f"* vco band {code}, vtune {' '.join(f'{v:.3f}' for v in vtunes)}",
        spice.header(entry),
        _cells(loads, bias),
        *_supplies(vtunes[0]),
        tank_lines(code, trim, loads),
        bias_lines(bias, loads),
        "* start current, off after the first step",
        "Vstart_level start_level 0 0",
        f"Bstart tank_n tank_p I = v(start_level) * max(0, 1 - time / {first_step / 4:.4e})",
        ".option method=trap",
        *control,
        ".endc",
        ".end",
        "",
    ])
    return text, nodes


def point_step(entry, code, vtune, per_cycle=STEPS_PER_CYCLE):
    return 1.0 / (_frequency_guess(entry, code, vtune) * per_cycle)


def restart_deck(entry, code, vtune, trim=None, loads=DEFAULT_LOADS, bias=DEFAULT_BIAS):
    """Tank idle with the bias running, then en rises and the run stops at amp_ok."""
    frequency = _frequency_guess(entry, code, vtune)
    step = 1.0 / (frequency * RESTART_STEPS_PER_CYCLE)
    vdd = entry["vdd"]
    kick = SEED_CHARGE / 100e-12
    ramp = [0, 0, ENABLE_AT, 0, ENABLE_AT + ENABLE_EDGE, vdd]
    seed = [0, 0, ENABLE_AT, 0, ENABLE_AT + 10e-12, kick, ENABLE_AT + 100e-12, kick,
            ENABLE_AT + 110e-12, 0]
    nodes = ["core_en", "amp_ok", "tank_p", "tank_n", "i(vsense_ct)"]
    saves = _vectors(nodes)
    text = "\n".join([
        f"* vco restart band {code} vtune {vtune:.3f}",
        spice.header(entry),
        _cells(loads, bias),
        *_supplies(vtune),
        tank_lines(code, trim, loads, enable="core_en"),
        bias_lines(bias, loads),
        "Ven_source en_source 0 PWL(" + " ".join(f"{value:.4e}" for value in ramp) + ")",
        f"Ren_source en_source core_en {ENABLE_SOURCE_OHM:.0f}",
        "* seed charge across the tank at enable, in place of its noise",
        "Iseed tank_n tank_p PWL(" + " ".join(f"{value:.4e}" for value in seed) + ")",
        ".option method=trap",
        ".control",
        f"save {saves}",
        f"stop when v(amp_ok) > {entry['vddl'] / 2:.4f}",
        f"tran {step:.4e} {ENABLE_AT + RESTART_WINDOW:.4e} 0 {step:.4e}",
        f"wrdata restart.txt {saves}",
        ".endc",
        ".end",
        "",
    ])
    return text, nodes


def step_deck(entry, code, v_from, v_to, after=STEP_AFTER, trim=None, loads=DEFAULT_LOADS,
              bias=DEFAULT_BIAS, static=True):
    """The static point at v_to, then a run from v_from whose vtune steps to
    v_to and stays there for after, both through the same low source
    impedance, each from its own operating point. static=False leaves out
    the static point."""
    frequency = _frequency_guess(entry, code, v_from)
    step = point_step(entry, code, v_from)
    at = step_time(entry, code, v_from, v_to)
    stop = at + STEP_EDGE + after + 2 / frequency
    nodes = ["tank_p", "tank_n", "vtune", "xvar.well_p1", "xvar.well_p4"]
    saves = _vectors(nodes)
    drive = [0, 0, at, 0, at + STEP_EDGE, v_to - v_from]
    text = "\n".join([
        f"* vco band {code}, vtune stepped from {v_from:.3f} to {v_to:.3f} V",
        spice.header(entry),
        _cells(loads, bias),
        "Vdd  vdd  0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Vss  vss  0 0",
        f"Vtune_base vtune_base 0 {v_to:.4f}",
        "Vtune_step vtune_drive vtune_base PWL(" + " ".join(f"{value:.6e}" for value in drive) + ")",
        f"Rtune_source vtune_drive vtune {STEP_SOURCE_OHM}",
        "Cfilter_c3 vtune vss 0.2p",
        tank_lines(code, trim, loads),
        bias_lines(bias, loads),
        "* start current, off after the first step",
        f"Vstart_level start_level 0 {start_current(entry, code, v_to):.6e}",
        f"Bstart tank_n tank_p I = v(start_level) * max(0, 1 - time / {step / 4:.4e})",
        ".option method=trap",
        ".control",
        f"save {saves}",
        *([
            "* static point at v_to, ended before the step",
            f"tran {step:.4e} {at:.4e} 0 {step:.4e}",
            f"wrdata static.txt {saves}",
            "destroy all",
            "reset",
        ] if static else []),
        "* the step from v_from",
        f"alter vtune_base dc = {v_from:.4f}",
        f"alter vstart_level dc = {start_current(entry, code, v_from):.6e}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata step.txt {saves}",
        ".endc",
        ".end",
        "",
    ])
    return text, nodes


def step_time(entry, code, v_from, v_to):
    """The step comes after the cycles that a band deck reads, at either vtune."""
    slowest = min(_frequency_guess(entry, code, v) for v in (v_from, v_to))
    return (SETTLE_CYCLES + MEASURE_CYCLES + 2) / (0.97 * slowest)


def base_path_deck(entry, code, vtune, trim=None, loads=DEFAULT_LOADS, bias=DEFAULT_BIAS):
    """Operating point with a test current drawn out of one core base."""
    probes = ["v(xcore.base_p)", "@q.xcore.xqp.qnpn13g2[ib]"]
    text = "\n".join([
        f"* vco base path band {code}",
        spice.header(entry),
        _cells(loads, bias),
        *_supplies(vtune),
        tank_lines(code, trim, loads),
        bias_lines(bias, loads),
        "Itest xcore.base_p vss 0",
        ".control",
        f"save {' '.join(probes)}",
        f"dc itest 0 {2 * BASE_TEST_CURRENT:.3e} {BASE_TEST_CURRENT:.3e}",
        f"wrdata basepath.txt {' '.join(probes)}",
        ".endc",
        ".end",
        "",
    ])
    return text, probes


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

class Point:
    def __init__(self, path, nodes, cycles, settle=SETTLE_CYCLES):
        data = spice.wrdata(path, len(nodes))
        self.time = data[:, 0]
        self.wave = {name: data[:, index + 1] for index, name in enumerate(nodes)}
        differential = self.wave["tank_p"] - self.wave["tank_n"]
        try:
            self.frequency, window = read_frequency(self.time, differential, settle, cycles)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{path}: {error}") from error
        self.simulated_frequency = (len(window) - 1) / (window[-1] - window[0])
        inside = (self.time >= window[0]) & (self.time <= window[-1])
        self.inside = inside
        self.amplitude = 0.5 * (differential[inside].max() - differential[inside].min())
        self.core_current = np.mean(self.wave["i(vsense_ct)"][inside])
        out = self.wave["out_p"][inside]
        self.tap_dc = float(np.mean(out))
        self.tap_swing = float(out.max() - out.min())
        self.amp_ok = float(self.wave["amp_ok"][-1])
        self.ib_levels = [float(np.mean(self.wave[name][inside])) for name in ("ib_vco", "ib_amp")]

    def level(self, node):
        if node in self.wave:
            return self.wave[node][self.inside]
        raise spice.SimulationError(f"node {node} was not saved")

    def stress(self):
        return stress(self.level)


def stress(level):
    """Worst junction and terminal-pair voltages over the window, from level(node)."""
    result = {"vbc_fwd": -9.0, "vcb": -9.0, "vbe_rev": -9.0, "vce": -9.0,
              "lv_pair": 0.0, "hv_pair": 0.0}
    for collector, base, emitter in NPN:
        vc, vb, ve = level(collector), level(base), level(emitter)
        result["vbc_fwd"] = max(result["vbc_fwd"], float(np.max(vb - vc)))
        result["vcb"] = max(result["vcb"], float(np.max(vc - vb)))
        result["vbe_rev"] = max(result["vbe_rev"], float(np.max(ve - vb)))
        result["vce"] = max(result["vce"], float(np.max(vc - ve)))
    for group, key in ((LV_MOS, "lv_pair"), (HV_MOS, "hv_pair")):
        for device in group:
            levels = [level(node) for node in device]
            for first in range(4):
                for second in range(first + 1, 4):
                    spread = np.max(np.abs(levels[first] - levels[second]))
                    result[key] = max(result[key], float(spread))
    currents = [level(f"@q.xcore.xq{side}.qnpn13g2[ic]") for side in "pn"]
    result["emitter_ma_per_nx"] = max(float(np.max(c)) for c in currents) * 1e3 / CORE_NX
    return result


def restart_time(time_axis, enable, amp_ok, vdd, vddl):
    """Seconds from en crossing vdd/2 to amp_ok crossing vddl/2, both rising."""
    if len(time_axis) < 2 or not np.all(np.isfinite(amp_ok)) or not np.all(np.isfinite(enable)):
        raise spice.SimulationError("restart: no usable waveform")
    enabled = spice.crossings(time_axis, enable, vdd / 2, rising=True)
    if len(enabled) == 0:
        raise spice.SimulationError("restart: en never rose")
    after = time_axis >= enabled[0]
    if amp_ok[after][0] > vddl / 2:
        raise spice.SimulationError("restart: amp_ok already high at enable")
    ready = spice.crossings(time_axis[after], amp_ok[after], vddl / 2, rising=True)
    if len(ready) == 0:
        raise spice.SimulationError("restart: amp_ok did not rise within the window")
    return float(ready[0] - enabled[0])


def window_frequency(time_axis, differential, start, stop):
    """Tank frequency over the whole cycles between start and stop."""
    edges = spice.crossings(time_axis, differential, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise spice.SimulationError(f"{len(edges)} tank edges between {start * 1e9:.2f} and "
                                    f"{stop * 1e9:.2f} ns")
    return measure.trap_unwarp_steps(time_axis, edges[0], edges[-1], len(edges) - 1)


def step_shares(time_axis, differential, at, before, after, windows):
    """Share of the static step reached in each window after the step.

    before and after are the static frequencies at the two vtunes, each from
    its own operating point."""
    if not (np.isfinite(before) and np.isfinite(after)) or after == before:
        raise spice.SimulationError("static frequencies give no step")
    shares = {}
    for name, (start, stop) in windows.items():
        if at + stop > time_axis[-1]:
            raise spice.SimulationError(f"step window {name} ends after the run")
        reached = window_frequency(time_axis, differential, at + start, at + stop)
        shares[name] = (reached - before) / (after - before)
    return shares


def base_path(voltages, base_currents, test_currents):
    """Incremental DC resistance from a core base into its bias network.

    The test current is drawn out of the base node, so the network supplies
    the test current plus the device's own base current."""
    voltages = np.asarray(voltages, dtype=float)
    base_currents = np.asarray(base_currents, dtype=float)
    test_currents = np.asarray(test_currents, dtype=float)
    if len(voltages) < 2 or not (len(voltages) == len(base_currents) == len(test_currents)):
        raise spice.SimulationError("base path: sweep incomplete")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(base_currents))
            and np.all(np.isfinite(test_currents))):
        raise spice.SimulationError("base path: sweep not finite")
    network = test_currents + base_currents
    if np.any(np.diff(network) <= 0):
        raise spice.SimulationError("base path: network current does not grow with the test current")
    return float(-np.polyfit(network, voltages, 1)[0])


def tank_capacitance(frequency):
    """Differential capacitance that resonates coil_pi at this frequency,
    counting the winding resistance and the coil's own capacitance to the
    substrate."""
    omega = 2 * np.pi * float(frequency)
    resistance = 2 * COIL_R_HALF
    return 1.0 / (COIL_L * (omega ** 2 + (resistance / COIL_L) ** 2))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(entry, points, trim=None, loads=DEFAULT_LOADS, bias=DEFAULT_BIAS, cycles=MEASURE_CYCLES,
             extra=None, settle=SETTLE_CYCLES, per_cycle=STEPS_PER_CYCLE, tag=""):
    """Run (code, vtune) points, one ngspice session a band; {point: Point}.

    extra maps further run names to (deck, reader), run in the same batch;
    their results come back under the run name."""
    bands = {}
    for code, vtune in points:
        bands.setdefault(code, [])
        if vtune not in bands[code]:
            bands[code].append(vtune)
    decks, nodes = {}, {}
    for code, vtunes in bands.items():
        name = f"vco_{entry['name']}{tag}_c{code:02d}_{len(vtunes)}p_{vtunes[0]:.3f}"
        decks[name], nodes[name] = band_deck(entry, code, vtunes, trim, loads, bias, cycles,
                                             settle, per_cycle)
    for name, (text, _) in (extra or {}).items():
        decks[name] = text
    done = spice.run_many(decks)
    results = {}
    for (code, vtunes), name in zip(bands.items(), list(decks)[:len(bands)]):
        folder, _ = done[name]
        for index, vtune in enumerate(vtunes):
            results[(code, vtune)] = Point(folder / f"waves_{index}.txt", nodes[name], cycles, settle)
    for name, (_, reader) in (extra or {}).items():
        results[name] = reader(done[name][0])
    return results


def frequency(entry, code, vtune, cycles=MEASURE_CYCLES, loads=DEFAULT_LOADS, bias=DEFAULT_BIAS):
    """Oscillation frequency in GHz at one band code and tuning voltage."""
    if isinstance(entry, str):
        entry = spice.corner(entry)
    point = simulate(entry, [(code, vtune)], loads=loads, bias=bias, cycles=cycles)[(code, vtune)]
    return point.frequency / 1e9


def tuning_curve(entry, code, vtunes, loads=DEFAULT_LOADS, bias=DEFAULT_BIAS):
    """Frequencies in GHz over a list of tuning voltages at one band code."""
    if isinstance(entry, str):
        entry = spice.corner(entry)
    results = simulate(entry, [(code, v) for v in vtunes], loads=loads, bias=bias)
    return [results[(code, v)].frequency / 1e9 for v in vtunes]


def code_for(entry, f_ghz, loads=DEFAULT_LOADS, bias=DEFAULT_BIAS):
    """Band code whose middle-vtune frequency is nearest f_ghz."""
    if isinstance(entry, str):
        entry = spice.corner(entry)
    middle = entry["vdd"] / 2
    guesses = [_frequency_guess(entry, code, middle) / 1e9 for code in range(CODES)]
    near = sorted(range(CODES), key=lambda code: abs(guesses[code] - f_ghz))[:3]
    measured = simulate(entry, [(code, middle) for code in near], loads=loads, bias=bias)
    return min(near, key=lambda code: abs(measured[(code, middle)].frequency / 1e9 - f_ghz))


def read_check(entry, code, trim=None, loads=DEFAULT_LOADS, bias=DEFAULT_BIAS):
    """One band's seven points read as the bench reads them, over 8 and 30
    cycles, and over 8 and 30 cycles at 100 steps a cycle; ppm against the
    last, the finest."""
    vtunes = curve_vtunes(entry)
    reads = {"bench": (MEASURE_CYCLES, SETTLE_CYCLES, STEPS_PER_CYCLE),
             "long": (30, 8, STEPS_PER_CYCLE), "fine": (30, 8, 100)}
    found = {}
    for name, (cycles, settle, per_cycle) in reads.items():
        points = simulate(entry, [(code, v) for v in vtunes], trim, loads, bias, cycles,
                          settle=settle, per_cycle=per_cycle, tag=f"_{name}")
        found[name] = np.array([points[(code, v)].frequency for v in vtunes])
    return vtunes, {name: (values / found["fine"] - 1) * 1e6 for name, values in found.items()}, found


def read_restart(entry, nodes):
    def reader(folder):
        data = spice.wrdata(folder / "restart.txt", len(nodes))
        wave = {name: data[:, index + 1] for index, name in enumerate(nodes)}
        return restart_time(data[:, 0], wave["core_en"], wave["amp_ok"], entry["vdd"], entry["vddl"])
    return reader


def read_step(nodes, static=True):
    def reader(folder):
        records = []
        for name in ("static", "step") if static else ("step",):
            data = spice.wrdata(folder / f"{name}.txt", len(nodes))
            records.append((data[:, 0], data[:, 1] - data[:, 2]))
        return records
    return reader


def read_frequency(time_axis, differential, settle=SETTLE_CYCLES, cycles=MEASURE_CYCLES):
    """Frequency over the cycles that a band deck reads, and their edges.

    Trap's slowing is taken out step by step, because under the sign-off's
    reltol the step control takes shorter steps than the longest
    (doc/notes/tank.md, section 8)."""
    edges = spice.crossings(time_axis, differential, 0.0, rising=True)
    read = edges[settle:settle + cycles + 1]
    if len(read) < cycles + 1:
        raise spice.SimulationError(f"{len(edges)} cycles, short of the read")
    return measure.trap_unwarp_steps(time_axis, read[0], read[-1], cycles), read


def read_before_step(entry, code, v_from, v_to, record):
    """Frequency of a step deck's run before its step, read as a band deck
    reads its point, and the time of the step."""
    at = step_time(entry, code, v_from, v_to)
    before, read = read_frequency(*record)
    if read[-1] > at:
        raise spice.SimulationError(f"band {code} step deck: too few cycles before the step")
    return before, at


def read_base_path(probes):
    def reader(folder):
        data = spice.wrdata(folder / "basepath.txt", len(probes))
        tests = data[:, 0]
        return base_path(data[:, 1], data[:, 2], tests)
    return reader


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def curve_vtunes(entry):
    low, high = 0.5, entry["vdd"] - 0.5
    return [float(v) for v in np.round(np.linspace(low, high, CURVE_POINTS), 4)]


def in_range(frequencies):
    return min(frequencies) <= BAND_HIGH and max(frequencies) >= BAND_LOW


def candidates(entry, codes, margin=0.0):
    """Codes whose guessed band reaches within margin of the output range."""
    low, high = 0.5, entry["vdd"] - 0.5
    near = []
    for code in codes:
        band = (_frequency_guess(entry, code, low), _frequency_guess(entry, code, high))
        if min(band) <= BAND_HIGH * (1 + margin) and max(band) >= BAND_LOW * (1 - margin):
            near.append(code)
    return near


def nearest(frequencies, targets):
    """For each target, the code of {code: Hz} nearest to it, once each."""
    chosen = []
    for target in targets:
        code = min(frequencies, key=lambda code: abs(frequencies[code] - target))
        if code not in chosen:
            chosen.append(code)
    return chosen


def sweep(entry, codes, trim=None, loads=DEFAULT_LOADS, bias=DEFAULT_BIAS):
    """Band ends near the output range and at both end codes, then seven
    points on the bands nearest the three rates, the vtune step, the
    restart and the base path."""
    vtunes = curve_vtunes(entry)
    ends = [vtunes[0], vtunes[-1]]
    middle = vtunes[CURVE_POINTS // 2]
    points = [(min(codes), ends[1]), (max(codes), ends[0])]
    window = candidates(entry, codes)
    results = {}
    while True:
        points += [(code, v) for code in window for v in ends]
        todo = [point for point in dict.fromkeys(points) if point not in results]
        results.update(simulate(entry, todo, trim, loads, bias))
        used = [code for code in window if in_range([results[(code, v)].frequency for v in ends])]
        if not used:
            raise spice.SimulationError("no band reaches into the output range")
        # Widen the window while a band at its edge is still in range
        wider = [code for code in (min(used) - 1, max(used) + 1)
                 if code in codes and code not in window]
        if not wider:
            break
        window = sorted(window + wider)
    log(f"bands reaching into the output range: {used}")

    # Seven points on the bands nearest the rates, placed by their ends
    by_ends = {code: np.mean([results[(code, end)].frequency for end in ends]) for code in used}
    curves = nearest(by_ends, CURVE_TARGETS)
    centre = nearest(by_ends, [CURVE_TARGETS[1]])[0]
    log(f"bands with seven points: {curves}, vtune step on band {centre}")

    # Restart on the weakest swing among the band ends in range
    weakest = min(((code, v) for code in used for v in ends),
                  key=lambda point: results[point].amplitude)
    restart_text, restart_nodes = restart_deck(entry, *weakest, trim, loads, bias)
    path_text, path_probes = base_path_deck(entry, centre, middle, trim, loads, bias)
    v_from, v_to = vtunes[2], vtunes[4]
    step_text, step_nodes = step_deck(entry, centre, v_from, v_to, trim=trim, loads=loads, bias=bias)
    extra = {
        f"vco_{entry['name']}_restart": (restart_text, read_restart(entry, restart_nodes)),
        f"vco_{entry['name']}_basepath": (path_text, read_base_path(path_probes)),
        f"vco_{entry['name']}_step": (step_text, read_step(step_nodes)),
    }
    inside = [(code, v) for code in curves for v in vtunes[1:-1]]
    more = simulate(entry, inside, trim, loads, bias, extra=extra)
    restart = more.pop(f"vco_{entry['name']}_restart")
    path = more.pop(f"vco_{entry['name']}_basepath")
    record = more.pop(f"vco_{entry['name']}_step")
    results.update(more)

    # shares against the static points behind the same source impedance
    static, record = record
    after, _ = read_frequency(*static)
    before, at = read_before_step(entry, centre, v_from, v_to, record)
    shares = step_shares(*record, at, before, after, STEP_WINDOWS)
    for moment in STEP_LOG_TIMES:
        window = {"": (moment - 0.5e-9, moment + 0.5e-9)}
        log(f"vtune step, {moment * 1e9:.0f} ns after: {step_shares(*record, at, before, after, window)[''] * 100:.2f}% "
            "of the static step")
    for vtune, value in ((v_from, before), (v_to, after)):
        log(f"vtune {vtune:.3f} V through {STEP_SOURCE_OHM} ohm: "
            f"{(value / results[(centre, vtune)].frequency - 1) * 1e6:+.1f} ppm from the band deck's point")
    return results, used, {"restart_s": restart, "restart_point": weakest, "base_path_ohm": path,
                           "curves": curves, "centre": centre, "step_shares": shares,
                           "step_vtunes": (v_from, v_to)}


def figures(frequencies, used):
    """Range, overlap, band step and K_vco from {code: {vtune: Hz}}.

    The range takes every point. Overlap and step take adjacent pairs of the
    bands in used, the bands that reach into the output range, and K_vco
    the bands among them with three or more points."""
    every = [f for code in frequencies for f in frequencies[code].values()]
    if not every:
        raise spice.SimulationError("no tuning points")
    out = {"fmin_ghz": min(every) / 1e9, "fmax_ghz": max(every) / 1e9}
    used = sorted(used)
    for code in used:
        if len(frequencies.get(code, {})) < 2:
            raise spice.SimulationError(f"band {code}: fewer than two vtune points")
    if any(second != first + 1 for first, second in zip(used[:-1], used[1:])):
        raise spice.SimulationError(f"bands in range are not adjacent: {used}")

    overlaps, steps = [], []
    for upper, lower in zip(used[:-1], used[1:]):
        f_upper, f_lower = frequencies[upper].values(), frequencies[lower].values()
        span_upper = max(f_upper) - min(f_upper)
        span_lower = max(f_lower) - min(f_lower)
        common = max(f_lower) - min(f_upper)
        overlaps.append(100 * common / min(span_upper, span_lower))
        centre_upper = 0.5 * (max(f_upper) + min(f_upper))
        centre_lower = 0.5 * (max(f_lower) + min(f_lower))
        steps.append(100 * (centre_upper - centre_lower) / centre_upper)
    if overlaps:
        out["overlap_min_pct"] = min(overlaps)
        out["band_step_max_pct"] = max(steps)
        out["band_step_min_pct"] = min(steps)

    by_band = {}
    for code in used:
        if len(frequencies[code]) < 3:
            continue
        vtunes = sorted(frequencies[code])
        f = np.array([frequencies[code][v] for v in vtunes])
        slopes = np.diff(f) / np.diff(vtunes) / 1e6
        by_band[code] = (float(slopes.min()), float(slopes.max()))
    if not by_band:
        raise spice.SimulationError("no band in range has a tuning curve")
    out["kvco_min_mhz_v"] = min(low for low, _ in by_band.values())
    out["kvco_max_mhz_v"] = max(high for _, high in by_band.values())
    for code, (low, high) in sorted(by_band.items()):
        out[f"kvco_band{code:02d}_min_mhz_v"] = low
        out[f"kvco_band{code:02d}_max_mhz_v"] = high
    return out


def write_plot(frequencies, used, corner_name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5.0, 3.6), dpi=90)
    for code in sorted(frequencies):
        vtunes = sorted(frequencies[code])
        f = [frequencies[code][v] / 1e9 for v in vtunes]
        if code in used:
            axis.plot(vtunes, f, color="tab:blue", linewidth=0.9, marker=".", markersize=3)
        else:
            axis.plot(vtunes, f, color="0.6", linewidth=0.6, marker=".", markersize=3)
    axis.axhspan(BAND_LOW / 1e9, BAND_HIGH / 1e9, color="tab:orange", alpha=0.15, linewidth=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Tuning curves near the output range, {corner_name}")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="oscillator bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--codes", default="all", help="all, or a comma list of codes")
    parser.add_argument("--trim", type=int, default=DEFAULT_TRIM)
    parser.add_argument("--loads", default=DEFAULT_LOADS, choices=["stand-in", "blocks"])
    parser.add_argument("--bias", default=DEFAULT_BIAS, choices=["bench", "track"])
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--read-check", type=int, metavar="CODE",
                        help="compare the bench's read with longer and finer ones on one band, and stop")
    args = parser.parse_args()

    start = time.time()
    entry = spice.corner(args.corner)
    if args.read_check is not None:
        vtunes, ppm, found = read_check(entry, args.read_check, args.trim, args.loads, args.bias)
        for index, vtune in enumerate(vtunes):
            print(f"vtune {vtune:.4f} V: {found['fine'][index] / 1e9:.6f} GHz at 100 steps a cycle, "
                  + ", ".join(f"{name} {ppm[name][index]:+.1f} ppm" for name in ("bench", "long")))
        for name in ("bench", "long"):
            print(f"{name}_worst_ppm = {np.max(np.abs(ppm[name])):.4g}")
        slopes = {name: np.diff(found[name]) / np.diff(vtunes) for name in found}
        print(f"bench_kvco_worst_pct = {np.max(np.abs(slopes['bench'] / slopes['fine'] - 1)) * 100:.4g}")
        print(f"core_time_s = {spice.core_seconds():.0f}")
        return 0
    codes = list(range(CODES)) if args.codes == "all" else [int(c) for c in args.codes.split(",")]
    try:
        results, used, extra = sweep(entry, codes, args.trim, args.loads, args.bias)
    except spice.SimulationError as error:
        log(f"vco: {error}")
        return 1

    frequencies = {}
    for (code, vtune), point in results.items():
        frequencies.setdefault(code, {})[vtune] = point.frequency
    out = figures(frequencies, used)

    worst = {}
    for point in results.values():
        for key, value in point.stress().items():
            worst[key] = max(worst.get(key, value), value)

    # Tank, swing and current at the band with seven points nearest 4.92 GHz
    middle = curve_vtunes(entry)[CURVE_POINTS // 2]
    centre = min((results[(code, middle)] for code in extra["curves"]),
                 key=lambda point: abs(point.frequency - CURVE_TARGETS[1]))
    top = max(results.values(), key=lambda point: point.frequency)
    out["tank_cap_ff"] = tank_capacitance(centre.frequency) * 1e15
    out["tank_cap_top_ff"] = tank_capacitance(top.frequency) * 1e15
    # differential capacitance the top of the range can take before it falls to the output range's top
    out["tank_room_ff"] = out["tank_cap_top_ff"] * ((top.frequency / BAND_HIGH) ** 2 - 1)
    out["kvco_share_2ns"] = extra["step_shares"]["2ns"]
    out["kvco_share_50ns"] = extra["step_shares"]["50ns"]
    out["amplitude_v"] = centre.amplitude
    out["core_current_ma"] = centre.core_current * 1e3
    out["tap_dc_below_vdd_v"] = entry["vdd"] - centre.tap_dc
    out["tap_swing_v"] = centre.tap_swing
    out["amplitude_min_v"] = min(p.amplitude for p in results.values())
    out["amplitude_max_v"] = max(p.amplitude for p in results.values())
    out["amp_ok_end_min_v"] = min(p.amp_ok for p in results.values())
    ib_levels = [level for point in results.values() for level in point.ib_levels]
    out["ib_pin_min_v"] = min(ib_levels)
    out["ib_pin_max_v"] = max(ib_levels)
    out["vce_max_v"] = worst["vce"]
    out["vbc_fwd_max_v"] = worst["vbc_fwd"]
    out["vcb_max_v"] = worst["vcb"]
    out["vbe_rev_max_v"] = worst["vbe_rev"]
    out["base_path_ohm"] = extra["base_path_ohm"]
    out["lv_pair_max_v"] = worst["lv_pair"]
    out["hv_pair_max_v"] = worst["hv_pair"]
    out["emitter_peak_ma_per_nx"] = worst["emitter_ma_per_nx"]
    out["restart_ns"] = extra["restart_s"] * 1e9
    code, vtune = extra["restart_point"]
    log(f"restart timed on band {code} at vtune {vtune:.3f} V")
    log(f"vtune step on band {extra['centre']} from {extra['step_vtunes'][0]:.3f} to "
        f"{extra['step_vtunes'][1]:.3f} V")

    folder = Path(spice.workdir(f"vco_{entry['name']}_table"))
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune_v", "f_ghz", "amplitude_v"])
        for (code, vtune), point in sorted(results.items()):
            writer.writerow([code, f"{vtune:.4f}", f"{point.frequency / 1e9:.5f}", f"{point.amplitude:.4f}"])
    log(f"tuning table in {folder / 'tuning.csv'}")

    for name, value in out.items():
        print(f"{name} = {value:.4g}")
    print(f"wall_time_s = {time.time() - start:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}", flush=True)
    if args.plot or os.environ.get("ECHOLOCK_PLOTS") == "1":
        write_plot(frequencies, used, entry["name"],
                   spice.ROOT / "doc" / "plots" / f"tuning_{entry['name']}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
