"""Window-edge phases of the detector bench: the flip of each window flag within a run, the settled
share, the delay at which a flag flips in lock, and the worst of them."""

import math
from dataclasses import dataclass

import numpy as np

from lecuro import fit, measure

QUADRATURE = fit.REF_PERIOD / 4


class DetectorError(ValueError):
    """A run or a set of edges that can't give a window-edge phase."""


# One run, cycle by cycle

@dataclass
class Cycles:
    """Each reference cycle of a run: the window share wa / (wa + wb) at the reference edge, both
    flags as wincmp set them on that edge, and the cycle's averages."""

    edges: np.ndarray
    window: np.ndarray
    fine_hi: np.ndarray
    fine_lo: np.ndarray
    share: np.ndarray
    vfilt: np.ndarray
    vrep: np.ndarray


def cycles(time, columns, first_edge, period, count, supply, sample_after, read_after):
    """Cycle figures of a run whose reference rises at first_edge + k period, k = 0 .. count - 1.
    The window share is sampled `sample_after` each edge, the flags are read `read_after` it, and
    the ring's share i(vifine) / (i(vtail) - i(vwa) - i(vwb)) is averaged over the cycle."""
    needed = ("v(vfilt)", "v(vrep)", "v(fine_hi)", "v(fine_lo)", "i(vwa)", "i(vwb)", "i(vifine)", "i(vtail)")
    missing = [name for name in needed if name not in columns]
    if missing:
        raise DetectorError(f"the run has no column {', '.join(missing)}")
    if count < 1 or not 0 <= sample_after < read_after < period:
        raise DetectorError(f"{count} cycles, sample at {sample_after:g} s and read at {read_after:g} s "
                            f"do not fit a {period:g} s cycle")
    time = np.asarray(time, dtype=float)
    edges = first_edge + period * np.arange(count)
    if time.size < 2 or time[0] > first_edge or time[-1] < edges[-1] + period * (1 - 1e-9):
        raise DetectorError(f"the run covers {time[0]:g} to {time[-1]:g} s, short of {count} cycles "
                            f"from {first_edge:g} s")
    try:
        wa = np.interp(edges + sample_after, time, columns["i(vwa)"])
        wb = np.interp(edges + sample_after, time, columns["i(vwb)"])
        if not np.all(wa > 0) or not np.all(wb > 0):
            raise DetectorError("a window current is not positive at a reference edge")
        hi = measure.logic_levels(time, columns["v(fine_hi)"], edges + read_after, supply)
        lo = measure.logic_levels(time, columns["v(fine_lo)"], edges + read_after, supply)
        tail = columns["i(vtail)"] - columns["i(vwa)"] - columns["i(vwb)"]
        if not np.all(tail > 0):
            raise DetectorError("the tail's steered current is not positive")
        ring = columns["i(vifine)"] / tail
        stop = np.minimum(edges + period, time[-1])
        share = np.array([measure.mean_value(time, ring, a, b) for a, b in zip(edges, stop)])
        vfilt = np.array([measure.mean_value(time, columns["v(vfilt)"], a, b) for a, b in zip(edges, stop)])
        vrep = np.array([measure.mean_value(time, columns["v(vrep)"], a, b) for a, b in zip(edges, stop)])
    except measure.MeasureError as error:
        raise DetectorError(str(error)) from None
    window = wa / (wa + wb)
    if not np.all(np.isfinite(window)):
        raise DetectorError("a window share is not finite")
    return Cycles(edges, window, hi, lo, share, vfilt, vrep)


# Threshold of a window flag

@dataclass
class Threshold:
    low: float
    high: float

    @property
    def found(self):
        return math.isfinite(self.low) and math.isfinite(self.high)

    @property
    def middle(self):
        if not self.found:
            raise DetectorError(f"the threshold is bounded only from {self.low:g} to {self.high:g}")
        return 0.5 * (self.low + self.high)


def threshold(window, flags, asserted_above):
    """Bounds on the window share at which a flag flips, from the shares and the flag's decisions
    of one run. fine_hi is asserted above its threshold, fine_lo below its own. Every decision must
    agree with one threshold; a bound that no decision sets is infinite."""
    window = np.asarray(window, dtype=float)
    flags = np.asarray(flags)
    if window.ndim != 1 or window.shape != flags.shape or window.size == 0:
        raise DetectorError(f"{window.size} shares and {flags.size} decisions")
    if flags.dtype != bool:
        raise DetectorError(f"decisions must be booleans, not {flags.dtype}")
    if not np.all(np.isfinite(window)):
        raise DetectorError("a window share is not finite")
    above = flags if asserted_above else ~flags
    low = float(window[~above].max()) if np.any(~above) else -math.inf
    high = float(window[above].min()) if np.any(above) else math.inf
    if not low < high:
        raise DetectorError(f"the decisions follow no single threshold: share {low:.5f} reads below it "
                            f"and {high:.5f} above it")
    return Threshold(low, high)


# Settling

def settled(values, within=1e-5):
    """Where three equally spaced samples of a first-order settling end, by Aitken's extrapolation
    of the last three. Samples that move by no more than `within` have settled already."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise DetectorError(f"{values.size} samples, the settled value needs three")
    if not np.all(np.isfinite(values)):
        raise DetectorError("a sample is not finite")
    first, second, third = values[-3:]
    step_a, step_b = second - first, third - second
    if max(abs(step_a), abs(step_b)) <= within:
        return float(third)
    if step_a == 0 or not 0 < step_b / step_a < 1:
        raise DetectorError(f"samples {first:.6g}, {second:.6g}, {third:.6g} do not settle like one pole")
    ratio = step_b / step_a
    return float(third + step_b * ratio / (1 - ratio))


def settling(window, vfilt, least=2e-3):
    """Settling figures of a run from its last three cycles: the part of its distance that the window
    share keeps each cycle, and the share's change per volt of vfilt. None where the share moved less
    than `least` or not like one pole."""
    window = np.asarray(window, dtype=float)
    vfilt = np.asarray(vfilt, dtype=float)
    if window.ndim != 1 or window.shape != vfilt.shape or window.size < 3:
        raise DetectorError(f"{window.size} shares and {vfilt.size} levels, settling needs three of each")
    if not np.all(np.isfinite(window)) or not np.all(np.isfinite(vfilt)):
        raise DetectorError("a share or level is not finite")
    first, second, third = window[-3:]
    if abs(third - first) < least or second == first:
        return None
    ratio = (third - second) / (second - first)
    if not 0 < ratio < 1 or vfilt[-1] == vfilt[-3]:
        return None
    return float(ratio), float((third - first) / (vfilt[-1] - vfilt[-3]))


def aim_shares(low, high, inward, settle, cover, outside=0.005):
    """Start and settled window shares for a run that is to find a flip share known to lie between
    low and high (either may be infinite). `inward` is +1 where the window lies above the flip share
    (fine_lo) and -1 where it lies below (fine_hi). A bracketed flip gets a run that starts `outside`
    beyond the bracket's outer end and settles `settle` inside the middle (at least past the inner end);
    a one-sided bound gets a run that starts `outside` before the bound and settles `cover` beyond it."""
    values = (low, high, inward, settle, cover, outside)
    if any(math.isnan(value) for value in values) or inward not in (1, -1) or not low < high:
        raise DetectorError(f"no aim from {values}")
    if not settle > 0 or not cover > 0 or not outside >= 0:
        raise DetectorError(f"no aim from {values}")
    if math.isfinite(low) and math.isfinite(high):
        middle, half = 0.5 * (low + high), 0.5 * (high - low)
        outer = low if inward > 0 else high
        return outer - inward * outside, middle + inward * max(settle, half + outside)
    if math.isfinite(low):
        return low - outside, low + cover
    if math.isfinite(high):
        return high + outside, high - cover
    raise DetectorError("the flip share is bounded on neither side")


# Window edges

def edge_delay(delay, settled_share, threshold_share, slope):
    """Delay at which the settled window share reaches the flag's threshold, from a run at `delay`
    and the slope of the settled share against delay (per second)."""
    values = (delay, settled_share, threshold_share, slope)
    if not all(math.isfinite(value) for value in values):
        raise DetectorError(f"edge from non-finite figures {values}")
    if not slope > 0:
        raise DetectorError(f"the window share falls or holds as the delay grows (slope {slope:g} per s)")
    return delay + (threshold_share - settled_share) / slope


def slope(delays, shares):
    """Least-squares slope of settled shares against delay (per second)."""
    delays = np.asarray(delays, dtype=float)
    shares = np.asarray(shares, dtype=float)
    if delays.ndim != 1 or delays.shape != shares.shape or delays.size < 2:
        raise DetectorError(f"{delays.size} delays and {shares.size} shares, a slope needs two of each")
    if not np.all(np.isfinite(delays)) or not np.all(np.isfinite(shares)):
        raise DetectorError("a delay or share is not finite")
    if np.ptp(delays) == 0:
        raise DetectorError("every run is at the same delay, so there is no slope")
    return float(np.polyfit(delays, shares, 1)[0])


def fine_gain(delays, shares, ref_duty):
    """g = dx/dd between runs at two delays, with d the share of a period in which the ideal clocks
    differ (d = 0.5 at quadrature, rising with the delay)."""
    if len(delays) != 2 or len(shares) != 2:
        raise DetectorError("the fine gain needs two delays and two shares")
    d = [1 - fit.xnor_share(delay, ref_duty) for delay in delays]
    if d[0] == d[1]:
        raise DetectorError("both delays give the same XNOR share")
    return (shares[1] - shares[0]) / (d[1] - d[0])


@dataclass
class Edge:
    seed: str
    duty: float
    side: str
    delay: float


def _checked(edges):
    edges = list(edges)
    if not edges:
        raise DetectorError("no window edges")
    for edge in edges:
        if not isinstance(edge, Edge) or edge.side not in ("lo", "hi") or not math.isfinite(edge.delay):
            raise DetectorError(f"not a window edge: {edge!r}")
    return edges


def worst_offset(edges, quadrature=QUADRATURE):
    """The edge furthest from quadrature and its distance; the first of equals."""
    edges = _checked(edges)
    distances = [abs(edge.delay - quadrature) for edge in edges]
    index = int(np.argmax(distances))
    return distances[index], edges[index]


def centres(edges):
    """Middle of the two edges of each seed at each duty, keyed by (seed, duty)."""
    edges = _checked(edges)
    pairs = {}
    for edge in edges:
        key = (edge.seed, edge.duty)
        if edge.side in pairs.setdefault(key, {}):
            raise DetectorError(f"seed {edge.seed} at {edge.duty:g} duty has two {edge.side} edges")
        pairs[key][edge.side] = edge.delay
    found = {}
    for key, sides in pairs.items():
        if set(sides) != {"lo", "hi"}:
            raise DetectorError(f"seed {key[0]} at {key[1]:g} duty has only its {next(iter(sides))} edge")
        if not sides["lo"] < sides["hi"]:
            raise DetectorError(f"seed {key[0]} at {key[1]:g} duty has its low edge at or after its high edge")
        found[key] = 0.5 * (sides["lo"] + sides["hi"])
    return found


def spread(edges):
    """Largest distance of an edge from the mean of its duty and side over the seeds, which leaves
    out the error that every seed shares, and that edge."""
    edges = _checked(edges)
    groups = {}
    for edge in edges:
        groups.setdefault((edge.duty, edge.side), []).append(edge)
    worst = None
    for group in groups.values():
        if len(group) < 2:
            raise DetectorError(f"one seed alone at {group[0].duty:g} duty, {group[0].side} edge gives no spread")
        mean = np.mean([edge.delay for edge in group])
        for edge in group:
            distance = abs(edge.delay - mean)
            if worst is None or distance > worst[0]:
                worst = (float(distance), edge)
    return worst
