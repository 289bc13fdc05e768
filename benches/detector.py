#!/usr/bin/env python3
"""Locked phase at both window edges over 12 mismatch seeds at 45 and 55 % reference duty, composed
from three short parts of the chain and corrected by whole-chain runs on the worst seed."""

import argparse
import resource
import sys
import threading
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "cells"))
import gain  # noqa: E402
from lecuro import detector, fit, measure, mismatch  # noqa: E402

PERIOD = fit.REF_PERIOD
EDGE = fit.REF_EDGE
DUTIES = (0.45, 0.55)
SIDES = detector.SIDES
# wincmp's static thresholds, where each seed's scan starts
WINDOW = dict(zip(SIDES, fit.WINDOW))
# Both clocks are low until ref's first edge, so the mixer's output sits high and charges the filter.
# A first edge 1 ns in put 3.4 mV more on vfilt than its settling carried (tt, schematic), so it
# comes as soon as ref's ramp allows.
FIRST_EDGE = 0.1e-9
WORKERS = 2
UNDRAWN = "undrawn"

# Tail and coarse current from PMOS mirrors as in the gain bench, at its middle tail
TAIL = 14e-6

# Level runs: refbuf and the counter's output stage into the mixer and filter, which the fineamp
# loads. The fineamp's outputs go into the input devices of the ring and of wincmp, which hold
# their DC levels, so that a cycle costs half as much as with both cells. The cells without mismatch
# give the shape of the level against delay; each seed adds its own offset from one run at each
# duty near the window centre. The settled level is Aitken's extrapolation of three cycle averages,
# and the replica's from averages REPLICA_SPACING cycles apart in each seed's first run.
# The mixer share folds 0.1 ns inside each end of the half period at 45 % duty, and 0.2 ns at 55 %,
# so the level runs span what lies between.
LEVEL_DELAYS = {0.45: (0.15e-9, 0.47e-9, 0.79e-9, 1.11e-9, 1.43e-9, 1.75e-9),
                0.55: (0.25e-9, 0.57e-9, 0.89e-9, 1.21e-9, 1.53e-9, 1.85e-9)}
CENTRE_DELAY = {0.45: 0.9e-9, 0.55: 1.1e-9}
LEVEL_CYCLES = 5
SEED_CYCLES = 4
REPLICA_CYCLES = {UNDRAWN: 16, "seed": 9}
REPLICA_SPACING = {UNDRAWN: 5, "seed": 3}
REPLICA_START = 0.08
# vfilt - vrep before any run: falling 80 mV a nanosecond, through zero at the window centre
LEVEL_SLOPE = -80e6

# Share sweep: fineamp on its real loads, wincmp held in precharge, vfilt swept about vrep
SWEEP_SPAN = 0.12
SWEEP_STEP = 0.5e-3

# Flip scans: wincmp clocked by ref on the window currents that the seed's fineamp gives at a level
# of vfilt - vrep (from its share sweep), one level a cycle, moved LEVEL_MOVE after each decision.
# With the fineamp itself in the scan a cycle cost 2.4 times as much, with the same decisions (tt,
# two seeds). The levels lie about each edge's static threshold, closest near it, and a scan whose
# bracket is wider than FINE_HALF is followed by one across that bracket (or past its end, where
# every decision fell on one side). ngspice stopped at the first resume after a stop, so the levels
# can't follow the decisions within one run.
LADDER = (0.0, 1.5e-3, 3e-3, 5e-3, 8e-3, 13e-3)
FINE_HALF = 0.8e-3
FINE_POINTS = 5
SCANS = 5
LEVEL_MOVE = 0.6e-9
LEVEL_RAMP = 20e-12
SAMPLE_BEFORE = 50e-12
WARM = 1

# Whole-chain runs: the chain started settled at one delay, the flags read after its last decision.
# Bisection to 10 ps from the composed edge, stepping out 20 ps at first.
CHAIN_CYCLES = 3
READ_AFTER = 1.5e-9
RESOLUTION = 10e-12
FIRST_STEP = 20e-12
REACH = 0.4e-9
SHIFT_BUDGET = 0.06e-9

# Largest step between clock edges. ngspice stops with "timestep too small" at node ref while
# wincmp decides unless ref's pwl keeps corners 4 ps apart for 400 ps after it rises, growing by at
# most about 10 % a corner; elsewhere each gap may triple, which cut a level run's CPU to a third
# with the same cycle averages to 0.3 uV (tt, schematic). A run that stops runs again with ref's
# corners evenly spaced, then with a 10 ps step.
MAX_STEP = 40e-12
SETTLED = 3.0
Way = namedtuple("Way", "growth options step")
# First-order gear at 40 ps is not among the ways. At ff, -40 C it stopped every run that evenly
# spaced corners had stopped (a scan and two whole-chain runs in the CI run of eb4ff1e, one scan
# before), and the 10 ps step ran each of them through.
ATTEMPTS = (Way(1.1, "method=trap", MAX_STEP), Way(1.0, "method=trap", MAX_STEP), Way(1.0, "method=trap", 10e-12))
# A way of running is not tried first again once it has stopped STOPS runs of a kind, and for flip
# scans only once those are also more than STOP_RATIO times the runs it ran through. A scan mostly
# stops in its first or second decision, a few CPU s in, while evenly spaced corners cost 2.5 times
# as much a scan, and the growth of 1.1 read every flag the same wherever it ran through. It stopped
# about half the scans at tt and nearly all at ff, -40 C. A whole-chain run stops later and costs
# only 1.4 times as much with evenly spaced corners, and trying 1.1 on every one cost more than it
# saved at ff (failure note on the detector bench). 1.05 stopped in the first decision of a scan
# that 1.0 ran through.
STOPS = 2
STOP_RATIO = {"search": 2}
# vfilt's start for a run whose operating point failed. At ff, -40 C a level deck found none from one
# start and did from starts 1 mV either side of it (gmin and source stepping, schematic).
NUDGES = (0.0, 1e-3, -1e-3, 2e-3)


# Device groups of make offsets, each drawn alone over the seeds. A group's parts run with its draw,
# and the parts that it can't move come from the cells without mismatch: the level from refbuf, the
# counter's output stage, mixer and filter, the share from the fineamp, the flips from wincmp.
FINEAMP_GROUPS = {
    "fineamp_sources": "20|21|24|25",
    "fineamp_followers": "22|23",
    "fineamp_diodes": "32|33|34",
    "fineamp_mirrors": "26|27|28|29",
    "fineamp_window": "37|38",
}
WINCMP_GROUPS = {"wincmp_mirrors": "1|2|7|8|33|34", "wincmp_latches": "11|12|13|14|37|38|39|40"}


def device_numbers(numbers):
    return f"N?M({numbers})[a-z]?"


def other_devices(groups):
    return f"(?!{device_numbers('|'.join(groups.values()))}$).*"


GROUPS = {
    "mixer": ["mixer/.*"],
    "front": ["refbuf/.*", "counter/.*", "filter/.*"],
    **{name: [f"fineamp/{device_numbers(numbers)}"] for name, numbers in FINEAMP_GROUPS.items()},
    "fineamp_rest": [f"fineamp/{other_devices(FINEAMP_GROUPS)}"],
    **{name: [f"wincmp/{device_numbers(numbers)}"] for name, numbers in WINCMP_GROUPS.items()},
    "wincmp_rest": [f"wincmp/{other_devices(WINCMP_GROUPS)}"],
    "whole": ["mixer/.*", "refbuf/.*", "counter/.*", "filter/.*", "fineamp/.*", "wincmp/.*"],
}
LEVEL_CELLS = ("mixer", "refbuf", "counter", "filter")


class BenchError(RuntimeError):
    """A run or a composition that can't give a figure."""


# Decks

def fb_stage(text):
    """The counter's last two inverters (t to fbd to fb) as a subcircuit of their own, with the
    devices' mismatch draws as the counter carries them."""
    inside, body = False, []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "counter"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0].lower() in "nmc" and len(fields) > 2 and fields[1] in ("fbd", "fb"):
            body.append(line)
    transistors = [line for line in body if line[0].lower() in "nm"]
    gates = sorted((line.split()[1], line.split()[2]) for line in transistors)
    if gates != [("fb", "fbd"), ("fb", "fbd"), ("fbd", "t"), ("fbd", "t")]:
        raise BenchError(f"the counter's output stage is not two inverters from t to fb: {gates}")
    return "\n".join([".subckt detector_fb_stage t fb vdd vss", *body, ".ends detector_fb_stage", ""])


def clock(name, node, first, high, cycles, vdd, growth):
    """A clock behind 200 ohm whose rising edges are centred on first + k PERIOD."""
    starts = [first + k * PERIOD - EDGE / 2 for k in range(cycles + 1)]
    return (f"v{name} {name}src 0 pwl {fit.dense_clock(starts, high, vdd, growth=growth)}\n"
            f"r{name} {name}src {node} {{200*rscale}}\n")


def staircase(levels):
    """pwl points holding levels[j] through the decision at FIRST_EDGE + j PERIOD."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        move = FIRST_EDGE + (index - 1) * PERIOD + LEVEL_MOVE
        points += [(move, levels[index - 1]), (move + LEVEL_RAMP, levels[index])]
    pairs = [f"{time:.6e} {level:.7e}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))


def wincmp_precharged(prefix, vdd):
    """wincmp as it is while ref is low in lock: precharged, neither flag set."""
    levels = {"ref_n": vdd, "clk": 0.0}
    for side in ("hi", "lo"):
        levels |= {f"outa_{side}": vdd, f"outb_{side}": vdd, f"p_{side}": vdd, f"q_{side}": vdd,
                   f"set_{side}": 0.0, f"reset_{side}": 0.0, f"state_{side}": 0.0, f"state_n_{side}": vdd}
    return " ".join(f"v({prefix}{node})={level:g}" for node, level in levels.items())


def head(title, header, cells):
    return f"""* {title}
.include {header}
.include {cells}
.param tail1={TAIL:.4g}
vdd vdd 0 {{vdd}}
vsearch search 0 0
vringen ring_en 0 0
"""


FRONT = """xrefbuf ref a vdd 0 refbuf
xfbstage t fb vdd 0 detector_fb_stage
xmixer a fb x xr vdd 0 mixer
xfilter x xr vfilt vrep vdd 0 filter
* fb's next stage is the controller's input
nfbb_p fbb fb vdd vdd pmos_lvt l=20n nfin=1
nfbb_n fbb fb 0 0 nmos_lvt l=20n nfin=1
"""

FINEAMP = gain.SOURCES.format(n=1, ratio=gain.COARSE_RATIO) + """xfineamp vfilt vrep search itail1 ifine wa wb vdd 0 fineamp
vifine ifine ictl1 0
vwa wa wa_in 0
vwb wb wb_in 0
"""

# The controller's inputs on both flags
FLAG_LOADS = """nhib_p hib fine_hi vdd vdd pmos_lvt l=20n nfin=1
nhib_n hib fine_hi 0 0 nmos_lvt l=20n nfin=1
nlob_p lob fine_lo vdd vdd pmos_lvt l=20n nfin=1
nlob_n lob fine_lo 0 0 nmos_lvt l=20n nfin=1
"""

# The ring stopped (its input diode is the same as when it runs) and wincmp on the window currents
LOADS = """xring ictl1 ring_en out1 out2 out3 vdd 0 ring
xwincmp wa_in wb_in CLOCK fine_hi fine_lo vdd 0 wincmp
""" + FLAG_LOADS

# The input devices of the ring (its stacked 64-fin diode) and of wincmp (4-fin diodes)
INPUT_LOADS = """nring_d1 ictl1 ictl1 ring_mid 0 nmos_slvt l=20n nfin=64
nring_d2 ring_mid ictl1 0 0 nmos_slvt l=20n nfin=64
nwa_d wa_in wa_in 0 0 nmos_slvt l=20n nfin=4
nwb_d wb_in wb_in 0 0 nmos_slvt l=20n nfin=4
"""

# wincmp alone for the flip scans, on sources that give the window currents of the fineamp's sweep
WINDOW_ALONE = "xwincmp wa wb ref fine_hi fine_lo vdd 0 wincmp\n" + FLAG_LOADS

# dutydet's reference inverter is ref's other load
REF_LOAD = """nrefb_p refb ref vdd vdd pmos_lvt l=20n nfin=3
nrefb_n refb ref 0 0 nmos_lvt l=20n nfin=2
"""

WIRED_FRONT = ("ref", "a", "t", "fb", "x", "xr", "fbb", "refb")
WIRED_BACK = ("vfilt", "vrep", "ictl1", "itail1", "wa", "wb", "fine_hi", "fine_lo", "hib", "lob")
WIRED_INPUTS = ("vfilt", "vrep", "ictl1", "itail1", "wa", "wb", "ring_mid")


def wires(nets):
    return "".join(f"cw_{net} {net} 0 {{cwire}}\n" for net in nets)


def control(method, analysis, saved, name):
    return f""".options {method}
.control
set num_threads=1
optran 1 1 1 1p 1p 0
{analysis}set wr_singlescale
set wr_vecnames
wrdata {name}.data {' '.join(saved)}
echo analysis done
.endc
.end
"""


def level_deck(name, header, cells, vdd, duty, delay, cycles, vfilt, vrep, way):
    stop = FIRST_EDGE + cycles * PERIOD + 0.1e-9
    # wincmp is not clocked here, so both clocks thin out unless a run stopped that way
    growth = SETTLED if way.growth == ATTEMPTS[0].growth else way.growth
    return (head(f"detector level {name}", header, cells)
            + clock("ref", "ref", FIRST_EDGE, duty * PERIOD, cycles, vdd, growth)
            + clock("fb", "t", FIRST_EDGE + delay, 0.5 * PERIOD, cycles, vdd, growth)
            + FRONT + FINEAMP + INPUT_LOADS + REF_LOAD + wires(WIRED_FRONT + WIRED_INPUTS)
            + f".ic v(vfilt)={vfilt:.6f} v(vrep)={vrep:.6f}\n"
            + control(way.options, f"tran 1p {stop:.6e} 0 {way.step:.1e}\n", LEVEL_SAVED, name))


def chain_deck(name, header, cells, vdd, duty, delay, vfilt, vrep, way):
    stop = FIRST_EDGE + (CHAIN_CYCLES - 1) * PERIOD + READ_AFTER + 0.1e-9
    return (head(f"detector chain {name}", header, cells)
            + clock("ref", "ref", FIRST_EDGE, duty * PERIOD, CHAIN_CYCLES, vdd, way.growth)
            + clock("fb", "t", FIRST_EDGE + delay, 0.5 * PERIOD, CHAIN_CYCLES, vdd, SETTLED)
            + FRONT + FINEAMP + LOADS.replace("CLOCK", "ref") + REF_LOAD + wires(WIRED_FRONT + WIRED_BACK)
            + f".ic v(vfilt)={vfilt:.6f} v(vrep)={vrep:.6f}\n"
            + f".ic {wincmp_precharged('xwincmp.', vdd)}\n"
            + control(way.options, f"tran 1p {stop:.6e} 0 {way.step:.1e}\n", CHAIN_SAVED, name))


LEVEL_SAVED = ["v(vfilt)", "v(vrep)", "v(ref)", "v(fb)"]
CHAIN_SAVED = ["v(vfilt)", "v(vrep)", "v(fine_hi)", "v(fine_lo)", "i(vwa)", "i(vwb)"]
SEARCH_SAVED = ["v(fine_hi)", "v(fine_lo)"]
SWEEP_SAVED = ["i(vwa)", "i(vwb)", "i(vifine)", "i(vitail1)"]


class Bench:
    def __init__(self, corner, seeds):
        self.corner = corner
        self.netlist = corner.netlist.read_text()
        self.seeds = list(seeds)
        self.lock = threading.Lock()
        self.runs = 0
        self.fallbacks = []
        # runs that each way of running stopped and ran through, by the kind of run (level, search, chain)
        self.tries = {}
        self.unsettled = []
        self.nudged = []
        self.logs = {}
        self.cells_of = {}

    def cells(self, seed, group=None, tag=None):
        only = None if group is None else mismatch.group(GROUPS[group])
        text = self.netlist if seed == UNDRAWN else mismatch.apply(self.netlist, seed, only)[0]
        tag = tag or seed
        path = self.corner.folder / f"cells_{tag}.spice"
        path.write_text(text + "\n" + fb_stage(text))
        self.cells_of[tag] = path
        return path

    def simulate(self, name, build, saved, starts=None):
        """Run a transient deck, with denser clock corners and then a shorter step if it stops on
        its step, and read what it wrote. A deck that starts vfilt from a level and finds no
        operating point runs again with that level nudged (`build` takes the nudge in volts)."""
        kind = name.split("_")[0]
        starts = dict(starts or {})
        nudges = NUDGES if "v(vfilt)" in starts else (0.0,)
        for turn, nudge in enumerate(nudges):
            try:
                self.run_ways(name, lambda way: build(way, nudge), kind)
                break
            except fit.OperatingPointError as error:
                if turn == len(nudges) - 1:
                    raise BenchError(str(error)) from None
                with self.lock:
                    self.nudged.append(name)
        if "v(vfilt)" in starts:
            starts["v(vfilt)"] += nudge
        try:
            time, columns = measure.read_wrdata(self.corner.folder / f"{name}.data", saved)
        except measure.MeasureError as error:
            raise BenchError(f"{name}: {error}") from None
        # ngspice goes on when gmin stepping fails, with the .ic nodes anywhere, so the start is checked
        for node, level in (starts or {}).items():
            if abs(columns[node][0] - level) > 1e-3:
                raise BenchError(f"{name}: {node} starts at {columns[node][0] * 1e3:.2f} mV, not at {level * 1e3:.2f} mV")
        return self.logs.pop(name), time, columns

    def run_ways(self, name, build, kind):
        """One deck, each way of running in turn from the first that has not stopped too many runs."""
        with self.lock:
            tries = self.tries.setdefault(kind, [[0, 0] for _ in ATTEMPTS])
            ratio = STOP_RATIO.get(kind, 0)
            first = next((index for index, (stopped, through) in enumerate(tries)
                          if stopped < STOPS or (ratio and stopped <= ratio * through)), len(ATTEMPTS) - 1)
        for index in range(first, len(ATTEMPTS)):
            way = ATTEMPTS[index]
            try:
                log = self.corner.run(name, build(way))
                break
            except fit.OperatingPointError:
                raise
            except fit.FitError as error:
                text = (self.corner.folder / f"{name}.log").read_text().lower()
                if "timestep too small" not in text or index == len(ATTEMPTS) - 1:
                    raise BenchError(str(error)) from None
                with self.lock:
                    self.fallbacks.append(f"{name} ({way.growth:g}, {way.options}, {way.step * 1e12:g} ps)")
                    tries[index][0] += 1
        with self.lock:
            tries[index][1] += 1
            self.runs += 1
            self.logs[name] = log

    # Part 1: the filter level against delay

    def level_run(self, seed, duty, delay, vfilt, vrep, cycles):
        """Cycle averages of vfilt and vrep, the ref-to-fb lag less the source delay, and the ripple
        offset of each node at the start of its last cycle (its level there less the cycle's mean)."""
        name = f"level_{seed}_{round(100 * duty)}_{delay * 1e12:.0f}"
        _, time, columns = self.simulate(
            name, lambda way, nudge: level_deck(name, self.corner.header, self.cells_of[seed], self.corner.vdd,
                                                duty, delay, cycles, vfilt + nudge, vrep, way),
            LEVEL_SAVED, {"v(vfilt)": vfilt, "v(vrep)": vrep})
        starts = FIRST_EDGE + PERIOD * np.arange(cycles)
        try:
            averages = {node: np.array([measure.mean_value(time, columns[node], a, a + PERIOD) for a in starts])
                        for node in ("v(vfilt)", "v(vrep)")}
            ref = measure.edge_times(time, columns["v(ref)"], self.corner.vdd / 2, True, starts[-3] - PERIOD / 2)
            fb = measure.edge_times(time, columns["v(fb)"], self.corner.vdd / 2, True, starts[-3] - PERIOD / 2)
            lag, _ = measure.feedback_delays(ref[:3], fb[:3], PERIOD)
        except measure.MeasureError as error:
            raise BenchError(f"{name}: {error}") from None
        # t = 0 lies FIRST_EDGE before ref's first edge, so the same phase of the last cycle
        phase = (cycles - 1) * PERIOD
        ripple = {node: float(np.interp(phase, time, columns[node])) - averages[node][-1] for node in averages}
        return averages, float(np.mean(lag)) - delay, ripple

    def replica_run(self, seed, duty, delay, vfilt, vrep):
        kind = UNDRAWN if seed == UNDRAWN else "seed"
        cycles, spacing = REPLICA_CYCLES[kind], REPLICA_SPACING[kind]
        averages, pin, ripple = self.level_run(seed, duty, delay, vfilt, vrep, cycles)
        last = cycles - 1
        vrep = detector.settled(averages["v(vrep)"][[last - 2 * spacing, last - spacing, last]], within=2e-6)
        return vrep, detector.settled(averages["v(vfilt)"], within=2e-6) - vrep, pin, ripple

    def start(self, duty, delay, vrep, curve):
        """vfilt and vrep at t = 0 for a run that starts settled: the levels plus their ripple
        offsets at that phase, from the runs without mismatch."""
        delays, offsets, replica = self.ripple[duty]
        return (vrep + curve(delay) + float(np.interp(delay, delays, offsets)),
                vrep + float(np.interp(delay, delays, replica)))

    def shape(self):
        """Level curves of the cells without mismatch at both duties, the replica level, and the
        ripple offsets with which later runs start."""
        first = DUTIES[0]
        delay = LEVEL_DELAYS[first][0]
        guess = LEVEL_SLOPE * (delay - CENTRE_DELAY[first])
        vrep, level, pin, ripple = self.replica_run(UNDRAWN, first, delay, REPLICA_START + guess, REPLICA_START)
        curves, pins, self.ripple = {}, [pin], {}
        for duty in DUTIES:
            delays, levels, offsets, replica = (([LEVEL_DELAYS[first][0]], [level], [ripple["v(vfilt)"]], [ripple["v(vrep)"]])
                                                if duty == first else ([], [], [], []))
            for delay in LEVEL_DELAYS[duty][len(delays):]:
                if levels:
                    guess = levels[-1] + offsets[-1] + LEVEL_SLOPE * (delay - delays[-1])
                else:
                    guess = LEVEL_SLOPE * (delay - CENTRE_DELAY[duty])
                averages, pin, ripple = self.level_run(UNDRAWN, duty, delay, vrep + guess, vrep, LEVEL_CYCLES)
                delays.append(delay)
                levels.append(detector.settled(averages["v(vfilt)"], within=2e-6) - vrep)
                offsets.append(ripple["v(vfilt)"])
                replica.append(ripple["v(vrep)"])
                pins.append(pin)
            curves[duty] = detector.level_curve(delays, levels)
            self.ripple[duty] = (np.array(delays), np.array(offsets), np.array(replica))
        return vrep, curves, pins

    def offsets(self, seed, shape, vrep_shape):
        """The seed's replica level and its level curves: the shape moved by the seed's own offset
        at each duty's window centre."""
        curves, pins = {}, []
        vrep = vrep_shape
        for duty in DUTIES:
            delay = CENTRE_DELAY[duty]
            vfilt_start, vrep_start = self.start(duty, delay, vrep, shape[duty])
            if duty == DUTIES[0]:
                vrep, level, pin, _ = self.replica_run(seed, duty, delay, vfilt_start, vrep_start)
            else:
                averages, pin, _ = self.level_run(seed, duty, delay, vfilt_start, vrep_start, SEED_CYCLES)
                level = detector.settled(averages["v(vfilt)"], within=2e-6) - vrep
            curves[duty] = detector.shift_curve(shape[duty], level - shape[duty](delay))
            pins.append(pin)
        return vrep, curves, pins

    # Part 2: the window share against the level

    def sweep(self, seed, vrep):
        name = f"share_{seed}"
        text = (head(f"detector share sweep {seed}", self.corner.header, self.cells_of[seed])
                + f"vfiltsrc vfilt 0 {vrep:.6f}\nvrepsrc vrep 0 {vrep:.6f}\n"
                + FINEAMP + LOADS.replace("CLOCK", "0") + wires(WIRED_BACK)
                + fit.CONTROL_HEAD
                + f"dc vfiltsrc {vrep - SWEEP_SPAN:.6f} {vrep + SWEEP_SPAN:.6f} {SWEEP_STEP:.6f}\n"
                + f"wrdata {name}.data {' '.join(SWEEP_SAVED)}\n" + fit.CONTROL_TAIL)
        self.corner.run(name, text)
        try:
            level, columns = fit.read_sweep(self.corner.folder / f"{name}.data", SWEEP_SAVED)
        except fit.FitError as error:
            raise BenchError(f"{name}: {error}") from None
        wa, wb = columns["i(vwa)"], columns["i(vwb)"]
        if np.any(wa <= 0) or np.any(wb <= 0):
            raise BenchError(f"{name}: a window current is not positive")
        return detector.share_curve(level - vrep, wa / (wa + wb)), (level - vrep, wa, wb)

    # Part 3: the flip of each flag

    def scan(self, seed, currents, ladders, tag):
        """One staircase through each side's levels in turn, the high edge first, with wincmp taking
        the window currents that the seed's fineamp gives at each level. Returns each side's
        decisions as (level less vrep, flip above the level)."""
        order = [side for side in ("hi", "lo") if side in ladders]
        levels = np.concatenate([np.concatenate([[ladders[side][0]] * WARM, ladders[side]]) for side in order])
        swept, wa, wb = currents
        if levels.min() < swept[0] or levels.max() > swept[-1]:
            raise BenchError(f"{seed}: scan levels {levels.min() * 1e3:.2f} to {levels.max() * 1e3:.2f} mV "
                             f"leave the share sweep")
        name = f"search_{seed}_{tag}"
        count = levels.size
        stop = FIRST_EDGE + (count - 1) * PERIOD + READ_AFTER + 0.1e-9
        vdd = self.corner.vdd

        def build(way, nudge):
            return (head(f"detector flip scan {name}", self.corner.header, self.cells_of[seed])
                    + clock("ref", "ref", FIRST_EDGE, fit.REF_DUTY * PERIOD, count, vdd, way.growth)
                    + f"iwa vdd wa pwl {staircase(np.interp(levels, swept, wa))}\n"
                    + f"iwb vdd wb pwl {staircase(np.interp(levels, swept, wb))}\n"
                    + WINDOW_ALONE + REF_LOAD + wires(("wa", "wb", "fine_hi", "fine_lo", "hib", "lob", "ref", "refb"))
                    + f".ic {wincmp_precharged('xwincmp.', vdd)}\n"
                    + control(way.options, f"tran 1p {stop:.6e} 0 {way.step:.1e}\n", SEARCH_SAVED, name))

        _, time, columns = self.simulate(name, build, SEARCH_SAVED)
        decided = FIRST_EDGE + np.arange(count) * PERIOD
        decisions, first = {}, 0
        for side in order:
            part = slice(first + WARM, first + WARM + len(ladders[side]))
            first = part.stop
            try:
                flagged = measure.logic_levels(time, columns[f"v(fine_{side})"], decided[part] + READ_AFTER, vdd)
            except measure.MeasureError as error:
                raise BenchError(f"{name}: {error}") from None
            # fine_hi is asserted below its flip level, fine_lo above its own
            above = flagged if side == "hi" else ~flagged
            decisions[side] = list(zip(levels[part], above))
        return decisions

    def flips(self, seed, shares, currents):
        """vfilt - vrep at which each flag flips, with half the bracket, or None for a flag that does
        not flip anywhere in the share sweep."""
        starts = {side: detector.level_at_share(shares, WINDOW[side]) for side in SIDES}
        ladders = {side: starts[side] + np.concatenate([-np.array(LADDER[:0:-1]), np.array(LADDER)]) for side in SIDES}
        decisions = {side: [] for side in SIDES}
        found = {}
        for scan in range(SCANS):
            for side, made in self.scan(seed, currents, ladders, f"{scan + 1}").items():
                decisions[side] += made
            ladders = {}
            for side in SIDES:
                if side in found and found[side] is None:
                    continue
                levels = np.array([level for level, _ in decisions[side]])
                above = np.array([flag for _, flag in decisions[side]], dtype=bool)
                if above.all() or not above.any():
                    further = (levels.max() + np.array(LADDER[1:]) * 2 if above.all()
                               else levels.min() - np.array(LADDER[:0:-1]) * 2)
                    swept = currents[0]
                    further = further[(further >= swept[0]) & (further <= swept[-1])]
                    if further.size:
                        ladders[side] = further
                    else:
                        # the flag does not flip anywhere in the fineamp's sweep
                        found[side] = None
                else:
                    middle, half = detector.flip_between(levels, above)
                    found[side] = (middle, half)
                    if half > FINE_HALF:
                        ladders[side] = np.linspace(middle - half, middle + half, FINE_POINTS + 2)[1:-1]
            if not ladders:
                break
        if ladders:
            raise BenchError(f"{seed}: the flip of fine_{next(iter(ladders))} is not bracketed to "
                             f"{FINE_HALF * 1e3:g} mV in {SCANS} scans")
        return found

    # Whole chain

    def chain_state(self, seed, duty, side, delay, vrep, curve):
        name = f"chain_{seed}_{round(100 * duty)}_{side}_{delay * 1e12:.0f}"
        vfilt, vrep = self.start(duty, delay, vrep, curve)
        _, time, columns = self.simulate(
            name, lambda way, nudge: chain_deck(name, self.corner.header, self.cells_of[seed], self.corner.vdd,
                                                duty, delay, vfilt + nudge, vrep, way),
            CHAIN_SAVED, {"v(vfilt)": vfilt, "v(vrep)": vrep})
        decided = FIRST_EDGE + np.arange(CHAIN_CYCLES) * PERIOD
        flag = columns["v(fine_hi)" if side == "hi" else "v(fine_lo)"]
        try:
            states = measure.logic_levels(time, flag, decided + READ_AFTER, self.corner.vdd)
        except measure.MeasureError as error:
            raise BenchError(f"{name}: {error}") from None
        if states[-1] != states[-2]:
            with self.lock:
                self.unsettled.append(name)
        return bool(states[-1])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def spread(values):
    """rms about zero and the value of largest magnitude with its index."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    return float(np.sqrt(np.mean(values ** 2))), float(values[index]), index


def group_offsets(corner, seeds, workers):
    """Each device group drawn alone over the seeds: how far it moves both window edges together,
    as a level between vfilt and vrep, and each edge alone, as a share, at 45 % reference duty."""
    bench = Bench(corner, seeds)
    bench.cells(UNDRAWN)
    vrep_shape, shape, _ = bench.shape()
    shares_undrawn, currents_undrawn = bench.sweep(UNDRAWN, vrep_shape)
    found = bench.flips(UNDRAWN, shares_undrawn, currents_undrawn)
    flips_undrawn = {side: shares_undrawn(found[side][0]) for side in SIDES}
    duty = DUTIES[0]
    base = detector.compose(UNDRAWN, duty, shape[duty], shares_undrawn, flips_undrawn)
    slope = abs(shape[duty].slope(CENTRE_DELAY[duty]))
    # share per second of delay at each edge
    rates = {side: detector.fine_gain(shape[duty], shares_undrawn, base[side].delay) * 2 / PERIOD for side in SIDES}

    def one(job):
        group, seed = job
        tag = f"{group}_{seed}"
        bench.cells(seed, group, tag)
        cells = {pattern.split("/")[0] for pattern in GROUPS[group]}
        vrep, curves = vrep_shape, shape
        if cells & set(LEVEL_CELLS):
            vrep, curves, _ = bench.offsets(tag, shape, vrep_shape)
        shares, currents = shares_undrawn, currents_undrawn
        if "fineamp" in cells:
            shares, currents = bench.sweep(tag, vrep)
        flips = flips_undrawn
        if "wincmp" in cells:
            levels = bench.flips(tag, shares, currents)
            flips = {side: shares(levels[side][0]) for side in SIDES}
        return group, seed, detector.compose(tag, duty, curves[duty], shares, flips)

    jobs = [(group, seed) for group in GROUPS for seed in seeds]
    moved = {group: {side: [] for side in SIDES} for group in GROUPS}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for group, seed, edges in pool.map(one, jobs):
            for side in SIDES:
                moved[group][side].append(edges[side].delay - base[side].delay)

    print(f"# {len(seeds)} seeds, ref at {100 * duty:.0f} % duty, {TAIL * 1e6:g} uA tail; edges without mismatch "
          f"{base['lo'].delay * 1e9:.4f} and {base['hi'].delay * 1e9:.4f} ns (source delay), flip shares "
          f"{flips_undrawn['lo']:.4f} and {flips_undrawn['hi']:.4f}, level slope {slope * 1e-6:.1f} mV/ns")
    print("| group | both edges, sigma (mV) | both edges, worst (mV) | low edge share, sigma | low edge share, worst "
          "| high edge share, sigma | high edge share, worst | low edge, sigma (ps) | high edge, sigma (ps) |")
    print("|---|---|---|---|---|---|---|---|---|")
    names = list(seeds)
    for group in GROUPS:
        lo, hi = np.array(moved[group]["lo"]), np.array(moved[group]["hi"])
        both_sigma, both_worst, both_at = spread((lo + hi) / 2 * slope)
        lo_sigma, lo_worst, lo_at = spread(lo * rates["lo"])
        hi_sigma, hi_worst, hi_at = spread(hi * rates["hi"])
        print(f"| {group} | {both_sigma * 1e3:.2f} | {both_worst * 1e3:+.2f} ({names[both_at]}) | {lo_sigma:.4f} | "
              f"{lo_worst:+.4f} ({names[lo_at]}) | {hi_sigma:.4f} | {hi_worst:+.4f} ({names[hi_at]}) | "
              f"{spread(lo)[0] * 1e12:.1f} | {spread(hi)[0] * 1e12:.1f} |")
        print(f"{group}_both_sigma_mv = {both_sigma * 1e3:.3f}")
    print(f"runs = {bench.runs}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def main():
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--seeds", type=int, default=len(mismatch.SEEDS), help="the first N seeds only, while designing")
    options.add_argument("--groups", action="store_true", help="each device group drawn alone, without the whole-chain runs")
    options.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    arguments = options.parse_args()
    if not 2 <= arguments.seeds <= len(mismatch.SEEDS):
        raise BenchError(f"--seeds {arguments.seeds}: from 2 to {len(mismatch.SEEDS)}")
    if arguments.workers < 1:
        raise BenchError(f"--workers {arguments.workers}: at least one")
    corner = fit.Corner.from_environment()
    seeds = list(mismatch.SEEDS)[:arguments.seeds]
    if arguments.groups:
        group_offsets(corner, seeds, arguments.workers)
        return
    bench = Bench(corner, seeds)

    # Level shape of the cells without mismatch
    bench.cells(UNDRAWN)
    vrep_shape, shape, shape_pins = bench.shape()

    def one_seed(seed):
        bench.cells(seed)
        vrep, curves, pins = bench.offsets(seed, shape, vrep_shape)
        shares, currents = bench.sweep(seed, vrep)
        found = bench.flips(seed, shares, currents)
        flips = {side: None if found[side] is None else shares(found[side][0]) for side in SIDES}
        edges = {duty: detector.compose(seed, duty, curves[duty], shares, flips) for duty in DUTIES}
        return seed, dict(vrep=vrep, curves=curves, pin=float(np.mean(pins)), shares=shares, found=found,
                          flips=flips, edges=edges)

    parts = {}
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        for seed, found in pool.map(one_seed, bench.seeds):
            parts[seed] = found

    # Composed edges in source delay
    composed = [edge for found in parts.values() for duty in DUTIES for edge in found["edges"][duty].values()]
    # The whole chain can't find an edge that lies past the measured delays, so its seed is the worst
    # of those whose four edges lie within them
    bound = [edge for edge in composed if edge.bound]
    whole = [edge for edge in composed if not any(other.bound for other in composed if other.seed == edge.seed)]
    if not whole:
        raise BenchError("every seed has an edge past the measured delays, so no seed can run the whole chain")
    _, furthest = detector.worst_offset(whole, detector.QUADRATURE - float(np.mean(shape_pins)))
    chain_seed = furthest.seed
    chained = parts[chain_seed]

    # Clocked shift: the whole chain on that seed at both edges and duties
    def one_edge(key):
        duty, side = key
        start = chained["edges"][duty][side].delay
        found, runs = detector.bisect_edge(
            lambda delay: bench.chain_state(chain_seed, duty, side, delay, chained["vrep"], chained["curves"][duty]),
            start, side, RESOLUTION, FIRST_STEP, REACH)
        return key, found - start, runs

    shifts, bisections = {}, {}
    keys = [(duty, side) for duty in DUTIES for side in SIDES]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        for key, shift, runs in pool.map(one_edge, keys):
            shifts[key], bisections[key] = shift, runs

    # Edges from ref to fb at the pins: each seed's source delay plus its own lag
    final = [detector.Edge(edge.seed, edge.duty, edge.side, edge.delay + parts[edge.seed]["pin"])
             for edge in detector.shifted(composed, shifts)]
    by_key = {(edge.seed, edge.duty, edge.side): edge.delay for edge in final}

    # Table
    print(f"{'seed':8} {'vrep mV':>8} {'lag ps':>7} {'lo mV':>8} {'hi mV':>8} {'lo x':>7} {'hi x':>7} "
          + " ".join(f"{'lo ' + str(round(100 * d)):>7} {'hi ' + str(round(100 * d)):>7}" for d in DUTIES))
    for seed, found in parts.items():
        level = {side: "none" if found["found"][side] is None else f"{found['found'][side][0] * 1e3:.3f}" for side in SIDES}
        share = {side: "none" if found["flips"][side] is None else f"{found['flips'][side]:.4f}" for side in SIDES}
        print(f"{seed:8} {found['vrep'] * 1e3:8.3f} {found['pin'] * 1e12:7.1f} {level['lo']:>8} {level['hi']:>8} "
              f"{share['lo']:>7} {share['hi']:>7} "
              + " ".join(f"{by_key[(seed, d, 'lo')] * 1e9:7.4f} {by_key[(seed, d, 'hi')] * 1e9:7.4f}" for d in DUTIES))
    for (duty, side), runs in bisections.items():
        print(f"# chain {chain_seed} at {100 * duty:.0f} %, fine_{side}: "
              + ", ".join(f"{delay * 1e9:.4f} ns {'set' if state else 'clear'}" for delay, state in runs))
    for name in bench.fallbacks:
        print(f"# ran again: {name}")
    for name in bench.nudged:
        print(f"# started vfilt nudged: {name}")
    for edge in bound:
        print(f"# {edge.seed} at {100 * edge.duty:.0f} %: fine_{edge.side} flips past the measured delays, "
              f"so its edge is bound at {edge.delay * 1e9:.4f} ns (source delay)")

    # Figures
    # Spreads over the seeds whose edges lie within the measured delays
    middles = detector.centres(final)
    within = {seed for seed in parts if not any(edge.bound for edge in final if edge.seed == seed)}
    print(f"seeds_within = {len(within)}")
    for duty in DUTIES:
        label = f"{100 * duty:.0f}"
        values = np.array([value for (seed, at), value in middles.items() if at == duty and seed in within])
        print(f"centre_ns_{label} = {values.mean() * 1e9:.4f}")
        print(f"centre_sd_ns_{label} = {values.std() * 1e9:.4f}")
        print(f"centre_range_ns_{label} = {np.ptp(values) * 1e9:.4f}")
        for side in SIDES:
            group = [edge.delay for edge in final if edge.duty == duty and edge.side == side and edge.seed in within]
            print(f"edge_{side}_ns_{label} = {np.mean(group) * 1e9:.4f}")
            print(f"edge_{side}_sd_ns_{label} = {np.std(group) * 1e9:.4f}")
            gains = [detector.fine_gain(parts[seed]["curves"][duty], parts[seed]["shares"],
                                        parts[seed]["edges"][duty][side].delay) for seed in within]
            print(f"g_{side}_{label} = {np.mean(gains):.4f}")
            print(f"g_{side}_least_{label} = {min(gains):.4f}")
            print(f"clocked_shift_ns_{side}_{label} = {shifts[(duty, side)] * 1e9:.4f}")
    for side in SIDES:
        print(f"flip_share_{side}_mean = {np.mean([parts[seed]['flips'][side] for seed in within]):.4f}")
        print(f"flip_share_{side}_sd = {np.std([parts[seed]['flips'][side] for seed in within]):.4f}")
        print(f"flip_level_{side}_sd_mv = {np.std([parts[seed]['found'][side][0] for seed in within]) * 1e3:.3f}")
    middle = [0.5 * (parts[seed]["found"]["lo"][0] + parts[seed]["found"]["hi"][0]) for seed in within]
    print(f"window_middle_level_sd_mv = {np.std(middle) * 1e3:.3f}")
    print(f"vrep_shape_mv = {vrep_shape * 1e3:.3f}")
    print(f"lag_ps = {np.mean([found['pin'] for found in parts.values()]) * 1e12:.2f}")
    shift_worst = max(abs(value) for value in shifts.values())
    print(f"clocked_shift_max_ns = {shift_worst * 1e9:.4f}")
    print(f"clocked_shift_within_budget = {int(shift_worst <= SHIFT_BUDGET)}")
    print(f"chain_seed = {list(mismatch.SEEDS).index(chain_seed) + 1}")
    print(f"chain_unsettled_runs = {len(bench.unsettled)}")
    print(f"runs = {bench.runs}")
    print(f"reruns = {len(bench.fallbacks)}")
    print(f"nudged_starts = {len(bench.nudged)}")
    distance, edge = detector.worst_offset(final)
    print(f"bound_edges = {len(bound)}")
    print(f"worst_is_bound = {int(edge.bound)}")
    print(f"worst_seed = {list(mismatch.SEEDS).index(edge.seed) + 1}")
    print(f"worst_duty_pct = {100 * edge.duty:.0f}")
    print(f"worst_edge_hi = {int(edge.side == 'hi')}")
    print(f"worst_delay_ns = {edge.delay * 1e9:.4f}")
    for name, seconds in corner.runs:
        print(f"# {name}: {seconds:.1f} CPU s")
    for part in ("level", "share", "search", "chain"):
        spent = sum(seconds for name, seconds in corner.runs if name.startswith(part + "_"))
        print(f"cpu_{part}_s = {spent:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"phase_offset_max_ns = {distance * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, detector.DetectorError, mismatch.MismatchError, fit.FitError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
