#!/usr/bin/env python3
"""Tuning curves from the runs of bench bands: ring frequency against code at both window edges."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BAND = re.compile(r"^# band (\d+) (\S+) (\S+) (\S+)")
CODES = 64


def read_run(folder):
    """Band edges of one run, from the bench's table in its log."""
    log = next((folder / name for name in ("command.log", "run.log") if (folder / name).is_file()), None)
    if log is None:
        raise SystemExit(f"{folder}: no command.log or run.log")
    rows = {}
    for line in log.read_text(errors="replace").splitlines():
        match = BAND.match(line)
        if match:
            rows[int(match.group(1))] = tuple(float(value) for value in match.group(2, 3, 4))
    if sorted(rows) != list(range(CODES)):
        raise SystemExit(f"{log}: the band table has {len(rows)} of {CODES} codes")
    return [rows[code] for code in range(CODES)]


def main(out_folders, output):
    runs = []
    for out_folder in out_folders:
        found = sorted(Path(out_folder).glob("spec/bands/*/"))
        if not found:
            raise SystemExit(f"no runs of bench bands under {out_folder}")
        runs += found
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    codes = list(range(CODES))
    for index, run in enumerate(runs):
        rows = read_run(run)
        colour = f"C{index % 10}"
        axis.plot(codes, [row[0] for row in rows], color=colour, linewidth=0.9, label=run.name)
        axis.plot(codes, [row[1] for row in rows], color=colour, linewidth=0.9, linestyle="--")
    for limit in (5.8, 8.0):
        axis.axhline(limit, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("coarse code")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title("Band edges against code, schematic runs of bench bands")
    axis.legend(fontsize=6, loc="upper left")
    figure.text(0.01, 0.005, "Solid: lower window edge, dashed: upper window edge. Made by benches/plot_tuning.py "
                f"from runs {', '.join(Path(folder).name for folder in out_folders)}", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_tuning.py OUT_FOLDER [OUT_FOLDER ...] OUTPUT.png")
    main(sys.argv[1:-1], sys.argv[-1])
