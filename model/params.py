# ============================================================================
# params.py    loop model parameters of one corner
# ============================================================================

import math
import re
import tomllib
from dataclasses import dataclass

import numpy as np


class ParamError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class Params:
    corner: str
    vdd: float
    temperature: float
    f_ref: float
    ref_noise_10khz_dbc: float
    ref_floor_dbc: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    pump_error: np.ndarray
    pump_charge: np.ndarray
    pump_level: float
    zero_slope: float
    departure_rms: float
    icp: float
    icp_boost: float
    pump_noise_density: float
    pump_on_time: float
    leakage: float
    divider_delay: float
    lag_share: float
    lag_tau: float
    pn_1mhz_dbc: float
    corner_1f3: float
    bands: dict


# ----------------------------------------------------------------------------
# Layout and physical ranges
# ----------------------------------------------------------------------------

# table, key, field, unit, low, high; None for a range checked below
SCALARS = [
    ("corner",     "vdd",             "vdd",                 "V",      2.0,     3.0),
    ("corner",     "temperature",     "temperature",         "degC",   -40.0,   125.0),
    ("reference",  "frequency",       "f_ref",               "Hz",     50e6,    500e6),
    ("reference",  "noise_10khz_dbc", "ref_noise_10khz_dbc", "dBc/Hz", -180.0,  -80.0),
    ("reference",  "noise_floor_dbc", "ref_floor_dbc",       "dBc/Hz", -190.0,  -100.0),
    ("filter",     "r1",              "r1",                  "ohm",    1e3,     1e5),
    ("filter",     "c1",              "c1",                  "F",      5e-12,   500e-12),
    ("filter",     "c2",              "c2",                  "F",      0.2e-12, 20e-12),
    ("filter",     "r3",              "r3",                  "ohm",    1e3,     1e5),
    ("filter",     "c3",              "c3",                  "F",      0.05e-12, 10e-12),
    ("pump",       "level",           "pump_level",          "V",      None,    None),
    ("pump",       "zero_slope",      "zero_slope",          "s/V",    -1e-10,  1e-10),
    ("pump",       "departure_rms",   "departure_rms",       "s",      0.0,     50e-12),
    ("pump",       "current",         "icp",                 "A",      0.1e-3,  2e-3),
    ("pump",       "boost_current",   "icp_boost",           "A",      0.4e-3,  8e-3),
    ("pump",       "noise_density",   "pump_noise_density",  "A^2/Hz", 0.0,     1e-18),
    ("pump",       "on_time",         "pump_on_time",        "s",      0.0,     4e-9),
    ("pump",       "leakage",         "leakage",             "A",      -1e-6,   1e-6),
    ("divider",    "delay",           "divider_delay",       "s",      0.0,     2e-9),
    ("oscillator", "lag_share",       "lag_share",           "",       0.0,     0.6),
    ("oscillator", "lag_tau",         "lag_tau",             "s",      1e-10,   1e-4),
    ("oscillator", "pn_1mhz_dbc",     "pn_1mhz_dbc",         "dBc/Hz", -150.0,  -60.0),
    ("oscillator", "corner_1f3",      "corner_1f3",          "Hz",     0.0,     1e8),
]

LEVEL_MARGIN   = 0.3              # pump level must lie this far inside the supply
CURVE_POINTS   = 5
CURVE_REACH    = 2e-9
BAND_CODES     = (0, 31)
BAND_FREQUENCY = (1e9, 1e10)

TABLES = {
    "corner":     {"name", "vdd", "temperature"},
    "reference":  {"frequency", "noise_10khz_dbc", "noise_floor_dbc"},
    "filter":     {"r1", "c1", "c2", "r3", "c3"},
    "pump":       {"error", "charge", "level", "zero_slope", "departure_rms", "current",
                   "boost_current", "noise_density", "on_time", "leakage"},
    "divider":    {"delay"},
    "oscillator": {"lag_share", "lag_tau", "pn_1mhz_dbc", "corner_1f3"},
}
BAND_KEYS = {"code", "vtune", "frequency"}

# A plant file holds what the noiseless response of a loop out of standby
# and boost reads, and leaves these out. The zero slope is left out too: a
# plant's zero stays at its value at the pump's level, and the loop bench
# bounds what that costs over its response.
PLANT_OMITS = ("ref_noise_10khz_dbc", "ref_floor_dbc", "zero_slope", "departure_rms", "icp",
               "icp_boost", "pump_noise_density", "leakage", "pn_1mhz_dbc", "corner_1f3")


# ----------------------------------------------------------------------------
# Value checks
# ----------------------------------------------------------------------------

def _value(table, key):
    section = table[0]
    name = table[1]
    if key not in section:
        raise ParamError(f"{name}.{key}: missing")
    return section[key]


def _number(key, raw):
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise ParamError(f"{key}: {raw!r} is not a number")
    value = float(raw)
    if not math.isfinite(value):
        raise ParamError(f"{key}: {raw!r} is not finite")
    return value


def _within(key, value, low, high, unit):
    if not low <= value <= high:
        unit = f" {unit}" if unit else ""
        raise ParamError(f"{key}: {value:g}{unit} outside {low:g} to {high:g}")
    return value


def _array(key, raw, least):
    if not isinstance(raw, list):
        raise ParamError(f"{key}: {raw!r} is not an array")
    values = np.array([_number(f"{key}[{index}]", item) for index, item in enumerate(raw)])
    if values.size < least:
        raise ParamError(f"{key}: {values.size} points, fewer than {least}")
    values.flags.writeable = False
    return values


def _increasing(key, values):
    if np.any(np.diff(values) <= 0):
        raise ParamError(f"{key}: not increasing")


def _table(document, name):
    if name not in document:
        raise ParamError(f"{name}: missing table")
    section = document[name]
    if not isinstance(section, dict):
        raise ParamError(f"{name}: not a table")
    unknown = sorted(set(section) - TABLES[name])
    if unknown:
        raise ParamError(f"{name}.{unknown[0]}: unknown key")
    return section, name


def _bands(document, vdd):
    if "band" not in document:
        raise ParamError("band: missing, at least one [[band]] is needed")
    entries = document["band"]
    if not isinstance(entries, list) or not entries:
        raise ParamError("band: not an array of tables")
    bands = {}
    for index, entry in enumerate(entries):
        name = f"band[{index}]"
        if not isinstance(entry, dict):
            raise ParamError(f"{name}: not a table")
        unknown = sorted(set(entry) - BAND_KEYS)
        if unknown:
            raise ParamError(f"{name}.{unknown[0]}: unknown key")
        table = (entry, name)
        code = _value(table, "code")
        if isinstance(code, bool) or not isinstance(code, int):
            raise ParamError(f"{name}.code: {code!r} is not an integer")
        _within(f"{name}.code", code, *BAND_CODES, "")
        if code in bands:
            raise ParamError(f"{name}.code: {code} appears twice")
        vtune = _array(f"{name}.vtune", _value(table, "vtune"), 2)
        frequency = _array(f"{name}.frequency", _value(table, "frequency"), 2)
        if vtune.size != frequency.size:
            raise ParamError(f"{name}.frequency: {frequency.size} points against "
                             f"{vtune.size} in {name}.vtune")
        _increasing(f"{name}.vtune", vtune)
        for point, volts in enumerate(vtune):
            _within(f"{name}.vtune[{point}]", volts, 0.0, vdd, "V")
        _increasing(f"{name}.frequency", frequency)
        for point, hertz in enumerate(frequency):
            _within(f"{name}.frequency[{point}]", hertz, *BAND_FREQUENCY, "Hz")
        bands[code] = (vtune, frequency)
    return bands


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _syntax_error(path, text, error):
    """The TOML error with the key of the offending line where one shows."""
    found = re.search(r"line (\d+)", str(error))
    if not found:
        return ParamError(f"{path}: {error}")
    number = int(found.group(1))
    lines = text.splitlines()
    table = ""
    for line in lines[:number - 1]:
        header = re.match(r"\s*\[+\s*([A-Za-z0-9_.]+)\s*\]+", line)
        if header:
            table = header.group(1)
    line = lines[number - 1] if number <= len(lines) else ""
    key = re.match(r"\s*([A-Za-z0-9_]+)\s*=", line)
    if key:
        name = f"{table}.{key.group(1)}" if table else key.group(1)
        return ParamError(f"{name}: unparsable in {path} ({error})")
    return ParamError(f"{path}: {error}")


def load(path, plant=False):
    """Parameters of one corner from its TOML file; every key must be
    present, finite and inside its physical range. A plant file (plant
    true) must leave out exactly the keys of PLANT_OMITS, whose fields are
    None."""
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise ParamError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        text = raw.decode("utf-8")
        document = tomllib.loads(text)
    except UnicodeDecodeError as error:
        raise ParamError(f"{path}: not UTF-8 text") from error
    except tomllib.TOMLDecodeError as error:
        raise _syntax_error(path, text, error) from error

    unknown = sorted(set(document) - set(TABLES) - {"band"})
    if unknown:
        raise ParamError(f"{unknown[0]}: unknown table")
    tables = {name: _table(document, name) for name in TABLES}
    values = {}

    # corner name first, then scalars in their listed order
    corner = _value(tables["corner"], "name")
    if not isinstance(corner, str) or not corner.strip():
        raise ParamError(f"corner.name: {corner!r} is not a non-empty name")
    values["corner"] = corner
    for table, key, field, unit, low, high in SCALARS:
        name = f"{table}.{key}"
        if plant and field in PLANT_OMITS:
            if key in tables[table][0]:
                raise ParamError(f"{name}: not part of a plant file")
            values[field] = None
            continue
        value = _number(name, _value(tables[table], key))
        if field == "pump_level":
            low, high = LEVEL_MARGIN, values["vdd"] - LEVEL_MARGIN
        values[field] = _within(name, value, low, high, unit)

    # pump curve
    error = _array("pump.error", _value(tables["pump"], "error"), CURVE_POINTS)
    charge = _array("pump.charge", _value(tables["pump"], "charge"), CURVE_POINTS)
    if charge.size != error.size:
        raise ParamError(f"pump.charge: {charge.size} points against {error.size} in pump.error")
    _increasing("pump.error", error)
    for point, seconds in enumerate(error):
        _within(f"pump.error[{point}]", seconds, -CURVE_REACH, CURVE_REACH, "s")
    _increasing("pump.charge", charge)
    if not charge[0] < 0 < charge[-1]:
        raise ParamError("pump.charge: the curve does not cross zero")
    values["pump_error"] = error
    values["pump_charge"] = charge

    values["bands"] = _bands(document, values["vdd"])
    return Params(**values)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def _float(value):
    return repr(float(value))


def _string(value):
    if any(ord(char) < 0x20 for char in value):
        raise ParamError(f"corner.name: {value!r} holds control characters")
    return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'


def _list(values, width=4):
    items = [_float(value) for value in values]
    rows = [", ".join(items[start:start + width]) for start in range(0, len(items), width)]
    if len(rows) == 1:
        return f"[{rows[0]}]"
    return "[\n" + ",\n".join(f"    {row}" for row in rows) + ",\n]"


def write(params, path, header=()):
    """Write params in the layout load reads, with header lines as comments."""
    lines = [f"# {line}" if line else "#" for line in header]
    entries = {name: [] for name in TABLES}
    entries["corner"].append(("name", _string(params.corner)))
    for table, key, field, _, _, _ in SCALARS:
        if getattr(params, field) is not None:
            entries[table].append((key, _float(getattr(params, field))))
    entries["pump"][0:0] = [("error", _list(params.pump_error)),
                            ("charge", _list(params.pump_charge))]

    for table, pairs in entries.items():
        if not pairs:
            continue
        if lines:
            lines.append("")
        lines.append(f"[{table}]")
        width = max(len(key) for key, _ in pairs)
        lines += [f"{key:<{width}} = {value}" for key, value in pairs]
    for code in sorted(params.bands):
        vtune, frequency = params.bands[code]
        lines += ["", "[[band]]", f"code      = {int(code)}",
                  f"vtune     = {_list(vtune, 7)}", f"frequency = {_list(frequency, 7)}"]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
