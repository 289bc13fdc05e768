#!/usr/bin/env python3
"""Fineamp offset over the fixed mismatch seeds, one device group drawn at a time. A design aid only.

Usage: fineamp_mismatch.py RUN_FOLDER VREP_MV [--tail UA] [--group NAME ...] [--op]

RUN_FOLDER is a corner folder of a gain bench run (header.spice and cells.spice, with the run's spice
folder two levels up) and VREP_MV the replica level at its temperature. The offset of a seed is the
vfilt - vrep at which its share equals the undrawn cell's share at vfilt = vrep.
"""

import argparse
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
from lecuro import fit, mismatch  # noqa: E402

# Device numbers of each group, as in the schematic. Stacked devices share a number (M20a to M20c).
GROUPS = {
    "sources": (20, 21, 24, 25),
    "followers": (22, 23),
    "mirrors": (26, 27, 28, 29),
    "diodes": (32, 33, 34),
    "window": (37, 38),
    "outputs": tuple(range(35, 44)),
    "whole": None,
}
DEVICE = re.compile(r"N?M(\d+)[a-z]*", re.I)
KINDS = ("window", "ring")
SPAN = 0.045
STEP = 0.25e-3
TAILS_UA = (5, 14, 40)

HEAD = """* {title}
.include {header}
.include {cells}
{subckts}
.param tail2={tail}u
vdd vdd 0 {{vdd}}
vsearch search 0 0
ven en 0 {{vdd}}
vclk clk 0 0
vrep2 vrep2 0 {vrep:.6e}
vfilt2 vfilt2 0 {vrep:.6e}
{stages}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

SWEEP = """dc vfilt2 {low:.6e} {high:.6e} {step:.6e}
{lets}
wrdata {data} {names}
echo analysis done
.endc
.end
"""

OPERATING = """foreach tail {tails}
  alterparam tail2 = $tail
  reset
  op
  let wa_ua = i(vwam0) * 1e6
  let wb_ua = i(vwbm0) * 1e6
  let vtail_mv = v(itailm0) * 1000
  let ring = i(vifinem0) / (i(vitailm0) - i(vwam0) - i(vwbm0))
  echo wa_ua_$tail = $&wa_ua
  echo wb_ua_$tail = $&wb_ua
  echo vtail_mv_$tail = $&vtail_mv
  echo ring_$tail = $&ring
end
echo analysis done
.endc
.end
"""


def fineamp_subckt(text):
    found = re.search(r"^\.subckt fineamp\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise SystemExit("no fineamp subcircuit in the cell netlist")
    return found.group(0)


def drawn(text, seed, numbers):
    """The fineamp with a draw on the transistors numbered in `numbers` (every one for None)."""
    def numbered(key):
        device = DEVICE.fullmatch(key.split("/", 1)[1])
        return bool(device) and int(device.group(1)) in numbers

    return mismatch.apply(text, seed, None if numbers is None else numbered)[0]


def stage(index):
    node = f"m{index}"
    sources = gain.SOURCES.format(n=node, ratio=gain.COARSE_RATIO).replace("{tail" + node, "{tail2")
    text = gain.STAGE.format(n=node, vfilt="vfilt2", vrep="vrep2", clock="clk")
    return sources + text.replace(" fineamp\n", f" fineamp_{index}\n")


def deck(header, cells, vrep, tail, numbers, data):
    base = fineamp_subckt(Path(cells).read_text())
    seeds = ["nominal"] + list(mismatch.SEEDS)
    subckts, stages, lets, names = [], [], [], []
    for index, seed in enumerate(seeds):
        text = base if seed == "nominal" else drawn(base, seed, numbers)
        subckts.append(re.sub(r"^\.subckt fineamp\b", f".subckt fineamp_{index}", text, flags=re.M | re.I))
        stages.append(stage(index))
        node = f"m{index}"
        lets.append(f"let ring_{index} = i(vifine{node}) / (i(vitail{node}) - i(vwa{node}) - i(vwb{node}))\n"
                    f"let window_{index} = i(vwa{node}) / (i(vwa{node}) + i(vwb{node}))")
        names += [f"window_{index}", f"ring_{index}"]
    text = HEAD.format(title="fineamp offset over the mismatch seeds", header=header, cells=cells,
                       subckts="\n".join(subckts), tail=tail, vrep=vrep, stages="\n".join(stages))
    return text + SWEEP.format(low=vrep - SPAN, high=vrep + SPAN, step=STEP, lets="\n".join(lets),
                               data=data, names=" ".join(names))


def operating_deck(header, cells, vrep):
    base = fineamp_subckt(Path(cells).read_text())
    subckt = re.sub(r"^\.subckt fineamp\b", ".subckt fineamp_0", base, flags=re.M | re.I)
    text = HEAD.format(title="fineamp window currents and tail node", header=header, cells=cells,
                       subckts=subckt, tail=14, vrep=vrep, stages=stage(0))
    return text + OPERATING.format(tails=" ".join(f"{tail}u" for tail in TAILS_UA))


def offsets(sweep, shares, vrep):
    """Offset of each drawn cell in volts: where its share equals the undrawn cell's at vrep.
    `shares` holds the undrawn cell first."""
    sweep = np.asarray(sweep, dtype=float)
    target = float(np.interp(vrep, sweep, shares[0]))
    found = []
    for share in shares[1:]:
        level, _ = gain.crossing(sweep, share, target)
        found.append(level - vrep)
    return np.array(found), target


def summary(values):
    """rms and the value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2))), float(values[np.argmax(np.abs(values))])


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.parents[3] / "spice")))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return log


def group_figures(folder, header, cells, vrep, tail, group):
    name = f"{group}_t{tail:g}"
    data = f"{name}.data"
    gain.figures(simulate(folder, name, deck(header, cells, vrep, tail, GROUPS[group], data)), [])
    count = len(mismatch.SEEDS) + 1
    try:
        sweep, columns = fit.read_sweep(folder / data, [f"{kind}_{index}" for kind in KINDS for index in range(count)])
        for kind in KINDS:
            shares = [columns[f"{kind}_{index}"] for index in range(count)]
            found, target = offsets(sweep, shares, vrep)
            at_vrep = np.array([np.interp(vrep, sweep, share) for share in shares[1:]]) - target
            sigma, worst = summary(found * 1e3)
            share_sigma, share_worst = summary(at_vrep)
            print(f"{group}_{kind}_sigma_mv = {sigma:.3f}")
            print(f"{group}_{kind}_worst_mv = {worst:+.3f}")
            print(f"{group}_{kind}_share_sigma = {share_sigma:.5f}")
            print(f"{group}_{kind}_share_worst = {share_worst:+.5f}")
            if group == "whole":
                print(f"{kind}_nominal = {target:.5f}")
    except (gain.GainError, fit.FitError) as error:
        raise SystemExit(f"{group}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("vrep_mv", type=float)
    parser.add_argument("--tail", type=float, default=14.0, help="tail current in uA (14)")
    parser.add_argument("--group", action="append", choices=list(GROUPS), help="groups to draw (every one)")
    parser.add_argument("--op", action="store_true", help="window currents, tail node and ring share of the undrawn cell")
    options = parser.parse_args()

    folder = options.folder.resolve()
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
    vrep = options.vrep_mv / 1e3
    out = folder / "mismatch"
    out.mkdir(exist_ok=True)

    if options.op:
        log = simulate(out, "operating", operating_deck(header, cells, vrep))
        names = [f"{kind}_{tail}u" for tail in TAILS_UA for kind in ("wa_ua", "wb_ua", "vtail_mv", "ring")]
        for name, value in gain.figures(log, names).items():
            print(f"{name} = {value:.5g}")
        return 0

    for group in options.group or list(GROUPS):
        group_figures(out, header, cells, vrep, options.tail, group)
    print(f"seeds = {len(mismatch.SEEDS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
