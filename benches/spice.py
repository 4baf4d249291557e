# ============================================================================
# spice.py    ngspice decks, corners and runs for every bench
# ============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "echolock.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

LEAF_CELLS = [
    "bias_beta", "bias_track", "vco_core", "cap_bank", "varactor",
    "amp_detect", "div2_quad", "div23_cell", "retime_flop", "cml2cmos",
    "pfd", "level_up", "charge_pump", "loop_filter", "vtune_monitor",
    "out_buffer", "vmid_source", "lock_window", "phase_select", "phase_sampler",
]

# Netlists above the leaf cells, and the coil outside every block
UPPER = ["coil_pi", "mmd", "echolock"]


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name=None):
    """The corner under signoff, or one named from the locked limits."""
    name = name or os.environ.get("SIGNOFF_CORNER") or "typ"
    known = corners()
    if name not in known:
        raise SimulationError(f"unknown corner {name!r}")
    entry = dict(known[name])
    entry["vddl"] = entry.get("params", {}).get("vddl", 1.2)
    if os.environ.get("SIGNOFF_CORNER") == name:
        entry["vdd"] = float(os.environ.get("SIGNOFF_VDD", entry["vdd"]))
        entry["temp"] = float(os.environ.get("SIGNOFF_TEMP", entry["temp"]))
        entry["vddl"] = float(os.environ.get("SIGNOFF_VDDL", entry["vddl"]))
    return entry


def sign_off_options():
    """The [spice] options that signoff puts in every deck, so that a bench
    run by hand solves to the same tolerance."""
    with open(ROOT / "signoff" / "echolock.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def header(entry):
    """Model cards and corner parameters at the top of every deck."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and os.environ.get("SIGNOFF_CORNER") == entry["name"]:
        text = Path(given).read_text()
    else:
        process = entry["process"]
        text = "\n".join([
            f"* {entry['name']}",
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerMOShv.lib mos_{process}",
            f".lib {MODELS}/cornerRES.lib res_{entry['res']}",
            f".lib {MODELS}/cornerCAP.lib cap_{entry['cap']}",
            f".lib {MODELS}/cornerHBT.lib hbt_{entry['hbt']}",
            f".lib {MODELS}/cornerDIO.lib dio_{process}",
            f".option {sign_off_options()}",
            f".temp {entry['temp']}",
            f".param vdd={entry['vdd']}",
            f".param vddl={entry['vddl']}",
            "",
        ])
    return text + f"\n.include {STDCELL}\n"


def cells(names=None):
    """Include lines for leaf cells and the netlists above them.

    Under signoff the leaf cells come from $SIGNOFF_NETLIST, so the same
    subcircuits are never defined twice."""
    names = list(LEAF_CELLS if names is None else names)
    given = os.environ.get("SIGNOFF_NETLIST")
    lines = []
    if given:
        text = Path(given).read_text().lower()
        missing = [name for name in names if name in LEAF_CELLS
                   and not re.search(rf"^\.subckt\s+{name}\s", text, re.M)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not in {given}: the bench's cell list "
                                  "in the sign-off configuration must name every block its decks use")
        lines.append(f".include {given}")
    else:
        for name in names:
            if name in LEAF_CELLS:
                lines.append(f".include {ROOT / 'circuits' / (name + '.sp')}")
    for name in UPPER:
        path = ROOT / "circuits" / (name + ".sp")
        if not path.exists():
            raise SimulationError(f"{path} is missing")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


def workdir(name):
    """One run folder a worker, under $SIGNOFF_DIR when signoff runs us."""
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs")
    path = base / name
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    (path / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    return path


ERRORS = re.compile(r"(^Error|error:|Fatal|Timestep too small|iteration limit reached"
                    r"|simulation\(s\) aborted|no such vector|measure .* failed"
                    r"|could not find)", re.I | re.M)


# ----------------------------------------------------------------------------
# Operating point fallback
# ----------------------------------------------------------------------------

ANALYSES = {"op", "dc", "ac", "noise", "tran", "tf", "pz", "sens", "disto", "sp"}

# Analyses whose figures are taken at, or linearised about, the operating point
STATIC_ANALYSES = {"op", "dc", "ac", "noise", "tf", "pz", "sens", "disto", "sp"}


def analyses(deck):
    """The analyses a deck asks for, from its dot lines and its .control block."""
    found = set()
    control = False
    for line in deck.splitlines():
        words = line.strip().lower().split()
        if not words or words[0].startswith(("*", "+")):
            continue
        word = words[0]
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control and word in ANALYSES:
            found.add(word)
        elif not control and word.startswith(".") and word[1:] in ANALYSES:
            found.add(word[1:])
    return found


def op_fallback(deck, log):
    """None when ngspice found the operating point by Newton, gmin or source
    stepping, else "allowed" or "failed".

    When gmin and source stepping fail, ngspice takes a transient with ramped
    supplies as the operating point ("Transient op started"). That start is
    fine for a transient, but not where the figures rest on a converged
    point, and a deck with no analysis that can be read is failed too."""
    if "Circuit:" not in log:
        raise SimulationError("not an ngspice log: no circuit line")
    if "Transient op started" not in log:
        return None
    if "Transient op finished successfully" not in log and "Transient op failed" not in log:
        raise SimulationError("the log ends inside ngspice's transient op")
    kinds = analyses(deck)
    if not kinds or kinds & STATIC_ANALYSES:
        return "failed"
    return "allowed"


def fallback_note(log):
    """The stepping failures that came before the transient op, as printed."""
    failed = re.findall(r"^\s*Warning:\s*(.*stepping failed)", log, re.M)
    return ", ".join(failed) if failed else "no stepping failure printed"


# ----------------------------------------------------------------------------
# Decks only: `make decks` writes each bench's decks without running them
# ----------------------------------------------------------------------------

def decks_only():
    return os.environ.get("ECHOLOCK_DECKS")


def write_decks(decks):
    """Write {name: deck} as plain decks beside a .spiceinit, then end the bench.

    A bench whose later decks are built from the results of earlier runs
    stops at its first batch, and says so."""
    bench = Path(sys.argv[0]).stem
    folder = Path(decks_only()) / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    for name, deck in decks.items():
        (folder / f"{name}.sp").write_text(deck)
    print(f"{bench}: {len(decks)} deck(s) written to {folder}; run one with "
          f"`cd {folder} && ngspice NAME.sp`. Decks built from the results of "
          f"these runs are not written, because nothing was run.")
    raise SystemExit(0)


def run(deck, name, timeout=3600, allow=()):
    """Run one deck in batch mode in its own folder; return (folder, log).

    Any ngspice error, a failed measure or a missing output raises, so a
    bench that cannot run never yields a figure."""
    if decks_only():
        write_decks({name: deck})
    path = workdir(name)
    if tightening():
        if name in own_tightening():
            (path / "tightened.txt").write_text("tightened by the bench's own setting\n")
        else:
            changes = []
            try:
                for _ in range(2 if name in named(TIGHTEN_TWICE) else 1):
                    deck, done = tighten(deck)
                    changes += done
            except SimulationError as error:
                raise SimulationError(f"{name}: {error}; the convergence check runs no deck untightened") from error
            (path / "tightened.txt").write_text("\n".join(changes) + "\n")
    (path / "deck.sp").write_text(deck)
    env = dict(os.environ, HOME=str(path), PDK_ROOT=str(PDK.parent),
               PDK="ihp-sg13g2")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=path, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    log = done.stdout + done.stderr
    (path / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}, see {path}/ngspice.log")

    try:
        fallback = op_fallback(deck, log)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error} (see {path}/ngspice.log)") from error
    if fallback:
        print(f"{name}: operating point from ngspice's transient op ({fallback_note(log)})",
              file=sys.stderr)

    for match in ERRORS.finditer(log):
        line = log[match.start():log.find("\n", match.start())]
        if not any(pattern in line for pattern in allow):
            raise SimulationError(f"{name}: {line.strip()} (see {path}/ngspice.log)")

    if fallback == "failed":
        needing = " and ".join(sorted(analyses(deck) & STATIC_ANALYSES)) or "unread analyses"
        raise SimulationError(f"{name}: operating point from ngspice's transient op, but its {needing} "
                              f"need a converged one (see {path}/ngspice.log)")
    return path, log


# ----------------------------------------------------------------------------
# Convergence check: reltol divided by three, steps and sweep spacing halved
# ----------------------------------------------------------------------------

# `make converge` sets TIGHTEN, and every deck that run() is given is
# rewritten before it runs. TIGHTEN_OWN names decks that the bench has
# already tightened by its own flag (the settling run's --tight), so they run
# as built and are not tightened twice. TIGHTEN_TWICE names decks tightened
# twice, for the check of a setting that tightens them once.
TIGHTEN = "ECHOLOCK_TIGHTEN"
TIGHTEN_OWN = "ECHOLOCK_TIGHTEN_OWN"
TIGHTEN_TWICE = "ECHOLOCK_TIGHTEN_TWICE"

RELTOL_DEFAULT = 1e-3            # ngspice's own, where a deck sets none
SWEEPS = {"dec", "oct", "lin"}
OPTION_WORDS = {".option", ".options", ".opt", "option", "options"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?([a-z]*)$")


def tightening():
    return os.environ.get(TIGHTEN, "") not in ("", "0")


def named(variable):
    return {name for name in re.split(r"[,\s]+", os.environ.get(variable, "")) if name}


def own_tightening():
    return named(TIGHTEN_OWN)


def spice_number(word):
    """A SPICE number with its scale letters (2p, 100meg, 1e6)."""
    found = NUMBER.match(word.strip().lower())
    if not found:
        raise SimulationError(f"cannot read {word!r} as a number")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def _tran(words):
    """tran tstep tstop [tstart [tmax]] [uic] with tstep and the longest step
    halved. Without tmax ngspice takes the smaller of tstep and a fiftieth
    of the span, so that is halved and written out."""
    flags = [word for word in words[1:] if word.lower() == "uic"]
    values = [spice_number(word) for word in words[1:] if word.lower() != "uic"]
    if not 2 <= len(values) <= 4:
        raise SimulationError(f"cannot read the transient {' '.join(words)!r}")
    step, stop = values[0], values[1]
    start = values[2] if len(values) > 2 else 0.0
    longest = values[3] if len(values) > 3 and values[3] > 0 else min(step, (stop - start) / 50)
    return [words[0], f"{step / 2:.6g}", f"{stop:.9g}", f"{start:.9g}", f"{longest / 2:.6g}"] + flags


def _sweep(words):
    """ac, noise and sp sweeps with twice the points a decade or octave, and
    the spacing of a linear sweep halved. A single frequency has no spacing."""
    index = next((k for k, word in enumerate(words) if word.lower() in SWEEPS), None)
    if index is None or index + 3 >= len(words):
        raise SimulationError(f"cannot read the sweep {' '.join(words)!r}")
    try:
        points = int(words[index + 1])
        spice_number(words[index + 2]), spice_number(words[index + 3])
    except (ValueError, IndexError) as error:
        raise SimulationError(f"cannot read the sweep {' '.join(words)!r}") from error
    if points < 1:
        raise SimulationError(f"no points in the sweep {' '.join(words)!r}")
    if words[index].lower() == "lin":
        points = points if points == 1 else 2 * points - 1
    else:
        points *= 2
    return words[:index + 1] + [str(points)] + words[index + 2:]


def _dc(words):
    """dc src start stop step [src2 start2 stop2 step2] with each step halved."""
    if len(words) not in (5, 9):
        raise SimulationError(f"cannot read the sweep {' '.join(words)!r}")
    out = list(words)
    for index in range(4, len(words), 4):
        step = spice_number(words[index])
        for value in words[index - 2:index]:
            spice_number(value)
        if step == 0:
            raise SimulationError(f"zero step in {' '.join(words)!r}")
        out[index] = f"{step / 2:.6g}"
    return out


def _options(line):
    """An option line with every reltol divided by three; (line, found)."""
    found = []

    def divided(match):
        value = spice_number(match.group(2))
        found.append(value)
        return f"{match.group(1)}{value / 3:.6g}"

    line = re.sub(r"(\breltol\s*=\s*)(\S+)", divided, line, flags=re.I)
    return line, found


TIGHTENERS = {"tran": _tran, "ac": _sweep, "noise": _sweep, "sp": _sweep, "dc": _dc}
PLAIN = {"op", "tf", "pz", "sens"}
INCLUDED_SETTINGS = re.compile(r"^\s*\.(options?|opt|control|tran|ac|dc|noise|sp|disto)\b", re.I | re.M)


def _included(deck):
    """Project files that the deck includes and that set an option or an
    analysis, which the transform does not rewrite. The kit's files are not
    read."""
    found = []
    for match in re.finditer(r"^\s*\.(?:include|lib)\s+(\S+)", deck, re.I | re.M):
        path = Path(match.group(1).strip("'\""))
        if path.is_file() and PDK not in path.parents and INCLUDED_SETTINGS.search(path.read_text()):
            found.append(str(path))
    return found


def tighten(deck):
    """The deck with every reltol divided by three, each transient's step and
    longest step halved and each sweep's spacing halved; (deck, changes).

    An analysis or an option that cannot be read raises, so that no deck
    runs untightened. A deck that sets no reltol gets a third of ngspice's
    default. An included project file that sets an option or an analysis
    raises too."""
    settings = _included(deck)
    if settings:
        raise SimulationError(f"options or analyses in included files: {', '.join(settings)}")
    lines = deck.splitlines()
    out, changes, reltols = [], [], 0
    control, index = False, 0
    while index < len(lines):
        line = lines[index]
        index += 1
        words = line.split()
        if not words or words[0].startswith("*") or not out:
            out.append(line)
            continue
        word = words[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        command = word[1:] if word.startswith(".") and not control else word
        is_option = word in OPTION_WORDS and (word.startswith(".") != control)
        if (command in TIGHTENERS or command in PLAIN or command == "disto" or is_option) \
                and (control or word.startswith(".")):
            # continuation lines belong to the command they follow
            while index < len(lines) and lines[index].lstrip().startswith("+"):
                line += " " + lines[index].lstrip()[1:].strip()
                index += 1
            words = line.split()
            if is_option:
                new, found = _options(line)
                reltols += len(found)
                if found:
                    changes.append(f"{line.strip()}  ->  {new.strip()}")
                out.append(new)
                continue
            if command == "disto":
                raise SimulationError(f"no tightening is defined for {line.strip()!r}")
            if command in TIGHTENERS:
                new = " ".join(TIGHTENERS[command](words))
                changes.append(f"{line.strip()}  ->  {new}")
                out.append(new)
                continue
        elif "reltol" in line.lower() and not word.startswith("*"):
            raise SimulationError(f"reltol outside an option line: {line.strip()!r}")
        out.append(line)
    if reltols == 0:
        out.insert(1, f".option reltol={RELTOL_DEFAULT / 3:.6g}")
        changes.append(f"no reltol set  ->  .option reltol={RELTOL_DEFAULT / 3:.6g}")
    return "\n".join(out) + "\n", changes


# ----------------------------------------------------------------------------
# KLU and .ic
# ----------------------------------------------------------------------------

# KLU cannot add a matrix element after its set-up, and an .ic on a node
# that joins only rppd terminals stopped the loop's run session with "KLU
# mode cannot create a new element": a search over all 1070 .ic nodes of
# that deck found exactly the 30 such nodes (Loop bench design notes).
# Why the resistor's model leaves such a node without the element was not
# traced. Such nodes take their voltage from the .ic of their neighbours
# through the resistors.

def netlist_cells(text, read=None):
    """Devices of each subcircuit in a deck's text and in the project's
    netlists that it includes: {cell: {instance: (nets, kind)}}, kind being
    the cell of an X line and the device letter otherwise, the deck's own
    top level under "". Files under the kit are not read."""
    read = set() if read is None else read
    cells, cell = {"": {}}, ""
    joined = re.sub(r"\n\+", " ", text)
    for raw in joined.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".include" and len(words) > 1:
            path = Path(words[1].strip("'\""))
            if path.exists() and PDK not in path.parents and path not in read:
                read.add(path)
                for name, devices in netlist_cells(path.read_text(), read).items():
                    if name:
                        cells.setdefault(name, {}).update(devices)
        elif words[0] == ".subckt":
            cell = words[1]
            cells.setdefault(cell, {})
        elif words[0] == ".ends":
            cell = ""
        elif not words[0].startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            if words[0].startswith("x") and plain:
                cells[cell][words[0]] = (plain[:-1], plain[-1])
            else:
                cells[cell][words[0]] = (plain, words[0][0])
    return cells


def klu_refused(nodes, text, kinds=("rppd",)):
    """The hierarchical nodes (as ngspice names them) that join only
    terminals of the given cells, so KLU refuses an .ic on them. A node
    whose cells cannot be traced is kept."""
    cells = netlist_cells(text)
    refused = set()
    for node in nodes:
        parts = node.lower().split(".")
        cell = ""
        for instance in parts[:-1]:
            found = cells.get(cell, {}).get(instance)
            cell = found[1] if found and found[1] in cells else None
            if cell is None:
                break
        if cell is None:
            continue
        touching = [kind for nets, kind in cells[cell].values() if parts[-1] in nets]
        if touching and all(kind in kinds for kind in touching):
            refused.add(node)
    return refused


def jobs():
    """ngspice processes a bench runs at once. One by default, because
    signoff already runs one bench and corner on every core; ECHOLOCK_JOBS
    raises it for a bench run by hand."""
    return max(1, int(os.environ.get("ECHOLOCK_JOBS", "1")))


def run_many(decks, timeout=3600):
    """Run {name: deck} with one thread a ngspice process; return {name: (folder, log)}."""
    if decks_only():
        write_decks(decks)
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {name: pool.submit(run, deck, name, timeout) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def core_seconds():
    """CPU seconds of this bench and every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(figures):
    """Print bench figures as `name = number`, floats to four digits."""
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def measures(log):
    """Values of .meas lines and `print` of scalars, as {name: float}."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return found


def wrdata(path, columns):
    """Read a file written by `wrdata` as an array of shape (points, columns+1).

    ngspice repeats the time column before every vector, so only the first
    time column is kept."""
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: expected {2 * columns} columns, found {raw.shape}")
    return np.column_stack([raw[:, 0]] + [raw[:, 2 * k + 1] for k in range(columns)])


def crossings(time, signal, level=0.0, rising=True):
    """Times where signal crosses level, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
