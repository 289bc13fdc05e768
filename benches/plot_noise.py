#!/usr/bin/env python3
"""Output phase noise by source from a table of lecuro.jitter.write_sources."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lecuro import jitter  # noqa: E402


def main(table, run, output):
    try:
        frequencies, columns = jitter.read_table(table)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    if jitter.TOTAL not in columns:
        raise SystemExit(f"{table}: no {jitter.TOTAL} column")

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, density in columns.items():
        # A zero density has no level in dBc/Hz, so it is left out of the line
        with np.errstate(divide="ignore"):
            level = np.where(density > 0, 10 * np.log10(density / 2), np.nan)
        if name == jitter.TOTAL:
            axis.semilogx(frequencies, level, color="black", linewidth=1.8, label=name)
        else:
            axis.semilogx(frequencies, level, linewidth=1.0, label=name)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"{run}\nestimate from simulated sensitivities and device noise", fontsize=9)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_noise.py TABLE RUN OUTPUT.png")
    main(*sys.argv[1:])
