# ============================================================================
# monitor.py    vtune window comparator thresholds and hysteresis
# ============================================================================

import argparse
import sys
import time

import numpy as np

from benches import bias, spice

RAMP_TIME   = 40e-6       # each way, 0 to vdd and back
SOURCE_OHMS = 1e3
MAX_STEP    = 5e-9

PROBES = ["v(vtune)", "v(vtune_hi)", "v(vtune_lo)", "v(xmon.hi_n)", "v(xmon.lo_n)",
          "v(ib_mon)", "i(Vsupply_mon)", "i(Vtap_mon)"]


def log(message):
    print(message, file=sys.stderr)


def deck(entry):
    vdd = entry["vdd"]
    return f"""* vtune monitor ramp
{spice.header(entry)}
{spice.cells(["bias_beta", "bias_track", "vtune_monitor"])}
.option method=trap
Vdd     vdd  0 {vdd}
Vddl    vddl 0 {entry['vddl']}
{bias.bias_lines()}
{bias.tap_lines({"it_mon": "ib_mon"})}
Vsupply_mon vdd vdd_mon 0
Vramp   ramp 0 pwl(0 0 {RAMP_TIME} {vdd} {2 * RAMP_TIME} 0)
Rramp   ramp vtune {SOURCE_OHMS}
Xmon    vtune vtune_hi vtune_lo ib_mon vdd_mon vddl 0 vtune_monitor
* one kit inverter on each flag
Xldhi   hi_load vtune_hi vddl 0 sg13g2_inv_1
Xldlo   lo_load vtune_lo vddl 0 sg13g2_inv_1
.control
tran 1n {2 * RAMP_TIME} 0 {MAX_STEP}
wrdata monitor.txt {' '.join(PROBES)}
.endc
.end
"""


def one_crossing(t, v, level, rising, label):
    found = spice.crossings(t, v, level, rising)
    if found.size != 1:
        raise spice.SimulationError(f"{label}: expected one crossing, found {found.size}")
    return found[0]


def main():
    parser = argparse.ArgumentParser(description="vtune monitor bench")
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    start = time.time()
    entry = spice.corner(args.corner)
    folder, _ = spice.run(deck(entry), f"monitor_{entry['name']}")
    wave = spice.wrdata(folder / "monitor.txt", len(PROBES))
    t, vtune, hi, lo = wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3]
    half = entry["vddl"] / 2

    # trip points, each read as vtune at the flag edge
    up, down = t < RAMP_TIME, t >= RAMP_TIME
    hi_rise = one_crossing(t[up], hi[up], half, True, "vtune_hi on the way up")
    hi_fall = one_crossing(t[down], hi[down], half, False, "vtune_hi on the way down")
    lo_fall = one_crossing(t[up], lo[up], half, False, "vtune_lo on the way up")
    lo_rise = one_crossing(t[down], lo[down], half, True, "vtune_lo on the way down")
    at = lambda moment: float(np.interp(moment, t, vtune))

    # thin-oxide stress on the output inverters
    nodes = [wave[:, 2], wave[:, 3], wave[:, 4], wave[:, 5]]
    thin = max(max(np.max(np.abs(n)), np.max(np.abs(entry["vddl"] - n))) for n in nodes)
    flags_bad = np.count_nonzero((hi > half) & (lo > half))

    figures = {
        "thr_lo_v":      at(lo_rise),
        "thr_hi_v":      at(hi_rise),
        "hyst_lo_mv":    (at(lo_fall) - at(lo_rise)) * 1e3,
        "hyst_hi_mv":    (at(hi_rise) - at(hi_fall)) * 1e3,
        "both_flags":    flags_bad,
        "supply_ua":     np.median(wave[:, 7] + wave[:, 8]) * 1e6,
        "ib_pin_v":      float(np.median(wave[:, 6])),
        "lv_max_v":      thin,
    }
    spice.report(figures)
    print(f"wall_time_s = {time.time() - start:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError, ValueError) as error:
        log(f"monitor bench failed: {error}")
        sys.exit(1)
