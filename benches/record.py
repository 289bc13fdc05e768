#!/usr/bin/env python3
"""Table of the figures that one bench printed in every run of a signoff sim folder, as Markdown."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RecordError(ValueError):
    """A run folder whose log is missing or lacks a figure."""


def figures(log_text):
    """Every 'name = value' line of a bench log; a later line wins."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def table(out_folder, bench, names):
    runs = sorted(Path(out_folder).glob(f"spec/{bench}/*/"))
    if not runs:
        raise RecordError(f"no runs of bench {bench} under {out_folder}")
    rows = ["| run | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for run in runs:
        logs = [run / "command.log", run / "run.log"]
        log = next((path for path in logs if path.is_file()), None)
        if log is None:
            raise RecordError(f"{run}: no command.log or run.log")
        values = figures(log.read_text(errors="replace"))
        cells = [values.get(name, "missing (see the log)") for name in names]
        rows.append(f"| {run.name} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(arguments):
    if len(arguments) < 3:
        print("usage: record.py OUT_FOLDER BENCH FIGURE [FIGURE ...]", file=sys.stderr)
        return 2
    out_folder, bench, names = arguments[0], arguments[1], arguments[2:]
    try:
        print(table(out_folder, bench, names))
    except RecordError as error:
        print(f"record.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
