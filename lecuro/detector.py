"""Window-edge phases of the detector bench, composed from three short parts of the chain: the
filter level against the feedback delay, the window share against the filter level, and the share at
which each window flag flips. The clocked shift that whole-chain runs find is added before the worst
edge is taken."""

import math
from dataclasses import dataclass

import numpy as np

from lecuro import fit

QUADRATURE = fit.REF_PERIOD / 4
SIDES = ("lo", "hi")


class DetectorError(ValueError):
    """Parts or edges that can't give a window-edge phase."""


def _finite(name, values, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise DetectorError(f"{name}: {values.size} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise DetectorError(f"{name}: a value is not finite")
    return values


# Settling

def settled(values, within=1e-5):
    """Where three equally spaced samples of a first-order settling end, by Aitken's extrapolation
    of the last three. Samples that move by no more than `within` have settled already."""
    values = _finite("settling samples", values, 3)
    first, second, third = values[-3:]
    step_a, step_b = second - first, third - second
    if max(abs(step_a), abs(step_b)) <= within:
        return float(third)
    if step_a == 0 or not 0 < step_b / step_a < 1:
        raise DetectorError(f"samples {first:.6g}, {second:.6g}, {third:.6g} do not settle like one pole")
    ratio = step_b / step_a
    return float(third + step_b * ratio / (1 - ratio))


# Part 1: filter level against delay

@dataclass
class LevelCurve:
    """vfilt - vrep against the feedback delay (cubic), over the delays measured."""

    poly: np.polynomial.Polynomial
    low: float
    high: float

    def __call__(self, delay):
        return self.poly(delay)

    def slope(self, delay):
        return float(self.poly.deriv()(delay))


def level_curve(delays, levels, tolerance=1e-3):
    """Fit of the settled vfilt - vrep against delay. The level must fall as the delay grows at every
    point, and the fit must pass within `tolerance` volts of every point."""
    delays = _finite("delays", delays, 4)
    levels = _finite("levels", levels, 4)
    if delays.shape != levels.shape:
        raise DetectorError(f"{delays.size} delays and {levels.size} levels")
    order = np.argsort(delays)
    delays, levels = delays[order], levels[order]
    if np.any(np.diff(delays) <= 0):
        raise DetectorError("two level runs share a delay")
    if not np.all(np.diff(levels) < 0):
        raise DetectorError("the filter level does not fall as the delay grows")
    degree = min(3, delays.size - 1)
    poly = np.polynomial.Polynomial.fit(delays, levels, degree)
    error = float(np.abs(poly(delays) - levels).max())
    if error > tolerance:
        raise DetectorError(f"the level fit misses a point by {error * 1e3:.2f} mV")
    curve = LevelCurve(poly, float(delays[0]), float(delays[-1]))
    grid = np.linspace(curve.low, curve.high, 401)
    if not np.all(np.diff(curve(grid)) < 0):
        raise DetectorError("the fitted level does not fall across the measured delays")
    return curve


def shift_curve(curve, offset):
    """The same curve moved by `offset` volts."""
    if not math.isfinite(offset):
        raise DetectorError("the level offset is not finite")
    return LevelCurve(curve.poly + offset, curve.low, curve.high)


def delay_at_level(curve, level):
    """The delay at which the level curve passes `level`, inside the measured delays only."""
    grid = np.linspace(curve.low, curve.high, 4001)
    values = curve(grid)
    if not values[-1] <= level <= values[0]:
        raise DetectorError(f"level {level * 1e3:.2f} mV lies outside the measured {values[-1] * 1e3:.2f} "
                            f"to {values[0] * 1e3:.2f} mV ({curve.low * 1e9:.3f} to {curve.high * 1e9:.3f} ns)")
    return float(np.interp(level, values[::-1], grid[::-1]))


# Part 2: window share against the filter level

@dataclass
class ShareCurve:
    """The window share wa / (wa + wb) against vfilt - vrep, falling, from a DC sweep."""

    level: np.ndarray
    share: np.ndarray

    def __call__(self, level):
        return float(np.interp(level, self.level, self.share))

    def slope(self, level):
        return float(np.interp(level, self.level, np.gradient(self.share, self.level)))


def share_curve(levels, shares):
    """A swept window share that must fall as vfilt rises at every point."""
    levels = _finite("sweep levels", levels, 3)
    shares = _finite("window shares", shares, 3)
    if levels.shape != shares.shape:
        raise DetectorError(f"{levels.size} levels and {shares.size} shares")
    if np.any(np.diff(levels) <= 0):
        raise DetectorError("the sweep's levels do not rise")
    if not np.all(np.diff(shares) < 0):
        raise DetectorError("the window share does not fall as vfilt rises")
    if np.any(shares <= 0) or np.any(shares >= 1):
        raise DetectorError("a window share lies outside 0 to 1")
    return ShareCurve(levels, shares)


def level_at_share(curve, share):
    """vfilt - vrep at which the window share passes `share`, inside the sweep only."""
    if not curve.share[-1] <= share <= curve.share[0]:
        raise DetectorError(f"share {share:.4f} lies outside the swept {curve.share[-1]:.4f} to {curve.share[0]:.4f}")
    return float(np.interp(share, curve.share[::-1], curve.level[::-1]))


# Part 3: the flip of a clocked flag

def flip_between(levels, above):
    """The flip level that a search's decisions bracket: `above[i]` says that the flip lies above
    levels[i]. Returns the middle of the tightest bracket and half its width. Every decision must
    agree with one flip level, and both sides must have one."""
    levels = _finite("search levels", levels, 2)
    above = np.asarray(above)
    if above.shape != levels.shape:
        raise DetectorError(f"{levels.size} levels and {above.size} decisions")
    if above.dtype != bool:
        raise DetectorError(f"decisions must be booleans, not {above.dtype}")
    if above.all() or not above.any():
        raise DetectorError("every decision puts the flip on the same side")
    low, high = float(levels[above].max()), float(levels[~above].min())
    if not low < high:
        raise DetectorError(f"the decisions follow no single flip level: {low:.6g} reads below it and "
                            f"{high:.6g} above it")
    return 0.5 * (low + high), 0.5 * (high - low)


# Composition

@dataclass
class Edge:
    """A window edge. A bound edge lies beyond the end of the measured delays on its own side (or its
    flag never flips within the share sweep), and its delay is that end."""

    seed: str
    duty: float
    side: str
    delay: float
    bound: bool = False


def compose(seed, duty, levels, shares, flips):
    """Both window edges of one seed at one duty: the delay at which the settled level gives the share
    at which each flag flips. `flips` maps 'lo' and 'hi' to flip shares, or to None for a flag that
    never flips within the share sweep; the low edge's share must lie below the high edge's. An edge
    past the measured delays on its own side is bound there."""
    if set(flips) != set(SIDES):
        raise DetectorError(f"{seed}: flip shares for {sorted(flips)}, not for both edges")
    if None not in flips.values() and not flips["lo"] < flips["hi"]:
        raise DetectorError(f"{seed}: the low edge flips at {flips['lo']:.4f}, not below the high edge's {flips['hi']:.4f}")
    edges = {}
    for side in SIDES:
        end = levels.low if side == "lo" else levels.high
        share = flips[side]
        if share is None or not shares.share[-1] <= share <= shares.share[0]:
            edges[side] = Edge(seed, duty, side, end, True)
            continue
        level = level_at_share(shares, share)
        # the low edge lies at higher levels, so at shorter delays
        beyond = level > levels(levels.low) if side == "lo" else level < levels(levels.high)
        if beyond:
            edges[side] = Edge(seed, duty, side, end, True)
        else:
            edges[side] = Edge(seed, duty, side, delay_at_level(levels, level))
    if not edges["lo"].delay < edges["hi"].delay:
        raise DetectorError(f"{seed} at {duty:g} duty: the low edge lies at or after the high edge")
    return edges


def fine_gain(levels, shares, delay, period=fit.REF_PERIOD):
    """g = dx/dd at a delay: the share's slope against the level times the level's slope against the
    mixer share d, which rises by 1 over half a period of delay."""
    level = levels(delay)
    dx_dv = shares.slope(level)
    dv_dd = levels.slope(delay) * period / 2
    g = dx_dv * dv_dd
    if not g > 0:
        raise DetectorError(f"g at {delay * 1e9:.3f} ns is {g:.3f}, not positive")
    return float(g)


def shifted(edges, shifts):
    """Every edge moved by the clocked shift of its duty and side; a bound edge stays at its bound."""
    moved = []
    for edge in _checked(edges):
        key = (edge.duty, edge.side)
        if key not in shifts:
            raise DetectorError(f"no clocked shift for the {edge.side} edge at {edge.duty:g} duty")
        moved.append(Edge(edge.seed, edge.duty, edge.side, edge.delay + (0.0 if edge.bound else shifts[key]), edge.bound))
    return moved


# Whole-chain bisection

def bisect_edge(state_at, start, side, resolution=10e-12, step=50e-12, reach=0.5e-9):
    """The delay at which one window flag flips in whole-chain runs, to within `resolution`.
    `state_at(delay)` runs the chain settled at a delay and says whether the flag is asserted at its
    end. fine_lo is asserted before its edge (shorter delays) and fine_hi after it. The search steps
    out from `start` by `step`, doubling, until the state changes, then halves the bracket. Returns the
    middle of the last bracket and the list of (delay, state) runs."""
    if side not in SIDES:
        raise DetectorError(f"no edge '{side}'")
    if not resolution > 0 or not step > 0:
        raise DetectorError("resolution and step must be positive")
    runs = []

    def state(delay):
        asserted = bool(state_at(delay))
        runs.append((delay, asserted))
        # True on the far side of the edge, that is after it
        return asserted if side == "hi" else not asserted

    after = state(start)
    direction = -1.0 if after else 1.0
    inner, outer, distance = start, None, step
    while outer is None:
        if distance > reach:
            raise DetectorError(f"fine_{side} did not flip within {reach * 1e9:.2f} ns of {start * 1e9:.4f} ns")
        probe = start + direction * distance
        if state(probe) != after:
            outer = probe
        else:
            inner = probe
            distance *= 2
    before_edge, after_edge = (inner, outer) if not after else (outer, inner)
    while after_edge - before_edge > resolution:
        middle = 0.5 * (before_edge + after_edge)
        if state(middle):
            after_edge = middle
        else:
            before_edge = middle
    return 0.5 * (before_edge + after_edge), runs


# Figures over the seeds

def _checked(edges):
    edges = list(edges)
    if not edges:
        raise DetectorError("no window edges")
    for edge in edges:
        if not isinstance(edge, Edge) or edge.side not in SIDES or not math.isfinite(edge.delay):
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
        if set(sides) != set(SIDES):
            raise DetectorError(f"seed {key[0]} at {key[1]:g} duty has only its {next(iter(sides))} edge")
        if not sides["lo"] < sides["hi"]:
            raise DetectorError(f"seed {key[0]} at {key[1]:g} duty has its low edge at or after its high edge")
        found[key] = 0.5 * (sides["lo"] + sides["hi"])
    return found

