# ============================================================================
# isf.py    oscillator ISF and phase-noise estimate bench
# ============================================================================

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import spice
from model import isf as extractor
from model import phase_noise

TARGET_GHZ = 4.92
KICKS = 36
STEPS_PER_CYCLE = 50
STATE_CYCLES = (32, 48)          # window saved by the state and tail runs
SPACING_CYCLES = 7               # between kicks
SETTLE_CYCLES = 4                # kick transient, within 2% of the shift by 3 at typical
DQ_FRACTION = 0.02               # kick charge as a share of qmax
PULSE_RISE = 1e-12
PULSE_FLAT = 2e-12
TAIL_STEP = 5e-6                 # into ib_vco for df/dI, about 0.45 mA more core current
NOISE_POINTS = 16
FEED_HENRY = 1e3                 # DC feed of frozen nodes, 6 Mohm at 1 kHz
FLICKER_HZ = 1e3
MID_HZ = 10e6
OFFSET_HZ = 1e6

BLOCKS = {"xcore": "vco_core", "xbank": "cap_bank", "xvar": "varactor", "xdet": "amp_detect",
          "xdiv2": "div2_quad", "xbuf": "out_buffer", "xbeta": "bias_beta", "xtrack": "bias_track"}
SUPPLIES = {"0", "vdd", "vddl", "vss"}


class BenchError(RuntimeError):
    pass


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def tank_api():
    """The oscillator bench's deck pieces, imported late so tests run without them."""
    from benches import vco
    return vco


# ----------------------------------------------------------------------------
# Netlist parsing
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def element_nodes(line):
    """Node names of one element line."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        return positional[:-1]
    if kind in "rclvihegfd":
        return tokens[1:3]
    if kind == "m":
        return tokens[1:5]
    if kind == "k" or kind == ".":
        return []
    raise BenchError(f"cannot read the nodes of {tokens[0]!r}")


def subckt_body(name):
    """Ports and element lines of a leaf subcircuit, from the netlist in use."""
    source = os.environ.get("SIGNOFF_NETLIST") or str(spice.ROOT / "circuits" / f"{name}.sp")
    lines = logical_lines(Path(source).read_text())
    start = None
    for index, line in enumerate(lines):
        tokens = line.lower().split()
        if tokens[:2] == [".subckt", name]:
            start = index
        elif start is not None and tokens and tokens[0] == ".ends":
            header = lines[start].split()
            return header[2:], lines[start + 1:index]
    raise BenchError(f"subcircuit {name} not found in {source}")


def frozen_subckt(name):
    """A copy of a subcircuit with every internal node brought out as a port."""
    ports, body = subckt_body(name)
    internal = []
    for line in body:
        if line.startswith("."):
            continue
        for node in element_nodes(line):
            low = node.lower()
            if low not in internal and low not in {p.lower() for p in ports} and low not in SUPPLIES:
                internal.append(low)
    text = "\n".join([f".subckt {name}_frozen {' '.join(ports)} {' '.join(internal)}"]
                     + body + [f".ends {name}_frozen", ""])
    return text, internal


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def setup_lines(code, trim, vtune, tail=0.0):
    vco = tank_api()
    lines = [
        "Vdd  vdd  0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Vss  vss  0 0",
        "* Stand-in for the loop filter's output, held at one vtune; its noise belongs to the loop",
        f"Vtune_source vtune_drive 0 {vtune:.4f}",
        "Rtune vtune_drive vtune 10k",
        "Ctune vtune vss 0.2p",
        vco.tank_lines(code, trim, loads="blocks"),
        vco.bias_lines("track", loads="blocks"),
    ]
    if tail:
        lines.append(f"Itail_step vdd ib_vco dc {tail:.4e}")
    return "\n".join(lines)


def transient_deck(entry, code, trim, vtune, cycle, stop, kicks=(), charge=0.0,
                   probes=("tank_p", "tank_n"), start=0.0, tail=0.0):
    vco = tank_api()
    step = cycle / STEPS_PER_CYCLE
    lines = [
        f"* isf transient code {code} trim {trim}",
        spice.header(entry),
        spice.cells(list(BLOCKS.values())),
        setup_lines(code, trim, vtune, tail),
        vco.initial_conditions(entry, code, vtune),
    ]
    if len(kicks):
        # Charge kicks into tank_p out of tank_n, centred on each kick time
        level = charge / (PULSE_FLAT + PULSE_RISE)
        points = ["0 0"]
        for kick in kicks:
            edge = kick - PULSE_FLAT / 2 - PULSE_RISE
            for offset, value in ((0, 0), (PULSE_RISE, level),
                                  (PULSE_RISE + PULSE_FLAT, level), (2 * PULSE_RISE + PULSE_FLAT, 0)):
                points.append(f"{edge + offset:.6e} {value:.6e}")
        lines.append("Ikick tank_n tank_p PWL(" + " ".join(points) + ")")
    saves = " ".join(node if node.startswith("i(") else f"v({node})" for node in probes)
    lines += [
        ".option method=trap reltol=1e-4 bypass=1",
        ".control",
        f"save {saves}",
        f"tran {step:.5e} {stop:.6e} {start:.6e} {step:.5e}",
        f"wrdata waves.txt {saves}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def frozen_plan(code, trim, vtune):
    """Frozen subcircuits, the edited instance lines and the nodes to hold."""
    setup = setup_lines(code, trim, vtune)
    definitions, lines, held = [], [], []
    sourced = set()
    for line in logical_lines(setup):
        if line[0].lower() == "v":
            sourced.update(node.lower() for node in element_nodes(line))
    for line in logical_lines(setup):
        instance = line.split()[0].lower()
        nodes = element_nodes(line)
        if instance in BLOCKS:
            text, internal = frozen_subckt(BLOCKS[instance])
            definitions.append(text)
            outer = [f"{instance}_{node}" for node in internal]
            lines.append(" ".join([line.split()[0]] + nodes + outer + [BLOCKS[instance] + "_frozen"]))
            held += [(f"{instance}.{node}", f"{instance}_{node}") for node in internal]
        else:
            lines.append(line)
        for node in nodes:
            low = node.lower()
            if low not in SUPPLIES | sourced | {"tank_p", "tank_n"} and (low, low) not in held:
                held.append((low, low))
    return "\n".join(definitions), "\n".join(lines), held


def noise_deck(entry, plan, state, f0):
    definitions, lines, held = plan
    deck = [
        "* isf noise point",
        spice.header(entry),
        spice.cells(list(BLOCKS.values())),
        definitions,
        lines,
        f"Vhold_p tank_p 0 dc {state['tank_p']:.6f} ac 1",
        f"Vhold_n tank_n 0 dc {state['tank_n']:.6f}",
        "Hsense sense 0 poly(2) Vhold_p Vhold_n 0 0.5 -0.5",
        "Hcommon common 0 poly(2) Vhold_p Vhold_n 0 1 1",
    ]
    for index, (saved, node) in enumerate(held):
        deck.append(f"Lfeed{index} {node} feed{index} {FEED_HENRY:g}")
        deck.append(f"Vfeed{index} feed{index} 0 dc {state[saved]:.6f}")
    deck += [
        ".control",
        f"noise v(sense) Vhold_p dec 10 {FLICKER_HZ:g} {max(2 * f0, 1e10):.4g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        f"noise v(common) Vhold_p dec 5 {FLICKER_HZ:g} {MID_HZ:g}",
        "setplot noise3",
        "wrdata common.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(deck)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    try:
        return spice.wrdata(path, columns)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable ({error})") from error


def read_waves(folder, names):
    data = read_table(Path(folder) / "waves.txt", len(names))
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{folder}: waveform holds NaN")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def read_noise(path):
    data = read_table(path, 1)
    frequency, density = data[:, 0], data[:, 1] ** 2
    if frequency.size < 10 or not np.all(np.isfinite(density)) or np.any(density <= 0.0):
        raise BenchError(f"{path}: noise spectrum missing or garbled")
    return frequency, density


def density_at(frequency, density, target):
    if target < frequency[0] or target > frequency[-1]:
        raise BenchError(f"{target:g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(density))))


def coil_inductance(entry):
    """Differential inductance of coil_pi at 100 MHz, from an AC run."""
    deck = "\n".join([
        "* coil inductance",
        spice.header(entry),
        spice.cells([]),
        "Vct ct 0 0",
        "Vss vss 0 0",
        "Xcoil p n ct vss coil_pi",
        "Idrive n p dc 0 ac 1",
        ".control",
        "ac lin 1 100meg 100meg",
        "let henry = imag(v(p) - v(n)) / (2 * pi * 100e6)",
        "print henry",
        ".endc",
        ".end",
        "",
    ])
    _, text = spice.run(deck, f"isf_{entry['name']}_coil")
    value = spice.measures(text).get("henry")
    if value is None or not 1e-11 < value < 1e-7:
        raise BenchError(f"coil inductance not measured ({value})")
    return value


def settle_cycles(offsets, kick_index, next_index, fraction=0.02, floor=0.0):
    """Cycles after a kick until the crossing offset stays near its final value."""
    offsets = np.asarray(offsets, dtype=float)
    before = offsets[kick_index - 1]
    after = offsets[kick_index:next_index]
    final = np.mean(after[len(after) // 2:])
    band = max(fraction * abs(final - before), floor)
    outside = np.nonzero(np.abs(after - final) > band)[0]
    return int(outside[-1] + 1) if outside.size else 0


def worst_stress(levels, devices):
    """Largest forward V_BC, V_CB and reverse V_BE over npn (c, b, e) triples."""
    worst = {"vbc_fwd_max_v": -np.inf, "vcb_max_v": -np.inf, "vbe_rev_max_v": -np.inf}
    for collector, base, emitter in devices:
        vc, vb, ve = (np.asarray(levels[node]) for node in (collector, base, emitter))
        worst["vbc_fwd_max_v"] = max(worst["vbc_fwd_max_v"], float(np.max(vb - vc)))
        worst["vcb_max_v"] = max(worst["vcb_max_v"], float(np.max(vc - vb)))
        worst["vbe_rev_max_v"] = max(worst["vbe_rev_max_v"], float(np.max(ve - vb)))
    return worst


def choose_trim(rows, c0_limit=0.05):
    """Trim code with the lowest Gamma_rms among those with |c0| within the limit."""
    allowed = {trim: row for trim, row in rows.items() if abs(row["c0"]) <= c0_limit}
    if not allowed:
        raise BenchError(f"no trim code keeps |c0| within {c0_limit}")
    return min(allowed, key=lambda trim: (allowed[trim]["gamma_rms"], trim))


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def differential(waves):
    return waves["tank_p"] - waves["tank_n"]


def window_mean(time_points, values, start, stop):
    """Time average of a sampled signal between two instants."""
    inside = (time_points >= start) & (time_points <= stop)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"fewer than three points between {start:g} and {stop:g}")
    return float(np.trapezoid(values[inside], time_points[inside]) / (time_points[inside][-1] - time_points[inside][0]))


def settled_amplitude(time_points, signal, kicks, settle):
    """Mean half peak-to-peak over the settled stretch before each kick."""
    starts = np.concatenate([[time_points[0]], np.asarray(kicks[:-1]) + settle])
    halves = []
    for start, stop in zip(starts, kicks):
        inside = (time_points >= start) & (time_points < stop)
        if np.count_nonzero(inside) < 3:
            raise BenchError(f"no settled stretch before the kick at {stop:g}")
        halves.append(0.5 * (np.max(signal[inside]) - np.min(signal[inside])))
    return float(np.mean(halves))


def kick_settling(crossings, kicks, settle, floor):
    """Worst count of cycles until a kick's crossing offset stays within 2% of its step.

    Offsets are taken from the line through the crossings settled before
    the kick, so slow drift common to both sides drops out."""
    starts = np.concatenate([[crossings[0]], np.asarray(kicks[:-1]) + settle])
    stops = np.concatenate([kicks[1:], [crossings[-1] + 1.0]])
    worst = 0
    for start, kick, stop in zip(starts, kicks, stops):
        before = crossings[(crossings >= start) & (crossings < kick)]
        after = crossings[(crossings >= kick) & (crossings < stop)]
        if before.size < 3 or after.size < 3:
            raise BenchError(f"kick at {kick:g}: too few crossings to time its settling")
        count = np.arange(before.size + after.size)
        slope, intercept = np.polyfit(count[:before.size], before, 1)
        offsets = np.concatenate([before, after]) - (intercept + slope * count)
        worst = max(worst, settle_cycles(offsets, before.size, count.size, floor=floor))
    return worst


def tail_gain(window, base, stepped):
    """df/dI of the centre-tap current, from two runs over the same window."""
    frequencies, currents = [], []
    for waves in (base, stepped):
        time_points = waves["time"]
        edges = extractor.rising_crossings(time_points, differential(waves))
        edges = edges[(edges >= window[0]) & (edges <= window[1])]
        if edges.size < 10:
            raise BenchError(f"{edges.size} cycles in the tail window, oscillator not running")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
        currents.append(window_mean(time_points, waves["i(vsense_ct)"], edges[0], edges[-1]))
    step = currents[1] - currents[0]
    if not abs(step) > 1e-3 * abs(currents[0]):
        raise BenchError(f"tail run moved the core current by only {step:.3g} A")
    return (frequencies[1] - frequencies[0]) / step, step


def flicker_coefficient(frequency, density):
    """K of a density K/f, from the excess at 1 kHz over the density at 10 MHz."""
    low = density_at(frequency, density, FLICKER_HZ)
    return max(low - density_at(frequency, density, MID_HZ), 0.0) * FLICKER_HZ


def extract(entry, code, trims, vtune, inductance):
    """ISF, noise and phase-noise estimate for each trim code at one band code."""
    vco = tank_api()
    guess = 1.0 / (TARGET_GHZ * 1e9)
    first, last = STATE_CYCLES[0] * guess, STATE_CYCLES[1] * guess

    def name(stage, trim):
        return f"isf_{entry['name']}_t{trim}_{stage}"

    # State run for the noise points, and the same window with a tail step
    plans = {trim: frozen_plan(code, trim, vtune) for trim in trims}
    state_names = {trim: sorted({saved for saved, _ in plans[trim][2]} | {"tank_p", "tank_n", "vdd"})
                   + ["i(vsense_ct)"] for trim in trims}
    tail_names = ["tank_p", "tank_n", "i(vsense_ct)"]
    decks = {}
    for trim in trims:
        decks[name("state", trim)] = transient_deck(entry, code, trim, vtune, guess, last,
                                                   probes=state_names[trim], start=first)
        decks[name("tail", trim)] = transient_deck(entry, code, trim, vtune, guess, last,
                                                  probes=tail_names, start=first, tail=TAIL_STEP)
    done = spice.run_many(decks)

    results = {}
    decks = {}
    for trim in trims:
        state_time, state = read_waves(done[name("state", trim)][0], state_names[trim])
        tail_time, tail = read_waves(done[name("tail", trim)][0], tail_names)
        state["time"], tail["time"] = state_time, tail_time
        vd = differential(state)
        edges = extractor.rising_crossings(state_time, vd)
        if edges.size < 10:
            raise BenchError(f"trim {trim}: {edges.size} cycles in the state window, oscillator not running")
        period = extractor.period(edges)
        log(f"isf: trim {trim} runs at {1e-9 / period:.4f} GHz")
        gain, step = tail_gain((first, last), state, tail)
        span = state_time >= edges[0]
        charge = DQ_FRACTION * 0.5 * (np.max(vd[span]) - np.min(vd[span])) / ((2 * np.pi / period) ** 2 * inductance)

        # The kicked runs match the state run up to their first kick
        anchor = edges[-3]
        slots = SPACING_CYCLES * np.arange(KICKS) + (np.arange(KICKS) + 0.5) / KICKS
        kicks = anchor + slots * period
        stop = anchor + (SPACING_CYCLES * KICKS + 1) * period
        for scale, stage in ((1.0, "kicked"), (0.0, "reference")):
            decks[name(stage, trim)] = transient_deck(entry, code, trim, vtune, period, stop, kicks,
                                                     scale * charge, start=anchor - SPACING_CYCLES * period)

        # Noise points over the last full cycle of the state window
        phases = 2 * np.pi * (np.arange(NOISE_POINTS) + 0.5) / NOISE_POINTS
        moments = edges[-2] + phases / (2 * np.pi) * (edges[-1] - edges[-2])
        for point, moment in enumerate(moments):
            values = {node: float(np.interp(moment, state_time, wave)) for node, wave in state.items()}
            decks[name(f"noise{point:02d}", trim)] = noise_deck(entry, plans[trim], values, 1.0 / period)

        results[trim] = {"kicks": kicks, "dq": charge, "phases": phases, "tail_gain": gain,
                         "tail_step": step, "stress": worst_stress(state, getattr(vco, "NPN", []))}

    done = spice.run_many(decks)

    for trim in trims:
        row = results[trim]
        time_points, waves = read_waves(done[name("kicked", trim)][0], ["tank_p", "tank_n"])
        vd = differential(waves)
        reference_time, reference = read_waves(done[name("reference", trim)][0], ["tank_p", "tank_n"])
        crossings = extractor.rising_crossings(time_points, vd)
        period = extractor.period(crossings)
        settle = SETTLE_CYCLES * period
        amplitude = settled_amplitude(time_points, vd, row["kicks"], settle)
        qmax = amplitude / ((2 * np.pi / period) ** 2 * inductance)

        # The reference carries the same pulse corners at zero charge, so the
        # steps that ngspice cuts at every edge and the slow drift drop out.
        found = extractor.from_record(time_points, vd, row["kicks"], row["dq"], qmax, settle=settle,
                                      reference=(reference_time, differential(reference)))
        floor = 0.02 * float(np.sqrt(np.mean(found.shift ** 2)))
        settling = kick_settling(crossings, row["kicks"], settle, floor)

        white, flicker, common = [], [], []
        for point in range(NOISE_POINTS):
            folder = done[name(f"noise{point:02d}", trim)][0]
            frequency, density = read_noise(folder / "noise.txt")
            white.append(density_at(frequency, density, 1.0 / period))
            flicker.append(flicker_coefficient(frequency, density))
            frequency, density = read_noise(folder / "common.txt")
            common.append(flicker_coefficient(frequency, density))
        white, flicker = np.array(white), np.array(flicker)

        source = phase_noise.Source("tank", found, row["phases"], white,
                                    flicker if np.max(flicker) > 0.0 else None)
        path = phase_noise.CommonMode("tail", row["tail_gain"], float(np.mean(common)))
        row.update({
            "period": period,
            "amplitude": amplitude,
            "qmax": qmax,
            "isf": found,
            "settling": settling,
            "white": white,
            "flicker": flicker,
            "common": np.array(common),
            "gamma_rms": found.rms,
            "c0": found.c0,
            "c1": found.c1,
            "pn": float(phase_noise.phase_noise_dbc(OFFSET_HZ, [source], qmax, [path])),
            "corner": phase_noise.corner_1f3([source], [path], qmax),
            "corner_differential": phase_noise.corner_1f3([source]) if source.flicker is not None else 0.0,
            "flicker_corner": float(np.mean(flicker) / np.mean(white)),
        })
    return results


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def write_table(row, folder):
    found = row["isf"]
    noise = np.interp(found.phase, row["phases"], row["white"], period=2 * np.pi)
    with open(Path(folder) / "isf.csv", "w") as handle:
        handle.write("phase_deg,gamma,shift_fs,white_a2_hz\n")
        for phase, gamma, shift, white in zip(found.phase, found.gamma, found.shift, noise):
            handle.write(f"{np.degrees(phase):.2f},{gamma:.5f},{shift * 1e15:.3f},{white:.4e}\n")
    with open(Path(folder) / "noise.csv", "w") as handle:
        handle.write("phase_deg,white_a2_hz,flicker_a2\n")
        for phase, white, flicker in zip(row["phases"], row["white"], row["flicker"]):
            handle.write(f"{np.degrees(phase):.2f},{white:.4e},{flicker:.4e}\n")


def write_plot(row, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model import vdp

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 2.8), dpi=80)
    found = row["isf"]
    left.plot(np.degrees(found.phase), found.gamma, "o-", markersize=3, linewidth=1)
    left.plot(np.degrees(row["phases"]), found.at(row["phases"]) * np.sqrt(row["white"] / row["white"].max()),
              "s--", markersize=3, linewidth=0.8)
    left.legend(["Gamma", "Gamma x alpha"], fontsize=7)
    left.set_title("Tank ISF, differential kick", fontsize=9)
    left.set_xlabel("phase from rising crossing (deg)", fontsize=8)
    for mu in (0.1, 1.0, 3.0):
        run = vdp.kicked_runs(mu)
        shape = extractor.from_runs(run["time"], run["reference"], run["kicked"], run["kick_times"],
                                    run["dq"], run["qmax"], run["settle"])
        right.plot(np.degrees(shape.phase), shape.gamma / np.max(np.abs(shape.gamma)), linewidth=1,
                   label=f"mu {mu:g}")
    right.legend(fontsize=7)
    right.set_title("van der Pol ISF, peak normalised", fontsize=9)
    right.set_xlabel("phase from rising crossing (deg)", fontsize=8)
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="oscillator ISF bench")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--code", type=int, default=None, help="band code, default nearest 4.92 GHz")
    parser.add_argument("--trims", default=None, help="comma list of trim codes, or all")
    parser.add_argument("--plot", action="store_true")
    args = parser.parse_args()

    start = time.time()
    entry = spice.corner(args.corner)
    vco = tank_api()
    vtune = entry["vdd"] / 2
    if args.trims == "all":
        trims = list(range(8))
    elif args.trims:
        trims = [int(value) for value in args.trims.split(",")]
    else:
        trims = [vco.DEFAULT_TRIM]

    try:
        code = args.code if args.code is not None else vco.code_for(entry, TARGET_GHZ)
        inductance = coil_inductance(entry)
        results = extract(entry, code, trims, vtune, inductance)
    except (spice.SimulationError, BenchError, extractor.IsfError) as error:
        log(f"isf: {error}")
        return 1

    figures = {}
    if len(trims) > 1:
        for trim, row in results.items():
            figures[f"gamma_rms_t{trim}"] = row["gamma_rms"]
            figures[f"c0_t{trim}"] = row["c0"]
            figures[f"pn_1mhz_est_dbc_t{trim}"] = row["pn"]
            figures[f"amplitude_v_t{trim}"] = row["amplitude"]
            figures[f"tail_dfdi_mhz_ma_t{trim}"] = row["tail_gain"] * 1e-9
            figures[f"corner_1f3_khz_t{trim}"] = row["corner"] / 1e3
        try:
            figures["best_trim"] = choose_trim(results)
        except BenchError as error:
            log(f"isf: {error}")
            return 1

    row = results[vco.DEFAULT_TRIM if vco.DEFAULT_TRIM in results else trims[0]]
    figures.update({
        "code": code,
        "trim": vco.DEFAULT_TRIM if vco.DEFAULT_TRIM in results else trims[0],
        "f_ghz": 1e-9 / row["period"],
        "amplitude_v": row["amplitude"],
        "qmax_fc": row["qmax"] * 1e15,
        "dq_fc": row["dq"] * 1e15,
        "kicks": KICKS,
        "kick_settle_cycles": row["settling"],
        "gamma_rms": row["gamma_rms"],
        "c0": row["c0"],
        "c1": row["c1"],
        "isf_skew": row["isf"].skew(),
        "noise_white_pa2_hz": float(np.mean(row["white"])) * 1e24,
        "flicker_corner_khz": row["flicker_corner"] / 1e3,
        "tail_dfdi_mhz_ma": row["tail_gain"] * 1e-9,
        "tail_step_ua": row["tail_step"] * 1e6,
        "cm_flicker_pa2": float(np.mean(row["common"])) * 1e24,
        "corner_1f3_differential_khz": row["corner_differential"] / 1e3,
        "corner_1f3_khz": row["corner"] / 1e3,
        "pn_1mhz_est_dbc": row["pn"],
    })
    figures.update(row["stress"])

    for trim, result in results.items():
        folder = spice.workdir(f"isf_{entry['name']}_t{trim}_table")
        write_table(result, folder)
        log(f"isf: trim {trim} tables in {folder}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"wall_time_s = {time.time() - start:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")
    sys.stdout.flush()

    if args.plot or os.environ.get("ECHOLOCK_PLOTS") == "1":
        write_plot(row, spice.ROOT / "doc" / "plots" / f"isf_{entry['name']}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
