# ============================================================================
# amp.py    amplitude detector threshold, delay and tank check
# ============================================================================

import argparse
import sys
import time

import numpy as np

from benches import bias, spice, vco

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

CARRIER = 4.92e9
STEPS_PER_CYCLE = 50
RAMP_CYCLES = 2000               # 0 to RAMP_PEAK and back, each way
RAMP_PEAK = 0.45                 # single-ended peak at the end of the ramp
STEP_AMPLITUDE = 0.31            # single-ended peak of the running tank at 4.92 GHz
STEP_ON_CYCLES = 25
STEP_HOLD_CYCLES = 250


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def reference_deck(entry):
    """Operating point of the detector on bias_track, for its it_amp current."""
    return "\n".join([
        "* amp_detect reference current",
        spice.header(entry),
        spice.cells(["bias_beta", "bias_track", "amp_detect"]),
        "Vdd  vdd  0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Vss  vss  0 0",
        bias.bias_lines(),
        bias.tap_lines({"it_amp": "ib_amp"}),
        "Xdet vdd vdd amp_ok ib_amp vdd vddl vss amp_detect",
        "Cload_amp_ok amp_ok vss 5f",
        ".control",
        "op",
        "let reference = i(vtap_amp)",
        "print reference",
        ".endc",
        ".end",
        "",
    ])


def drive_deck(entry, name, envelope, stop, reference):
    """Detector alone, fed from a differential carrier behind 50 ohm a side."""
    step = 1.0 / (CARRIER * STEPS_PER_CYCLE)
    return "\n".join([
        f"* amp_detect {name}",
        spice.header(entry),
        spice.cells(["amp_detect"]),
        "Vdd  vdd  0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Vss  vss  0 0",
        "* stand-ins for the bias and the tank, at the it_amp current of this corner: no row is judged here",
        f"Iref_amp vdd ib_amp {reference:.5e}",
        "Vsupply_det vdd vdd_det 0",
        f"Bdrive_p drive_p 0 V = {{vdd}} + ({envelope}) * sin({2 * np.pi * CARRIER:.6e} * time)",
        f"Bdrive_n drive_n 0 V = {{vdd}} - ({envelope}) * sin({2 * np.pi * CARRIER:.6e} * time)",
        "Rsource_p drive_p tank_p 50",
        "Rsource_n drive_n tank_n 50",
        "Xdet tank_p tank_n amp_ok ib_amp vdd_det vddl vss amp_detect",
        "Cload_amp_ok amp_ok vss 5f",
        ".option method=trap",
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        ".control",
        "run",
        f"let detector = i(vsupply_det) + {reference:.5e}",
        "wrdata waves.txt v(tank_p) v(tank_n) v(amp_ok) detector i(vddl)",
        ".endc",
        ".end",
        "",
    ])


def tank_deck(entry, enable):
    """Whole tank at the middle code, running from .ic or with the core off."""
    code, vtune = 16, 0.5 * entry["vdd"]
    frequency = vco._frequency_guess(entry, code, vtune)
    step = 1.0 / (frequency * STEPS_PER_CYCLE)
    stop = 60 / frequency
    lines = vco.tank_lines(code, loads="blocks", enable="vdd" if enable else "vss")
    taps = {"it_vco": "ib_vco", "it_amp": "ib_amp", "it_div2": "ib_div2", "it_buf": "ib_buf"}
    return "\n".join([
        f"* tank with core {'on' if enable else 'off'}",
        spice.header(entry),
        spice.cells(["bias_beta", "bias_track", "vco_core", "cap_bank", "varactor",
                     "amp_detect", "div2_quad", "out_buffer"]),
        "Vdd  vdd  0 {vdd}",
        "Vddl vddl 0 {vddl}",
        "Vss  vss  0 0",
        f"Vtune_source vtune_drive 0 {vtune:.4f}",
        "Rfilter_r3 vtune_drive vtune 10k",
        "Cfilter_c3 vtune vss 0.1p",
        lines,
        bias.bias_lines(vss="vss"),
        bias.tap_lines(taps),
        vco.initial_conditions(entry, code, vtune) if enable else "",
        ".option method=trap",
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        ".control",
        "run",
        "wrdata waves.txt v(tank_p) v(tank_n) v(amp_ok)",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def first_crossing(time_axis, signal, level, rising, after=0.0):
    edges = spice.crossings(time_axis, signal, level, rising)
    edges = edges[edges > after]
    if not len(edges):
        raise spice.SimulationError("amp_ok never crossed half vddl")
    return edges[0]


def main():
    parser = argparse.ArgumentParser(description="amplitude detector bench")
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    start = time.time()
    entry = spice.corner(args.corner)
    half = 0.5 * entry["vddl"]
    period = 1.0 / CARRIER
    ramp = RAMP_CYCLES * period
    step_at = STEP_ON_CYCLES * period
    release_at = step_at + STEP_HOLD_CYCLES * period

    ramp_envelope = (f"{RAMP_PEAK / ramp:.6e} * min(time, {2 * ramp:.6e} - time)")
    step_envelope = (f"{STEP_AMPLITUDE} * (time > {step_at:.6e}) * (time < {release_at:.6e})")
    try:
        # The long ramp and step runs take the measured it_amp current from
        # an ideal source, because bias_track with its loads made the ramp
        # about six times slower.
        _, found = spice.run(reference_deck(entry), f"amp_{entry['name']}_reference")
        reference = spice.measures(found).get("reference")
        if reference is None or not 20e-6 < reference < 100e-6:
            raise spice.SimulationError(f"it_amp current {reference} is missing or out of range")
        log(f"it_amp from bias_track: {reference * 1e6:.2f} uA")
        decks = {
            f"amp_{entry['name']}_ramp": drive_deck(entry, "ramp", ramp_envelope, 2 * ramp, reference),
            f"amp_{entry['name']}_step": drive_deck(entry, "step", step_envelope,
                                                    release_at + STEP_HOLD_CYCLES * period, reference),
            f"amp_{entry['name']}_tank_on": tank_deck(entry, True),
            f"amp_{entry['name']}_tank_off": tank_deck(entry, False),
        }
        done = spice.run_many(decks)
        names = list(decks)
        ramp_data = spice.wrdata(done[names[0]][0] / "waves.txt", 5)
        step_data = spice.wrdata(done[names[1]][0] / "waves.txt", 5)
        on_data = spice.wrdata(done[names[2]][0] / "waves.txt", 3)
        off_data = spice.wrdata(done[names[3]][0] / "waves.txt", 3)

        # Thresholds from the slow ramp, as differential tank peak
        t, amp_ok = ramp_data[:, 0], ramp_data[:, 3]
        rise = first_crossing(t, amp_ok, half, True)
        fall = first_crossing(t, amp_ok, half, False, after=ramp)
        threshold_on = 2 * RAMP_PEAK * rise / ramp
        threshold_off = 2 * RAMP_PEAK * (2 * ramp - fall) / ramp

        # Delays from a step of the running amplitude
        t, amp_ok = step_data[:, 0], step_data[:, 3]
        delay_on = first_crossing(t, amp_ok, half, True, after=step_at) - step_at
        delay_off = first_crossing(t, amp_ok, half, False, after=release_at) - release_at
        settled = t > step_at + 0.5 * STEP_HOLD_CYCLES * period
        supply = np.mean(step_data[settled & (t < release_at), 4])
        supply_low = -np.mean(step_data[settled & (t < release_at), 5])

        # Real tank, running and with the core disabled
        def tail(data):
            late = data[:, 0] > 0.8 * data[-1, 0]
            return data[late]
        running = tail(on_data)
        stopped = tail(off_data)
        running_peak = 0.5 * np.ptp(running[:, 1] - running[:, 2])
        stopped_peak = 0.5 * np.ptp(stopped[:, 1] - stopped[:, 2])
    except spice.SimulationError as error:
        log(f"amp: {error}")
        return 1

    figures = {
        "threshold_on_v": threshold_on,
        "threshold_off_v": threshold_off,
        "delay_on_ns": delay_on * 1e9,
        "delay_off_ns": delay_off * 1e9,
        "detector_current_ma": supply * 1e3,
        "detector_vddl_current_ua": supply_low * 1e6,
        "tank_running_amplitude_v": running_peak,
        "amp_ok_running_v": float(running[:, 3].min()),
        "tank_off_amplitude_v": stopped_peak,
        "amp_ok_core_off_v": float(stopped[:, 3].max()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"wall_time_s = {time.time() - start:.0f}")
    print(f"core_time_s = {spice.core_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
