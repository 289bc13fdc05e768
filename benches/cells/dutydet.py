#!/usr/bin/env python3
"""Duty detector offset: the trim found in zero mode and the port duty at which duty_hi flips in each chop phase, over 12 mismatch seeds."""

import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from lecuro import measure, mismatch  # noqa: E402

VDD = float(os.environ["SIGNOFF_VDD"])
FOLDER = Path(os.environ["SIGNOFF_DIR"])

# Port clock, through the driver into the port load
PERIOD = 125e-12
SOURCE_EDGE = 15e-12
SOURCE_DELAY = 10e-12
SOURCE_RESISTANCE = 200
PORT_LOAD = 150e-15

# Reference and the one decision that each run reads. The first ref edge is placed so the
# comparator samples near a port clock edge, where any 8 GHz ripple on the average is largest.
REF_PERIOD = 4e-9
REF_EDGE = 40e-12
REF_DUTY = 0.45
REF_DELAY = 0.755e-9
SAMPLE = REF_DELAY + REF_EDGE / 2
STOP = SAMPLE + 0.3e-9
STEP = 2e-12
AVERAGED_CYCLES = 4

# A zero-mode decision compares vm with itself, so it needs no settled average and reads the
# first ref edge
ZERO_REF_DELAY = 0.2e-9

# Search
TRIM_MIDDLE = 32
STEP_CODES = (24, 40)
BRACKET_PCT = 2.0
WIDER_BRACKET_PCT = 6.0
TRIMMED_BRACKET_PCT = 0.16
MIRROR_BRACKET_PCT = 0.3
RESOLUTION_PCT = 0.06
SLIDES = 3
STEP_GUESS_PCT = 0.05
START_TOLERANCE = 0.2e-3
START_TRIES = 8
HOLD_TOLERANCE_PCT = 0.1
HOLD_TRIES = 6

# Both sections of the clock's average start on their periodic trajectories, and each run
# reads the first decision after that start
AVERAGES = ("va_mid", "va")

RETRIES = []

TRIM_BITS = 6
PORTS = ["clk", "ref", "chop", "zero"] + [f"trim{bit}" for bit in reversed(range(TRIM_BITS))] + ["duty_hi", "vdd_det", "0"]


class BenchError(RuntimeError):
    """A run or a search that can't give a figure."""


@dataclass
class Point:
    source_pct: float
    duty_pct: float
    clk_mean: float
    decision: int
    start_errors: dict


def trim_sources(trim):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{vdd*{(trim >> bit) & 1}}}" for bit in range(TRIM_BITS))


def timing(short):
    """First ref edge and end of a run."""
    ref_delay = ZERO_REF_DELAY if short else REF_DELAY
    return ref_delay, ref_delay + REF_EDGE / 2 + (STOP - SAMPLE)


def deck(cells, chop, zero, short, trim, source_pct, start_levels, step, latch, options):
    width = source_pct / 100 * PERIOD - SOURCE_EDGE
    ref_width = REF_DUTY * REF_PERIOD - REF_EDGE
    ref_delay, stop = timing(short)
    ic_lines = " ".join(f"v(xdet.{node})={start_levels[node]:.7f}" for node in AVERAGES)
    port = f"""vclk clk_src 0 pulse(0 {{vdd}} {SOURCE_DELAY} {SOURCE_EDGE} {SOURCE_EDGE} {width} {PERIOD})
rclk clk_src clk_in {SOURCE_RESISTANCE}
xdrv clk_in clk vdd_drv 0 driver"""
    if short:
        # Zero mode leaves va off the comparator, so the port can be held at its mean level,
        # which saves the small steps of its edges
        port = f"vclk clk 0 {start_levels['va']:.7f}"
    return f"""* dutydet offset point
.include {os.environ['SIGNOFF_HEADER']}
.include {cells}

vdrv vdd_drv 0 {{vdd}}
vdet vdd_det 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}

{port}
cport clk 0 {PORT_LOAD}

vref ref_src 0 pulse(0 {{vdd}} {ref_delay} {REF_EDGE} {REF_EDGE} {ref_width} {REF_PERIOD})
rref ref_src ref 200
vchop chop 0 {{vdd*{chop}}}
vzero zero 0 {{vdd*{zero}}}

{trim_sources(trim)}
xdet {' '.join(PORTS)} dutydet

* logic input on duty_hi
nload_p duty_hi_b duty_hi vdd_logic vdd_logic pmos_lvt l=20n nfin=1
nload_n duty_hi_b duty_hi 0 0 nmos_lvt l=20n nfin=1

* The averages start on their periodic trajectories, because settling from anywhere else
* would cost hundreds of port cycles a point.
.ic {ic_lines} v(xdet.vm_mid)={{vdd/2}} v(xdet.vm)={{vdd/2}}

* An operating point with the output latch at its balance point can fail the transient where
* it resolves, and a latch hint can fail the operating point itself at ff, -40 C, so the hint
* is only a retry. The first decision sets the latch anyway.
{latch} v(xdet.q)=0 v(xdet.qb)={{vdd}}
.options method=trap{options}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop}
wrdata point.txt v(clk) v(xdet.va_mid) v(xdet.va) v(xdet.vm) v(duty_hi)
.endc
.end
"""


def simulate(cells, chop, zero, trim, source_pct, start_levels, tag, short=False):
    # The transient's operating point can fail on a deck that differs from a good one by
    # microvolts, so it is retried first with the latch held as an initial condition. A rare
    # step failure just after the decision is retried at a quarter of the step, and the last
    # attempts go straight to gmin stepping.
    attempts = ((STEP, "*", ""), (STEP, ".ic", ""), (STEP / 4, "*", ""), (STEP / 4, "*", " noopiter"),
                (STEP / 4, ".nodeset", " noopiter"))
    for step, latch, options in attempts:
        path = FOLDER / f"{tag}.sp"
        path.write_text(deck(cells, chop, zero, short, trim, source_pct, start_levels, step, latch, options))
        waveform = FOLDER / "point.txt"
        waveform.unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=FOLDER, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (FOLDER / f"{tag}.log").write_text(log)
        if "timestep too small" not in log.lower():
            break
        RETRIES.append(tag)
    if result.returncode != 0:
        raise BenchError(f"{tag}: ngspice exited with {result.returncode}")
    for sign in ("timestep too small", "doanalyses", "simulation interrupted", "aborted"):
        if sign in log.lower():
            raise BenchError(f"{tag}: ngspice log says '{sign}'")

    names = ["v(clk)", "v(xdet.vm)", "v(duty_hi)"] + [f"v(xdet.{node})" for node in AVERAGES]
    time, columns = measure.read_wrdata(waveform, names)
    _, stop = timing(short)
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{tag}: the run stopped at {time[-1]:g} s of {stop:g} s")
    return time, columns


def decision(level, tag):
    if level > 0.8 * VDD:
        return 1
    if level < 0.2 * VDD:
        return 0
    raise BenchError(f"{tag}: duty_hi is at {level:.3f} V {STOP - SAMPLE:g} s after the sample")


def zero_trim(cells, seed, calibration, source_pct):
    """Trim code by successive approximation in zero mode, as the controller finds it."""
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        code |= 1 << bit
        tag = f"{seed}_zero_{bit}"
        start_levels = calibration.start_levels(source_pct)
        if bit == TRIM_BITS - 1:
            # The first decision runs the port too, so that the flip searches start from this
            # seed's own driver shift and average levels
            point = run_point(cells, 0, code, source_pct, start_levels, tag, zero=1)
            calibration.add(point, start_levels)
            reading = point.decision
        else:
            _, wave = simulate(cells, 0, 1, code, source_pct, start_levels, tag, short=True)
            reading = decision(wave["v(duty_hi)"][-1], tag)
        # A comparator that still reads high can take a higher code
        if not reading:
            code &= ~(1 << bit)
    return code


def run_point(cells, chop, trim, source_pct, start_levels, tag, zero=0):
    """One decision at a source duty, and what the port clock and the averages really were."""
    time, wave = simulate(cells, chop, zero, trim, source_pct, start_levels, tag)
    clk = wave["v(clk)"]

    rising = measure.edge_times(time, clk, VDD / 2, rising=True, stop=SAMPLE)
    falling = measure.edge_times(time, clk, VDD / 2, rising=False, stop=SAMPLE)
    if rising.size < AVERAGED_CYCLES + 2:
        raise BenchError(f"{tag}: {rising.size} port clock cycles before the sample")
    rising = rising[-AVERAGED_CYCLES - 1:]
    duty = measure.duty_cycle(rising, falling).mean_pct

    start, stop = rising[0], rising[-1]
    clk_mean = measure.mean_value(time, clk, start, stop)
    errors = {node: measure.mean_value(time, wave[f"v(xdet.{node})"], start, stop) - clk_mean for node in AVERAGES}
    half = measure.mean_value(time, wave["v(xdet.vm)"], start, stop)
    if abs(half - VDD / 2) > 0.2e-3:
        raise BenchError(f"{tag}: the half-supply node sits at {half * 1e3:.3f} mV")

    return Point(source_pct, duty, clk_mean, decision(wave["v(duty_hi)"][-1], tag), errors)


class Calibration:
    """Where the average must start for a source duty, learnt from one seed's runs so far.

    The port duty follows the source duty with a near-fixed shift, and the average's start
    level sits a small, slowly varying amount (edge shape and ripple phase) off the duty
    times the supply. A seed without runs yet borrows the previous seed's figures, because
    the driver's mismatch moves both only a little.
    """

    def __init__(self, previous=None):
        self.samples = {}
        self.previous = previous

    def add(self, point, start_levels):
        excess = [start_levels[node] - point.start_errors[node] - VDD * point.duty_pct / 100 for node in AVERAGES]
        # A rerun at the same source duty replaces the earlier run
        self.samples[round(point.source_pct, 6)] = [point.source_pct, point.duty_pct - point.source_pct] + excess

    def fit(self, source_pct):
        """Port duty shift and the start level excess of each average at a source duty."""
        if not self.samples:
            if self.previous is None:
                return 0.0, [0.0] * len(AVERAGES)
            return self.previous.fit(source_pct)
        # A rerun takes its own last run as it is. Anywhere else, a line through the two
        # nearest runs, because a wider fit would pull a rerun away from its own correction.
        near = np.array(sorted(self.samples.values(), key=lambda sample: abs(sample[0] - source_pct))[:2])
        if len(near) == 1 or abs(near[0, 0] - source_pct) < 1e-6 or abs(near[1, 0] - near[0, 0]) < 1e-6:
            fitted = near[0, 1:]
        else:
            weight = (source_pct - near[0, 0]) / (near[1, 0] - near[0, 0])
            fitted = near[0, 1:] + weight * (near[1, 1:] - near[0, 1:])
        return float(fitted[0]), [float(value) for value in fitted[1:]]

    def shift_pct(self, duty_pct):
        """Port duty less source duty for a port duty. The fit is on the source duty, and the
        driver's duty gain is not one at ss, so this takes a few fixed-point steps."""
        source_pct = duty_pct
        for _ in range(3):
            source_pct = duty_pct - self.fit(source_pct)[0]
        return duty_pct - source_pct

    def start_levels(self, source_pct):
        shift, excess = self.fit(source_pct)
        return {node: VDD * (source_pct + shift) / 100 + excess[index] for index, node in enumerate(AVERAGES)}


class Search:
    """Flip of one seed and chop phase, found by bisection on the source duty."""

    def __init__(self, cells, seed, chop, calibration, trim=TRIM_MIDDLE, label=None):
        self.cells, self.seed, self.chop, self.trim = cells, seed, chop, trim
        self.label = label or f"chop{chop}"
        self.calibration = calibration
        self.points = []
        self.runs = 0

    def point(self, source_pct):
        for attempt in range(START_TRIES):
            start_levels = self.calibration.start_levels(source_pct)
            tag = f"{self.seed}_{self.label}_{len(self.points):02d}_{attempt}"
            point = run_point(self.cells, self.chop, self.trim, source_pct, start_levels, tag)
            self.runs += 1
            self.calibration.add(point, start_levels)
            worst = max(abs(error) for error in point.start_errors.values())
            if worst < START_TOLERANCE:
                self.points.append(point)
                return point
        raise BenchError(
            f"{self.seed} chop {self.chop}: an average started {worst * 1e3:.3f} mV "
            f"off its trajectory after {START_TRIES} tries")

    def trim_flip(self, duty_pct, below):
        """Trim code at which duty_hi flips while the port duty holds, by bisection.

        `below` is duty_hi at codes under the flip: 1 in chop phase 0 and 0 in phase 1,
        because a higher code slows the comparator side that inp drives.
        """
        # Find the source duty that holds the port there. The driver's duty gain is not one
        # where its edges are slow, so this takes a few secant steps.
        self.trim = TRIM_MIDDLE
        source_pct = duty_pct - self.calibration.shift_pct(duty_pct)
        tried = []
        for _ in range(HOLD_TRIES):
            held = self.point(source_pct)
            tried.append((source_pct, held.duty_pct))
            if abs(held.duty_pct - duty_pct) < HOLD_TOLERANCE_PCT:
                break
            if len(tried) == 1:
                source_pct += duty_pct - held.duty_pct
            else:
                (source_0, duty_0), (source_1, duty_1) = tried[-2:]
                source_pct = source_1 + (duty_pct - duty_1) * (source_1 - source_0) / (duty_1 - duty_0)
        else:
            raise BenchError(f"{self.seed}: the port did not hold within {HOLD_TOLERANCE_PCT} % of {duty_pct} %")
        top = 2 ** TRIM_BITS - 1
        low, high = -1, top + 1
        while high - low > 1:
            self.trim = (low + high) // 2
            if self.point(source_pct).decision == below:
                low = self.trim
            else:
                high = self.trim
        if low < 0 or high > top:
            raise BenchError(f"{self.seed} chop {self.chop}: the offset is beyond the trim range of 0 to {top}")
        return 0.5 * (low + high)

    def bracket(self, centre, half_width):
        # Both ends are given as port duty and set through the driver's learnt duty shift
        centre -= self.calibration.shift_pct(centre)
        low = self.point(centre - half_width)
        high = self.point(centre + half_width)
        return low, high

    def flip(self, centre, half_width):
        # One run where the flip is expected, and one a half width away on the side that its
        # decision points to
        source_pct = centre - self.calibration.shift_pct(centre)
        first = self.point(source_pct)
        if first.decision:
            low, high = self.point(source_pct - half_width), first
        else:
            low, high = first, self.point(source_pct + half_width)
        # A bracket that misses slides towards the flip, twice as far each time
        width = half_width
        for _ in range(SLIDES):
            if low.decision != high.decision:
                break
            if low.decision:
                low, high = self.point(low.source_pct - width), low
            else:
                low, high = high, self.point(high.source_pct + width)
            width *= 2
        if not (low.decision == 0 and high.decision == 1):
            low, high = self.bracket(50.0, WIDER_BRACKET_PCT)
        if not (low.decision == 0 and high.decision == 1):
            raise BenchError(
                f"{self.seed} chop {self.chop}: duty_hi reads {low.decision} at {low.duty_pct:.3f} % "
                f"and {high.decision} at {high.duty_pct:.3f} %, so the flip is not bracketed")
        while high.duty_pct - low.duty_pct > RESOLUTION_PCT:
            middle = self.point(0.5 * (low.source_pct + high.source_pct))
            if middle.decision:
                high = middle
            else:
                low = middle
        # How far the port clock's mean voltage sits from its duty times the supply at the flip
        self.shape_pct = 50 * (low.clk_mean + high.clk_mean) / VDD - 0.5 * (low.duty_pct + high.duty_pct)
        return 0.5 * (low.duty_pct + high.duty_pct)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def check_ports(netlist):
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "dutydet":
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                fields += following[1:].split()
            break
    else:
        raise BenchError("the netlist has no subcircuit dutydet")
    expected = ["clk", "ref", "chop", "zero"] + [f"trim{bit}" for bit in reversed(range(TRIM_BITS))] + ["duty_hi", "vdd", "vss"]
    if fields[2:] != expected:
        raise BenchError(f"dutydet has ports '{' '.join(fields[2:])}', this bench drives '{' '.join(expected)}'")


def held_seeds():
    """Seeds whose trim is also found in normal mode with the port held at the untrimmed
    midpoint, to compare with zero mode: DUTYDET_HELD_SEEDS=3 takes the first three."""
    count = int(os.environ.get("DUTYDET_HELD_SEEDS", "0"))
    return list(mismatch.SEEDS)[:count]


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    check_ports(netlist)
    calibration = None
    rows = []
    shapes = []
    held = {}
    runs = 0
    midpoint = 50.0
    step_pct = None

    for seed in mismatch.SEEDS:
        text, _ = mismatch.apply(netlist, seed)
        cells = FOLDER / f"cells_{seed}.spice"
        cells.write_text(text)
        calibration = Calibration(calibration)

        # Zero mode, with the port held where the last seed's loop would have left it
        source_pct = midpoint - calibration.shift_pct(midpoint)
        trim = zero_trim(cells, seed, calibration, source_pct)
        runs += TRIM_BITS

        first = Search(cells, seed, 0, calibration, trim)
        flip_0 = first.flip(midpoint, TRIMMED_BRACKET_PCT)
        # The other phase flips about as far on the other side of the last seed's midpoint
        second = Search(cells, seed, 1, calibration, trim)
        flip_1 = second.flip(2 * midpoint - flip_0, TRIMMED_BRACKET_PCT)
        runs += first.runs + second.runs
        rows.append((seed, flip_0, flip_1, trim))
        shapes += [first.shape_pct, second.shape_pct]

        if step_pct is None:
            # Trim step near the middle code, from chop phase 0 flips a few codes either side
            ends = [Search(cells, seed, 0, calibration, code, label=f"step{code}") for code in STEP_CODES]
            flips = [search.flip(flip_0 + (code - trim) * STEP_GUESS_PCT, TRIMMED_BRACKET_PCT)
                     for search, code in zip(ends, STEP_CODES)]
            step_pct = (flips[1] - flips[0]) / (STEP_CODES[1] - STEP_CODES[0])
            runs += sum(search.runs for search in ends)

        if seed in held_seeds():
            untrimmed = [Search(cells, seed, chop, calibration, label=f"untrimmed{chop}") for chop in (0, 1)]
            middle_0 = untrimmed[0].flip(50.0, BRACKET_PCT)
            middle_1 = untrimmed[1].flip(100.0 - middle_0, abs(middle_0 - 50.0) * 0.5 + MIRROR_BRACKET_PCT)
            untrimmed_midpoint = 0.5 * (middle_0 + middle_1)
            searches = [Search(cells, seed, chop, calibration, label=f"held{chop}") for chop in (0, 1)]
            code_0 = searches[0].trim_flip(untrimmed_midpoint, below=1)
            code_1 = searches[1].trim_flip(untrimmed_midpoint, below=0)
            held[seed] = (middle_0, middle_1, code_0, code_1)
            runs += sum(search.runs for search in untrimmed + searches)

        midpoint = 0.5 * (flip_0 + flip_1)

    print(f"{'seed':8} {'trim':>5} {'chop 0 flip %':>14} {'chop 1 flip %':>14} {'offset mV':>10} {'midpoint %':>11}")
    for seed, flip_0, flip_1, trim in rows:
        offset = (flip_0 - flip_1) / 2 / 100 * VDD * 1e3
        print(f"{seed:8} {trim:5d} {flip_0:14.3f} {flip_1:14.3f} {offset:10.3f} {(flip_0 + flip_1) / 2:11.3f}")

    if held:
        print()
        print("Trim found in normal mode at the untrimmed midpoint, against zero mode")
        print(f"{'seed':8} {'untrimmed 0 %':>14} {'untrimmed 1 %':>14} {'code chop 0':>12} {'code chop 1':>12} {'held code':>10} {'zero code':>10}")
        for seed, (middle_0, middle_1, code_0, code_1) in held.items():
            zero_code = next(row[3] for row in rows if row[0] == seed)
            print(f"{seed:8} {middle_0:14.3f} {middle_1:14.3f} {code_0:12.1f} {code_1:12.1f} "
                  f"{0.5 * (code_0 + code_1):10.2f} {zero_code:10d}")
        print()

    flips = np.array([[flip_0, flip_1] for _, flip_0, flip_1, _ in rows])
    flip_error, _ = measure.worst_distance(flips, 50.0)
    residual = np.abs(flips[:, 0] - flips[:, 1]) / 2
    offset, _ = measure.worst_value(residual / 100 * VDD * 1e3)
    midpoint_error, _ = measure.worst_distance(flips.mean(axis=1), 50.0)
    codes = [row[3] for row in rows]

    print(f"flip_error_max_pct = {flip_error:.4f}")
    print(f"residual_offset_max_pct = {residual.max():.4f}")
    print(f"offset_max_mv = {offset:.4f}")
    print(f"midpoint_error_max_pct = {midpoint_error:.4f}")
    print(f"clock_shape_pct = {np.mean(shapes):.4f}")
    print(f"trim_code_min = {min(codes)}")
    print(f"trim_code_max = {max(codes)}")
    print(f"trim_step_pct = {step_pct:.4f}")
    print(f"trim_step_mv = {step_pct / 100 * VDD * 1e3:.4f}")
    print(f"runs = {runs}")
    print(f"step_retries = {len(RETRIES)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, mismatch.MismatchError) as error:
        print(f"dutydet bench failed: {error}", file=sys.stderr)
        sys.exit(1)
