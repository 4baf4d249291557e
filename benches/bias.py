# ============================================================================
# bias.py    bias start-up, tracking currents and output buffer
# ============================================================================

import argparse
import sys
import time

import numpy as np

from benches import spice

OUTPUTS = [
    "it_vco", "it_amp", "it_div2", "it_d23a", "it_d23b", "it_d23c", "it_d23d",
    "it_rta", "it_rtb", "it_rtc", "it_rtd", "it_c2c", "it_cp", "it_mon", "it_buf",
    "it_sel", "it_smp", "it_win",
]

F_CLOCK = 5.04e9
TAP_OFFSET = 0.95                 # tap DC below vdd
SOURCE_OHM = 150
LOAD_FF = 200
ICP_RATIO = 8.8                   # 0.44 mA pump from its 50 uA ib
R1_HALF = "w=2u l=46.2u b=0"      # each half of R1 as drawn in loop_filter
BUFFER_NX = 4

CROSSINGS = {
    "slow_cold": ("slow", -40),
    "fast_hot":  ("fast", 125),
}


def log(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Shared bias instances
# ----------------------------------------------------------------------------

def bias_lines(vdd="vdd", vss="0", en=None, beta_out="ib_track"):
    """bias_beta and bias_track with the it_* nets named as the port list."""
    en = en or vdd
    return "\n".join([
        f"Xbias_beta  {en} {beta_out} {vdd} {vss} bias_beta",
        f"Xbias_track {en} ib_track {' '.join(OUTPUTS)} {vdd} {vss} bias_track",
        "",
    ])


def solved_alone(entry, lines, used, tag):
    """Node voltages of bias_beta and bias_track solved alone, with the
    outputs in used into nmos diodes like the blocks' own references and
    lines giving the instances and the other outputs' loads. A bias that
    did not start, read on the first output in used, is an error."""
    loads = "\n".join(f"XMload_{name} {name} {name} 0 0 sg13_hv_nmos w=5u l=0.5u ng=2" for name in used)
    text = f"""* {tag} bias alone
{spice.header(entry)}
{spice.cells(["bias_beta", "bias_track"])}
Vvdd vdd 0 {entry["vdd"]}
{lines}
{loads}
.control
op
print all
.endc
.end
"""
    name = f"{tag}_bias_{entry['name']}"
    _, solved = spice.run(text, name)
    values = {node: value for node, value in spice.measures(solved).items()
              if node.startswith(("xbias_", "ib_track", "it_"))}
    if len(values) < 20 or not 0.5 < values.get(used[0], 0) < 1.5:
        raise spice.SimulationError(f"{name}: the bias did not start")
    return values


def tap_lines(taps):
    """Meters from the it_* outputs named in taps to their blocks' ib pins,
    and a diode load on every other output.

    taps maps an output (it_amp) to the pin net it feeds (ib_amp). Meter
    Vtap_amp reads the current into that pin."""
    unknown = set(taps) - set(OUTPUTS)
    if unknown:
        raise ValueError(f"not outputs of bias_track: {sorted(unknown)}")
    lines = []
    for index, net in enumerate(OUTPUTS):
        if net in taps:
            lines.append(f"Vtap_{net[3:]} {net} {taps[net]} 0")
        else:
            lines.append(diode_load(net, index))
    return "\n".join(lines) + "\n"


def diode_load(net, index):
    """A block's ib pin: diode-connected npn13G2 with a small emitter resistor."""
    return "\n".join([
        f"Vm{index} {net} pin{index} 0",
        f"Xql{index} pin{index} pin{index} el{index} 0 npn13G2 Nx=1",
        f"Xrl{index} el{index} 0 0 rppd w=1u l=4u b=0",
    ])


def title(corner, text):
    return f"{text} ({corner['name']}, {corner['vdd']} V, {corner['temp']} C)\n" \
           + spice.header(corner) + spice.cells(["bias_beta", "bias_track", "out_buffer"])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def startup_deck(corner):
    # Supply ramp with en following vdd, then en low and high again at full supply
    vdd = corner["vdd"]
    loads = "\n".join(diode_load(net, k) for k, net in enumerate(OUTPUTS))
    return f"""{title(corner, "bias start-up")}
.option method=trap
Vsrc   src 0 pwl(0 0 1u {vdd})
Rsrc   src vdd 5
Cdec   vdd 0 100p
Ven    en_src 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0001u 0 4u 0 4.0001u {vdd})
Ren    en_src en 1k
{bias_lines(en="en")}
{loads}
.control
tran 2n 6u
wrdata startup.txt i(vm0) i(vm14)
.endc
.end
"""


def dc_deck(corner):
    vdd = corner["vdd"]
    buf = OUTPUTS.index("it_buf")
    loads = "\n".join(diode_load(net, k) for k, net in enumerate(OUTPUTS) if net != "it_buf")
    meters = "\n".join(f"let output{k} = i(vm{k})" for k in range(len(OUTPUTS)))
    return f"""{title(corner, "bias operating point")}
Vdd    vdd 0 dc {vdd} ac 1
{bias_lines(beta_out="ib_beta")}
Vbeta  ib_beta ib_track 0
{loads}
Ir1    0 r1 10u
Xr1a   r1 r1_mid 0 rppd {R1_HALF}
Xr1b   r1_mid 0 0 rppd {R1_HALF}

* disabled buffer on it_buf, as in standby
Voff   vdd_off 0 {vdd}
Vm{buf}   it_buf ib_off 0
Vtap   tap 0 {vdd - TAP_OFFSET}
Rtp    tap tap_p {SOURCE_OHM}
Rtn    tap tap_n {SOURCE_OHM}
Xoff   tap_p tap_n clk_off_p clk_off_n 0 ib_off vdd_off 0 out_buffer
Cl_off_p clk_off_p 0 {LOAD_FF}f
Cl_off_n clk_off_n 0 {LOAD_FF}f
.control
op
let idd = -i(vdd)
let ioff = -i(voff)
let ibeta = i(vbeta)
let vr1 = v(r1)
print idd ioff ibeta vr1
{meters}
print {' '.join(f"output{k}" for k in range(len(OUTPUTS)))}
print all
ac dec 20 1k 20meg
wrdata servo.txt i(vm0)
.endc
.end
"""


def pin_deck(corner):
    vdd = corner["vdd"]
    meters = "\n".join(f"Vm{k} {net} vpin 0" for k, net in enumerate(OUTPUTS))
    return f"""{title(corner, "bias output compliance")}
Vdd    vdd 0 {vdd}
Vpin   vpin 0 1.0
{bias_lines()}
{meters}
.control
dc Vpin 0.5 1.5 0.5
wrdata pins.txt {' '.join(f'i(vm{k})' for k in range(len(OUTPUTS)))}
.endc
.end
"""


def buffer_deck(corner, swing):
    """out_buffer on the tracking bias, driven at the tap level behind 150 ohm."""
    vdd = corner["vdd"]
    tap = vdd - TAP_OFFSET
    period = 1 / F_CLOCK
    step = period / 200
    cycles = 24
    loads = "\n".join(diode_load(net, k) for k, net in enumerate(OUTPUTS) if net != "it_buf")
    amplitude = swing / 2
    return f"""{title(corner, "output buffer")}
.option method=trap
Vdd    vdd 0 {vdd}
Vbuf   vdd vdd_buf 0
{bias_lines()}
{loads}
Vsp    sp 0 sin({tap} {amplitude} {F_CLOCK} 0 0 0)
Vsn    sn 0 sin({tap} {amplitude} {F_CLOCK} 0 0 180)
Rsp    sp in_p {SOURCE_OHM}
Rsn    sn in_n {SOURCE_OHM}
Xbuf   in_p in_n clk_p clk_n vdd it_buf vdd_buf 0 out_buffer
Cl_p   clk_p 0 {LOAD_FF}f
Cl_n   clk_n 0 {LOAD_FF}f
.save v(in_p) v(in_n) v(clk_p) v(clk_n) v(xbuf.tail) i(vbuf) v(it_buf)
.save @q.xbuf.xq1.qnpn13g2[ic] @q.xbuf.xq2.qnpn13g2[ic]
.control
tran {step:.4e} {cycles * period:.4e} 0 {step:.4e}
linearize
wrdata buffer.txt v(in_p) v(in_n) v(clk_p) v(clk_n) v(xbuf.tail) i(vbuf) @q.xbuf.xq1.qnpn13g2[ic] @q.xbuf.xq2.qnpn13g2[ic] v(it_buf)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def settle_time(time_axis, values, target, start, stop):
    """First time in [start, stop] from which values stay within 2% of target."""
    window = (time_axis >= start) & (time_axis <= stop)
    outside = window & (np.abs(values - target) > 0.02 * abs(target))
    index = np.nonzero(outside)[0]
    if len(index) == 0:
        return start
    if time_axis[index[-1]] >= stop - 0.2e-6:
        raise spice.SimulationError("bias output never settles within 2%")
    return time_axis[index[-1] + 1]


def startup_figures(folder):
    data = spice.wrdata(folder / "startup.txt", 2)
    t = data[:, 0]
    start, restart, off_level = 0.0, 0.0, 0.0

    # Ramp ends at 1 us, en is low from 3 to 4 us
    for current in data[:, 1:].T:
        final_on = current[(t > 2.8e-6) & (t <= 3.0e-6)].mean()
        final_restart = current[(t > 5.8e-6) & (t <= 6.0e-6)].mean()
        if final_on < 20e-6 or final_restart < 20e-6:
            raise spice.SimulationError("bias did not start")
        start = max(start, settle_time(t, current, final_on, 0, 3.0e-6))
        restart = max(restart, settle_time(t, current, final_restart, 4.0e-6, 6.0e-6) - 4.0e-6)
        off_level = max(off_level, np.abs(current[(t > 3.8e-6) & (t <= 4.0e-6)]).max())
    return {
        "startup_us": start * 1e6,
        "restart_us": restart * 1e6,
        "it_off_ua": off_level * 1e6,
    }


def dc_figures(folder, log):
    values = spice.measures(log)
    currents = []
    for k in range(len(OUTPUTS)):
        key = f"output{k}"
        if key not in values:
            raise spice.SimulationError(f"missing current of {OUTPUTS[k]}")
        currents.append(values[key])
    currents = np.array(currents)
    diode_pins = [k for k, net in enumerate(OUTPUTS) if net != "it_buf"]
    for key in ["idd", "ioff", "ibeta", "vr1", "ib_track"] + [f"pin{k}" for k in diode_pins]:
        if key not in values:
            raise spice.SimulationError(f"missing {key} in operating point")
    r1 = values["vr1"] / 10e-6
    icp = ICP_RATIO * currents[OUTPUTS.index("it_cp")]

    # Every bias node lies between the rails, so the widest pair is max minus min
    nodes = [value for name, value in values.items()
             if (name.startswith("xbias_") or name in ("vdd", "ib_track") or name.startswith("it_"))
             and "#" not in name and "[" not in name]
    # Supply-to-output response of the servo, peaking shows a poor phase margin
    response = np.loadtxt(folder / "servo.txt")
    if response.ndim != 2 or response.shape[0] < 80:
        raise spice.SimulationError("servo response missing")
    magnitude = np.hypot(response[:, 1], response[:, 2])
    peak_db = 20 * np.log10(magnitude.max() / magnitude[0])

    total = currents.sum()
    return {
        "it_min_ua": currents.min() * 1e6,
        "it_max_ua": currents.max() * 1e6,
        "it_spread_pct": (currents.max() - currents.min()) / currents.mean() * 100,
        "icp_r1_v": icp * r1,
        "bias_ma": (values["idd"] - total) * 1e3,
        "servo_peak_db": peak_db,
        "beta_ua": values["ibeta"] * 1e6,
        "ib_track_v": values["ib_track"],
        "hv_pair_max_v": max(nodes) - min(min(nodes), 0.0),
        "buf_off_ua": values["ioff"] * 1e6,
        "pin_min_v": min(values[f"pin{k}"] for k in diode_pins),
        "pin_max_v": max(values[f"pin{k}"] for k in diode_pins),
    }, currents


def pin_figures(folder, currents_diode):
    data = spice.wrdata(folder / "pins.txt", len(OUTPUTS))

    # read by level, so a finer sweep gives the same figures
    def at(level):
        rows = np.nonzero(np.abs(data[:, 0] - level) < 1e-6)[0]
        if rows.size != 1:
            raise spice.SimulationError(f"pin sweep holds {rows.size} points at {level} V, not one")
        return data[rows[0], 1:]

    low, high = at(0.5), at(1.5)
    drift = np.abs(low - high) / currents_diode * 100
    return {
        "it_v05_min_ua": low.min() * 1e6,
        "it_v05_max_ua": low.max() * 1e6,
        "it_v15_min_ua": high.min() * 1e6,
        "it_v15_max_ua": high.max() * 1e6,
        "it_rout_pct": drift.max(),
    }


def buffer_figures(folder):
    data = spice.wrdata(folder / "buffer.txt", 9)
    t, in_p, in_n, out_p, out_n, tail, i_buf, ic1, ic2, it_buf = data.T
    period = 1 / F_CLOCK
    keep = t >= t[-1] - 12 * period
    differential = (out_p - out_n)[keep]

    # Swing from the mean of per-cycle peaks, so one sample never decides it
    cycle = ((t[keep] - t[keep][0]) // period).astype(int)
    highs = [differential[cycle == k].max() for k in range(12)]
    lows = [differential[cycle == k].min() for k in range(12)]
    swing = np.mean(highs) - np.mean(lows)
    base = np.concatenate([in_p[keep], in_n[keep]])
    collector = np.concatenate([out_n[keep], out_p[keep]])
    emitter = np.concatenate([tail[keep], tail[keep]])
    return {
        "swing_mv": swing * 1e3,
        "buf_ma": i_buf[keep].mean() * 1e3,
        "vbc_fwd_max_v": (base - collector).max(),
        "vcb_max_v": (collector - base).max(),
        "vbe_rev_max_v": (emitter - base).max(),
        "npn_ma_per_emitter": max(ic1[keep].max(), ic2[keep].max()) / BUFFER_NX * 1e3,
        "tail_min_v": tail[keep].min(),
        "ib_min_v": it_buf[keep].min(),
        "ib_max_v": it_buf[keep].max(),
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def corner_for(args):
    if args.crossing:
        base, temp = CROSSINGS[args.crossing]
        entry = spice.corner(base)
        entry["name"] = args.crossing
        entry["temp"] = temp
        return entry
    return spice.corner(args.corner)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--crossing", choices=sorted(CROSSINGS))
    args = parser.parse_args()
    started = time.time()
    corner = corner_for(args)
    name = corner["name"]
    log(f"bias bench at {name}: {corner}")

    decks = {
        f"bias_{name}_startup": startup_deck(corner),
        f"bias_{name}_dc": dc_deck(corner),
        f"bias_{name}_pins": pin_deck(corner),
        f"bias_{name}_buf_min": buffer_deck(corner, 0.3),
        f"bias_{name}_buf_max": buffer_deck(corner, 0.7),
    }
    try:
        runs = spice.run_many(decks)
        figures = {}
        figures.update(startup_figures(runs[f"bias_{name}_startup"][0]))
        dc, currents = dc_figures(*runs[f"bias_{name}_dc"])
        figures.update(dc)
        figures.update(pin_figures(runs[f"bias_{name}_pins"][0], currents))
        small = buffer_figures(runs[f"bias_{name}_buf_min"][0])
        large = buffer_figures(runs[f"bias_{name}_buf_max"][0])
    except spice.SimulationError as error:
        log(f"bias bench failed: {error}")
        return 1

    figures["buf_swing_mv"] = small["swing_mv"]
    figures["buf_swing_max_mv"] = large["swing_mv"]
    figures["buf_ma"] = small["buf_ma"]
    figures["buf_ma_max"] = large["buf_ma"]
    for key in ("vbc_fwd_max_v", "vcb_max_v", "vbe_rev_max_v", "npn_ma_per_emitter"):
        figures[key] = max(small[key], large[key])
    figures["buf_tail_min_v"] = min(small["tail_min_v"], large["tail_min_v"])
    figures["buf_ib_min_v"] = min(small["ib_min_v"], large["ib_min_v"])
    figures["buf_ib_max_v"] = max(small["ib_max_v"], large["ib_max_v"])
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    print(f"wall_time_s = {time.time() - started:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
