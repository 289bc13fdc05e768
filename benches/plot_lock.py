#!/usr/bin/env python3
"""Lock transient plot from a run folder of bench fullloop: ref-to-fb delay per cycle and the filter level."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lecuro import measure  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    delays = np.loadtxt(folder / "delays.txt")
    time, columns = measure.read_wrdata(folder / "lock.data", ["v(xcore.vfilt)", "v(xcore.vrep)"])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(delays[:, 0] * 1e9, delays[:, 1] * 1e9, ".-", markersize=3)
    top.axhline(1.0, color="gray", linestyle=":", linewidth=1)
    top.set_ylabel("ref to fb delay (ns)")
    top.set_title(f"Lock from a 20 degree phase error at {folder.name}")
    bottom.plot(time * 1e9, columns["v(xcore.vfilt)"] * 1e3, linewidth=0.6, label="vfilt")
    bottom.plot(time * 1e9, columns["v(xcore.vrep)"] * 1e3, linewidth=0.8, label="vrep")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("filter (mV)")
    bottom.legend(loc="upper right")
    figure.text(0.01, 0.005, "Made by benches/plot_lock.py from a run of bench fullloop (whole loop on transistors, schematic)",
                fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
