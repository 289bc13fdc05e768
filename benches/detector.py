#!/usr/bin/env python3
"""Locked phase at both window edges: refbuf and the counter's output stage into mixer, filter,
fineamp and wincmp, over 12 mismatch seeds at 45 and 55 % reference duty."""

import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lecuro import detector, fit, measure, mismatch  # noqa: E402

PERIOD = fit.REF_PERIOD
EDGE = fit.REF_EDGE
QUADRATURE = detector.QUADRATURE
DUTIES = (0.45, 0.55)
SIDES = ("lo", "hi")
# Mid-range code, in use at every corner (near 7 GHz at typical)
CODE = 32
FIRST_EDGE = 0.1e-9
STEP = 1e-12
# ngspice stops with "timestep too small" at node ref in the first reference edges when its step may
# grow to 10 ps or more, at every corner, and at ff even at 5 ps. A run that stops is run again at the
# next limit. A limit that has stopped STOPS runs is not tried again, since each stop costs the
# operating point and the first edges.
MAX_STEPS = (5e-12, 3e-12, 2e-12)
STOPS = 3

# Each cycle's window share is sampled at the middle of the reference edge, and the flags are read
# late in the cycle, after wincmp has set them on that edge.
SAMPLE_AFTER = EDGE / 2
READ_AFTER = 3.5e-9

# Replica level: single-cycle averages 5 cycles apart at the end of the run
REPLICA_CYCLES = 16
REPLICA_SPACING = 5
REPLICA_START = 0.08

# Edge runs. A run holds one delay and starts the filter off its settled level, on the far side of
# the flag's threshold, so the flag flips on the way. It gives the window share at which the flag
# flipped (between two decisions) and, from its last three cycles by Aitken's extrapolation, the
# share at which the run settles. The edge is where the settled share meets the flip share, found by
# linear extrapolation from the run's delay. This assumes that
# - the settled share rises linearly with the delay over REACH, at the same slope for every seed
#   (the slope is measured on seed_01 from two runs about its edge),
# - the flip share is the same for a share moving by a few hundredths a cycle as for a settled one,
# - the filter settles like one pole after its first cycle, which is left out because the mixer
#   starts it from its operating point rather than on its ripple.
# The seeds differ by up to 0.13 in the settled share at one delay and by 0.07 in the flip share
# (together 0.25 ns of delay), so each seed's first run at a low edge lies MARGIN inside the mean edge
# so far and starts far outside it (FIRST_KICK, with FIRST_CYCLES), so that the flag flips within the
# run over that whole range. Its high edge is then aimed from the mean high edge shifted as its low
# edge is. A run is repeated, aimed afresh with a start offset to suit, when the flip is not bracketed
# to within WIDTH of delay or the extrapolation reaches further than REACH.
CYCLES = 4
FIRST_CYCLES = {"lo": 8, "hi": 6}
FIRST_KICK = {"lo": 30e-3, "hi": 20e-3}
TRIES = 5
REACH = 100e-12
WIDTH = 20e-12
MARGIN = 50e-12
# A run that repeats an edge settles this far inside it, or COVER of share past a one-sided bound
AIM = 20e-12
COVER = 0.06
# seed_01's slope runs, either side of its first estimate of the edge
SLOPE_STEP = 25e-12
# The smallest and largest start offset of the filter
KICK_RANGE = (1e-3, 20e-3)
# Spread assumed for a flip share bounded on one side only
SHARE_SPREAD = 0.01
# Flip shares aimed at when seed_01's flag has not flipped yet (schematic at typical)
FLIP_PRIOR = {"lo": 0.41, "hi": 0.69}
# Priors for seed_01 (schematic at typical): window centre 0.975 ns at 45 % duty and 1.175 ns at
# 55 %, edges 0.2 ns either side of it, the settled share rising 0.65 a nanosecond of delay, vfilt
# at vrep 0.06 ns before the centre and falling 84 mV a nanosecond, the share falling 10 a volt of
# vfilt and the filter settling to 0.68 of its distance a cycle
CENTRE_PRIOR = {0.45: 0.975e-9, 0.55: 1.175e-9}
EDGE_PRIOR = 0.2e-9
SLOPE_PRIOR = 0.65e9
LEVEL_ZERO = {0.45: 0.915e-9, 0.55: 1.115e-9}
LEVEL_PRIOR = -84e6
SHARE_PER_VOLT_PRIOR = -10.0
RATIO_PRIOR = 0.68
# Largest drift of vrep over a run from the replica level it starts at
VREP_DRIFT = 0.3e-3
# Direct check of the worst edge: runs this far either side of it
CHECK_OFFSET = 20e-12
CHECK_CYCLES = 4


LIMIT = "MAXSTEP"


class BenchError(RuntimeError):
    """A run or a search that can't give a figure."""


def fb_stage(text):
    """The counter's last two inverters (t to fbd to fb) as a subcircuit of their own, with the
    devices' mismatch draws as the counter carries them."""
    lines, inside, body = text.splitlines(), False, []
    for line in lines:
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


def clock(name, node, first, high):
    """A clock from 0 V to vdd behind 200 ohm with 40 ps edges, rising at first + k PERIOD."""
    return (f"v{name} {name}src 0 pulse(0 {{vdd}} {first:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})\n"
            f"r{name} {name}src {node} {{200*rscale}}")


def wincmp_precharged(prefix, vdd):
    """wincmp as it is while ref is low in lock: precharged, neither flag set."""
    levels = {"ref_n": vdd, "clk": 0.0}
    for side in ("hi", "lo"):
        levels |= {f"outa_{side}": vdd, f"outb_{side}": vdd, f"p_{side}": vdd, f"q_{side}": vdd,
                   f"set_{side}": 0.0, f"reset_{side}": 0.0, f"state_{side}": 0.0, f"state_n_{side}": vdd}
    return " ".join(f"v({prefix}{node})={level:g}" for node, level in levels.items())


SAVED = ["v(vfilt)", "v(vrep)", "v(fine_hi)", "v(fine_lo)", "i(vwa)", "i(vwb)", "i(vifine)", "i(vtail)"]
WIRED = ("ref", "vbp", "vbn", "ictl", "itail", "a", "t", "fb", "x", "xr", "vfilt", "vrep", "wa", "wb",
         "fine_hi", "fine_lo", "refb", "fbb", "hib", "lob")


def deck(header, cells, vdd, duty, delay, vfilt, vrep, cycles, name):
    high = duty * PERIOD - EDGE
    fb_high = 0.5 * PERIOD - EDGE
    stop = FIRST_EDGE + cycles * PERIOD
    codes = "\n".join(f"vcode{bit} code{bit} 0 {{vdd*{(CODE >> bit) & 1}}}" for bit in range(6))
    wires = "\n".join(f"cw_{net} {net} 0 {{cwire}}" for net in WIRED)
    return f"""* detector run {name}: ref at {100 * duty:g} % duty, fb {delay * 1e9:.4f} ns after it
.include {header}
.include {cells}

vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vfast bias_fast 0 0
vsearch search 0 0
vringen ring_en 0 0
{codes}

* ref and fb behind 200 ohm with 40 ps edges
{clock("ref", "ref", FIRST_EDGE, high)}
{clock("fb", "t", FIRST_EDGE + delay, fb_high)}

xrefbuf ref a vdd 0 refbuf
xfbstage t fb vdd 0 detector_fb_stage
xmixer a fb x xr vdd 0 mixer
xfilter x xr vfilt vrep vdd 0 filter
xbias en bias_fast vbp vbn vdd 0 bias
xcdac code5 code4 code3 code2 code1 code0 vbp ictl itail_out vdd 0 cdac
vtail itail_out itail 0
xfineamp vfilt vrep search itail ifine wa wb vdd 0 fineamp
vifine ifine ictl 0
vwa wa wa_in 0
vwb wb wb_in 0
xwincmp wa_in wb_in ref fine_hi fine_lo vdd 0 wincmp
* the ring stopped: its input diode is the same as when it runs
xring ictl ring_en out1 out2 out3 vdd 0 ring

* next stages: dutydet's ref inverter, logic inputs on fb and both flags
nrefb_p refb ref vdd vdd pmos_lvt l=20n nfin=3
nrefb_n refb ref 0 0 nmos_lvt l=20n nfin=2
nfbb_p fbb fb vdd vdd pmos_lvt l=20n nfin=1
nfbb_n fbb fb 0 0 nmos_lvt l=20n nfin=1
nhib_p hib fine_hi vdd vdd pmos_lvt l=20n nfin=1
nhib_n hib fine_hi 0 0 nmos_lvt l=20n nfin=1
nlob_p lob fine_lo vdd vdd pmos_lvt l=20n nfin=1
nlob_n lob fine_lo 0 0 nmos_lvt l=20n nfin=1
{wires}

.ic v(vfilt)={vfilt:.6f} v(vrep)={vrep:.6f}
.ic {wincmp_precharged('xwincmp.', vdd)}
.options method=trap

.control
set num_threads=1
optran 1 1 1 1p 1p 0
tran {STEP:.2e} {stop:.6e} 0 {LIMIT}
set wr_singlescale
set wr_vecnames
wrdata {name}.data {' '.join(SAVED)}
echo analysis done
.endc
.end
"""


def replica_deck(header, cells, vdd, name, vrep, cycles):
    """The replica path alone (fb through the counter's output stage into the mixer and filter), for
    the level at which each seed's main runs start vrep."""
    stop = FIRST_EDGE + cycles * PERIOD
    high = fit.REF_DUTY * PERIOD - EDGE
    fb_high = 0.5 * PERIOD - EDGE
    wires = "\n".join(f"cw_{net} {net} 0 {{cwire}}" for net in ("ref", "a", "t", "fb", "x", "xr", "vfilt", "vrep"))
    return f"""* detector replica level {name}
.include {header}
.include {cells}

vdd vdd 0 {{vdd}}
{clock("ref", "ref", FIRST_EDGE, high)}
{clock("fb", "t", FIRST_EDGE + QUADRATURE, fb_high)}
xrefbuf ref a vdd 0 refbuf
xfbstage t fb vdd 0 detector_fb_stage
xmixer a fb x xr vdd 0 mixer
xfilter x xr vfilt vrep vdd 0 filter
{wires}

.ic v(vfilt)={vrep:.6f} v(vrep)={vrep:.6f}
.options method=trap

.control
set num_threads=1
optran 1 1 1 1p 1p 0
tran {STEP:.2e} {stop:.6e} 0 {LIMIT}
set wr_singlescale
set wr_vecnames
wrdata {name}.data v(vrep)
echo analysis done
.endc
.end
"""


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.netlist = corner.netlist.read_text()
        # settled runs by duty: delay, vfilt less vrep and the seed
        self.levels = {}
        # by duty and side: share slope, g, flip shares and edges found, per-run settling figures
        self.slopes = {}
        self.gains = {}
        self.flips = {}
        self.edges = {}
        self.ratios = []
        self.share_per_volt = []
        self.drift = 0.0
        self.runs = 0
        self.reaches = []
        self.reruns = 0
        self.stops = [0] * len(MAX_STEPS)
        self.fallbacks = []
        self.lock = threading.Lock()

    def cells(self, seed):
        text, _ = mismatch.apply(self.netlist, seed)
        path = self.corner.folder / f"cells_{seed}.spice"
        path.write_text(text + "\n" + fb_stage(text))
        return path

    def simulate(self, name, text, saved, starts):
        with self.lock:
            index = next((index for index, count in enumerate(self.stops) if count < STOPS), len(MAX_STEPS) - 1)
        while True:
            limit = MAX_STEPS[index]
            run = f"{name}_{limit * 1e12:.0f}ps"
            try:
                self.corner.run(run, text.replace(LIMIT, f"{limit:.1e}"))
                break
            except fit.OperatingPointError as error:
                raise BenchError(str(error)) from None
            except fit.FitError as error:
                log = (self.corner.folder / f"{run}.log").read_text().lower()
                if "timestep too small" not in log or index == len(MAX_STEPS) - 1:
                    raise BenchError(str(error)) from None
                with self.lock:
                    self.fallbacks.append(run)
                    self.stops[index] += 1
                index += 1
        with self.lock:
            self.runs += 1
        try:
            time, columns = measure.read_wrdata(self.corner.folder / f"{name}.data", saved)
        except measure.MeasureError as error:
            raise BenchError(str(error)) from None
        # ngspice goes on when gmin stepping fails, with the .ic nodes anywhere, so the start is checked
        for node, level in starts.items():
            if abs(columns[node][0] - level) > 1e-3:
                raise BenchError(f"{run}: {node} starts at {columns[node][0] * 1e3:.2f} mV, "
                                 f"not at its {level * 1e3:.2f} mV")
        return time, columns

    def replica_level(self, seed, cells, start):
        name = f"{seed}_replica"
        time, columns = self.simulate(name, replica_deck(self.corner.header, cells, self.corner.vdd, name, start, REPLICA_CYCLES),
                                      ["v(vrep)"], {"v(vrep)": start})
        last = REPLICA_CYCLES - 1
        averages = [measure.mean_value(time, columns["v(vrep)"], FIRST_EDGE + k * PERIOD,
                                       min(FIRST_EDGE + (k + 1) * PERIOD, time[-1]))
                    for k in (last - 2 * REPLICA_SPACING, last - REPLICA_SPACING, last)]
        return detector.settled(averages, within=1e-5)

    def edge_run(self, seed, cells, duty, side, delay, vfilt, vrep, count, tag):
        name = f"{seed}_{round(100 * duty)}_{side}_{tag}"
        text = deck(self.corner.header, cells, self.corner.vdd, duty, delay, vfilt, vrep, count, name)
        time, columns = self.simulate(name, text, SAVED, {"v(vfilt)": vfilt, "v(vrep)": vrep})
        run = detector.cycles(time, columns, FIRST_EDGE, PERIOD, count, self.corner.vdd, SAMPLE_AFTER, READ_AFTER)
        with self.lock:
            self.drift = max(self.drift, abs(run.vrep[-1] - vrep))
        return run

    # Aim

    def level_at(self, duty, delay, vrep, seed):
        """Settled vfilt at a delay, from the seed's own nearest run where it has one, with the slope
        of the seed's own runs where they lie 40 ps apart, else of seed_01's."""
        with self.lock:
            points = list(self.levels.get(duty, []))
        if not points:
            return vrep + LEVEL_PRIOR * (delay - LEVEL_ZERO[duty])
        slope = LEVEL_PRIOR
        for owner in (seed, points[0][2]):
            own = [point for point in points if point[2] == owner]
            if len(own) > 1 and np.ptp([point[0] for point in own]) >= 40e-12:
                slope = float(np.polyfit([point[0] for point in own], [point[1] for point in own], 1)[0])
                break
        own = [point for point in points if point[2] == seed] or points
        anchor = min(own, key=lambda point: abs(point[0] - delay))
        return vrep + anchor[1] + slope * (delay - anchor[0])

    def ratio(self):
        with self.lock:
            return float(np.median(self.ratios)) if self.ratios else RATIO_PRIOR

    def gain_per_volt(self):
        with self.lock:
            return float(np.median(self.share_per_volt)) if self.share_per_volt else SHARE_PER_VOLT_PRIOR

    def start_level(self, duty, delay, vrep, seed, distance, spread):
        """vfilt at the start of a run whose settled share is expected `distance` above the flip share,
        known to within `spread`: off its settled level on the other side of the flip, by about the
        distance the filter covers in two cycles, so the flag flips in the middle of the run."""
        ratio = self.ratio()
        share = abs(distance) / ratio ** 2 + spread / ratio
        kick = float(np.clip(share / abs(self.gain_per_volt()), *KICK_RANGE))
        # a higher vfilt is a lower share
        return self.level_at(duty, delay, vrep, seed) + (kick if distance >= 0 else -kick)

    def expected(self, duty, side):
        """Expected edge, flip share and spread of the flip share for a seed not yet run."""
        with self.lock:
            edges = list(self.edges.get((duty, side), []))
            flips = list(self.flips.get((duty, side), []))
        slope = self.slopes.get((duty, side), SLOPE_PRIOR)
        if not edges:
            return None
        spread = SHARE_SPREAD
        if len(edges) > 1:
            spread = max(SHARE_SPREAD, 2 * float(np.std(edges)) * slope)
        return float(np.mean(edges)), float(np.mean(flips)), spread

    # Search

    def one_run(self, seed, cells, duty, side, delay, vfilt, vrep, count, tag, runs):
        run = self.edge_run(seed, cells, duty, side, delay, vfilt, vrep, count, tag)
        flags = run.fine_hi if side == "hi" else run.fine_lo
        bounds = detector.threshold(run.window[1:], flags[1:], side == "hi")
        share = detector.settled(run.window[1:], within=2e-4)
        ring = detector.settled(run.share[1:], within=2e-4)
        level = detector.settled(run.vfilt[1:], within=1e-5)
        figures = detector.settling(run.window[1:], run.vfilt[1:])
        with self.lock:
            self.levels.setdefault(duty, []).append((delay, level - vrep, seed))
            if figures is not None:
                self.ratios.append(figures[0])
                self.share_per_volt.append(figures[1])
        runs.append({"delay": delay, "share": share, "ring": ring, "bounds": bounds})
        return runs[-1]

    def find_edge(self, seed, cells, duty, side, vrep, shift=0.0):
        """Delay at which this seed's flag flips in lock at one duty. `shift` is how far this seed's
        edges are expected to lie from the mean of the seeds so far."""
        inward = 1.0 if side == "lo" else -1.0
        runs = []
        expected = self.expected(duty, side)
        first = expected is None
        if first:
            # seed_01: after the first run, two runs either side of the edge give the slope and g
            delay = CENTRE_PRIOR[duty] - inward * EDGE_PRIOR + inward * MARGIN
            slope = SLOPE_PRIOR
        else:
            delay = expected[0] + shift + inward * MARGIN
            slope = self.slopes[(duty, side)]
        vfilt = self.level_at(duty, delay, vrep, seed) + inward * FIRST_KICK[side]
        self.one_run(seed, cells, duty, side, delay, vfilt, vrep, FIRST_CYCLES[side], "first", runs)

        for attempt in range(1, TRIES + 1):
            low = max(run["bounds"].low for run in runs)
            high = min(run["bounds"].high for run in runs)
            if not low < high:
                raise BenchError(f"{seed} at {100 * duty:g} %: the runs of fine_{side} disagree on its flip share")
            bounds = detector.Threshold(low, high)
            if first and len(runs) >= 3:
                slope = detector.slope([run["delay"] for run in runs[1:]], [run["share"] for run in runs[1:]])
            if bounds.found:
                flip = bounds.middle
                nearest = min(runs, key=lambda run: abs(run["share"] - flip))
                edge = detector.edge_delay(nearest["delay"], nearest["share"], flip, slope)
                reach = abs(edge - nearest["delay"])
                if (high - low) / 2 / slope <= WIDTH and reach <= REACH and (not first or len(runs) >= 3):
                    break
                spread = (high - low) / 2
            else:
                # the flag did not flip within the run: aim past the bound it gives, at the flip share
                # of the seeds so far where that lies beyond it
                nearest = runs[-1]
                prior = FLIP_PRIOR[side] if first else expected[1]
                flip = max(low + SHARE_SPREAD, prior) if np.isfinite(low) else min(high - SHARE_SPREAD, prior)
                edge = detector.edge_delay(nearest["delay"], nearest["share"], flip, slope)
                spread = 4 * SHARE_SPREAD
            if attempt == TRIES:
                raise BenchError(f"{seed} at {100 * duty:g} % duty: fine_{side} not pinned in {TRIES} runs "
                                 f"(flip share {low:.4f} to {high:.4f}, last delay {runs[-1]['delay'] * 1e9:.4f} ns)")
            if first and len(runs) < 3:
                delay = edge - inward * SLOPE_STEP if len(runs) == 1 else edge + inward * SLOPE_STEP
                tag = f"slope{len(runs)}"
                vfilt = self.start_level(duty, delay, vrep, seed, slope * (delay - edge), spread)
            else:
                # start outside what is known of the flip share and settle past it, so the flag either
                # flips within the run or moves the bound by most of the way
                start, target = detector.aim_shares(low, high, inward, slope * AIM, COVER)
                nearest = min(runs, key=lambda run: abs(run["share"] - target))
                delay = nearest["delay"] + (target - nearest["share"]) / slope
                vfilt = self.level_at(duty, delay, vrep, seed) + (start - target) / self.gain_per_volt()
                tag = f"run{len(runs)}"
                with self.lock:
                    self.reruns += 0 if first else 1
            self.one_run(seed, cells, duty, side, delay, vfilt, vrep, CYCLES, tag, runs)

        with self.lock:
            self.reaches.append(reach)
            self.flips.setdefault((duty, side), []).append(flip)
            self.edges.setdefault((duty, side), []).append(edge)
            if first:
                self.slopes[(duty, side)] = slope
                pair = runs[1:3]
                self.gains[(duty, side)] = detector.fine_gain([run["delay"] for run in pair], [run["ring"] for run in pair], duty)
        return {"edge": edge, "delay": nearest["delay"], "share": nearest["share"], "threshold": bounds,
                "tries": len(runs), "reach": reach}

    def check(self, seed, cells, duty, side, found, vrep):
        """Runs started settled either side of an edge: the flag must differ between them."""
        readings = []
        for offset in (-CHECK_OFFSET, CHECK_OFFSET):
            delay = found["edge"] + offset
            vfilt = self.level_at(duty, delay, vrep, seed)
            tag = "check_before" if offset < 0 else "check_after"
            run = self.edge_run(seed, cells, duty, side, delay, vfilt, vrep, CHECK_CYCLES, tag)
            flags = run.fine_hi if side == "hi" else run.fine_lo
            readings.append(bool(flags[-1]))
        # fine_lo is asserted before its edge, fine_hi after it
        return readings == ([True, False] if side == "lo" else [False, True])


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    corner = fit.Corner.from_environment()
    bench = Bench(corner)
    edges, rows, replicas, cells_of = [], [], {}, {}
    vrep = REPLICA_START

    # Each seed's two duties run side by side in two threads, one ngspice run each at a time
    for seed in mismatch.SEEDS:
        cells = cells_of[seed] = bench.cells(seed)
        vrep = replicas[seed] = bench.replica_level(seed, cells, vrep)

        def one_duty(duty, seed=seed, cells=cells, vrep=vrep):
            before = bench.expected(duty, "lo")
            low = bench.find_edge(seed, cells, duty, "lo", vrep)
            shift = 0.0 if before is None else low["edge"] - before[0]
            return duty, [("lo", low), ("hi", bench.find_edge(seed, cells, duty, "hi", vrep, shift))]

        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(one_duty, DUTIES))
        for duty, found_here in results:
            for side, found in found_here:
                edges.append(detector.Edge(seed, duty, side, found["edge"]))
                rows.append((seed, duty, side, found))

    # Table
    print(f"{'seed':8} {'duty %':>6} {'edge':>4} {'vrep mV':>8} {'run ns':>8} {'flip share':>17} "
          f"{'settled':>8} {'edge ns':>8} {'reach ps':>8} {'runs':>4}")
    for seed, duty, side, found in rows:
        threshold = found["threshold"]
        print(f"{seed:8} {100 * duty:6.0f} {side:>4} {replicas[seed] * 1e3:8.3f} {found['delay'] * 1e9:8.4f} "
              f"{threshold.low:8.4f}-{threshold.high:8.4f} {found['share']:8.4f} {found['edge'] * 1e9:8.4f} "
              f"{found['reach'] * 1e12:8.1f} {found['tries']:4d}")

    # Figures
    middles = detector.centres(edges)
    for duty in DUTIES:
        label = f"{100 * duty:.0f}"
        values = [value for (seed, at), value in middles.items() if at == duty]
        print(f"centre_ns_{label} = {np.mean(values) * 1e9:.4f}")
        for side in SIDES:
            group = [edge.delay for edge in edges if edge.duty == duty and edge.side == side]
            print(f"edge_{side}_ns_{label} = {np.mean(group) * 1e9:.4f}")
            print(f"edge_{side}_sd_ns_{label} = {np.std(group) * 1e9:.4f}")
            print(f"g_{side}_{label} = {bench.gains[(duty, side)]:.4f}")
            print(f"slope_{side}_per_ns_{label} = {bench.slopes[(duty, side)] * 1e-9:.4f}")
            print(f"flip_share_{side}_{label} = {np.mean(bench.flips[(duty, side)]):.4f}")
    distance, edge = detector.spread(edges)
    print(f"spread_ns = {distance * 1e9:.4f}")
    print(f"spread_at = {edge.seed} {100 * edge.duty:.0f} % {edge.side}")
    distance, worst = detector.worst_offset(edges)
    print(f"worst_at = {worst.seed} {100 * worst.duty:.0f} % {worst.side}")
    print(f"worst_delay_ns = {worst.delay * 1e9:.4f}")
    print(f"worst_seed = {list(mismatch.SEEDS).index(worst.seed) + 1}")
    print(f"worst_duty_pct = {100 * worst.duty:.0f}")
    print(f"worst_edge_hi = {int(worst.side == 'hi')}")
    print(f"reach_max_ps = {max(bench.reaches) * 1e12:.1f}")
    print(f"reach_mean_ps = {np.mean(bench.reaches) * 1e12:.1f}")
    print(f"reruns = {bench.reruns}")

    # The worst edge again, directly
    found = next(found for seed, duty, side, found in rows
                 if (seed, duty, side) == (worst.seed, worst.duty, worst.side))
    agrees = bench.check(worst.seed, cells_of[worst.seed], worst.duty, worst.side, found, replicas[worst.seed])
    print(f"direct_check = {int(agrees)}")
    print(f"vrep_drift_max_mv = {bench.drift * 1e3:.4f}")
    print(f"runs = {bench.runs}")
    print(f"step_stops = {' '.join(f'{limit * 1e12:.0f}ps:{count}' for limit, count in zip(MAX_STEPS, bench.stops))}")
    print(f"shorter_step_reruns = {len(bench.fallbacks)}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if not agrees:
        raise BenchError(f"the flag did not flip between {CHECK_OFFSET * 1e12:g} ps either side of the worst edge")
    if bench.drift > VREP_DRIFT:
        raise BenchError(f"vrep drifted {bench.drift * 1e3:.3f} mV in a run from its replica level")
    print(f"phase_offset_max_ns = {distance * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, detector.DetectorError, mismatch.MismatchError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
