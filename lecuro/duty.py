"""The duty loop's rule applied to measured port levels, and the port duty at each dcc code."""

from dataclasses import dataclass

import numpy as np

from lecuro import measure

CODES = 64
LAST = CODES - 1
TRIM_BITS = 6
# A pass after the first that starts where an earlier one started repeats it
PASS_LIMIT = 12


class DutyError(ValueError):
    """An input or a measurement that can't give a duty figure."""


class MissingCode(DutyError):
    """The rule reached a dcc code that has no reading yet."""

    def __init__(self, code):
        super().__init__(f"dcc code {code} has no reading")
        self.code = code


@dataclass
class Reading:
    duty_pct: float
    mean: float
    period: float


@dataclass
class Pass:
    start: int
    sums: tuple
    target: int
    codes: list


# Readings from one transient

def code_readings(time, clock, supply, schedule, settle):
    """Duty, mean level and period of the clock at each code of a stepped run.

    `schedule` lists (code, start, stop) for each code held from start to stop. Each reading takes
    the last two whole cycles of the hold that start `settle` seconds or more after the code changed,
    so the alternate cycles of the divider's load on the ring average out. The cycles run from rising
    edge to rising edge, or from falling edge to falling edge where the hold has no room for the first.
    """
    if not schedule:
        raise DutyError("the schedule holds no code")
    rising = measure.edge_times(time, clock, supply / 2, rising=True)
    falling = measure.edge_times(time, clock, supply / 2, rising=False)
    readings = {}
    for code, start, stop in schedule:
        _check_code(code)
        if code in readings:
            raise DutyError(f"dcc code {code} is held twice in one run")
        cycles = []
        for first, second in ((rising, falling), (falling, rising)):
            edges = first[(first >= start + settle) & (first <= stop)]
            if edges.size >= 3:
                cycles.append((edges[-3:], second, first is rising))
        if not cycles:
            raise DutyError(f"dcc code {code}: no two whole cycles from {start + settle:g} to {stop:g} s")
        edges, others, high_first = max(cycles, key=lambda found: found[0][0])
        share = measure.duty_cycle(edges, others).mean_pct
        duty = share if high_first else 100.0 - share
        mean = measure.mean_value(time, clock, edges[0], edges[-1])
        readings[code] = Reading(duty, mean, float(np.diff(edges).mean()))
    return readings


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= LAST:
        raise DutyError(f"dcc code {code!r} is not an integer from 0 to {LAST}")


# The controller's rule

def successive_approximation(reads_high, bits=TRIM_BITS):
    """Trim code from the top bit down: a bit is kept while duty_hi still reads 1 with it set."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        reading = reads_high(trial)
        if reading not in (0, 1):
            raise DutyError(f"trim code {trial}: duty_hi read {reading!r}, not 0 or 1")
        if reading:
            code = trial
    return code


def threshold_decider(levels, flips, margin=None):
    """duty_hi at a code in a chop phase: 1 where the code's level lies above that phase's flip level.

    With a `margin`, a code without a reading takes the decision of the codes read either side of it
    where both agree and both lie at least the margin from the flip level, because the port level
    rises with the code apart from small steps back where the dcc's bits change over.
    """
    if len(flips) != 2:
        raise DutyError(f"{len(flips)} flip levels, one for each chop phase is needed")
    flips = [float(value) for value in flips]
    if not all(np.isfinite(flips)):
        raise DutyError(f"flip levels {flips} are not finite")
    for code, level in levels.items():
        _check_code(code)
        if not np.isfinite(level):
            raise DutyError(f"dcc code {code}: level {level!r} is not finite")
    codes = sorted(levels)

    def high(code, chop):
        if code in levels:
            return bool(levels[code] > flips[chop])
        below = [each for each in codes if each < code]
        above = [each for each in codes if each > code]
        if margin is not None and below and above:
            sides = [levels[each] - flips[chop] for each in (below[-1], above[0])]
            if min(sides) > margin or max(sides) < -margin:
                return sides[0] > 0
        raise MissingCode(code)

    return high


def flip_search(code, chop, high):
    """One chop phase's search from `code`: the flip position (the sum of the codes either side, or
    twice the end code), the code it ends on, and every code it steps to."""
    _check_code(code)
    start_level = high(code, chop)
    stepped = []
    while True:
        if code == (0 if start_level else LAST):
            return 2 * code, code, stepped
        last = code
        code = code - 1 if start_level else code + 1
        stepped.append(code)
        if high(code, chop) != start_level:
            return last + code, code, stepped


def one_pass(start, high):
    """A pass from `start`: the code holds through the trim, both chop phases search in turn, and the
    code walks one step at a time to the midpoint of the two flips."""
    sum_0, code, stepped_0 = flip_search(start, 0, high)
    sum_1, code, stepped_1 = flip_search(code, 1, high)
    target = (sum_0 + sum_1 + 2) >> 2
    walk = list(range(code + 1, target + 1)) if target > code else list(range(code - 1, target - 1, -1))
    return Pass(start, (sum_0, sum_1), target, [start] + stepped_0 + stepped_1 + walk)


def run_loop(high, start=32, live_passes=2):
    """Passes from `start` until the later passes repeat: the first pass (acquisition) and at least
    `live_passes` more."""
    passes = [one_pass(start, high)]
    starts = set()
    while True:
        begin = passes[-1].target
        if len(passes) > live_passes and begin in starts:
            return passes
        if len(passes) >= PASS_LIMIT:
            raise DutyError(f"the loop did not repeat within {PASS_LIMIT} passes")
        starts.add(begin)
        passes.append(one_pass(begin, high))


def live_codes(passes):
    """Every code put on the port after the first pass, in order."""
    return [code for one in passes[1:] for code in one.codes]


# Figures

def worst_code(codes, duties):
    """The code of the list furthest from 50 % duty, and that distance."""
    if not codes:
        raise DutyError("no codes to pick the worst from")
    values = []
    for code in codes:
        if code not in duties:
            raise MissingCode(code)
        values.append(duties[code])
    distance, index = measure.worst_distance(values, 50.0)
    return codes[index], distance


def flip_duty(levels, duties, flip):
    """Port duty at which the level crosses a flip level, between two neighbouring codes read; the end
    code's duty where the flip lies beyond the whole range. Where the level crosses more than once,
    the crossing furthest from 50 % is taken."""
    codes = sorted(levels)
    if len(codes) < 2:
        raise DutyError("a flip duty needs readings at two codes or more")
    if all(levels[code] > flip for code in codes):
        if codes[0] != 0:
            raise MissingCode(codes[0] - 1)
        return duties[codes[0]]
    if all(levels[code] <= flip for code in codes):
        if codes[-1] != LAST:
            raise MissingCode(codes[-1] + 1)
        return duties[codes[-1]]
    found = []
    for low, high in zip(codes, codes[1:]):
        if (levels[low] <= flip) != (levels[high] <= flip):
            if high - low != 1:
                raise MissingCode(low + 1)
            weight = (flip - levels[low]) / (levels[high] - levels[low])
            found.append(duties[low] + weight * (duties[high] - duties[low]))
    return found[measure.worst_distance(found, 50.0)[1]]


def largest_step(duties, codes):
    """Largest change of duty between neighbouring codes among those given that were both read."""
    steps = [abs(duties[code + 1] - duties[code]) for code in codes if code in duties and code + 1 in duties]
    if not steps:
        raise DutyError("no two neighbouring codes were read")
    return max(steps)


def ladder_errors(time, clock, starts, window, resistance, capacitance):
    """Mean of each node of a two-section RC average less the clock's mean over a window, from the
    node levels at the first sample, by explicit steps at the waveform's own samples."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    if time.size < 2 or time.shape != clock.shape or np.any(np.diff(time) <= 0):
        raise DutyError("the clock needs two or more samples at rising times")
    rate = 1.0 / (resistance * capacitance)
    if np.diff(time).max() * rate > 0.05:
        raise DutyError("the clock's samples are too far apart for the average's time constant")
    middle, last = np.empty_like(time), np.empty_like(time)
    middle[0], last[0] = starts
    for index in range(time.size - 1):
        step = time[index + 1] - time[index]
        into = (clock[index] - middle[index]) - (middle[index] - last[index])
        middle[index + 1] = middle[index] + step * rate * into
        last[index + 1] = last[index] + step * rate * (middle[index] - last[index])
    reference = measure.mean_value(time, clock, *window)
    return np.array([measure.mean_value(time, node, *window) - reference for node in (middle, last)])
