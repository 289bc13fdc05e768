#!/usr/bin/env python3
"""Logic bench: the controller's unit bench, reset test and synthesis check, then the controller
closed around the ngspice loop model through d_cosim at the typical fits."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lecuro import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()

RTL = sorted((ROOT / "rtl").glob("*.sv"))
UNIT_BENCH = ROOT / "rtl" / "tb" / "lecuro_ctrl_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tb" / "lecuro_reset_tb.sv"
COSIM_TOP = ROOT / "rtl" / "cosim" / "lecuro_cosim.sv"
MODEL = ROOT / "model" / "pll.sp"
CONTROLLER = ROOT / "model" / "controller.sp"
FITS_TT = ROOT / "tests" / "cases" / "model_fits_tt.sp"
FITS_LOW_BANDS = ROOT / "tests" / "cases" / "model_fits_bands_low.sp"
FITS_DRIFT = ROOT / "tests" / "cases" / "model_fits_drift.sp"
VERILOG_A = ["lecuro_vco", "lecuro_filter", "lecuro_fineamp", "lecuro_bias"]

UNIT_CASES = ["registers", "sequencer", "lock_8g", "tracking_flags", "tracking_count", "flag_ripple",
              "duty_loop", "ratio_change", "restart", "lol", "cal_fail", "top_code_locks", "manual"]

VDD = 0.7
REF_PERIOD = 4e-9
REF_DUTY = 0.45
REF_EDGE = 40e-12
# The model's own step control resolves the fb edges. A print step of 10 ps also capped the
# step at 10 ps, which ran about 30 times slower and once stalled for minutes.
STEP = 1e-9
# Steps of up to 1 ns left the model loop ringing at about 20 MHz (numerical), so the step is
# capped at 100 ps.
MAX_STEP = 100e-12
DIVIDE = {0: 24, 1: 28, 2: 32}
ENABLE_CYCLE = 20
COLD_START_LIMIT = 5e-6
# fout is the model's ring frequency, which in lock averages to the ratio times the reference
FREQUENCY_TOLERANCE = 1e-3
DUTY_LIMIT = 1.5
# Fine shares the case files aim for, as a part of the way from the window's top edge (0.63) to
# the most the loop can hold. Beyond that the loop slips and the counts go wrong.
CAL_FAIL_REACH = 0.5
# The bias is still settling through the cases (bias_tau_slow is some microseconds), and a 1 % low
# current needs about 0.1 more fine share, so the case files aim at the bias of the moment: en rises
# three cycles after its write, bias_fast holds for 80 cycles and the search takes 464.
EN_DELAY = 3
BIAS_FAST_CYCLES = 80
SEARCH_CYCLES = 464
CAL_FAIL_CYCLES = 1100
DRIFT_END_REACH = 0.6
DRIFT_START_SHARE = 0.55
DRIFT_HOT = 125.0
# detector offset in the duty cases, in % of duty, against the 1.5 % row
DETECTOR_OFFSET = 0.9
# Once trimmed, a live code lies within the detector's flip row (1 %) and one step of 50 %.
TRIMMED_LIMIT = 1.0
# The 8 GHz start runs through the duty loop's first pass and its repeat 4096 cycles later.
DUTY_CYCLES = 6000
CHANGE_CYCLE = 1200
RESTART_CYCLE = 2300
DRIFT_FROM = 1000
DRIFT_CYCLES = 2500
# The cdac follows the die through the model's bias lag (bias_tau_slow at the top of the passive
# spread, about 1,400 cycles), so the hot end is held for over four lags before lol is looked for.
DRIFT_HOLD = 6000


# results

@dataclass
class Case:
    name: str
    reasons: list = field(default_factory=list)

    def require(self, condition, reason):
        if not condition:
            self.reasons.append(reason)
        return condition


CASES = []
TOOL_FAILURES = []


def report(case):
    CASES.append(case)
    if case.reasons:
        print(f"case {case.name}: fail ({'; '.join(case.reasons)})")
    else:
        print(f"case {case.name}: pass")


def run(command, cwd, log, timeout=900):
    """Run a tool, keeping its output in log; returns the exit code, or None when it could not start."""
    try:
        with open(log, "w") as out:
            return subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=timeout).returncode
    except (OSError, subprocess.TimeoutExpired) as error:
        Path(log).write_text(f"{error}\n")
        return None


def compile_verilog(sources, output, log):
    code = run(["iverilog", "-g2012", "-o", str(output)] + [str(path) for path in sources],
               output.parent, log)
    if code != 0 or not output.is_file():
        TOOL_FAILURES.append(f"iverilog failed, see {log}")
        return False
    return True


# Icarus parts

def unit_bench():
    folder = FOLDER / "unit"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "unit.vvp"
    if not compile_verilog(RTL + [UNIT_BENCH], image, folder / "compile.log"):
        for name in UNIT_CASES:
            report(Case(f"unit_{name}", ["the unit bench did not compile"]))
        return
    code = run(["vvp", "-n", str(image)], folder, folder / "unit.log")
    text = (folder / "unit.log").read_text()
    results = dict(re.findall(r"^case (\w+): (pass|fail)$", text, re.M))
    reasons = {}
    current = None
    for line in text.splitlines():
        match = re.match(r"^case (\w+)$", line)
        if match:
            current = match.group(1)
        elif line.strip().startswith("FAIL") and current:
            reasons.setdefault(current, []).append(line.strip()[5:])
    finished = re.search(r"^failures = (\d+)$", text, re.M)
    if code != 0 or not finished:
        TOOL_FAILURES.append("the unit bench did not finish")
    for name in UNIT_CASES:
        case = Case(f"unit_{name}")
        if name not in results:
            case.require(False, "the unit bench never reported it")
        elif results[name] != "pass":
            # The unit bench stamps each failure with its time, so repeats differ only there.
            found = [re.sub(r" \(t = [\d.]+ ns\)$", "", reason) for reason in reasons.get(name, ["failed"])]
            for reason in dict.fromkeys(found):
                count = found.count(reason)
                case.reasons.append(reason if count == 1 else f"{reason}, {count} times")
        report(case)


def reset_test():
    """Returns the count of output bits still unknown after reset, or None."""
    folder = FOLDER / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    if not compile_verilog(RTL + [RESET_BENCH], image, folder / "compile.log"):
        return None
    run(["vvp", "-n", str(image)], folder, folder / "reset.log")
    match = re.search(r"^reset_unknowns = (\d+)$", (folder / "reset.log").read_text(), re.M)
    if not match:
        TOOL_FAILURES.append("the reset test printed no count")
        return None
    return int(match.group(1))


def synthesis():
    folder = FOLDER / "synth"
    folder.mkdir(parents=True, exist_ok=True)
    script = "read_slang " + " ".join(str(path) for path in RTL) + "; synth -top lecuro_ctrl; stat"
    code = run(["yosys", "-p", script], folder, folder / "yosys.log")
    text = (folder / "yosys.log").read_text()
    case = Case("synthesis")
    if case.require(code == 0 and "End of script" in text, "yosys failed"):
        latches = re.findall(r"^\s+(\d+)\s+\$_DLATCH", text, re.M)
        case.require(not latches, f"{sum(map(int, latches))} latches inferred")
    report(case)


# model runs

def fits_with_text(text, overrides):
    """Fits text with some of its .param values replaced."""
    for name, value in overrides.items():
        text, count = re.subn(rf"(^\.param\s+{name}\s*=\s*)\S+", lambda match: f"{match.group(1)}{value!r}",
                              text, flags=re.M | re.I)
        if count != 1:
            raise RuntimeError(f"{count} definitions of {name} in the fits")
    return text


def fits_with(path, overrides):
    return fits_with_text(path.read_text(), overrides)


# fits and the model's band centres

def read_params(path):
    return read_params_text(path.read_text())


def ring_ghz(params, code, share, temperature, level=1.0):
    """Output frequency of the model at a code, fine share and die temperature, with the bias at
    `level` of its settled current."""
    t = temperature
    weights = ((t - 25) * (t - 125) / ((-40 - 25) * (-40 - 125)),
               (t + 40) * (t - 125) / ((25 + 40) * (25 - 125)),
               (t + 40) * (t - 25) / ((125 + 40) * (125 - 25)))
    coarse = weights[0] * params["coarse_m40"] + weights[1] + weights[2] * params["coarse_125"]
    tail = weights[0] * params["tail_m40"] + weights[1] + weights[2] * params["tail_125"]
    current = level * (params[f"coarse_{code}"] * coarse + share * params[f"tail_{code}"] * tail)
    u = math.log(min(max(current, params["ring_imin"]), params["ring_imax"]) / 100e-6)
    log_f = 0.0
    for weight, name in zip(weights, ("m40", "25", "125")):
        log_f += weight * sum(params[f"ring_{name}_{power}"] * u ** power for power in range(4))
    return math.exp(log_f) * min(max(current, 0) / params["ring_imin"], 1) * 1e-9


def share_needed(params, code, target, temperature, level=1.0):
    """Fine share at which the code runs at the target, by bisection over 0 to 1 (clipped)."""
    low, high = 0.0, 1.0
    if ring_ghz(params, code, 1.0, temperature, level) < target:
        return 1.0 + 1e-3
    if ring_ghz(params, code, 0.0, temperature, level) > target:
        return -1e-3
    for _ in range(60):
        middle = 0.5 * (low + high)
        if ring_ghz(params, code, middle, temperature, level) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def bias_level(params, cycle):
    """Bias current of the model as a share of its settled value at a reference cycle, after en at
    ENABLE_CYCLE + EN_DELAY with bias_fast for BIAS_FAST_CYCLES."""
    fast = BIAS_FAST_CYCLES * REF_PERIOD
    after = (cycle - ENABLE_CYCLE - EN_DELAY) * REF_PERIOD
    if after <= 0:
        return 0.0
    if after <= fast:
        return 1.0 - math.exp(-after / params["bias_tau_fast"])
    released = 1.0 - math.exp(-fast / params["bias_tau_fast"])
    return 1.0 - (1.0 - released) * math.exp(-(after - fast) / params["bias_tau_slow"])


def share_reach(params):
    """Largest fine share the loop can hold at 25 C: the main filter at its low level against the
    replica at half share, through the fine amplifier's curve."""
    up, down = params["replica_up_25"], params["replica_down_25"]
    replica = ((up * params["replica_high_25"] + down * params["replica_low_25"]) / (up + down)
               + params.get("replica_offset", 0.0))
    lowest = params["filter_low_25"] + params.get("filter_offset", 0.0)
    low, high = params.get("fine_low_25", 0.0), params.get("fine_high_25", 1.0)
    swing = math.tanh((replica - lowest - params["fine_centre_25"]) / params["fine_width_25"])
    return low + (high - low) * (0.5 + 0.5 * swing)


def shift_bands(text, params, factor):
    """Fits text with every band scaled in frequency by factor."""
    overrides = {f"ring_{name}_0": params[f"ring_{name}_0"] + math.log(factor) for name in ("m40", "25", "125")}
    return fits_with_text(text, overrides)


def make_cases():
    """Writes the two case fits files from the typical fits."""
    params = read_params(FITS_TT)
    text = FITS_TT.read_text()
    target = DIVIDE[2] / REF_PERIOD * 1e-9
    most = share_reach(params)
    title = next((line[1:].strip() for line in text.splitlines() if line.startswith("*")), "no title")
    source = f"* Made by python3 benches/logic.py --make-cases from tests/cases/model_fits_tt.sp ({title}).\n"
    cal_fail_share = round(0.63 + CAL_FAIL_REACH * (most - 0.63), 3)
    drift_end_share = round(0.63 + DRIFT_END_REACH * (most - 0.63), 3)

    # 8 GHz beyond code 63's window but inside its hold range, halfway through the tracking
    search_end = ENABLE_CYCLE + EN_DELAY + BIAS_FAST_CYCLES + SEARCH_CYCLES
    level = bias_level(params, (search_end + CAL_FAIL_CYCLES) / 2)
    factor = target / ring_ghz(params, 63, cal_fail_share, 25, level)
    header = (f"* Lecuro model fits with every band {factor:.4f} times the typical fits, so that 8 GHz needs\n"
              f"* a fine share of {cal_fail_share} at code 63 and 25 C with the bias at {level:.4f} of its settled\n"
              f"* current: beyond the window, inside the hold range.\n"
              + source)
    FITS_LOW_BANDS.write_text(header + shift_bands(text, params, factor))

    # 8 GHz inside code 63's window at 25 C, and a cdac current that falls with heat until 8 GHz
    # needs a share beyond the window at 125 C
    start_level = bias_level(params, DRIFT_FROM)
    end_level = bias_level(params, DRIFT_FROM + DRIFT_CYCLES + DRIFT_HOLD)
    factor = target / ring_ghz(params, 63, DRIFT_START_SHARE, 25, start_level)
    shifted = read_params_text(shift_bands(text, params, factor))
    low, high = 0.5, 2.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        trial = dict(shifted, coarse_125=shifted["coarse_125"] * middle, tail_125=shifted["tail_125"] * middle)
        if share_needed(trial, 63, target, DRIFT_HOT, end_level) > drift_end_share:
            low = middle
        else:
            high = middle
    scale = 0.5 * (low + high)
    header = (f"* Lecuro model fits with every band {factor:.4f} times the typical fits and the cdac current at\n"
              f"* 125 C scaled by {scale:.4f}, so that 8 GHz needs x = {DRIFT_START_SHARE} at code 63 and 25 C\n"
              f"* and x = {drift_end_share} at {DRIFT_HOT:.0f} C: heating exhausts the coarse code. The bias is\n"
              f"* taken at {start_level:.4f} and {end_level:.4f} of its settled current at the two ends.\n"
              + source)
    FITS_DRIFT.write_text(header + fits_with_text(shift_bands(text, params, factor), {
        "coarse_125": shifted["coarse_125"] * scale, "tail_125": shifted["tail_125"] * scale}))
    for path in (FITS_LOW_BANDS, FITS_DRIFT):
        print(f"wrote {path}")


def read_params_text(text):
    """The numeric .param values of fits text."""
    params = {}
    for line in text.splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.I)
        if match:
            try:
                params[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return params


def prepare_model():
    """Compiles the cosim image and the Verilog-A once; returns their folder or None."""
    folder = FOLDER / "shared"
    folder.mkdir(parents=True, exist_ok=True)
    ok = compile_verilog(RTL + [COSIM_TOP], folder / "lecuro_cosim.vvp", folder / "compile.log")
    for name in VERILOG_A:
        source = ROOT / "model" / f"{name}.va"
        code = run(["openvaf", str(source), "-o", str(folder / f"{name}.osdi")], folder,
                   folder / f"{name}.log")
        if code != 0 or not (folder / f"{name}.osdi").is_file():
            TOOL_FAILURES.append(f"openvaf failed on {source.name}")
            ok = False
    return folder if ok else None


@dataclass
class ModelRun:
    name: str
    writes: list                 # (cycle, address, data)
    cycles: int
    fits: Path = None
    overrides: dict = field(default_factory=dict)
    tdie: str = "dc 25"
    events: list = field(default_factory=list)
    time: np.ndarray = None
    waves: dict = None
    error: str = ""

    def first(self, name, value, after=0):
        for cycle, event, level in self.events:
            if event == name and level == value and cycle >= after:
                return cycle
        return None

    def values(self, name, after=0, before=None):
        return [(cycle, level) for cycle, event, level in self.events
                if event == name and cycle >= after and (before is None or cycle < before)]

    def level(self, name, cycle):
        """Value of a logged pin at a cycle."""
        present = None
        for when, event, level in self.events:
            if event == name and when <= cycle:
                present = level
        return present

    def frequency(self, start, stop):
        return measure.mean_value(self.time, self.waves["v(fout)"], start, stop)


DECK = """* lecuro controller closed around the loop model: {name}
.include {fits}
.include {model}
.include {controller}

vdd vdd 0 {{vdd}}
vtdie tdie 0 {tdie}
vrefsrc refsrc 0 pulse(0 {{vdd}} 0 {edge} {edge} {high} {period})
rref refsrc ref 200

xpll ref fb en bias_fast search ratio1 ratio0 code5 code4 code3 code2 code1 code0
+ dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop zero trim5 trim4 trim3 trim2 trim1 trim0
+ fine_hi fine_lo duty_hi fout tdie vdd 0 lecuro_model
xctrl ref fb fine_hi fine_lo duty_hi en bias_fast search ratio1 ratio0
+ code5 code4 code3 code2 code1 code0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop
+ zero trim5 trim4 trim3 trim2 trim1 trim0
+ lock lol cal_fail searching vdd 0 lecuro_ctrl_xspice

.options method=trap
.control
set num_threads=1
{osdi}
tran {step} {stop} 0 {max_step}
set wr_singlescale
set wr_vecnames
linearize v(fout) v(xpll.duty) v(xpll.x)
wrdata waves.txt v(fout) v(xpll.duty) v(xpll.x)
echo "analysis finished"
.endc
.end
"""


def simulate(model_run, shared):
    folder = FOLDER / model_run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(shared / "lecuro_cosim.vvp", folder)
    (folder / "writes.txt").write_text(
        "# cycle (decimal) address data (hex)\n"
        + "".join(f"{cycle} {address:x} {data:02x}\n" for cycle, address, data in model_run.writes))
    try:
        text = fits_with(model_run.fits or FITS_TT, model_run.overrides)
        if "vdd" not in read_params_text(text):
            text += f".param vdd={VDD}\n"
        (folder / "fits.sp").write_text(text)
    except (OSError, RuntimeError) as error:
        # A missing input fails the case, but it is no failed simulation.
        model_run.error = f"no fits: {error}"
        return model_run
    osdi = "\n".join(f"pre_osdi {shared / name}.osdi" for name in VERILOG_A)
    stop = model_run.cycles * REF_PERIOD
    (folder / "run.sp").write_text(DECK.format(
        name=model_run.name, fits=folder / "fits.sp", model=MODEL, controller=CONTROLLER,
        tdie=model_run.tdie, edge=f"{REF_EDGE:.3e}", high=f"{REF_DUTY * REF_PERIOD - REF_EDGE:.4e}",
        period=f"{REF_PERIOD:.3e}", osdi=osdi, step=f"{STEP:.3e}", max_step=f"{MAX_STEP:.1e}", stop=f"{stop:.4e}"))
    # A hang guard only: each run takes seconds.
    code = run(["ngspice", "-b", "run.sp"], folder, folder / "run.log", timeout=600)
    log = (folder / "run.log").read_text(errors="replace")
    if code != 0 or "analysis finished" not in log or re.search(r"^\s*(Error|.*aborted)", log, re.M | re.I):
        model_run.error = f"ngspice did not finish, see {folder / 'run.log'}"
    elif "lecuro_cosim:" in log:
        model_run.error = f"the host could not replay writes.txt, see {folder / 'run.log'}"
    if model_run.error:
        TOOL_FAILURES.append(model_run.error)
        return model_run
    try:
        model_run.time, model_run.waves = measure.read_wrdata(folder / "waves.txt",
                                                              ["v(fout)", "v(xpll.duty)", "v(xpll.x)"])
        model_run.events = parse_events((folder / "events.txt").read_text())
    except (OSError, ValueError, measure.MeasureError) as error:
        model_run.error = f"unreadable results: {error}"
        TOOL_FAILURES.append(f"{model_run.name}: {model_run.error}")
    return model_run


EVENT_NAMES = {"en", "bias_fast", "search", "searching", "lock", "lol", "cal_fail", "chop", "zero", "code", "dcc",
               "trim"}


def parse_events(text):
    """(cycle, name, value) for every pin change in the host's event log; writes are skipped."""
    events = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) == 4 and fields[1] == "write":
            continue
        if len(fields) != 3 or fields[1] not in EVENT_NAMES:
            raise measure.MeasureError(f"events line {number} unreadable: {line!r}")
        try:
            events.append((int(fields[0]), fields[1], int(fields[2])))
        except ValueError:
            raise measure.MeasureError(f"events line {number} has an unknown value: {line!r}") from None
    if not events:
        raise measure.MeasureError("the event log is empty")
    return events


def ctrl(enable=1, ratio=0, manual_code=0, manual_dcc=0, restart=0):
    return enable | ratio << 1 | manual_code << 3 | manual_dcc << 4 | restart << 5


def seconds(cycles):
    return cycles * REF_PERIOD


# checks on a run

def check_lock(case, model_run, ratio, after, until=None):
    """Lock within the cold-start limit after a cycle, held to until, at the right frequency."""
    until = model_run.cycles - 2 if until is None else until
    locked = model_run.first("lock", 1, after)
    if not case.require(locked is not None and locked < until, "never locked"):
        return None
    taken = seconds(locked - after)
    case.require(taken < COLD_START_LIMIT, f"lock took {taken * 1e6:.2f} us")
    drops = [cycle for cycle, level in model_run.values("lock", locked, until) if level == 0]
    case.require(not drops, f"lock dropped at cycle {drops[0] if drops else 0}")
    for flag in ("lol", "cal_fail"):
        raised = [cycle for cycle, level in model_run.values(flag, after, until) if level == 1]
        case.require(not raised, f"{flag} raised at cycle {raised[0] if raised else 0}")
    stop = seconds(until)
    start = max(seconds(locked), stop - 200e-9)
    if case.require(stop - start > 50e-9, "too short a locked stretch to measure"):
        frequency = model_run.frequency(start, stop)
        target = DIVIDE[ratio] / REF_PERIOD * 1e-9
        case.require(abs(frequency / target - 1) < FREQUENCY_TOLERANCE,
                     f"fout {frequency:.4f} GHz against {target:.1f} GHz")
    code = model_run.level("code", until)
    print(f"  {case.name}: locked at cycle {locked}, {taken * 1e6:.2f} us after cycle {after}, code {code}")
    return locked


def cold_start(model_run, ratio, label):
    case = Case(f"cold_start_{label}")
    if case.require(not model_run.error, model_run.error):
        check_lock(case, model_run, ratio, ENABLE_CYCLE)
    report(case)


def search_far(model_run, code_set, label):
    case = Case(f"search_far_{label}")
    if case.require(not model_run.error, model_run.error):
        start = model_run.level("code", ENABLE_CYCLE + 40)
        case.require(start == code_set, f"ring started at code {start}, not CODE_SET {code_set}")
        locked = model_run.first("lock", 1, ENABLE_CYCLE)
        if case.require(locked is not None, "never locked"):
            final = model_run.level("code", locked)
            case.require(abs(final - code_set) >= 16, f"final code {final} is near the start")
            print(f"  {case.name}: from code {code_set} to {final}")
    report(case)


def duty_loop(model_run, offset, step):
    case = Case("duty_loop_offset")
    if not case.require(step is not None, "the fits give no duty_step") or \
            not case.require(not model_run.error, model_run.error):
        report(case)
        return
    dcc = model_run.values("dcc", ENABLE_CYCLE + 10)
    jumps = [(a, b) for (_, a), (_, b) in zip(dcc, dcc[1:]) if abs(a - b) != 1]
    case.require(not jumps, f"dcc jumped {jumps[0] if jumps else ''}")
    chop_high = model_run.first("chop", 1, ENABLE_CYCLE)
    done = model_run.first("chop", 0, chop_high) if chop_high is not None else None
    if case.require(done is not None, "the duty loop never finished a pass"):
        # The code after the pass, up to the next trim, is where the detector's offset is cancelled.
        end_of_centre = max([cycle for cycle, _ in dcc if cycle <= done] + [done])
        next_pass = model_run.first("zero", 1, done)
        stop = model_run.time[-1] if next_pass is None else seconds(next_pass)
        case.require(seconds(end_of_centre) + 100e-9 < stop, "the pass ended too late to judge")
        duty = model_run.waves["v(xpll.duty)"]
        after = (model_run.time >= seconds(end_of_centre) + 100e-9) & (model_run.time <= stop)
        if after.any():
            final = float(np.mean(duty[after]))
            case.require(abs(final - 50) <= step + 0.05,
                         f"duty {final:.2f} % after the pass, more than one code from 50 %")
            case.require(abs(final - 50) < abs(offset),
                         f"duty {final:.2f} % is not nearer 50 % than the detector offset {offset} %")
            print(f"  {case.name}: dcc {model_run.level('dcc', end_of_centre)}, duty {final:.2f} % "
                  f"with a {offset} % detector offset")
        # Every code the loop visits while it looks for the flips is live on the port.
        live = (model_run.time >= seconds(chop_high)) & (model_run.time <= seconds(done))
        worst = float(np.max(np.abs(duty[live] - 50))) if live.any() else math.inf
        case.require(worst <= DUTY_LIMIT, f"a live code put the port {worst:.2f} % from 50 %")
    report(case)


@dataclass
class DutyPass:
    zero: int                    # cycle zero rose
    trimmed: int                 # cycle zero fell
    chop: int                    # cycle chop rose
    done: int                    # cycle chop fell, after the walk
    trim: int
    flips: tuple                 # sums of the two codes around each phase's flip
    moves_in_zero: int


def flip_sum(start, codes, same_direction=False):
    """Sum of the two codes around a phase's flip, from the code the phase starts at and its moves.
    With same_direction, only the moves up to the first turn count, because the walk to the midpoint
    follows phase 1 with chop still high."""
    path = [start]
    for code in codes:
        if same_direction and len(path) > 1 and (code - path[-1]) * (path[1] - path[0]) < 0:
            break
        path.append(code)
    return 2 * path[0] if len(path) == 1 else path[-1] + path[-2]


def duty_passes(model_run):
    """Every complete pass of the duty loop in a run's event log."""
    passes = []
    dcc = model_run.values("dcc")
    after = ENABLE_CYCLE
    while True:
        zero = model_run.first("zero", 1, after)
        trimmed = model_run.first("zero", 0, zero) if zero is not None else None
        chop = model_run.first("chop", 1, trimmed) if trimmed is not None else None
        done = model_run.first("chop", 0, chop) if chop is not None else None
        if done is None:
            return passes
        moves = sum(1 for cycle, _ in dcc if zero <= cycle < trimmed)
        phase0 = [code for cycle, code in dcc if trimmed <= cycle < chop]
        phase1 = [code for cycle, code in dcc if chop <= cycle < done]
        start0 = model_run.level("dcc", trimmed)
        start1 = phase0[-1] if phase0 else start0
        passes.append(DutyPass(zero, trimmed, chop, done, model_run.level("trim", trimmed),
                               (flip_sum(start0, phase0), flip_sum(start1, phase1, True)), moves))
        after = done


def duty_trim(model_run, offset, step):
    case = Case("duty_trim")
    if not case.require(step is not None, "the fits give no duty_step") or \
            not case.require(not model_run.error, model_run.error):
        report(case)
        return
    passes = duty_passes(model_run)
    case.require(len(passes) >= 2, f"{len(passes)} complete passes of the duty loop, not two")
    if passes:
        for number, found in enumerate(passes, 1):
            case.require(found.moves_in_zero == 0,
                         f"dcc moved {found.moves_in_zero} times in zero mode in pass {number}")
            case.require(abs(found.flips[0] - found.flips[1]) <= 2,
                         f"flips at codes {found.flips[0] / 2} and {found.flips[1] / 2} in pass {number}, "
                         "more than a code apart after the trim")
        duty = model_run.waves["v(xpll.duty)"]
        live = model_run.time >= seconds(passes[0].done)
        worst = float(np.max(np.abs(duty[live] - 50)))
        case.require(worst <= TRIMMED_LIMIT + step,
                     f"a live code after the first pass put the port {worst:.2f} % from 50 %")
        settled = model_run.time >= seconds(passes[-1].done) + 100e-9
        if case.require(settled.any(), "the last pass ended too late to judge"):
            final = float(np.mean(duty[settled]))
            case.require(abs(final - 50) <= step,
                         f"duty {final:.2f} % after the last pass, more than one code from 50 %")
            flips = ", ".join(f"{found.flips[0] / 2} and {found.flips[1] / 2}" for found in passes)
            print(f"  {case.name}: trim {', '.join(str(found.trim) for found in passes)} for a {offset} % offset, "
                  f"flips at codes {flips}, live codes within {worst:.2f} % of 50 %, duty {final:.2f} %")
    report(case)


def ratio_and_restart(model_run, change_cycle, restart_cycle):
    for label, cycle, ratio, until in (("ratio_change", change_cycle, 2, restart_cycle),
                                       ("restart", restart_cycle, 2, None)):
        case = Case(label)
        if case.require(not model_run.error, model_run.error):
            case.require(model_run.level("lock", cycle) == 1, "not locked before the write")
            searching = model_run.first("searching", 1, cycle)
            case.require(searching is not None and searching - cycle <= 4,
                         "no search within 4 cycles of the write")
            check_lock(case, model_run, ratio, cycle, until)
        report(case)


def cal_fail(model_run):
    case = Case("cal_fail")
    if case.require(not model_run.error, model_run.error):
        raised = model_run.first("cal_fail", 1, ENABLE_CYCLE)
        case.require(raised is not None, "cal_fail never raised")
        case.require(model_run.first("lock", 1, ENABLE_CYCLE) is None, "lock declared")
        code = model_run.level("code", model_run.cycles)
        if case.require(code == 63, f"ended at code {code}, not 63"):
            # The case stands only if the loop holds code 63 with the share beyond its window.
            stop = model_run.time[-1]
            share = measure.mean_value(model_run.time, model_run.waves["v(xpll.x)"], stop - 200e-9, stop)
            case.require(share > 0.63, f"the case file puts the fine share at {share:.3f} with code 63, "
                                       "inside its window; remake it with --make-cases")
        if raised is not None:
            print(f"  cal_fail: raised at cycle {raised}, code {code}")
    report(case)


def drift(model_run):
    case = Case("drift_lol")
    if case.require(not model_run.error, model_run.error):
        start = seconds(DRIFT_FROM)
        share = measure.mean_value(model_run.time, model_run.waves["v(xpll.x)"], start - 200e-9, start)
        case.require(0.37 < share < 0.63, f"the fine share is {share:.3f} before the ramp, outside its window; "
                                          "remake the case file with --make-cases")
        locked = model_run.first("lock", 1, ENABLE_CYCLE)
        if case.require(locked is not None, "never locked before the drift"):
            raised = model_run.first("lol", 1, locked)
            case.require(raised is not None, "lol never raised")
            if raised is not None:
                code = model_run.level("code", raised - 1)
                case.require(code in (0, 63), f"lol raised at code {code}, not at an end")
                print(f"  drift_lol: locked at cycle {locked}, lol at cycle {raised}, code {code}")
    report(case)


def main():
    started = time.time()
    FOLDER.mkdir(parents=True, exist_ok=True)

    unit_bench()
    unknowns = reset_test()
    synthesis()

    shared = prepare_model() if FITS_TT.is_file() else None
    if shared is None:
        reason = "the model could not be prepared" if FITS_TT.is_file() else f"no typical fits in {FITS_TT}"
        for name in ("cold_start_8g", "cold_start_6g", "cold_start_7g", "search_far_8g", "search_far_6g",
                     "duty_loop_offset", "duty_trim", "ratio_change", "restart", "cal_fail", "drift_lol"):
            report(Case(name, [reason]))
    else:
        offset = DETECTOR_OFFSET
        step = read_params(FITS_TT).get("duty_step")
        ramp = (f"pwl(0 25 {seconds(DRIFT_FROM):.4e} 25 {seconds(DRIFT_FROM + DRIFT_CYCLES):.4e} {DRIFT_HOT} "
                f"{seconds(DRIFT_FROM + DRIFT_CYCLES + DRIFT_HOLD):.4e} {DRIFT_HOT})")
        runs = [
            ModelRun("cold_8g", [(1, 1, 0), (1, 2, 32), (ENABLE_CYCLE, 0, ctrl(ratio=2))], DUTY_CYCLES,
                     overrides={"duty_offset": offset}),
            ModelRun("cold_6g", [(1, 1, 63), (ENABLE_CYCLE, 0, ctrl(ratio=0))], 1000),
            ModelRun("cold_7g_change", [(ENABLE_CYCLE, 0, ctrl(ratio=1)), (CHANGE_CYCLE, 0, ctrl(ratio=2)),
                                        (RESTART_CYCLE, 0, ctrl(ratio=2, restart=1))], RESTART_CYCLE + 1100),
            ModelRun("cal_fail", [(ENABLE_CYCLE, 0, ctrl(ratio=2))], CAL_FAIL_CYCLES, fits=FITS_LOW_BANDS),
            ModelRun("drift", [(ENABLE_CYCLE, 0, ctrl(ratio=2))], DRIFT_FROM + DRIFT_CYCLES + DRIFT_HOLD,
                     fits=FITS_DRIFT, tdie=ramp),
        ]
        for model_run in runs:
            simulate(model_run, shared)
        cold_8g, cold_6g, change, failing, drifting = runs
        cold_start(cold_8g, 2, "8g")
        cold_start(cold_6g, 0, "6g")
        cold_start_7g = Case("cold_start_7g")
        if cold_start_7g.require(not change.error, change.error):
            check_lock(cold_start_7g, change, 1, ENABLE_CYCLE, CHANGE_CYCLE)
        report(cold_start_7g)
        search_far(cold_8g, 0, "8g")
        search_far(cold_6g, 63, "6g")
        duty_loop(cold_8g, offset, step)
        duty_trim(cold_8g, offset, step)
        ratio_and_restart(change, CHANGE_CYCLE, RESTART_CYCLE)
        cal_fail(failing)
        drift(drifting)

    failures = sum(1 for case in CASES if case.reasons)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"cases = {len(CASES)}")
    print(f"failures = {failures}")
    if unknowns is not None:
        print(f"reset_unknowns = {unknowns}")
    print(f"cpu_seconds = {cpu:.1f}")
    for problem in TOOL_FAILURES:
        print(f"tool failure: {problem}")
    return 1 if TOOL_FAILURES or unknowns is None else 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--make-cases"]:
        make_cases()
    else:
        sys.exit(main())
