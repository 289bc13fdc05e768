"""Block measurements through the cell netlists at one corner, and the fits of the loop model."""

import math
import os
import re
import signal
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lecuro import measure

TEMPERATURES = (-40.0, 25.0, 125.0)
CODES = 64
REF_PERIOD = 4e-9
REF_DUTY = 0.45
REF_EDGE = 40e-12
WINDOW = (0.37, 0.63)
# Fine share and current of the ring fit are referred to 100 uA.
RING_UNIT = 100e-6


class FitError(ValueError):
    """A measurement that cannot give a fitted parameter."""


class OperatingPointError(FitError):
    """A deck for which ngspice found no operating point short of its transient fallback."""


# Fits on measured points

def xnor_share(delay, ref_duty=REF_DUTY, fb_duty=0.5, period=REF_PERIOD, points=4000):
    """Share of a period in which an ideal reference and feedback clock are equal, with the feedback
    rising `delay` after the reference."""
    if not 0 < ref_duty < 1 or not 0 < fb_duty < 1:
        raise FitError(f"duties {ref_duty:g} and {fb_duty:g} must lie between 0 and 1")
    time = (np.arange(points) + 0.5) / points
    ref = time < ref_duty
    fb = ((time - delay / period) % 1.0) < fb_duty
    return float(np.mean(ref == fb))


def fit_ring(currents, frequencies):
    """Cubic of ln(f) against ln(i / 100 uA), from the ring's frequency at several input currents."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.size != frequencies.size or currents.size < 5:
        raise FitError(f"the ring fit needs five or more current and frequency pairs, got {currents.size}")
    if np.any(currents <= 0) or np.any(frequencies <= 0):
        raise FitError("ring currents and frequencies must be positive")
    order = np.argsort(currents)
    if np.any(np.diff(frequencies[order]) <= 0):
        raise FitError("the ring frequency does not rise with its input current")
    u = np.log(currents / RING_UNIT)
    return np.polyfit(u, np.log(frequencies), 3)[::-1]


def ring_frequency(coefficients, current):
    u = np.log(np.asarray(current, dtype=float) / RING_UNIT)
    return np.exp(np.polyval(np.asarray(coefficients)[::-1], u))


def fit_levels(shares, levels):
    """Fit the filter's settled level against the mixer's share d with one triode device charging
    towards a high level for a share d and towards a low level for the rest:

        v = (d * high + (1 - d) * ratio * low) / (d + (1 - d) * ratio),

    where ratio is the discharge rate over the charge rate. Returns high, low and ratio.
    """
    d = np.asarray(shares, dtype=float)
    v = np.asarray(levels, dtype=float)
    if d.size != v.size or d.size < 4:
        raise FitError(f"the filter fit needs four or more points, got {d.size}")
    if np.ptp(d) < 0.2:
        raise FitError(f"the filter points span a share of only {np.ptp(d):.3f}")
    # Linear in high, q = ratio * low and ratio
    matrix = np.column_stack([d, 1 - d, -v * (1 - d)])
    (high, q, ratio), *_ = np.linalg.lstsq(matrix, v * d, rcond=None)
    if not ratio > 0:
        raise FitError(f"the filter curve gives a rate ratio of {ratio:.3g}, which has no meaning")
    return float(high), float(q / ratio), float(ratio)


def filter_level(high, low, ratio, share):
    share = np.asarray(share, dtype=float)
    return (share * high + (1 - share) * ratio * low) / (share + (1 - share) * ratio)


def filter_slope(high, low, ratio, share):
    """dv/dd of the fitted curve."""
    denominator = share + (1 - share) * ratio
    return ratio * (high - low) / denominator**2


def settle(first, second, third, settled_within=None):
    """Settled value and the step ratio from three equally spaced averages of a first-order settling.
    With `settled_within`, averages that move by no more than that have already settled, and the
    ratio is None."""
    step_a = second - first
    step_b = third - second
    if settled_within is not None and max(abs(step_a), abs(step_b)) <= settled_within:
        return third, None
    if step_a == 0 or step_b == 0 or step_b / step_a <= 0 or step_b / step_a >= 1:
        raise FitError(
            f"averages {first:.6g}, {second:.6g}, {third:.6g} do not settle like one pole")
    ratio = step_b / step_a
    return third + step_b * ratio / (1 - ratio), ratio


def pole_hz(ratio, spacing):
    return -math.log(ratio) / (2 * math.pi * spacing)


def fit_share(differences, shares):
    """Fit x = low + (high - low) (0.5 + 0.5 tanh((difference - centre) / width)) to the fine
    amplifier's share against vrep - vfilt. The limits are the share at both ends of the sweep, and
    centre and width come from the points between 10 and 90 % of the span. Returns centre, width,
    low, high and the worst error of x over those points."""
    differences = np.asarray(differences, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if differences.size != shares.size or differences.size < 6:
        raise FitError(f"the fine share fit needs six or more points, got {differences.size}")
    order = np.argsort(differences)
    differences, shares = differences[order], shares[order]
    low, high = shares[0], shares[-1]
    if not high - low > 0.3:
        raise FitError(f"the fine share spans {low:.3f} to {high:.3f} over the sweep, so it does not "
                       "rise with vrep - vfilt across the window")
    normal = (shares - low) / (high - low)
    inside = (normal > 0.1) & (normal < 0.9)
    if np.count_nonzero(inside) < 4:
        raise FitError(f"only {np.count_nonzero(inside)} fine-share points lie inside the span")
    slope, intercept = np.polyfit(differences[inside], np.arctanh(2 * normal[inside] - 1), 1)
    if not slope > 0:
        raise FitError("the fine share does not rise with vrep - vfilt")
    width = 1 / slope
    centre = -intercept * width
    fitted = share_curve(differences[inside], centre, width, low, high)
    error = np.abs(fitted - shares[inside]).max()
    return float(centre), float(width), float(low), float(high), float(error)


def share_curve(difference, centre, width, low, high):
    return low + (high - low) * (0.5 + 0.5 * np.tanh((np.asarray(difference) - centre) / width))


def share_slope(share, width, low, high):
    """dx/d(vrep - vfilt) of the fitted curve at share x."""
    level = 2 * (share - low) / (high - low) - 1
    return (high - low) / (2 * width) * (1 - level ** 2)


def share_difference(share, centre, width, low, high):
    """vrep - vfilt at which the fitted curve gives share x."""
    return centre + width * math.atanh(2 * (share - low) / (high - low) - 1)


def lagrange(values, temperature, temperatures=TEMPERATURES):
    """Quadratic through three (temperature, value) points."""
    t1, t2, t3 = temperatures
    v1, v2, v3 = values
    t = temperature
    return (v1 * (t - t2) * (t - t3) / ((t1 - t2) * (t1 - t3))
            + v2 * (t - t1) * (t - t3) / ((t2 - t1) * (t2 - t3))
            + v3 * (t - t1) * (t - t2) / ((t3 - t1) * (t3 - t2)))


def corner_ratios(rows, reference):
    """Common ratio of each row of currents to the row at index `reference`, taken as the median over
    the codes, and the worst relative error of those common ratios."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] != 3 or np.any(rows <= 0):
        raise FitError("temperature ratios need three rows of positive currents")
    ratios = []
    error = 0.0
    for row in rows:
        each = row / rows[reference]
        ratios.append(float(np.median(each)))
        error = max(error, float(np.abs(each / ratios[-1] - 1).max()))
    return ratios, error


def bandwidth(alpha, gain, reference=1 / REF_PERIOD):
    """Type-I loop bandwidth f_c = alpha g f_ref / pi."""
    return alpha * gain * reference / math.pi


def filter_pole(up, ratio, share):
    """Pole of the fitted filter, in Hz, at mixer share d: it charges at the rate `up` for a share d
    of the time and discharges at up * ratio for the rest."""
    if not up > 0 or not ratio > 0 or not 0 <= share <= 1:
        raise FitError(f"no filter pole for rate {up:g}, ratio {ratio:g} and share {share:g}")
    return up * (share + (1 - share) * ratio) / (2 * math.pi)


def phase_margin(bandwidth, poles):
    """Phase margin in degrees of a type-I loop with its crossover at `bandwidth`: 90 degrees less
    the phase of each real pole there."""
    poles = list(poles)
    if not bandwidth > 0 or not poles or not all(pole > 0 for pole in poles):
        raise FitError(f"no phase margin for a bandwidth of {bandwidth:g} Hz and poles {poles}")
    return 90.0 - sum(math.degrees(math.atan(bandwidth / pole)) for pole in poles)


def rise_time_constant(time, level, start):
    """Time after `start` at which a level rising from 0 towards 1 first reaches 1 - 1/e."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    after = time >= start
    above = np.nonzero(after & (level >= 1 - math.exp(-1)))[0]
    if above.size == 0:
        raise FitError("the level never reaches 63 % of its final value")
    index = above[0]
    if index == 0 or not after[index - 1]:
        return float(time[index] - start)
    t0, t1 = time[index - 1], time[index]
    v0, v1 = level[index - 1], level[index]
    return float(t0 + (1 - math.exp(-1) - v0) * (t1 - t0) / (v1 - v0) - start)


# Runs

@dataclass
class Corner:
    """Where and how the block decks run: the run folder, the signoff header and netlist."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temperature: float
    cpu: float = 0.0
    runs: list = field(default_factory=list)
    retried: list = field(default_factory=list)
    fallbacks: list = field(default_factory=list)
    bias_levels: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if name not in os.environ:
                raise FitError(f"{name} is not set; run this through signoff")
        return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]))

    def header_at(self, temperature):
        """A copy of the corner's header with its .temp line set to `temperature`."""
        text = self.header.read_text()
        lines, found = [], False
        for line in text.splitlines():
            if line.lower().startswith(".temp"):
                line, found = f".temp {temperature:g}", True
            lines.append(line)
        if not found:
            raise FitError(f"{self.header} has no .temp line")
        path = self.folder / f"header_{temperature:g}.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def run(self, name, text):
        """Run one deck in the run folder. The deck must echo 'analysis done' after its analyses."""
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        log, code, stopped, seconds = run_measured(["ngspice", "-b", path.name], self.folder)
        (self.folder / f"{name}.log").write_text(log)
        self.cpu += seconds
        self.runs.append((name, seconds))
        # The transient operating point is cut short in every deck (CONTROL_HEAD), so its answer is
        # not an operating point and the deck counts as failed.
        if stopped or "Transient op" in log:
            raise OperatingPointError(f"ngspice found no operating point for {name} without its transient fallback; "
                           f"see {self.folder / (name + '.log')}")
        # ngspice can abort an analysis and still exit 0, so the echo after the run is required.
        if code != 0 or "analysis done" not in log or "simulation(s) aborted" in log:
            raise FitError(f"ngspice failed on {name}; see {self.folder / (name + '.log')}")
        return log


# Where ngspice falls back to its transient operating point, a DC sweep went on through all its
# points (about 35 CPU s on the share deck at -40 C) only for the deck to be rejected afterwards,
# so the run is stopped at that line. stdbuf makes ngspice write each line as it comes.
TRANSIENT_OP = "Transient op started"


def run_until_transient_op(command, folder):
    """Run a command with its output and errors as one log, and stop it when it prints
    TRANSIENT_OP. Returns the log, the exit code and whether the run was stopped."""
    log, code, stopped, _ = run_measured(command, folder)
    return log, code, stopped


def run_measured(command, folder):
    """run_until_transient_op, with the CPU seconds of the command's own process tree. The process
    is reaped with wait4, because the change in this process's children's time also counts runs
    that other threads reaped meanwhile."""
    process = subprocess.Popen(["stdbuf", "-oL", "-eL"] + command, cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines, stopped = [], False
    for line in process.stdout:
        lines.append(line)
        if TRANSIENT_OP in line:
            # os.kill, because Popen.kill polls first and can reap a child that has just ended,
            # which leaves wait4 nothing to read its CPU from
            os.kill(process.pid, signal.SIGKILL)
            stopped = True
            break
    process.stdout.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = code = os.waitstatus_to_exitcode(status)
    if stopped:
        lines.append(f"stopped by the fit at '{TRANSIENT_OP}'\n")
    return "".join(lines), code, stopped, usage.ru_utime + usage.ru_stime


def run_window_either(corner, name, build):
    """Run a DC deck whose wincmp load is clocked by `build(clock)`, first in precharge (ref low),
    and again in evaluation (ref high) if ngspice finds no operating point. The wincmp inputs conduct
    in both phases, and the currents of the two agree to eight digits where both converge (ff,
    -40 C, codes 61 and 63), but at some codes at ff, -40 C only one of them converges."""
    try:
        return corner.run(name, build("0"))
    except FitError:
        corner.retried.append(name)
        return corner.run(f"{name}_evaluating", build("high"))


def printed(log, names):
    """Values that ngspice printed as 'name = value', for every name asked for."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([\w().#\[\]:-]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        key = name.lower()
        if key not in found:
            raise FitError(f"ngspice printed no value for {name}")
        try:
            values[name] = float(found[key])
        except ValueError:
            raise FitError(f"ngspice printed '{found[key]}' for {name}") from None
    return values


def code_bits(code):
    return [(code >> bit) & 1 for bit in (5, 4, 3, 2, 1, 0)]


def bit_nodes(code):
    return " ".join("high" if bit else "0" for bit in code_bits(code))


def deck_head(corner, title, temperature):
    return f"""* {title}
.include {corner.header_at(temperature)}
.include {corner.netlist}

vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
"""


# Clock sources for decks whose step is free between edges. ngspice stops with "timestep too small"
# at node ref when its step may pass about 5 ps through a clock edge, and a 5 ps limit everywhere is
# slow, so a pwl clock carries a corner every `dense` seconds through each edge and for a while after.
DENSE_STEP = 4e-12
DENSE_AFTER_RISE = 400e-12
DENSE_AFTER_FALL = 120e-12


def dense_clock(starts, high, vdd, edge=REF_EDGE, dense=DENSE_STEP, after_rise=DENSE_AFTER_RISE,
                after_fall=DENSE_AFTER_FALL, growth=1.0):
    """pwl points of a clock from 0 V to vdd whose rising edges start at `starts` and whose falling
    edges start `high` later, each edge `edge` long, as the text after 'pwl'. After each edge the
    corners lie `dense` apart at first, and each gap is `growth` times the one before."""
    if not 0 < edge < high or dense <= 0 or growth < 1:
        raise FitError(f"a clock high for {high:g} s with {edge:g} s edges and corners every {dense:g} s "
                       f"growing {growth:g} times")

    def after_edge(after):
        # every ngspice breakpoint restarts the step short, so the corners thin out where the
        # circuit has settled
        offsets, gap = [0.0], dense
        while offsets[-1] + gap <= after * (1 + 1e-9):
            offsets.append(offsets[-1] + gap)
            gap *= growth
        return offsets

    def ramp(start, low, top, after):
        count = int(round(edge / dense))
        return ([(start - dense, low)] + [(start + k * dense, low + (top - low) * k / count) for k in range(count)]
                + [(start + edge + offset, top) for offset in after_edge(after)])

    points = [(0.0, 0.0)]
    for start in starts:
        points += ramp(start, 0.0, vdd, after_rise) + ramp(start + high, vdd, 0.0, after_fall)
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FitError("the clock's edges overlap")
    pairs = [f"{time:.5e} {level:.4f}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


# ngspice's last resort for an operating point is a 10 us transient, which took up to 300 CPU s on
# a failing share deck at -40 C and never found one in the fit. One picosecond keeps a failure cheap.
CONTROL_HEAD = """.control
set num_threads=1
optran 1 1 1 1p 1p 0
set wr_singlescale
set wr_vecnames
"""

CONTROL_TAIL = """echo analysis done
.endc
.end
"""


# Coarse and tail currents at every code

# The held-vbp decks look for their operating point by source stepping alone, which takes about a
# fifth of the CPU of the gmin stepping that ngspice falls back to from a fresh start. Below 25 C
# source stepping finds nothing (at -40 C every node goes to nan), so there it runs at 25 C and a DC
# sweep of the temperature in 5 C steps carries the solution down. The optran line turns off the
# direct Newton and gmin stepping, and a failed attempt reruns the code as a fresh operating point.
SWEEP_FROM = 25.0
SWEEP_STEP = 5.0
STEPPING_ONLY = "optran 0 0 1 1p 1p 0\n"


def stepped_temperatures(temperature, start=SWEEP_FROM, step=SWEEP_STEP):
    """Temperatures from `start` to `temperature` in steps of at most `step`, both ends included."""
    count = math.ceil(abs(temperature - start) / step - 1e-9)
    if count == 0:
        return [start]
    return [start + (temperature - start) * k / count for k in range(count + 1)]


def stepping_failed(log):
    """Whether an operating point came from anything but a completed source stepping."""
    return "Source stepping completed" not in log or "Transient op" in log


def currents_circuit(corner, code, temperature, vrep, bias, clock, deck_temperature):
    lines = [deck_head(corner, f"cdac currents at code {code}, {temperature:g} C", deck_temperature)]
    lines.append(f"""ven en 0 {{vdd}}
vsearch search 0 {{vdd}}
vrep vrep 0 {vrep:.6f}
vfilt vfilt 0 {vrep:.6f}
{bias}
xcdac {bit_nodes(code)} vbp coarse tail vdd 0 cdac
vcoarse coarse ictl 0
vtail tail fa 0
xfine vfilt vrep search fa fine wa wb vdd 0 fineamp
vfine fine ictl 0
vwa wa wal 0
vwb wb wbl 0
xwin wal wbl {clock} fh fl vdd 0 wincmp
xring ictl 0 ra rb rc vdd 0 ring
""")
    return "".join(lines)


def stepped_currents(corner, code, temperature, vrep, vbp, saved):
    """Currents at one code with vbp held, by source stepping, and below SWEEP_FROM by a DC sweep of
    the temperature from there. Returns the printed values, or None where the stepping failed."""
    name = f"currents_{temperature:g}_{code}"
    steps = [temperature] if temperature >= SWEEP_FROM else stepped_temperatures(temperature)
    text = currents_circuit(corner, code, temperature, vrep, f"vvbp vbp 0 {vbp:.9f}", "0", steps[0])
    control = [CONTROL_HEAD, STEPPING_ONLY]
    if len(steps) == 1:
        control.append("op\n")
        control += [f"print {column}\n" for column in saved]
    else:
        step = (steps[1] - steps[0])
        control.append(f"dc temp {steps[0]:.6g} {steps[-1]:.6g} {step:.9g}\n")
        control.append(f"wrdata {name}.data {' '.join(saved)}\n")
    try:
        log = corner.run(name, text + "".join(control) + CONTROL_TAIL)
    except FitError:
        return None
    if stepping_failed(log):
        return None
    if len(steps) == 1:
        return printed(log, saved)
    sweep, columns = read_sweep(corner.folder / f"{name}.data", saved)
    if sweep.size != len(steps) or abs(sweep[-1] - temperature) > 1e-6:
        raise FitError(f"{name}: the temperature sweep ended at {sweep[-1]:g} C, not {temperature:g} C")
    return {column: float(columns[column][-1]) for column in saved}


def measure_currents(corner, temperature, vrep, step=1, last=CODES - 1):
    """DC currents of the cdac at every `step`-th code into the fine amplifier (search set, so it sits
    at the replica level) and the ring's input. Returns the coarse current, the tail's steered part
    and the fine share at the replica level, one entry a code."""
    codes = np.arange(0, last + 1, step)
    saved = ["i(vcoarse)", "i(vtail)", "i(vfine)", "i(vwa)", "i(vwb)"]
    rows = []
    # Each code gets its own deck. The first holds the bias and gives vbp, and the others hold vbp at
    # that level with a source, because the cdac loads vbp with its gates only. A DC sweep over the
    # code, a fresh start at each code and a start from the last code's bias nodes all lose the bias
    # core (node core_p1) at some codes (see the failure note on the cdac operating points).
    vbp = None
    stepping = True
    for code in codes:
        values = None
        if vbp is not None and stepping:
            values = stepped_currents(corner, code, temperature, vrep, vbp, saved)
            # One failure is enough to send the rest of this temperature to the full search
            if values is None:
                stepping = False
                corner.fallbacks.append(f"currents_{temperature:g}_{code}")
        if values is None:
            bias = "xbias en 0 vbp vbn vdd 0 bias" if vbp is None else f"vvbp vbp 0 {vbp:.9f}"

            def build(clock, code=code, bias=bias):
                control = [CONTROL_HEAD, "op\n"]
                control += [f"print {column}\n" for column in saved + ["v(vbp)"]]
                return (currents_circuit(corner, code, temperature, vrep, bias, clock, temperature)
                        + "".join(control) + CONTROL_TAIL)

            name = f"currents_{temperature:g}_{code}" + ("" if vbp is None else "_full")
            log = run_window_either(corner, name, build)
            values = printed(log, saved + ["v(vbp)"])
            if vbp is None:
                vbp = corner.bias_levels[temperature] = values["v(vbp)"]
        rows.append([values[column] for column in saved])
    columns = dict(zip(saved, np.array(rows).T))
    coarse = columns["i(vcoarse)"]
    tail = columns["i(vtail)"] - columns["i(vwa)"] - columns["i(vwb)"]
    if np.any(coarse <= 0) or np.any(tail <= 0):
        raise FitError(f"a cdac current at {temperature:g} C is not positive")
    return coarse, tail, columns["i(vfine)"] / tail


# Ring frequency against input current, and direct checks through the whole chain

RING_STOP = 3e-9
RING_FROM = 0.9e-9


def ring_loads(suffix, out1, out2):
    """Next stages of the ring taps as in the core: tspc2 on out1, dcc on out2."""
    return f"""xtspc{suffix} {out1} half{suffix} vdd 0 tspc2
xdcc{suffix} {out2} 0 high 0 0 0 0 trim{suffix} vdd 0 dcc
"""


def measure_ring(corner, temperature, currents, check_codes, vrep):
    """Transients of the ring driven by fixed input currents, and of bias, cdac, fine amplifier
    (search set) and ring at a few codes. Returns the ring's frequency at each current and the
    frequency of each checked code."""
    head = deck_head(corner, f"ring frequency against input current, {temperature:g} C", temperature)
    lines = [head, "vrun run 0 pwl 0 0 20p 0 50p {vdd}\n"]
    saved = []
    for index, current in enumerate(currents):
        lines.append(f"iring{index} vdd ictl{index} {current:.6e}\n")
        lines.append(f"xring{index} ictl{index} run out1_{index} out2_{index} out3_{index} vdd 0 ring\n")
        lines.append(ring_loads(f"_{index}", f"out1_{index}", f"out2_{index}"))
        saved.append(f"v(out1_{index})")
    # The rings alone start from zero (uic), which also serves where their operating point is hard
    # to find at cold.
    frequencies = ring_run(corner, f"ring_{temperature:g}", "".join(lines), saved, " uic")
    if not check_codes:
        return frequencies, np.array([])

    # The checked codes need the bias at its operating point, so they run in a deck of their own
    # rather than making ngspice solve the free rings' operating point as well. The free rings at the
    # corner's own temperature then start from zero too, which moved their frequencies by at most
    # 0.02 % (ff_0p735v_m40c, -40 C).
    lines = [deck_head(corner, f"ring frequency through bias, cdac and fine amplifier, {temperature:g} C", temperature)]
    lines.append(f"""vrun run 0 pwl 0 0 20p 0 50p {{vdd}}
ven en 0 {{vdd}}
vsearch search 0 {{vdd}}
vrep vrep 0 {vrep:.6f}
vfilt vfilt 0 {vrep:.6f}
""")
    saved = []
    for code in check_codes:
        lines.append(f"""xbias_c{code} en 0 vbp_c{code} vbn_c{code} vdd 0 bias
xcdac_c{code} {bit_nodes(code)} vbp_c{code} ictl_c{code} tail_c{code} vdd 0 cdac
xfine_c{code} vfilt vrep search tail_c{code} ictl_c{code} wa_c{code} wb_c{code} vdd 0 fineamp
nwa_c{code} wa_c{code} wa_c{code} 0 0 nmos_slvt l=20n nfin=4
nwb_c{code} wb_c{code} wb_c{code} 0 0 nmos_slvt l=20n nfin=4
xring_c{code} ictl_c{code} run out1_c{code} out2_c{code} out3_c{code} vdd 0 ring
""")
        lines.append(ring_loads(f"_c{code}", f"out1_c{code}", f"out2_c{code}"))
        saved.append(f"v(out1_c{code})")
    return frequencies, ring_run(corner, f"ring_check_{temperature:g}", "".join(lines), saved, "")


def ring_run(corner, name, circuit, saved, start):
    """Run a ring deck for RING_STOP and return the frequency of each saved output from RING_FROM."""
    control = [CONTROL_HEAD, f"tran 1p {RING_STOP:.3e} 0 1p{start}\n", f"wrdata {name}.data {' '.join(saved)}\n",
               CONTROL_TAIL]
    corner.run(name, circuit + ".options method=trap\n" + "".join(control))
    time, columns = measure.read_wrdata(corner.folder / f"{name}.data", saved)
    frequencies = []
    for column in saved:
        edges = measure.edge_times(time, columns[column], corner.vdd / 2, start=RING_FROM)
        frequencies.append(measure.period_stats(edges).frequency)
    return np.array(frequencies)


# Detector: refbuf, mixer and filter against the reference-to-feedback delay

DETECTOR_DELAYS = (0.4e-9, 0.7e-9, 1.0e-9, 1.3e-9, 1.6e-9)
DETECTOR_WINDOW = 4e-9
DETECTOR_STOP = 20e-9
# The deck runs at the first step and again at the next one wherever ngspice gives up. At 5 and 3 ps
# the levels came within 0.05 mV of the 2 ps run at all three corners, but at the fast corner 5 ps
# stops with "timestep too small" at the first reference edge (see the failure note on the fit's
# time step), which costs about 4 CPU seconds a deck.
DETECTOR_STEPS = (5e-12, 3e-12, 2e-12)
# Each filter starts this far above its guessed level, so that its settling is always measurable.
DETECTOR_KICK = 0.03
# A filter whose averages move by less than this has settled before the first window.
DETECTOR_SETTLED = 10e-6


def measure_detector(corner, temperature, guess_level, guess_slope):
    """Settled filter level at each delay, with the filter and replica poles. Each filter starts off
    its answer, and three equally spaced whole-cycle averages give the settled level and the pole.
    The fine amplifier loads both filter nodes, with its outputs into diodes."""
    lines = [deck_head(corner, f"detector curve, {temperature:g} C", temperature)]
    high = REF_DUTY * REF_PERIOD - REF_EDGE
    fb_high = 0.5 * REF_PERIOD - REF_EDGE
    for index, delay in enumerate(DETECTOR_DELAYS):
        start = guess_level - guess_slope * (delay - 1e-9) + DETECTOR_KICK
        lines.append(f"""vref{index} refsrc{index} 0 pulse(0 {{vdd}} 0 {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} {REF_PERIOD:.6e})
rref{index} refsrc{index} ref{index} 200
vfb{index} fbsrc{index} 0 pulse(0 {{vdd}} {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {fb_high:.6e} {REF_PERIOD:.6e})
rfb{index} fbsrc{index} fbin{index} 200
xrefbuf{index} ref{index} a{index} vdd 0 refbuf
xfbbuf{index} fbin{index} b{index} vdd 0 refbuf
xmixer{index} a{index} b{index} x{index} xr{index} vdd 0 mixer
xfilter{index} x{index} xr{index} vfilt{index} vrep{index} vdd 0 filter
xfine{index} vfilt{index} vrep{index} 0 tail{index} ifine{index} wa{index} wb{index} vdd 0 fineamp
itail{index} vdd tail{index} 20u
ndiode{index} ifine{index} ifine{index} 0 0 nmos_slvt l=20n nfin=16
nwa{index} wa{index} wa{index} 0 0 nmos_slvt l=20n nfin=4
nwb{index} wb{index} wb{index} 0 0 nmos_slvt l=20n nfin=4
.ic v(vfilt{index})={start:.5f} v(vrep{index})={guess_level - DETECTOR_KICK:.5f}
""")
    middle = DETECTOR_DELAYS.index(1.0e-9)
    saved = [f"v(vfilt{index})" for index in range(len(DETECTOR_DELAYS))] + [f"v(vrep{middle})"]
    name = f"detector_{temperature:g}"
    lines.append(".options method=trap\n")
    for step in DETECTOR_STEPS:
        run = f"{name}_{step * 1e12:.0f}ps"
        control = [CONTROL_HEAD, f"tran {step:.1e} {DETECTOR_STOP:.3e} 0 {step:.1e} uic\n",
                   f"wrdata {run}.data {' '.join(saved)}\n", CONTROL_TAIL]
        try:
            corner.run(run, "".join(lines) + "".join(control))
            break
        except FitError:
            if step == DETECTOR_STEPS[-1]:
                raise
            corner.fallbacks.append(run)
    time, columns = measure.read_wrdata(corner.folder / f"{run}.data", saved)

    def settled(column):
        averages = [measure.mean_value(time, columns[column], DETECTOR_STOP - (3 - k) * DETECTOR_WINDOW,
                                       DETECTOR_STOP - (2 - k) * DETECTOR_WINDOW) for k in range(3)]
        return settle(*averages, settled_within=DETECTOR_SETTLED)

    results = [settled(f"v(vfilt{index})") for index in range(len(DETECTOR_DELAYS))]
    levels = np.array([level for level, _ in results])
    # The filter pole comes from the delay nearest quadrature whose filter is still settling.
    timed = sorted((index for index, (_, ratio) in enumerate(results) if ratio is not None),
                   key=lambda index: abs(index - middle))
    if not timed:
        raise FitError(f"every filter had settled before the first window at {temperature:g} C, so "
                       "no pole can be measured")
    replica, replica_ratio = settled(f"v(vrep{middle})")
    if replica_ratio is None:
        raise FitError(f"the replica had settled before the first window at {temperature:g} C")
    return (levels, replica, pole_hz(results[timed[0]][1], DETECTOR_WINDOW),
            pole_hz(replica_ratio, DETECTOR_WINDOW), DETECTOR_DELAYS[timed[0]])


# Fine amplifier: share against vrep - vfilt, and its pole

SHARE_SPAN = 0.12


def measure_share(corner, temperature, codes, vrep, vbp=None):
    """DC sweep of vfilt about vrep with the tail from the cdac at each code; returns the differences
    vrep - vfilt and the share x at each code. Where the deck finds no operating point in either
    phase and `vbp` is given, it runs again with a source holding vbp at that level in place of the
    bias."""
    name = f"share_{temperature:g}"
    saved = [f"share{code}" for code in codes]
    bias = "xbias en 0 vbp vbn vdd 0 bias"

    def build(clock):
        lines = [deck_head(corner, f"fine share against vrep - vfilt, {temperature:g} C", temperature)]
        lines.append(f"""ven en 0 {{vdd}}
vrep vrep 0 {vrep:.6f}
vfilt vfilt 0 {vrep:.6f}
{bias}
""")
        for code in codes:
            lines.append(f"""xcdac{code} {bit_nodes(code)} vbp coarse{code} tail{code} vdd 0 cdac
vcoarse{code} coarse{code} ictl{code} 0
vtail{code} tail{code} fa{code} 0
xfine{code} vfilt vrep 0 fa{code} fine{code} wa{code} wb{code} vdd 0 fineamp
vfine{code} fine{code} ictl{code} 0
vwa{code} wa{code} wal{code} 0
vwb{code} wb{code} wbl{code} 0
xwin{code} wal{code} wbl{code} {clock} fh{code} fl{code} vdd 0 wincmp
xring{code} ictl{code} 0 ra{code} rb{code} rc{code} vdd 0 ring
""")
        control = [CONTROL_HEAD, f"dc vfilt {vrep - SHARE_SPAN:.6f} {vrep + SHARE_SPAN:.6f} 0.002\n"]
        for code in codes:
            control.append(f"let share{code} = i(vfine{code}) / (i(vtail{code}) - i(vwa{code}) - i(vwb{code}))\n")
        control += [f"wrdata {name}.data {' '.join(saved)}\n", CONTROL_TAIL]
        return "".join(lines) + "".join(control)

    try:
        run_window_either(corner, name, build)
    except FitError:
        if vbp is None:
            raise
        corner.fallbacks.append(name)
        bias = f"vvbp vbp 0 {vbp:.9f}"
        name = f"{name}_held"
        run_window_either(corner, name, build)
    sweep, columns = read_sweep(corner.folder / f"{name}.data", saved)
    return vrep - sweep, [columns[column] for column in saved]


def read_sweep(path, names):
    """A wrdata file of a DC sweep: the first column is the swept source, not time."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such sweep file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise FitError(f"{path}: fewer than two sweep points")
    header = [name.lower() for name in rows[0]]
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise FitError(f"{path}: a value is not numeric") from None
    if data.shape[1] != len(header):
        raise FitError(f"{path}: rows and header differ in length")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise FitError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(name.lower())]
    return data[:, 0], columns


def measure_amplifier_pole(corner, vrep, code, temperature=None, vbp=None):
    """Small-signal pole from vfilt to the fine current, with the tail from the cdac at one code.
    Where the deck finds no operating point, it runs again with vbp held at `vbp`, or else at the
    level that the cdac current decks found at that temperature."""
    temperature = corner.temperature if temperature is None else temperature
    if vbp is None:
        vbp = corner.bias_levels.get(temperature)
    name = f"amplifier_pole_{temperature:g}"

    def deck(bias):
        lines = [deck_head(corner, f"fine amplifier pole, {temperature:g} C", temperature)]
        lines.append(f"""ven en 0 {{vdd}}
vrep vrep 0 {vrep:.6f}
vfilt vfilt 0 dc {vrep:.6f} ac 1m
{bias}
xcdac {bit_nodes(code)} vbp coarse tail vdd 0 cdac
xfine vfilt vrep 0 tail fine wa wb vdd 0 fineamp
vfine fine ictl 0
xwin wa wb 0 fh fl vdd 0 wincmp
xring ictl 0 ra rb rc vdd 0 ring
""")
        control = [CONTROL_HEAD, "ac dec 40 1meg 20g\n", "let mag = abs(i(vfine))\n",
                   "meas ac low find mag at=1meg\n", "let corner_level = low / sqrt(2)\n",
                   "meas ac pole when mag=corner_level\n", "print pole\n", CONTROL_TAIL]
        return "".join(lines) + "".join(control)

    try:
        log = corner.run(name, deck("xbias en 0 vbp vbn vdd 0 bias"))
    except FitError:
        if vbp is None:
            raise
        corner.fallbacks.append(name)
        log = corner.run(f"{name}_held", deck(f"vvbp vbp 0 {vbp:.9f}"))
    pole = printed(log, ["pole"])["pole"]
    if not pole > 0:
        raise FitError(f"the fine amplifier pole at {temperature:g} C came out at {pole:g} Hz")
    return pole


# Bias settling with and without bias_fast

BIAS_STOP = 10e-6
BIAS_EN = 10e-9
BIAS_FAST = 320e-9
BIAS_EDGE = 1e-9
# With a 2 ns step, Newton loses the core (node core_p1) just after en rises and after bias_fast
# falls, so each source has a corner every 10 ps through its edge, and corners for 30 ns after it
# that start 10 ps apart and grow by 15 % each, to keep the step short there (see the failure note
# on the bias start-up). Each corner is a breakpoint, after which ngspice restarts with a short step.
BIAS_GRID = 10e-12
BIAS_GRID_GROWTH = 1.15
BIAS_GRID_SPAN = 30e-9
# Largest steps, each tried where the one before stopped. Against 2 ns, 3 ns took a quarter less CPU
# and gave both time constants within 0.04 % (tt, ss and ff), while 5 ns moved tau_fast by up to
# 0.09 % and 10 ns stopped at core_p1 (see the failure note on the bench CPU).
BIAS_STEPS = (3e-9, 2e-9)


def held_edge(start, low, high, rising=True):
    """pwl points of a linear edge from `start` that then holds its level, with a corner every
    BIAS_GRID through the edge and corners spaced by a growing step for BIAS_GRID_SPAN after it."""
    first, last = (low, high) if rising else (high, low)
    ramp = int(round(BIAS_EDGE / BIAS_GRID))
    points = [(start + k * BIAS_GRID, first + (last - first) * k / ramp) for k in range(ramp + 1)]
    end = start + BIAS_EDGE
    spacing = BIAS_GRID
    after = end
    while after + spacing < end + BIAS_GRID_SPAN:
        after += spacing
        points.append((after, last))
        spacing *= BIAS_GRID_GROWTH
    pairs = [f"{time:.7e} {level:.5f}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


def measure_bias(corner, code, temperature=None):
    """Coarse current after en rises, with bias_fast set for 80 reference cycles and without it."""
    temperature = corner.temperature if temperature is None else temperature
    name = f"bias_{temperature:g}"
    lines = [deck_head(corner, f"bias settling, {temperature:g} C", temperature)]
    release = BIAS_EN + BIAS_FAST
    vdd = corner.vdd
    lines.append(f"""ven en 0 pwl 0 0 {held_edge(BIAS_EN, 0, vdd)}
vfast fast 0 pwl 0 0 {held_edge(BIAS_EN, 0, vdd)}
+ {held_edge(release, 0, vdd, rising=False)}
""")
    saved = []
    for kind, fast in (("fast", "fast"), ("slow", "0")):
        lines.append(f"""xbias_{kind} en {fast} vbp_{kind} vbn_{kind} vdd 0 bias
xcdac_{kind} {bit_nodes(code)} vbp_{kind} coarse_{kind} tail_{kind} vdd 0 cdac
vcoarse_{kind} coarse_{kind} ictl_{kind} 0
xring_{kind} ictl_{kind} 0 ra_{kind} rb_{kind} rc_{kind} vdd 0 ring
ndump_{kind} tail_{kind} tail_{kind} 0 0 nmos_slvt l=20n nfin=8
""")
        saved.append(f"i(vcoarse_{kind})")
    lines.append(".options method=trap\n")
    for step in BIAS_STEPS:
        run = name if step == BIAS_STEPS[0] else f"{name}_{step * 1e9:g}ns"
        control = [CONTROL_HEAD, f"tran 1n {BIAS_STOP:.3e} 0 {step:.1e}\n", f"wrdata {run}.data {' '.join(saved)}\n",
                   CONTROL_TAIL]
        try:
            corner.run(run, "".join(lines) + "".join(control))
            break
        except OperatingPointError:
            raise
        except FitError:
            if step == BIAS_STEPS[-1]:
                raise
            corner.fallbacks.append(run)
    time, columns = measure.read_wrdata(corner.folder / f"{run}.data", saved)
    result = {}
    # Both copies are scaled by the settled current of the fast one, which the slow one may not
    # have reached by the end of the run.
    final = measure.mean_value(time, columns["i(vcoarse_fast)"], BIAS_STOP - 0.2e-6, BIAS_STOP)
    for kind in ("fast", "slow"):
        level = columns[f"i(vcoarse_{kind})"] / final
        result[kind] = rise_time_constant(time, level, BIAS_EN)
        result[f"{kind}_at_release"] = float(np.interp(release, time, level))
        result[f"{kind}_at_2us"] = float(np.interp(release + 2e-6, time, level))
    return result


# Port duty against the dcc code

DUTY_CODES = (0, 32, 63)
DUTY_STOP = 3e-9
DUTY_FROM = 1.2e-9


def measure_duty(corner, current):
    """Port duty through dcc and driver into 150 fF, with the ring fed at one current."""
    lines = [deck_head(corner, "port duty against the dcc code", corner.temperature)]
    lines.append("vrun run 0 pwl 0 0 20p 0 50p {vdd}\n")
    saved = []
    for code in DUTY_CODES:
        lines.append(f"""iring{code} vdd ictl{code} {current:.6e}
xring{code} ictl{code} run out1_{code} out2_{code} out3_{code} vdd 0 ring
xtspc{code} out1_{code} half{code} vdd 0 tspc2
xdcc{code} out2_{code} {bit_nodes(code)} trim{code} vdd 0 dcc
xdriver{code} trim{code} port{code} vdd 0 driver
cport{code} port{code} 0 150f
""")
        saved.append(f"v(port{code})")
    lines.append(".options method=trap\n")
    control = [CONTROL_HEAD, f"tran 1p {DUTY_STOP:.3e} 0 1p uic\n", f"wrdata duty.data {' '.join(saved)}\n", CONTROL_TAIL]
    corner.run("duty", "".join(lines) + "".join(control))
    time, columns = measure.read_wrdata(corner.folder / "duty.data", saved)
    duties = []
    for column in saved:
        rising = measure.edge_times(time, columns[column], corner.vdd / 2, start=DUTY_FROM)
        falling = measure.edge_times(time, columns[column], corner.vdd / 2, rising=False, start=rising[0])
        duties.append(measure.duty_cycle(rising, falling).mean_pct)
    return np.array(duties)


# Duty detector as drawn

# dutydet's comparator trim in % of duty a code at code 32, typed from bench dutydet at typical
# (0.39 mV, 0.056 %; 0.071 % at ss and 0.053 % at ff). It must follow the cell.
DUTY_TRIM_STEP = 0.056
DUTY_AVERAGE = ("Ra1", "Ca1", "Ra2", "Ca2")
SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
                "t": 1e12}


def spice_number(text):
    """A SPICE number such as 25k, 150f or 1.5e-16, with any unit letters after the scale."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise FitError(f"'{text}' is not a number")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def header_params(header):
    """The numeric .param values of a signoff header."""
    params = {}
    for line in Path(header).read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip(), re.I)
        if match:
            try:
                params[match.group(1).lower()] = spice_number(match.group(2))
            except FitError:
                pass
    return params


def device_value(text, params):
    """A device value written as a number or as {number*name*...}, with names from the header."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        value = 1.0
        for factor in text[1:-1].split("*"):
            factor = factor.strip().lower()
            if re.fullmatch(r"[a-z_]\w*", factor):
                if factor not in params:
                    raise FitError(f"the header gives no {factor} for {text}")
                value *= params[factor]
            else:
                value *= spice_number(factor)
        return value
    return spice_number(text)


def dutydet_average(netlist, header):
    """dutydet's two RC sections (Ra1, Ca1, Ra2, Ca2) as drawn, in ohms and farads at the header's
    rscale and cscale."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == "dutydet":
            inside = True
        elif inside and fields[:1] and fields[0].lower() == ".ends":
            break
        elif inside:
            lines.append(fields)
    if not inside:
        raise FitError(f"{netlist} holds no dutydet")
    params = header_params(header)
    values = {}
    for name in DUTY_AVERAGE:
        found = [fields for fields in lines if fields and fields[0].lower() == name.lower()]
        if len(found) != 1 or len(found[0]) != 4:
            raise FitError(f"dutydet in {netlist} has {len(found)} devices {name} of the form '{name} a b value'")
        values[name] = device_value(found[0][3], params)
        if values[name] <= 0:
            raise FitError(f"dutydet's {name} is {values[name]:g}")
    return values


# Whole fit at one corner

LABELS = {-40.0: "m40", 25.0: "25", 125.0: "125"}
RING_POINTS = 6
TEMPERATURE_STEP = 21
TEMPERATURE_LAST = CODES - 1
TARGETS = {24: 6.0e9, 28: 7.0e9, 32: 8.0e9}


@dataclass
class Fits:
    params: dict
    figures: dict
    notes: list


def share_for_level(high, low, ratio, level):
    """Mixer share d at which the fitted filter settles at `level`."""
    return ratio * (level - low) / ((high - level) + ratio * (level - low))


def code_frequency(coefficients, coarse, tail, share):
    return ring_frequency(coefficients, coarse + share * tail)


def nearest_code(frequencies, target):
    """Code whose band centre is closest to the target frequency."""
    return int(np.argmin(np.abs(np.asarray(frequencies) - target)))


def measure_and_fit(corner, say=print):
    """Measure every block at -40, 25 and 125 C at the corner and fit the loop model's parameters."""
    params = {"vdd": corner.vdd, "vco_phase0": 0.125, "vco_sharp": 20, "duty_offset": 0.0}
    figures = {}
    notes = []

    # Detector curve, filter and replica poles
    detector = {}
    for temperature in TEMPERATURES:
        levels, replica, pole, replica_pole, pole_delay = measure_detector(corner, temperature, 0.08, 0.088e9)
        shares = np.array([xnor_share(delay) for delay in DETECTOR_DELAYS])
        high, low, ratio = fit_levels(shares, levels)
        error = np.abs(filter_level(high, low, ratio, shares) - levels).max()
        timed = xnor_share(pole_delay)
        up = 2 * math.pi * pole / (timed + (1 - timed) * ratio)
        replica_up = 2 * math.pi * replica_pole / (0.5 + 0.5 * ratio)
        label = LABELS[temperature]
        params |= {f"filter_high_{label}": high, f"filter_low_{label}": low,
                   f"filter_up_{label}": up, f"filter_down_{label}": up * ratio,
                   f"replica_high_{label}": high, f"replica_low_{label}": low,
                   f"replica_up_{label}": replica_up, f"replica_down_{label}": replica_up * ratio}
        detector[temperature] = (high, low, ratio, replica)
        figures[f"filter_pole_mhz_{label}"] = pole / 1e6
        figures[f"filter_pole_delay_ps_{label}"] = pole_delay * 1e12
        figures[f"replica_pole_mhz_{label}"] = replica_pole / 1e6
        figures[f"vrep_mv_{label}"] = replica * 1e3
        figures[f"filter_fit_error_mv_{label}"] = error * 1e3
        for delay, level in zip(DETECTOR_DELAYS, levels):
            figures[f"vfilt_mv_{label}_{delay * 1e12:.0f}ps"] = level * 1e3
    # The model's replica settles at the main curve's d = 0.5 level plus this offset. One offset
    # serves every temperature, so the temperature shift of the difference is carried by the fine
    # amplifier's centre below.
    offsets = [detector[t][3] - filter_level(*detector[t][:3], 0.5) for t in TEMPERATURES]
    params["filter_offset"] = 0.0
    params["replica_offset"] = offsets[1]

    # Coarse and tail currents at every code at the corner's temperature, and at every 21st code at
    # the other two, because the temperature dependence is one common ratio and each code costs an
    # operating point (see the failure note on the cdac operating points).
    key = corner_key(corner)
    coarse, tail, replica_share = {}, {}, {}
    for temperature in TEMPERATURES:
        step, last = (1, CODES - 1) if temperature == key else (TEMPERATURE_STEP, TEMPERATURE_LAST)
        coarse[temperature], tail[temperature], replica_share[temperature] = measure_currents(
            corner, temperature, detector[temperature][3], step, last)
    sampled = np.arange(0, TEMPERATURE_LAST + 1, TEMPERATURE_STEP)
    for kind, table in (("coarse", coarse), ("tail", tail)):
        rows = [table[t] if t != key else table[t][sampled] for t in TEMPERATURES]
        ratios, error = corner_ratios(rows, TEMPERATURES.index(key))
        # The model holds the 25 C table and the ratios to it at -40 and 125 C.
        params[f"{kind}_m40"] = ratios[0] / ratios[1]
        params[f"{kind}_125"] = ratios[2] / ratios[1]
        for code in range(CODES):
            params[f"{kind}_{code}"] = table[key][code] * ratios[1]
        figures[f"{kind}_temperature_fit_error_pct"] = 100 * error
    figures["coarse_0_ua"] = coarse[key][0] * 1e6
    figures["coarse_63_ua"] = coarse[key][63] * 1e6
    figures["tail_over_coarse_0"] = tail[key][0] / coarse[key][0]
    figures["tail_over_coarse_63"] = tail[key][63] / coarse[key][63]
    # Every code at every temperature, as the model sees them
    for temperature in TEMPERATURES:
        label = LABELS[temperature]
        scale = {kind: lagrange((params[f"{kind}_m40"], 1.0, params[f"{kind}_125"]), temperature)
                 for kind in ("coarse", "tail")}
        coarse[temperature] = np.array([params[f"coarse_{code}"] for code in range(CODES)]) * scale["coarse"]
        tail[temperature] = np.array([params[f"tail_{code}"] for code in range(CODES)]) * scale["tail"]

    # Ring against input current, and direct checks at three codes
    lowest = 0.85 * min(coarse[t].min() for t in TEMPERATURES)
    highest = 1.15 * max((coarse[t] + tail[t]).max() for t in TEMPERATURES)
    currents = np.geomspace(lowest, highest, RING_POINTS)
    params["ring_imin"], params["ring_imax"] = lowest, highest
    check_codes = (32,)
    ring = {}
    worst_check = 0.0
    for temperature in TEMPERATURES:
        codes_here = check_codes if temperature == corner_key(corner) else ()
        frequencies, checked = measure_ring(corner, temperature, currents, codes_here, detector[temperature][3])
        coefficients = fit_ring(currents, frequencies)
        ring[temperature] = coefficients
        label = LABELS[temperature]
        for k in range(4):
            params[f"ring_{label}_{k}"] = coefficients[k]
        fit_error = np.abs(ring_frequency(coefficients, currents) / frequencies - 1).max()
        figures[f"ring_fit_error_pct_{label}"] = 100 * fit_error
        for code, measured in zip(codes_here, checked):
            model = code_frequency(coefficients, coarse[temperature][code], tail[temperature][code],
                                   replica_share[key][code])
            error = 100 * (model / measured - 1)
            figures[f"check_code{code}_ghz_{label}"] = measured / 1e9
            figures[f"check_code{code}_error_pct_{label}"] = error
            worst_check = max(worst_check, abs(error))
    figures["check_worst_error_pct"] = worst_check

    # Band centres and steps
    for temperature in TEMPERATURES:
        label = LABELS[temperature]
        centres = code_frequency(ring[temperature], coarse[temperature], tail[temperature], 0.5)
        figures[f"centre_code0_ghz_{label}"] = centres[0] / 1e9
        figures[f"centre_code63_ghz_{label}"] = centres[63] / 1e9
        figures[f"largest_step_pct_{label}"] = 100 * np.max(centres[1:] / centres[:-1] - 1)
        figures[f"smallest_step_pct_{label}"] = 100 * np.min(centres[1:] / centres[:-1] - 1)

    # Fine share against vrep - vfilt at the codes of the three ratios
    centres_now = code_frequency(ring[corner_key(corner)], coarse[corner_key(corner)], tail[corner_key(corner)], 0.5)
    band_codes = {ratio: nearest_code(centres_now, target) for ratio, target in TARGETS.items()}
    for ratio, code in band_codes.items():
        figures[f"band_code_{ratio}"] = code
    share_fit, ratio_fits = {}, {}
    for temperature in TEMPERATURES:
        # At -40 C this deck finds its operating point or not depending on vrep to a few microvolts,
        # with the bias in and with vbp held alike, but never failed both ways (see the failure note
        # on the fit CPU time).
        differences, shares = measure_share(corner, temperature, sorted(set(band_codes.values())),
                                            detector[temperature][3], corner.bias_levels[temperature])
        fitted = {code: fit_share(differences, share) for code, share in zip(sorted(set(band_codes.values())), shares)}
        ratio_fits[temperature] = fitted
        centre, width, low, high, error = fitted[band_codes[32]]
        label = LABELS[temperature]
        params[f"fine_low_{label}"] = low
        params[f"fine_high_{label}"] = high
        # The centre also carries the replica's own offset at this temperature, against the one
        # offset that the model's replica filter holds.
        params[f"fine_centre_{label}"] = centre - (offsets[TEMPERATURES.index(temperature)] - offsets[1])
        params[f"fine_width_{label}"] = width
        figures[f"share_fit_error_{label}"] = error
        share_fit[temperature] = (centre, width, low, high)

    # Gain, alpha and bandwidth at the window centre and edges, 8 GHz code
    for temperature in TEMPERATURES:
        label = LABELS[temperature]
        high, low, ratio, replica = detector[temperature]
        centre, width, share_low, share_high = share_fit[temperature]
        code = band_codes[32]
        for name, share in (("lo", WINDOW[0]), ("mid", 0.5), ("hi", WINDOW[1])):
            level = replica - share_difference(share, centre, width, share_low, share_high)
            d = share_for_level(high, low, ratio, level)
            gain = share_slope(share, width, share_low, share_high) * filter_slope(high, low, ratio, d)
            step = 1e-3
            f_plus = code_frequency(ring[temperature], coarse[temperature][code], tail[temperature][code], share + step)
            f_minus = code_frequency(ring[temperature], coarse[temperature][code], tail[temperature][code], share - step)
            f_here = code_frequency(ring[temperature], coarse[temperature][code], tail[temperature][code], share)
            alpha_local = (f_plus - f_minus) / (2 * step) / f_here
            figures[f"g_{name}_{label}"] = gain
            figures[f"bandwidth_mhz_{name}_{label}"] = bandwidth(alpha_local, gain) / 1e6
            figures[f"lock_delay_ns_{name}_{label}"] = delay_for_share(d) * 1e9
        for ratio_value, code_here in band_codes.items():
            f0 = code_frequency(ring[temperature], coarse[temperature][code_here], tail[temperature][code_here], 0.0)
            f1 = code_frequency(ring[temperature], coarse[temperature][code_here], tail[temperature][code_here], 1.0)
            fm = code_frequency(ring[temperature], coarse[temperature][code_here], tail[temperature][code_here], 0.5)
            figures[f"alpha_{ratio_value}_{label}"] = (f1 - f0) / fm

    # Fine amplifier pole at each temperature, the model's at the corner temperature
    fine_poles = {}
    for temperature in TEMPERATURES:
        fine_poles[temperature] = measure_amplifier_pole(corner, detector[temperature][3], band_codes[32],
                                                         temperature, corner.bias_levels[temperature])
        figures[f"fineamp_pole_mhz_{LABELS[temperature]}"] = fine_poles[temperature] / 1e6
    params["fine_pole"] = fine_poles[corner_key(corner)]
    figures["fineamp_pole_mhz"] = params["fine_pole"] / 1e6

    # Phase margin at each window position, the worst of the three ratio codes
    worst = None
    for temperature in TEMPERATURES:
        label = LABELS[temperature]
        for share in WINDOW_POSITIONS:
            position = f"x{round(share * 100):03d}"
            least = None
            for ratio_value, code_here in band_codes.items():
                found = loop_margin(detector[temperature], ratio_fits[temperature][code_here][:4],
                                    ring[temperature], coarse[temperature][code_here], tail[temperature][code_here],
                                    params[f"filter_up_{label}"], fine_poles[temperature], share)
                if least is None or found["margin"] < least[0]["margin"]:
                    least = (found, ratio_value)
            found, ratio_value = least
            figures[f"phase_margin_deg_{label}_{position}"] = found["margin"]
            figures[f"fc_mhz_{label}_{position}"] = found["bandwidth"] / 1e6
            figures[f"alpha_g_{label}_{position}"] = found["alpha"] * found["gain"]
            figures[f"filter_pole_mhz_{label}_{position}"] = found["filter_pole"] / 1e6
            figures[f"phase_margin_ratio_{label}_{position}"] = ratio_value
            if worst is None or found["margin"] < worst[0]:
                worst = (found["margin"], ratio_value, temperature, share)
    figures["phase_margin_min_deg"] = worst[0]
    figures["phase_margin_min_ratio"] = worst[1]
    figures["phase_margin_min_temp"] = worst[2]
    figures["phase_margin_min_x"] = worst[3]

    # Bias settling and port duty at the corner temperature
    # ngspice finds no operating point with en low for the cdac at ff, -40 C (see the failure note
    # on the cdac nearly off), so there the settling comes from a run at 25 C and says so.
    try:
        bias = measure_bias(corner, band_codes[32])
        figures["bias_settling_temp"] = corner.temperature
    except FitError as error:
        if corner.temperature >= 25.0:
            raise
        say(f"bias settling at {corner.temperature:g} C failed ({error}); measured at 25 C instead")
        notes.append(f"bias settling measured at 25 C, because the run at {corner.temperature:g} C "
                     "found no operating point with en low")
        bias = measure_bias(corner, band_codes[32], 25.0)
        figures["bias_settling_temp"] = 25.0
    params["bias_tau_fast"] = bias["fast"]
    params["bias_tau_slow"] = bias["slow"]
    figures["bias_tau_fast_ns"] = bias["fast"] * 1e9
    figures["bias_tau_slow_ns"] = bias["slow"] * 1e9
    figures["bias_level_at_release_fast"] = bias["fast_at_release"]
    figures["bias_level_at_release_slow"] = bias["slow_at_release"]
    key = corner_key(corner)
    current = coarse[key][band_codes[32]] + 0.5 * tail[key][band_codes[32]]
    duties = measure_duty(corner, current)
    params["duty_open"] = duties[1]
    params["duty_step"] = (duties[2] - duties[0]) / 63
    for code, duty in zip(DUTY_CODES, duties):
        figures[f"port_duty_pct_dcc{code}"] = duty
    for name, value in dutydet_average(corner.netlist, corner.header).items():
        params[f"duty_{name.lower()}"] = value
    params["duty_trim_step"] = DUTY_TRIM_STEP
    notes.append("duty_ra1 to duty_ca2 are dutydet's Ra1, Ca1, Ra2 and Ca2 as drawn at the corner's rscale and "
                 "cscale, not a measurement")
    notes.append(f"duty_trim_step is {DUTY_TRIM_STEP} % of duty a code, typed from bench dutydet at typical")
    figures["fit_cpu_s"] = corner.cpu
    return Fits(params, figures, notes)


WINDOW_POSITIONS = (WINDOW[0], 0.5, WINDOW[1])


def loop_margin(detector, share_fit, ring, coarse, tail, up, fine_pole, share):
    """Gain, alpha, bandwidth, filter pole and phase margin of the fitted loop at fine share x, from
    the filter fit (high, low, ratio, replica level), the share fit (centre, width, low, high), the
    ring fit and one code's coarse and tail currents."""
    high, low, ratio, replica = detector
    centre, width, share_low, share_high = share_fit
    if not share_low < share < share_high:
        raise FitError(f"the share {share:g} lies outside the fine range {share_low:.3f} to {share_high:.3f}")
    level = replica - share_difference(share, centre, width, share_low, share_high)
    d = share_for_level(high, low, ratio, level)
    gain = share_slope(share, width, share_low, share_high) * filter_slope(high, low, ratio, d)
    step = 1e-3
    f_plus, f_minus, f_here = (code_frequency(ring, coarse, tail, x) for x in (share + step, share - step, share))
    alpha = (f_plus - f_minus) / (2 * step) / f_here
    loop = bandwidth(alpha, gain)
    pole = filter_pole(up, ratio, d)
    return {"gain": gain, "alpha": alpha, "bandwidth": loop, "filter_pole": pole, "share_d": d,
            "margin": phase_margin(loop, (pole, fine_pole))}


def corner_key(corner):
    """The fitted temperature nearest the corner's own."""
    return min(TEMPERATURES, key=lambda t: abs(t - corner.temperature))


def delay_for_share(share, ref_duty=REF_DUTY):
    """Reference-to-feedback delay, between 0 and half a period, at which the XNOR share is `share`."""
    delays = np.linspace(0, REF_PERIOD / 2, 401)
    shares = np.array([xnor_share(delay, ref_duty) for delay in delays])
    order = np.argsort(shares)
    return float(np.interp(share, shares[order], delays[order]))


def write_params(path, fits, title):
    """The fitted parameters as a .param file for the model deck."""
    lines = [f"* {title}"]
    lines += [f"* {note}" for note in fits.notes]
    for name, value in fits.params.items():
        lines.append(f".param {name}={value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# Figures of the model runs

def code_of(columns, vdd):
    """Coarse code at each sample from the six code-bit voltages."""
    bits = [columns[f"v(code{bit})"] > vdd / 2 for bit in range(6)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def first_rise(time, signal, level, start=0.0):
    above = np.nonzero((signal > level) & (time >= start))[0]
    return float(time[above[0]]) if above.size else math.nan


def lock_time(time, columns, vdd):
    """Time from en rising to lock rising, in seconds, or NaN when lock never comes."""
    enabled = first_rise(time, columns["v(en)"], vdd / 2)
    if math.isnan(enabled):
        raise FitError("the controller never raised en")
    return first_rise(time, columns["v(lock)"], vdd / 2, enabled) - enabled


def slips(time, phase, start, stop, settle=1e-6):
    """Reference cycles in which the unwrapped reference-to-feedback phase (in reference periods) lies
    more than half a period from its lock point, the mean over the microsecond before `start`."""
    before = (time >= start - settle) & (time < start)
    if np.count_nonzero(before) < 2:
        raise FitError("no phase samples before the ramp to set the lock point")
    point = float(np.mean(phase[before]))
    cycles = np.arange(start, stop, REF_PERIOD)
    sampled = np.interp(cycles, time, phase)
    return int(np.count_nonzero(np.abs(sampled - point) > 0.5)), point


def step_periods(time, code, fout, start, stop, gap=1e-9, hold=3):
    """Change of the output period at each code change: fout `gap` before the old code ends and
    `gap` after the new one starts. A code that holds for fewer than `hold` samples is taken as the
    bits changing one after another, not as a band of its own."""
    time = np.asarray(time, dtype=float)
    code = np.asarray(code)
    edges = np.nonzero(code[1:] != code[:-1])[0] + 1
    bounds = np.concatenate(([0], edges, [code.size]))
    runs = [(bounds[k], bounds[k + 1]) for k in range(bounds.size - 1) if bounds[k + 1] - bounds[k] >= hold]
    steps = []
    for (first, last), (following, _) in zip(runs[:-1], runs[1:]):
        if code[first] == code[following] or not start <= time[following] <= stop:
            continue
        before = np.interp(time[last - 1] - gap, time, fout)
        after = np.interp(time[following] + gap, time, fout)
        steps.append((float(time[following]), int(code[first]), int(code[following]),
                      abs(1 / before - 1 / after) * 1e3))
    return steps


def model_frequency(params, code, share, temperature):
    """Ring frequency of the model at a code, fine share and die temperature, with the bias settled,
    as lecuro_vco computes it from the fitted parameters."""
    try:
        weights = [lagrange(row, temperature) for row in ((1, 0, 0), (0, 1, 0), (0, 0, 1))]
        coarse = params[f"coarse_{code}"] * lagrange((params["coarse_m40"], 1.0, params["coarse_125"]), temperature)
        tail = params[f"tail_{code}"] * lagrange((params["tail_m40"], 1.0, params["tail_125"]), temperature)
        current = coarse + share * tail
        u = math.log(min(max(current, params["ring_imin"]), params["ring_imax"]) / RING_UNIT)
        log_frequency = sum(weight * np.polyval([params[f"ring_{label}_{k}"] for k in (3, 2, 1, 0)], u)
                            for weight, label in zip(weights, ("m40", "25", "125")))
        return math.exp(log_frequency) * min(max(current, 0.0) / params["ring_imin"], 1.0)
    except KeyError as missing:
        raise FitError(f"the fits give no {missing.args[0]}") from None


def window_edge_steps(params, codes, temperatures, window=WINDOW):
    """Largest change of the output period, in seconds, when the code steps from any of `codes` to
    its neighbour at the window edge that calls for that step: up at the upper edge, down at the
    lower one. Returns the change and the step (from code, to code, temperature) that gives it."""
    worst = (0.0, None)
    for code in codes:
        for temperature in temperatures:
            for target, share in ((code + 1, window[1]), (code - 1, window[0])):
                if not 0 <= target < CODES:
                    continue
                change = abs(1 / model_frequency(params, code, share, temperature)
                             - 1 / model_frequency(params, target, share, temperature))
                if change > worst[0]:
                    worst = (change, (code, target, temperature))
    if worst[1] is None:
        raise FitError("no code with a neighbour to step to")
    return worst
