#!/usr/bin/env python3
"""Locked phase at both window edges: refbuf and the counter's output stage into mixer, filter,
fineamp and wincmp, over 12 mismatch seeds at 45 and 55 % reference duty."""

import resource
import sys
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
STEP = 2e-12
MAX_STEP = 40e-12

# Each cycle's window share is sampled at the middle of the reference edge, and the flags are read
# late in the cycle, after wincmp has set them on that edge.
SAMPLE_AFTER = EDGE / 2
READ_AFTER = 3.5e-9

# Replica level: single-cycle averages 8 cycles apart near the end of the run
REPLICA_CYCLES = 24
REPLICA_SPACING = 8
REPLICA_START = 0.08

# Edge runs. Each run starts the filter so that the window share begins KICK below the threshold
# expected for its flag and settles BEYOND above it, so the flag flips during the run, and the
# run gives both the share at which it flipped and where the share settles.
CYCLES = 5
KICK = 0.03
BEYOND = 0.02
# The first run of each duty and flag has only the design's figures to aim with.
FIRST_CYCLES = 8
FIRST_KICK = 0.10
FIRST_BEYOND = 0.07
TRIES = 4
# A second settled run this far from the first gives the slope of the settled share
SLOPE_STEP = 0.05e-9
# The edge may lie this far from the run's own delay before a run closer to it is needed
REACH = 0.04e-9
# Priors: window centre 0.1 ns either side of quadrature at 45 and 55 % duty, g = 1, and the share
# moving 6 per volt of vrep - vfilt
CENTRE_PRIOR = {0.45: QUADRATURE - 0.1e-9, 0.55: QUADRATURE + 0.1e-9}
SLOPE_PRIOR = 0.5e9
LEVEL_PRIOR = -1 / 6.0
# Largest drift of vrep over a run from the replica level it starts at
VREP_DRIFT = 0.3e-3
# Direct check of the worst edge: settled runs this far either side of it
CHECK_OFFSET = 10e-12
CHECK_CYCLES = 5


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
vref refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})
rref refsrc ref {{200*rscale}}
vfb fbsrc 0 pulse(0 {{vdd}} {FIRST_EDGE + delay:.6e} {EDGE:.3e} {EDGE:.3e} {fb_high:.6e} {PERIOD:.6e})
rfb fbsrc t {{200*rscale}}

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
tran {STEP:.2e} {stop:.6e} 0 {MAX_STEP:.2e}
set wr_singlescale
set wr_vecnames
wrdata {name}.data {' '.join(SAVED)}
echo analysis done
.endc
.end
"""


def replica_deck(header, cells, name, vrep, cycles):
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
vref refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE:.4e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})
rref refsrc ref {{200*rscale}}
vfb fbsrc 0 pulse(0 {{vdd}} {FIRST_EDGE + QUADRATURE:.6e} {EDGE:.3e} {EDGE:.3e} {fb_high:.6e} {PERIOD:.6e})
rfb fbsrc t {{200*rscale}}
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
tran {STEP:.2e} {stop:.6e} 0 {MAX_STEP:.2e}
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
        self.thresholds = {side: [] for side in SIDES}
        self.drift = 0.0
        self.runs = 0
        self.longest = 0.0

    def cells(self, seed):
        text, _ = mismatch.apply(self.netlist, seed)
        path = self.corner.folder / f"cells_{seed}.spice"
        path.write_text(text + "\n" + fb_stage(text))
        return path

    def simulate(self, name, text, saved, starts):
        before = self.corner.cpu
        try:
            self.corner.run(name, text)
        except fit.FitError as error:
            raise BenchError(str(error)) from None
        self.runs += 1
        self.longest = max(self.longest, self.corner.cpu - before)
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
        time, columns = self.simulate(name, replica_deck(self.corner.header, cells, name, start, REPLICA_CYCLES),
                                      ["v(vrep)"], {"v(vrep)": start})
        last = REPLICA_CYCLES - 1
        averages = [measure.mean_value(time, columns["v(vrep)"], FIRST_EDGE + k * PERIOD, FIRST_EDGE + (k + 1) * PERIOD)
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

    def delay_for(self, duty, side, share):
        points = self.points.get((duty, side))
        slope = self.slopes.get((duty, side), SLOPE_PRIOR)
        if not points:
            return CENTRE_PRIOR[duty] + (share - 0.5) / slope
        delay, settled, _, _, _ = points[-1]
        return delay + (share - settled) / slope

    def vfilt_for(self, duty, side, share, vrep, seed=None):
        points = self.points.get((duty, side))
        if not points:
            return vrep + LEVEL_PRIOR * (share - 0.5)
        per_share = LEVEL_PRIOR
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            (_, share_a, level_a, rep_a, _), (_, share_b, level_b, rep_b, _) = points[-2:]
            per_share = ((level_b - rep_b) - (level_a - rep_a)) / (share_b - share_a)
            if not per_share < 0:
                per_share = LEVEL_PRIOR
        own = [point for point in points if point[4] == seed]
        _, settled, level, replica, _ = (own or points)[-1]
        return level + (vrep - replica) + per_share * (share - settled)

    # Search

    def find_edge(self, seed, cells, duty, side, vrep, first):
        """Delay at which this seed's flag flips in lock at one duty."""
        above = side == "hi"
        known = self.thresholds[side]
        expected = float(np.mean(known)) if known else fit.WINDOW[SIDES.index(side)]
        kick, beyond, count = (FIRST_KICK, FIRST_BEYOND, FIRST_CYCLES) if first else (KICK, BEYOND, CYCLES)
        start, target = expected - kick, expected + beyond
        low, high = -np.inf, np.inf
        for attempt in range(TRIES):
            delay = self.delay_for(duty, side, target)
            vfilt = self.vfilt_for(duty, side, start, vrep, seed)
            run = self.edge_run(seed, cells, duty, side, delay, vfilt, vrep, count, f"run{attempt}")
            flags = run.fine_hi if above else run.fine_lo
            bounds = detector.threshold(run.window, flags, above)
            low, high = max(low, bounds.low), min(high, bounds.high)
            if not low < high:
                raise BenchError(f"{seed} at {100 * duty:g} %: the {side} flag's runs disagree on its threshold")
            share = detector.settled(run.window, within=2e-4)
            ring = detector.settled(run.share, within=2e-4)
            level = detector.settled(run.vfilt, within=1e-5)
            self.points.setdefault((duty, side), []).append((delay, share, level, vrep, seed))
            threshold = detector.Threshold(low, high)
            if threshold.found:
                slope = self.slopes.get((duty, side), SLOPE_PRIOR)
                edge = detector.edge_delay(delay, share, threshold.middle, slope)
                if abs(edge - delay) <= REACH or attempt == TRIES - 1:
                    return {"edge": edge, "delay": delay, "share": share, "ring": ring, "threshold": threshold,
                            "tries": attempt + 1, "reach": abs(edge - delay)}
                start, target = threshold.middle - KICK, threshold.middle + BEYOND
            elif high == np.inf:
                # the share never reached the threshold: aim beyond the highest share seen
                start, target = low - KICK / 2, low + 2 * BEYOND
            else:
                # the flag was asserted from the first cycle: start further below
                start, target = high - 2 * KICK, high + BEYOND / 2
        raise BenchError(f"{seed} at {100 * duty:g} % duty: no flip of fine_{side} in {TRIES} runs "
                         f"(threshold between {low:.4f} and {high:.4f})")

    def slope_run(self, seed, cells, duty, side, vrep, found):
        """A settled run on the other side of the edge, for the slope of the settled share and g."""
        other = 2 * found["edge"] - found["delay"]
        if abs(other - found["delay"]) < SLOPE_STEP:
            other = found["delay"] + np.sign(other - found["delay"] or -1.0) * SLOPE_STEP
        predicted = found["share"] + (other - found["delay"]) * self.slopes.get((duty, side), SLOPE_PRIOR)
        vfilt = self.vfilt_for(duty, side, predicted, vrep, seed)
        run = self.edge_run(seed, cells, duty, side, other, vfilt, vrep, CYCLES, "slope")
        share = detector.settled(run.window, within=2e-4)
        ring = detector.settled(run.share, within=2e-4)
        level = detector.settled(run.vfilt, within=1e-5)
        self.points[(duty, side)].append((other, share, level, vrep, seed))
        self.slopes[(duty, side)] = detector.slope([found["delay"], other], [found["share"], share])
        self.gains[(duty, side)] = detector.fine_gain([found["delay"], other], [found["ring"], ring], duty)
        flags = run.fine_hi if side == "hi" else run.fine_lo
        bounds = detector.threshold(run.window, flags, side == "hi")
        low, high = max(found["threshold"].low, bounds.low), min(found["threshold"].high, bounds.high)
        if not low < high:
            raise BenchError(f"{seed} at {100 * duty:g} %: the {side} flag's slope run disagrees on its threshold")
        found["threshold"] = detector.Threshold(low, high)
        found["edge"] = detector.edge_delay(found["delay"], found["share"], found["threshold"].middle,
                                            self.slopes[(duty, side)])

    def check(self, seed, cells, duty, side, found, vrep):
        """Settled runs either side of an edge: the flag must differ between them."""
        readings = []
        slope = self.slopes[(duty, side)]
        for offset in (-CHECK_OFFSET, CHECK_OFFSET):
            delay = found["edge"] + offset
            predicted = found["share"] + (delay - found["delay"]) * slope
            vfilt = self.vfilt_for(duty, side, predicted, vrep, seed)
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

    for number, seed in enumerate(mismatch.SEEDS):
        cells = cells_of[seed] = bench.cells(seed)
        vrep = replicas[seed] = bench.replica_level(seed, cells, vrep)
        for duty in DUTIES:
            for side in SIDES:
                first = (duty, side) not in bench.points
                found = bench.find_edge(seed, cells, duty, side, vrep, first)
                if number == 0:
                    bench.slope_run(seed, cells, duty, side, vrep, found)
                bench.thresholds[side].append(found["threshold"].middle)
                edges.append(detector.Edge(seed, duty, side, found["edge"]))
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
        print(f"centre_ns_{label} = {np.mean(values) * 1e9:.4f}")
        for side in SIDES:
            group = [edge.delay for edge in edges if edge.duty == duty and edge.side == side]
            print(f"edge_{side}_ns_{label} = {np.mean(group) * 1e9:.4f}")
            print(f"edge_{side}_sd_ns_{label} = {np.std(group) * 1e9:.4f}")
            print(f"g_{side}_{label} = {bench.gains[(duty, side)]:.4f}")
        print(f"threshold_lo_mean = {np.mean(bench.thresholds['lo']):.4f}")
        print(f"threshold_hi_mean = {np.mean(bench.thresholds['hi']):.4f}")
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
    print(f"runs = {bench.runs}")
    print(f"longest_run_cpu_s = {bench.longest:.1f}")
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
