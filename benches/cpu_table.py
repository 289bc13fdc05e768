#!/usr/bin/env python3
"""CPU seconds of every bench run under a signoff output folder, for the CI log."""

import re
import sys
from pathlib import Path

COMMAND_CPU = re.compile(r"^\s*cpu_s(?:econds)?\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)
ANALYSIS_CPU = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def run_cpu(folder):
    """CPU seconds of one run folder: a command bench's printed cpu_s, else the sum of ngspice's analysis times."""
    for name in ("command.log", "run.log"):
        path = folder / name
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        printed = COMMAND_CPU.findall(text)
        if printed:
            return float(printed[-1]), "CPU seconds printed by the bench"
        analyses = ANALYSIS_CPU.findall(text)
        if analyses:
            # Each reset starts ngspice's count again, and our decks reset before every analysis
            return sum(float(value) for value in analyses), f"sum of ngspice's analysis times ({len(analyses)} analyses)"
    return None, "no CPU figure in its log"


def main(root):
    runs = sorted(path.parent for path in Path(root).glob("**/spec/*/*/*.log.cmd"))
    if not runs:
        print(f"cpu_table: no bench runs under {root}")
        return 1
    total = 0.0
    print(f"{'bench':<12} {'run':<44} {'cpu_s':>9}  source")
    for folder in runs:
        seconds, source = run_cpu(folder)
        shown = "-" if seconds is None else f"{seconds:9.1f}"
        total += seconds or 0.0
        print(f"{folder.parent.name:<12} {folder.name:<44} {shown:>9}  {source}")
    print(f"total CPU seconds of the runs that report one: {total:.0f} ({total / 60:.1f} min)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
