# ============================================================================
# filter.py    loop filter impedance and least phase margin
# ============================================================================

import sys

import numpy as np

from benches import bias, spice, vco
from benches.measure import MeasureError
from model.margin import lag_margin, lag_share, least_margin, margin, sweep

# ----------------------------------------------------------------------------
# Loop constants
# ----------------------------------------------------------------------------

T_REF         = 8e-9
HOLD_DELAY    = T_REF / 2
DIVISION      = (38.4, 40.32)         # 2N at 9.6 and 10.08 Gb/s
RANGE_EDGE    = 0.5                   # pump output range is 0.5 V to vdd - 0.5 V
VTUNE_POINTS  = 7
F_START       = 1e4
F_STOP        = 1e8
POINTS_DEC    = 40
ICP_RANGE     = (0.2e-3, 0.8e-3)      # outside this the pump deck is taken as broken
HOLD_HENRY    = 1e6                   # DC path onto the filter input
PLACE_TRIES   = 6                     # vdd/2 points a band may take to place
STEP_AFTER    = 3e-9                  # read time after the vtune step
STEP_WINDOW   = {"2ns": (1.5e-9, 2.5e-9)}

# Drawn elements of loop_filter, measured alone in the same run
ELEMENT_DEVICES = {
    "r1": ["XR1a", "XR1b"],
    "r3": ["XR3"],
    "c1": ["XC1a", "XC1b", "XC1c", "XC1d"],
    "c2": ["XC2"],
    "c3": ["XC3"],
}


def log(message):
    print(message, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_ac(path, vectors):
    """Frequency and complex vectors from an AC `wrdata` file.

    ngspice writes frequency, real and imaginary part for each vector."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable AC data ({error})") from error
    if raw.shape[1] != 3 * vectors or raw.shape[0] < 10:
        raise MeasureError(f"{path}: expected {3 * vectors} columns and 10 rows, found {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: values that are not finite")
    freq = raw[:, 0]
    for index in range(1, vectors):
        if not np.allclose(raw[:, 3 * index], freq, rtol=1e-9):
            raise MeasureError(f"{path}: frequency columns disagree")
    values = [raw[:, 3 * index + 1] + 1j * raw[:, 3 * index + 2] for index in range(vectors)]
    sweep(freq, values[0])
    return freq, values


def read_ac_point(path, vectors):
    """Complex vectors of a one-frequency AC `wrdata` file."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable AC data ({error})") from error
    if raw.shape != (1, 3 * vectors) or not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: expected one row of {3 * vectors} values, found {raw.shape}")
    return raw[0, 0], [raw[0, 3 * k + 1] + 1j * raw[0, 3 * k + 2] for k in range(vectors)]


def oscillator_gains(vtunes, freqs_ghz):
    """Local tuning gain (Hz/V) at each point of one band's tuning curve."""
    volts = np.asarray(vtunes, dtype=float)
    freqs = np.asarray(freqs_ghz, dtype=float) * 1e9
    if volts.ndim != 1 or volts.size < 3 or freqs.shape != volts.shape:
        raise MeasureError(f"tuning curve needs three or more points, got {volts.shape} and {freqs.shape}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise MeasureError("tuning curve holds values that are not finite")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("tuning voltages are not increasing")
    gains = np.gradient(freqs, volts, edge_order=2)
    if np.any(gains <= 0):
        raise MeasureError("oscillator gain is not positive over the range")
    return gains


def pump_currents(up, down, vtunes):
    """Up and down current (A, both positive) at each vtune, from the pump's
    static records held up and held down (output voltage, then the current
    into the filter)."""
    currents = []
    for side, data in (("up", up), ("dn", down)):
        data = np.asarray(data, dtype=float)
        if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 3:
            raise MeasureError(f"pump {side} record has shape {data.shape}, not points of two or more columns")
        volts, amps = data[:, 0], data[:, 1]
        if not np.all(np.isfinite(data[:, :2])) or np.any(np.diff(volts) <= 0):
            raise MeasureError(f"pump {side} record is not a clean sweep")
        if volts[0] > min(vtunes) + 1e-9 or volts[-1] < max(vtunes) - 1e-9:
            raise MeasureError(f"pump {side} record {volts[0]:.3f} to {volts[-1]:.3f} V misses the range")
        # up pushes current out of the pump, down pulls it in
        amps = amps if side == "up" else -amps
        at = np.interp(vtunes, volts, amps)
        if np.any(at < ICP_RANGE[0]) or np.any(at > ICP_RANGE[1]):
            raise MeasureError(f"pump {side} current {at.min() * 1e6:.0f} to {at.max() * 1e6:.0f} uA "
                               "is outside any working range")
        currents.append(at)
    return currents[0], currents[1]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def element_lines():
    """Each drawn R and C of loop_filter alone, with the geometry of the cell."""
    found = {}
    for line in (spice.ROOT / "circuits" / "loop_filter.sp").read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0] in sum(ELEMENT_DEVICES.values(), []):
            found[fields[0]] = fields
    lines = []
    for name, devices in ELEMENT_DEVICES.items():
        for index, device in enumerate(devices):
            if device not in found:
                raise spice.SimulationError(f"{device} is missing from loop_filter.sp")
            fields = found[device]
            if fields[0].startswith("XR"):
                # series halves of R1 chain from e_r1 to ground
                top = f"e_{name}" if index == 0 else f"m_{name}{index}"
                bottom = "0" if index == len(devices) - 1 else f"m_{name}{index + 1}"
                lines.append(f"{device}_e {top} {bottom} 0 {' '.join(fields[4:])}")
            else:
                lines.append(f"{device}_e e_{name} 0 {' '.join(fields[3:])}")
    return "\n".join(lines)


def impedance_deck(entry, vtunes):
    """AC current into the filter at each vtune, bare and in its place in the IP."""
    vdd = entry["vdd"]
    first = vtunes[0]
    sources = "\n".join(f"Ve_{name} e_{name} 0 dc 0 ac 1" for name in ELEMENT_DEVICES)
    points = []
    for k, vtune in enumerate(vtunes):
        points += [
            f"alter vhold = {vtune:.4f}",
            f"alter vmid = {vtune:.4f}",
            f"alter vvar = {vtune:.4f}",
            f"ac dec {POINTS_DEC} {F_START} {F_STOP}",
            f"wrdata ac{k}.txt v(vtune) v(b_vtune) i(vvar)",
        ]
    points = "\n".join(points)
    meters = " ".join(f"i(ve_{name})" for name in ELEMENT_DEVICES)
    return f"""* loop filter transimpedance
{spice.header(entry)}
{spice.cells(["bias_beta", "bias_track", "charge_pump", "loop_filter", "varactor", "vtune_monitor"])}
Vdd     vdd    0 {vdd}
Vddl    vddl   0 {entry['vddl']}
Vmid    vmid   0 {first}
Vhold   hold   0 {first}
Vpreset preset 0 0
Vboost  boost  0 0

* ----------------------------------------------------------------------------
* Filter in the IP: idle pump on in, varactor and monitor on vtune
* ----------------------------------------------------------------------------
{bias.bias_lines()}
{bias.tap_lines({"it_cp": "ib_cp", "it_mon": "ib_mon"})}
* The inductor holds the DC level without loading the sweep, so pump
* leakage cannot move the bias point as it would through a large resistor.
Lhold   hold   in   {HOLD_HENRY}
Iin     0      in   dc 0 ac 1
Xcp     0 vdd 0 vdd vdd 0 in ib_cp vdd 0 charge_pump
Xlf     in vtune vmid preset boost vdd 0 loop_filter
Xvar    vdd vdd vtune vdd 0 varactor
Xmon    vtune mon_hi mon_lo ib_mon vdd vddl 0 vtune_monitor
Xldhi   mon_hi_load mon_hi vddl 0 sg13g2_inv_1
Xldlo   mon_lo_load mon_lo vddl 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Bare filter and varactor, against the drawn values
* ----------------------------------------------------------------------------
Lbhold  hold   b_in {HOLD_HENRY}
Ibin    0      b_in dc 0 ac 1
Xblf    b_in b_vtune vmid preset boost vdd 0 loop_filter
Xbvar   vdd vdd b_vtune vdd 0 varactor

* ----------------------------------------------------------------------------
* Varactor alone, and the drawn elements at 1 MHz
* ----------------------------------------------------------------------------
Vvar    vt2 0 dc {first} ac 1
Xvar2   vdd vdd vt2 vdd 0 varactor
{sources}
{element_lines()}

.control
ac lin 1 1e6 1e6
wrdata element.txt {meters}
{points}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Oscillator gain and lag
# ----------------------------------------------------------------------------

def place_band(target, guess, measure, codes=vco.CODES, tries=PLACE_TRIES):
    """Code whose measured frequency is nearest target, and {code: Hz} measured.

    guess(code) and measure(code) give the frequency at vdd/2, which falls
    as the code rises. The search starts at the guess and moves by the
    number of band steps the guess puts between the reading and the target.
    It ends on a reading within a quarter of the guessed step of the target,
    or when the neighbour on the target's side is no nearer."""
    measured = {}

    def read(code):
        if code not in measured:
            if len(measured) >= tries:
                raise MeasureError(f"band for {target / 1e9:.4f} GHz not placed in {tries} points "
                                   f"({', '.join(f'{c}: {v / 1e9:.4f}' for c, v in sorted(measured.items()))} GHz)")
            value = float(measure(code))
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"band {code}: frequency {value} is not a positive number")
            measured[code] = value
        return measured[code]

    code = min(range(codes), key=lambda c: abs(guess(c) - target))
    for _ in range(2 * tries):
        found = read(code)
        upper = code if code + 1 < codes else code - 1
        step = np.log(guess(upper) / guess(upper + 1))
        moved = min(max(code + int(np.round(np.log(found / target) / step)), 0), codes - 1)
        if moved != code and moved not in measured:
            code = moved
            continue

        # a neighbour could only be nearer with a step under half the guessed one
        if abs(np.log(found / target)) <= step / 4:
            return code, measured

        # neighbour on the target's side
        side = code + 1 if found > target else code - 1
        ending = not 0 <= side < codes
        if ending:
            # at the end of the bank, check the order on the inner side
            if abs(np.log(found / target)) > step:
                raise MeasureError(f"{target / 1e9:.4f} GHz lies beyond band {code} at "
                                   f"{found / 1e9:.4f} GHz, the end of the bank")
            side = 2 * code - side
        near = read(side)
        if (near - found) * (side - code) >= 0:
            raise MeasureError(f"bands {code} and {side} are out of order: "
                               f"{found / 1e9:.4f} and {near / 1e9:.4f} GHz")
        if ending or abs(near - target) >= abs(found - target):
            return code, measured
        code = side
    raise MeasureError(f"band for {target / 1e9:.4f} GHz did not settle")


def band_gains(entry, vtunes):
    """Band, local gain at every vtune and lagging share of a vtune step
    for each end of 2N."""
    vmid = float(vtunes[VTUNE_POINTS // 2])
    points, codes = {}, {}

    def at_middle(code):
        points[code] = vco.simulate(entry, [(code, vmid)])[(code, vmid)]
        return points[code].frequency

    # the second band starts from the guess scaled to the first band's reading
    scale = 1.0
    for division in DIVISION:
        target = division / T_REF
        codes[division], measured = place_band(
            target, lambda code: scale * vco._frequency_guess(entry, code, vmid), at_middle)
        code = codes[division]
        scale = measured[code] / vco._frequency_guess(entry, code, vmid)
        log(f"2N {division}: band {code} placed from "
            + ", ".join(f"{c} {value / 1e9:.4f}" for c, value in measured.items())
            + f" GHz at vdd/2, {(scale - 1) * 100:+.2f}% from the guess")
    if len(set(codes.values())) != len(codes):
        raise MeasureError(f"both ends of 2N placed on band {codes[DIVISION[0]]}")

    # six more points and the vtune step on each band, in one batch
    v_from, v_to = float(vtunes[2]), float(vtunes[4])
    others = [float(v) for v in vtunes if float(v) != vmid]
    steps = {}
    for code in codes.values():
        text, nodes = vco.step_deck(entry, code, v_from, v_to, after=STEP_AFTER, static=False)
        steps[f"filter_{entry['name']}_step_c{code:02d}"] = (text, vco.read_step(nodes, static=False))
    results = vco.simulate(entry, [(code, v) for code in codes.values() for v in others], extra=steps)

    found = {}
    for division, code in codes.items():
        curve = np.array([(points[code] if float(v) == vmid else results[(code, float(v))]).frequency
                          for v in vtunes]) / 1e9
        gains = oscillator_gains(vtunes, curve)
        (record,) = results[f"filter_{entry['name']}_step_c{code:02d}"]
        before, at = vco.read_before_step(entry, code, v_from, v_to, record)

        # The step deck's 100 ohm source reads 60 to 150 ppm below the band
        # deck's 10 kohm. The static point at v_to takes the offset read at
        # v_from, which moves the lagging share by up to half a point against
        # a static run of its own (doc/notes/filter.md, section 7).
        after = curve[4] * 1e9 * before / (curve[2] * 1e9)
        share = lag_share(1.0 - vco.step_shares(*record, at, before, after, STEP_WINDOW)["2ns"])
        log(f"2N {division}: band {code}, " + ", ".join(f"{f:.4f}" for f in curve) + " GHz, "
            + ", ".join(f"{g / 1e6:.1f}" for g in gains) + " MHz/V")
        log(f"2N {division}: step {v_from:.3f} to {v_to:.3f} V, {(1 - share) * 100:.2f}% at 2 ns, "
            f"read before the step {(before / (curve[2] * 1e9) - 1) * 1e6:+.0f} ppm from the band deck")
        found[division] = (code, gains, share)
    return found


# ----------------------------------------------------------------------------
# Filter rows
# ----------------------------------------------------------------------------

def vtune_points(entry):
    return np.linspace(RANGE_EDGE, entry["vdd"] - RANGE_EDGE, VTUNE_POINTS)


def third_order(f, r1, c1, c2, r3, c3):
    """Transimpedance v(vtune)/i(in) of R1-C1 with C2, then R3 into C3."""
    s = 2j * np.pi * f
    z_zero = r1 + 1 / (s * c1)
    z_in = 1 / (1 / z_zero + s * c2 + 1 / (r3 + 1 / (s * c3)))
    return z_in / (1 + s * r3 * c3)


def figures(entry, ac_folder, up, down, kpd):
    """The filter's figures from its AC deck at vtune_points (impedance_deck,
    run in ac_folder), the pump's static records held up and down, and the
    pump's phase gain kpd (A) with the output at vdd/2; the least phase
    margin over every vtune point and both ends of 2N takes each band's
    gain and lag from its own oscillator decks."""
    vtunes = vtune_points(entry)
    i_up, i_dn = pump_currents(up, down, vtunes)

    _, meters = read_ac_point(ac_folder / "element.txt", len(ELEMENT_DEVICES))
    drawn = {}
    for key, current in zip(ELEMENT_DEVICES, meters):
        admittance = -current
        drawn[key] = 1 / admittance.real if key.startswith("r") else admittance.imag / (2 * np.pi * 1e6)
    log("drawn elements: " + ", ".join(f"{k} {v:.4g}" for k, v in drawn.items()))

    loaded, c_var, z_error = [], [], 0.0
    for k, vtune in enumerate(vtunes):
        f, (z, z_bare, var_current) = read_ac(ac_folder / f"ac{k}.txt", 3)
        band = (f > 1e5) & (f < 1e7)
        c_var.append(np.median(-var_current.imag[band] / (2 * np.pi * f[band])))
        exact = third_order(f, drawn["r1"], drawn["c1"], drawn["c2"], drawn["r3"], drawn["c3"] + c_var[-1])
        z_error = max(z_error, np.max(np.abs(z_bare - exact) / np.abs(exact)) * 100)
        loaded.append((f, z))
        log(f"vtune {vtune:.3f} V: varactor {c_var[-1] * 1e15:.1f} fF, up {i_up[k] * 1e6:.1f} uA, "
            f"down {i_dn[k] * 1e6:.1f} uA, loads move |Z| at 1.5 MHz by "
            f"{(np.interp(1.5e6, f, np.abs(z)) / np.interp(1.5e6, f, np.abs(z_bare)) - 1) * 100:+.1f}%")

    # pump gain against phase as a share of the static current at vdd/2,
    # carried to every vtune
    ratio = kpd / float(np.interp(entry["vdd"] / 2, vtunes, i_up))
    log(f"pump phase gain {kpd * 1e6:.1f} uA, {ratio * 100:.1f}% of the static up current at vdd/2")

    # margin at every vtune and both ends of 2N, with and without the lag
    gains = band_gains(entry, vtunes)
    points, lag_free, static = [], [], []
    for division, (code, kvco, share) in gains.items():
        for k, vtune in enumerate(vtunes):
            icp = i_up[k] * ratio
            cross, pm, tau = lag_margin(*loaded[k], icp, kvco[k], division, share, HOLD_DELAY)
            free_cross, free_pm = margin(*loaded[k], icp, kvco[k], division, HOLD_DELAY)
            static.append(margin(*loaded[k], i_up[k], kvco[k], division, HOLD_DELAY)[1])
            lag_free.append({"pm": free_pm, "cross": free_cross})
            points.append({"pm": pm, "cross": cross, "tau": tau, "vtune": vtune, "division": division,
                           "code": code, "kvco": kvco[k], "icp": icp})
            log(f"2N {division:5.2f} band {code:2d} vtune {vtune:.3f} V: K {kvco[k] / 1e6:5.1f} MHz/V, "
                f"gain {icp * 1e6:5.1f} uA, crossover {free_cross / 1e6:.3f} MHz, margin {free_pm:.2f} deg, "
                f"with lag {pm:.2f} deg at tau {tau * 1e9:.0f} ns")
    worst = least_margin(points)
    crossovers = [point["cross"] for point in lag_free]
    all_gains = np.concatenate([kvco for _, kvco, _ in gains.values()])
    bands = {division: (code, share) for division, (code, _, share) in gains.items()}

    return {
        "z_error_pct":        z_error,
        "cvar_min_ff":        min(c_var) * 1e15,
        "cvar_max_ff":        max(c_var) * 1e15,
        "icp_min_ua":         float(i_up.min()) * 1e6,
        "icp_max_ua":         float(i_up.max()) * 1e6,
        "kpd_ua":             kpd * 1e6,
        "kpd_share_pct":      ratio * 100,
        "pm_static_deg":      min(static),
        "pm_lag_free_deg":    least_margin(lag_free)["pm"],
        "band_38":            bands[DIVISION[0]][0],
        "band_40":            bands[DIVISION[1]][0],
        "lag_share_pct_38":   bands[DIVISION[0]][1] * 100,
        "lag_share_pct_40":   bands[DIVISION[1]][1] * 100,
        "kvco_min_mhz":       float(all_gains.min()) / 1e6,
        "kvco_max_mhz":       float(all_gains.max()) / 1e6,
        "pm_deg":             worst["pm"],
        "pm_tau_ns":          worst["tau"] * 1e9,
        "pm_vtune_v":         float(worst["vtune"]),
        "pm_division":        float(worst["division"]),
        "pm_cross_mhz":       worst["cross"] / 1e6,
        "bw_min_mhz":         min(crossovers) / 1e6,
        "bw_max_mhz":         max(crossovers) / 1e6,
    }
