#!/usr/bin/env python3
"""Corrected port duty over 12 mismatch seeds at the bands nearest 6 and 8 GHz."""

import argparse
import csv
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lecuro import duty, fit, measure, mismatch  # noqa: E402

TARGETS = (6.0e9, 8.0e9)
RAW_CODE = 32
TRIM_MIDDLE = 32
STEP = 1e-12
PORT_LOAD = "150f"

# Reference as in the loop benches
REF_PERIOD = 4e-9
REF_EDGE = 40e-12
REF_DUTY = 0.45

# Code bits from the controller: real edges behind the resistance of a small logic output
BIT_EDGE = 20e-12
BIT_RESISTANCE = "1k"

# Chain transients: the ring runs within 0.2 ns of its kick and the port's duty settles within about two
# cycles more (0.2 % high on the third cycle at ss_0p665v_125c, 8 GHz), and a code change reaches the
# port within one cycle, so each code is held 3.4 periods and read over its last two whole cycles.
START = 0.45e-9
HOLD_PERIODS = 3.4
SETTLE_PERIODS = 0.7
CURVE_CODES = (0, 16, 24, 32, 40, 48, 63)
# Ring frequency against its input current: currents of these codes, each held long enough for two
# cycles of the slowest band after the ring's input node has settled
STAIR_CODES = (0, 13, 26, 38, 51, 63)
STAIR_HOLD = 0.8e-9
STAIR_READ = 0.6e-9
# Codes asked for around a code that the rule reached without a reading
REACH = 2
ROUNDS = 6

# Detector runs: the clock input held at a level, so both averages sit on it from the operating point,
# and one decision on ref's first edge
DETECTOR_REF_DELAY = 0.1e-9
DETECTOR_STOP = DETECTOR_REF_DELAY + REF_EDGE / 2 + 0.15e-9
DETECTOR_STEP = 2e-12
LADDER = 0.3e-3
LADDER_STEPS = 8
RESOLUTION = 0.1e-3

# Whole-chain runs: four port cycles after the start has settled and before ref's first edge, for the
# averages' start errors
WHOLE_CYCLES = 4
WHOLE_READ = 0.15e-9
# va_mid reaches the comparator only through va, so its start may be further off
START_TOLERANCE = np.array([0.5e-3, 0.1e-3])
START_TRIES = 6
WHOLE_STEPS_OUT = 3

DCC_NETS = {"in": "out2", "ictl": "ictl", "out": "trimmed", "vdd": "vdd", "vss": "0",
            **{f"dcc{bit}": f"dcc{bit}" for bit in range(6)}}
DET_NETS = {"clk": "clk_out", "ref": "ref", "chop": "chop", "zero": "zero", "duty_hi": "duty_hi", "vdd": "vdd",
            "vss": "0", **{f"trim{bit}": f"trim{bit}" for bit in range(6)}}


class BenchError(RuntimeError):
    """A run or a search that can't give a figure."""


# Ports as the netlist has them

def subckt_ports(netlist, name):
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                fields += following[1:].split()
            return fields[2:]
    raise BenchError(f"the netlist has no subcircuit {name}")


def instance(name, cell, nets, netlist):
    wanted = subckt_ports(netlist, cell)
    unknown = [port for port in wanted if port not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports {', '.join(unknown)} that this bench does not drive")
    return f"{name} {' '.join(nets[port] for port in wanted)} {cell}\n"


@dataclass
class Cells:
    """What the netlist's dcc and dutydet offer: the dcc's current input and the detector's trim."""
    dcc_current: bool
    trim: bool

    @classmethod
    def read(cls, netlist):
        dcc = subckt_ports(netlist, "dcc")
        det = subckt_ports(netlist, "dutydet")
        trims = [port for port in det if port.startswith("trim")]
        if trims and (sorted(trims) != sorted(f"trim{bit}" for bit in range(6)) or "zero" not in det):
            raise BenchError(f"dutydet has trim ports {', '.join(trims)}; six bits and zero are needed")
        return cls("ictl" in dcc, bool(trims))


# Sources

def static_bits(name, code):
    return "".join(f"v{name}{bit} {name}{bit} 0 {{vdd*{(code >> bit) & 1}}}\n" for bit in range(6))


def stepped_bits(schedule):
    """dcc code bits through the schedule, each from a source with real edges behind a resistor."""
    lines = []
    for bit in range(6):
        points = [(0.0, (schedule[0][0] >> bit) & 1)]
        for (before, _, _), (after, start, _) in zip(schedule, schedule[1:]):
            points += [(start, (before >> bit) & 1), (start + BIT_EDGE, (after >> bit) & 1)]
        text = " ".join(f"{time:.6e} {{vdd*{level}}}" for time, level in points)
        lines.append(f"vdcc{bit} dcc{bit}_src 0 pwl {text}\n")
    return "".join(lines) + BIT_LINES


def held_bits(code):
    return "".join(f"vdcc{bit} dcc{bit}_src 0 {{vdd*{(code >> bit) & 1}}}\n" for bit in range(6)) + BIT_LINES


BIT_LINES = "".join(f"rdcc{bit} dcc{bit}_src dcc{bit} {BIT_RESISTANCE}\ncw_dcc{bit} dcc{bit} 0 {{cwire}}\n"
                    for bit in range(6))


def ref_source(delay):
    high = REF_DUTY * REF_PERIOD - REF_EDGE
    return (f"vref ref_src 0 pulse(0 {{vdd}} {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} {REF_PERIOD:.6e})\n"
            "rref ref_src ref 200\n")


def detector_controls(chop, zero, trim):
    text = f"vchop chop 0 {{vdd*{chop}}}\nvzero zero 0 {{vdd*{zero}}}\n"
    return text + static_bits("trim", TRIM_MIDDLE if trim is None else trim)


# The controller's input on duty_hi, and the divider's input on tspc2
DUTY_HI_LOAD = """nhi_p duty_hi_b duty_hi vdd vdd pmos_lvt l=20n nfin=1
nhi_n duty_hi_b duty_hi 0 0 nmos_lvt l=20n nfin=1
"""
HALF_LOAD = """nhalf_p half_b half vdd vdd pmos_lvt l=20n nfin=3
nhalf_n half_b half 0 0 nmos_lvt l=20n nfin=2
"""

FEED_LEVELS = """ven en 0 {vdd}
vfast fast 0 0
vsearch search 0 {vdd}
vfilt vfilt 0 0.08
vrep vrep 0 0.08
"""

# bias, cdac and fineamp at its search level into the ring's input, with wincmp's input diodes on the
# fineamp's window outputs
FEED = """xbias en fast vbp vbn vdd 0 bias
xcdac code5 code4 code3 code2 code1 code0 vbp FEED itail vdd 0 cdac
xfineamp vfilt vrep search itail FEED wa wb vdd 0 fineamp
nwa wa wa 0 0 nmos_slvt l=20n nfin=4
nwb wb wb 0 0 nmos_slvt l=20n nfin=4
cw_itail itail 0 {cwire}
"""

RING = "xring ictl en out1 out2 out3 vdd 0 ring\nxtspc2 out1 half vdd 0 tspc2\n" + HALF_LOAD
RING_WIRES = "".join(f"cw_{net} {net} 0 {{cwire}}\n" for net in ("ictl", "out1", "out2", "out3", "half"))
WIRES = RING_WIRES + "cw_trimmed trimmed 0 {cwire}\n"


def port(netlist):
    return (instance("xdcc", "dcc", DCC_NETS, netlist) + "xdriver trimmed clk_out vdd 0 driver\n"
            + f"cport clk_out 0 {PORT_LOAD}\n" + instance("xdet", "dutydet", DET_NETS, netlist) + DUTY_HI_LOAD)


def control(name, analysis, saved):
    return f""".options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
wrdata {name}.data {' '.join(saved)}
echo analysis done
.endc
.end
"""


def ring_input(text):
    """The ring's input stack (the devices in the path from ictl to vss) as a subcircuit of its own,
    with each device's mismatch draw as the ring carries it."""
    inside, devices = False, []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "ring"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0].lower() in "mn" and len(fields) > 5:
            devices.append(fields)
    reached, path = {"ictl"}, []
    while True:
        found = [fields for fields in devices if fields not in path and (fields[1] in reached or fields[3] in reached)]
        if not found:
            break
        path += found
        reached |= {node for fields in found for node in (fields[1], fields[3]) if node not in ("vss", "vdd")}
    if not path or any("vdd" in (fields[1], fields[3]) for fields in path):
        raise BenchError("the ring's input is not a stack of devices from ictl to vss")
    return "\n".join([".subckt duty_ring_input ictl vss", *(" ".join(fields) for fields in path),
                      ".ends duty_ring_input", ""])


def currents_deck(name, header, cells, codes, vdd):
    """The ring's input current at each band code from operating points of bias, cdac and fineamp (search
    set) into the ring's input stack. The ring's oscillating stages have no part in the current, and
    they made each operating point take gmin stepping (about 1.8 CPU s a code at typical)."""
    sweep = []
    for code in codes:
        sweep += [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(6)]
        sweep += ["op", "print i(vsense)"]
    return (f"* duty bench ring input currents {name}\n.include {header}\n.include {cells}\n"
            + ring_input(Path(cells).read_text())
            + "vdd vdd 0 {vdd}\n" + FEED_LEVELS + static_bits("code", codes[0]) + FEED.replace("FEED", "ictl_feed")
            + "vsense ictl_feed ictl 0\ncw_feed ictl_feed 0 {cwire}\ncw_ictl ictl 0 {cwire}\n"
            + "xinput ictl 0 duty_ring_input\n"
            + ".control\nset num_threads=1\n" + "\n".join(sweep) + "\necho analysis done\n.endc\n.end\n")


def chain_deck(name, header, cells, netlist, current, bits, stop, start_level):
    """The ring fed at a seed's own input current, with tspc2 on out1, dcc from out2, the driver into the
    port load and dutydet on the port, its averages started at `start_level`.

    Bias, cdac and fineamp only hold their operating point through such a run, and they are about 460
    of the chain's 640 transistors, so a current source carries each seed's own current from
    `currents_deck` instead. The whole-chain runs keep them and check the difference."""
    if np.isscalar(current):
        feed = f"iring vdd ictl {current:.6e}\n"
    else:
        feed = f"iring vdd ictl pwl {' '.join(f'{time:.6e} {value:.6e}' for time, value in current)}\n"
    return (f"* duty chain {name}\n.include {header}\n.include {cells}\n"
            "vdd vdd 0 {vdd}\nven en 0 {vdd}\n" + feed + RING + port(netlist)
            + "vref ref 0 0\n" + detector_controls(0, 0, None) + bits + WIRES
            + f".ic v(xring.stage1)=0 v(xdet.va_mid)={start_level:.6f} v(xdet.va)={start_level:.6f}\n"
            + "NODESETS" + control(name, f"tran {STEP:.1e} {stop:.6e} 0 {STEP:.1e}", ["v(clk_out)"]))


def detector_deck(name, header, cells, netlist, level, chop, zero, trim, hint, divider):
    """dutydet with its clock input held at a level, so both averages sit on it from the operating point,
    and one decision on ref's first edge."""
    step = DETECTOR_STEP / divider
    latch = ".nodeset" if hint else "*"
    return (f"* duty bench detector {name}\n.include {header}\n.include {cells}\n"
            f"vdd vdd 0 {{vdd}}\nvlevel clk_out 0 {level:.7f}\n" + ref_source(DETECTOR_REF_DELAY)
            + detector_controls(chop, zero, trim) + instance("xdet", "dutydet", DET_NETS, netlist) + DUTY_HI_LOAD
            + f"{latch} v(xdet.q)=0 v(xdet.qb)={{vdd}}\n"
            + control(name, f"tran {step:.2e} {DETECTOR_STOP:.6e} 0 {step:.2e}", ["v(duty_hi)"]))


WHOLE_SAVED = ["v(clk_out)", "v(xdet.va_mid)", "v(xdet.va)", "v(xdet.vm)", "v(duty_hi)"]


def whole_deck(name, header, cells, netlist, band, dcc_code, chop, trim, starts, sample, stop, hint, divider):
    """The whole chain as in the core: bias, cdac and fineamp (search set) feed the ring, and dutydet
    is clocked by ref with its averages started on their trajectories."""
    step = STEP / divider
    latch = ".nodeset" if hint else "*"
    return (f"* duty whole chain {name}\n.include {header}\n.include {cells}\n"
            "vdd vdd 0 {vdd}\n" + FEED_LEVELS + static_bits("code", band) + FEED.replace("FEED", "ictl")
            + RING + port(netlist) + ref_source(sample - REF_EDGE / 2) + detector_controls(chop, 0, trim)
            + held_bits(dcc_code) + WIRES
            + f".ic v(xring.stage1)=0 v(xdet.va_mid)={starts['va_mid']:.7f} v(xdet.va)={starts['va']:.7f}\n"
            + f"{latch} v(xdet.q)=0 v(xdet.qb)={{vdd}}\n"
            + "NODESETS" + control(name, f"tran {step:.2e} {stop:.6e} 0 {step:.2e}", WHOLE_SAVED))


# Runs

INITIAL = ("xring.stage1", "xdet.va_mid", "xdet.va")
AVERAGES = ("va_mid", "va")


@dataclass
class Runner:
    folder: Path
    vdd: float
    cpu: dict = field(default_factory=dict)
    runs: int = 0
    nodesets: dict = field(default_factory=dict)
    retries: list = field(default_factory=list)

    def run(self, name, text, kind):
        """One deck; None when it ran through, or what stopped it."""
        text = text.replace("NODESETS", "".join(
            f".nodeset v({node})={value:.6g}\n" for node, value in self.nodesets.get(kind, {}).items()))
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        (self.folder / f"{name}.data").unlink(missing_ok=True)
        log, code, stopped, seconds = fit.run_measured(["ngspice", "-b", path.name], self.folder)
        (self.folder / f"{name}.log").write_text(log)
        self.cpu[kind] = self.cpu.get(kind, 0.0) + seconds
        self.runs += 1
        if stopped:
            return "no operating point"
        for sign in ("timestep too small", "simulation(s) aborted", "doanalyses"):
            if sign in log.lower():
                return sign
        if code != 0 or "analysis done" not in log:
            return f"exit code {code}"
        return None

    def simulate(self, name, build, kind, saved):
        """Run a deck and read its waveforms. A failed run is tried again with a hint for the output
        latch and then at a quarter of the step, because a latch that starts at its balance point can
        stop the step where it resolves."""
        for hint, divider in ((False, 1), (True, 1), (True, 4)):
            failure = self.run(name, build(hint, divider), kind)
            if failure is None:
                break
            self.retries.append(f"{name} ({failure})")
        else:
            raise BenchError(f"{name}: ngspice failed ({failure}); see {self.folder / (name + '.log')}")
        try:
            return measure.read_wrdata(self.folder / f"{name}.data", saved)
        except measure.MeasureError as error:
            raise BenchError(f"{name}: {error}") from None

    def learn(self, kind, name, text):
        """Node voltages at the start of a deck's transient, which later decks of the kind take as
        nodesets, so that each seed's operating point takes a few Newton steps instead of gmin stepping."""
        text = re.sub(r"^tran .*$", "tran 1p 2p 0 1p", text, count=1, flags=re.M)
        text = re.sub(r"^wrdata .*$", f"wrdata {name}.data all", text, count=1, flags=re.M)
        failure = self.run(name, text, kind)
        if failure:
            raise BenchError(f"{name}: ngspice failed ({failure}); see {self.folder / (name + '.log')}")
        rows = [row.split() for row in (self.folder / f"{name}.data").read_text().splitlines() if row.strip()]
        if len(rows) < 2 or rows[0][0].lower() != "time" or len(rows[0]) != len(rows[1]):
            raise BenchError(f"{name}: the start's node voltages are not one row under their names")
        self.nodesets[kind] = {node: float(value) for node, value in zip(rows[0][1:], rows[1][1:])
                               if "#" not in node and node not in INITIAL}


def cpu_seconds(runner):
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + sum(runner.cpu.values())


# The bench

@dataclass
class Seed:
    name: str
    cells: Path
    currents: dict = field(default_factory=dict)
    trim: object = None
    flips: list = field(default_factory=list)
    readings: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)
    composed: list = field(default_factory=list)
    chain_runs: int = 0
    first_runs: dict = field(default_factory=dict)


class Bench:
    def __init__(self, folder, header, netlist_path, vdd):
        self.folder, self.header, self.vdd = folder, header, vdd
        self.netlist = netlist_path.read_text()
        self.nominal_cells = netlist_path
        self.cells = Cells.read(self.netlist)
        self.runner = Runner(folder, vdd)
        self.periods = {}
        self.curves = {}
        self.nominal_currents = {}
        self.stair = None
        # Start of each average less the port level, and how the start errors move with it. The port
        # sits at one rail until the ring runs, which puts the same error on every whole-chain run, so
        # what one run learns serves the next.
        self.excess = np.zeros(2)
        self.jacobian = np.eye(2)
        self.last = None

    # Bands

    def currents(self, tag, cells, codes):
        name = f"currents_{tag}"
        text = currents_deck(name, self.header, cells, codes, self.vdd)
        failure = self.runner.run(name, text, "currents")
        if failure:
            raise BenchError(f"{name}: ngspice failed ({failure}); see {self.folder / (name + '.log')}")
        log = (self.folder / f"{name}.log").read_text()
        values = [float(value) for value in re.findall(r"^i\(vsense\) = (\S+)", log, flags=re.M)]
        if len(values) != len(codes) or not all(value > 0 for value in values):
            raise BenchError(f"{name}: {len(values)} positive currents of {len(codes)}; see {name}.log")
        return dict(zip(codes, values))

    def bands(self):
        """Codes whose band centres lie nearest the target frequencies, from the nominal ring's frequency
        against its input current and the input current at the codes about each target."""
        currents = self.currents("nominal", self.nominal_cells, list(STAIR_CODES))
        steps = [currents[code] for code in STAIR_CODES]
        points = [(0.0, steps[0])]
        for index in range(1, len(steps)):
            change = START + index * STAIR_HOLD
            points += [(change - 20e-12, steps[index - 1]), (change, steps[index])]
        stop = START + len(steps) * STAIR_HOLD
        name = "stair_nominal"
        text = chain_deck(name, self.header, self.nominal_cells, self.netlist, points, held_bits(RAW_CODE), stop,
                          self.vdd / 2)
        self.runner.learn("chain", "op_chain", text)
        time, columns = self.runner.simulate(name, lambda hint, divider: text, "stair", ["v(clk_out)"])
        frequencies = []
        for index in range(len(steps)):
            end = START + (index + 1) * STAIR_HOLD
            try:
                edges = measure.edge_times(time, columns["v(clk_out)"], self.vdd / 2, start=end - STAIR_READ, stop=end)
                frequencies.append(measure.period_stats(edges).frequency)
            except measure.MeasureError as error:
                raise BenchError(f"{name}, step {index}: {error}") from None
        if np.any(np.diff(steps) <= 0) or np.any(np.diff(frequencies) <= 0):
            raise BenchError(f"{name}: the ring's input current or frequency does not rise with the code")
        # Frequency against current, and current against code, both through log-log lines between the
        # stair's points; then the current of the codes about each target from their own operating points
        logs = np.log(steps), np.log(frequencies)
        self.stair = logs
        guess = {code: float(np.exp(np.interp(code, STAIR_CODES, np.log(steps)))) for code in range(duty.CODES)}
        near = set()
        for target in TARGETS:
            code = min(guess, key=lambda each: abs(np.log(guess[each]) - np.interp(np.log(target), logs[1], logs[0])))
            near |= {each for each in range(code - 2, code + 3) if 0 <= each <= duty.LAST}
        if near - set(currents):
            currents.update(self.currents("near", self.nominal_cells, sorted(near - set(currents))))
        centres = {code: float(np.exp(np.interp(np.log(current), *logs))) for code, current in currents.items()}
        chosen = [min(centres, key=lambda code: abs(centres[code] / target - 1)) for target in TARGETS]
        for code, target in zip(chosen, TARGETS):
            if code not in near:
                raise BenchError(f"the code nearest {target / 1e9:g} GHz, {code}, lies outside the codes run about it")
        return chosen, currents, centres

    # Chain transients

    def seed_period(self, seed, band):
        """The seed's period at a band: its readings' where it has some, else the nominal period moved
        by the seed's own input current along the ring's frequency against current."""
        readings = seed.readings.get(band)
        if readings:
            return float(np.mean([reading.period for reading in readings.values()]))
        ratio = np.interp(np.log(seed.currents[band]), *self.stair) - np.interp(np.log(self.nominal_currents[band]),
                                                                                 *self.stair)
        return self.periods[band] * float(np.exp(-ratio))

    def schedule(self, period, codes):
        hold = HOLD_PERIODS * period
        rows, start = [], 0.0
        for index, code in enumerate(codes):
            stop = start + hold + (START if index == 0 else 0.0)
            rows.append((code, start, stop))
            start = stop
        return rows

    def chain(self, tag, cells, current, period, codes, start_level):
        rows = self.schedule(period, codes)
        name = f"chain_{tag}"
        text = chain_deck(name, self.header, cells, self.netlist, current, stepped_bits(rows), rows[-1][2], start_level)
        time, columns = self.runner.simulate(name, lambda hint, divider: text, "chain", ["v(clk_out)"])
        try:
            return duty.code_readings(time, columns["v(clk_out)"], self.vdd, rows, SETTLE_PERIODS * period)
        except (duty.DutyError, measure.MeasureError) as error:
            raise BenchError(f"{name}: {error}") from None

    def nominal_curve(self, band, current, centre):
        self.nominal_currents[band] = current
        readings = self.chain(f"nominal_{band}", self.nominal_cells, current, 1 / centre, list(CURVE_CODES),
                              self.vdd / 2)
        self.periods[band] = float(np.mean([reading.period for reading in readings.values()]))
        self.curves[band] = readings
        return readings

    def start_level(self, band, code):
        curve = self.curves[band]
        codes = sorted(curve)
        return float(np.interp(code, codes, [curve[each].mean for each in codes]))

    def predicted(self, band, flips, offset):
        """Codes about where the nominal curve, moved by a level offset, crosses each flip level."""
        curve = self.curves[band]
        codes = sorted(curve)
        means = np.array([curve[code].mean for code in codes]) + offset
        crossings = [int(np.clip(np.floor(np.interp(flip, means, codes)), 0, duty.LAST)) for flip in flips]
        return set(range(max(min(crossings) - 1, 0), min(max(crossings) + 2, duty.LAST) + 1))

    def margin(self, band):
        """How far from a flip level a code must lie for codes between it and its next reading to take
        its decision: half a mean step of the nominal curve."""
        curve = self.curves[band]
        return 0.5 * (curve[max(curve)].mean - curve[min(curve)].mean) / (max(curve) - min(curve))

    def offset(self, seed, band):
        """The seed's level less the nominal curve's, over its readings at the band. A band without
        readings takes the other band's offset as a delay, because the mismatch moves the port's edges."""
        for each in [band] + [other for other in seed.readings if other != band]:
            readings = seed.readings.get(each)
            if readings:
                curve = self.curves[each]
                codes = sorted(curve)
                means = [curve[code].mean for code in codes]
                level = float(np.mean([readings[code].mean - np.interp(code, codes, means) for code in readings]))
                return level * self.periods[each] / self.periods[band]
        return 0.0

    def read(self, seed, band, codes):
        codes = sorted(set(codes) - set(seed.readings[band]))
        if not codes:
            return
        seed.chain_runs += 1
        tag = f"{seed.name}_{band}_{seed.chain_runs}"
        seed.first_runs.setdefault(band, f"chain_{tag}")
        found = self.chain(tag, seed.cells, seed.currents[band], self.seed_period(seed, band), codes,
                           self.start_level(band, codes[0]))
        seed.readings[band].update(found)

    def settle(self, seed, band):
        """Chain runs until every code that the rule needs has a reading. The codes asked for lie about
        each flip on the nominal curve moved by the seed's offset, and beyond the codes read where the
        rule went past them."""
        # A seed's mismatch moves its curve by several codes, so without the other band's readings the
        # first run reads code 32 alone and the next one reads where that puts the flips.
        wanted = {RAW_CODE}
        if any(seed.readings.get(other) for other in seed.readings if other != band):
            wanted |= self.predicted(band, seed.flips, self.offset(seed, band))
        for _ in range(ROUNDS):
            self.read(seed, band, wanted)
            if len(seed.readings[band]) == 1:
                wanted = self.predicted(band, seed.flips, self.offset(seed, band))
                continue
            try:
                seed.results[band] = evaluate(seed.readings[band], seed.flips, self.margin(band))
                return
            except duty.MissingCode as missing:
                read = seed.readings[band]
                wanted = self.predicted(band, seed.flips, self.offset(seed, band)) - set(read)
                if missing.code > max(read):
                    wanted |= set(range(missing.code, min(missing.code + REACH, duty.LAST) + 1))
                elif missing.code < min(read):
                    wanted |= set(range(max(missing.code - REACH, 0), missing.code + 1))
                elif not wanted:
                    # A gap whose reading nearer a flip lies within the margin: read inwards from that end
                    low = max(code for code in read if code < missing.code)
                    high = min(code for code in read if code > missing.code)
                    distance = {end: min(abs(read[end].mean - flip) for flip in seed.flips) for end in (low, high)}
                    if distance[high] < distance[low]:
                        wanted = set(range(max(high - REACH, low + 1), high))
                    else:
                        wanted = set(range(low + 1, min(low + REACH, high - 1) + 1))
        raise BenchError(f"{seed.name}, band {band}: codes still missing after {ROUNDS} chain runs")

    # Detector runs

    def decide(self, seed, tag, level, chop, zero, trim):
        name = f"det_{seed.name}_{tag}"
        time, columns = self.runner.simulate(
            name, lambda hint, divider: detector_deck(name, self.header, seed.cells, self.netlist, level, chop, zero,
                                                      trim, hint, divider), "detector", ["v(duty_hi)"])
        final = columns["v(duty_hi)"][-1]
        if final > 0.8 * self.vdd:
            return 1
        if final < 0.2 * self.vdd:
            return 0
        raise BenchError(f"{name}: duty_hi is at {final:.3f} V after the decision")

    def trim(self, seed):
        """The controller's successive approximation in zero mode, chop low."""
        return duty.successive_approximation(
            lambda code: self.decide(seed, f"trim{code:02d}", self.vdd / 2, 0, 1, code))

    def flip_level(self, seed, chop, guess):
        """Clock level at which duty_hi flips in a chop phase, to RESOLUTION."""
        tried = []

        def high(level):
            tried.append(level)
            return self.decide(seed, f"flip{chop}_{len(tried):02d}", level, chop, 0, seed.trim)

        low, top = None, None
        if high(guess):
            top = guess
        else:
            low = guess
        step = LADDER
        for _ in range(LADDER_STEPS):
            if low is None:
                level = top - step
                if high(level):
                    top = level
                else:
                    low = level
            elif top is None:
                level = low + step
                if high(level):
                    top = level
                else:
                    low = level
            else:
                break
            step *= 2
        if low is None or top is None:
            raise BenchError(f"{seed.name} chop {chop}: duty_hi does not flip within {LADDER * 2 ** LADDER_STEPS * 1e3:g} mV "
                             f"of {guess * 1e3:.2f} mV")
        while top - low > RESOLUTION:
            middle = 0.5 * (low + top)
            if high(middle):
                top = middle
            else:
                low = middle
        return 0.5 * (low + top)

    # Whole chain

    def whole(self, seed, band, dcc_code, chop):
        """One decision of the whole chain at a held dcc code. Returns the decision with the port's mean
        level and the average's level over the cycles before ref's edge."""
        period = self.seed_period(seed, band)
        sample = START + (WHOLE_CYCLES + 2) * period
        stop = sample + REF_EDGE / 2 + WHOLE_READ
        level = seed.readings[band][dcc_code].mean
        if self.last is None:
            self.first_start(seed, band, level, sample)
        if "whole" not in self.runner.nodesets:
            starts = {node: level for node in AVERAGES}
            self.runner.learn("whole", "op_whole", whole_deck("op_whole", self.header, seed.cells, self.netlist, band,
                                                              dcc_code, chop, seed.trim, starts, sample, stop, False, 1))
        for attempt in range(START_TRIES):
            starts = {node: level + self.excess[index] for index, node in enumerate(AVERAGES)}
            name = f"whole_{seed.name}_{band}_{dcc_code}_{chop}_{attempt}"
            time, columns = self.runner.simulate(
                name, lambda hint, divider: whole_deck(name, self.header, seed.cells, self.netlist, band, dcc_code,
                                                       chop, seed.trim, starts, sample, stop, hint, divider),
                "whole", WHOLE_SAVED)
            try:
                rising = measure.edge_times(time, columns["v(clk_out)"], self.vdd / 2, rising=True, stop=sample)
                if rising.size < WHOLE_CYCLES + 1:
                    raise BenchError(f"{name}: {rising.size} port cycles before ref's edge")
                window = rising[-WHOLE_CYCLES - 1], rising[-1]
                clock = measure.mean_value(time, columns["v(clk_out)"], *window)
                falling = measure.edge_times(time, columns["v(clk_out)"], self.vdd / 2, rising=False, stop=sample)
                port_duty = measure.duty_cycle(rising[-WHOLE_CYCLES - 1:], falling).mean_pct
                averages = [measure.mean_value(time, columns[f"v(xdet.{node})"], *window) for node in AVERAGES]
                decided = measure.logic_levels(time, columns["v(duty_hi)"], [stop - 5 * STEP], self.vdd)[0]
            except measure.MeasureError as error:
                raise BenchError(f"{name}: {error}") from None
            errors = np.array(averages) - clock

            # Broyden's update of the start errors against the starts, then the next start
            if self.last is not None:
                moved, changed = self.excess - self.last[0], errors - self.last[1]
                if moved @ moved > 0:
                    self.jacobian += np.outer(changed - self.jacobian @ moved, moved) / (moved @ moved)
            self.last = (self.excess.copy(), errors)
            if np.all(np.abs(errors) < START_TOLERANCE):
                return dict(decision=int(decided), clock=clock, average=averages[1], duty=port_duty, name=name)
            self.excess = self.excess - np.linalg.solve(self.jacobian, errors)
        raise BenchError(f"{seed.name}: the averages started {errors[0] * 1e3:.3f} and {errors[1] * 1e3:.3f} mV off "
                         f"their trajectories after {START_TRIES} tries")

    def first_start(self, seed, band, level, sample):
        """Starts for the first whole-chain run and how its start errors move with them, from the RC
        average driven by the port's start in the seed's first chain run at the band, then held at the
        code's level."""
        time, columns = measure.read_wrdata(self.folder / f"{seed.first_runs[band]}.data", ["v(clk_out)"])
        grid = np.arange(0.0, sample + 10 * STEP, STEP)
        clock = np.where(grid < START, np.interp(grid, time, columns["v(clk_out)"]), level)
        time = grid
        window = (sample - WHOLE_CYCLES * self.seed_period(seed, band), sample)
        resistance = 25e3 * float(os.environ.get("SIGNOFF_RSCALE", 1.0))
        capacitance = 150e-15 * float(os.environ.get("SIGNOFF_CSCALE", 1.0))
        base = duty.ladder_errors(time, clock, (level, level), window, resistance, capacitance)
        columns = [duty.ladder_errors(time, np.zeros_like(time), unit, window, resistance, capacitance)
                   for unit in ((1.0, 0.0), (0.0, 1.0))]
        self.jacobian = np.column_stack(columns)
        self.excess = -np.linalg.solve(self.jacobian, base)

    def confirm(self, seed, band):
        """Whole-chain decisions at the codes either side of each chop phase's composed flip. Returns the
        shift of each phase's flip level (zero where the chain agrees) and every decision."""
        readings = seed.readings[band]
        shifts, checks = [], []
        for chop in (0, 1):
            flip = seed.flips[chop]
            below = [code for code in readings if readings[code].mean < flip]
            above = [code for code in readings if readings[code].mean > flip]
            if not below or not above:
                checks.append((chop, None, None, "beyond the codes read"))
                shifts.append(0.0)
                continue
            low, high = max(below), min(above)
            results = {}
            for code, expected in ((high, 1), (low, 0)):
                code_now = code
                for _ in range(WHOLE_STEPS_OUT + 1):
                    if code_now not in readings:
                        self.read(seed, band, [code_now])
                    found = self.whole(seed, band, code_now, chop)
                    results[code_now] = found
                    checks.append((chop, code_now, found, expected))
                    if found["decision"] == expected:
                        break
                    code_now += 1 if expected else -1
                    if not 0 <= code_now <= duty.LAST:
                        break
                else:
                    raise BenchError(f"{seed.name} chop {chop}: the whole chain does not read {expected} within "
                                     f"{WHOLE_STEPS_OUT} codes of {code}")
            zeros = [found["average"] for found in results.values() if found["decision"] == 0]
            ones = [found["average"] for found in results.values() if found["decision"] == 1]
            agree = all(found["decision"] == int(found["average"] > flip) for found in results.values())
            if agree or not zeros or not ones:
                shifts.append(0.0)
            else:
                shifts.append(0.5 * (max(zeros) + min(ones)) - flip)
        return shifts, checks


def evaluate(readings, flips, margin):
    """The rule on one seed's readings at one band: every pass, the live codes and the figures."""
    levels = {code: reading.mean for code, reading in readings.items()}
    duties = {code: reading.duty_pct for code, reading in readings.items()}
    passes = duty.run_loop(duty.threshold_decider(levels, flips, margin), RAW_CODE)
    live = duty.live_codes(passes)
    worst, error = duty.worst_code(live, duties)
    first = [code for code in passes[0].codes if code in duties]
    _, acquire = duty.worst_code(first, duties)
    flip_duties = [duty.flip_duty(levels, duties, flip) for flip in flips]
    near = range(min(live) - 1, max(live) + 1)
    return dict(passes=passes, live=live, worst=worst, error=error, acquire=acquire, flip_duties=flip_duties,
                settled=passes[-1].target, step=duty.largest_step(duties, near))


def write_curves(path, bands, curves, seeds):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["seed", "band", "code", "duty_pct", "level_v", "live"])
        for band in bands:
            for code, reading in sorted(curves[band].items()):
                out.writerow(["nominal", band, code, f"{reading.duty_pct:.4f}", f"{reading.mean:.6f}", 0])
        for seed in seeds:
            for band in bands:
                live = set(seed.results[band]["live"])
                for code, reading in sorted(seed.readings[band].items()):
                    out.writerow([seed.name, band, code, f"{reading.duty_pct:.4f}", f"{reading.mean:.6f}",
                                  int(code in live)])


def main():
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--seeds", type=int, default=len(mismatch.SEEDS), help="the first N seeds only, while designing")
    arguments = options.parse_args()
    if not 1 <= arguments.seeds <= len(mismatch.SEEDS):
        raise BenchError(f"--seeds {arguments.seeds}: from 1 to {len(mismatch.SEEDS)}")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set; run this through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = Bench(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  float(os.environ["SIGNOFF_VDD"]))
    names = list(mismatch.SEEDS)[:arguments.seeds]
    print(f"# seeds {', '.join(f'{name} ({mismatch.SEEDS[name]})' for name in names)}: delvtrand on every transistor, "
          f"{mismatch.SIGMA_ONE_FIN * 1e3:g} mV sigma on one fin over the square root of the fin count")
    print(f"# dcc {'with' if bench.cells.dcc_current else 'without'} a current input from ictl, dutydet "
          f"{'with' if bench.cells.trim else 'without'} zero mode and trim")

    # Bands and the nominal curves
    bands, currents, centres = bench.bands()
    for label, band, target in zip(("low", "high"), bands, TARGETS):
        print(f"# band nearest {target / 1e9:g} GHz: code {band}, centre {centres[band] / 1e9:.4f} GHz from the "
              f"nominal ring at {currents[band] * 1e6:.2f} uA")
        print(f"band_{label}_code = {band}")
    for label, band in zip(("low", "high"), bands):
        curve = bench.nominal_curve(band, currents[band], centres[band])
        print(f"band_{label}_nominal_ghz = {1e-9 / bench.periods[band]:.4f}")
        print(f"# nominal port duty at band {band}: "
              + ", ".join(f"{code} {reading.duty_pct:.2f} %" for code, reading in sorted(curve.items())))

    # Seeds
    seeds = []
    for name in names:
        text, _ = mismatch.apply(bench.netlist, name)
        cells = folder / f"cells_{name}.spice"
        cells.write_text(text)
        seed = Seed(name, cells)
        seed.currents = bench.currents(name, cells, bands)
        if bench.cells.trim:
            seed.trim = bench.trim(seed)
        guesses = seeds[-1].composed if seeds else [bench.vdd / 2] * 2
        seed.composed = [bench.flip_level(seed, chop, guesses[chop]) for chop in (0, 1)]
        seed.flips = list(seed.composed)
        # The faster band first: its steps are the larger, so the nominal curve places its flips within a
        # code or two, and its offset as a delay places the slower band's.
        for band in sorted(bands, key=lambda each: bench.periods[each]):
            seed.readings[band] = {}
            bench.settle(seed, band)
        seeds.append(seed)

    # Whole chain on the worst seed at its worst band, of those whose flips both lie inside the codes
    def inside(pair):
        levels = [reading.mean for reading in pair[0].readings[pair[1]].values()]
        return all(min(levels) < flip < max(levels) for flip in pair[0].flips)

    pairs = sorted(((seed, band) for seed in seeds for band in bands),
                   key=lambda pair: pair[0].results[pair[1]]["error"], reverse=True)
    checked = [pair for pair in pairs if inside(pair)]
    if not checked:
        raise BenchError("no seed has both flips inside the dcc's range, so the whole chain can't check one")
    worst_seed, worst_band = checked[0]
    if checked[0] is not pairs[0]:
        print(f"# whole chain: {pairs[0][0].name} at band {pairs[0][1]} has a flip beyond the dcc's range, so the "
              f"worst seed and band with both flips inside it are checked")
    shifts, checks = bench.confirm(worst_seed, worst_band)
    differences = []
    for chop, code, found, expected in checks:
        if found is None:
            print(f"# whole chain, chop {chop}: not run, the composed flip lies {expected}")
            continue
        reading = worst_seed.readings[worst_band][code]
        differences.append(found["duty"] - reading.duty_pct)
        print(f"# whole chain {worst_seed.name} band {worst_band} dcc {code} chop {chop}: duty_hi {found['decision']} "
              f"(composition {int(reading.mean > worst_seed.flips[chop])}), port {found['duty']:.3f} % and "
              f"{found['clock'] * 1e3:.3f} mV (chain {reading.duty_pct:.3f} % and {reading.mean * 1e3:.3f} mV), "
              f"average {found['average'] * 1e3:.3f} mV, flip level {worst_seed.flips[chop] * 1e3:.3f} mV")
    if any(shifts):
        for seed in seeds:
            seed.flips = [level + shift for level, shift in zip(seed.composed, shifts)]
            for band in bands:
                bench.settle(seed, band)

    # Table
    print(f"{'seed':8} {'trim':>4} {'flip0 mV':>9} {'flip1 mV':>9} "
          + " ".join(f"{'raw ' + str(band):>8} {'flips ' + str(band):>11} {'code ' + str(band):>8} {'duty ' + str(band):>8} "
                     f"{'worst ' + str(band):>8}" for band in bands))
    for seed in seeds:
        cells = []
        for band in bands:
            found, readings = seed.results[band], seed.readings[band]
            sums = found["passes"][-1].sums
            cells.append(f"{readings[RAW_CODE].duty_pct:8.3f} {sums[0] / 2:5.1f},{sums[1] / 2:5.1f} {found['settled']:8d} "
                         f"{readings[found['settled']].duty_pct:8.3f} {readings[found['worst']].duty_pct:8.3f}")
        trim = "-" if seed.trim is None else str(seed.trim)
        print(f"{seed.name:8} {trim:>4} {seed.flips[0] * 1e3:9.3f} {seed.flips[1] * 1e3:9.3f} " + " ".join(cells))
    write_curves(folder / "duty_curves.csv", bands, bench.curves, seeds)

    # Figures
    results = [seed.results[band] for seed in seeds for band in bands]
    raw = [seed.readings[band][RAW_CODE].duty_pct for seed in seeds for band in bands]
    flips = [value for result in results for value in result["flip_duties"]]
    print(f"raw_error_max_pct = {measure.worst_distance(raw, 50.0)[0]:.4f}")
    print(f"acquire_error_max_pct = {max(result['acquire'] for result in results):.4f}")
    print(f"flip_error_max_pct = {measure.worst_distance(flips, 50.0)[0]:.4f}")
    print(f"step_near_flip_max_pct = {max(result['step'] for result in results):.4f}")
    if bench.cells.trim:
        print(f"trim_code_min = {min(seed.trim for seed in seeds)}")
        print(f"trim_code_max = {max(seed.trim for seed in seeds)}")
    offsets = [abs(seed.composed[0] - seed.composed[1]) / 2 for seed in seeds]
    print(f"flip_offset_max_mv = {max(offsets) * 1e3:.4f}")
    print(f"whole_seed = {names.index(worst_seed.name) + 1}")
    print(f"whole_band_code = {worst_band}")
    for chop, shift in enumerate(shifts):
        print(f"whole_shift_mv_chop{chop} = {shift * 1e3:.4f}")
    if differences:
        print(f"whole_duty_difference_max_pct = {measure.worst_distance(differences, 0.0)[0]:.4f}")
    print(f"runs = {bench.runner.runs}")
    print(f"reruns = {len(bench.runner.retries)}")
    for name in bench.runner.retries:
        print(f"# ran again: {name}")
    for kind, seconds in sorted(bench.runner.cpu.items()):
        print(f"cpu_{kind}_s = {seconds:.1f}")
    print(f"cpu_s = {cpu_seconds(bench.runner):.1f}")
    print(f"error_max_pct = {max(result['error'] for result in results):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, duty.DutyError, measure.MeasureError, mismatch.MismatchError, fit.FitError) as error:
        print(f"duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
