# ============================================================================
# converge.py    one bench tightened, each figure against its CI value
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from benches import spice
from benches.measure import MeasureError

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "echolock.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", re.M)
TIMES = ("wall_time_s", "core_time_s")

# Errors whose ideal is zero: a move is held to a tenth of the limit
ZERO_IDEAL = {
    "model.pump_gain_error_pct", "model.pump_mismatch_max_pct", "model.pump_leakage_na",
    "model.pump_frac_departure_rms_ps", "model.pump_skew_on_ps", "model.pump_skew_off_ps",
    "model.pump_zero_offset_ps", "model.pump_zero_slope_ps_per_v", "amp.amp_ok_core_off_v",
    "loop.balance_ps", "loop.hold_freq_error_ppm", "loop.hold_phase_error_ps",
    "loop.settle_freq_error_ppm", "loop.settle_phase_error_ps", "loop.model_error_pct",
}

# Counts: a move of any size is outside
COUNTS = {
    "divider.count_errors", "model.pump_flat_steps", "loop.count_errors", "loop.sign_errors",
    "logic.failures", "logic.no_band_flagged", "logic.reset_unknown_outputs",
    "flow.route_violations",
}

# Pump noise read where the model bench logs it
NOISE_POINTS = (1e6, 1e7, 1e8)


class ConvergeError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Rows and figures
# ----------------------------------------------------------------------------

def rows(corner):
    """[[spec]] rows of the configuration and its locked limits that judge
    a figure at this corner: {figure: [row, ...]}."""
    found = {}
    for path in (CONFIG, spice.LIMITS):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for row in table.get("spec", []):
            if "corners" in row and corner not in row["corners"]:
                continue
            found.setdefault(row["figure"], []).append(row)
    return found


def printed(text):
    """Figures printed as `name = number`; the last of a repeated name."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def allowed_move(figure, row, base):
    """(kind, the move allowed to the figure under this row)."""
    if figure in COUNTS:
        return "count", 0.0
    low, high = row.get("min"), row.get("max")
    if figure in ZERO_IDEAL:
        bound = high if (high is not None and (base >= 0 or low is None)) else low
        return "zero-ideal error", abs(bound) / 10
    margins = []
    if low is not None:
        margins.append(base - low)
    if high is not None:
        margins.append(high - base)
    return "level", min(margins) / 10


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def compare(bench, corner, base, tight):
    """Table lines and the names of judged figures that moved too far or
    went missing."""
    judged = rows(corner)
    names = list(dict.fromkeys([name for name in base if name not in TIMES]
                               + [name for name in tight if name not in TIMES]))
    lines = ["| Figure | Base | Tightened | Move | Row | Limit | Kind | Allowed move | Inside |",
             "|---|---|---|---|---|---|---|---|---|"]
    failed = []
    for name in names:
        figure = f"{bench}.{name}"
        was, now = base.get(name), tight.get(name)
        move = None if was is None or now is None else now - was
        cells = [name, "none" if was is None else f"{was:.6g}", "none" if now is None else f"{now:.6g}",
                 "" if move is None else f"{move:+.4g}"]
        for row in judged.get(figure, []) or [None]:
            if row is None:
                lines.append("| " + " | ".join(cells + ["", "", "", "", ""]) + " |")
                continue
            name_text = row["name"] + (" (stretch)" if row.get("stretch") else "")
            if move is None or not np.isfinite(move):
                failed.append(f"{name} under {row['name']}: not measured in both runs")
                lines.append("| " + " | ".join(cells + [name_text, limit_text(row), "", "", "not judged"]) + " |")
                continue
            kind, allowed = allowed_move(figure, row, was)
            inside = move == 0 if kind == "count" else abs(move) < allowed
            if not inside:
                failed.append(f"{name} under {row['name']}: moved {move:+.4g} against {allowed:.4g}")
            lines.append("| " + " | ".join(cells + [name_text, limit_text(row), kind, f"{allowed:.4g}",
                                                    "yes" if inside else "no"]) + " |")
    return lines, failed


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def tree():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def environment(tight, own=()):
    env = dict(os.environ, ECHOLOCK_JOBS="1")
    env.pop(spice.TIGHTEN, None)
    env.pop(spice.TIGHTEN_OWN, None)
    if tight:
        env[spice.TIGHTEN] = "1"
        if own:
            env[spice.TIGHTEN_OWN] = ",".join(own)
    return env


def execute(command, env, log_path):
    """Run one command to its end, its output to log_path; (exit code,
    output, wall seconds, core seconds of it and all it waited for)."""
    started = time.time()
    log_path.parent.mkdir(parents=True, exist_ok=True)
    with open(log_path, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                   text=True)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    return code, log_path.read_text(), time.time() - started, usage.ru_utime + usage.ru_stime


def signoff_bench(bench, corner, out, tight):
    """One bench at one corner through signoff sim, with its header and
    cells; the bench's printed figures and the run's facts."""
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner,
               "-j", "1", "--samples", "0", "--out", str(out)]
    code, text, wall, core = execute(command, environment(tight), out.parent / f"{out.name}.log")
    report = out / "spec" / bench / corner / "command.log"
    if not report.is_file():
        raise ConvergeError(f"{' '.join(command)} exited {code} and left no {report}")
    # signoff sim also exits non-zero for a row that is not met or not
    # measured, so the bench's own exit is read from its report
    failed = re.search(rf"the command of bench {re.escape(bench)} exited with (\d+)", text)
    figures = printed(report.read_text())
    if not figures:
        raise ConvergeError(f"{report}: no figure printed")
    return figures, {"command": " ".join(command), "exit": int(failed.group(1)) if failed else 0,
                     "wall": wall, "core": core}


def loop_bench(corner, out, tight, code):
    """The settling run on band code and the model's comparison on its
    record, as in the Loop bench design notes: the settling run's own
    --tight for its decks, the transform for the preset and pump decks it
    runs first."""
    python = sys.executable
    record = out / "settle.json"
    own = [f"settle_{corner}_paths", f"settle_{corner}_run"]
    env = environment(tight, own)
    env["SIGNOFF_DIR"] = str(out / "runs")
    settle = [python, "-m", "benches.settle", "--corner", corner, "--code", str(code), "--record", str(record)]
    settle += ["--tight"] if tight else []
    code, text, wall, core = execute(settle, env, out / "settle.log")
    if code != 0:
        raise ConvergeError(f"{' '.join(settle)} exited {code}, see {out / 'settle.log'}")
    figures = {key: value for key, value in printed(text).items() if key not in TIMES}
    compare_command = [python, "-m", "benches.loop", "--corner", corner, "--compare", str(record)]
    code, text, more_wall, more_core = execute(compare_command, env, out / "compare.log")
    if code != 0:
        raise ConvergeError(f"{' '.join(compare_command)} exited {code}, see {out / 'compare.log'}")
    figures.update({key: value for key, value in printed(text).items() if key not in TIMES})
    return figures, {"command": " ".join(settle) + "; " + " ".join(compare_command), "exit": 0,
                     "wall": wall + more_wall, "core": core + more_core}


def pump_noise(corner, out, tight, level):
    """The model bench's pump noise deck alone at level (V): each side's
    density at the frequencies the model logs, and their mean at 1 MHz."""
    from benches import model
    command = f"benches.model.pump_noise_deck at {level:.4f} V"
    before_dir, before_tight = os.environ.get("SIGNOFF_DIR"), os.environ.get(spice.TIGHTEN)
    os.environ["SIGNOFF_DIR"] = str(out)
    os.environ.pop(spice.TIGHTEN_OWN, None)
    if tight:
        os.environ[spice.TIGHTEN] = "1"
    else:
        os.environ.pop(spice.TIGHTEN, None)
    started, core = time.time(), spice.core_seconds()
    try:
        entry = spice.corner(corner)
        folder, _ = spice.run(model.pump_noise_deck(entry, level), f"pump_{corner}_noise")
    finally:
        for key, value in (("SIGNOFF_DIR", before_dir), (spice.TIGHTEN, before_tight)):
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
    figures = {}
    for side in ("up", "dn", "both"):
        for at in NOISE_POINTS:
            density = model.noise_density(folder / f"noise_{side}.txt", at)
            figures[f"noise_{side}_{at / 1e6:g}mhz_a2_hz"] = density
    figures["pump_noise_density_a2_hz"] = (figures["noise_up_1mhz_a2_hz"] + figures["noise_dn_1mhz_a2_hz"]) / 2
    return figures, {"command": command, "exit": 0, "wall": time.time() - started,
                     "core": spice.core_seconds() - core}


def noise_jitter(ci, base, tight):
    """The model's jitter estimate with the pump's share scaled by the
    tightened density against the untightened one, the other shares as CI
    found them. The pump's share is the model's seeded noise times the rms
    charge, which goes as the root of the density."""
    needed = ("jitter_frac_est_ps", "jitter_pump_est_ps")
    if any(name not in ci for name in needed):
        raise ConvergeError(f"the CI model log lacks {', '.join(needed)}")
    found = {}
    for label, run in (("base", base), ("tight", tight)):
        ratio = run["pump_noise_density_a2_hz"] / base["pump_noise_density_a2_hz"]
        pump = ci["jitter_pump_est_ps"] * np.sqrt(ratio)
        others = ci["jitter_frac_est_ps"] ** 2 - ci["jitter_pump_est_ps"] ** 2
        found[label] = {"jitter_pump_est_ps": pump,
                        "jitter_frac_est_ps": float(np.sqrt(others + pump ** 2))}
    return found["base"], found["tight"]


def ci_figures(ci, bench, corner):
    path = Path(ci) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        return None, path
    return printed(path.read_text()), path


def loop_band(ci, corner):
    path = Path(ci) / "spec" / "loop" / corner / "command.log"
    if not path.is_file():
        raise ConvergeError(f"{path} is missing: give the band with --code")
    found = re.search(r"^preset: band (\d+)", path.read_text(), re.M)
    if not found:
        raise ConvergeError(f"{path}: no band preset logged; give it with --code")
    return int(found.group(1))


def noise_level(ci, corner):
    path = Path(ci) / "spec" / "model" / corner / "command.log"
    if not path.is_file():
        raise ConvergeError(f"{path} is missing: give the pump's level with --level")
    text = path.read_text()
    found = (re.search(r"held at ([0-9.]+) V, curve of", text)
             or re.search(r"pump decks at ([0-9.]+) V", text))
    if not found:
        raise ConvergeError(f"{path}: no pump level logged; give it with --level")
    return float(found.group(1))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="one bench with every deck tightened, against CI")
    parser.add_argument("bench", help="a bench of signoff/echolock.toml, loop, or pump-noise")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--ci", default=str(ROOT / "build" / "signoff" / "echolock"),
                        help="a sign-off run's folder, whose spec/BENCH/CORNER/command.log holds the CI figures")
    parser.add_argument("--base", choices=("ci", "run"), default="ci",
                        help="compare against the CI run, or against the bench run here untightened")
    parser.add_argument("--out", default=None, help="run folder, default build/converge/BENCH-CORNER")
    parser.add_argument("--level", type=float, default=None, help="pump-noise: output level (V)")
    parser.add_argument("--code", type=int, default=None, help="loop: band code, by default the CI run's")
    args = parser.parse_args(argv)

    bench, corner = args.bench, args.corner
    out = Path(args.out or ROOT / "build" / "converge" / f"{bench}-{corner}").resolve()
    out.mkdir(parents=True, exist_ok=True)
    spice.corner(corner)
    started_on = tree()
    figure_bench = "model" if bench == "pump-noise" else bench
    try:
        if bench == "pump-noise":
            level = args.level if args.level is not None else noise_level(args.ci, corner)
            base, base_run = pump_noise(corner, out / "base", False, level)
            tight, tight_run = pump_noise(corner, out / "tight", True, level)
            ci, ci_path = ci_figures(args.ci, "model", corner)
            if ci is None:
                raise ConvergeError(f"{ci_path} is missing")
            scaled_base, scaled_tight = noise_jitter(ci, base, tight)
            base.update(scaled_base)
            tight.update(scaled_tight)
            source = f"the same deck run here untightened ({base_run['command']})"
        else:
            if bench == "loop":
                code = args.code if args.code is not None else loop_band(args.ci, corner)
                run = lambda *given: loop_bench(*given, code)
            else:
                run = lambda *given: signoff_bench(bench, *given)
            tight, tight_run = run(corner, out / "tight", True)
            if args.base == "run":
                base, base_run = run(corner, out / "base", False)
                source = f"the same bench run here untightened ({base_run['command']})"
            else:
                base, ci_path = ci_figures(args.ci, bench, corner)
                if base is None:
                    raise ConvergeError(f"{ci_path} is missing: no CI figures for {bench} at {corner}; "
                                        "use --base run")
                base_run = None
                source = f"CI, {ci_path}"
    except (ConvergeError, spice.SimulationError, MeasureError) as error:
        log(f"converge: {error}")
        return 1

    notes = []
    if bench == "loop":
        # the ten-cycle transistor run is not part of this check
        left = sorted(name for name in base if name not in tight and name not in TIMES)
        base = {name: value for name, value in base.items() if name in tight}
        notes.append(f"Not rerun here, so not compared: {', '.join(left) or 'nothing'}.")
    lines, failed = compare(figure_bench, corner, base, tight)
    facts = [f"# Convergence of {bench} at {corner}", "",
             f"Tree at the start: {started_on}. Base: {source}.", *notes, ""]
    for label, run in (("Base run", base_run), ("Tightened run", tight_run)):
        if run is not None:
            facts.append(f"{label}: `{run['command']}`, exit {run['exit']}, wall {run['wall']:.0f} s, "
                         f"core {run['core']:.0f} s.")
    if base_run is None:
        times = ", ".join(f"{name} {base[name]:g}" for name in TIMES if name in base)
        facts.append(f"Base times as CI printed them: {times or 'none'}.")
    text = "\n".join(facts + [""] + lines + [""])
    (out / "converge.md").write_text(text)
    print(text)
    if tight_run["exit"] != 0:
        log(f"converge: the tightened run exited {tight_run['exit']}")
        return 1
    if failed:
        for line in failed:
            log(f"converge: {line}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
