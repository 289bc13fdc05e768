#!/usr/bin/env python3
"""wincmp's window edges over the fixed mismatch seeds, a design aid only.

Usage: wincmp_mismatch.py RUN_FOLDER OUT [--temp T] [--group REGEX] [--current UA] [--jobs N] [--seeds N]

RUN_FOLDER is the corner folder of a gain bench run (header.spice and cells.spice). Only the wincmp
devices whose names match the group (every device by default) take their draw from each seed, and
each deck holds wincmp alone, fed wa and wb from ideal sources whose sum is the window current. A
coarse staircase of one share step a reference cycle finds each edge, and a fine one around that
edge gives it to a thousandth. The script prints each seed's edges and their spread about the edges
without mismatch (the rms of the twelve errors).
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import bands as scan  # noqa: E402
from lecuro import mismatch  # noqa: E402

PERIOD = scan.PERIOD
FIRST = scan.FIRST_EDGE
MOVE = 0.6e-9
RAMP = 20e-12
READ = 1.5e-9
EDGES = {"high": 0.63, "low": 0.37}
COARSE_STEP = 0.01
FINE = (0.006, 0.002)
# The deck starts from zero (uic), since the operating point of a dozen stacked-mirror instances
# failed at tt, 25 C, so each staircase holds its first level for a few cycles before it is read.
WARM = 3


def wincmp_subckt(text):
    found = re.search(r"^\.subckt wincmp\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise SystemExit("no wincmp subcircuit in the cell netlist")
    return found.group(0)


def drawn(base, seed, group):
    """wincmp with a draw on the devices of the group and none elsewhere."""
    if seed == "nominal":
        return base
    text, _ = mismatch.apply(base, seed)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and "delvtrand=" in line and not group.fullmatch(fields[0]):
            line = re.sub(r"\s+delvtrand=\S+", "", line)
        lines.append(line)
    return "\n".join(lines)


def staircase(levels, scale):
    points = [(0.0, levels[0] * scale)]
    for step in range(1, len(levels)):
        moved = FIRST + (step - 1) * PERIOD + MOVE
        points += [(moved, levels[step - 1] * scale), (moved + RAMP, levels[step] * scale)]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def deck(header, subckts, stairs, current, vdd):
    """One wincmp instance for each seed and edge, each on its own share staircase."""
    stairs = {key: [levels[0]] * WARM + list(levels) for key, levels in stairs.items()}
    cycles = max(len(levels) for levels in stairs.values())
    stop = FIRST + (cycles - 1) * PERIOD + READ + 0.1e-9
    lines = ["* wincmp edges over the mismatch seeds", f".include {header}"] + list(subckts.values())
    # ref as in the bands bench's window scan: dense corners through each decision and precharge,
    # since ngspice stopped there with "timestep too small" when its step could pass 5 ps
    source = scan.ref_source(cycles + 1, vdd)
    lines += ["vdd vdd 0 {vdd}", source[:source.index("\nrref")]]
    reads = []
    for (seed, edge), levels in stairs.items():
        levels = list(levels) + [levels[-1]] * (cycles - len(levels))
        tag = f"{seed}_{edge}"
        share = np.array(levels) if edge == "high" else 1 - np.array(levels)
        flag = "fh" if edge == "high" else "fl"
        # One ref line for each instance: with a dozen clock buffers on one node behind 200 ohm,
        # ngspice stopped at tt, 25 C with "timestep too small" at ref during a decision.
        lines += [f"rref_{tag} refsrc ref_{tag} {{200*rscale}}", f"cw_ref_{tag} ref_{tag} 0 {{cwire}}",
                  f"ia_{tag} 0 wa_{tag} pwl {staircase(share, current)}",
                  f"ib_{tag} 0 wb_{tag} pwl {staircase(1 - share, current)}",
                  f"ca_{tag} wa_{tag} 0 {{0.5f*cscale+cwire}}", f"cb_{tag} wb_{tag} 0 {{0.5f*cscale+cwire}}",
                  f"x_{tag} wa_{tag} wb_{tag} ref_{tag} fh_{tag} fl_{tag} vdd 0 wincmp_{seed}"]
        # each flag drives an inverter, as the controller's input does
        for name in ("fh", "fl"):
            lines += [f"nn{name}_{tag} o{name}_{tag} {name}_{tag} 0 0 nmos_lvt l=20n nfin=1",
                      f"np{name}_{tag} o{name}_{tag} {name}_{tag} vdd vdd pmos_lvt l=20n nfin=1"]
        lines.append(f".ic v(x_{tag}.state_hi)=0 v(x_{tag}.state_n_hi)={vdd} "
                     f"v(x_{tag}.state_lo)=0 v(x_{tag}.state_n_lo)={vdd}")
        reads.append(f"v({flag}_{tag})")
    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.4e} 0 {scan.SCAN_STEP_MAX:.1e} uic", f"wrdata edges.data {' '.join(reads)}", "echo analysis done", ".endc", ".end"]
    return "\n".join(lines) + "\n", reads


def run(folder, text, spice_init):
    """Runs a deck, or reads the data of the same deck run before to the end."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_file, data = folder / "edges.sp", folder / "edges.data"
    log_file = folder / "edges.log"
    if (deck_file.is_file() and deck_file.read_text() == text and data.is_file() and log_file.is_file()
            and "analysis done" in log_file.read_text()):
        return np.loadtxt(data, skiprows=1, ndmin=2)
    deck_file.write_text(text)
    done = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(spice_init)))
    log = done.stdout + done.stderr
    (folder / "edges.log").write_text(log)
    if done.returncode != 0 or "analysis done" not in log or "aborted" in log:
        raise SystemExit(f"ngspice did not finish; see {folder / 'edges.log'}")
    rows = np.loadtxt(folder / "edges.data", skiprows=1, ndmin=2)
    return rows


def trip(bits, levels):
    """Share between the last decision low and the first high; the flag must rise once only."""
    if bits[0] or not bits[-1]:
        return np.nan
    change = int(np.argmax(bits))
    if not np.all(bits[change:]):
        return np.nan
    return 0.5 * (levels[change - 1] + levels[change])


def edges(stairs, reads, rows, vdd):
    """Trip level of each instance on its own staircase."""
    t = rows[:, 0]
    found = {}
    for index, ((seed, edge), levels) in enumerate(stairs.items()):
        values = rows[:, index + 1]
        bits = np.array([np.interp(FIRST + (WARM + step) * PERIOD + READ, t, values) > vdd / 2
                         for step in range(len(levels))])
        found[(seed, edge)] = trip(bits, levels)
    return found


def levels_around(centre, half, step):
    return np.round(np.arange(centre - half, centre + half + step / 2, step), 6)


def pass_of(name, out, header, subckts, stairs, current, vdd, spice_init, jobs):
    """Runs the staircases in `jobs` decks of about equal size."""
    keys = list(stairs)
    parts = [keys[index::jobs] for index in range(jobs)]
    parts = [part for part in parts if part]

    def one(index):
        own = {key: stairs[key] for key in parts[index]}
        seeds = {seed for seed, _ in own}
        text, reads = deck(header, {seed: subckts[seed] for seed in seeds}, own, current, vdd)
        rows = run(out / f"{name}_{index}", text, spice_init)
        return edges(own, reads, rows, vdd)

    found = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for part in pool.map(one, range(len(parts))):
            found.update(part)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder")
    parser.add_argument("out")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--group", default=r".*", help="regex on the device names that take a draw")
    parser.add_argument("--current", type=float, default=4.5, help="window current wa + wb in uA")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--span", type=float, default=0.16, help="coarse staircase half span about each edge")
    parser.add_argument("--seeds", type=int, default=len(mismatch.SEEDS), help="the first N seeds only")
    args = parser.parse_args()

    folder = Path(args.run_folder).resolve()
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    text = header.read_text()
    vdd = float(re.search(r"^\.param vdd=(\S+)", text, re.M).group(1))
    if args.temp is not None:
        text = re.sub(r"^\.temp .*$", f".temp {args.temp:g}", text, flags=re.M)
    (out / "header.spice").write_text(text)
    spice_init = folder.parents[2] / "spice"

    group = re.compile(args.group, re.I)
    base = wincmp_subckt(cells.read_text())
    seeds = ["nominal"] + list(mismatch.SEEDS)[:args.seeds]
    subckts = {seed: re.sub(r"^\.subckt wincmp\b", f".subckt wincmp_{seed}", drawn(base, seed, group),
                            flags=re.M | re.I) for seed in seeds}
    current = args.current * 1e-6

    # Each staircase runs on the share that rises towards its edge: x for the high edge, 1 - x for the low.
    coarse = {(seed, edge): levels_around(centre if edge == "high" else 1 - centre, args.span,
                                                COARSE_STEP)
              for seed in seeds for edge, centre in EDGES.items()}
    first = pass_of("coarse", out, out / "header.spice", subckts, coarse, current, vdd, spice_init, args.jobs)
    missing = [key for key, value in first.items() if not np.isfinite(value)]
    if missing:
        raise SystemExit(f"no clean edge inside the coarse staircase for {missing}")
    fine = {key: levels_around(value, *FINE) for key, value in first.items()}
    found = pass_of("fine", out, out / "header.spice", subckts, fine, current, vdd, spice_init, args.jobs)
    missing = [key for key, value in found.items() if not np.isfinite(value)]
    if missing:
        raise SystemExit(f"no clean edge inside the fine staircase for {missing}")

    found = {(seed, edge): value if edge == "high" else 1 - value for (seed, edge), value in found.items()}
    for seed in seeds:
        print(f"{seed}: high {found[(seed, 'high')]:.4f} low {found[(seed, 'low')]:.4f}")
    for edge in EDGES if len(seeds) > 1 else ():
        nominal = found[("nominal", edge)]
        errors = np.array([found[(seed, edge)] for seed in seeds[1:]]) - nominal
        print(f"{edge}_nominal = {nominal:.4f}")
        print(f"{edge}_sigma = {np.sqrt(np.mean(errors ** 2)):.4f}")
        print(f"{edge}_worst = {errors[np.argmax(np.abs(errors))]:+.4f}")
    print(f"seeds = {len(seeds) - 1}")


if __name__ == "__main__":
    sys.exit(main())
