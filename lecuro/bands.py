"""Coarse band figures from the ring frequency at both window edges of every code."""

import math
from dataclasses import dataclass

import numpy as np


class BandError(ValueError):
    """Band edges, decisions or sweeps that cannot give a figure."""


@dataclass
class Bands:
    bottom: float
    top: float
    width_max: float
    width_code: int
    overlap_min: float
    overlap_code: int
    step_max: float
    step_max_code: int
    step_min: float
    step_min_code: int


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise BandError(f"{name} must be one row of values, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        index = int(np.nonzero(~np.isfinite(values))[0][0])
        raise BandError(f"{name} has a value that is not finite at index {index}")
    return values


def check_edges(f_low, f_high, codes=None):
    """Both edge rows as arrays, after checking that they describe bands rising with the code."""
    f_low = _finite("f_low", f_low)
    f_high = _finite("f_high", f_high)
    if f_low.size != f_high.size:
        raise BandError(f"{f_low.size} low edges and {f_high.size} high edges")
    if codes is not None and f_low.size != codes:
        raise BandError(f"{f_low.size} bands, expected {codes}")
    if f_low.size < 2:
        raise BandError("at least two bands are needed")
    if np.any(f_low <= 0):
        raise BandError("a band edge is not positive")
    below = np.nonzero(f_high <= f_low)[0]
    if below.size:
        raise BandError(f"band {int(below[0])} has its high edge at or below its low edge")
    for name, row in (("low", f_low), ("high", f_high)):
        falling = np.nonzero(np.diff(row) <= 0)[0]
        if falling.size:
            code = int(falling[0])
            raise BandError(f"the {name} edge does not rise from band {code} to {code + 1}")
    return f_low, f_high


# The centre of a band is the middle of its two edges, and the overlap of bands k and k + 1 is
# (f_high(k) - f_low(k + 1)) / (centre(k + 1) - centre(k)).

def centres(f_low, f_high):
    f_low, f_high = check_edges(f_low, f_high)
    return (f_low + f_high) / 2


def widths(f_low, f_high):
    """Width of each band as a share of its centre."""
    f_low, f_high = check_edges(f_low, f_high)
    return (f_high - f_low) / centres(f_low, f_high)


def overlaps(f_low, f_high):
    """Overlap of each pair of adjacent bands as a share of the step between their centres."""
    f_low, f_high = check_edges(f_low, f_high)
    middle = centres(f_low, f_high)
    return (f_high[:-1] - f_low[1:]) / np.diff(middle)


def steps(f_low, f_high):
    """Rise of each band centre over the one below, as a share of the lower centre."""
    middle = centres(f_low, f_high)
    return middle[1:] / middle[:-1] - 1


def summarize(f_low, f_high, codes=None):
    f_low, f_high = check_edges(f_low, f_high, codes)
    width = widths(f_low, f_high)
    overlap = overlaps(f_low, f_high)
    rise = steps(f_low, f_high)
    return Bands(
        bottom=float(f_low.min()), top=float(f_high.max()),
        width_max=float(width.max()), width_code=int(np.argmax(width)),
        overlap_min=float(overlap.min()), overlap_code=int(np.argmin(overlap)),
        step_max=float(rise.max()), step_max_code=int(np.argmax(rise)),
        step_min=float(rise.min()), step_min_code=int(np.argmin(rise)))


def alpha(f_low, f_high, share_low, share_high):
    """Share of the band centre that x moving from 0 to 1 would move the ring, taken as the band's
    width over the share span between its window edges."""
    f_low, f_high, share_low, share_high = (float(value) for value in (f_low, f_high, share_low, share_high))
    if not all(math.isfinite(value) for value in (f_low, f_high, share_low, share_high)):
        raise BandError("alpha needs finite edges and shares")
    if not f_high > f_low > 0:
        raise BandError(f"edges {f_low:g} and {f_high:g} Hz are not a band")
    if not share_high > share_low:
        raise BandError(f"the window share span {share_low:g} to {share_high:g} is empty")
    return (f_high - f_low) / ((f_high + f_low) / 2) / (share_high - share_low)


def nearest_code(f_low, f_high, target):
    return int(np.argmin(np.abs(centres(f_low, f_high) - target)))


# Window edge from a comparator run

def flip_level(levels, decisions):
    """Level at which a clocked decision changes from false to true, from a scan whose levels rise.
    Returns the middle of the levels that bracket every change, and half their distance."""
    levels = _finite("levels", levels)
    decisions = np.asarray(decisions)
    if decisions.shape != levels.shape:
        raise BandError(f"{levels.size} levels and {decisions.size} decisions")
    if levels.size < 2:
        raise BandError("a scan needs at least two levels")
    if np.any(np.diff(levels) <= 0):
        raise BandError("the scan's levels do not rise")
    decisions = decisions.astype(bool)
    if decisions.all() or not decisions.any():
        raise BandError("the decision does not change over the scan")
    if decisions[0] or not decisions[-1]:
        raise BandError("the decision does not go from false at the lowest level to true at the highest")
    first_true = int(np.argmax(decisions))
    last_false = decisions.size - 1 - int(np.argmax(~decisions[::-1]))
    low, high = levels[first_true - 1], levels[last_false + 1]
    return float((low + high) / 2), float((high - low) / 2)


def value_at(xs, ys, x):
    """y where a sweep of xs crosses x, interpolated linearly. The sweep must cross x exactly once."""
    xs = _finite("sweep", xs)
    ys = _finite("values", ys)
    if xs.shape != ys.shape or xs.size < 2:
        raise BandError(f"a sweep of {xs.size} points against {ys.size} values")
    side = np.sign(xs - x)
    crossings = np.nonzero(side[:-1] * side[1:] <= 0)[0]
    # A point exactly at x gives two touching segments, which is one crossing
    if crossings.size == 2 and crossings[1] == crossings[0] + 1 and side[crossings[1]] == 0:
        crossings = crossings[:1]
    if crossings.size == 0:
        raise BandError(f"the sweep, {xs.min():g} to {xs.max():g}, never reaches {x:g}")
    if crossings.size > 1:
        raise BandError(f"the sweep crosses {x:g} {crossings.size} times")
    index = int(crossings[0])
    x0, x1, y0, y1 = xs[index], xs[index + 1], ys[index], ys[index + 1]
    if x1 == x0:
        return float(y0)
    return float(y0 + (x - x0) * (y1 - y0) / (x1 - x0))
