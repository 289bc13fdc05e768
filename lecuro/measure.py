"""Figures from ngspice transient waveforms."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform file or a measurement that cannot give a figure."""


# Reading wrdata files

def _canonical(name):
    # ngspice writes a vector as it was asked for, so v(a) and a, or i(vdd) and
    # vdd#branch, name the same data. We compare both forms as one key.
    key = name.strip().lower()
    match = re.fullmatch(r"v\(([^,()]+)\)", key)
    if match:
        return match.group(1).strip()
    match = re.fullmatch(r"i\(([^,()]+)\)", key)
    if match:
        return match.group(1).strip() + "#branch"
    return key


def read_wrdata(path, names=None):
    """Read a file from `wrdata` with wr_singlescale and wr_vecnames set.

    Returns the time vector and a dict of columns keyed by the header names.
    With `names`, only those columns are returned, keyed as requested.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header_line, header = lines[0]
    if header[0].lower() != "time":
        raise MeasureError(
            f"{path}: line {header_line} should start with 'time', found '{header[0]}' "
            "(set wr_singlescale and wr_vecnames before wrdata)")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} values, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} has a non-numeric value") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        number = lines[1 + int(np.nonzero(~np.isfinite(data).all(axis=1))[0][0])][0]
        raise MeasureError(f"{path}: line {number} has a value that is not finite")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = lines[2 + int(np.nonzero(steps <= 0)[0][0])][0]
        raise MeasureError(f"{path}: time does not increase at line {number}")

    columns = {name: data[:, index] for index, name in enumerate(header) if index > 0}
    if names is None:
        return time, columns

    by_key = {_canonical(name): name for name in columns}
    selected = {}
    for name in names:
        key = _canonical(name)
        if key not in by_key:
            raise MeasureError(
                f"{path}: no column '{name}', the file has {', '.join(header[1:]) or 'none'}")
        selected[name] = columns[by_key[key]]
    return time, selected


# Windows

def _check_window(time, start, stop):
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not stop > start:
        raise MeasureError(f"window stop {stop:g} s is not after start {start:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s is outside the waveform, "
            f"which runs from {time[0]:g} to {time[-1]:g} s")
    return start, stop


def _cut(time, values, start, stop):
    # Interpolate both window ends in, so a window between samples is weighted exactly.
    inside = (time > start) & (time < stop)
    cut_time = np.concatenate(([start], time[inside], [stop]))
    cut_values = np.interp(cut_time, time, values)
    return cut_time, cut_values


def _as_arrays(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError(f"time has shape {time.shape} but the signal has {signal.shape}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    return time, signal


# Edges

def edge_times(time, signal, threshold=None, rising=True, start=None, stop=None):
    """Times at which the signal crosses the threshold, linearly interpolated.

    Without a threshold the middle of the signal range in the window is used.
    """
    time, signal = _as_arrays(time, signal)
    start, stop = _check_window(time, start, stop)

    inside = (time >= start) & (time <= stop)
    low, high = signal[inside].min(), signal[inside].max()
    if not low < high:
        raise MeasureError(f"signal is flat at {low:g} from {start:g} to {stop:g} s, so it has no edges")
    if threshold is None:
        threshold = 0.5 * (low + high)
    elif not low < threshold < high:
        raise MeasureError(
            f"threshold {threshold:g} is not inside the signal range {low:g} to {high:g}")

    # A sample exactly at the threshold counts as low, so no crossing is found twice.
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    crossings = t0 + (threshold - s0) * (t1 - t0) / (s1 - s0)
    return crossings[(crossings >= start) & (crossings <= stop)]


def counts_per_cycle(reference_edges, output_edges, offset=0.0):
    """Output edges in each reference cycle, from one reference edge (plus offset) up to the next.

    An output edge that falls exactly on a window edge belongs to the window it starts.
    """
    reference_edges = np.asarray(reference_edges, dtype=float) + offset
    output_edges = np.asarray(output_edges, dtype=float)
    if reference_edges.size < 2:
        return np.zeros(0, dtype=int)
    first = np.searchsorted(output_edges, reference_edges[:-1], side="left")
    last = np.searchsorted(output_edges, reference_edges[1:], side="left")
    return last - first


def count_offset(reference_edges, output_edges):
    """A shift of the counting windows that puts their edges halfway between output edges.

    In lock an output edge can sit within a picosecond of a reference edge, and a tiny drift then
    moves it from one window to the next, which reads as 33 and 31. Windows shifted by half an
    output period from the mean position of the output edges can't be crossed that way, and a
    wrong ratio still changes the count.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if reference_edges.size < 2 or output_edges.size < 2:
        raise MeasureError("count_offset needs at least two reference edges and two output edges")
    inside = output_edges[(output_edges >= reference_edges[0]) & (output_edges <= reference_edges[-1])]
    if inside.size < 2:
        raise MeasureError("count_offset needs output edges between the first and last reference edges")
    period = float(np.median(np.diff(inside)))
    nearest = np.searchsorted(output_edges, reference_edges).clip(1, output_edges.size - 1)
    before = output_edges[nearest - 1]
    after = output_edges[nearest]
    closest = np.where(reference_edges - before < after - reference_edges, before, after)
    # Mean position on the circle of one output period, so a spread across the wrap does not average to the middle
    angle = 2 * np.pi * (closest - reference_edges) / period
    mean = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period
    return float(mean + period / 2)


def feedback_delays(reference_edges, feedback_edges, period=None):
    """Delay from each reference edge to the next feedback edge, and that delay as a
    share of the reference period (mean of the reference edges unless given).

    Entry k belongs to reference edge k. Trailing reference edges with no feedback
    edge after them are left out.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if period is None:
        if reference_edges.size < 2:
            raise MeasureError("the reference period needs at least two reference edges")
        period = (reference_edges[-1] - reference_edges[0]) / (reference_edges.size - 1)
    if not period > 0:
        raise MeasureError(f"reference period {period:g} s is not positive")

    following = np.searchsorted(feedback_edges, reference_edges, side="left")
    found = following < feedback_edges.size
    delays = feedback_edges[following[found]] - reference_edges[found]
    return delays, delays / period


# Lock

@dataclass
class Lock:
    locked: int
    delay: float
    worst_step: float
    reason: str


def lock_decision(counts, delays, expected_count, cycles=10, max_step=2e-12):
    """Locked (1) when each of the last `cycles` reference cycles holds exactly
    `expected_count` output edges and the delay moves by less than `max_step`
    from one reference edge to the next over those cycles.

    The settled delay is the mean of the last cycles + 1 delays. Figures that cannot
    be formed for lack of cycles are NaN.
    """
    counts = np.asarray(counts)
    delays = np.asarray(delays, dtype=float)

    window = delays[-(cycles + 1):]
    delay = float(window.mean()) if window.size else math.nan
    worst_step = float(np.abs(np.diff(window)).max()) if window.size > 1 else math.nan

    if counts.size < cycles:
        return Lock(0, delay, worst_step, f"only {counts.size} reference cycles, {cycles} needed")
    if delays.size < cycles + 1:
        return Lock(0, delay, worst_step, f"only {delays.size} delays, {cycles + 1} needed")

    tail = counts[-cycles:]
    wrong = np.nonzero(tail != expected_count)[0]
    if wrong.size:
        return Lock(0, delay, worst_step,
                    f"{wrong.size} of the last {cycles} cycles hold other than "
                    f"{expected_count} output edges (first: {tail[wrong[0]]})")
    if not worst_step < max_step:
        return Lock(0, delay, worst_step,
                    f"delay moves by {worst_step * 1e12:.3g} ps in a cycle, "
                    f"limit {max_step * 1e12:.3g} ps")
    return Lock(1, delay, worst_step, "")


# Duty cycle and period

@dataclass
class Duty:
    cycles_pct: np.ndarray
    mean_pct: float
    error_max_pct: float


def duty_cycle(rising_edges, falling_edges):
    """High time over period in percent, for each cycle between successive rising edges."""
    rising_edges = np.asarray(rising_edges, dtype=float)
    falling_edges = np.asarray(falling_edges, dtype=float)
    if rising_edges.size < 2:
        raise MeasureError("a duty cycle needs at least two rising edges")

    starts, ends = rising_edges[:-1], rising_edges[1:]
    following = np.searchsorted(falling_edges, starts, side="right")
    fall = np.append(falling_edges, np.inf)[following]
    missing = ~(fall < ends)
    if np.any(missing):
        cycle = int(np.nonzero(missing)[0][0])
        raise MeasureError(
            f"no falling edge in the cycle from {starts[cycle]:g} to {ends[cycle]:g} s")

    percent = 100.0 * (fall - starts) / (ends - starts)
    return Duty(percent, float(percent.mean()), float(np.abs(percent - 50.0).max()))


@dataclass
class Period:
    mean: float
    frequency: float
    cycles: int


def period_stats(edges, start=None, stop=None):
    """Mean period and frequency from the edges that lie in the window."""
    edges = np.asarray(edges, dtype=float)
    inside = np.ones(edges.size, dtype=bool)
    if start is not None:
        inside &= edges >= start
    if stop is not None:
        inside &= edges <= stop
    edges = edges[inside]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges in the window, a period needs at least two")
    mean = (edges[-1] - edges[0]) / (edges.size - 1)
    return Period(float(mean), float(1.0 / mean), int(edges.size - 1))


# Spur

def tone_amplitude(time, signal, frequency, reference_frequency, start=None, stop=None, detrend=False):
    """Peak amplitude of the signal component at `frequency`.

    The window is shortened to a whole number of reference periods from its start and
    resampled on a uniform grid before the Fourier sum, because ngspice steps are uneven.
    With `detrend`, a straight line fitted over the window is taken out first, so a slow
    drift of the node does not read as a tone.
    """
    time, signal = _as_arrays(time, signal)
    start, stop = _check_window(time, start, stop)
    if not frequency > 0 or not reference_frequency > 0:
        raise MeasureError(
            f"frequencies must be positive, got {frequency:g} Hz and {reference_frequency:g} Hz")

    # Round down, but keep a window that is a whole number of periods within rounding.
    periods = math.floor((stop - start) * reference_frequency * (1 + 1e-9))
    length = periods / reference_frequency
    if periods < 1 or length * frequency < 1 - 1e-9:
        raise MeasureError(
            f"window of {(stop - start) * 1e9:.4g} ns holds {periods} whole reference periods, "
            f"less than one period of {frequency / 1e6:.4g} MHz")
    stop = min(start + length, time[-1])

    inside = np.count_nonzero((time >= start) & (time <= stop))
    points = max(inside, int(math.ceil(64 * length * frequency)), 64)
    grid = start + np.arange(points) * (length / points)
    samples = np.interp(grid, time, signal)
    if detrend:
        samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)

    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2.0 * abs(np.dot(samples, phasor)) / points)


def spur_dbc(time, control, reference_frequency, offset_frequency, gain, start=None, stop=None, detrend=False):
    """Spur level in dBc at `offset_frequency` from the ripple on a control node, whose
    gain to the oscillator is `gain` in Hz/V. Narrowband FM gives each sideband
    K*A/(2*f_m) of the carrier.
    """
    if not gain > 0:
        raise MeasureError(f"oscillator gain {gain:g} Hz/V is not positive")
    amplitude = tone_amplitude(time, control, offset_frequency, reference_frequency, start, stop, detrend)
    if amplitude == 0:
        return -math.inf
    return 20.0 * math.log10(gain * amplitude / (2.0 * offset_frequency))


# Power

def supply_power_mw(time, current, voltage, start=None, stop=None):
    """Mean power delivered by a supply over the window, in mW.

    ngspice counts current into the positive node of a voltage source as positive, so a
    supply that delivers power shows a negative current. We negate the product, so the
    delivered power comes out positive. The mean is weighted by time, because the steps
    are uneven. `voltage` can be a number or a waveform.
    """
    time, current = _as_arrays(time, current)
    product = -current * np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    return 1e3 * mean_value(time, product, start, stop)


def mean_value(time, signal, start=None, stop=None):
    """Time-weighted mean of a waveform over the window, with both window ends interpolated in."""
    time, signal = _as_arrays(time, signal)
    start, stop = _check_window(time, start, stop)
    cut_time, cut_values = _cut(time, signal, start, stop)
    area = np.sum(0.5 * (cut_values[1:] + cut_values[:-1]) * np.diff(cut_time))
    return float(area / (stop - start))


# Worst case

def _check_values(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values to pick the worst case from")
    if np.any(np.isnan(values)):
        raise MeasureError(f"value {int(np.nonzero(np.isnan(values))[0][0])} is NaN")
    return values


def worst_value(values, larger_is_worse=True):
    """Worst of several results and its index."""
    values = _check_values(values)
    index = int(np.argmax(values) if larger_is_worse else np.argmin(values))
    return float(values[index]), index


def worst_distance(values, target):
    """Largest distance of several results from a target, and its index."""
    values = _check_values(values)
    distances = np.abs(values - target)
    index = int(np.argmax(distances))
    return float(distances[index]), index


# Band search

def geometric_code(codes, frequencies, target, lowest=0, highest=63):
    """Code at which the band centre reaches `target`, from centres measured at a few codes.

    The cdac steps are near-geometric, so log frequency is interpolated linearly against code
    between the two measured codes around the target, or extrapolated from the nearest two.
    The result is rounded and kept within lowest to highest.
    """
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape:
        raise MeasureError(f"{codes.size} codes but {frequencies.size} frequencies")
    if codes.size < 2:
        raise MeasureError(f"{codes.size} measured codes, an interpolation needs two")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(frequencies)):
        raise MeasureError("a code or a band centre is not finite")
    if not np.all(frequencies > 0) or not target > 0:
        raise MeasureError("band centres and the target must be positive")

    order = np.argsort(codes)
    codes, logs = codes[order], np.log(frequencies[order])
    if np.any(np.diff(codes) == 0):
        raise MeasureError(f"code {int(codes[np.nonzero(np.diff(codes) == 0)[0][0]])} is measured twice")
    if np.any(np.diff(logs) <= 0):
        index = int(np.nonzero(np.diff(logs) <= 0)[0][0])
        raise MeasureError(
            f"the band centre does not rise from code {int(codes[index])} to code {int(codes[index + 1])} "
            f"({frequencies[order][index] / 1e9:.4g} to {frequencies[order][index + 1] / 1e9:.4g} GHz)")

    upper = int(np.clip(np.searchsorted(logs, math.log(target)), 1, codes.size - 1))
    low, high = upper - 1, upper
    code = codes[low] + (math.log(target) - logs[low]) * (codes[high] - codes[low]) / (logs[high] - logs[low])
    return int(np.clip(round(code), lowest, highest))


def nearest_band(centres, target, lowest=0, highest=63):
    """The code whose measured band centre is nearest `target`, from a dict of code to centre,
    and the codes next to it (within lowest to highest) that are not measured yet.

    The choice stands once that list is empty, because a nearer band would have to lie
    beyond a neighbour that is further off.
    """
    if not centres:
        raise MeasureError("no band centres to choose from")
    for code, centre in centres.items():
        if not math.isfinite(centre) or not centre > 0:
            raise MeasureError(f"band centre {centre:g} Hz at code {code} is not a positive number")
    code = min(sorted(centres), key=lambda key: abs(centres[key] - target))
    missing = [neighbour for neighbour in (code - 1, code + 1)
               if lowest <= neighbour <= highest and neighbour not in centres]
    return code, missing


# Slow levels under ripple

@dataclass
class Drift:
    level: float
    rate: float


def drift(time, signal, windows):
    """Level and slope of a slowly moving node that carries a periodic ripple.

    Each (start, stop) window should span whole ripple periods, so its mean holds no ripple.
    A straight line through the window means against the window centres gives the slope
    (V/s) and the level at the mean centre.
    """
    windows = [(float(start), float(stop)) for start, stop in windows]
    if len(windows) < 2:
        raise MeasureError(f"{len(windows)} windows, a slope needs two")
    centres = np.array([(start + stop) / 2 for start, stop in windows])
    if np.ptp(centres) == 0:
        raise MeasureError("every window has the same centre, so there is no slope")
    means = np.array([mean_value(time, signal, start, stop) for start, stop in windows])
    rate, level = np.polyfit(centres - centres.mean(), means, 1)
    return Drift(float(level), float(rate))


def settling_level(levels, rates):
    """Where a node that settles at a rate proportional to its distance from one level comes to
    rest, and its time constant, from (level, rate) pairs of runs started at different levels.

    A straight line is fitted to rate against level. It must fall, or the node is not settling.
    """
    levels = np.asarray(levels, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if levels.ndim != 1 or levels.shape != rates.shape:
        raise MeasureError(f"{levels.size} levels but {rates.size} rates")
    if levels.size < 2:
        raise MeasureError(f"{levels.size} runs, a settling level needs two")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(rates)):
        raise MeasureError("a level or a rate is not finite")
    if np.ptp(levels) == 0:
        raise MeasureError("every run sits at the same level, so the settling level can't be found")
    slope, offset = np.polyfit(levels, rates, 1)
    if not slope < 0:
        raise MeasureError(f"the rate rises with level ({slope:.3g} per second), so the node does not settle")
    return float(-offset / slope), float(-1 / slope)


# Settling

def settled_value(values, count=5):
    """Mean of the last `count` values, the level a settling sequence ends at."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < count or count < 1:
        raise MeasureError(f"{values.size} values, the settled value needs the last {count}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(values[-count:].mean())


@dataclass
class Settling:
    time: float
    final: float
    settled: int
    reason: str


def settling_time(times, values, start, tolerance, final_count=5, hold_count=10):
    """Time from `start` after which a sampled sequence stays within `tolerance` of its final
    value (the mean of its last `final_count` samples), interpolated linearly between the last
    sample outside and the first inside. Samples before `start` are not looked at.

    The sequence has settled (1) only if at least `hold_count` samples after the crossing lie
    inside. A sequence already inside from its first sample after `start` settles at once (0 s).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError(f"{times.size} times but {values.size} values")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise MeasureError("a time or a value is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("sample times do not increase")
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance:g} is not positive")
    after = times >= start
    if np.count_nonzero(after) < final_count + 1:
        raise MeasureError(f"{np.count_nonzero(after)} samples after the start, at least {final_count + 1} needed")
    times, values = times[after], values[after]
    final = settled_value(values, final_count)
    error = np.abs(values - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return Settling(0.0, final, 1, "")
    last = int(outside[-1])
    if last == values.size - 1:
        return Settling(math.nan, final, 0, "the last sample is still outside the tolerance")
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    inside = values.size - 1 - last
    if inside < hold_count:
        return Settling(float(crossing - start), final, 0,
                        f"only {inside} samples inside the tolerance after the crossing, {hold_count} needed")
    return Settling(float(crossing - start), final, 1, "")


def phase_crossings(time, phase, reference_frequency):
    """Times at which a phase in cycles, taken against a nominal reference, crosses a whole cycle
    of the total phase (phase + reference_frequency * time), linearly interpolated. A model clock
    that is a function of that phase rises at these times."""
    time, phase = _as_arrays(time, phase)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not reference_frequency > 0:
        raise MeasureError(f"reference frequency {reference_frequency:g} Hz is not positive")
    total = phase + reference_frequency * time
    cycle = np.floor(total)
    index = np.nonzero(np.diff(cycle) > 0)[0]
    if np.any(np.diff(cycle) > 1):
        raise MeasureError("the phase moves by more than a cycle between two samples")
    share = (cycle[index + 1] - total[index]) / (total[index + 1] - total[index])
    return time[index] + share * (time[index + 1] - time[index])


@dataclass
class Correction:
    right: int
    offset: float
    moved: float
    answer: float


def correction(delays, target, controls):
    """Whether a loop started off its lock point corrects with the right sign, from the
    reference-to-feedback delay at each reference edge, the delay it was started off (`target`),
    and the mean control level over each cycle after an edge. The control's first answer (its mean
    over cycles 1 to 3 less its level in cycle 0) must drive the ring faster when fb starts late
    and slower when it starts early, and the delay must move back towards the target. A loop of
    the wrong sign answers the other way and drives the delay further off."""
    delays = np.asarray(delays, dtype=float)
    controls = np.asarray(controls, dtype=float)
    if delays.ndim != 1 or delays.size < 5:
        raise MeasureError(f"{delays.size} delays, a correction needs at least five")
    if controls.shape != (delays.size - 1,):
        raise MeasureError(f"{controls.size} control levels for {delays.size} delays, one a cycle needed")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(controls)) or not math.isfinite(target):
        raise MeasureError("a delay, the target or a control level is not finite")
    offset = delays[0] - target
    if offset == 0:
        raise MeasureError("the run starts exactly on its target, so no correction can be seen")
    moved = delays[-1] - delays[0]
    answer = controls[1:4].mean() - controls[0]
    right = int(answer * offset > 0 and moved * offset < 0)
    return Correction(right, float(offset), float(moved), float(answer))


def difference_pct(value, reference):
    """Distance of `value` from `reference` as a percentage of the reference."""
    if not math.isfinite(value) or not math.isfinite(reference):
        raise MeasureError(f"{value:g} and {reference:g} must both be finite")
    if not reference > 0:
        raise MeasureError(f"reference {reference:g} is not positive")
    return 100.0 * abs(value - reference) / reference


# Window flags

def logic_levels(time, signal, sample_times, supply, margin=0.2):
    """Level of a rail-to-rail logic signal at each sample time (True for high).

    A sample further than `margin` of the supply from both rails is neither level and fails.
    """
    time, signal = _as_arrays(time, signal)
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size == 0:
        raise MeasureError("no sample times")
    if not np.all(np.isfinite(sample_times)):
        raise MeasureError("a sample time is not finite")
    if sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise MeasureError(
            f"samples from {sample_times.min():g} to {sample_times.max():g} s fall outside the waveform, "
            f"which runs from {time[0]:g} to {time[-1]:g} s")
    values = np.interp(sample_times, time, signal)
    between = (values > margin * supply) & (values < (1 - margin) * supply)
    if np.any(between):
        index = int(np.nonzero(between)[0][0])
        raise MeasureError(
            f"sample at {sample_times[index]:g} s reads {values[index]:.3g} V, "
            f"neither low nor high on a {supply:g} V supply")
    return values >= (1 - margin) * supply


@dataclass
class Run:
    length: int
    first: int


def longest_run(flags):
    """Longest run of consecutive true samples and the index of its first sample (the earliest
    such run on a tie). A run of length 0 starts at index -1."""
    flags = np.asarray(flags)
    if flags.ndim != 1 or flags.size == 0:
        raise MeasureError("no samples to find a run in")
    if flags.dtype != bool:
        raise MeasureError(f"flags must be booleans, not {flags.dtype}")
    padded = np.concatenate(([False], flags, [False])).astype(int)
    starts = np.nonzero(np.diff(padded) == 1)[0]
    stops = np.nonzero(np.diff(padded) == -1)[0]
    if starts.size == 0:
        return Run(0, -1)
    lengths = stops - starts
    index = int(np.argmax(lengths))
    return Run(int(lengths[index]), int(starts[index]))
