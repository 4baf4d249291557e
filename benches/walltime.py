# ============================================================================
# walltime.py    bench wall and core times from a sign-off run folder
# ============================================================================

import re
import sys
from pathlib import Path

WALL = re.compile(r"^wall_time_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)
CORE = re.compile(r"^core_time_s\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def last(pattern, text):
    found = pattern.findall(text)
    return float(found[-1]) if found else None


def main(folder):
    runs = sorted(Path(folder).glob("spec/*/*/command.log"))
    if not runs:
        print(f"no bench logs under {folder}/spec")
        return 1
    print(f"Bench wall and core times, from {folder}/spec")
    print(f"  {'bench':12s} {'corner':12s} {'wall s':>8s} {'core s':>8s}")
    missing = 0
    total_wall = total_core = 0.0
    for log in runs:
        text = log.read_text(errors="replace")
        wall, core = last(WALL, text), last(CORE, text)
        bench, corner = log.parent.parent.name, log.parent.name
        shown = [f"{value:8.0f}" if value is not None else f"{'none':>8s}" for value in (wall, core)]
        note = "" if wall is not None and core is not None else "  (the run printed no time)"
        missing += bool(note)
        total_wall += wall or 0.0
        total_core += core or 0.0
        print(f"  {bench:12s} {corner:12s} {shown[0]} {shown[1]}{note}")
    print(f"  {'all':12s} {'':12s} {total_wall:8.0f} {total_core:8.0f}"
          f"  ({total_core / 60:.1f} core-minutes{', incomplete' if missing else ''})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
