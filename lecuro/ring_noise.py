"""Free-running phase noise of the ring from kicked transients and .noise at the cycle's bias points."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lecuro import jitter, measure
from lecuro.fit import CONTROL_HEAD, CONTROL_TAIL, FitError, deck_head, ring_loads

STAGES = 3
# Share of the ring current that each stage's load stack carries (MD0-MD3 against M11-M14)
STAGE_SHARE = 0.34
KICK_SHARE = 0.01
KICK_WIDTH = 2e-12
KICK_EDGE = 0.4e-12
KICK_COUNT = 24
KICK_GAP = 6
SETTLE = 1.0e-9
STEPS_PER_PERIOD = 250
# Edges within this many cycles after a kick are left out of the fits while the amplitude recovers
RECOVERY = 1.5
NOISE_PHASES = 12
NOISE_LOW = 1e3
NOISE_HIGH = 1e9
NOISE_PER_DECADE = 10


class RingNoiseError(FitError):
    """A ring noise run or record that cannot give a result."""


@dataclass
class Sensitivity:
    """Edge-time step per unit charge into stage1 (s/C) against phase in the cycle (0 to 1)."""

    phase: np.ndarray
    h: np.ndarray
    period: float
    charge: float


@dataclass
class StageNoise:
    """One-sided noise current PSD into stage1 (A^2/Hz), one row a phase."""

    frequency: np.ndarray
    phase: np.ndarray
    density: np.ndarray


# Ring deck

def ring_circuit(corner, code, current, temperature, netlist_text, enable="pwl 0 0 20p 0 50p {vdd}"):
    lines = [deck_head(corner, f"ring at code {code}, {temperature:g} C", temperature)]
    lines.append(f"""vrun run 0 {enable}
iring vdd ictl {current:.6e}
xring ictl run out1 out2 out3 vdd 0 ring
""")
    if has_subcircuits(netlist_text, ("tspc2", "dcc")):
        lines.append(ring_loads("", "out1", "out2"))
    return "".join(lines)


def has_subcircuits(text, names):
    found = {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    return all(name in found for name in names)


# Offset step between kicks, in cycles. The golden ratio spreads the kicks evenly over the cycle,
# but only on the ring's own period: on the model's period, 0.3 % off, (gap + offset) fell near a
# multiple of 3/5 and the kicks bunched in five phases, so the period comes from a free run first.
KICK_OFFSET = (math.sqrt(5) - 1) / 2
FREE_CYCLES = 16


def kick_times(count, gap, period, settle=SETTLE):
    """Kick starts about `gap` cycles apart whose offsets step through the cycle."""
    return np.array([settle + index * (gap + KICK_OFFSET) * period for index in range(count)])


def kick_source(times, amplitude, width=KICK_WIDTH, edge=KICK_EDGE):
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {amplitude:.6e}",
                   f"{start + width - edge:.6e} {amplitude:.6e}", f"{start + width:.6e} 0"]
    return "ikick 0 xring.stage1 pwl " + " ".join(points) + "\n"


def free_period(corner, code, current, period_guess, temperature, netlist_text, cycles=FREE_CYCLES):
    """Period of the unkicked ring over `cycles` cycles after SETTLE, at the kick run's own step."""
    step = period_guess / STEPS_PER_PERIOD
    stop = SETTLE + cycles * period_guess
    name = f"free_{temperature:g}_{code}"
    text = (ring_circuit(corner, code, current, temperature, netlist_text)
            + ".options method=trap\n" + CONTROL_HEAD
            + f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic\n"
            + f"wrdata {name}.data v(out1)\n" + CONTROL_TAIL)
    corner.run(name, text)
    try:
        time, columns = measure.read_wrdata(corner.folder / f"{name}.data", ["v(out1)"])
    except measure.MeasureError as error:
        raise RingNoiseError(str(error)) from None
    edges = measure.edge_times(time, columns["v(out1)"], corner.vdd / 2, start=SETTLE / 2)
    if edges.size < cycles // 2:
        raise RingNoiseError(f"{name}: {edges.size} edges in {cycles} guessed cycles")
    period = measure.period_stats(edges, start=SETTLE).mean
    if abs(period - period_guess) > 0.3 * period_guess:
        raise RingNoiseError(f"{name}: period {period:.4g} s is far from the guess {period_guess:.4g} s")
    return period


def kicks(corner, code, current, period_guess, count=KICK_COUNT, gap=KICK_GAP, share=KICK_SHARE,
          temperature=None):
    """Kicked transient of the ring fed with `current`. Returns the Sensitivity and the waveforms
    of stage1, stage3 and vpl for the bias points."""
    if not 20 <= count <= 50:
        raise RingNoiseError(f"{count} kicks, 20 to 50 are needed")
    temperature = corner.temperature if temperature is None else temperature
    netlist_text = Path(corner.netlist).read_text()

    period_guess = free_period(corner, code, current, period_guess, temperature, netlist_text)

    # Charge of one kick against the node's swing charge
    swing = STAGE_SHARE * current * period_guess / 2
    charge = share * swing
    width = KICK_WIDTH - KICK_EDGE
    amplitude = charge / width
    times = kick_times(count, gap, period_guess)
    stop = times[-1] + (gap + 1) * period_guess
    step = period_guess / STEPS_PER_PERIOD

    name = f"kicks_{temperature:g}_{code}"
    saved = ["v(out1)", "v(xring.stage1)", "v(xring.stage2)", "v(xring.stage3)", "v(xring.vpl)"]
    text = (ring_circuit(corner, code, current, temperature, netlist_text) + kick_source(times, amplitude)
            + ".options method=trap\n" + CONTROL_HEAD
            + f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic\n"
            + f"wrdata {name}.data {' '.join(saved)}\n" + CONTROL_TAIL)
    corner.run(name, text)
    try:
        time, columns = measure.read_wrdata(corner.folder / f"{name}.data", saved)
    except measure.MeasureError as error:
        raise RingNoiseError(str(error)) from None

    edges = measure.edge_times(time, columns["v(out1)"], corner.vdd / 2, start=SETTLE / 2)
    period = measure.period_stats(edges, stop=times[0]).mean
    if abs(period - period_guess) > 0.3 * period_guess:
        raise RingNoiseError(f"{name}: period {period:.4g} s is far from the guess {period_guess:.4g} s")
    phases, steps = edge_steps(edges, times + KICK_WIDTH / 2, period)
    sensitivity = Sensitivity(phases, steps / charge, period, charge)
    waves = {"time": time, "stage1": columns["v(xring.stage1)"], "stage2": columns["v(xring.stage2)"],
             "stage3": columns["v(xring.stage3)"],
             "vpl": columns["v(xring.vpl)"], "edges": edges, "first_kick": times[0]}
    return sensitivity, waves


# Edge steps

def edge_steps(edges, kicks_at, period, recovery=RECOVERY, least=3):
    """Phase of each kick in its cycle and the step in edge timing it leaves.

    The edges between the last kick's recovery and this kick, and between this kick's recovery and
    the next kick, are fitted as lines against their index, and the step is the after-line less the
    before-line at the kick. A positive step is a later edge.
    """
    edges = np.asarray(edges, dtype=float)
    kicks_at = np.asarray(kicks_at, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * least or np.any(np.diff(edges) <= 0):
        raise RingNoiseError("edge times must rise and cover the kicks")
    if kicks_at.size == 0 or np.any(np.diff(kicks_at) <= 0):
        raise RingNoiseError("kick times must rise")
    if not period > 0:
        raise RingNoiseError(f"period {period!r} must be positive")

    bounds = np.concatenate([[-np.inf], kicks_at, [np.inf]])
    index = np.arange(edges.size)
    phases, steps = [], []
    for number, kick in enumerate(kicks_at):
        before = (edges > bounds[number] + recovery * period) & (edges < kick)
        after = (edges > kick + recovery * period) & (edges < bounds[number + 2])
        if before.sum() < least or after.sum() < least:
            raise RingNoiseError(f"kick {number} at {kick:.4g} s has {before.sum()} edges before and "
                                 f"{after.sum()} after, {least} each are needed")
        line_before = np.polyfit(index[before], edges[before], 1)
        line_after = np.polyfit(index[after], edges[after], 1)
        # Kick position as a fractional edge index on the line before it
        at = (kick - line_before[1]) / line_before[0]
        steps.append(np.polyval(line_after, at) - np.polyval(line_before, at))
        phases.append(at - math.floor(at))
    return np.array(phases), np.array(steps)


# Noise at bias points

def bias_points(waves, count=NOISE_PHASES):
    """stage1, stage2, stage3 and vpl at `count` phases of the last whole cycle before the first kick."""
    edges = waves["edges"]
    before = edges[edges < waves["first_kick"]]
    if before.size < 2:
        raise RingNoiseError("no whole cycle before the first kick")
    start, stop = before[-2], before[-1]
    phases = np.arange(count) / count
    times = start + phases * (stop - start)
    points = {name: np.interp(times, waves["time"], waves[name]) for name in ("stage1", "stage2", "stage3", "vpl")}
    return phases, points


def noise_circuit(corner, code, current, temperature, netlist_text, stage1, stage2, stage3, vpl):
    # The ring is cut at its three nodes and vpl by held sources. Holding vpl leaves the mirror's
    # noise to the current-noise source, which is counted on its own. stage2 reaches stage1 only
    # through stage3, which is held, but left free with M24 off it sits at vdd through a stack that
    # carries no current, and at one bias point (stage1 at 7.554 mV, typical) the operating point
    # then put the stack's internal nodes at hundreds of kilovolts and gave 54 nA/sqrt(Hz) flat.
    # The taps' loads are left off: they add no noise into stage1, and with tspc2's dynamic nodes
    # held at a frozen bias point ngspice found no operating point (typical, code 39, point 6).
    return ring_circuit(corner, code, current, temperature, "", "{vdd}").replace(
        "vdd vdd 0 {vdd}\n", "vdd vdd 0 {vdd} ac 1\n", 1) + f"""vhold1 held1 0 {stage1:.9f}
vsum xring.stage1 held1 0
hsum nsum 0 vsum 1
vhold2 xring.stage2 0 {stage2:.9f}
vhold3 xring.stage3 0 {stage3:.9f}
vholdp xring.vpl 0 {vpl:.9f}
* A 1 Tohm shunt on every node, because gmin stepping left a frozen point with the stacks'
* inner nodes unset (branch currents of 1e19 A at ss, 125 C, code 52, point 10). Its noise is
* eight orders below the stage's own.
.options sparse rshunt=1e12
"""


def stage_noise(corner, code, current, waves, count=NOISE_PHASES, temperature=None):
    """Noise current into stage1 at `count` bias points over the cycle, from one .noise deck each."""
    if not 8 <= count <= 16:
        raise RingNoiseError(f"{count} bias points, 8 to 16 are needed")
    temperature = corner.temperature if temperature is None else temperature
    netlist_text = Path(corner.netlist).read_text()
    phases, points = bias_points(waves, count)
    frequency, rows = None, []
    for number in range(count):
        name = f"noise_{temperature:g}_{code}_{number}"
        text = (noise_circuit(corner, code, current, temperature, netlist_text, points["stage1"][number],
                              points["stage2"][number], points["stage3"][number], points["vpl"][number])
                + CONTROL_HEAD + "op\nprint all\n"
                + f"noise v(nsum) vdd dec {NOISE_PER_DECADE} {NOISE_LOW:g} {NOISE_HIGH:g}\n"
                + "setplot noise1\n"
                + f"wrdata {name}.data onoise_spectrum\n" + CONTROL_TAIL)
        check_operating_point(corner.run(name, text), corner.vdd, name)
        f, spectrum = read_spectrum(corner.folder / f"{name}.data")
        if frequency is None:
            frequency = f
        elif f.shape != frequency.shape or not np.allclose(f, frequency, rtol=1e-9):
            raise RingNoiseError(f"{name}: its frequencies differ from the first bias point's")
        rows.append(spectrum ** 2)
    return StageNoise(frequency, phases, np.array(rows))


def check_operating_point(log, vdd, name, margin=0.2):
    """Raise where a printed node voltage lies outside the rails by more than `margin` (V)."""
    values = []
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and not match.group(1).lower().startswith(("i(", "@", "inoise", "onoise")):
            values.append((match.group(1), float(match.group(2))))
    if not values:
        raise RingNoiseError(f"{name}: the log holds no operating point")
    worst = max(values, key=lambda item: max(item[1] - vdd, -item[1]))
    if worst[1] > vdd + margin or worst[1] < -margin:
        raise RingNoiseError(f"{name}: operating point has {worst[0]} at {worst[1]:.4g} V")


def read_spectrum(path):
    """Frequency and onoise_spectrum (V/sqrt(Hz)) from wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RingNoiseError(f"{path}: no such noise file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or [field.lower() for field in lines[0]] != ["frequency", "onoise_spectrum"]:
        raise RingNoiseError(f"{path}: the header is not 'frequency onoise_spectrum' or there are no rows")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise RingNoiseError(f"{path}: a row does not parse") from None
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise RingNoiseError(f"{path}: a row does not hold two finite numbers")
    frequency, spectrum = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > NOISE_LOW * 1.001 or frequency[-1] < NOISE_HIGH * 0.999:
        raise RingNoiseError(f"{path}: the frequencies do not rise from {NOISE_LOW:g} to {NOISE_HIGH:g} Hz")
    if np.any(spectrum < 0):
        raise RingNoiseError(f"{path}: a negative noise density")
    return frequency, spectrum


# Phase noise

def free_running(sensitivity, noise, stages=STAGES):
    """One-sided free-running phase noise S_phi(f) (rad^2/Hz) of the ring.

    This is Hajimiri's cyclostationary ISF estimate, with every stage's node alike and shifted by a
    third of the cycle. ngspice's devices are silent in transient, so the sensitivity comes from
    deterministic kicks, the sources from .noise at frozen bias points, and the result is an estimate.
    The flat top of each bias point's sweep is taken as its white part and the rest as flicker.
    """
    phase = np.asarray(noise.phase, dtype=float)
    density = np.asarray(noise.density, dtype=float)
    frequency = np.asarray(noise.frequency, dtype=float)
    if density.shape != (phase.size, frequency.size) or phase.size < 2:
        raise RingNoiseError("the noise density needs one row a phase and one column a frequency")
    if np.any(np.diff(phase) <= 0) or phase[0] < 0 or phase[-1] >= 1:
        raise RingNoiseError("bias point phases must rise within one cycle")
    if not sensitivity.period > 0 or np.asarray(sensitivity.h).size < 2:
        raise RingNoiseError("the sensitivity needs a period and two or more kicks")

    h = periodic_interp(phase, sensitivity.phase, sensitivity.h)
    white = density[:, -1]
    flicker = np.sqrt(np.clip(density - white[:, None], 0, None))
    # Bias points sit evenly over the cycle, so the cycle average is their mean
    coherent = np.mean(h[:, None] * flicker, axis=0) ** 2
    incoherent = np.mean(h ** 2 * white)
    f0 = 1 / sensitivity.period
    s_phi = stages * (2 * math.pi * f0) ** 2 * (coherent + incoherent) / (2 * math.pi * frequency) ** 2
    return frequency, s_phi


def periodic_interp(at, phase, values):
    phase = np.asarray(phase, dtype=float) % 1.0
    order = np.argsort(phase)
    return np.interp(np.asarray(at, dtype=float), phase[order], np.asarray(values, dtype=float)[order], period=1.0)


def write_ring_table(path, frequency, s_phi, title=None):
    jitter.write_table(path, frequency, {"ring": s_phi}, title)


def ring_jitter_ps(frequency, s_phi, f_c, f0, poles=()):
    """Integrated ring jitter (ps) after the loop's high pass."""
    return jitter.to_ps(jitter.integrate(frequency, jitter.ring_phase(frequency, s_phi, f_c, poles)), f0)


# Try at one corner

def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Ring phase noise at one code")
    parser.add_argument("--code", type=int, default=39)
    parser.add_argument("--current", type=float, required=True, help="ring input current (A)")
    parser.add_argument("--period", type=float, default=120e-12, help="period guess (s)")
    parser.add_argument("--bandwidth", type=float, default=9.5e6)
    parser.add_argument("--table", default="ring_noise.txt")
    arguments = parser.parse_args(argv)

    from lecuro.fit import Corner

    corner = Corner.from_environment()
    sensitivity, waves = kicks(corner, arguments.code, arguments.current, arguments.period)
    kick_cpu = corner.cpu
    noise = stage_noise(corner, arguments.code, arguments.current, waves)
    frequency, s_phi = free_running(sensitivity, noise)
    loaded = has_subcircuits(Path(corner.netlist).read_text(), ("tspc2", "dcc"))
    write_ring_table(corner.folder / arguments.table, frequency, s_phi,
                     f"ring free-running phase noise, code {arguments.code}, {corner.temperature:g} C")
    f0 = 1 / sensitivity.period
    for phase, value in sorted(zip(sensitivity.phase, sensitivity.h)):
        print(f"kick phase {phase:.3f} h {value:.4e} s/C")
    print(f"taps loaded by tspc2 and dcc: {'yes' if loaded else 'no'}")
    print(f"period {sensitivity.period * 1e12:.3f} ps, kick charge {sensitivity.charge:.3e} C")
    print(f"S_phi at 1 MHz {np.interp(6, np.log10(frequency), s_phi):.4e} rad^2/Hz")
    print(f"ring jitter {ring_jitter_ps(frequency, s_phi, arguments.bandwidth, f0):.4f} ps "
          f"at f_c {arguments.bandwidth:.3g} Hz")
    print(f"cpu kicks {kick_cpu:.1f} s, stage noise {corner.cpu - kick_cpu:.1f} s, total {corner.cpu:.1f} s")


if __name__ == "__main__":
    main()
