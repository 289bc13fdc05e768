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
# ngspice stops with "timestep too small" at node ref in a reference edge when its step may grow
# past 5 ps (10 ps at tt, and less at ff, as the model fit's detector deck found), whatever the
# integration method, tolerances, solver or the 200 ohm source: two inverters on a 40 ps ramp stop
# alone. A run that stops is run again at the next limit.
MAX_STEPS = (5e-12, 3e-12, 2e-12)

# Each cycle's window share is sampled at the middle of the reference edge, and the flags are read
# late in the cycle, after wincmp has set them on that edge.
SAMPLE_AFTER = EDGE / 2
READ_AFTER = 3.5e-9

# Replica level: single-cycle averages 5 cycles apart at the end of the run
REPLICA_CYCLES = 16
REPLICA_SPACING = 5
REPLICA_START = 0.08

# Edge runs. A run holds one delay and starts the filter KICK off its settled level, on the far
# side of the flag's threshold, so the flag flips on the way if the threshold lies between. Each run
# gives the window share at which the flag flipped (or a bound on it) and, from three cycles by
# Aitken's extrapolation, where the share settles at that delay. The next delay comes from the
# settled shares of the runs so far, until a run lies within REACH of the flip and the flip's
# share is known to within WIDTH. The first cycle is left out, because the mixer starts it from
# its operating point rather than on its ripple.
CYCLES = 4
FIRST_CYCLES = 6
KICK = 10e-3
FIRST_KICK = 20e-3
NEAR_KICK = 3e-3
# Where the next run aims past a flip share that is bounded on one side only
OPEN_STEP = 0.04
TRIES = 6
REACH = 20e-12
WIDTH = 10e-12
# Largest move from one run's delay to the next
STRIDE = 0.3e-9
# Settled runs this far either side of seed_01's edge give g when its own runs are closer
SLOPE_STEP = 0.05e-9
# Priors for the first seed: centre 0.1 ns either side of quadrature at 45 and 55 % duty, edges
# 0.26 ns either side of it (g = 1), the window share rising 0.5 a nanosecond of delay and the
# filter falling 83 mV a nanosecond, from vrep at the centre
CENTRE_PRIOR = {0.45: QUADRATURE - 0.1e-9, 0.55: QUADRATURE + 0.1e-9}
EDGE_PRIOR = 0.26e-9
SLOPE_PRIOR = 0.5e9
LEVEL_PRIOR = -83e6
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
        # settled points by duty and flag: delay, window share, vfilt, the seed's vrep and the seed
        self.points = {}
        self.slopes = {}
        self.gains = {}
        self.found = []
        self.thresholds = {side: [] for side in SIDES}
        self.drift = 0.0
        self.runs = 0
        self.reach = 0.0
        self.fallbacks = []
        self.lock = threading.Lock()

    def cells(self, seed):
        text, _ = mismatch.apply(self.netlist, seed)
        path = self.corner.folder / f"cells_{seed}.spice"
        path.write_text(text + "\n" + fb_stage(text))
        return path

    def simulate(self, name, text, saved, starts):
        for index, limit in enumerate(MAX_STEPS):
            run = name if index == 0 else f"{name}_{limit * 1e12:.0f}ps"
            try:
                self.corner.run(run, text.replace(LIMIT, f"{limit:.1e}"))
                break
            except fit.OperatingPointError as error:
                raise BenchError(str(error)) from None
            except fit.FitError as error:
                log = (self.corner.folder / f"{run}.log").read_text().lower()
                if "timestep too small" not in log or limit == MAX_STEPS[-1]:
                    raise BenchError(str(error)) from None
                with self.lock:
                    self.fallbacks.append(run)
        name = run
        with self.lock:
            self.runs += 1
        try:
            time, columns = measure.read_wrdata(self.corner.folder / f"{name}.data", saved)
        except measure.MeasureError as error:
            raise BenchError(str(error)) from None
        # ngspice goes on when gmin stepping fails, with the .ic nodes anywhere, so the start is checked
        for node, level in starts.items():
            if abs(columns[node][0] - level) > 1e-3:
                raise BenchError(f"{name}: {node} starts at {columns[node][0] * 1e3:.2f} mV, "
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
        self.drift = max(self.drift, abs(run.vrep[-1] - vrep))
        return run

    # Aim

    def level_at(self, duty, delay, vrep):
        """Settled vfilt at a delay, from every settled run at this duty, less each run's vrep."""
        points = [(point[0], point[1] - point[3]) for point in self.points.get(duty, [])]
        if not points:
            return vrep + LEVEL_PRIOR * (delay - CENTRE_PRIOR[duty])
        delays = np.array([point[0] for point in points])
        levels = np.array([point[1] for point in points])
        near = np.argsort(np.abs(delays - delay))[:4]
        if np.ptp(delays[near]) < 20e-12:
            slope, offset = LEVEL_PRIOR, levels[near[0]] - LEVEL_PRIOR * delays[near[0]]
        else:
            slope, offset = np.polyfit(delays[near], levels[near], 1)
        return vrep + offset + slope * delay

    def edge_guess(self, duty, side):
        found = [edge for edge in self.found if edge.duty == duty and edge.side == side]
        if found:
            return float(np.mean([edge.delay for edge in found]))
        return CENTRE_PRIOR[duty] + (EDGE_PRIOR if side == "hi" else -EDGE_PRIOR)

    def slope_of(self, duty, side):
        return self.slopes.get((duty, side), SLOPE_PRIOR)

    # Search

    def find_edge(self, seed, cells, duty, side, vrep, first):
        """Delay at which this seed's flag flips in lock at one duty."""
        above = side == "hi"
        # start outside the window: a higher vfilt is a lower share
        sign = 1.0 if side == "lo" else -1.0
        delay = self.edge_guess(duty, side)
        own, low, high = [], -np.inf, np.inf
        for attempt in range(TRIES):
            kick = (FIRST_KICK if first else KICK) if attempt == 0 or not np.isfinite(high - low) else NEAR_KICK
            vfilt = self.level_at(duty, delay, vrep) + sign * kick
            count = FIRST_CYCLES if first and attempt == 0 else CYCLES
            run = self.edge_run(seed, cells, duty, side, delay, vfilt, vrep, count, f"run{attempt}")
            flags = run.fine_hi if above else run.fine_lo
            bounds = detector.threshold(run.window[1:], flags[1:], above)
            low, high = max(low, bounds.low), min(high, bounds.high)
            if not low < high:
                raise BenchError(f"{seed} at {100 * duty:g} %: the runs of fine_{side} disagree on its threshold")
            share = detector.settled(run.window[1:], within=2e-4)
            ring = detector.settled(run.share[1:], within=2e-4)
            level = detector.settled(run.vfilt[1:], within=1e-5)
            own.append((delay, share, ring))
            with self.lock:
                self.points.setdefault(duty, []).append((delay, level, share, vrep, seed))

            # where the settled share meets the threshold, or its bound
            if np.isfinite(low) and np.isfinite(high):
                target = 0.5 * (low + high)
            elif np.isfinite(low):
                target = max(low, max(point[1] for point in own)) + OPEN_STEP
            else:
                target = min(high, min(point[1] for point in own)) - OPEN_STEP
            slope = self.local_slope(own, target) or self.slope_of(duty, side)
            nearest = min(own, key=lambda point: abs(point[1] - target))
            edge = detector.edge_delay(nearest[0], nearest[1], target, slope)
            width = (high - low) / 2 / slope
            if np.isfinite(width) and width <= WIDTH and abs(edge - nearest[0]) <= REACH:
                with self.lock:
                    self.reach = max(self.reach, abs(edge - nearest[0]))
                return {"edge": edge, "delay": nearest[0], "share": nearest[1], "threshold": detector.Threshold(low, high),
                        "tries": attempt + 1, "runs": own, "slope": slope}
            delay = float(np.clip(edge, delay - STRIDE, delay + STRIDE))
        raise BenchError(f"{seed} at {100 * duty:g} % duty: fine_{side} not pinned in {TRIES} runs "
                         f"(flip share {low:.4f} to {high:.4f}, last delay {delay * 1e9:.4f} ns)")

    @staticmethod
    def local_slope(own, target):
        """Slope of the settled share through the two runs nearest the target share, if they are apart
        and the share rises."""
        if len(own) < 2:
            return None
        first, second = sorted(own, key=lambda point: abs(point[1] - target))[:2]
        if abs(second[0] - first[0]) < 5e-12:
            return None
        slope = (second[1] - first[1]) / (second[0] - first[0])
        return slope if slope > 0 else None

    def gain(self, seed, cells, duty, side, vrep, found):
        """g and the settled share's slope from two runs about the edge, one more run if needed."""
        runs = sorted(found["runs"], key=lambda point: abs(point[0] - found["edge"]))
        pair = None
        for other in runs[1:]:
            if abs(other[0] - runs[0][0]) >= SLOPE_STEP / 2:
                pair = (runs[0], other)
                break
        if pair is None:
            delay = found["edge"] + (SLOPE_STEP if runs[0][0] <= found["edge"] else -SLOPE_STEP)
            vfilt = self.level_at(duty, delay, vrep)
            run = self.edge_run(seed, cells, duty, side, delay, vfilt, vrep, CYCLES, "slope")
            point = (delay, detector.settled(run.window[1:], within=2e-4), detector.settled(run.share[1:], within=2e-4))
            with self.lock:
                self.points[duty].append((delay, detector.settled(run.vfilt[1:], within=1e-5), point[1], vrep, seed))
            pair = (runs[0], point)
        (delay_a, share_a, ring_a), (delay_b, share_b, ring_b) = pair
        with self.lock:
            self.slopes[(duty, side)] = detector.slope([delay_a, delay_b], [share_a, share_b])
            self.gains[(duty, side)] = detector.fine_gain([delay_a, delay_b], [ring_a, ring_b], duty)

    def check(self, seed, cells, duty, side, found, vrep):
        """Runs started settled either side of an edge: the flag must differ between them."""
        readings = []
        for offset in (-CHECK_OFFSET, CHECK_OFFSET):
            delay = found["edge"] + offset
            vfilt = self.level_at(duty, delay, vrep)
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

    # Each seed's two duties run side by side, one ngspice run each at a time
    for number, seed in enumerate(mismatch.SEEDS):
        cells = cells_of[seed] = bench.cells(seed)
        vrep = replicas[seed] = bench.replica_level(seed, cells, vrep)

        def one_duty(duty, seed=seed, cells=cells, vrep=vrep, number=number):
            found_here = []
            for side in SIDES:
                first = number == 0
                found = bench.find_edge(seed, cells, duty, side, vrep, first)
                if number == 0:
                    bench.gain(seed, cells, duty, side, vrep, found)
                found_here.append((side, found))
            return duty, found_here

        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(one_duty, DUTIES))
        for duty, found_here in results:
            for side, found in found_here:
                bench.thresholds[side].append(found["threshold"].middle)
                edges.append(detector.Edge(seed, duty, side, found["edge"]))
                bench.found.append(edges[-1])
                rows.append((seed, duty, side, found))

    # Table
    print(f"{'seed':8} {'duty %':>6} {'edge':>4} {'vrep mV':>8} {'run ns':>8} {'threshold':>17} "
          f"{'settled':>8} {'flip ns':>8} {'tries':>5}")
    for seed, duty, side, found in rows:
        threshold = found["threshold"]
        print(f"{seed:8} {100 * duty:6.0f} {side:>4} {replicas[seed] * 1e3:8.3f} {found['delay'] * 1e9:8.4f} "
              f"{threshold.low:8.4f}-{threshold.high:8.4f} {found['share']:8.4f} {found['edge'] * 1e9:8.4f} "
              f"{found['tries']:5d}")

    # Figures
    middles = detector.centres(edges)
    for duty in DUTIES:
        label = f"{100 * duty:.0f}"
        values = [value for (seed, at), value in middles.items() if at == duty]
        print(f"centre_middle_ns_{label} = {np.mean(values) * 1e9:.4f}")
        for side in SIDES:
            group = [edge.delay for edge in edges if edge.duty == duty and edge.side == side]
            print(f"edge_{side}_ns_{label} = {np.mean(group) * 1e9:.4f}")
            print(f"edge_{side}_sd_ns_{label} = {np.std(group) * 1e9:.4f}")
            print(f"g_{side}_{label} = {bench.gains[(duty, side)]:.4f}")
    for side in SIDES:
        print(f"flip_share_{side}_mean = {np.mean(bench.thresholds[side]):.4f}")
    distance, edge = detector.spread(edges)
    print(f"spread_ns = {distance * 1e9:.4f}")
    print(f"spread_at = {edge.seed} {100 * edge.duty:.0f} % {edge.side}")
    distance, worst = detector.worst_offset(edges)
    print(f"worst_at = {worst.seed} {100 * worst.duty:.0f} % {worst.side}")
    print(f"worst_delay_ns = {worst.delay * 1e9:.4f}")
    print(f"worst_seed = {list(mismatch.SEEDS).index(worst.seed) + 1}")
    print(f"worst_duty_pct = {100 * worst.duty:.0f}")
    print(f"worst_edge_hi = {int(worst.side == 'hi')}")

    # The worst edge again, directly
    found = next(found for seed, duty, side, found in rows
                 if (seed, duty, side) == (worst.seed, worst.duty, worst.side))
    agrees = bench.check(worst.seed, cells_of[worst.seed], worst.duty, worst.side, found, replicas[worst.seed])
    print(f"direct_check = {int(agrees)}")
    print(f"vrep_drift_max_mv = {bench.drift * 1e3:.4f}")
    print(f"reach_max_ns = {bench.reach * 1e9:.4f}")
    print(f"runs = {bench.runs}")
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
