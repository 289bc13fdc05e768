#!/usr/bin/env python3
"""Loop at 8 GHz in two runs: settling on a behavioural ring and dividers, ten cycles on transistors alone,
and the model on the same two steps."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lecuro import fit, measure  # noqa: E402

RATIO = 32
REF_PERIOD = 4e-9
REF_DUTY = 0.45
REF_EDGE = 40e-12
QUADRATURE = REF_PERIOD / 4
TARGET = 8e9
CODES = 64

# Settling criterion. A run has settled from the first time after its step at which the
# reference-to-feedback delay stays within 5 % of the step's size of its final value (the mean of its
# last five cycles), interpolated between reference edges, with at least six cycles inside after it.
# The phase step is 20 degrees of the reference, so its band is 11.1 ps. The band step's size is the
# distance of the final delay from the delay just before the code changes. The loop overshoots by
# about 10 %, so a 10 % band would put the settling time on the tip of the overshoot, where a small
# change in damping moves it by a whole swing.
START_ERROR_DEG = 20.0
TOLERANCE_SHARE = 0.05
FINAL_CYCLES = 5
HOLD_CYCLES = 6

# Settling runs: ring and dividers behavioural, every other block on transistors. Each runs for five
# time constants of the loop fitted at the corner after its step, and then the held and final cycles.
# The step is held at 2.4 ps through the loop's switching, where ff stopped at 3 and 4 ps as the whole
# transistor loop does, and is free up to 40 ps between (see model/lecuro_ring.va).
SETTLE_TAUS = 5
LEAST_CYCLES = 30
BAND_STEP_CYCLE = 6
EDGE_STEP = 2.4e-12
SETTLING_STEP = 40e-12

# Ten cycles on transistors alone, started in lock with fb this far late of the settled delay, so
# the run shows which way the fine current corrects it
TEN_CYCLES = 10
TEN_OFFSET_DEG = 10.0
TRANSISTOR_STEP = 2.4e-12
# The ring starts within 0.25 ns, and from the operating point the counter's first fb edge came at
# 2.11 to 2.14 ns at every corner.
PRE_STOP = 3e-9
PRE_FIRST_FB = 0.5e-9

# The model integrates with gear, as in the model bench, but with a 10 ps cap, because its XSPICE
# mixer sees an edge only at a time point and the steps are compared edge by edge.
MODEL_STEP = 10e-12
MODEL_FILES = ("lecuro_vco", "lecuro_filter", "lecuro_fineamp", "lecuro_bias", "lecuro_ring")
REF_SHARP = 20
REF_LEVEL = math.sin(math.pi * (0.5 - REF_DUTY))

# Block fits. The currents of every fourth code and a three-point ring over the whole range choose
# the code; then every code near it is measured, and the ring again over their currents. The model's
# other codes are interpolated (geometrically) between the sampled ones, and no run uses them.
SAMPLED_CODES = 4
WIDE_POINTS = 3
NEAR_POINTS = 5
NEAR_MARGIN = 0.04

# A comparison that has no settling time to compare prints this, so its row fails and shows it.
NEVER = 999.0

# Tracking steps the code when a window flag holds this many reference cycles
TRACKING_HOLD = 8


class BenchError(RuntimeError):
    """A run or a measurement that can't give the bench's figures."""


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def code_sources(steps, vdd):
    """Code bit sources from (time, code) pairs: the first code from the start, then each change
    with 20 ps edges, the way the controller's registers drive them."""
    lines = []
    for bit in range(6):
        level = vdd * ((steps[0][1] >> bit) & 1)
        points = [f"0 {level:.4f}"]
        for time, code in steps[1:]:
            points.append(f"{time:.6e} {level:.4f}")
            level = vdd * ((code >> bit) & 1)
            points.append(f"{time + 20e-12:.6e} {level:.4f}")
        lines.append(f"vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def reference_source():
    high = REF_DUTY * REF_PERIOD - REF_EDGE
    return f"""* reference: 45 % duty, 40 ps edges, 200 ohm source
vrefsrc refsrc 0 pulse(0 {{vdd}} {{ref_delay}} {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} {REF_PERIOD:.6e})
rref refsrc ref {{200*rscale}}
cw_ref ref 0 {{cwire}}
"""


def controller_inputs(*nets):
    """The controller's input pins on the core's outputs, 0.2 fF each, and a wire on fb and duty_hi.
    fine_hi and fine_lo carry their route inside wincmp."""
    lines = []
    for net in nets:
        lines.append(f"cin_{net} {net} 0 0.2f")
        if not net.startswith("fine_"):
            lines.append(f"cw_{net} {net} 0 {{cwire}}")
    return "* controller inputs\n" + "\n".join(lines) + "\n"


def control_block():
    """Control cells of the core, wired as in spice/core.sp."""
    return """xbias en bias_fast vbp vbn vdd 0 bias
xcdac code5 code4 code3 code2 code1 code0 vbp ictl itail vdd 0 cdac
xrefbuf ref a vdd 0 refbuf
xmixer a fb x xr vdd 0 mixer
xfilter x xr vfilt vrep vdd 0 filter
xfineamp vfilt vrep search itail ictl wa wb vdd 0 fineamp
xwincmp wa wb ref fine_hi fine_lo vdd 0 wincmp
""" + "".join(f"cw_{net} {net} 0 {{cwire}}\n" for net in
              ("vbp", "vbn", "ictl", "itail", "a", "x", "xr", "vfilt", "vrep", "wa", "wb"))


def control(analysis, name, saved, osdi=()):
    """The deck's control block: one thread, the Verilog-A models, the analysis, and the waveforms."""
    lines = [".control", "set num_threads=1", *[f"pre_osdi {path}" for path in osdi], analysis,
             "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.data {' '.join(saved)}",
             "echo analysis done", ".endc", ".end", ""]
    return "\n".join(lines)


class Runner:
    """ngspice runs of the bench, alone or side by side, with their CPU time."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}

    def start(self, name, text):
        path = self.corner.folder / f"{name}.sp"
        path.write_text(text)
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=self.corner.folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def run(self, decks, group):
        """Run every (name, text) deck at once and wait for all of them."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        processes = [(name, self.start(name, text)) for name, text in decks]
        failed = []
        for name, process in processes:
            log, _ = process.communicate()
            (self.corner.folder / f"{name}.log").write_text(log)
            # ngspice's last resort, a transient operating point, ignores the start levels, so a
            # run that needed it has no valid start (failure note on the settling run's operating point).
            if "Transient op" in log:
                failed.append(name)
                continue
            # ngspice can abort a transient and still exit 0, so the echo after the run is required.
            if process.returncode != 0 or "analysis done" not in log or "simulation(s) aborted" in log:
                failed.append(name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[group] = self.cpu.get(group, 0.0) + (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        if failed:
            raise BenchError(f"ngspice failed on {', '.join(failed)}; see the logs in {self.corner.folder}")


# Block fits at the corner's temperature

def ring_deck(corner, name, currents):
    lines = [fit.deck_head(corner, f"ring frequency against input current, {name}", corner.temperature),
             "vrun run 0 pwl 0 0 20p 0 50p {vdd}\n"]
    saved = []
    for index, current in enumerate(currents):
        lines.append(f"iring{index} vdd ictl{index} {current:.6e}\n")
        lines.append(f"xring{index} ictl{index} run out1_{index} out2_{index} out3_{index} vdd 0 ring\n")
        lines.append(fit.ring_loads(f"_{index}", f"out1_{index}", f"out2_{index}"))
        saved.append(f"v(out1_{index})")
    return fit.ring_run(corner, name, "".join(lines), saved, " uic")


def ring_input(corner, currents):
    """Voltage of the ring's input node against its current, from a DC sweep of the input source."""
    text = fit.deck_head(corner, "ring input voltage against current", corner.temperature)
    text += "iin vdd ictl 100u\nxring ictl high out1 out2 out3 vdd 0 ring\n"
    step = (currents[-1] - currents[0]) / 40
    control = [fit.CONTROL_HEAD, f"dc iin {currents[0]:.6e} {currents[-1]:.6e} {step:.6e}\n",
               "wrdata ring_input.data v(ictl)\n", fit.CONTROL_TAIL]
    corner.run("ring_input", text + "".join(control))
    sweep, columns = fit.read_sweep(corner.folder / "ring_input.data", ["v(ictl)"])
    return sweep, columns["v(ictl)"]


def currents_at(corner, temperature, vrep, code):
    """Coarse current, steered tail and replica share at one code, with vbp held at the level of the
    sampled run."""
    saved = ["i(vcoarse)", "i(vtail)", "i(vfine)", "i(vwa)", "i(vwb)"]
    values = fit.stepped_currents(corner, code, temperature, vrep, corner.bias_levels[temperature], saved)
    if values is None:
        raise BenchError(f"no operating point for the cdac currents at code {code}")
    tail = values["i(vtail)"] - values["i(vwa)"] - values["i(vwb)"]
    return values["i(vcoarse)"], tail, values["i(vfine)"] / tail


def interpolated(sampled, coarse, tail, close):
    """Currents at every code: measured where `close` holds them, else geometric between the
    sampled codes."""
    codes = np.arange(CODES)
    coarse_all = np.exp(np.interp(codes, sampled, np.log(coarse)))
    tail_all = np.exp(np.interp(codes, sampled, np.log(tail)))
    for k, (coarse_k, tail_k, _) in close.items():
        coarse_all[k], tail_all[k] = coarse_k, tail_k
    return coarse_all, tail_all


def lock_current(coefficients, low, high):
    """Ring input current at which the fitted ring runs at the target."""
    grid = np.geomspace(low, high, 4001)
    frequencies = fit.ring_frequency(coefficients, grid)
    if not frequencies[0] < TARGET < frequencies[-1]:
        raise BenchError(f"the ring fit runs {frequencies[0] / 1e9:.4g} to {frequencies[-1] / 1e9:.4g} GHz "
                         f"over the currents of the chosen codes, which does not hold {TARGET / 1e9:g} GHz")
    return float(np.exp(np.interp(math.log(TARGET), np.log(frequencies), np.log(grid))))


def measure_blocks(corner):
    """Block runs at the corner's temperature: the detector curve, every code's currents, the ring,
    the fine share at the two codes that the runs use and the fineamp pole. Returns the model's
    parameters and the figures the runs need."""
    temperature = corner.temperature
    found = {}

    # Detector curve, filter and replica poles
    levels, replica, pole, replica_pole, pole_delay = fit.measure_detector(corner, temperature, 0.08, 0.088e9)
    shares = np.array([fit.xnor_share(delay) for delay in fit.DETECTOR_DELAYS])
    high, low, ratio = fit.fit_levels(shares, levels)
    timed = fit.xnor_share(pole_delay)
    up = 2 * math.pi * pole / (timed + (1 - timed) * ratio)
    replica_up = 2 * math.pi * replica_pole / (0.5 + 0.5 * ratio)
    found |= {"filter_high": high, "filter_low": low, "filter_ratio": ratio, "replica_level": replica,
              "filter_pole_hz": pole, "replica_pole_hz": replica_pole}
    print(f"fit_filter_pole_mhz = {pole / 1e6:.4f}")
    print(f"fit_replica_pole_mhz = {replica_pole / 1e6:.4f}")
    print(f"fit_replica_level_mv = {replica * 1e3:.3f}")
    print(f"fit_filter_error_mv = {1e3 * np.abs(fit.filter_level(high, low, ratio, shares) - levels).max():.4f}")

    # Coarse and tail currents at every fourth code, fine amplifier at the replica level
    coarse, tail, replica_share = fit.measure_currents(corner, temperature, replica, SAMPLED_CODES)
    sampled = np.arange(0, CODES, SAMPLED_CODES)

    # Ring over the whole code range, and the sampled code nearest the target
    wide = np.geomspace(0.85 * coarse.min(), 1.15 * (coarse + tail).max(), WIDE_POINTS)
    frequencies = ring_deck(corner, "ring_wide", wide)
    wide_fit = np.polyfit(np.log(wide / fit.RING_UNIT), np.log(frequencies), WIDE_POINTS - 1)[::-1]
    nearest = sampled[fit.nearest_code(fit.code_frequency(wide_fit, coarse, tail, replica_share), TARGET)]

    # Every code from three below to three above it, and the code nearest the target among them
    codes = np.arange(max(0, nearest - SAMPLED_CODES + 1), min(CODES, nearest + SAMPLED_CODES))
    close = {k: currents_at(corner, temperature, replica, k) for k in codes}
    coarse_all, tail_all = interpolated(sampled, coarse, tail, close)
    centres = {k: fit.code_frequency(wide_fit, *close[k]) for k in codes}
    code = min(codes, key=lambda k: abs(centres[k] - TARGET))
    coarse, tail = coarse_all, tail_all
    replica_share = np.array([close[k][2] if k in close else math.nan for k in range(CODES)])

    # Ring again over the currents of the code and its neighbours, for the runs and the model
    around = [k for k in (code - 2, code - 1, code, code + 1, code + 2) if 0 <= k < CODES and k in close]
    near = np.geomspace((1 - NEAR_MARGIN) * coarse[around].min(), (1 + NEAR_MARGIN) * (coarse + tail)[around].max(), NEAR_POINTS)
    near_frequencies = ring_deck(corner, "ring_near", near)
    ring = fit.fit_ring(near, near_frequencies)
    ring_error = np.abs(fit.ring_frequency(ring, near) / near_frequencies - 1).max()
    centres = fit.code_frequency(ring, coarse[around], tail[around], replica_share[around])
    centres = dict(zip(around, centres))
    code = min(around, key=lambda k: abs(centres[k] - TARGET))
    around = [k for k in (code - 1, code, code + 1) if 0 <= k < CODES]
    if any(math.isnan(replica_share[k]) for k in around):
        raise BenchError(f"code {code} lies at the edge of the codes measured about {nearest}")
    centres = dict(zip(around, fit.code_frequency(ring, coarse[around], tail[around], replica_share[around])))
    print(f"fit_ring_near_error_pct = {100 * ring_error:.4f}")
    for k in around:
        print(f"band_centre_ghz_code{k} = {centres[k] / 1e9:.5f}")

    # Lock share at each code, and the neighbour the band step starts from: the one whose lock
    # share lies nearer the window centre, so the step is the one tracking would take there
    current = lock_current(ring, near[0], near[-1])
    lock_share = {k: (current - coarse[k]) / tail[k] for k in around}
    neighbours = [k for k in around if k != code]
    start = min(neighbours, key=lambda k: abs(lock_share[k] - 0.5))

    # Fine share against vrep - vfilt at both codes, and the fineamp pole
    codes = sorted({code, start})
    differences, curves = fit.measure_share(corner, temperature, codes, replica, corner.bias_levels[temperature])
    share_fit = {k: fit.fit_share(differences, curve) for k, curve in zip(codes, curves)}
    fine_pole = fit.measure_amplifier_pole(corner, replica, code)
    print(f"fit_fineamp_pole_mhz = {fine_pole / 1e6:.3f}")

    # Lock points: filter level and delay at each code's lock share
    lock = {}
    for k in codes:
        centre_k, width_k, low_k, high_k, _ = share_fit[k]
        if not low_k < lock_share[k] < high_k:
            raise BenchError(f"the lock share {lock_share[k]:.3f} at code {k} lies outside the fine "
                             f"amplifier's range {low_k:.3f} to {high_k:.3f}")
        level = replica - fit.share_difference(lock_share[k], centre_k, width_k, low_k, high_k)
        share = fit.share_for_level(high, low, ratio, level)
        lock[k] = (level, fit.delay_for_share(share, REF_DUTY))
        print(f"lock_share_code{k} = {lock_share[k]:.4f}")
        print(f"lock_vfilt_mv_code{k} = {level * 1e3:.3f}")
        print(f"lock_delay_ns_code{k} = {lock[k][1] * 1e9:.4f}")

    # Ring gain at the lock current, through the input's own voltage
    inputs, voltages = ring_input(corner, near)
    slope_v = np.interp(current, inputs[1:-1], (voltages[2:] - voltages[:-2]) / (inputs[2:] - inputs[:-2]))
    step = 1e-3 * current
    slope_f = (fit.ring_frequency(ring, current + step) - fit.ring_frequency(ring, current - step)) / (2 * step)
    gain = float(slope_f / slope_v)
    alpha = (fit.code_frequency(ring, coarse[code], tail[code], 1.0) - fit.code_frequency(ring, coarse[code], tail[code], 0.0)) / TARGET
    print(f"ring_lock_current_ua = {current * 1e6:.3f}")
    print(f"ring_gain_ghz_per_v = {gain / 1e9:.3f}")
    print(f"alpha_code{code} = {alpha:.4f}")

    # Loop bandwidth at the lock point, which sets how long the settling runs last
    centre_k, width_k, low_k, high_k, _ = share_fit[code]
    x = lock_share[code]
    share = fit.share_for_level(high, low, ratio, lock[code][0])
    g = fit.share_slope(x, width_k, low_k, high_k) * fit.filter_slope(high, low, ratio, share)
    local = (fit.code_frequency(ring, coarse[code], tail[code], x + 1e-3)
             - fit.code_frequency(ring, coarse[code], tail[code], x - 1e-3)) / 2e-3 / TARGET
    bandwidth = fit.bandwidth(local, g)
    cycles = max(LEAST_CYCLES, math.ceil(SETTLE_TAUS / (2 * math.pi * bandwidth) / REF_PERIOD) + HOLD_CYCLES + FINAL_CYCLES)
    print(f"fine_gain_at_lock = {g:.4f}")
    print(f"loop_bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"settling_cycles_after_step = {cycles}")

    # Model parameters, every temperature label at the corner's own fit
    params = {"vdd": corner.vdd, "vco_phase0": 0.0, "vco_sharp": 20, "duty_offset": 0.0,
              "filter_offset": 0.0, "replica_offset": replica - fit.filter_level(high, low, ratio, 0.5),
              "coarse_m40": 1.0, "coarse_125": 1.0, "tail_m40": 1.0, "tail_125": 1.0,
              "ring_imin": near[0], "ring_imax": near[-1], "fine_pole": fine_pole,
              "bias_tau_fast": 50e-9, "bias_tau_slow": 1.6e-6,
              "duty_open": 50.0, "duty_step": 0.0, "duty_trim_step": fit.DUTY_TRIM_STEP}
    average = fit.dutydet_average(corner.netlist, corner.header)
    params |= {f"duty_{name.lower()}": value for name, value in average.items()}
    centre_k, width_k, low_k, high_k, _ = share_fit[code]
    for label in fit.LABELS.values():
        params |= {f"filter_high_{label}": high, f"filter_low_{label}": low,
                   f"filter_up_{label}": up, f"filter_down_{label}": up * ratio,
                   f"replica_high_{label}": high, f"replica_low_{label}": low,
                   f"replica_up_{label}": replica_up, f"replica_down_{label}": replica_up * ratio,
                   f"fine_centre_{label}": centre_k, f"fine_width_{label}": width_k,
                   f"fine_low_{label}": low_k, f"fine_high_{label}": high_k}
        for k in range(4):
            params[f"ring_{label}_{k}"] = ring[k]
    for k in range(CODES):
        params[f"coarse_{k}"] = coarse[k]
        params[f"tail_{k}"] = tail[k]
    notes = [f"fitted at {temperature:g} C alone, so every temperature label holds the same values",
             "bias_tau_* and duty_* are not measured here: en is high from the start, so the bias sits "
             "at its settled level, and the duty path plays no part in the two steps"]

    found |= {"code": code, "start": start, "lock": lock, "gain": gain, "ring": ring, "cycles": cycles,
              "ring_imin": near[0], "ring_imax": near[-1], "params": params, "notes": notes}
    return found


# Start state of wincmp
#
# With the tail at a fifth of the coarse current, ngspice found no operating point for the
# settling run at ff, code 31, and took both comparators' latches to their metastable point when
# it started with ref high (failure note on the fifth-of-coarse tail at ff). The runs start while
# ref is low, so wincmp starts as it is then in lock: precharged, with neither flag set.

def wincmp_precharged(prefix, vdd):
    levels = {}
    for side in ("hi", "lo"):
        levels |= {f"outa_{side}": vdd, f"outb_{side}": vdd, f"p_{side}": vdd, f"q_{side}": vdd,
                   f"set_{side}": 0.0, f"reset_{side}": 0.0, f"state_{side}": 0.0, f"state_n_{side}": vdd}
    levels |= {"ref_n": vdd, "clk": 0.0}
    return " ".join(f"v({prefix}{node})={level:g}" for node, level in levels.items())


# Settling runs

def settling_deck(corner, name, steps, vfilt, vrep, fb_delay, stop, blocks):
    """Control cells on transistors around the behavioural ring and dividers. fb first rises
    `fb_delay` after the first reference edge."""
    levels = {"en": 1, "bias_fast": 0, "search": 0}
    controls = "\n".join(f"v{net} {net} 0 {{{'vdd' if level else '0'}}}" for net, level in levels.items())
    ring = blocks["ring"]
    reference_mid = 0.5 * REF_EDGE
    phase0 = (-(fb_delay + reference_mid) / REF_PERIOD) % 1.0
    saved = ["v(ref)", "v(fb)", "v(ictl)", "v(vfilt)", "v(vrep)", "v(fine_hi)", "v(fine_lo)", "v(xring.phase)"]
    return f"""* lecuro loop settling run {name}: behavioural ring and dividers, control cells on transistors
.include {corner.header}
.include {corner.netlist}
.include {ROOT / 'model' / 'ring_divider.sp'}
.param ref_delay=0
.param ring_0={ring[0]:.9g} ring_1={ring[1]:.9g} ring_2={ring[2]:.9g} ring_3={ring[3]:.9g}
.param ring_imin={blocks['ring_imin']:.6e} ring_imax={blocks['ring_imax']:.6e}

vdd vdd 0 {{vdd}}
{controls}
{code_sources(steps, corner.vdd)}
{reference_source()}
{control_block()}
{controller_inputs("fb", "fine_hi", "fine_lo")}
xring ictl fb vdd 0 lecuro_ring_divider phase0={phase0:.9f} edge_step={EDGE_STEP:.2e} ref_first=0
+ ref_high={REF_DUTY * REF_PERIOD:.6e}

.ic v(vfilt)={vfilt:.6f} v(vrep)={vrep:.6f}
.ic {wincmp_precharged('xwincmp.', corner.vdd)}
.options method=trap
{control(f"tran 1e-12 {stop:.6e} 0 {SETTLING_STEP:.2e}", name, saved, [corner.folder / 'lecuro_ring.osdi'])}""", saved


# Model runs

def model_deck(corner, name, steps, vfilt, vrep, fb_delay, stop):
    """The model with its codes held by sources, from the same start as a settling run."""
    osdi = [corner.folder / f"{module}.osdi" for module in MODEL_FILES if module != "lecuro_ring"]
    phase0 = (-fb_delay / REF_PERIOD) % 1.0
    levels = {"en": 1, "bias_fast": 0, "search": 0, "ratio1": 1, "ratio0": 0, "chop": 0, "zero": 0}
    levels |= bits(0, 6, "dcc") | bits(32, 6, "trim")
    controls = "\n".join(f"v{net} {net} 0 {{{'vdd' if level else '0'}}}" for net, level in levels.items())
    ports = ("ref fb en bias_fast search ratio1 ratio0 code5 code4 code3 code2 code1 code0 "
             "dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop zero trim5 trim4 trim3 trim2 trim1 trim0")
    saved = ["v(ref)", "v(fb)", "v(xmodel.x)", "v(xmodel.vfilt)", "v(xmodel.vrep)", "v(xmodel.phase)"]
    return f"""* lecuro loop model run {name}
.include {corner.folder / 'fits.sp'}
.param vco_phase0={phase0:.9f}
.include {ROOT / 'model' / 'pll.sp'}

vdd vdd 0 {{vdd}}
bref ref 0 v = {{vdd}} / 2 * (1 + tanh({REF_SHARP} * (sin(2 * pi * {1 / REF_PERIOD:.6e} * time + {math.asin(REF_LEVEL):.9f}) - {REF_LEVEL:.9f})))
vtdie tdie 0 dc {corner.temperature:g}
{controls}
{code_sources(steps, corner.vdd)}

xmodel {ports} fine_hi fine_lo duty_hi fout tdie vdd 0 lecuro_model filter_start={vfilt:.6f} replica_start={vrep:.6f}

.options method=gear
{control(f"tran 1p {stop:.6e} 0 {MODEL_STEP:.1e}", name, saved, osdi)}""", saved


def compile_models(corner):
    for module in MODEL_FILES:
        done = subprocess.run(["openvaf", str(ROOT / "model" / f"{module}.va"), "-o", f"{module}.osdi"],
                              cwd=corner.folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"openvaf {module} failed:\n{done.stdout}{done.stderr}")


def delays_of(folder, name, saved, vdd):
    """Reference rising edges and the delay from each to the next feedback rising edge. In a model
    run the reference rises at every whole period from zero, and fb follows its phase."""
    time, columns = measure.read_wrdata(folder / f"{name}.data", saved)
    if "v(xmodel.phase)" in columns:
        ref = np.arange(0.0, time[-1], REF_PERIOD)
        fb = measure.phase_crossings(time, columns["v(xmodel.phase)"], 1 / REF_PERIOD)
    else:
        ref = measure.edge_times(time, columns["v(ref)"], vdd / 2)
        fb = measure.edge_times(time, columns["v(fb)"], vdd / 2)
    delays, _ = measure.feedback_delays(ref, fb, REF_PERIOD)
    return time, columns, ref[: delays.size], delays


def settle(label, ref, delays, start, tolerance):
    settling = measure.settling_time(ref, delays, start, tolerance, FINAL_CYCLES, HOLD_CYCLES)
    if settling.settled:
        print(f"{label}_settling_ns = {settling.time * 1e9:.4f}")
    print(f"{label}_settled = {settling.settled}")
    print(f"{label}_final_delay_ns = {settling.final * 1e9:.4f}")
    print(f"{label}_tolerance_ps = {tolerance * 1e12:.3f}")
    if not settling.settled:
        print(f"{label}: not settled: {settling.reason}")
    worst = float(np.abs(np.diff(delays[-HOLD_CYCLES:])).max())
    print(f"{label}_last_cycles_move_ps = {worst * 1e12:.3f}")
    return settling


def steps_of(kind, blocks):
    """Codes, starting filter levels and first fb delay of each step, shared by the settling and model runs."""
    replica = blocks["replica_level"]
    if kind == "phase":
        delay = QUADRATURE + START_ERROR_DEG / 360 * REF_PERIOD
        return [(0.0, blocks["code"])], replica, replica, delay, blocks["cycles"] * REF_PERIOD
    level, delay = blocks["lock"][blocks["start"]]
    change = (BAND_STEP_CYCLE + 0.5) * REF_PERIOD
    stop = (BAND_STEP_CYCLE + blocks["cycles"]) * REF_PERIOD
    return [(0.0, blocks["start"]), (change, blocks["code"])], level, replica, delay, stop


def measure_steps(corner, label, time_delays, kind, blocks):
    """Settling of one run of either step."""
    _, _, ref, delays = time_delays
    if kind == "phase":
        return settle(label, ref, delays, 0.0, TOLERANCE_SHARE * START_ERROR_DEG / 360 * REF_PERIOD)
    change = (BAND_STEP_CYCLE + 0.5) * REF_PERIOD
    before = delays[ref < change][-2:].mean()
    final = measure.settled_value(delays, FINAL_CYCLES)
    size = abs(final - before)
    print(f"{label}_step_size_ps = {size * 1e12:.3f}")
    return settle(label, ref, delays, change, TOLERANCE_SHARE * size)


# Ten cycles on transistors

def core_deck(corner, name, code, ref_delay, stop, vfilt, vrep, saved):
    levels = {"en": 1, "bias_fast": 0, "search": 0, "ratio1": 1, "ratio0": 0, "chop": 0, "zero": 0}
    levels |= bits(code, 6, "code") | bits(32, 6, "dcc") | bits(32, 6, "trim")
    controls = "\n".join(f"v{net} {net} 0 {{{'vdd' if level else '0'}}}" for net, level in levels.items())
    return f"""* lecuro loop {name}: every block on transistors
.include {corner.header}
.include {corner.netlist}
.include {ROOT / 'spice' / 'core.sp'}
.param ref_delay={ref_delay:.6e}

vdd vdd 0 {{vdd}}
{controls}
{reference_source()}
xcore ref clk_out fb en bias_fast search ratio1 ratio0
+ code5 code4 code3 code2 code1 code0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop
+ zero trim5 trim4 trim3 trim2 trim1 trim0 fine_hi fine_lo duty_hi vdd 0 lecuro_core
cport clk_out 0 150f
{controller_inputs("fb", "fine_hi", "fine_lo", "duty_hi")}

* filters at the settled levels, wincmp precharged, and one ring node held low to start the ring
.ic v(xcore.vfilt)={vfilt:.6f} v(xcore.vrep)={vrep:.6f} v(xcore.xring.stage1)=0
.ic {wincmp_precharged('xcore.xwincmp.', corner.vdd)}

.options method=trap
{control(f"tran {TRANSISTOR_STEP:.3e} {stop:.6e} 0 {TRANSISTOR_STEP:.3e}", name, saved)}"""


def ten_cycles(corner, runner, code, vfilt, vrep, settled_delay, gain):
    vdd = corner.vdd
    saved = ["v(ref)", "v(fb)", "v(clk_out)", "v(xcore.ictl)", "v(xcore.vfilt)", "v(xcore.vrep)", "i(vdd)"]

    # A short run from the same start finds the first fb edge, and the reference is placed from it.
    runner.run([("ten_start", core_deck(corner, "ten_start", code, 0.0, PRE_STOP, vfilt, vrep, saved))], "ten_cycles")
    time, columns = measure.read_wrdata(corner.folder / "ten_start.data", saved)
    first = measure.edge_times(time, columns["v(fb)"], vdd / 2, start=PRE_FIRST_FB)
    if first.size == 0:
        raise BenchError(f"no fb edge from {PRE_FIRST_FB * 1e9:g} to {PRE_STOP * 1e9:g} ns in the start run")
    offset = TEN_OFFSET_DEG / 360 * REF_PERIOD
    first_ref = first[0] - settled_delay - offset
    if first_ref < REF_EDGE:
        first_ref += REF_PERIOD
    ref_delay = first_ref % REF_PERIOD
    stop = first_ref + TEN_CYCLES * REF_PERIOD + settled_delay + offset + 0.3e-9
    runner.run([("ten_cycles", core_deck(corner, "ten_cycles", code, ref_delay, stop, vfilt, vrep, saved))], "ten_cycles")

    time, columns = measure.read_wrdata(corner.folder / "ten_cycles.data", saved)
    ref = measure.edge_times(time, columns["v(ref)"], vdd / 2, start=first_ref - 0.2e-9)
    fb = measure.edge_times(time, columns["v(fb)"], vdd / 2)
    out = measure.edge_times(time, columns["v(clk_out)"], vdd / 2)
    delays, _ = measure.feedback_delays(ref, fb, REF_PERIOD)
    if delays.size < TEN_CYCLES + 1:
        raise BenchError(f"the ten-cycle run holds {delays.size} reference edges with fb after them, {TEN_CYCLES + 1} needed")
    ref, delays = ref[: TEN_CYCLES + 1], delays[: TEN_CYCLES + 1]
    np.savetxt(corner.folder / "ten_cycles_delays.txt", np.column_stack([ref, delays]), header="ref_edge_s delay_s")

    # Ring cycles per fb cycle, and per reference cycle, where a correction of more than a ring
    # period over the run shows as one window with a cycle more or less
    fb_edges = fb[(fb >= ref[0]) & (fb <= ref[-1] + settled_delay + 2 * offset)]
    counts = measure.counts_per_cycle(fb_edges, out, measure.count_offset(fb_edges, out))
    windows = measure.counts_per_cycle(ref, out, measure.count_offset(ref, out))

    # Correction: the control level over each cycle answers the late start and the delay comes back
    controls = [measure.mean_value(time, columns["v(xcore.ictl)"], ref[k], ref[k + 1]) for k in range(TEN_CYCLES)]
    corrected = measure.correction(delays, settled_delay, controls)
    frequencies = [measure.period_stats(out, ref[k], ref[k + 1]).frequency for k in range(TEN_CYCLES)]

    start, stop = ref[0], ref[-1]
    power = measure.supply_power_mw(time, columns["i(vdd)"], vdd, start=start, stop=stop)
    spur_250 = measure.spur_dbc(time, columns["v(xcore.ictl)"], 1 / REF_PERIOD, 250e6, gain, start, stop, detrend=True)
    spur_500 = measure.spur_dbc(time, columns["v(xcore.ictl)"], 1 / REF_PERIOD, 500e6, gain, start, stop, detrend=True)
    rising = out[(out >= start) & (out <= stop)]
    falling = measure.edge_times(time, columns["v(clk_out)"], vdd / 2, rising=False, start=rising[0], stop=stop)
    duty = measure.duty_cycle(rising, falling)

    print(f"ten_cycles_code = {code}")
    print(f"ten_cycles_start_offset_ps = {(delays[0] - settled_delay) * 1e12:.3f}")
    print(f"ten_cycles_end_offset_ps = {(delays[-1] - settled_delay) * 1e12:.3f}")
    print(f"ten_cycles_delay_move_ps = {corrected.moved * 1e12:.3f}")
    print(f"ten_cycles_ictl_answer_mv = {corrected.answer * 1e3:.4f}")
    print(f"ten_cycles_ictl_first_mv = {controls[0] * 1e3:.4f}")
    print(f"ten_cycles_ictl_peak_mv = {max(controls, key=lambda level: abs(level - controls[0])) * 1e3:.4f}")
    print(f"ten_cycles_ictl_last_mv = {controls[-1] * 1e3:.4f}")
    print(f"ten_cycles_ring_first_ghz = {frequencies[0] / 1e9:.5f}")
    print(f"ten_cycles_ring_fastest_ghz = {max(frequencies) / 1e9:.5f}")
    print(f"ten_cycles_ring_last_ghz = {frequencies[-1] / 1e9:.5f}")
    print(f"ten_cycles_fb_cycles = {counts.size}")
    print(f"ten_cycles_counts_min = {int(counts.min())}")
    print(f"ten_cycles_counts_max = {int(counts.max())}")
    print(f"ten_cycles_ref_window_counts_min = {int(windows.min())}")
    print(f"ten_cycles_ref_window_counts_max = {int(windows.max())}")
    print(f"ten_cycles_ring_cycles = {int(windows.sum())}")
    print(f"correction_right_sign = {corrected.right}")
    print(f"port_duty_pct = {duty.mean_pct:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"spur_250_dbc = {spur_250:.2f}")
    print(f"spur_500_dbc = {spur_500:.2f}")
    return int(counts.size >= TEN_CYCLES - 1 and np.all(counts == RATIO) and corrected.right)


def main():
    corner = fit.Corner.from_environment()
    runner = Runner(corner)
    compile_models(corner)

    # Block fits at the corner
    blocks = measure_blocks(corner)
    fits = fit.Fits(blocks["params"], {}, blocks["notes"])
    fit.write_params(corner.folder / "fits.sp", fits, f"lecuro loop bench fits, {os.environ.get('SIGNOFF_CORNER', '')}")
    code, start = blocks["code"], blocks["start"]
    print(f"start_code = {code}")
    print(f"band_step_from_code = {start}")

    # Settling runs and the model on the same steps, all four side by side
    decks, saved = [], {}
    for kind in ("phase", "band"):
        steps, vfilt, vrep, delay, stop = steps_of(kind, blocks)
        text, saved[f"settling_{kind}"] = settling_deck(corner, f"settling_{kind}", steps, vfilt, vrep, delay, stop, blocks)
        decks.append((f"settling_{kind}", text))
    runner.run(decks, "settling")
    decks = []
    for kind in ("phase", "band"):
        steps, vfilt, vrep, delay, stop = steps_of(kind, blocks)
        text, saved[f"model_{kind}"] = model_deck(corner, f"model_{kind}", steps, vfilt, vrep, delay, stop)
        decks.append((f"model_{kind}", text))
    runner.run(decks, "model")

    results = {}
    for run in ("settling_phase", "settling_band", "model_phase", "model_band"):
        kind = run.split("_")[1]
        waves = delays_of(corner.folder, run, saved[run], corner.vdd)
        print(f"{run}_start_delay_ns = {waves[3][0] * 1e9:.4f}")
        results[run] = (measure_steps(corner, run, waves, kind, blocks), waves)

    # Window flags over the phase-step run, at every reference edge but the first
    time, columns, ref, _ = results["settling_phase"][1]
    longest = 0
    for flag in ("fine_hi", "fine_lo"):
        held = measure.longest_run(measure.logic_levels(time, columns[f"v({flag})"], ref[1:], corner.vdd))
        print(f"settling_phase_longest_{flag}_cycles = {held.length}")
        longest = max(longest, held.length)
    print(f"settling_phase_code_step_due = {int(longest >= TRACKING_HOLD)}")

    # Agreement of the model with the settling runs
    for kind in ("phase", "band"):
        reference, model = results[f"settling_{kind}"][0], results[f"model_{kind}"][0]
        if reference.settled and model.settled and reference.time > 0:
            print(f"agree_{kind}_step_pct = {measure.difference_pct(model.time, reference.time):.3f}")
        else:
            # A step that did not settle in either run can't agree, so the row fails on this figure.
            print(f"agree_{kind}_step_pct = {NEVER:g}")
            print(f"agree_{kind}_step: no settling time in both runs")

    # Ten cycles on transistors alone, from the phase-step run's settled code, levels and delay
    settled = results["settling_phase"][0]
    phase_time, phase_columns, phase_ref, _ = results["settling_phase"][1]
    last = (phase_ref[-2], phase_ref[-1])
    vfilt = measure.mean_value(phase_time, phase_columns["v(vfilt)"], *last)
    vrep = measure.mean_value(phase_time, phase_columns["v(vrep)"], *last)
    print(f"settling_phase_end_vfilt_mv = {vfilt * 1e3:.3f}")
    print(f"settling_phase_end_vrep_mv = {vrep * 1e3:.3f}")
    counted = ten_cycles(corner, runner, code, vfilt, vrep, settled.final, blocks["gain"])

    locked = int(results["settling_phase"][0].settled and results["settling_band"][0].settled and counted)
    print(f"locked = {locked}")

    print(f"fit_cpu_s = {corner.cpu:.1f}")
    for group, seconds in runner.cpu.items():
        print(f"{group}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {corner.cpu + sum(runner.cpu.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        raise SystemExit(f"loop bench: {error}") from None
