#!/usr/bin/env python3
"""Port duty against the dcc code through bias, cdac, ring, tspc2, dcc and driver. A design aid only.

Usage: dcc_curve.py CORNER CDAC_CODE [CDAC_CODE ...] --out FOLDER [--seed NAME ...] [--dcc FILE]
       [--first N --last N | --list N ...] [--jobs N]

One transient steps the dcc code through its list (0 to 63 by default), each code held for HOLD, with
the bits from sources with 20 ps edges behind 1 kOhm. The duty of the port and of the dcc's output is
the mean over the cycles after SETTLE in each hold. The cdac's tail joins its coarse current, as the
fine share at the top of the window does, so a code runs slightly faster than in the locked loop.
The cells come from build/xschem (the dcc with its ictl port) and the corner from the locked limits
file. With --seed the whole netlist takes that mismatch draw, and --dcc takes the dcc subcircuit from
another netlist.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from lecuro import measure, mismatch  # noqa: E402

CELLS = ("bias", "cdac", "ring", "tspc2", "dcc", "driver")
CODES = 64
HOLD = 1.0e-9
SETTLE = 0.35e-9
START = 2.0e-9
STEP = 1e-12
BIT_EDGE = 20e-12
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"


def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff" / "lecuro.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"no corner {name} in the limits file")


def header(corner):
    lines = [f"* {corner['name']}", f".include {MODELS / 'ngspice' / ('7nm_' + corner['process'].upper() + '.pm')}",
             f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def subckt(text, cell):
    """A cell netlist from xschem as a plain subcircuit, its transistors named N as signoff names them."""
    text = re.sub(r"^\*\*\.(subckt|ends)\b", r".\1", text, flags=re.M)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    text = re.sub(r"^M", "NM", text, flags=re.M)
    if not re.search(rf"^\.subckt {cell}\b", text, re.M):
        raise SystemExit(f"no subcircuit {cell} in its netlist")
    return text


def cells(dcc_file):
    texts = []
    for cell in CELLS:
        path = Path(dcc_file) if cell == "dcc" and dcc_file else ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"{path}: no such file (run make netlists)")
        texts.append(subckt(path.read_text(), cell))
    return "\n".join(texts)


def bit_source(bit, vdd, codes):
    points = [f"0 {vdd * ((codes[0] >> bit) & 1):g}"]
    for index, code in enumerate(codes):
        level = vdd * ((code >> bit) & 1)
        begin = START + index * HOLD
        points.append(f"{begin:.4e} {points[-1].split()[1]}")
        points.append(f"{begin + BIT_EDGE:.4e} {level:g}")
    return f"vsdcc{bit} sdcc{bit} 0 pwl({' '.join(points[1:])})\nrdcc{bit} sdcc{bit} dcc{bit} {{1k*rscale}}\n"


def deck(corner, code, netlist_name, codes):
    vdd = corner["vdd"]
    bits = "".join(f"vcode{bit} code{bit} 0 {{vdd*{(code >> bit) & 1}}}\n" for bit in range(6))
    dcc_bits = "".join(bit_source(bit, vdd, codes) for bit in range(6))
    stop = START + len(codes) * HOLD + 20e-12
    return f"""* dcc curve at cdac code {code}, {corner['name']}
.include header.spice
.include {netlist_name}

vdd vdd 0 {{vdd}}
vdcc vdd_dcc 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
{bits}{dcc_bits}
xbias en fast vbp vbn vdd 0 bias
xcdac code5 code4 code3 code2 code1 code0 vbp ictl itail vdd 0 cdac
vtail itail ictl 0
xring ictl en out1 out2 out3 vdd 0 ring
xtspc2 out1 half vdd 0 tspc2
xdcc out2 ictl dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 trimmed vdd_dcc 0 dcc
xdriver trimmed clk_out vdd 0 driver
cport clk_out 0 150f
cw_ictl ictl 0 {{cwire}}
cw_out1 out1 0 {{cwire}}
cw_out2 out2 0 {{cwire}}
cw_out3 out3 0 {{cwire}}
cw_half half 0 {{cwire}}
cw_trimmed trimmed 0 {{cwire}}
.ic v(xring.stage1)=0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}
wrdata curve.data v(clk_out) v(trimmed) v(out2) i(vdcc) v(ictl)
echo analysis done
.endc
.end
"""


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spice").mkdir(exist_ok=True)
    (folder / "spice" / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {MODELS / 'osdi' / 'bsimcmg.osdi'}\n")
    (folder / "curve.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "curve.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice")))
    log = done.stdout + done.stderr
    (folder / "curve.log").write_text(log)
    if done.returncode != 0 or "analysis done" not in log or "simulation(s) aborted" in log:
        raise SystemExit(f"ngspice failed; see {folder / 'curve.log'}")


def figures(folder, vdd, codes):
    time, columns = measure.read_wrdata(folder / "curve.data", ["v(clk_out)", "v(trimmed)", "v(out2)", "i(vdcc)", "v(ictl)"])
    duties, inner, powers = [], [], []
    for index in range(len(codes)):
        begin = START + index * HOLD + SETTLE
        end = START + (index + 1) * HOLD
        for name, found in (("v(clk_out)", duties), ("v(trimmed)", inner)):
            rising = measure.edge_times(time, columns[name], vdd / 2, start=begin, stop=end)
            falling = measure.edge_times(time, columns[name], vdd / 2, rising=False, start=begin, stop=end)
            found.append(measure.duty_cycle(rising, falling).mean_pct)
        inside = (time >= rising[0]) & (time <= rising[-1])
        powers.append(-vdd * np.trapezoid(columns["i(vdcc)"][inside], time[inside]) / (rising[-1] - rising[0]))
    middle = START + (codes.index(32) if 32 in codes else 0) * HOLD
    taps = measure.edge_times(time, columns["v(out2)"], vdd / 2, start=middle + SETTLE, stop=middle + HOLD)
    frequency = (taps.size - 1) / (taps[-1] - taps[0])
    ictl = float(np.mean(columns["v(ictl)"][(time >= middle + SETTLE) & (time <= middle + HOLD)]))
    return np.array(duties), np.array(inner), np.array(powers), frequency, ictl


def adjacent_steps(duties, codes):
    """Duty steps between neighbours in the list that are adjacent codes, and the lower code of each."""
    pairs = [index for index in range(len(codes) - 1) if codes[index + 1] == codes[index] + 1]
    if not pairs:
        raise SystemExit("the code list holds no pair of adjacent codes")
    return np.array([duties[index + 1] - duties[index] for index in pairs]), [codes[index] for index in pairs]


def report(label, values, codes):
    duties, inner, powers, frequency, ictl = values
    steps, lower = adjacent_steps(duties, codes)
    print(f"{label}_ring_ghz = {frequency / 1e9:.4f}")
    print(f"{label}_ictl_v = {ictl:.4f}")
    for code in (0, 32, 63):
        if code in codes:
            print(f"{label}_duty_code{code} = {duties[codes.index(code)]:.3f}")
    if 32 in codes:
        middle = duties[codes.index(32)]
        if 0 in codes:
            print(f"{label}_reach_down = {middle - duties[codes.index(0)]:.3f}")
        if 63 in codes:
            print(f"{label}_reach_up = {duties[codes.index(63)] - middle:.3f}")
        print(f"{label}_dcc_power_mw_code32 = {powers[codes.index(32)] * 1e3:.4f}")
    print(f"{label}_step_max = {steps.max():.4f} at {lower[int(np.argmax(steps))]}")
    print(f"{label}_step_min = {steps.min():.4f} at {lower[int(np.argmin(steps))]}")
    print(f"{label}_step_mean = {steps.mean():.4f}")
    print(f"{label}_monotonic = {int(np.all(steps > 0))}")
    print(f"{label}_duties = {' '.join(f'{value:.3f}' for value in duties)}")
    print(f"{label}_dcc_out_duties = {' '.join(f'{value:.3f}' for value in inner)}")


def one_run(corner, code, seed, dcc_file, out, codes):
    label = f"code{code}" + (f"_{seed}" if seed else "") + ("" if codes == list(range(CODES)) else "_dcc" + "_".join(map(str, codes)))
    folder = out / label
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    text = cells(dcc_file)
    if seed:
        text = mismatch.apply(text, seed)[0]
    (folder / "cells.spice").write_text(text)
    # A failed run is reported and counted, so the other seeds still run.
    try:
        simulate(folder, deck(corner, code, "cells.spice", codes))
        return label, figures(folder, corner["vdd"], codes), codes
    except (SystemExit, measure.MeasureError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return label, None, codes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("codes", type=int, nargs="+")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--seed", action="append", help="mismatch seed names, 'all' for every fixed seed")
    parser.add_argument("--dcc", help="dcc subcircuit file in place of build/xschem/dcc.spice")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (1)")
    parser.add_argument("--first", type=int, default=0, help="first dcc code (0)")
    parser.add_argument("--last", type=int, default=CODES - 1, help="last dcc code (63)")
    parser.add_argument("--list", type=int, nargs="+", help="dcc codes in this order, in place of first to last")
    options = parser.parse_args()

    corner = corner_settings(options.corner)
    seeds = options.seed or [None]
    if "all" in seeds:
        seeds = list(mismatch.SEEDS)
    codes = options.list or list(range(options.first, options.last + 1))
    out = options.out.resolve()
    runs = [(code, seed) for code in options.codes for seed in seeds]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda run: one_run(corner, run[0], run[1], options.dcc, out, codes), runs))
    done = [result for result in results if result[1] is not None]
    for label, values, run_codes in done:
        report(label, values, run_codes)
    if len(done) > 1:
        steps = [adjacent_steps(values[0], run_codes)[0] for _, values, run_codes in done]
        print(f"step_max_over_runs = {max(float(step.max()) for step in steps):.4f}")
        print(f"step_min_over_runs = {min(float(step.min()) for step in steps):.4f}")
    print(f"failed_runs = {len(results) - len(done)}")
    return 1 if len(done) < len(results) else 0


if __name__ == "__main__":
    sys.exit(main())
