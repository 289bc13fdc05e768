"""Jitter estimate by source from noise tables, as output phase noise (rad^2/Hz) through the loop."""

import math
from pathlib import Path

import numpy as np

LOW = 10e3
HIGH = 125e6
HEADER = "frequency_hz"

# Rows of the jitter budget at 8 GHz (ps)
BUDGET = {
    "ring": 2.5,
    "current": 1.5,
    "in_band": 0.8,
    "edges": 0.5,
    "outside": 0.3,
}
SOURCES = tuple(BUDGET)
TOTAL = "total"

# Integration ends may sit a rounding error outside the table
EDGE_TOLERANCE = 1e-9


# Tables

def read_table(path):
    """Frequencies and a dict of named one-sided PSD columns from a noise table."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such noise table")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    if lines and lines[0].startswith("#") and not _is_header(lines[0]):
        lines = lines[1:]
    if not lines or not _is_header(lines[0]):
        raise ValueError(f"{path}: the first line is not '# {HEADER} NAME ...'")
    names = lines[0].lstrip("#").split()[1:]
    if not names:
        raise ValueError(f"{path}: the header names no column")
    if len(set(names)) != len(names) or HEADER in names:
        raise ValueError(f"{path}: the header repeats a column name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, {len(names) + 1} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: row {number} does not parse: {line!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows, two or more are needed")

    table = np.array(rows)
    frequencies = table[:, 0]
    try:
        _check_frequencies(frequencies)
        for index, name in enumerate(names, start=1):
            _check_density(table[:, index], name)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return frequencies, {name: table[:, index] for index, name in enumerate(names, start=1)}


def write_table(path, frequencies, columns, title=None):
    """Write frequencies and named PSD columns in the format that read_table takes."""
    frequencies = np.asarray(frequencies, dtype=float)
    _check_frequencies(frequencies)
    if len(frequencies) < 2:
        raise ValueError("a noise table needs two or more rows")
    if not columns:
        raise ValueError("a noise table needs one or more columns")
    data = []
    for name, values in columns.items():
        if not name or any(character.isspace() for character in name) or name == HEADER:
            raise ValueError(f"column name {name!r} must be one word other than {HEADER}")
        values = np.asarray(values, dtype=float)
        if values.shape != frequencies.shape:
            raise ValueError(f"column {name} has {values.size} values for {frequencies.size} frequencies")
        _check_density(values, name)
        data.append(values)

    text = []
    if title is not None:
        title = " ".join(str(title).split())
        if not title or title.split()[0] == HEADER:
            raise ValueError(f"title {title!r} is empty or reads as a header")
        text.append(f"# {title}")
    text.append("# " + " ".join([HEADER, *columns]))
    for row in zip(frequencies, *data):
        text.append(" ".join(f"{value:.12e}" for value in row))
    Path(path).write_text("\n".join(text) + "\n")


def _is_header(line):
    fields = line.lstrip("#").split()
    return line.startswith("#") and bool(fields) and fields[0] == HEADER


def _check_frequencies(frequencies):
    if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)):
        raise ValueError("frequencies must be a finite list")
    if np.any(frequencies <= 0):
        raise ValueError("a frequency is zero or negative")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the frequencies do not rise strictly")


def _check_density(values, name):
    if not np.all(np.isfinite(values)):
        raise ValueError(f"column {name} holds a value that is not finite")
    if np.any(values < 0):
        raise ValueError(f"column {name} holds a negative density")


# Loop transfer

def loop_gain(f, f_c, poles=()):
    """Open-loop gain G(f) of the type-I loop with unity gain near f_c and extra real poles (Hz)."""
    if not f_c > 0:
        raise ValueError(f"loop bandwidth {f_c!r} must be positive")
    f = np.asarray(f, dtype=float)
    if not np.all(f > 0):
        raise ValueError("loop gain is taken at positive offsets only")
    gain = f_c / (1j * f)
    for pole in poles:
        if not pole > 0:
            raise ValueError(f"pole {pole!r} must be positive")
        gain = gain / (1 + 1j * f / pole)
    return gain


def high_pass(f, f_c, poles=()):
    """|1/(1+G)|^2, the loop's transfer of noise made in the ring."""
    return np.abs(1 / (1 + loop_gain(f, f_c, poles))) ** 2


def low_pass(f, f_c, poles=()):
    """|G/(1+G)|^2, the loop's transfer of noise at its input."""
    gain = loop_gain(f, f_c, poles)
    return np.abs(gain / (1 + gain)) ** 2


# Sources as output phase (rad^2/Hz)

def current_noise_phase(f, s_delta, f0, kappa, f_c, poles=()):
    """Output phase from a relative ring current noise s_delta (1/Hz).

    The free-running ring integrates (f0 kappa delta) into phase, so S_phi = (f0 kappa / f)^2 S_delta,
    and the loop high-passes it. With no extra pole the low-frequency gain is f0 kappa / f_c radians.
    """
    f = np.asarray(f, dtype=float)
    return (f0 * kappa / f) ** 2 * np.asarray(s_delta, dtype=float) * high_pass(f, f_c, poles)


def ring_phase(f, s_phi_free, f_c, poles=()):
    """Free-running phase noise of the ring, high-passed by the loop."""
    return np.asarray(s_phi_free, dtype=float) * high_pass(f, f_c, poles)


def reference_side_phase(f, s_timing, ratio, f0, f_c, poles=()):
    """Output phase from timing noise (s^2/Hz) at ref or fb, low-passed by the loop.

    The timing noise is reference phase (2 pi f_ref)^2 S_t and reaches the output ratio^2 larger, so in
    band the output carries the same timing noise as the reference side.
    """
    f_ref = f0 / ratio
    reference = (2 * math.pi * f_ref) ** 2 * np.asarray(s_timing, dtype=float)
    return ratio ** 2 * reference * low_pass(f, f_c, poles)


def outside_phase(f, s_phi):
    """Phase noise made after the loop, which passes to the output unchanged."""
    return np.asarray(s_phi, dtype=float) * np.ones_like(np.asarray(f, dtype=float))


def timing_to_phase(s_timing, f0):
    """Timing noise (s^2/Hz) of an edge at f0 as phase noise (rad^2/Hz)."""
    return (2 * math.pi * f0) ** 2 * np.asarray(s_timing, dtype=float)


# Integration

def integrate(f, s_phi, low=LOW, high=HIGH):
    """rms phase (rad) from low to high, by the trapezoid rule in ln(f) on s_phi * f.

    The table must reach both ends. The ends are interpolated between the rows either side of them,
    never extrapolated.
    """
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or s_phi.shape != f.shape or f.size < 2:
        raise ValueError("integrate needs two or more frequencies and as many densities")
    _check_frequencies(f)
    _check_density(s_phi, "s_phi")
    if not 0 < low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is empty")
    if f[0] > low * (1 + EDGE_TOLERANCE) or f[-1] < high * (1 - EDGE_TOLERANCE):
        raise ValueError(f"the table runs from {f[0]:g} to {f[-1]:g} Hz and does not cover {low:g} to {high:g} Hz")

    x = np.log(f)
    y = s_phi * f
    ends = np.log([max(low, f[0]), min(high, f[-1])])
    inside = (x > ends[0]) & (x < ends[1])
    x_band = np.concatenate([[ends[0]], x[inside], [ends[1]]])
    y_band = np.concatenate([[np.interp(ends[0], x, y)], y[inside], [np.interp(ends[1], x, y)]])
    power = np.sum(np.diff(x_band) * (y_band[1:] + y_band[:-1]) / 2)
    return math.sqrt(power)


def to_ps(rad, f0):
    """rms phase at f0 as rms time in ps."""
    return rad / (2 * math.pi * f0) * 1e12


# Budget

def budget(sources, f0, low=LOW, high=HIGH, required=SOURCES):
    """Each source's rms jitter (ps) and their rss under TOTAL.

    sources maps a name to (f, s_phi) of output phase. A name in required that is absent, or a source
    given as None, raises rather than dropping out of the sum.
    """
    missing = [name for name in required if sources.get(name) is None]
    missing += [name for name, table in sources.items() if table is None and name not in missing]
    if missing:
        raise ValueError(f"no noise table for {', '.join(missing)}")
    if TOTAL in sources:
        raise ValueError(f"{TOTAL} is not a source name")

    result = {}
    for name, (f, s_phi) in sources.items():
        try:
            result[name] = to_ps(integrate(f, s_phi, low, high), f0)
        except ValueError as error:
            raise ValueError(f"source {name}: {error}") from None
    result[TOTAL] = math.sqrt(sum(value ** 2 for value in result.values()))
    return result


def write_sources(path, sources, low=LOW, high=HIGH, points_per_decade=20, title=None):
    """Write each source's output phase noise and their sum on one log grid from low to high.

    Every source is interpolated in log-log onto the grid (linearly in ln(f) where it holds a zero),
    and the grid must lie inside its table.
    """
    if not sources:
        raise ValueError("no source to write")
    count = max(2, int(round(math.log10(high / low) * points_per_decade)) + 1)
    grid = np.geomspace(low, high, count)
    columns = {}
    for name, table in sources.items():
        if table is None:
            raise ValueError(f"no noise table for {name}")
        f, s_phi = (np.asarray(values, dtype=float) for values in table)
        _check_frequencies(f)
        _check_density(s_phi, name)
        if f[0] > low * (1 + EDGE_TOLERANCE) or f[-1] < high * (1 - EDGE_TOLERANCE):
            raise ValueError(f"source {name} runs from {f[0]:g} to {f[-1]:g} Hz and does not cover the plot")
        if np.all(s_phi > 0):
            columns[name] = np.exp(np.interp(np.log(grid), np.log(f), np.log(s_phi)))
        else:
            columns[name] = np.interp(np.log(grid), np.log(f), s_phi)
    if TOTAL in columns:
        raise ValueError(f"{TOTAL} is not a source name")
    columns[TOTAL] = np.sum(list(columns.values()), axis=0)
    write_table(path, grid, columns, title)
    return grid, columns
