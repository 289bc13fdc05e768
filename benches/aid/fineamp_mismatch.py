#!/usr/bin/env python3
"""Share error of the fineamp's output devices over the fixed mismatch seeds, a design aid only.

Usage: fineamp_mismatch.py RUN_FOLDER VREP_MV [TAIL_UA]

RUN_FOLDER is the corner folder of a gain bench run (it holds header.spice and cells.spice), and
VREP_MV the replica level that run printed. Every output device of the fineamp (the tail pair, the
window copies and both ifine mirrors) gets its delvtrand from each seed, the input stage none, and
the fineamp sits at vfilt = vrep. The script prints the window share (wa against wb) and the ring
share (ifine against the tail pair) for each seed and their spread about the share without
mismatch (the rms of the twelve errors).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "cells"))
import gain  # noqa: E402
from lecuro import mismatch  # noqa: E402

OUTPUT_DEVICES = re.compile(r"N?M(3[5-9]|4[0-3])[a-z]?", re.I)

DECK = """* fineamp output devices over the mismatch seeds
.include {header}
.include {cells}
{subckts}
.param tail2={tail}u
vdd vdd 0 {{vdd}}
vsearch search 0 0
ven en 0 {{vdd}}
vclk clk 0 0
vrep2 vrep2 0 {vrep}
vfilt2 vfilt2 0 {vrep}
{stages}
.control
set num_threads=1
op
{lets}
echo analysis done
.endc
.end
"""


def fineamp_subckt(text):
    found = re.search(r"^\.subckt fineamp\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise SystemExit("no fineamp subcircuit in the cell netlist")
    return found.group(0)


def outputs_only(text, seed):
    """The fineamp with a draw on its output devices and none elsewhere."""
    drawn, _ = mismatch.apply(text, seed)
    lines = []
    for line in drawn.splitlines():
        fields = line.split()
        if fields and "delvtrand=" in line and not OUTPUT_DEVICES.fullmatch(fields[0]):
            line = re.sub(r"\s+delvtrand=\S+", "", line)
        lines.append(line)
    return "\n".join(lines)


def deck(header, cells, vrep, tail):
    base = fineamp_subckt(Path(cells).read_text())
    subckts, stages, lets = [], [], []
    for index, seed in enumerate(["nominal"] + list(mismatch.SEEDS)):
        text = base if seed == "nominal" else outputs_only(base, seed)
        subckts.append(re.sub(r"^\.subckt fineamp\b", f".subckt fineamp_{index}", text, flags=re.M | re.I))
        node = f"m{index}"
        sources = gain.SOURCES.format(n=node, ratio=gain.COARSE_RATIO).replace("{tail" + node, "{tail2")
        stage = gain.STAGE.format(n=node, vfilt="vfilt2", vrep="vrep2", clock="clk")
        stages.append(sources + stage.replace(" fineamp\n", f" fineamp_{index}\n"))
        lets.append(f"let ring_{index} = i(vifine{node}) / (i(vitail{node}) - i(vwa{node}) - i(vwb{node}))\n"
                    f"let window_{index} = i(vwa{node}) / (i(vwa{node}) + i(vwb{node}))\n"
                    f"echo ring_{index} = $&ring_{index}\necho window_{index} = $&window_{index}")
    return DECK.format(header=header, cells=cells, subckts="\n".join(subckts), tail=tail, vrep=vrep,
                       stages="\n".join(stages), lets="\n".join(lets))


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    folder = Path(sys.argv[1]).resolve()
    vrep = float(sys.argv[2]) / 1e3
    tail = float(sys.argv[3]) if len(sys.argv) == 4 else 14.0
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
    out = folder / "mismatch"
    out.mkdir(exist_ok=True)
    name = f"outputs_t{tail:g}"
    (out / f"{name}.sp").write_text(deck(header, cells, vrep, tail))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=out, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.parents[2] / "spice")))
    log = done.stdout + done.stderr
    (out / f"{name}.log").write_text(log)
    count = len(mismatch.SEEDS) + 1
    values = gain.figures(log, [f"{kind}_{index}" for index in range(count) for kind in ("ring", "window")])
    for kind in ("ring", "window"):
        shares = np.array([values[f"{kind}_{index}"] for index in range(count)])
        errors = shares[1:] - shares[0]
        print(f"{kind}_nominal = {shares[0]:.5f}")
        print(f"{kind}_sigma = {np.sqrt(np.mean(errors ** 2)):.5f}")
        print(f"{kind}_worst = {errors[np.argmax(np.abs(errors))]:+.5f}")
    print(f"seeds = {count - 1}")


if __name__ == "__main__":
    sys.exit(main())
