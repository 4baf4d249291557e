# ============================================================================
# vmid.py    preset source and filter preset, level and settling
# ============================================================================

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from benches import bias, spice

CELLS = ["bias_beta", "bias_track", "charge_pump", "loop_filter", "varactor", "vtune_monitor",
         "vmid_source"]

ASSERT_AT   = 20e-9                 # preset and enable asserted; the off current is read before
EDGE        = 100e-12
ON_TIME     = 1.5e-6                # preset held this long, the last point is the final level
OFF_TIME    = 100e-9                # released again, so the release counts in the stress
MAX_STEP    = 1e-9
BAND        = 10e-3                 # settled within this of the final level
SETTLE_ROOM = 300e-9                # a settle later than the window less this is no settle
HV_PAIR     = 3.6                   # every terminal pair of an hv MOS within this

# filter nodes placed by .ic before the preset: its input, C1's plate and vtune
FILTER_NODES = ("in", "vtune", "xlf.r1_top", "xlf.r1_mid")
WAVES = ["v(vmid)", "v(vtune)", "v(xlf.r1_top)", "i(Vsup_vmid)"]


def log(message):
    print(message, file=sys.stderr, flush=True)


def bias_loads():
    """it_cp and it_mon into the pump and the monitor, and an nmos diode on
    every other output of bias_track."""
    # The npn diode loads of bias.tap_lines put NaN in their thermal nodes
    # in the first Newton steps, and with reltol divided by three the
    # operating point then failed at slow (Loop filter design notes, section 8).
    lines = ["Vtap_cp it_cp ib_cp 0", "Vtap_mon it_mon ib_mon 0"]
    for net in bias.OUTPUTS:
        if net not in ("it_cp", "it_mon"):
            lines.append(f"Xload_{net[3:]} {net} {net} 0 0 sg13_hv_nmos w=20u l=1u ng=2")
    return "\n".join(lines) + "\n"


def starts(entry):
    """Filter levels before the preset: power-up, and both ends of the
    pump's range, as a search rerun after a rate change finds it."""
    return {"zero": 0.0, "low": 0.5, "high": entry["vdd"] - 0.5}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(entry, start, saved):
    """Source and filter on their real loads, the filter at start, then the
    preset and the source's enable asserted together and released again."""
    vdd, vddl = entry["vdd"], entry["vddl"]
    off_at = ASSERT_AT + ON_TIME
    stop = off_at + OFF_TIME
    control = (f"pwl(0 0 {ASSERT_AT:.6g} 0 {ASSERT_AT + EDGE:.6g} {vdd} "
               f"{off_at:.6g} {vdd} {off_at + EDGE:.6g} 0)")
    ics = " ".join(f"v({node})={start:.6g}" for node in FILTER_NODES)
    return f"""* vmid source and filter preset from {start:.4g} V ({entry['name']})
{spice.header(entry)}
{spice.cells(CELLS)}
Vdd     vdd  0 {vdd}
Vddl    vddl 0 {entry['vddl']}

* bias as in the IP
{bias.bias_lines()}{bias_loads()}
* pump tri-stated by its steering switches, mirrors and servo biased
Xcp     vss_up vdd_upb vss_dn vdd_dnb vdd 0 in ib_cp vdd 0 charge_pump
Vup     vss_up  0 0
Vupb    vdd_upb 0 {vdd}
Vdn     vss_dn  0 0
Vdnb    vdd_dnb 0 {vdd}

* source and filter, preset and enable from the logic through 1 kohm
Vsup_vmid vdd vdd_vmid 0
Xvmid   vmid_en vmid vdd_vmid 0 vmid_source
Xlf     in vtune vmid preset 0 vdd 0 loop_filter
Vctl    ctl 0 {control}
Ren     ctl vmid_en 1k
Rpre    ctl preset 1k

* vtune loads
Xvar    vdd vdd vtune vdd 0 varactor
Xmon    vtune mon_hi mon_lo ib_mon vdd vddl 0 vtune_monitor
Xldhi   mon_hi_load mon_hi vddl 0 sg13g2_inv_1
Xldlo   mon_lo_load mon_lo vddl 0 sg13g2_inv_1

.ic {ics}
* the pump's boost nodes need a guess, as in the pump's own decks
.nodeset v(xcp.pu_x)={vdd} v(xcp.pd_x)=0
.option method=trap
.control
save {" ".join(WAVES + [f"v({node})" for node in saved])}
tran 0.1n {stop:.6g} 0 {MAX_STEP:.4g}
wrdata waves.txt {" ".join(WAVES + [f"v({node})" for node in saved])}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def settle_time(time_axis, wave, since, until, band=BAND):
    """Time from since until wave last leaves band about its value at until."""
    time_axis = np.asarray(time_axis, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time_axis.size < 2 or time_axis.size != wave.size or not np.all(np.isfinite(wave)):
        raise spice.SimulationError("settle: wave and time axis do not match or are not finite")
    if not time_axis[0] <= since < until <= time_axis[-1]:
        raise spice.SimulationError("settle: window outside the run")
    inside = (time_axis >= since) & (time_axis <= until)
    final = float(np.interp(until, time_axis, wave))
    outside = np.nonzero(inside & (np.abs(wave - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time_axis.size:
        return float(time_axis[last] - since)
    # band entry between the last point outside and the next one
    t0, t1 = time_axis[last], time_axis[last + 1]
    e0, e1 = abs(wave[last] - final), abs(wave[last + 1] - final)
    return float(t0 + (e0 - band) / (e0 - e1) * (t1 - t0) - since) if e0 != e1 else float(t1 - since)


def worst(named):
    """(name, value) of the largest value in a {name: value} table."""
    if not named:
        raise spice.SimulationError("no figure to take the worst of")
    values = {name: float(value) for name, value in named.items()}
    if not all(np.isfinite(list(values.values()))):
        raise spice.SimulationError("a figure to take the worst of is not finite")
    name = max(values, key=values.get)
    return name, values[name]


def mos_terminals(text, cell, prefix):
    """Terminal nodes (d, g, s, b) of every MOS device of one subcircuit, as
    ngspice names them under instance prefix, ports mapped to the nets
    given in prefix's port map."""
    prefix, ports = prefix
    devices = spice.netlist_cells(text).get(cell)
    if not devices:
        raise spice.SimulationError(f"no subcircuit {cell}")
    found = {}
    for name, (nets, kind) in devices.items():
        if kind.startswith(("sg13_hv_nmos", "sg13_hv_pmos")):
            if len(nets) != 4:
                raise spice.SimulationError(f"{cell}.{name}: {len(nets)} terminals")
            found[f"{prefix}.{name}"] = [ports.get(net, f"{prefix}.{net}") for net in nets]
    if not found:
        raise spice.SimulationError(f"{cell} has no MOS device")
    return found


def pair_stress(terminals, voltages):
    """Largest voltage between two terminals of one device: (device, volts)."""
    stress = {}
    for device, nodes in terminals.items():
        try:
            waves = np.array([voltages[node] for node in nodes])
        except KeyError as error:
            raise spice.SimulationError(f"{device}: no wave for node {error}") from None
        stress[device] = float(np.max(np.max(waves, axis=0) - np.min(waves, axis=0)))
    return worst(stress)


def stressed_devices():
    """MOS devices of the source and of the filter's preset path, by their
    terminal nodes in the bench's deck."""
    source = (spice.ROOT / "circuits" / "vmid_source.sp").read_text()
    filter_text = (spice.ROOT / "circuits" / "loop_filter.sp").read_text()
    source_ports = {"en": "vmid_en", "vmid": "vmid", "vdd": "vdd_vmid", "vss": "0"}
    filter_ports = {"in": "in", "vtune": "vtune", "vmid": "vmid", "preset": "preset",
                    "boost": "0", "vdd": "vdd", "vss": "0"}
    terminals = mos_terminals(source, "vmid_source", ("xvmid", source_ports))
    terminals.update(mos_terminals(filter_text, "loop_filter", ("xlf", filter_ports)))
    return terminals


def analyse(entry, folder, saved):
    try:
        data = spice.wrdata(Path(folder) / "waves.txt", len(WAVES) + len(saved))
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"{folder}/waves.txt: {error}") from error
    t = data[:, 0]
    vmid, vtune, plate, supply = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    voltages = {node: data[:, len(WAVES) + 1 + k] for k, node in enumerate(saved)}
    voltages.update({"vmid": vmid, "vtune": vtune, "xlf.r1_top": plate, "0": np.zeros_like(t),
                     "vdd": np.full_like(t, entry["vdd"]), "vdd_vmid": np.full_like(t, entry["vdd"])})
    off_at = ASSERT_AT + ON_TIME
    settle = max(settle_time(t, vtune, ASSERT_AT, off_at), settle_time(t, plate, ASSERT_AT, off_at))
    if settle > ON_TIME - SETTLE_ROOM:
        raise spice.SimulationError(f"the filter is still moving {settle * 1e9:.0f} ns after the preset")
    on = (t > off_at - 100e-9) & (t < off_at)
    before = (t > ASSERT_AT / 4) & (t < ASSERT_AT * 0.9)
    if not (on.any() and before.any()):
        raise spice.SimulationError("too few points in a current window")
    level = float(np.interp(off_at, t, vmid))
    return {
        "level": level,
        "settle": settle,
        "on": float(np.mean(supply[on])),
        "off": float(np.mean(supply[before])),
        "stress": pair_stress(stressed_devices(), voltages),
    }


def saved_nodes():
    """Every terminal node of the stressed devices that the deck does not
    already save."""
    named = {node for nodes in stressed_devices().values() for node in nodes}
    return sorted(named - {"vmid", "vtune", "xlf.r1_top", "0", "vdd", "vdd_vmid"})


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(entry):
    saved = saved_nodes()
    if spice.decks_only():
        spice.write_decks({f"vmid_{entry['name']}_{name}": deck(entry, start, saved)
                           for name, start in starts(entry).items()})
    runs = {}
    for name, start in starts(entry).items():
        folder, _ = spice.run(deck(entry, start, saved), f"vmid_{entry['name']}_{name}")
        runs[name] = analyse(entry, folder, saved)
        log(f"from {start:.3f} V: level {runs[name]['level']:.5f} V, settled in "
            f"{runs[name]['settle'] * 1e9:.1f} ns, {runs[name]['on'] * 1e6:.1f} uA on, "
            f"{runs[name]['off'] * 1e9:.3f} nA off, worst pair {runs[name]['stress'][1]:.3f} V "
            f"on {runs[name]['stress'][0]}")
    vdd = entry["vdd"]
    level_run, _ = worst({name: abs(run["level"] / vdd - 0.5) for name, run in runs.items()})
    settle_run, settle = worst({name: run["settle"] for name, run in runs.items()})
    _, on = worst({name: run["on"] for name, run in runs.items()})
    _, off = worst({name: run["off"] for name, run in runs.items()})
    stress_run, stress = worst({name: run["stress"][1] for name, run in runs.items()})
    log(f"worst settle from the {settle_run} start, worst pair {runs[stress_run]['stress'][0]}")
    if stress > HV_PAIR:
        log(f"{runs[stress_run]['stress'][0]}: {stress:.3f} V across a terminal pair, over {HV_PAIR} V")
    level = runs[level_run]["level"]
    return {
        "level_v":       level,
        "ratio":         level / vdd,
        "settle_ns":     settle * 1e9,
        "current_ua":    on * 1e6,
        "current_off_ua": off * 1e6,
        "hv_pair_max_v": stress,
    }


def main():
    parser = argparse.ArgumentParser(description="preset source and filter preset")
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    started = time.time()
    entry = spice.corner(args.corner)
    figures = measure(entry)
    spice.report(figures)
    print(f"wall_time_s = {time.time() - started:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError) as error:
        log(f"vmid bench failed: {error}")
        sys.exit(1)
