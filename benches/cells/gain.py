#!/usr/bin/env python3
"""Fine gain g = dx/dd at the window edges and centre, and the window centre against quadrature:
refbuf, mixer, filter and fineamp in line for the filter level against d, then the fineamp alone at
the replica level for x against vfilt at three tails."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from lecuro import fit  # noqa: E402

TAILS_UA = (5, 14, 40)
COARSE_RATIO = 7.4
POSITIONS = (0.37, 0.5, 0.63)
KINDS = ("ring", "window")
REF_PERIOD_NS = 4.0
QUADRATURE_NS = 1.0
DELAYS_PS = (500, 750, 1000, 1250, 1500)
SWEEP_SPAN = 0.07
SWEEP_STEP = 0.5e-3
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FAILED_MEASURE = re.compile(r"^\s*meas .* failed!", re.M)


class GainError(ValueError):
    """Data that can't give a fine gain or a window centre."""


# tail and coarse current from PMOS mirrors, the way the cdac sources them
SOURCES = """
itail{n} tail{n}_gate 0 {{tail{n}}}
ntail{n}_d1 tail{n}_mid tail{n}_gate vdd vdd pmos_lvt l=20n nfin=4
ntail{n}_d2 tail{n}_gate tail{n}_gate tail{n}_mid vdd pmos_lvt l=20n nfin=4
ntail{n}_o1 tail{n}_omid tail{n}_gate vdd vdd pmos_lvt l=20n nfin=4
ntail{n}_o2 tail{n}_out tail{n}_gate tail{n}_omid vdd pmos_lvt l=20n nfin=4
vitail{n} tail{n}_out itail{n} 0
icoarse{n} coarse{n}_gate 0 {{tail{n}*{ratio}}}
ncoarse{n}_d coarse{n}_gate coarse{n}_gate vdd vdd pmos_lvt l=20n nfin=8
ncoarse{n}_o ictl{n} coarse{n}_gate vdd vdd pmos_lvt l=20n nfin=8
"""

# The ring stays stopped in the transient: its ictl diode is the same as in a running ring, which
# would take most of the run. In the DC sweeps it is enabled, because with en low some of its nodes
# have no DC path and the operating point fails at ff, -40 C.
STAGE = """
xamp{n} {vfilt} {vrep} search itail{n} ifine{n} wa{n} wb{n} vdd 0 fineamp
vifine{n} ifine{n} ictl{n} 0
xring{n} ictl{n} en r{n}_out1 r{n}_out2 r{n}_out3 vdd 0 ring
vwa{n} wa{n} wa{n}_in 0
vwb{n} wb{n} wb{n}_in 0
xcmp{n} wa{n}_in wb{n}_in {clock} hi{n} lo{n} vdd 0 wincmp
"""

# Three equally spaced one-cycle averages give each settled level by Aitken extrapolation, as in the
# detector bench. A node that has already settled keeps its last average.
SETTLE = """  meas tran q_1 avg {signal} from={a}n to={a_end}n
  meas tran q_2 avg {signal} from={b}n to={b_end}n
  meas tran q_3 avg {signal} from={c}n to={c_end}n
  let den = q_1 + q_3 - 2 * q_2
  let {target} = q_3
  if abs(den) > {floor}
    let {target} = (q_1 * q_3 - q_2 * q_2) / den
  end
"""

INLINE = """* fine gain, in line: filter level, replica level and x against the feedback delay
.include {header}
.include {netlist}
.param dly=1n vf0=0.08 vr0=0.08 tail1=14u

* ref and fb at 50 % duty, both behind 200 ohm
vref refsrc 0 pulse(0 {{vdd}} 0 40p 40p 1.96n 4n)
rref refsrc refin 200
vfb fbsrc 0 pulse(0 {{vdd}} {{dly}} 40p 40p 1.96n 4n)
rfb fbsrc fbin 200
vdd vdd 0 {{vdd}}
vsearch search 0 0
ven en 0 0

x1 refin a vdd 0 refbuf
x2 fbin b vdd 0 refbuf
x3 a b x xr vdd 0 mixer
x4 x xr vfilt vrep vdd 0 filter
{sources}
{stage}
.ic v(vfilt)={{vf0}} v(vrep)={{vr0}}
.options method=trap

.control
set num_threads=1
let vrep_level = 0
let vf_now = 0
let xs_now = 0
let xw_now = 0
let vf_mv = 0
let vrep_mv = 0
let den = 0

* quadrature, long enough to extrapolate the 80 ns replica pole
alterparam dly = 1n
reset
tran 2p 32n 0 2p uic
{settle_replica}
let vrep_mv = vrep_level * 1000
echo vrep_mv = $&vrep_mv
destroy all

* each delay started near its answer, with the replica at its level
alterparam vr0 = $&vrep_level
foreach ps {delays}
  let dnow = $ps * 1e-12
  let guess = vrep_level + 2 * vrep_level * (1000 - $ps) / 2000
  alterparam dly = $&dnow
  alterparam vf0 = $&guess
  reset
  tran 2p 20n 0 2p uic
  let share = i(vifine1) / (i(vitail1) - i(vwa1) - i(vwb1))
  let window = i(vwa1) / (i(vwa1) + i(vwb1))
{settle_delay}
  let vf_mv = vf_now * 1000
  echo vfilt_mv_d$ps = $&vf_mv
  echo x_ring_d$ps = $&xs_now
  echo x_window_d$ps = $&xw_now
  destroy all
end
echo analysis done
.endc
.end
"""

SWEEP = """alterparam tail2 = {tail}u
reset
dc vfilt2 {low:.6e} {high:.6e} {step:.6e}
let ring = i(vifine2) / (i(vitail2) - i(vwa2) - i(vwb2))
let window = i(vwa2) / (i(vwa2) + i(vwb2))
wrdata alone_t{tail}.data ring window
destroy all
"""

ALONE = """* fine gain, the stage alone at the replica level found in line
.include {header}
.include {netlist}
.param tail2=14u vrep_dc={vrep:.6e} vfilt_dc={vrep:.6e}
vdd vdd 0 {{vdd}}
vsearch search 0 0
ven en 0 {{vdd}}
vclk clk 0 0
vrep2 vrep2 0 {{vrep_dc}}
vfilt2 vfilt2 0 {{vfilt_dc}}
{sources}
{stage}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweeps}
echo analysis done
.endc
.end
"""


def figures(log, names):
    """The named `name = value` lines of an ngspice log. A failed .meas keeps its old value, so any
    failure, a missing name or a value that is not a number stops the bench."""
    if FAILED_MEASURE.search(log) or "analysis done" not in log or "simulation(s) aborted" in log:
        raise SystemExit("ngspice did not finish every measure")
    found = dict(FIGURE.findall(log))
    values = {}
    for name in names:
        if name not in found:
            raise SystemExit(f"no figure {name} in the log")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise SystemExit(f"figure {name} is not a number: {found[name]}") from None
    return values


def share_of_delay(delay_ns):
    """Mixer share d, rising with the feedback delay, for 50 % clocks: 0.5 at quadrature."""
    return np.asarray(delay_ns, dtype=float) / (REF_PERIOD_NS / 2)


def level_curve(shares, levels):
    """Cubic fit of the filter level against d. The level must fall as d rises at every point."""
    shares = np.asarray(shares, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if shares.shape != levels.shape or shares.size < 4:
        raise GainError(f"the level curve needs four or more points, got {shares.size}")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(shares)):
        raise GainError("a filter level or share is not finite")
    order = np.argsort(shares)
    if not np.all(np.diff(levels[order]) < 0):
        raise GainError("the filter level does not fall as the share d rises")
    return np.polynomial.Polynomial.fit(shares, levels, 3), (shares.min(), shares.max())


def share_at_level(curve, level):
    """d at which the fitted level curve passes `level`, inside the measured span only."""
    poly, (low, high) = curve
    grid = np.linspace(low, high, 2001)
    values = poly(grid)
    if not values.min() <= level <= values.max():
        raise GainError(f"level {level * 1e3:.2f} mV lies outside the measured span "
                        f"{values.min() * 1e3:.2f} to {values.max() * 1e3:.2f} mV")
    if not np.all(np.diff(values) < 0):
        raise GainError("the fitted level curve does not fall across the measured span")
    return float(np.interp(level, values[::-1], grid[::-1]))


def crossing(sweep, share, target):
    """vfilt at which a share that falls with vfilt passes `target`, and the slope dx/dvfilt there."""
    sweep = np.asarray(sweep, dtype=float)
    share = np.asarray(share, dtype=float)
    if sweep.shape != share.shape or sweep.size < 3:
        raise GainError("a share sweep needs three or more points")
    if not np.all(np.isfinite(share)):
        raise GainError("a share is not finite")
    below = np.nonzero((share[:-1] - target) * (share[1:] - target) <= 0)[0]
    if below.size == 0:
        raise GainError(f"the share spans {share.min():.3f} to {share.max():.3f} and never reaches {target}")
    if below.size > 1 and np.ptp(below) > 1:
        raise GainError(f"the share passes {target} more than once")
    k = below[0]
    if share[k] == share[k + 1]:
        raise GainError(f"the share is flat at {target}")
    level = sweep[k] + (target - share[k]) * (sweep[k + 1] - sweep[k]) / (share[k + 1] - share[k])
    slope = np.gradient(share, sweep)
    here = float(np.interp(level, sweep, slope))
    if not here < 0:
        raise GainError(f"the share does not fall with vfilt at {target}")
    return float(level), here


def gains(curve, sweep, share, positions=POSITIONS):
    """g = dx/dd at each share position, and the delay at x = 0.5 against quadrature, in ns."""
    poly, _ = curve
    slope_of_level = poly.deriv()
    found = {}
    centre_error = None
    for position in positions:
        level, dx_dv = crossing(sweep, share, position)
        d = share_at_level(curve, level)
        found[position] = dx_dv * float(slope_of_level(d))
        if found[position] <= 0:
            raise GainError(f"g at x = {position} is not positive")
        if position == 0.5:
            centre_error = d * REF_PERIOD_NS / 2 - QUADRATURE_NS
    if centre_error is None:
        raise GainError("no centre position among the positions")
    return found, centre_error


def inline_centre(delays_ns, shares):
    """Delay at which the in-line share passes 0.5, against quadrature, in ns."""
    delays_ns = np.asarray(delays_ns, dtype=float)
    shares = np.asarray(shares, dtype=float)
    order = np.argsort(delays_ns)
    delays_ns, shares = delays_ns[order], shares[order]
    if not np.all(np.diff(shares) > 0):
        raise GainError("the in-line share does not rise with the delay")
    if not shares[0] <= 0.5 <= shares[-1]:
        raise GainError(f"the in-line share spans {shares[0]:.3f} to {shares[-1]:.3f} and never reaches 0.5")
    return float(np.interp(0.5, shares, delays_ns)) - QUADRATURE_NS


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise GainError("no values")
    return max(values, key=abs)


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return log


def settle(signal, target, starts, floor):
    a, b, c = starts
    return SETTLE.format(signal=signal, target=target, floor=floor, a=a, b=b, c=c,
                         a_end=a + REF_PERIOD_NS, b_end=b + REF_PERIOD_NS, c_end=c + REF_PERIOD_NS)


def inline_deck(paths):
    replica = settle("v(vrep)", "vrep_level", (8, 18, 28), "1e-5")
    delay = "".join(settle(signal, target, (6, 11, 16), "1e-6")
                    for signal, target in (("v(vfilt)", "vf_now"), ("share", "xs_now"), ("window", "xw_now")))
    return INLINE.format(**paths, sources=SOURCES.format(n=1, ratio=COARSE_RATIO),
                         stage=STAGE.format(n=1, vfilt="vfilt", vrep="vrep", clock="refin"),
                         settle_replica=replica, settle_delay=delay,
                         delays=" ".join(str(ps) for ps in DELAYS_PS))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    paths = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])

    names = ["vrep_mv"] + [f"{kind}_d{ps}" for ps in DELAYS_PS for kind in ("vfilt_mv", "x_ring", "x_window")]
    first = figures(simulate(folder, "inline", inline_deck(paths)), names)
    vrep = first["vrep_mv"] / 1e3
    delays_ns = np.array(DELAYS_PS) / 1e3
    curve = level_curve(share_of_delay(delays_ns), [first[f"vfilt_mv_d{ps}"] / 1e3 for ps in DELAYS_PS])

    alone = ALONE.format(**paths, vrep=vrep, sweeps="".join(
                             SWEEP.format(tail=tail, low=vrep - SWEEP_SPAN, high=vrep + SWEEP_SPAN, step=SWEEP_STEP)
                             for tail in TAILS_UA),
                         sources=SOURCES.format(n=2, ratio=COARSE_RATIO),
                         stage=STAGE.format(n=2, vfilt="vfilt2", vrep="vrep2", clock="clk"))
    figures(simulate(folder, "alone", alone), [])

    results = dict(first)
    g_all, centres = {kind: [] for kind in KINDS}, []
    try:
        for kind in KINDS:
            results[f"centre_error_inline_{kind}_ns"] = inline_centre(
                delays_ns, [first[f"x_{kind}_d{ps}"] for ps in DELAYS_PS])
        for tail in TAILS_UA:
            sweep, columns = fit.read_sweep(folder / f"alone_t{tail}.data", list(KINDS))
            for kind in KINDS:
                found, centre = gains(curve, sweep, columns[kind])
                for position, value in found.items():
                    results[f"g_{kind}_x{round(position * 100):03d}_t{tail}"] = value
                    g_all[kind].append(value)
                results[f"centre_error_{kind}_t{tail}_ns"] = centre
                centres.append(centre)
    except (GainError, fit.FitError) as error:
        raise SystemExit(f"gain bench: {error}") from None

    poly, _ = curve
    results["dv_dd_mv"] = float(poly.deriv()(0.5)) * 1e3
    results["vfilt_fit_error_mv"] = float(np.abs(poly(share_of_delay(delays_ns)) - np.array(
        [first[f"vfilt_mv_d{ps}"] / 1e3 for ps in DELAYS_PS])).max()) * 1e3
    for kind in KINDS:
        results[f"g_least_{kind}"] = min(g_all[kind])
        results[f"g_most_{kind}"] = max(g_all[kind])
    results["g_least"] = min(min(values) for values in g_all.values())
    results["g_most"] = max(max(values) for values in g_all.values())
    results["centre_error_ns"] = worst_signed(centres + [results[f"centre_error_inline_{kind}_ns"] for kind in KINDS])

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(main())
