# ============================================================================
# cosim.py    mash111 in ngspice through d_cosim
# ============================================================================

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from benches import spice
from model.mash111 import mash111

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "mash111_cosim.sv", ROOT / "rtl" / "mash111.sv"]
IMAGE = "mash111_cosim.vvp"

# Bridge and logic timing (s)
# Each delay is kept off the picosecond grid. An event that lands within
# rounding distance of an analog breakpoint or a timepoint stops the
# transient with "timestep too small", and round delays such as 10 ps did so.
ADC_DELAY   = 10.37e-12
LOGIC_DELAY = 350.29e-12
DAC_EDGE    = 49.71e-12

# Demonstration run
CLOCK_PERIOD = 8e-9
CYCLES       = 200
RESET_AT     = 20.4e-9
MAX_STEP     = 10e-12
DEMO_NINT    = 20
DEMO_FRAC    = 10486

# Window the p outputs must change in after div_clk rises (s)
P_DELAY_MIN = 0.2e-9
P_DELAY_MAX = 1.5e-9


def log(message):
    print(message, file=sys.stderr)


# ----------------------------------------------------------------------------
# Image and deck lines
# ----------------------------------------------------------------------------

def build(workdir, top="mash111_cosim", sources=None):
    """Compile a d_cosim top (the modulator's wrapper by default) with Icarus
    into workdir; return the .vvp path.

    spice.run() empties its own run folder, so workdir must not be the
    folder of a run that is still to start."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / (IMAGE if top == "mash111_cosim" else f"{top}.vvp")
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [str(path) for path in (SOURCES if sources is None else sources)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise spice.SimulationError("iverilog not found") from error
    if done.returncode != 0 or not image.exists():
        raise spice.SimulationError(f"iverilog failed: {done.stdout}{done.stderr}")
    return image


def mash_lines(vvp, clk_node, rst_node, p_nodes, nint, frac, vddl_param="vddl",
               vddl_node="vddl", vss_node="vss", frac_mode=True,
               adc_delay=ADC_DELAY, logic_delay=LOGIC_DELAY, dac_edge=DAC_EDGE):
    """SPICE lines for the modulator between div_clk and the p3..p0 nodes.

    p_nodes lists p3 first. The modulus sent is also on p_raw3..p_raw0."""
    if len(p_nodes) != 4:
        raise ValueError("p_nodes must name p3, p2, p1 and p0")
    if not 16 <= int(nint) <= 31 or not 0 <= int(frac) < 65536:
        raise ValueError(f"nint {nint} or frac {frac} out of range")
    raw = [f"p_raw{bit}" for bit in (3, 2, 1, 0)]
    digital = [f"mash_p{bit}_d" for bit in (3, 2, 1, 0)]
    arguments = f'"{vvp}" "+nint={int(nint)}" "+frac={int(frac)}" "+frac_mode={int(bool(frac_mode))}"'
    lines = [
        "* mash111 in d_cosim",
        f"Amash_in [{rst_node} {clk_node}] [mash_rst_d mash_clk_d] mash_adc",
        f".model mash_adc adc_bridge in_low={{{vddl_param}/2}} in_high={{{vddl_param}/2}}"
        f" rise_delay={adc_delay:.6g} fall_delay={adc_delay:.6g}",
        f"Amash [mash_rst_d mash_clk_d] [{' '.join(digital)}] mash_logic",
        f'.model mash_logic d_cosim simulation="ivlng" sim_args=[{arguments}]'
        f" delay={logic_delay:.6g}",
        f"Amash_out [{' '.join(digital)}] [{' '.join(raw)}] mash_dac",
        f".model mash_dac dac_bridge out_low=0 out_high={{{vddl_param}}}"
        f" out_undef={{{vddl_param}/2}} t_rise={dac_edge:.6g} t_fall={dac_edge:.6g}",
    ]
    for node, source in zip(p_nodes, raw):
        lines.append(f"Xmash_{node} {node} {source} {vddl_node} {vss_node} sg13g2_buf_2")
        lines.append(f"Cw_mash_{node} {source} 0 2f")
    return "\n".join(lines) + "\n"


def check_log(log_text, nint, frac):
    """Raise unless the image read the rate and d_cosim kept its timing.

    A failed plusarg ends the Icarus run while ngspice carries on with frozen
    outputs, so the banner is the only proof that the modulator ran."""
    banner = re.search(r"mash111_cosim: nint (\d+) frac (\d+)", log_text)
    if not banner or (int(banner.group(1)), int(banner.group(2))) != (int(nint), int(frac)):
        raise spice.SimulationError("d_cosim image did not report the requested nint and frac")
    for pattern in ("impossible delay", "in the past", "queue overflow", "Cannot open"):
        if pattern in log_text:
            raise spice.SimulationError(f"d_cosim: {pattern}")


def sent_moduli(time_axis, raw_bits, edges, vddl, settle=1.5e-9):
    """Moduli on p_raw3..p_raw0 (columns in that order) settle seconds after each edge."""
    moduli = []
    for edge in edges:
        index = min(np.searchsorted(time_axis, edge + settle), len(time_axis) - 1)
        bits = raw_bits[index] > vddl / 2
        moduli.append(16 + int(np.dot(bits, [8, 4, 2, 1])))
    return np.array(moduli)


# ----------------------------------------------------------------------------
# Demonstration
# ----------------------------------------------------------------------------

def demo_deck(entry, vvp):
    vddl = entry["vddl"]
    stop = RESET_AT + (CYCLES + 1.5) * CLOCK_PERIOD
    p_nodes = ["p3", "p2", "p1", "p0"]
    loads = "\n".join(
        f"Xload_{node} load_{node} {node} vddl vss sg13g2_inv_1\nCw_{node} {node} 0 4f"
        for node in p_nodes)
    return f"""* mash111 d_cosim demonstration
{spice.header(entry)}
.option method=trap

* supplies
Vvddl vddl 0 {vddl}
Vvss  vss  0 0

* clock, 50 ohm source into a kit inverter
Vclk clk_source 0 pulse(0 {vddl} 2n 100p 100p {CLOCK_PERIOD / 2 - 100e-12:.4g} {CLOCK_PERIOD:.4g})
Rclk clk_source clk_in 50
Xclk div_clk clk_in vddl vss sg13g2_inv_1
Cw_clk div_clk 0 3f

* reset released between edges
Vrst rst_source 0 pwl(0 0 {RESET_AT:.4g} 0 {RESET_AT + 100e-12:.4g} {vddl})
Rrst rst_source rst_in 50
Xrst rst_n rst_in vddl vss sg13g2_buf_1
Cw_rst rst_n 0 3f

{mash_lines(vvp, "div_clk", "rst_n", p_nodes, DEMO_NINT, DEMO_FRAC)}
* next-stage loads
{loads}

.control
tran 2p {stop:.6g} 0 {MAX_STEP:.4g}
wrdata waves.txt v(div_clk) v(rst_n) v(p_raw3) v(p_raw2) v(p_raw1) v(p_raw0) v(p3) v(p2) v(p1) v(p0)
.endc
.end
"""


def analyse(folder, vddl):
    """Figures of the demonstration run from its waveforms."""
    wave = spice.wrdata(folder / "waves.txt", 10)
    time_axis = wave[:, 0]
    clock, reset = wave[:, 1], wave[:, 2]
    raw, driven = wave[:, 3:7], wave[:, 7:11]

    # edges after the reset release
    release = spice.crossings(time_axis, reset, vddl / 2, rising=True)
    if len(release) != 1:
        raise spice.SimulationError("reset release not found")
    all_edges = spice.crossings(time_axis, clock, vddl / 2, rising=True)
    all_edges = all_edges[all_edges > release[0]]
    if len(all_edges) < CYCLES + 1:
        raise spice.SimulationError(f"only {len(all_edges)} clock edges after reset")
    edges = all_edges[:CYCLES]

    # moduli sent and driven against the twin
    expected = mash111(DEMO_FRAC, DEMO_NINT, CYCLES)
    sent = sent_moduli(time_axis, raw, edges, vddl)
    seen = sent_moduli(time_axis, driven, edges, vddl)
    mismatches = int(np.sum(sent != expected) + np.sum(seen != expected))

    # p edges against the div_clk edge before them
    rise_delays, fall_delays = [], []
    for bit in range(4):
        for rising, found in ((True, rise_delays), (False, fall_delays)):
            changes = spice.crossings(time_axis, driven[:, bit], vddl / 2, rising=rising)
            changes = changes[changes < edges[-1] + CLOCK_PERIOD]
            for change in changes:
                before = all_edges[all_edges <= change]
                if len(before) == 0:
                    raise spice.SimulationError(f"p{3 - bit} moved before the first edge")
                found.append(change - before[-1])
    if not rise_delays or not fall_delays:
        raise spice.SimulationError("no p transitions")
    rise_delays, fall_delays = np.array(rise_delays), np.array(fall_delays)
    delays = np.concatenate([rise_delays, fall_delays])
    late = int(np.sum((delays < P_DELAY_MIN) | (delays > P_DELAY_MAX)))

    log(f"moduli {sent[:24]} ...")
    return {
        "cosim_cycles":        CYCLES,
        "cosim_mismatches":    mismatches,
        "p_transitions":       len(delays),
        "p_rise_delay_min_ps": round(rise_delays.min() * 1e12, 1),
        "p_rise_delay_max_ps": round(rise_delays.max() * 1e12, 1),
        "p_fall_delay_min_ps": round(fall_delays.min() * 1e12, 1),
        "p_fall_delay_max_ps": round(fall_delays.max() * 1e12, 1),
        "p_delay_violations":  late,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    started = time.time()
    entry = spice.corner(args.corner)
    vddl = entry["vddl"]

    base = Path(spice.workdir("cosim_image"))
    vvp = build(base)
    folder, log_text = spice.run(demo_deck(entry, vvp), "cosim")
    check_log(log_text, DEMO_NINT, DEMO_FRAC)
    figures = analyse(folder, vddl)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"wall_time_s = {time.time() - started:.1f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")
    failed = figures["cosim_mismatches"] or figures["p_delay_violations"]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
