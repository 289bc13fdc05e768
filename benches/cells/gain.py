#!/usr/bin/env python3
"""Fine gain g = dx/dd as the loop sees it: refbuf, mixer, filter and fineamp in line for the filter
slope and the replica level, then the fineamp alone at that level for x against vfilt at three tails."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

TAILS_UA = (5, 14, 40)
COARSE_RATIO = 7.4
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FAILED_MEASURE = re.compile(r"^\s*meas .* failed!", re.M)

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

INLINE = """* fine gain, in line: filter slope, replica level and x at three delays
.include {header}
.include {netlist}
.param dly=1n vf0=0.082 vr0=0.08 tail1=14u

* ref at 45 % duty, fb stand-in at 50 %, both behind 200 ohm
vref refsrc 0 pulse(0 {{vdd}} 0 40p 40p 1.76n 4n)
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
let vrep_final = 0
let vf = vector(3)
let xs = vector(3)
let xw = vector(3)
let den = 0

* Quadrature, long enough for the 80 ns replica pole. Three equally spaced cycle averages give
* each settled level by Aitken extrapolation, as in the detector bench.
alterparam dly = 1n
reset
tran 2p 64n 0 2p uic
let share = i(vifine1) / (i(vitail1) - i(vwa1) - i(vwb1))
let window = i(vwa1) / (i(vwa1) + i(vwb1))
meas tran vr_1 avg v(vrep) from=28n to=32n
meas tran vr_2 avg v(vrep) from=44n to=48n
meas tran vr_3 avg v(vrep) from=60n to=64n
let den = vr_1 + vr_3 - 2 * vr_2
let vrep_final = vr_3
if abs(den) > 1e-5
  let vrep_final = (vr_1 * vr_3 - vr_2 * vr_2) / den
end
meas tran vf_q avg v(vfilt) from=56n to=64n
meas tran xs_q avg share from=56n to=64n
meas tran xw_q avg window from=56n to=64n
let vf[1] = vf_q
let xs[1] = xs_q
let xw[1] = xw_q
destroy all

* d = 0.45 and 0.55, each run started near its answer
let vrep_now = vrep_final
alterparam vr0 = $&vrep_now
foreach ps 900 1100
  let dnow = $ps * 1e-12
  let guess = vf[1] + 0.17 * ($ps - 1000) / 2000
  alterparam dly = $&dnow
  alterparam vf0 = $&guess
  reset
  tran 2p 24n 0 2p uic
  let share = i(vifine1) / (i(vitail1) - i(vwa1) - i(vwb1))
  let window = i(vwa1) / (i(vwa1) + i(vwb1))
  let k = ($ps - 900) / 100
  meas tran q_1 avg v(vfilt) from=12n to=16n
  meas tran q_2 avg v(vfilt) from=16n to=20n
  meas tran q_3 avg v(vfilt) from=20n to=24n
  let den = q_1 + q_3 - 2 * q_2
  let vf[k] = q_3
  if abs(den) > 1e-6
    let vf[k] = (q_1 * q_3 - q_2 * q_2) / den
  end
  meas tran q_1 avg share from=12n to=16n
  meas tran q_2 avg share from=16n to=20n
  meas tran q_3 avg share from=20n to=24n
  let den = q_1 + q_3 - 2 * q_2
  let xs[k] = q_3
  if abs(den) > 1e-6
    let xs[k] = (q_1 * q_3 - q_2 * q_2) / den
  end
  meas tran q_1 avg window from=12n to=16n
  meas tran q_2 avg window from=16n to=20n
  meas tran q_3 avg window from=20n to=24n
  let den = q_1 + q_3 - 2 * q_2
  let xw[k] = q_3
  if abs(den) > 1e-6
    let xw[k] = (q_1 * q_3 - q_2 * q_2) / den
  end
  destroy all
end

* vfilt falls and x rises as the delay grows, so g is the rise of x
let dv_dd_mv = (vf[2] - vf[0]) / 0.1 * 1000
let vrep_mv = vrep_final * 1000
let vfilt_quadrature_mv = vf[1] * 1000
let g_inline_ring = (xs[2] - xs[0]) / 0.1
let g_inline_window = (xw[2] - xw[0]) / 0.1
let x_quadrature = xs[1]
let xw_quadrature = xw[1]
echo vrep_mv = $&vrep_mv
echo vfilt_quadrature_mv = $&vfilt_quadrature_mv
echo dv_dd_mv = $&dv_dd_mv
echo x_quadrature = $&x_quadrature
echo xw_quadrature = $&xw_quadrature
echo g_inline_ring = $&g_inline_ring
echo g_inline_window = $&g_inline_window
echo analysis done
.endc
.end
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
let g_ring = vector({count})
let g_window = vector({count})
let k = 0
foreach tail {tails}
  alterparam tail2 = {{$tail * 1u}}
  reset
  dc vfilt2 {sweep_low:.6e} {sweep_high:.6e} 0.25m
  let share = i(vifine2) / (i(vitail2) - i(vwa2) - i(vwb2))
  let window = i(vwa2) / (i(vwa2) + i(vwb2))
  let ring_slope = -deriv(share)
  let window_slope = -deriv(window)
  meas dc slope_r find ring_slope at={vrep:.6e}
  meas dc slope_w find window_slope at={vrep:.6e}
  meas dc x_rep find share at={vrep:.6e}
  meas dc x_low find share at={low:.6e}
  meas dc x_high find share at={high:.6e}
  meas dc v_tail find v(itail2) at={vrep:.6e}
  meas dc v_ictl find v(ictl2) at={vrep:.6e}
  let g_ring[k] = slope_r * {gain_scale:.6e}
  let g_window[k] = slope_w * {gain_scale:.6e}
  let g_r = g_ring[k]
  let g_w = g_window[k]
  echo g_ring_t$tail = $&g_r
  echo g_window_t$tail = $&g_w
  echo x_at_vrep_t$tail = $&x_rep
  echo x_at_minus40mv_t$tail = $&x_high
  echo x_at_plus40mv_t$tail = $&x_low
  echo v_itail_t$tail = $&v_tail
  echo v_ictl_t$tail = $&v_ictl
  let k = k + 1
end
let g_least = vecmin(g_ring)
let g_least_window = vecmin(g_window)
let g_most = vecmax(g_ring)
let g_most_window = vecmax(g_window)
echo g_least = $&g_least
echo g_least_window = $&g_least_window
echo g_most = $&g_most
echo g_most_window = $&g_most_window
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


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    paths = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])

    inline = INLINE.format(**paths, sources=SOURCES.format(n=1, ratio=COARSE_RATIO),
                           stage=STAGE.format(n=1, vfilt="vfilt", vrep="vrep", clock="refin"))
    names = ["vrep_mv", "vfilt_quadrature_mv", "dv_dd_mv", "x_quadrature", "xw_quadrature",
             "g_inline_ring", "g_inline_window"]
    first = figures(simulate(folder, "inline", inline), names)

    vrep = first["vrep_mv"] / 1e3
    alone = ALONE.format(**paths, vrep=vrep, low=vrep - 0.04, high=vrep + 0.04, sweep_low=vrep - 0.041, sweep_high=vrep + 0.041, gain_scale=-first["dv_dd_mv"] / 1e3,
                         count=len(TAILS_UA), tails=" ".join(str(t) for t in TAILS_UA),
                         sources=SOURCES.format(n=2, ratio=COARSE_RATIO),
                         stage=STAGE.format(n=2, vfilt="vfilt2", vrep="vrep2", clock="clk"))
    per_tail = [f"{kind}_t{tail}" for tail in TAILS_UA
                for kind in ("g_ring", "g_window", "x_at_vrep", "x_at_minus40mv", "x_at_plus40mv", "v_itail", "v_ictl")]
    second = figures(simulate(folder, "alone", alone),
                     per_tail + ["g_least", "g_least_window", "g_most", "g_most_window"])

    for name, value in {**first, **second}.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(main())
