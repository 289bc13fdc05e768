#!/usr/bin/env python3
"""Port duty against the dcc code from the runs of bench duty, with the codes the loop puts on the live port."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["seed", "band", "code", "duty_pct", "level_v", "live"]
LIMIT = 1.5
ORDER = ("tt", "ss", "ff")


def read_run(folder):
    path = folder / "duty_curves.csv"
    if not path.is_file():
        raise SystemExit(f"{folder}: no duty_curves.csv")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or list(rows[0]) != COLUMNS:
        raise SystemExit(f"{path}: the columns are not {', '.join(COLUMNS)}")
    try:
        return [(row["seed"], int(row["band"]), int(row["code"]), float(row["duty_pct"]), row["live"] == "1")
                for row in rows]
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from None


def main(out_folders, output):
    runs = []
    for out_folder in out_folders:
        found = sorted(Path(out_folder).glob("spec/duty/*/"))
        if not found:
            raise SystemExit(f"no runs of bench duty under {out_folder}")
        runs += found
    runs.sort(key=lambda folder: (ORDER.index(folder.name[:2]) if folder.name[:2] in ORDER else len(ORDER), folder.name))
    figure, axes = plt.subplots(2, len(runs), figsize=(4.0 * len(runs), 6.4), dpi=100, squeeze=False, sharey=True)
    for column, folder in enumerate(runs):
        rows = read_run(folder)
        bands = sorted({band for _, band, _, _, _ in rows})
        if len(bands) != 2:
            raise SystemExit(f"{folder}: {len(bands)} bands, two are expected")
        for row, band in enumerate(bands):
            axis = axes[row][column]
            axis.axhspan(50 - LIMIT, 50 + LIMIT, color="0.92", zorder=0)
            axis.axhline(50, color="0.6", linewidth=0.8)
            nominal = sorted((code, value) for seed, each, code, value, _ in rows if seed == "nominal" and each == band)
            axis.plot(*zip(*nominal), color="black", marker="o", markersize=3, linewidth=1.2, label="no mismatch")
            read = [(code, value) for seed, each, code, value, live in rows if seed != "nominal" and each == band and not live]
            live = [(code, value) for seed, each, code, value, live in rows if seed != "nominal" and each == band and live]
            if read:
                axis.scatter(*zip(*read), s=8, color="tab:blue", alpha=0.5, label="12 seeds, codes read")
            if live:
                axis.scatter(*zip(*live), s=12, color="tab:red", label="codes on the live port")
            axis.set_title(f"{folder.name}, band code {band}", fontsize=9)
            axis.set_xlim(-1, 64)
            axis.set_ylim(30, 70)
            axis.grid(alpha=0.3)
            if row == 1:
                axis.set_xlabel("dcc code")
            if column == 0:
                axis.set_ylabel("port duty (%)")
    axes[0][0].legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_duty.py OUT_FOLDER [OUT_FOLDER ...] OUTPUT.png")
    main(sys.argv[1:-1], sys.argv[-1])
