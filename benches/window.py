# ============================================================================
# window.py    lock_window limits on div2_quad's own phases
# ============================================================================

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches import bias, divider, measure, spice
from benches.bias import OUTPUTS

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["div2_quad", "lock_window", "bias_beta", "bias_track"]
PORTS = ["ref", "div", "i_p", "i_n", "q_p", "q_n", "frac", "en", "outside", "ib", "vdd", "vddl", "vss"]

# Oscillator rate (Hz) and tap amplitude (V peak a side) of the two segments,
# the divider bench's drive
SEGMENTS = divider.SEGMENTS

# Quarter edges between the two events that set the flag, by mode
COUNTS = {"int": 3, "frac": 10}

# Trials of each segment: mode and offset of div against ref in quarter
# periods. Each offset lies at least 0.4 of a quarter period inside its side
# of the count boundary, so its flag is known whatever the phase of I
# against the reference. The two segments together hold both modes, both
# sides and both flag values. The first trial after the rate step is a late
# one, so its edges come last.
TRIALS = [
    [("int", -1.6), ("frac", 10.5)],
    [("int", 3.5), ("frac", -8.6)],
]

# Source, loads and timing
TAP_OFFSET  = divider.TAP_OFFSET
SOURCE_OHMS = divider.SOURCE_OHMS
CLK_LOAD    = 100e-15                 # clk_i and clk_q ports, a side
PATH_LOAD   = 40e-15                  # estimate of the MMD path and the phase sampler, a side
REF_OHMS    = 50
REF_EDGE    = 100e-12
DIV_OHMS    = 200                     # cml2cmos output inverter
DIV_EDGE    = 60e-12                  # about its 40 ps 20-80% edge
DIV_HIGH    = 2e-9
REF_PERIOD  = 8e-9
LEAD_FALL   = 7.0e-9                  # ref starts high, and its first fall resets the block
EN_RISE     = 0.5e-9
FIRST_REF   = 10.0e-9
READ_BEFORE = 0.2e-9                  # flag read this long before the next rising edge of ref
RAMP        = divider.AMPLITUDE_RAMP
SETTLE      = 1e-9                    # after the rate step, no grid edge is used
START       = 2.5e-9                  # after the first reset starts, no grid edge is used
FLAG_LOAD   = 10e-15
APERTURE    = 50e-12                  # sampling instant's largest distance from a clock's mid-rail crossing

# Rate step this long after a falling edge of ref, when the reset has ended
STEP_AFTER_FALL = 2.1e-9

# 50 steps a cycle of the faster rate, as in the divider bench. A 10 ps step
# stopped the transient in div2_quad's first cycle.
MAX_STEP = 1 / (50 * max(frequency for frequency, _ in SEGMENTS))
OPTIONS  = "method=trap reltol=1e-3 rshunt=1e9"

T_LEVELS = ["a", "b", "c"]
FLAGS = [f"t{k}{level}" for k in range(4) for level in T_LEVELS]
COLUMNS = (["ref", "div", "outside", "frac"] + [f"ck{k}" for k in range(4)]
           + ["ref_seen", "div_seen"] + FLAGS + ["i_vdd", "i_vddl"])


def log(message):
    print(message, file=sys.stderr, flush=True)



# ----------------------------------------------------------------------------
# Trial plan
# ----------------------------------------------------------------------------

def plan(segments=SEGMENTS, trials=TRIALS):
    """(reference rising edges, [(segment, mode, offset s, expected flag)],
    rate step time, stop time), one trial a reference cycle."""
    if len(trials) != len(segments) or not all(trials):
        raise measure.MeasureError("every segment needs its own trials")
    edges, rows = [], []
    for index, (frequency, _) in enumerate(segments):
        quarter = 0.5 / frequency
        for mode, quarters in trials[index]:
            edges.append(FIRST_REF + len(rows) * REF_PERIOD)
            expected = abs(quarters) >= COUNTS[mode] - 0.5
            rows.append((index, mode, quarters * quarter, expected))
    switch = edges[len(trials[0]) - 1] + REF_PERIOD / 2 + STEP_AFTER_FALL
    stop = edges[-1] + REF_PERIOD
    return np.array(edges), rows, switch, stop


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def source_lines(vddl, edges, rows):
    ref = [(0, vddl), (LEAD_FALL - REF_EDGE / 2, vddl), (LEAD_FALL + REF_EDGE / 2, 0)]
    div, frac = [(0, 0)], [(0, 0)]
    for start in edges:
        fall = start + REF_PERIOD / 2
        ref += [(start - REF_EDGE / 2, 0), (start + REF_EDGE / 2, vddl),
                (fall - REF_EDGE / 2, vddl), (fall + REF_EDGE / 2, 0)]
    for start, (_, mode, offset, _) in zip(edges, rows):
        at = start + offset
        div += [(at - DIV_EDGE / 2, 0), (at + DIV_EDGE / 2, vddl),
                (at + DIV_HIGH - DIV_EDGE / 2, vddl), (at + DIV_HIGH + DIV_EDGE / 2, 0)]
        # mode changes inside the reset after the previous falling edge of ref
        change = start - REF_PERIOD / 2 + 0.8e-9 if start > FIRST_REF else LEAD_FALL + 0.5e-9
        level = vddl if mode == "frac" else 0
        frac += [(change, frac[-1][1]), (change + 0.1e-9, level)]
    return "\n".join([
        f"Vref ref_src 0 {pwl(ref)}",
        f"Rref ref_src ref {REF_OHMS}",
        f"Vdiv div_src 0 {pwl(div)}",
        f"Rdiv div_src div {DIV_OHMS}",
        f"Vfrac frac 0 {pwl(frac)}",
    ])


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def npn_terminals(path, instance, nets):
    """(device, c, b, e) of every npn13G2 in a flat leaf cell placed as
    instance on nets (port order)."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    lines = [line.split(";")[0].strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    header = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if header is None:
        raise spice.SimulationError(f"{path}: no .subckt line")
    ports = [token for token in header.split()[2:] if "=" not in token]
    if len(ports) != len(nets):
        raise spice.SimulationError(f"{path}: {len(ports)} ports, {len(nets)} nets given")
    mapping = dict(zip(ports, nets))
    found = []
    for line in lines:
        tokens = line.split()
        if len(tokens) > 4 and tokens[0][0] in "Xx" and "npn13G2" in tokens:
            nodes = [mapping.get(node, f"{instance}.{node}") for node in tokens[1:4]]
            found.append((f"{instance}.{tokens[0]}".lower(), *nodes))
    return found


def devices():
    found = divider.npn_terminals([
        ("Xdiv2", "div2_quad", ["ck_p", "ck_n", "i_p", "i_n", "q_p", "q_n", "vdd", "it_div2", "vdd_div2", "0"]),
    ])
    found += npn_terminals(ROOT / "circuits" / "lock_window.sp", "xwin",
                           ["ref", "div", "i_p", "i_n", "q_p", "q_n", "frac", "en", "outside",
                            "it_win", "vdd_win", "vddl_win", "0"])
    if len(found) < 20:
        raise spice.SimulationError(f"only {len(found)} npn devices found for the stress check")
    return found


def bias_lines():
    used = {"it_div2", "it_win"}
    spares = [bias.diode_load(net, k) for k, net in enumerate(OUTPUTS) if net not in used]
    return bias.bias_lines(vdd="vdd", vss="0") + "\n".join(spares)


def bias_guess(entry):
    """The bias blocks solved alone into nmos diodes like the blocks' own
    references."""
    return bias.solved_alone(entry, bias_lines(), ["it_win", "it_div2"], "window")


def block_guess(entry):
    """Starting values of div2_quad at its balanced point and of the
    receivers of lock_window."""
    vdd, temp = entry["vdd"], entry["temp"]
    guess = divider.starting_guess(vdd, entry["vddl"], temp, [], ("i_p", "i_n"), ("q_p", "q_n"), "div_clk")
    guess = {node: value for node, value in guess.items()
             if node.startswith("xdiv2.") or node in ("i_p", "i_n", "q_p", "q_n")}
    vbe = 0.85 - 1.5e-3 * (temp - 27)
    follower = vdd - 0.1 - vbe
    for node in ("ci_a", "ci_b", "cq_a", "cq_b"):
        guess[f"xwin.{node}"] = vdd - 0.15
    for node in ("ti", "tq"):
        guess[f"xwin.{node}"] = follower - vbe
    return guess


def deck(entry, rows, edges, switch, stop, guess, stress):
    vdd, vddl = entry["vdd"], entry["vddl"]
    loads = "\n".join(f"C{node} {node} 0 {CLK_LOAD + PATH_LOAD:.4g}" for node in ("i_p", "i_n", "q_p", "q_n"))
    nodeset = ".nodeset " + " ".join(f"v({node})={value:.5g}" for node, value in guess.items())
    saved = " ".join([f"v({name})" for name in ("ref", "div", "outside", "frac")]
                     + [f"v(xwin.{name})" for name in COLUMNS[4:-2]]
                     + ["i(vm_win)", "i(vm_winl)"])
    rates = " and ".join(f"{frequency / 1e9:.2f}" for frequency, _ in SEGMENTS)
    return f"""* lock_window at {rates} GHz
{spice.header(entry)}
{spice.cells(CELLS)}

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------

Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vm_div2 vdd vdd_div2 0
Vm_win vdd vdd_win 0
Vm_winl vddl vddl_win 0
{bias_lines()}

* ----------------------------------------------------------------------------
* oscillator taps behind their source impedance, and div2_quad
* ----------------------------------------------------------------------------

{divider.tap_lines(vdd - TAP_OFFSET, SEGMENTS, switch)}
Rtap_p tap_p ck_p {SOURCE_OHMS}
Rtap_n tap_n ck_n {SOURCE_OHMS}
Xdiv2 ck_p ck_n i_p i_n q_p q_n vdd it_div2 vdd_div2 0 div2_quad
{loads}

* ----------------------------------------------------------------------------
* reference, divider edge and the block
* ----------------------------------------------------------------------------

{source_lines(vddl, edges, rows)}
Ven en 0 pwl(0 0 {EN_RISE:.6g} 0 {EN_RISE + 0.1e-9:.6g} {vddl})
Xwin ref div i_p i_n q_p q_n frac en outside it_win vdd_win vddl_win 0 lock_window
Cflag outside 0 {FLAG_LOAD:.4g}
{nodeset}

* The flops' dynamic nodes have no DC path while their clock is still, and
* without a shunt the operating point ends in NaN.
.option {OPTIONS}
.control
tran {MAX_STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}
wrdata waves.txt {saved}
{stress}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def grid_edges(time_axis, clocks, level, rising=True):
    """Rising (or falling) edges of the four sampling clocks, merged in time order."""
    found = [spice.crossings(time_axis, clock, level, rising) for clock in clocks]
    if len(found) != 4 or any(edges.size < 2 for edges in found):
        raise measure.MeasureError("a sampling clock does not run")
    return np.sort(np.concatenate(found))


def spans(edges, count, start, stop):
    """(least, largest) time spanned by count consecutive grid spacings
    that lie between start and stop.

    The grid must alternate among its four phases, so that no spacing is
    missing or doubled."""
    edges = measure.series("grid edges", edges, least=count + 2)
    if count < 1:
        raise measure.MeasureError("count must be at least one")
    first = np.nonzero(edges >= start)[0]
    first = first[first + count < edges.size]
    first = first[edges[first + count] <= stop]
    if first.size < 4:
        raise measure.MeasureError(f"fewer than four starting edges between {start:.4g} and {stop:.4g} s")
    spacing = np.diff(edges[first[0]:first[-1] + count + 1])
    typical = np.median(spacing)
    if np.any(spacing <= 0.5 * typical) or np.any(spacing >= 1.5 * typical):
        raise measure.MeasureError("the sampling clocks do not interleave evenly")
    widths = edges[first + count] - edges[first]
    return float(widths.min()), float(widths.max())


def limits(inner_span, outer_span, skew):
    """Least and largest |offset| at which the flag turns on, late side
    (div after ref) and early side.

    skew holds each trial's (ref to ref_seen) less (div to div_seen)
    delay. A slower ref path moves the late limit out and the early one in."""
    skew = measure.series("path skew", skew, least=1)
    if not 0 < inner_span <= outer_span:
        raise measure.MeasureError("spans must be positive and in order")
    return {
        "late": (inner_span + skew.min(), outer_span + skew.max()),
        "early": (inner_span - skew.max(), outer_span - skew.min()),
    }


def flag_at(time_axis, flag, at, vddl):
    """Level of the flag at each read time, refusing one near mid-rail."""
    values = np.interp(at, time_axis, flag)
    unclear = np.abs(values - vddl / 2) < 0.3 * vddl
    if np.any(unclear):
        raise measure.MeasureError(f"flag undecided at {at[unclear][0] * 1e9:.3f} ns")
    if at.max() > time_axis[-1] or at.min() < time_axis[0]:
        raise measure.MeasureError("a flag read lies outside the record")
    return values > vddl / 2


def first_after(edges, at, within):
    """The first edge after each time, within a span, else an error."""
    index = np.searchsorted(edges, at)
    if np.any(index >= edges.size) or np.any(edges[np.minimum(index, edges.size - 1)] - at > within):
        raise measure.MeasureError("an expected edge is missing")
    return edges[index]


def skews(time_axis, waves, starts, rows, vddl):
    """Per trial, delay from ref to ref_seen less delay from div to div_seen."""
    level = vddl / 2
    ref = spice.crossings(time_axis, waves["ref"], level, True)
    div = spice.crossings(time_axis, waves["div"], level, True)
    ref_seen = spice.crossings(time_axis, waves["ref_seen"], level, True)
    div_seen = spice.crossings(time_axis, waves["div_seen"], level, True)
    offsets = np.array([row[2] for row in rows])
    ref_at = first_after(ref, starts - 0.2e-9, 0.4e-9)
    div_at = first_after(div, starts + offsets - 0.2e-9, 0.4e-9)
    return ((first_after(ref_seen, ref_at, 1.5e-9) - ref_at)
            - (first_after(div_seen, div_at, 1.5e-9) - div_at))


def clock_start(grid, before):
    """Time from which the grid runs without a gap of more than half a
    spacing again, up to the given time."""
    grid = measure.series("grid edges", grid, least=8)
    spacing = np.diff(grid)
    typical = np.median(spacing)
    gaps = np.nonzero((spacing > 1.5 * typical) & (grid[1:] <= before))[0]
    return float(grid[gaps[-1] + 1]) if gaps.size else float(grid[0])


def count_range(grid, first, second, aperture):
    """Least and most grid edges between two flag edges, for any sampling
    aperture within the given span of the flags' mid-rail crossing."""
    grid = measure.series("grid edges", grid, least=2)
    if second < first:
        first, second = second, first
    least = int(np.count_nonzero((grid > first + aperture) & (grid <= second - aperture)))
    most = int(np.count_nonzero((grid > first - aperture) & (grid <= second + aperture)))
    return least, most


def counts(time_axis, waves, at, vddl):
    """Quarter edges counted by the t flags at each time, three at most a phase."""
    total = np.zeros(len(at), dtype=int)
    for name in FLAGS:
        total += (np.interp(at, time_axis, waves[name]) > vddl / 2).astype(int)
    return total


def analyse(name, folder, run_log, entry, rows, edges, switch, devices):
    vddl = entry["vddl"]
    data = spice.wrdata(Path(folder) / "waves.txt", len(COLUMNS))
    time_axis = data[:, 0]
    waves = {column: data[:, k + 1] for k, column in enumerate(COLUMNS)}
    starts = edges

    # Flags and counts against the trials and the grid
    clocks = [waves[f"ck{k}"] for k in range(4)]
    grid = grid_edges(time_axis, clocks, vddl / 2)
    flags = flag_at(time_axis, waves["outside"], starts + REF_PERIOD - READ_BEFORE, vddl)
    seen = counts(time_axis, waves, starts + REF_PERIOD / 2 - 0.1e-9, vddl)
    ref_seen = spice.crossings(time_axis, waves["ref_seen"], vddl / 2, True)
    div_seen = spice.crossings(time_axis, waves["div_seen"], vddl / 2, True)
    misses = []
    for k, ((segment, mode, offset, expected), flag) in enumerate(zip(rows, flags)):
        first = first_after(ref_seen, np.array([starts[k]]), 1.5e-9)[0]
        second = first_after(div_seen, np.array([starts[k] + offset]), 1.5e-9)[0]
        least, most = count_range(grid, first, second, APERTURE)
        log(f"{name}: {SEGMENTS[segment][0] / 1e9:.2f} GHz {mode:4s} {offset * 1e12:+7.1f} ps "
            f"count {seen[k]:2d} (grid {least} to {most}) flag {int(flag)} expected {int(expected)}")
        if flag != expected or not least <= seen[k] <= most:
            misses.append(k)

    # Disabled at the start, the flag must be high
    disabled = float(np.interp(EN_RISE - 0.05e-9, time_axis, waves["outside"]))
    if disabled < 0.8 * vddl:
        raise measure.MeasureError(f"{name}: outside is {disabled:.3f} V while disabled")

    # Delay from ref fall to the new flag
    falls = spice.crossings(time_axis, waves["ref"], vddl / 2, False)
    changes = np.sort(np.concatenate([spice.crossings(time_axis, waves["outside"], vddl / 2, rising)
                                      for rising in (True, False)]))
    delays = [changes[(changes > fall) & (changes < fall + 2e-9)][0] - fall for fall in falls
              if np.any((changes > fall) & (changes < fall + 2e-9))]

    # Window limits from the grid and the path skew
    grid_falls = grid_edges(time_axis, clocks, vddl / 2, rising=False)
    running = LEAD_FALL + START
    started = clock_start(grid, LEAD_FALL)
    if started > LEAD_FALL - 2.2e-9:
        raise measure.MeasureError(f"{name}: the clocks run from {started * 1e9:.2f} ns, too late for the first reset")
    skew = skews(time_axis, waves, starts, rows, vddl)
    found = {}
    for segment, (frequency, _) in enumerate(SEGMENTS):
        chosen = [k for k, row in enumerate(rows) if row[0] == segment]
        first = switch + RAMP + SETTLE if segment else running
        last = switch if segment == 0 else starts[chosen[-1]] + REF_PERIOD / 2
        for mode, count in COUNTS.items():
            inner = min(spans(edges, count - 1, first, last)[0] for edges in (grid, grid_falls))
            outer = max(spans(edges, count, first, last)[1] for edges in (grid, grid_falls))
            found[(segment, mode)] = limits(inner, outer, skew[chosen])
        log(f"{name}: {frequency / 1e9:.2f} GHz skew {skew[chosen].min() * 1e12:+.1f} to "
            f"{skew[chosen].max() * 1e12:+.1f} ps")

    # Supply and stress
    steady = time_axis > starts[0]
    values = spice.measures(run_log)
    stress = [values.get(f"vbcf{k}") for k in range(len(devices))]
    if any(value is None for value in stress):
        raise measure.MeasureError(f"{name}: a device stress was not printed")
    worst = int(np.argmax(stress))
    log(f"{name}: worst forward V_BC {stress[worst]:.3f} V on {devices[worst][0]}")
    return {
        "limits": found,
        "misses": misses,
        "flags": flags,
        "counts": seen,
        "flag_delay": max(delays) if delays else None,
        "disabled": disabled,
        "clock_start": started - EN_RISE,
        "vdd_ma": 1e3 * float(np.mean(waves["i_vdd"][steady])),
        "vddl_ma": 1e3 * float(np.mean(waves["i_vddl"][steady])),
        "vbc_fwd": max(stress),
    }


def figures(found, segments=SEGMENTS):
    """Row figures and each limit by side and frequency, in ps."""
    out = {}
    integer, fractional = [], []
    for (segment, mode), sides in found.items():
        frequency = segments[segment][0]
        t_in = 2 / frequency
        tag = f"{frequency / 1e9:.2f}".replace(".", "p")
        for side, (inner, outer) in sides.items():
            out[f"{mode}_{side}_inner_{tag}_ps"] = inner * 1e12
            out[f"{mode}_{side}_outer_{tag}_ps"] = outer * 1e12
            if mode == "int":
                integer.append((inner, outer))
            else:
                fractional.append((inner - 2 * t_in, outer - 2 * t_in))
    if not integer or not fractional:
        raise measure.MeasureError("both modes must have limits")
    rows = {
        "int_inner_ps": min(pair[0] for pair in integer) * 1e12,
        "int_outer_ps": max(pair[1] for pair in integer) * 1e12,
        "frac_inner_margin_ps": min(pair[0] for pair in fractional) * 1e12,
        "frac_outer_margin_ps": max(pair[1] for pair in fractional) * 1e12,
    }
    return rows, out


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="lock_window testbench")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    began = time.monotonic()
    entry = spice.corner(arguments.corner)

    found = devices()
    edges, rows, switch, stop = plan()
    log(f"window: {len(rows)} trials, rate step at {switch * 1e9:.3f} ns, stop at {stop * 1e9:.3f} ns, "
        f"{len(found)} HBTs checked for stress")
    guess = dict(bias_guess(entry), **block_guess(entry))
    name = f"window_{entry['name']}"
    text = deck(entry, rows, edges, switch, stop, guess, divider.stress_lines(found))
    folder, run_log = spice.run(text, name)
    result = analyse(name, folder, run_log, entry, rows, edges, switch, found)
    if result["flag_delay"] is None:
        raise measure.MeasureError(f"{name}: the flag never changed after a falling edge of ref")
    if result["misses"]:
        raise measure.MeasureError(f"{name}: trials {result['misses']} flagged against their count")
    rows_found, each = figures(result["limits"])

    for key, value in rows_found.items():
        print(f"{key} = {value:.1f}")
    for key, value in each.items():
        print(f"{key} = {value:.1f}")
    print(f"trials = {len(rows)}")
    print(f"trial_misses = {len(result['misses'])}")
    print(f"flag_delay_ps = {result['flag_delay'] * 1e12:.1f}")
    print(f"outside_disabled_v = {result['disabled']:.3f}")
    print(f"clock_start_ns = {result['clock_start'] * 1e9:.2f}")
    print(f"vdd_ma = {result['vdd_ma']:.3f}")
    print(f"vddl_ma = {result['vddl_ma']:.3f}")
    print(f"vbc_fwd_max_v = {result['vbc_fwd']:.3f}")
    print(f"wall_time_s = {time.monotonic() - began:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, OSError, ValueError) as error:
        log(f"window: {error}")
        sys.exit(1)
