#!/usr/bin/env python3
"""wincmp's window edges over the fixed mismatch seeds, a design aid only.

Usage: wincmp_mismatch.py RUN_FOLDER OUT [--temp T] [--group REGEX] [--current UA] [--jobs N] [--seeds N]
                          [--cell NETLIST] [--decision SHARE] [--interface TAIL_UA] [--integration trap|euler]

RUN_FOLDER is the corner folder of a gain bench run (header.spice and cells.spice). Only the wincmp
devices whose names match the group (every device by default) take their draw from each seed, and
each deck holds wincmp alone, fed wa and wb from ideal sources whose sum is the window current. A
coarse staircase of one share step a reference cycle finds each edge, and a fine one around that
edge gives it to a thousandth. The script prints each seed's edges and their spread about the edges
without mismatch (the rms of the twelve errors).

--cell takes wincmp from another netlist. --decision adds the flags' decision time without mismatch,
with the share stepping from one side of each edge to the other every cycle, SHARE away from it.
--interface only finds the operating point of the fineamp driving wincmp at the given tail, with
vfilt at vrep, and prints the voltage at wa and wb and the fineamp's tail node.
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
START = 0.3
# First-order gear, as the bands bench's window scan integrates: with the larger latch pairs the
# trapezoidal decks stopped with "timestep too small" in slow decisions near an edge. Only the
# sign of each decision is read.
METHODS = {"trap": ".options method=trap", "euler": ".options method=gear maxord=1"}


def wincmp_subckt(text):
    found = re.search(r"^\.subckt wincmp\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise SystemExit("no wincmp subcircuit in the cell netlist")
    return found.group(0)


def drawn(base, seed, group):
    """wincmp with a draw on the devices of the group and none elsewhere."""
    if seed == "nominal":
        return base
    return mismatch.apply(base, seed, lambda key: bool(group.fullmatch(key.split("/", 1)[1])))[0]


def staircase(levels, scale):
    points = [(0.0, levels[0] * scale)]
    for step in range(1, len(levels)):
        moved = FIRST + (step - 1) * PERIOD + MOVE
        points += [(moved, levels[step - 1] * scale), (moved + RAMP, levels[step] * scale)]
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in points)


def deck(header, subckts, stairs, current, vdd, clocks=False, method="trap"):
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
        # wa and wb start near their level: from zero, a wide input mirror left them so low for the
        # first decision that both sides stayed equal and ngspice stopped in the latch's metastable state
        lines.append(f".ic v(x_{tag}.state_hi)=0 v(x_{tag}.state_n_hi)={vdd} "
                     f"v(x_{tag}.state_lo)=0 v(x_{tag}.state_n_lo)={vdd} "
                     f"v(wa_{tag})={START * vdd:.4f} v(wb_{tag})={START * vdd:.4f}")
        reads.append(f"v({flag}_{tag})")
        if clocks:
            reads.append(f"v(ref_{tag})")
    lines += [METHODS[method], ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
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
    flags = [index for index, name in enumerate(reads) if not name.startswith("v(ref_")]
    for index, ((seed, edge), levels) in zip(flags, stairs.items()):
        values = rows[:, index + 1]
        bits = np.array([np.interp(FIRST + (WARM + step) * PERIOD + READ, t, values) > vdd / 2
                         for step in range(len(levels))])
        found[(seed, edge)] = trip(bits, levels)
    return found


def crossings(t, values, level, rising):
    above = values > level
    found = np.flatnonzero(above[1:] != above[:-1])
    times = []
    for index in found:
        if above[index + 1] != rising:
            continue
        share = (level - values[index]) / (values[index + 1] - values[index])
        times.append(t[index] + share * (t[index + 1] - t[index]))
    return np.array(times)


def decision_times(out, header, subckts, nominal, offset, current, vdd, spice_init, method):
    """Delay from ref at mid-rail to each flag at mid-rail, with the share across the edge every cycle."""
    cycles = 12
    stairs = {}
    for edge in EDGES:
        centre = nominal[edge] if edge == "high" else 1 - nominal[edge]
        stairs[("nominal", edge)] = [centre + (offset if step % 2 else -offset) for step in range(cycles)]
    text, reads = deck(header, {"nominal": subckts["nominal"]}, stairs, current, vdd, clocks=True, method=method)
    rows = run(out / f"decision_{offset:g}", text, spice_init)
    t = rows[:, 0]
    for edge in EDGES:
        flag, clock = (rows[:, reads.index(name) + 1] for name in
                       (f"v({'fh' if edge == 'high' else 'fl'}_nominal_{edge})", f"v(ref_nominal_{edge})"))
        rises = crossings(t, clock, vdd / 2, True)
        rises = rises[rises > FIRST + (WARM + 0.5) * PERIOD]
        delays = []
        for rise in rises:
            moved = [time for time in np.concatenate([crossings(t, flag, vdd / 2, True), crossings(t, flag, vdd / 2, False)])
                     if rise < time < rise + PERIOD / 2]
            if not moved:
                raise SystemExit(f"the {edge} flag did not move after the ref edge at {rise * 1e9:.3f} ns")
            delays.append(min(moved) - rise)
        delays = np.array(delays) * 1e12
        print(f"{edge}_decision_mean_ps = {delays.mean():.1f}")
        print(f"{edge}_decision_max_ps = {delays.max():.1f}")


def interface(out, header, cells, tail, vdd, spice_init):
    """Operating point of the fineamp driving wincmp at one tail, vfilt at vrep."""
    text = "\n".join(["* wincmp's inputs from the fineamp", f".include {header}", cells,
                      "vdd vdd 0 {vdd}", "vfilt vfilt 0 0.08", "vrep vrep 0 0.08", "vsearch search 0 0",
                      f"itail tail_gate 0 {tail * 1e-6:.4e}",
                      "ntail_d1 tail_mid tail_gate vdd vdd pmos_lvt l=20n nfin=4",
                      "ntail_d2 tail_gate tail_gate tail_mid vdd pmos_lvt l=20n nfin=4",
                      "ntail_o1 tail_omid tail_gate vdd vdd pmos_lvt l=20n nfin=4",
                      "ntail_o2 tail_out tail_gate tail_omid vdd pmos_lvt l=20n nfin=4",
                      "vitail tail_out itail 0",
                      "xamp vfilt vrep search itail ifine wa_amp wb_amp vdd 0 fineamp",
                      "vifine ifine ictl 0", "nictl ictl ictl 0 0 nmos_slvt l=20n nfin=16",
                      "vwa wa_amp wa 0", "vwb wb_amp wb 0",
                      "xcmp wa wb 0 fine_hi fine_lo vdd 0 wincmp",
                      ".control", "set num_threads=1", "op",
                      "echo wa_v = $&v(wa)", "echo wb_v = $&v(wb)", "echo tail_node_v = $&v(itail)",
                      "let wa_ua = i(vwa) * 1e6", "let wb_ua = i(vwb) * 1e6",
                      "echo wa_ua = $&wa_ua", "echo wb_ua = $&wb_ua", "echo analysis done", ".endc", ".end"]) + "\n"
    folder = out / f"interface_t{tail:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "interface.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "interface.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(spice_init)))
    log = done.stdout + done.stderr
    (folder / "interface.log").write_text(log)
    figures = re.findall(r"^(\w+_(?:v|ua)) = (\S+)\s*$", log, re.M)
    if done.returncode != 0 or "analysis done" not in log or len(figures) != 5:
        raise SystemExit(f"no operating point; see {folder / 'interface.log'}")
    for name, value in figures:
        print(f"{name} = {float(value):.4f}")
    headroom = float(dict(figures)["tail_node_v"]) - max(float(dict(figures)[name]) for name in ("wa_v", "wb_v"))
    print(f"copy_headroom_v = {headroom:.4f}")


def levels_around(centre, half, step):
    return np.round(np.arange(centre - half, centre + half + step / 2, step), 6)


def pass_of(name, out, header, subckts, stairs, current, vdd, spice_init, jobs, method):
    """Runs the staircases in `jobs` decks of about equal size."""
    keys = list(stairs)
    parts = [keys[index::jobs] for index in range(jobs)]
    parts = [part for part in parts if part]

    def one(index):
        own = {key: stairs[key] for key in parts[index]}
        seeds = {seed for seed, _ in own}
        text, reads = deck(header, {seed: subckts[seed] for seed in seeds}, own, current, vdd, method=method)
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
    parser.add_argument("--cell", help="netlist to take wincmp from instead of the run's cells")
    parser.add_argument("--decision", type=float, help="share offset from each edge for the decision time")
    parser.add_argument("--interface", type=float, help="tail current in uA for the operating point at wa and wb")
    parser.add_argument("--integration", choices=sorted(METHODS), default="trap")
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

    cell_text = cells.read_text()
    if args.cell:
        # an xschem netlist as written: signoff uncomments the top cell and names transistors N
        own = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", Path(args.cell).read_text(), flags=re.M)
        base = re.sub(r"^M", "NM", wincmp_subckt(own), flags=re.M)
    else:
        base = wincmp_subckt(cell_text)
    if args.interface is not None:
        others = re.sub(r"^\.subckt wincmp\b.*?^\.ends\b.*?$", "", cell_text, flags=re.M | re.S | re.I)
        return interface(out, out / "header.spice", others + "\n" + base, args.interface, vdd, spice_init)

    group = re.compile(args.group, re.I)
    seeds = ["nominal"] + list(mismatch.SEEDS)[:args.seeds]
    subckts = {seed: re.sub(r"^\.subckt wincmp\b", f".subckt wincmp_{seed}", drawn(base, seed, group),
                            flags=re.M | re.I) for seed in seeds}
    current = args.current * 1e-6

    # Each staircase runs on the share that rises towards its edge: x for the high edge, 1 - x for the low.
    coarse = {(seed, edge): levels_around(centre if edge == "high" else 1 - centre, args.span,
                                                COARSE_STEP)
              for seed in seeds for edge, centre in EDGES.items()}
    first = pass_of("coarse", out, out / "header.spice", subckts, coarse, current, vdd, spice_init, args.jobs,
                    args.integration)
    missing = [key for key, value in first.items() if not np.isfinite(value)]
    if missing:
        raise SystemExit(f"no clean edge inside the coarse staircase for {missing}")
    fine = {key: levels_around(value, *FINE) for key, value in first.items()}
    found = pass_of("fine", out, out / "header.spice", subckts, fine, current, vdd, spice_init, args.jobs, args.integration)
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
    if args.decision is not None:
        nominal = {edge: found[("nominal", edge)] for edge in EDGES}
        decision_times(out, out / "header.spice", subckts, nominal, args.decision, current, vdd, spice_init,
                       args.integration)


if __name__ == "__main__":
    sys.exit(main())
