"""Low-frequency noise of the ring's load current from bias, cdac and fineamp, split by device group."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lecuro import fit

GROUPS = ("bias_core", "bias_filter", "cdac", "fineamp", "ring_mirror", "load_own")
# load_own is the ring's own source and stays out of the current-noise sum
CURRENT_GROUPS = GROUPS[:-1]
TABLE_HEAD = "# frequency_hz " + " ".join(GROUPS)

START_HZ = 1e3
STOP_HZ = 1e9
POINTS_PER_DECADE = 10
SUM_TOLERANCE = 0.01

# The filter cell's resistance from x to vfilt at the replica level (tt, 25 C, 1 mV across it gave
# 29.4 nA). It is noiseless here, because its noise belongs to the in-band filter row.
SOURCE_OHMS = 34e3
# stage1 is held near mid supply with stage3 low, so that the measured load conducts and the
# stage's NMOS switch (M15) is off.
STAGE_LEVEL = 0.5

RING_MIRROR = {"m1", "m2", "m3", "m4", "m5", "md0", "md1", "md2", "md3", "m8"}
# The other stages' devices only reach vpl through their gate capacitance, and go with the ring's
# own source.
LOAD_OWN = {f"m{k}" for k in range(9, 38)} - {"m8"}
BIAS_FILTER = {"r3", "r4"}
RING_SENSE = "load_out"


class NoiseError(ValueError):
    """A noise run or table that cannot give a density."""


@dataclass
class Measurement:
    frequency: np.ndarray
    groups: dict
    currents: dict
    total: np.ndarray


# Device names and groups

def device_group(name):
    """Group of one device as the noise plot names it (n.xring.nm11, r.xbias.r3, nwa)."""
    parts = name.lower().split(".")
    if parts in (["nwa"], ["nwb"]):
        return "fineamp"
    if len(parts) != 3:
        raise NoiseError(f"device {name} is not inside one of the measured cells")
    kind, instance, device = parts
    # signoff renames the analog devices from M to N
    if kind == "n" and device.startswith("n"):
        device = device[1:]
    if instance == "xbias":
        return "bias_filter" if device in BIAS_FILTER else "bias_core"
    if instance == "xcdac":
        return "cdac"
    if instance == "xfine":
        return "fineamp"
    if instance == "xring":
        if device in RING_MIRROR:
            return "ring_mirror"
        if device in LOAD_OWN:
            return "load_own"
    raise NoiseError(f"device {name} belongs to no group")


def split_devices(spectra):
    """Per-device density vectors (V/sqrt(Hz)) grouped and summed in power."""
    groups = {}
    for name, density in spectra.items():
        group = device_group(name)
        groups[group] = groups.get(group, 0.0) + np.asarray(density) ** 2
    return groups


# ngspice noise output

def device_spectra(variables):
    """From the noise1 plot's vectors, each device's total output density. A device's parts
    (onoise_D_thermal, onoise_D_1overf, ...) are dropped where onoise_D is there."""
    names = [name for name in variables if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        devices[name[len("onoise_"):]] = variables[name]
    if "onoise_spectrum" not in variables:
        raise NoiseError("the noise plot has no onoise_spectrum")
    if not devices:
        raise NoiseError("the noise plot gives no device spectra; was the noise run given points per summary?")
    return devices, variables["onoise_spectrum"]


def read_raw(path):
    """Vectors of an ngspice ascii rawfile with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ngspice ascii rawfile") from None
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        # the first line of each point carries its index
        if len(numbers) % count == 0:
            if len(fields) != 2 or not fields[0].isdigit():
                raise NoiseError(f"{path}: unexpected line '{line}'")
            fields = fields[1:]
        if len(fields) != 1:
            raise NoiseError(f"{path}: unexpected line '{line}'")
        try:
            numbers.append(float(fields[0]))
        except ValueError:
            raise NoiseError(f"{path}: unexpected line '{line}'") from None
    if len(numbers) != count * points or points == 0:
        raise NoiseError(f"{path} holds {len(numbers)} values, not {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def noise_densities(path):
    """Frequencies, per-device densities and the total density (V/sqrt(Hz)) of a noise1 rawfile.
    The devices must add up to the total within SUM_TOLERANCE in power."""
    variables = read_raw(path)
    if "frequency" not in variables:
        raise NoiseError(f"{path} has no frequency vector")
    devices, total = device_spectra(variables)
    power = sum(np.asarray(density) ** 2 for density in devices.values())
    if np.any(np.abs(power / total ** 2 - 1) > SUM_TOLERANCE):
        raise NoiseError(f"{path}: the devices do not add up to onoise_spectrum")
    return variables["frequency"], devices, total


# Deck

def held_ring(netlist):
    """The ring subcircuit from the corner's netlist, renamed ring_held, with stage1 and stage3 as
    ports and the drain of the first load stack (M14) brought out as RING_SENSE."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt ring (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NoiseError(f"{netlist} has no ring subcircuit")
    ports, body = match.group(1).split(), match.group(2)
    lines, found = [], False
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("nm14", "m14"):
            if fields[1].lower() != "stage1":
                raise NoiseError("the ring's M14 no longer drives stage1")
            fields[1] = RING_SENSE
            line, found = " ".join(fields), True
        lines.append(line)
    if not found:
        raise NoiseError("the ring has no M14")
    return (f".subckt ring_held {' '.join(ports)} stage1 stage3 {RING_SENSE}\n"
            + "\n".join(lines).strip() + "\n.ends\n")


def deck(corner, code, vrep, temperature, name):
    head = fit.deck_head(corner, f"ring load current noise at code {code}, {temperature:g} C", temperature)
    circuit = f"""{held_ring(corner.netlist)}
ven en 0 {{vdd}}
vsrc src 0 dc {vrep:.6f} ac 1
rsrc src vfilt {{{SOURCE_OHMS:g}*rscale}} noisy=0
vrep vrep 0 {vrep:.6f}
xbias en 0 vbp vbn vdd 0 bias
xcdac {fit.bit_nodes(code)} vbp coarse tail vdd 0 cdac
vcoarse coarse ictl 0
vtail tail fa 0
xfine vfilt vrep 0 fa fine wa wb vdd 0 fineamp
vfine fine ictl 0
nwa wa wa 0 0 nmos_slvt l=20n nfin=4
nwb wb wb 0 0 nmos_slvt l=20n nfin=4
xring ictl en out1 out2 out3 vdd 0 stage1 stage3 {RING_SENSE} ring_held
vsense {RING_SENSE} stage1 0
vstage1 stage1 0 {{{STAGE_LEVEL}*vdd}}
vstage3 stage3 0 0
hsum nsum 0 vsense 1
.options sparse
"""
    # The noise command's last argument (points per summary) makes ngspice keep every device's
    # spectrum in the noise1 plot.
    control = [fit.CONTROL_HEAD, "op\n"]
    control += [f"print {column}\n" for column in ("i(vsense)", "i(vcoarse)", "i(vtail)", "i(vfine)")]
    control.append(f"noise v(nsum) vsrc dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g} 1\n")
    control += ["setplot noise1\n", "set filetype=ascii\n", f"write {name}.raw\n", fit.CONTROL_TAIL]
    return head + circuit + "".join(control)


def measure(corner, code, vrep, temperature=None):
    """One operating-point noise run of the ring's first load current. Returns the frequencies, each
    group's one-sided PSD of the relative current delta (1/Hz), and the DC currents."""
    temperature = corner.temperature if temperature is None else temperature
    name = f"current_noise_{temperature:g}_{code}"
    log = corner.run(name, deck(corner, code, vrep, temperature, name))
    values = fit.printed(log, ["i(vsense)", "i(vcoarse)", "i(vtail)", "i(vfine)"])
    # ngspice's source current flows from + to -, so the load current into stage1 is positive
    load = values["i(vsense)"]
    if not load > 0:
        raise NoiseError(f"{name}: the load current is {load:g} A")
    currents = {"load": load, "coarse": values["i(vcoarse)"], "tail": values["i(vtail)"],
                "ictl": values["i(vcoarse)"] + values["i(vfine)"]}

    frequency, devices, total = noise_densities(corner.folder / f"{name}.raw")
    power = split_devices(devices)
    groups = {group: power.get(group, np.zeros_like(frequency)) / load ** 2 for group in GROUPS}
    return Measurement(frequency, groups, currents, total ** 2 / load ** 2)


# Table

def write_table(path, frequency, groups):
    lines = [TABLE_HEAD]
    for k, value in enumerate(frequency):
        lines.append(" ".join([f"{value:.6e}"] + [f"{groups[group][k]:.6e}" for group in GROUPS]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].strip() != TABLE_HEAD:
        raise NoiseError(f"{path} does not start with '{TABLE_HEAD}'")
    rows = []
    for line in lines[1:]:
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise NoiseError(f"{path}: unexpected line '{line}'") from None
        if len(row) != len(GROUPS) + 1:
            raise NoiseError(f"{path}: unexpected line '{line}'")
        rows.append(row)
    if len(rows) < 2:
        raise NoiseError(f"{path} holds no spectrum")
    table = np.array(rows)
    return table[:, 0], {group: table[:, k + 1] for k, group in enumerate(GROUPS)}


# Figures

def integrate(frequency, density, low, high):
    """Integral of a density between two frequencies, log-log interpolated between the points."""
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.trapezoid(values, grid))


def rms(frequency, density, low=10e3, high=10e6):
    return math.sqrt(integrate(frequency, density, low, high))


def first_estimate_ps(frequency, density, f0, kappa, bandwidth, low=10e3, high=125e6):
    """Output jitter from a delta PSD with a flat gain below f_c and a first-order roll-off:
    S_phi = (f0 kappa)^2 S_delta / (f^2 + f_c^2)."""
    grid = np.geomspace(low, high, 2000)
    delta = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    phase = (f0 * kappa) ** 2 * delta / (grid ** 2 + bandwidth ** 2)
    return math.sqrt(float(np.trapezoid(phase, grid))) / (2 * math.pi * f0) * 1e12
