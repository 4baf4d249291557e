# ============================================================================
# drift.py    oscillator drift at a fixed band code over temperature
# ============================================================================

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches import bias, spice, vco
from benches.measure import MeasureError

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (2.375, 2.625)            # vdd ends, vddl at the same share of its 1.2 V
CALIBRATION_TEMPERATURE = 27.0
TARGET = 4.92e9                      # middle of the output range
SLOWEST_OUTPUT = 4.8e9               # longest T_in, so the largest kick
PUMP_MARGIN = 0.5                    # pump's matched range from each rail
KICK_PERIODS = 2                     # modulator kick of 2 T_in

# C2 read at a frequency where its own series resistance is negligible
C2_FREQUENCY = 1e6

# Monitor ramps: a fast move to each slow ramp, which crosses one threshold
# at about the monitor bench's own rate, so the comparator delay adds the
# same few mV as there.
MONITOR_SOURCE_OHM = 1e3
MONITOR_RATE = 0.0625e6              # V/s, 2.5 V over 40 us as in the monitor bench
MONITOR_MOVE = 0.2e-6
MONITOR_UP = (0.56, 0.80)            # share of vdd crossed upward for vtune_hi
MONITOR_DOWN = (0.44, 0.20)          # share of vdd crossed downward for vtune_lo
MONITOR_STEP = 10e-9

MONITOR_PROBES = ["v(vtune)", "v(vtune_hi)", "v(vtune_lo)"]


def log(message):
    print(message, file=sys.stderr, flush=True)


def vddl_for(vdd):
    return round(1.2 * vdd / 2.5, 4)


def label(temperature, vdd):
    sign = "m" if temperature < 0 else ""
    return f"{sign}{abs(temperature):.0f}c_{vdd * 1000:.0f}mv"


# ----------------------------------------------------------------------------
# Decks at one temperature and supply
# ----------------------------------------------------------------------------

def conditioned(deck, temperature, vdd, vddl):
    """The deck with its header's .temp and supply parameters replaced.

    The sign-off header carries the corner's own temperature and supply, so
    every deck is rewritten rather than built from a changed corner entry."""
    replaced = deck
    for pattern, line in ((r"^\.temp\s+\S+[ \t]*$", f".temp {temperature:g}"),
                          (r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}"),
                          (r"^\.param\s+vddl\s*=\s*\S+[ \t]*$", f".param vddl={vddl:g}")):
        found = re.findall(pattern, replaced, re.M | re.I)
        if len(found) != 1:
            raise spice.SimulationError(f"deck header has {len(found)} lines matching {pattern!r}, not one")
        replaced = re.sub(pattern, line, replaced, flags=re.M | re.I)
    return replaced


def netlist_text(cell):
    """The text that defines a leaf cell, as the decks will include it."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else spice.ROOT / "circuits" / f"{cell}.sp"
    try:
        return path.read_text()
    except OSError as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from error


def c2_geometry(text):
    """(w, l) in metres of the XC2 cap_cmim inside loop_filter."""
    block = re.search(r"^\.subckt\s+loop_filter\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise spice.SimulationError("no loop_filter subcircuit in the netlist")
    joined = re.sub(r"\n\+", " ", block.group(1))
    found = [line for line in joined.splitlines() if re.match(r"\s*xc2\s", line, re.I)]
    if len(found) != 1:
        raise spice.SimulationError(f"loop_filter has {len(found)} XC2 lines, not one")
    line = re.split(r"[;$]", found[0], maxsplit=1)[0]
    words = line.split()
    if len(words) < 4 or words[3].lower() != "cap_cmim":
        raise spice.SimulationError(f"loop_filter's C2 is not a cap_cmim: {line.strip()!r}")
    sizes = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", line, re.I))
    sizes = {key.lower(): value for key, value in sizes.items()}
    if set(sizes) != {"w", "l"}:
        raise spice.SimulationError(f"loop_filter's C2 has no w and l: {line.strip()!r}")
    return spice.spice_number(sizes["w"]), spice.spice_number(sizes["l"])


PUMP_MODES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0)}    # up up_b dn dn_b

# Each pump point is read at the end of a short hold from its own operating
# point. At typical, -40 C and 2.625 V the operating point falls back to
# ngspice's transient op when reltol is divided by three, which a static
# analysis may not rest on, while a transient may start from it.
PUMP_HOLD = 2e-6
PUMP_STEP = 20e-9


def pump_levels(vdd):
    return (PUMP_MARGIN, vdd / 2, vdd - PUMP_MARGIN)


def pump_bias():
    """bias_beta and bias_track with it_cp into the pump's ib and every other
    output into an hv nmos diode, as the oscillator bench loads them. The
    bias bench's npn diode loads lost the operating point at -40 C under a
    third of the sign-off's reltol."""
    nets = ["ib_cp" if name == "it_cp" else f"spare_{name}" for name in bias.OUTPUTS]
    lines = ["Xbeta vdd ib_track vdd 0 bias_beta",
             f"Xtrack vdd ib_track {' '.join(nets)} vdd 0 bias_track"]
    lines += [f"XMspare_{net[6:]} {net} {net} 0 0 sg13_hv_nmos w=20u l=1u ng=2"
              for net in nets if net.startswith("spare_")]
    return "\n".join(lines)


def pump_deck(entry, temperature, vdd):
    """The pump from its own bias_beta and bias_track, held up and then down
    with its output at both ends and the middle of the matched range, each
    point read after a hold from its own operating point."""
    control = []
    for mode, levels in PUMP_MODES.items():
        control += [f"alter V{gate} dc = {level * vdd:.4f}"
                    for gate, level in zip(("up", "up_b", "dn", "dn_b"), levels)]
        for index, level in enumerate(pump_levels(vdd)):
            control += [f"alter Vforce dc = {level:.4f}",
                        f"tran {PUMP_STEP:g} {PUMP_HOLD:g} 0 {PUMP_STEP:g}",
                        f"let {mode}_{index} = i(Vmeter)[length(i(Vmeter)) - 1]",
                        f"print {mode}_{index}", "destroy all"]
    text = "\n".join([
        "* drift pump current held up and down",
        spice.header(entry),
        spice.cells(["bias_beta", "bias_track", "charge_pump"]),
        "Vdd       vdd   0 {vdd}",
        *(f"V{gate} {gate} 0 0" for gate in ("up", "up_b", "dn", "dn_b")),
        pump_bias(),
        "Xcp       up up_b dn dn_b vdd 0 out ib_cp vdd 0 charge_pump",
        "Vmeter    out force 0",
        f"Vforce    force 0 {vdd / 2:.4f}",
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])
    return conditioned(text, temperature, vdd, vddl_for(vdd))


def pump_readings(text, vdd):
    """{mode: [meter current at each level]} from a pump deck's log."""
    values = spice.measures(text)
    found = {}
    for mode in PUMP_MODES:
        names = [f"{mode}_{index}" for index in range(len(pump_levels(vdd)))]
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"pump deck printed no {', '.join(missing)}")
        found[mode] = [values[name] for name in names]
    return found


def c2_deck(entry, temperature, geometry):
    """loop_filter's C2 alone, the kit's MIM at its size, for its AC admittance."""
    width, length = geometry
    text = f"""* drift C2 of loop_filter
{spice.header(entry)}
XC2probe  c2_plate 0 cap_cmim w={width * 1e6:.4f}u l={length * 1e6:.4f}u
Vc2       c2_plate 0 dc 0 ac 1
.control
ac lin 1 {C2_FREQUENCY:g} {C2_FREQUENCY:g}
let c2_farad = abs(imag(i(Vc2))) / (2 * pi * {C2_FREQUENCY:g})
print c2_farad
.endc
.end
"""
    return conditioned(text, temperature, entry["vdd"], entry["vddl"])


def monitor_ramp(vdd):
    """PWL points of vtune: from vdd/2 up through vtune_hi's threshold, then
    down through vtune_lo's, each crossed on a slow ramp."""
    points = [(0.0, 0.5 * vdd)]
    for start, stop in (MONITOR_UP, MONITOR_DOWN):
        moment = points[-1][0] + MONITOR_MOVE
        points.append((moment, start * vdd))
        points.append((moment + abs(stop - start) * vdd / MONITOR_RATE, stop * vdd))
    return points


def monitor_deck(entry, temperature, vdd):
    points = monitor_ramp(vdd)
    pwl = " ".join(f"{moment:.6e} {level:.5f}" for moment, level in points)
    text = f"""* drift monitor thresholds
{spice.header(entry)}
{spice.cells(["bias_beta", "bias_track", "vtune_monitor"])}
.option method=trap
Vdd     vdd  0 {{vdd}}
Vddl    vddl 0 {{vddl}}
{bias.bias_lines()}
{bias.tap_lines({"it_mon": "ib_mon"})}
Vramp   ramp 0 pwl({pwl})
Rramp   ramp vtune {MONITOR_SOURCE_OHM:g}
Xmon    vtune vtune_hi vtune_lo ib_mon vdd vddl 0 vtune_monitor
Xldhi   hi_load vtune_hi vddl 0 sg13g2_inv_1
Xldlo   lo_load vtune_lo vddl 0 sg13g2_inv_1
.control
tran 1n {points[-1][0]:.6e} 0 {MONITOR_STEP:g}
wrdata monitor.txt {' '.join(MONITOR_PROBES)}
.endc
.end
"""
    return conditioned(text, temperature, vdd, vddl_for(vdd))


def tank_deck(entry, code, vtunes, temperature, vdd):
    """The vco bench's band deck (bias_track, the real loads) at this
    temperature and supply."""
    shifted = dict(entry, vdd=vdd, temp=temperature, vddl=vddl_for(vdd))
    text, nodes = vco.band_deck(shifted, code, vtunes)
    return conditioned(text, temperature, vdd, vddl_for(vdd)), nodes


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def _finite(name, values, least=1):
    array = np.asarray(values, dtype=float)
    if array.size < least or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: {array.size} values or not finite")
    return array


def pump_current(sourced, sunk):
    """Largest pump current (A) of either direction over the matched range,
    from the meter readings held up (out of the pump) and down (into it)."""
    sourced = _finite("pump current held up", sourced)
    sunk = -_finite("pump current held down", sunk)
    if np.any(sourced <= 0) or np.any(sunk <= 0):
        raise MeasureError("pump current has the wrong sign inside the matched range")
    return float(max(sourced.max(), sunk.max()))


def kick_volts(current, capacitance, f_vco=SLOWEST_OUTPUT):
    """Step on C2 from the modulator's kick of 2 T_in at pump current, T_in = 2/f_vco."""
    values = _finite("kick inputs", [current, capacitance, f_vco], least=3)
    if np.any(values <= 0):
        raise MeasureError(f"kick needs a positive current, capacitance and frequency, got {values}")
    return float(KICK_PERIODS * (2.0 / f_vco) * current / capacitance)


def lock_window(vdd, kick):
    """vtune span (V) inside which a kick stays inside the pump's matched range."""
    vdd, kick = _finite("lock window inputs", [vdd, kick], least=2)
    if kick < 0:
        raise MeasureError(f"negative kick {kick}")
    low, high = PUMP_MARGIN + kick, vdd - PUMP_MARGIN - kick
    if high <= low:
        raise MeasureError(f"no lock window: {low:.3f} to {high:.3f} V")
    return float(low), float(high)


def monitor_thresholds(time_axis, vtune, flag_hi, flag_lo, vddl):
    """(low, high) edges of the acceptance window: vtune where vtune_lo rises
    on the way down and where vtune_hi rises on the way up, the outer trip
    points of each comparator's hysteresis."""
    t = _finite("monitor time", time_axis, least=3)
    half = vddl / 2
    edges = {}
    for name, flag in (("vtune_hi", flag_hi), ("vtune_lo", flag_lo)):
        found = spice.crossings(t, _finite(name, flag, least=3), half, rising=True)
        if found.size != 1:
            raise MeasureError(f"{name}: expected one rising edge, found {found.size}")
        edges[name] = float(np.interp(found[0], t, _finite("vtune", vtune, least=3)))
    if edges["vtune_lo"] >= edges["vtune_hi"]:
        raise MeasureError(f"acceptance window upside down: {edges['vtune_lo']:.3f} to "
                           f"{edges['vtune_hi']:.3f} V")
    return edges["vtune_lo"], edges["vtune_hi"]


def band_step_ppm(frequencies, code):
    """Largest step (ppm) from the code to a measured neighbour at one vtune."""
    if code not in frequencies:
        raise MeasureError(f"code {code} not measured")
    neighbours = [frequencies[other] for other in (code - 1, code + 1) if other in frequencies]
    if not neighbours:
        raise MeasureError(f"no neighbour of code {code} measured")
    centre = float(_finite("band frequency", [frequencies[code]])[0])
    steps = [abs(float(other) - centre) / centre * 1e6 for other in _finite("band frequencies", neighbours)]
    return max(steps)


def fixed_code(frequencies, target=TARGET):
    """Code whose frequency is nearest the target, from {code: Hz}; the
    lower code where two are equally near."""
    if not frequencies:
        raise MeasureError("no code measured")
    _finite("code frequencies", list(frequencies.values()))
    return min(frequencies, key=lambda code: (abs(frequencies[code] - target), code))


def drift_ppm(by_temperature):
    """(up, down) ppm: the largest rise and fall of frequency between any
    two temperatures, from {temperature: Hz} at one vtune and supply."""
    if len(by_temperature) < 2:
        raise MeasureError("drift needs at least two temperatures")
    values = _finite("drift frequencies", list(by_temperature.values()), least=2)
    if np.any(values <= 0):
        raise MeasureError("drift frequencies must be positive")
    up = down = 0.0
    for start in values:
        for end in values:
            change = (end - start) / start * 1e6
            up, down = max(up, change), max(down, -change)
    return float(up), float(down)


def span_ppm(f_low, f_high):
    """Tuning between the lock window's ends (ppm of their mean)."""
    f_low, f_high = _finite("span ends", [f_low, f_high], least=2)
    if f_high <= f_low:
        raise MeasureError(f"frequency does not rise over the lock window: {f_low} to {f_high} Hz")
    return float((f_high - f_low) / (0.5 * (f_high + f_low)) * 1e6)


def left_ppm(f_accept, f_lock):
    """Tuning left (ppm of f_accept) from an acceptance edge out to the lock
    window's end on the same side, positive when the end lies further out.
    The frequency rises with vtune, so the low end gives f_lock < f_accept
    and the high end is passed with both frequencies negated."""
    f_accept, f_lock = _finite("tuning left", [f_accept, f_lock], least=2)
    return float((f_accept - f_lock) / abs(f_accept) * 1e6)


def figures(table, windows, step_ppm):
    """Drift, span and margins from table[vdd][temperature][vtune] in Hz.

    windows[vdd] holds the lock window (lock_low, lock_high) and the
    acceptance window (accept_low, accept_high) at that supply. A rise of
    frequency at fixed vtune is corrected by lowering vtune, so upward
    drift uses the tuning left toward the low end of the lock window."""
    if set(table) != set(windows) or not table:
        raise MeasureError("supplies of the table and of the windows differ")
    out = {"up_ppm": 0.0, "down_ppm": 0.0}
    spans, margins, lefts = [], [], {"low": [], "high": []}
    for vdd, by_temperature in table.items():
        window = windows[vdd]
        points = ("lock_low", "accept_low", "accept_high", "lock_high")
        up = down = 0.0
        for point in points:
            vtune = window[point]
            try:
                pair = drift_ppm({temp: by_temperature[temp][vtune] for temp in by_temperature})
            except KeyError as error:
                raise MeasureError(f"{vdd} V: vtune {vtune} missing at a temperature") from error
            up, down = max(up, pair[0]), max(down, pair[1])
        out["up_ppm"], out["down_ppm"] = max(out["up_ppm"], up), max(out["down_ppm"], down)
        for temp, by_vtune in by_temperature.items():
            spans.append(span_ppm(by_vtune[window["lock_low"]], by_vtune[window["lock_high"]]))
            low = left_ppm(by_vtune[window["accept_low"]], by_vtune[window["lock_low"]])
            high = left_ppm(-by_vtune[window["accept_high"]], -by_vtune[window["lock_high"]])
            lefts["low"].append(low)
            lefts["high"].append(high)
            margins += [low - up, high - down]
    out["fixed_code_ppm"] = max(out["up_ppm"], out["down_ppm"])
    out["band_step_ppm"] = float(step_ppm)
    out["span_ppm"] = min(spans)
    out["span_margin_ppm"] = out["span_ppm"] - (out["band_step_ppm"] + 2 * out["fixed_code_ppm"])
    out["left_low_ppm"] = min(lefts["low"])
    out["left_high_ppm"] = min(lefts["high"])
    out["left_margin_ppm"] = min(margins)
    return out


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def blocks(entry):
    """Pump current, C2 and monitor thresholds at every temperature and
    supply; {vdd: {temperature: {...}}}."""
    geometry = c2_geometry(netlist_text("loop_filter"))
    decks = {f"drift_{entry['name']}_mim_{label(temperature, entry['vdd'])}":
             c2_deck(entry, temperature, geometry) for temperature in TEMPERATURES}
    for vdd in SUPPLIES:
        for temperature in TEMPERATURES:
            tag = label(temperature, vdd)
            decks[f"drift_{entry['name']}_pump_{tag}"] = pump_deck(entry, temperature, vdd)
            decks[f"drift_{entry['name']}_monitor_{tag}"] = monitor_deck(entry, temperature, vdd)
    done = spice.run_many(decks)
    found = {}
    for vdd in SUPPLIES:
        for temperature in TEMPERATURES:
            tag = label(temperature, vdd)
            readings = pump_readings(done[f"drift_{entry['name']}_pump_{tag}"][1], vdd)
            current = pump_current(readings["up"], readings["dn"])
            folder, text = done[f"drift_{entry['name']}_mim_{label(temperature, entry['vdd'])}"]
            capacitance = spice.measures(text).get("c2_farad")
            if capacitance is None or not 0.2e-12 < capacitance < 20e-12:
                raise MeasureError(f"{folder}: C2 read as {capacitance}")
            folder, _ = done[f"drift_{entry['name']}_monitor_{tag}"]
            wave = spice.wrdata(folder / "monitor.txt", len(MONITOR_PROBES))
            low, high = monitor_thresholds(wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3], vddl_for(vdd))
            found.setdefault(vdd, {})[temperature] = {
                "icp": current, "c2": capacitance, "kick": kick_volts(current, capacitance),
                "accept_low": low, "accept_high": high}
    return found


def windows_from(measured):
    """Lock and acceptance windows at each supply, worst over temperature:
    the largest kick, and the widest acceptance."""
    windows = {}
    for vdd, by_temperature in measured.items():
        kick = max(values["kick"] for values in by_temperature.values())
        low, high = lock_window(vdd, kick)
        windows[vdd] = {
            "kick": kick,
            "lock_low": round(low, 4), "lock_high": round(high, 4),
            "accept_low": round(min(v["accept_low"] for v in by_temperature.values()), 4),
            "accept_high": round(max(v["accept_high"] for v in by_temperature.values()), 4),
        }
    return windows


def run_tanks(entry, points):
    """{(temperature, vdd, code): [vtune, ...]} run as band decks; returns
    {(temperature, vdd, code): {vtune: Hz}}."""
    decks, nodes = {}, {}
    for (temperature, vdd, code), vtunes in points.items():
        name = f"drift_{entry['name']}_c{code:02d}_{label(temperature, vdd)}"
        decks[name], nodes[name] = tank_deck(entry, code, vtunes, temperature, vdd)
    done = spice.run_many(decks)
    found = {}
    for (key, vtunes), name in zip(points.items(), decks):
        folder, _ = done[name]
        found[key] = {vtune: vco.Point(folder / f"waves_{index}.txt", nodes[name],
                                       vco.MEASURE_CYCLES).frequency
                      for index, vtune in enumerate(vtunes)}
    return found


def choose_code(entry, given=None):
    """The code nearest TARGET at vdd/2, 27 C and the corner's supply, or
    the given code, and the band step to its measured neighbours there."""
    vdd = entry["vdd"]
    middle = round(vdd / 2, 4)
    if given is None:
        guesses = {code: vco._frequency_guess(entry, code, middle) for code in range(vco.CODES)}
        near = sorted(guesses, key=lambda code: abs(guesses[code] - TARGET))[:3]
    elif 0 <= given < vco.CODES:
        near = [given]
    else:
        raise MeasureError(f"code {given} is not a band code")
    measured = {}
    while True:
        todo = {(CALIBRATION_TEMPERATURE, vdd, code): [middle] for code in near if code not in measured}
        for (_, _, code), by_vtune in run_tanks(entry, todo).items():
            measured[code] = by_vtune[middle]
        code = fixed_code(measured) if given is None else given
        missing = [other for other in (code - 1, code + 1)
                   if 0 <= other < vco.CODES and other not in measured]
        if not missing:
            break
        near = missing
    return code, band_step_ppm(measured, code), measured


def main():
    parser = argparse.ArgumentParser(description="drift at a fixed band code over temperature")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--code", type=int, default=None,
                        help="hold this band code instead of the one nearest 4.92 GHz, for checks by hand")
    args = parser.parse_args()
    start = time.time()
    entry = spice.corner(args.corner)
    if args.code is not None and not 0 <= args.code < vco.CODES:
        raise MeasureError(f"code {args.code} is not a band code")

    measured = blocks(entry)
    windows = windows_from(measured)
    for vdd, window in windows.items():
        by_temperature = measured[vdd]
        log(f"{vdd} V: I_cp up to {max(v['icp'] for v in by_temperature.values()) * 1e6:.1f} uA, "
            f"C2 {min(v['c2'] for v in by_temperature.values()) * 1e12:.4f} pF, kick {window['kick']:.4f} V; "
            f"lock window {window['lock_low']:.4f} to {window['lock_high']:.4f} V, acceptance "
            f"{window['accept_low']:.4f} to {window['accept_high']:.4f} V")

    code, step, near = choose_code(entry, args.code)
    log(f"fixed code {code}: " + ", ".join(f"code {c} {f / 1e9:.5f} GHz" for c, f in sorted(near.items()))
        + f" at {entry['vdd'] / 2:.4f} V, 27 C, {entry['vdd']} V")

    points = {}
    for vdd, window in windows.items():
        vtunes = [window[name] for name in ("lock_low", "accept_low", "accept_high", "lock_high")]
        for temperature in TEMPERATURES:
            points[(temperature, vdd, code)] = vtunes
    tanks = run_tanks(entry, points)
    table = {}
    for (temperature, vdd, _), by_vtune in tanks.items():
        table.setdefault(vdd, {})[temperature] = by_vtune
        log(f"{vdd} V, {temperature:g} C: " + ", ".join(
            f"{vtune:.4f} V {f / 1e9:.6f} GHz" for vtune, f in by_vtune.items()))

    # the fixed code must reach the middle of the range at 27 C
    for vdd, window in windows.items():
        by_vtune = table[vdd][CALIBRATION_TEMPERATURE]
        if not by_vtune[window["lock_low"]] <= TARGET <= by_vtune[window["lock_high"]]:
            raise MeasureError(f"code {code} does not reach {TARGET / 1e9} GHz inside the lock window "
                               f"at 27 C and {vdd} V")

    out = {"code": code}
    out.update(figures(table, windows, step))
    for vdd in SUPPLIES:
        tag = f"{vdd * 1000:.0f}mv"
        out[f"kick_{tag}_v"] = windows[vdd]["kick"]
        for name in ("lock_low", "lock_high", "accept_low", "accept_high"):
            out[f"{name}_{tag}_v"] = windows[vdd][name]
    out["icp_max_ua"] = max(v["icp"] for by in measured.values() for v in by.values()) * 1e6
    out["c2_min_pf"] = min(v["c2"] for by in measured.values() for v in by.values()) * 1e12
    spice.report(out)
    print(f"wall_time_s = {time.time() - start:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError, OSError, ValueError, KeyError) as error:
        log(f"drift bench failed: {error}")
        sys.exit(1)
