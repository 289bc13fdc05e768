"""Threshold mismatch for transistor netlists, drawn from fixed seeds.

Every transistor gets an instance parameter delvtrand, normal with a sigma of 10 mV on one
fin over the square root of its fin count. A positive delvtrand lowers the threshold
magnitude of an nfet and a pfet alike, so it acts as that much more gate drive. Each
device's draw depends only on the seed and on the device's own name and subcircuit, so a
cell keeps its draw whichever other cells share the netlist. Every instance of one
subcircuit shares its draw, because the parameter sits on the subcircuit's lines.
"""

import math
import re
import zlib

import numpy as np

SIGMA_ONE_FIN = 10e-3

SEEDS = {
    "seed_01": 1101,
    "seed_02": 1102,
    "seed_03": 1103,
    "seed_04": 1104,
    "seed_05": 1105,
    "seed_06": 1106,
    "seed_07": 1107,
    "seed_08": 1108,
    "seed_09": 1109,
    "seed_10": 1110,
    "seed_11": 1111,
    "seed_12": 1112,
}

TRANSISTOR_MODELS = {
    f"{kind}mos_{flavour}" for kind in "np" for flavour in ("lvt", "rvt", "slvt", "sram")
}

_NFIN = re.compile(r"(?<![\w.])nfin\s*=\s*([0-9.eE+-]+)(?![\w.])", re.IGNORECASE)
_COMMENTED_SUBCKT = re.compile(r"^\*+\s*\.(subckt|ends)\b", re.IGNORECASE)
_DELVTRAND = re.compile(r"(?<![\w.])delvtrand\s*=", re.IGNORECASE)


class MismatchError(ValueError):
    """A netlist that can't take a mismatch draw."""


def group(patterns):
    """A test on device keys: each pattern is 'subcircuit/regex' and matches a device of that
    subcircuit whose whole name the regex matches, case aside."""
    compiled = []
    for pattern in patterns:
        if pattern.count("/") != 1:
            raise MismatchError(f"group pattern '{pattern}' is not 'subcircuit/regex'")
        subcircuit, name = pattern.split("/")
        try:
            compiled.append((subcircuit.lower(), re.compile(name, re.IGNORECASE)))
        except re.error as error:
            raise MismatchError(f"group pattern '{pattern}': {error}") from None

    def test(key):
        subcircuit, name = key.split("/", 1)
        return any(subcircuit.lower() == own and regex.fullmatch(name) for own, regex in compiled)

    return test


def sigma(nfin):
    """Threshold sigma in volts for a device of `nfin` fins."""
    if not nfin > 0:
        raise MismatchError(f"fin count {nfin} is not positive")
    return SIGMA_ONE_FIN / math.sqrt(nfin)


def seed_value(seed):
    """The integer behind a seed name, or the integer itself."""
    if isinstance(seed, str):
        if seed not in SEEDS:
            raise MismatchError(f"unknown seed name '{seed}', known: {', '.join(SEEDS)}")
        return SEEDS[seed]
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"seed {seed!r} is not a name or a non-negative integer")
    return seed


def unit_draw(seed, key):
    """One standard normal number for a device key under a seed."""
    entropy = [seed_value(seed), zlib.crc32(key.lower().encode())]
    return float(np.random.default_rng(entropy).standard_normal())


def _statements(text):
    # Each statement is its first line number and the indices of its physical lines,
    # because a '+' line continues the statement above it.
    lines = text.splitlines()
    statements = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and statements:
            statements[-1][1].append(index)
        elif _COMMENTED_SUBCKT.match(stripped):
            # xschem comments out the top cell's own .subckt and .ends lines
            statements.append((index, [index]))
        elif stripped and not stripped.startswith("*"):
            statements.append((index, [index]))
    return lines, statements


def _transistor(fields, number):
    """Fin count of a transistor statement, or None for any other statement."""
    name = fields[0].lower()
    if name[0] not in "mn":
        return None
    models = [field.lower() for field in fields[1:] if field.lower() in TRANSISTOR_MODELS]
    if name[0] == "n" and not models:
        return None
    if len(fields) < 6 or fields[5].lower() not in TRANSISTOR_MODELS:
        raise MismatchError(
            f"line {number}: '{' '.join(fields)}' is not a transistor with four nodes and a kit model")
    return fields


def apply(text, seed, only=None):
    """The netlist with a delvtrand on every transistor, and the draws by device key.

    A device key is the subcircuit name and the device name, as 'dutydet/M1'. With `only`, a test
    on the key, just the devices that pass it take their draw, the same draw as without it.
    """
    if not text.strip():
        raise MismatchError("the netlist is empty")

    lines, statements = _statements(text)
    subcircuit = ""
    draws = {}
    seen = set()
    for first, indices in statements:
        joined = " ".join(lines[index].strip().lstrip("+") for index in indices)
        joined = _COMMENTED_SUBCKT.sub(lambda match: "." + match.group(1), joined)
        fields = joined.split()
        number = first + 1
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise MismatchError(f"line {number}: .subckt without a name")
            subcircuit = fields[1]
            continue
        if keyword == ".ends":
            subcircuit = ""
            continue
        if _transistor(fields, number) is None:
            continue

        found = _NFIN.findall(joined)
        if len(found) != 1:
            raise MismatchError(f"line {number}: a transistor needs exactly one nfin, found {len(found)}")
        try:
            nfin = float(found[0])
        except ValueError:
            raise MismatchError(f"line {number}: nfin={found[0]} is not a number") from None
        if _DELVTRAND.search(joined):
            raise MismatchError(f"line {number}: the transistor already has a delvtrand")

        key = f"{subcircuit}/{fields[0]}"
        if key.lower() in seen:
            raise MismatchError(f"line {number}: device {key} appears twice")
        seen.add(key.lower())
        if only is not None and not only(key):
            continue
        shift = sigma(nfin) * unit_draw(seed, key)
        draws[key] = shift
        last = indices[-1]
        lines[last] = lines[last].rstrip() + f" delvtrand={shift:.6e}"

    if not seen:
        raise MismatchError("the netlist holds no transistor")
    if not draws:
        raise MismatchError("no transistor of the netlist is in the group drawn")
    ending = "\n" if text.endswith("\n") else ""
    return "\n".join(lines) + ending, draws
