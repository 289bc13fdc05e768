#!/usr/bin/env python3
"""Band centres of the whole core at codes 0 and 63, the largest step between centres, and an operating-point check."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from lecuro import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
REF_PERIOD = 4e-9
REF_DUTY = 0.45
REF_EDGE = 40e-12
STOP = 8e-9
FROM = 4e-9
STEP = 2e-12
FIT_CODES = (0, 32, 63)
OP_CODES = (0, 21, 40, 48, 63)
SAVED = ["v(clk_out)", "v(xcore.ictl)", "i(vdd)"]


# Figures

def fit_log_frequency(currents, frequencies):
    """Quadratic of log frequency against log current through the measured points."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size < 3 or currents.size != frequencies.size:
        raise measure.MeasureError(f"{currents.size} currents and {frequencies.size} frequencies, the fit needs three of each")
    if np.any(currents <= 0) or np.any(frequencies <= 0) or np.unique(currents).size != currents.size:
        raise measure.MeasureError("the fit needs distinct positive currents and positive frequencies")
    return np.polyfit(np.log(currents), np.log(frequencies), 2)


def centres_from_currents(currents, fit):
    return np.exp(np.polyval(fit, np.log(np.asarray(currents, dtype=float))))


def largest_step(centres):
    """Largest relative rise between adjacent band centres, the code it starts from, and every step."""
    centres = np.asarray(centres, dtype=float)
    if centres.size < 2 or np.any(~np.isfinite(centres)) or np.any(centres <= 0):
        raise measure.MeasureError("band centres must be at least two finite positive values")
    steps = centres[1:] / centres[:-1] - 1
    if np.any(steps <= 0):
        code = int(np.nonzero(steps <= 0)[0][0])
        raise measure.MeasureError(f"band centre falls from code {code} to {code + 1}")
    index = int(np.argmax(steps))
    return float(steps[index]), index, steps


# Decks

def controls(code, search):
    levels = {"en": 1, "bias_fast": 0, "search": search, "ratio1": 1, "ratio0": 0, "chop": 0, "zero": 0}
    levels |= {f"code{bit}": (code >> bit) & 1 for bit in range(6)}
    levels |= {f"dcc{bit}": (32 >> bit) & 1 for bit in range(6)}
    levels |= {f"trim{bit}": (32 >> bit) & 1 for bit in range(6)}
    return "\n".join(f"v{net} {net} 0 {{{'vdd' if level else '0'}}}" for net, level in levels.items())


def core_deck(title, code, search, analysis):
    """The core driven as in the loop bench: static controls, ref behind 200 ohm, port load."""
    high = REF_DUTY * REF_PERIOD - REF_EDGE
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/core.sp

vdd vdd 0 {{vdd}}
{controls(code, search)}
vrefsrc refsrc 0 pulse(0 {{vdd}} 0 {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} {REF_PERIOD:.6e})
rref refsrc ref 200

xcore ref clk_out fb en bias_fast search ratio1 ratio0
+ code5 code4 code3 code2 code1 code0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop
+ zero trim5 trim4 trim3 trim2 trim1 trim0 fine_hi fine_lo duty_hi vdd 0 lecuro_core
cport clk_out 0 150f

.ic v(xcore.vfilt)=0.08 v(xcore.vrep)=0.08 v(xcore.xring.stage1)=0
.options method=trap
{analysis}
.end
"""


def centre_deck(name, code):
    return core_deck(f"band centre at code {code}", code, 1, transient(name))


def transient(name):
    return f""".tran {STEP:.3e} {STOP:.3e} 0 {STEP:.3e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata {name}.data {' '.join(SAVED)}
echo analysis done
.endc"""


def block_deck(name, code):
    """The oscillator path alone: bias, cdac, fineamp at the replica level (search set), ring, dcc, driver and port.

    tspc2's clock input is stood in by inverters of its input size, and wincmp's inputs by resistors.
    """
    bits = "\n".join(f"vcode{bit} code{bit} 0 {vdd_expr((code >> bit) & 1)}" for bit in range(6))
    dcc = "\n".join(f"vdcc{bit} dcc{bit} 0 {vdd_expr((32 >> bit) & 1)}" for bit in range(6))
    return f"""* oscillator path at code {code}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vsearch search 0 {{vdd}}
vfilt vfilt 0 0.08
vrep vrep 0 0.08
{bits}
{dcc}
xbias en fast vbp vbn vdd 0 bias
xcdac code5 code4 code3 code2 code1 code0 vbp ictl itail vdd 0 cdac
xfineamp vfilt vrep search itail ictl wa wb vdd 0 fineamp
rwa wa 0 10k
rwb wb 0 10k
xring ictl en out1 out2 out3 vdd 0 ring
nl1 y1 out1 0 0 nmos_slvt l=20n nfin=4
nl2 y1 out1 vdd vdd pmos_slvt l=20n nfin=4
cl1 y1 0 1f
xdcc out2 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 trimmed vdd 0 dcc
xdriver trimmed clk_out vdd 0 driver
cport clk_out 0 150f
cw_ictl ictl 0 {{cwire}}
cw_itail itail 0 {{cwire}}
cw_out1 out1 0 {{cwire}}
cw_out2 out2 0 {{cwire}}
cw_out3 out3 0 {{cwire}}
cw_trimmed trimmed 0 {{cwire}}
.ic v(xring.stage1)=0
.options method=trap
{transient(name).replace("v(xcore.ictl)", "v(ictl)")}
.end
"""


def op_deck(code, search):
    return core_deck(f"operating point at code {code}, search {search}", code, search, """.tran 1p 2p 0 1p
.control
set num_threads=1
run
echo analysis done
.endc""")


def current_deck(name):
    """Ring input current at every code, from operating points of bias, cdac, fineamp (search set) and the ring."""
    bits = "\n".join(f"vcode{bit} code{bit} 0 0" for bit in range(6))
    sweep = "\n".join(
        "\n".join(f"alter vcode{bit} dc = {vdd_expr((code >> bit) & 1)}" for bit in range(6))
        + "\nop\nprint i(vsense)" for code in range(64))
    return f"""* ring input current at every code
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast fast 0 0
vsearch search 0 {{vdd}}
vfilt vfilt 0 0.08
vrep vrep 0 0.08
{bits}
xbias en fast vbp vbn vdd 0 bias
xcdac code5 code4 code3 code2 code1 code0 vbp ictl itail vdd 0 cdac
xfineamp vfilt vrep search itail ictl wa wb vdd 0 fineamp
rwa wa 0 10k
rwb wb 0 10k
vsense ictl ictl_ring 0
xring ictl_ring en out1 out2 out3 vdd 0 ring
cw_ictl ictl 0 {{cwire}}
cw_itail itail 0 {{cwire}}
.nodeset v(xring.stage1)=0
.control
set num_threads=1
{sweep}
echo analysis done
.endc
.end
"""


def vdd_expr(level):
    return os.environ["SIGNOFF_VDD"] if level else "0"


# Running ngspice

def run_deck(folder, name, text):
    """Run one deck; return its log and the CPU seconds it took. A run that stops early is an error."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    failed = done.returncode != 0 or "analysis done" not in log or "simulation(s) aborted" in log or "solution failed" in log
    return log, seconds, failed


def centre(folder, code):
    name = f"centre{code}"
    saved = SAVED
    log, seconds, failed = run_deck(folder, name, centre_deck(name, code))
    if failed and "Transient op failed" in log:
        # The core's own operating-point fault (the op_check mode) must not hide the band
        # centre, so the oscillator path is run alone and the figure is marked.
        print(f"# code {code}: the core has no operating point here, so this centre is from the oscillator path alone")
        name = f"block{code}"
        saved = [vector.replace("xcore.", "") for vector in SAVED]
        log, more, failed = run_deck(folder, name, block_deck(name, code))
        seconds += more
    if failed:
        raise SystemExit(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    time, columns = measure.read_wrdata(folder / f"{name}.data", saved)
    columns = {vector: columns[plain] for vector, plain in zip(SAVED, saved)}
    vdd = float(os.environ["SIGNOFF_VDD"])
    edges = measure.edge_times(time, columns["v(clk_out)"], vdd / 2, start=FROM)
    frequency = measure.period_stats(edges).frequency
    ictl = measure.mean_value(time, columns["v(xcore.ictl)"], FROM)
    power = measure.supply_power_mw(time, columns["i(vdd)"], vdd, start=FROM)
    return frequency, ictl, power, seconds


def ring_currents(folder):
    log, seconds, failed = run_deck(folder, "currents", current_deck("currents"))
    if failed:
        raise SystemExit(f"ngspice failed on currents; see {folder / 'currents.log'}")
    values = [float(value) for value in re.findall(r"^i\(vsense\) = (\S+)", log, flags=re.M)]
    if len(values) != 64:
        raise SystemExit(f"currents gave {len(values)} of 64 operating points; see {folder / 'currents.log'}")
    return np.array(values), seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--op-check", action="store_true", help="only the core's transient operating point at five codes, search set and clear")
    parser.add_argument("--direct", default="", help="codes whose centres are also run as transients, for example 7,8,9")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    cpu = 0.0

    if args.op_check:
        failures = []
        for code in OP_CODES:
            for search in (1, 0):
                name = f"op_code{code}_search{search}"
                _, seconds, failed = run_deck(folder, name, op_deck(code, search))
                cpu += seconds
                print(f"op_code{code}_search{search} = {0 if failed else 1}")
                if failed:
                    failures.append(name)
        print(f"op_failures = {len(failures)}")
        print(f"cpu_s = {cpu:.1f}")
        return

    # Ring input current at every code, then transient centres at the fit codes
    currents, seconds = ring_currents(folder)
    cpu += seconds
    measured = {}
    for code in FIT_CODES:
        frequency, ictl, power, seconds = centre(folder, code)
        cpu += seconds
        measured[code] = frequency
        if code in (0, 63):
            print(f"f_code{code}_ghz = {frequency / 1e9:.4f}")
            print(f"ictl_code{code}_v = {ictl:.4f}")
            print(f"power_code{code}_mw = {power:.4f}")
    print(f"iring_code0_ua = {currents[0] * 1e6:.2f}")
    print(f"iring_code63_ua = {currents[63] * 1e6:.2f}")

    # Centres at every code from the currents and the fit through the transient points
    fit = fit_log_frequency(currents[list(FIT_CODES)], [measured[code] for code in FIT_CODES])
    centres = centres_from_currents(currents, fit)
    step, code, steps = largest_step(centres)
    print(f"largest_step_pct = {100 * step:.3f}")
    print(f"largest_step_from_code = {code}")
    for boundary in range(8, 64, 8):
        around = ", ".join(f"{100 * steps[index]:.2f}" for index in range(boundary - 2, boundary + 1))
        print(f"# steps {boundary - 2}-{boundary - 1}, {boundary - 1}-{boundary}, {boundary}-{boundary + 1}: {around} %")
    nearest = int(np.argmin(np.abs(centres - 8e9)))
    print(f"code_nearest_8ghz = {nearest}")

    for text in filter(None, args.direct.split(",")):
        code = int(text)
        frequency, _, _, seconds = centre(folder, code)
        cpu += seconds
        print(f"# code {code}: transient {frequency / 1e9:.4f} GHz, from currents {centres[code] / 1e9:.4f} GHz")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
