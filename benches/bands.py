#!/usr/bin/env python3
"""Coarse bands of bias, cdac, fineamp, wincmp and ring at both window edges of every code."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lecuro import bands, fit, measure  # noqa: E402

CODES = 64
# The replica filter is not in this bench, so vrep is held at its level in the loop.
VREP = 0.08

# vfilt sweeps at the scanned codes and at the code nearest 8 GHz. Every other code gets one
# operating point at the replica level, as the model's fit takes it, because each sweep starts with
# a full operating-point search (about 7 CPU s at -40 C), while the points after it are nearly free.
SWEEP_SPAN = 0.06
SWEEP_STEP = 1e-3

# Window edge scan. The comparator is clocked by ref while vfilt steps once a cycle, and the
# edge is the replica share wa / (wa + wb) between the last cycle on one side and the first on the
# other. It costs about 7 CPU s a cycle, so it runs at the middle code only, and the replica share
# at each edge is taken as the same at every code (at tt, 125 C, codes 0 and 63 gave 0.3557 and
# 0.3608 at the low edge and 0.6438 and 0.6388 at the high edge, schematic, scratch run).
SCAN_CODES = (31,)
SCAN_CENTRES = (0.36, 0.64)
SWEEP_CODES = (0, 31, 63)
SCAN_HALF = 0.02
SCAN_STEP = 0.005
WARM_CYCLES = 1
PERIOD = fit.REF_PERIOD
REF_DUTY = fit.REF_DUTY
REF_EDGE = fit.REF_EDGE
FIRST_EDGE = 1e-9
# vfilt moves this long after each decision, so the fine amplifier has 3.4 ns to settle
LEVEL_MOVE = 0.6e-9
LEVEL_RAMP = 20e-12
SAMPLE_BEFORE = 50e-12
READ_AFTER = 1.5e-9
# ngspice stops with "timestep too small" during the decision when its step is allowed past
# 5 ps there, and a 5 ps limit everywhere took 23 ms a step, so ref is a pwl with dense corners
# through each decision and precharge (fit.dense_clock), and the step is free up to SCAN_STEP_MAX between.
SCAN_STEP_MAX = 40e-12

# Ring frequency against input current
RING_POINTS = 7
RING_MARGIN = 0.05

# Direct transients through the whole chain
CHECK_STOP = 2.1e-9
# Each chain with its ring running costs about a minute a nanosecond at a 1 ps step, so the checks
# run at 2 ps, 55 steps or more a cycle up to 9 GHz.
CHECK_STEP = 2e-12
CHECK_FROM = 0.9e-9
CHECK_TARGET = 8e9
ALPHA_TARGETS = (6e9, 7e9, 8e9)


class BenchError(RuntimeError):
    """A deck or a measurement that gives no figure."""


# Decks

def code_levels(code, vdd):
    return {bit: vdd if (code >> bit) & 1 else 0.0 for bit in range(6)}


def chain(tag, bits, vbp, vfilt, clock, enable, taps):
    """cdac, fine amplifier (search clear), wincmp and ring on one code; 0 V sources read the ring's
    input current, the tail and both window currents."""
    lines = f"""xcdac{tag} {bits} {vbp} coarse{tag} tail{tag} vdd 0 cdac
vtail{tag} tail{tag} fa{tag} 0
xfine{tag} {vfilt} vrep 0 fa{tag} fine{tag} wa{tag} wb{tag} vdd 0 fineamp
vcoarse{tag} coarse{tag} ictl{tag} 0
vfine{tag} fine{tag} ictl{tag} 0
vring{tag} ictl{tag} rin{tag} 0
vwa{tag} wa{tag} wal{tag} 0
vwb{tag} wb{tag} wbl{tag} 0
xwin{tag} wal{tag} wbl{tag} {clock} fh{tag} fl{tag} vdd 0 wincmp
nhin{tag} hin{tag} fh{tag} 0 0 nmos_lvt l=20n nfin=1
nhip{tag} hin{tag} fh{tag} vdd vdd pmos_lvt l=20n nfin=1
nlon{tag} lon{tag} fl{tag} 0 0 nmos_lvt l=20n nfin=1
nlop{tag} lon{tag} fl{tag} vdd vdd pmos_lvt l=20n nfin=1
xring{tag} rin{tag} {enable} ra{tag} rb{tag} rc{tag} vdd 0 ring
cw_ictl{tag} ictl{tag} 0 {{cwire}}
cw_tail{tag} tail{tag} 0 {{cwire}}
cw_wa{tag} wa{tag} 0 {{cwire}}
cw_wb{tag} wb{tag} 0 {{cwire}}
cw_ra{tag} ra{tag} 0 {{cwire}}
cw_rb{tag} rb{tag} 0 {{cwire}}
cw_rc{tag} rc{tag} 0 {{cwire}}
"""
    if taps:
        lines += fit.ring_loads(tag, f"ra{tag}", f"rb{tag}")
    return lines


def head(corner, title):
    return fit.deck_head(corner, title, corner.temperature) + f"vrep vrep 0 {VREP:.6f}\ncw_vrep vrep 0 {{cwire}}\n"


SWEPT = ["i(vring)", "i(vtail)", "i(vfine)", "i(vwa)", "i(vwb)"]


def sweep_name(corner, code):
    return f"sweep_{corner.temperature:g}_{code}"


def sweep_text(corner, code, span, downward=False):
    low, high, step = span
    sweep = f"{high:.6f} {low:.6f} {-step:.6f}" if downward else f"{low:.6f} {high:.6f} {step:.6f}"
    return f"dc vfilt {sweep}\nwrdata {sweep_name(corner, code)}.data {' '.join(SWEPT)}\n"


def sweep_circuit(corner, vbp, clock, title):
    bits = " ".join(f"code{bit}" for bit in (5, 4, 3, 2, 1, 0))
    return (head(corner, title)
            + "".join(f"vcode{bit} code{bit} 0 0\n" for bit in range(6))
            + f"vvbp vbp 0 {vbp:.9f}\nvfilt vfilt 0 {VREP:.6f}\ncw_vfilt vfilt 0 {{cwire}}\n"
            + chain("", bits, "vbp", "vfilt", clock, "0", False))


def codes_deck(corner, vbp, spans):
    """Several codes in one deck, vbp held, ref low. `destroy all` after each code leaves nothing for
    a failed sweep's wrdata to write, so a code whose sweep failed has no file."""
    control = [fit.CONTROL_HEAD]
    for code, span in spans.items():
        control += [f"alter vcode{bit} dc = {level:.6f}\n" for bit, level in code_levels(code, corner.vdd).items()]
        control += [sweep_text(corner, code, span), "destroy all\n"]
    return sweep_circuit(corner, vbp, "0", f"vfilt sweeps, {corner.temperature:g} C") + "".join(control) + fit.CONTROL_TAIL


def one_code_deck(corner, vbp, code, span, clock, downward=False):
    control = [fit.CONTROL_HEAD]
    control += [f"alter vcode{bit} dc = {level:.6f}\n" for bit, level in code_levels(code, corner.vdd).items()]
    control.append(sweep_text(corner, code, span, downward))
    return (sweep_circuit(corner, vbp, clock, f"vfilt sweep at code {code}, {corner.temperature:g} C")
            + "".join(control) + fit.CONTROL_TAIL)


def ref_source(cycles, vdd):
    """ref at REF_DUTY behind 200 ohm, as a pwl whose flat parts carry dense corners after each edge."""
    starts = [FIRST_EDGE + cycle * PERIOD - REF_EDGE / 2 for cycle in range(cycles)]
    wave = fit.dense_clock(starts, REF_DUTY * PERIOD, vdd)
    return f"vref refsrc 0 pwl {wave}\nrref refsrc ref {{200*rscale}}\ncw_ref ref 0 {{cwire}}\n"


def staircase(levels):
    """pwl points holding levels[j] through the decision at FIRST_EDGE + j PERIOD."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        move = FIRST_EDGE + (index - 1) * PERIOD + LEVEL_MOVE
        points += [(move, levels[index - 1]), (move + LEVEL_RAMP, levels[index])]
    pairs = [f"{time:.6e} {level:.6f}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))


def scan_deck(corner, name, stairs, vbp):
    """Window edge scans at SCAN_CODES, vbp held."""
    cycles = len(next(iter(stairs.values())))
    lines = [head(corner, f"window edge scan, {corner.temperature:g} C"), "ven en 0 {vdd}\n", ref_source(cycles, corner.vdd)]
    saved = []
    for code, levels in stairs.items():
        tag = f"_c{code}"
        lines.append(f"vvbp{tag} vbp{tag} 0 {vbp:.9f}\n")
        lines.append(f"vfilt{tag} vfilt{tag} 0 pwl {staircase(levels)}\ncw_vfilt{tag} vfilt{tag} 0 {{cwire}}\n")
        lines.append(chain(tag, fit.bit_nodes(code), f"vbp{tag}", f"vfilt{tag}", "ref", "0", False))
        # The scan starts below the window. Without a start state the latches sat at their
        # metastable point and ngspice stopped as they fell out of it.
        lines.append(f".ic v(xwin{tag}.state_hi)=0 v(xwin{tag}.state_n_hi)={corner.vdd:g} "
                     f"v(xwin{tag}.state_lo)={corner.vdd:g} v(xwin{tag}.state_n_lo)=0\n")
        saved += [f"v(fh{tag})", f"v(fl{tag})", f"i(vwa{tag})", f"i(vwb{tag})"]
    stop = FIRST_EDGE + (cycles - 1) * PERIOD + READ_AFTER + 0.1e-9
    control = [fit.CONTROL_HEAD, f"tran 1p {stop:.6e} 0 {SCAN_STEP_MAX:.1e}\n", f"wrdata {name}.data {' '.join(saved)}\n",
               fit.CONTROL_TAIL]
    # Backward Euler: at ff, -40 C both trapezoidal and second-order gear integration stopped with
    # "timestep too small" 57.17 ns in, as a slow decision set the high-edge latch, and tighter or
    # looser tolerances, 1 fF more on ref or more Newton iterations moved the stop by at most 3 ps;
    # first-order gear ran through (failure note on the window scan at ff, -40 C). Only the sign of
    # each decision is read here, not a waveform.
    return "".join(lines) + ".options method=gear maxord=1\n" + "".join(control), saved


def check_deck(corner, name, checks, vbp, clock="0"):
    """The whole chain with the ring running and its taps loaded, vfilt held at each check's edge."""
    lines = [head(corner, f"direct ring transients, {corner.temperature:g} C"), "ven en 0 {vdd}\n",
             "vrun run 0 pwl 0 0 20p 0 50p {vdd}\n"]
    saved = []
    for index, (code, _, level) in enumerate(checks):
        tag = f"_k{index}"
        if vbp is None:
            lines.append(f"xbias{tag} en 0 vbp{tag} vbn{tag} vdd 0 bias\ncw_vbp{tag} vbp{tag} 0 {{cwire}}\n")
        else:
            lines.append(f"vvbp{tag} vbp{tag} 0 {vbp:.9f}\n")
        lines.append(f"vfilt{tag} vfilt{tag} 0 {level:.6f}\n")
        lines.append(chain(tag, fit.bit_nodes(code), f"vbp{tag}", f"vfilt{tag}", clock, "run", True))
        lines.append(f".ic v(xwin{tag}.state_hi)=0 v(xwin{tag}.state_n_hi)={corner.vdd:g} "
                     f"v(xwin{tag}.state_lo)=0 v(xwin{tag}.state_n_lo)={corner.vdd:g}\n")
        saved += [f"v(ra{tag})", f"i(vring{tag})"]
    control = [fit.CONTROL_HEAD, f"tran 1p {CHECK_STOP:.3e} 0 {CHECK_STEP:.1e}\n", f"wrdata {name}.data {' '.join(saved)}\n",
               fit.CONTROL_TAIL]
    return "".join(lines) + ".options method=trap\n" + "".join(control), saved


# Runs

def run_loose(corner, name, text):
    """Run a deck whose analyses may fail one by one; returns the log. The CPU counts to the corner."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    log, _, _, seconds = fit.run_measured(["ngspice", "-b", path.name], corner.folder)
    corner.cpu += seconds
    corner.runs.append((name, seconds))
    (corner.folder / f"{name}.log").write_text(log)
    return log


def read_code(corner, code, span):
    """The sweep of one code: vfilt, ring current, replica share and fine share."""
    vfilt, columns = fit.read_sweep(corner.folder / f"{sweep_name(corner, code)}.data", SWEPT)
    points = round((span[1] - span[0]) / span[2]) + 1
    if vfilt.size != points:
        raise BenchError(f"code {code}: the sweep has {vfilt.size} points, not {points}")
    # a sweep that ran downward is turned round
    if vfilt[0] > vfilt[-1]:
        vfilt, columns = vfilt[::-1], {name: values[::-1] for name, values in columns.items()}
    if np.any(np.diff(vfilt) <= 0):
        raise BenchError(f"code {code}: the sweep's levels do not rise")
    wa, wb = columns["i(vwa)"], columns["i(vwb)"]
    if np.any(wa <= 0) or np.any(wb <= 0):
        raise BenchError(f"code {code}: a window current is not positive")
    tail = columns["i(vtail)"] - wa - wb
    return {"vfilt": vfilt, "ring": columns["i(vring)"], "replica": wa / (wa + wb), "fine": columns["i(vfine)"] / tail}


def sweep_codes(corner, vbp, name, spans):
    """Sweeps of several codes from one deck; a code whose sweep failed there gets a deck of its own."""
    for code in spans:
        (corner.folder / f"{sweep_name(corner, code)}.data").unlink(missing_ok=True)
    # A transient operating point stops the whole deck, so the codes after it run alone.
    log = run_loose(corner, name, codes_deck(corner, vbp, spans))
    sweeps, alone = {}, []
    for code, span in spans.items():
        try:
            sweeps[code] = read_code(corner, code, span)
        except (fit.FitError, BenchError):
            alone.append(code)
    # The deck stops at the first code whose upward sweep finds no operating point in precharge, and
    # the codes after it never ran.
    stopped = alone[0] if alone and fit.TRANSIENT_OP in log else None
    for code in alone:
        name = f"sweep_{corner.temperature:g}_{code}_alone"
        ways = [(name, False), (f"{name}_downward", True)]
        # The sweep's operating point is found at its first level. At tt, -40 C code 31 found none
        # at the lowest level in either phase and did at the highest (and with the sweep or vbp
        # moved by half a millivolt), so the sweep runs downward. The code that stopped the deck
        # goes downward first, since its upward sweep alone failed in both phases there too
        # (15.3 and 10.0 CPU s in the CI run of eb4ff1e).
        if code == stopped:
            ways.reverse()
        for turn, (label, downward) in enumerate(ways):
            try:
                fit.run_window_either(corner, label, lambda clock, code=code, downward=downward:
                                      one_code_deck(corner, vbp, code, spans[code], clock, downward))
                break
            except fit.FitError:
                if turn == len(ways) - 1:
                    raise
                corner.retried.append(label)
        sweeps[code] = read_code(corner, code, spans[code])
    if "analysis done" not in log and not alone:
        raise BenchError(f"the sweep deck {name} did not finish; see {corner.folder}")
    return sweeps, alone


def scan_edges(corner, sweeps, vbp):
    """Replica share at each window edge at SCAN_CODES, from the comparator's own decisions."""
    offsets = np.arange(-SCAN_HALF, SCAN_HALF + SCAN_STEP / 2, SCAN_STEP)
    targets = np.concatenate([centre + offsets for centre in SCAN_CENTRES])
    targets = np.concatenate([np.full(WARM_CYCLES, targets[0]), targets])
    stairs = {code: [bands.value_at(sweeps[code]["replica"], sweeps[code]["vfilt"], target) for target in targets]
              for code in SCAN_CODES}
    # vbp is held at the bias's own level, because with the bias in the deck found no operating
    # point at -40 C (tt, scratch run) and the decision does not depend on how vbp is held.
    name = f"scan_{corner.temperature:g}"
    text, saved = scan_deck(corner, name, stairs, vbp)
    corner.run(name, text)
    time, columns = measure.read_wrdata(corner.folder / f"{name}.data", saved)
    edges = {}
    half = corner.vdd / 2
    for code in SCAN_CODES:
        tag = f"_c{code}"
        decided = FIRST_EDGE + np.arange(len(targets)) * PERIOD
        wa = np.interp(decided - SAMPLE_BEFORE, time, columns[f"i(vwa{tag})"])
        wb = np.interp(decided - SAMPLE_BEFORE, time, columns[f"i(vwb{tag})"])
        shares = (wa / (wa + wb))[WARM_CYCLES:]
        high = (np.interp(decided + READ_AFTER, time, columns[f"v(fh{tag})"]) > half)[WARM_CYCLES:]
        low = (np.interp(decided + READ_AFTER, time, columns[f"v(fl{tag})"]) > half)[WARM_CYCLES:]
        edges[code] = (bands.flip_level(shares, ~low), bands.flip_level(shares, high))
    return edges


def ring_fit(corner, currents):
    lowest, highest = currents.min() * (1 - RING_MARGIN), currents.max() * (1 + RING_MARGIN)
    points = np.geomspace(lowest, highest, RING_POINTS)
    frequencies, _ = fit.measure_ring(corner, corner.temperature, points, (), VREP)
    coefficients = fit.fit_ring(points, frequencies)
    error = np.abs(fit.ring_frequency(coefficients, points) / frequencies - 1).max()
    return coefficients, error


def direct(corner, checks, vbp):
    # Below 25 C the deck with the bias in found no operating point (tt, -40 C), so vbp is held there
    # at the bias's own level from the start.
    # As in the model's fit, wincmp's inputs conduct in precharge and in evaluation alike, and where
    # ngspice finds no operating point in one phase (ff, -40 C) the deck runs again in the other.
    held = vbp if corner.temperature < 25.0 else None
    name = f"check_{corner.temperature:g}"
    try:
        text, saved = check_deck(corner, name, checks, held)
        corner.run(name, text)
    except fit.FitError as error:
        if held is None:
            held = vbp
            print(f"# direct transients with the bias in failed ({error}); rerun with vbp held at {vbp:.6f} V")
            name = f"{name}_held"
        else:
            print(f"# direct transients in precharge failed ({error}); rerun with wincmp evaluating")
            name = f"{name}_evaluating"
        text, saved = check_deck(corner, name, checks, held, "0" if name.endswith("_held") else "high")
        corner.run(name, text)
    time, columns = measure.read_wrdata(corner.folder / f"{name}.data", saved)
    results = []
    for index in range(len(checks)):
        edges = measure.edge_times(time, columns[f"v(ra_k{index})"], corner.vdd / 2, start=CHECK_FROM)
        period = measure.period_stats(edges)
        current = measure.mean_value(time, columns[f"i(vring_k{index})"], edges[0], edges[-1])
        results.append((period.frequency, current))
    return results, held


def interpolated(tail, codes, values):
    """Values at the given codes, interpolated over the log of every code's tail current."""
    return np.interp(np.log(tail), np.log(tail[list(codes)]), values)


def main():
    corner = fit.Corner.from_environment()
    temperature = corner.temperature
    print(f"# bench bands at {os.environ.get('SIGNOFF_CORNER', '?')}, {temperature:g} C, vdd {corner.vdd:g} V, schematic")

    # Coarse current, steered tail and fine share at the replica level at every code
    coarse, tail, _ = fit.measure_currents(corner, temperature, VREP)
    if np.any(np.diff(tail) <= 0):
        raise BenchError("the steered tail current does not rise with the code")
    vbp = corner.bias_levels[temperature]
    print(f"vbp_v = {vbp:.5f}")
    print(f"currents_fallbacks = {len(corner.fallbacks)}")

    # vfilt sweeps at the scanned codes, with vbp held at the bias's own level
    span = (VREP - SWEEP_SPAN, VREP + SWEEP_SPAN, SWEEP_STEP)
    sweeps, alone = sweep_codes(corner, vbp, f"sweeps_{temperature:g}", {code: span for code in SWEEP_CODES})

    # Window edges from the comparator, as replica shares
    edges = scan_edges(corner, sweeps, vbp)
    for code in SCAN_CODES:
        (low, low_gap), (high, high_gap) = edges[code]
        print(f"edge_low_share_code{code} = {low:.4f}")
        print(f"edge_high_share_code{code} = {high:.4f}")
        print(f"# code {code}: scan resolution +-{low_gap:.4f} at the low edge, +-{high_gap:.4f} at the high edge")
    replica_edges = [np.full(CODES, edges[SCAN_CODES[0]][side][0]) for side in (0, 1)]

    # Fine share at each edge from the sweeps, and the ring's input current at every code from it
    def edge_shares(code):
        return [bands.value_at(sweeps[code]["replica"], sweeps[code]["fine"], replica_edges[side][code]) for side in (0, 1)]

    measured = {code: edge_shares(code) for code in SWEEP_CODES}
    share = np.array([interpolated(tail, SWEEP_CODES, [measured[code][side] for code in SWEEP_CODES]) for side in (0, 1)])
    current = coarse + share * tail
    for code in SWEEP_CODES:
        for side, name in ((0, "low"), (1, "high")):
            swept = bands.value_at(sweeps[code]["replica"], sweeps[code]["ring"], replica_edges[side][code])
            print(f"# code {code} {name} edge: ring current {current[side, code] * 1e6:.3f} uA, "
                  f"{100 * (current[side, code] / swept - 1):+.4f} % against its own sweep")

    # Ring frequency against its input current, and the band edges from it
    coefficients, fit_error = ring_fit(corner, current)
    print(f"ring_fit_error_pct = {100 * fit_error:.4f}")
    f_low = fit.ring_frequency(coefficients, current[0])
    f_high = fit.ring_frequency(coefficients, current[1])
    summary = bands.summarize(f_low, f_high, CODES)
    centre = bands.centres(f_low, f_high)

    # The code nearest 8 GHz is swept too, which checks the interpolated edge shares
    middle = bands.nearest_code(f_low, f_high, CHECK_TARGET)
    if middle not in sweeps:
        more, more_alone = sweep_codes(corner, vbp, f"sweep_{temperature:g}_check", {middle: span})
        sweeps |= more
        alone += more_alone
    print(f"sweeps_run_alone = {len(alone)}")
    own = edge_shares(middle)
    for side, name in ((0, "low"), (1, "high")):
        print(f"edge_share_interpolation_error_{name} = {own[side] - share[side, middle]:+.5f}")

    # Direct transients at the lowest band edge, both edges of the code nearest 8 GHz and the highest
    # band edge
    pairs = [(0, 0), (middle, 0), (middle, 1), (CODES - 1, 1)]
    checks = [(code, side, bands.value_at(sweeps[code]["replica"], sweeps[code]["vfilt"], replica_edges[side][code]))
              for code, side in pairs]
    results, held = direct(corner, checks, vbp)
    worst = 0.0
    for (code, side, _), (frequency, measured_current) in zip(checks, results):
        method = (f_low, f_high)[side][code]
        error = 100 * (method / frequency - 1)
        current_error = 100 * (current[side, code] / measured_current - 1)
        name = ("low", "high")[side]
        print(f"check_code{code}_{name}_ghz = {frequency / 1e9:.4f}")
        print(f"check_code{code}_{name}_error_pct = {error:.3f}")
        print(f"# code {code} {name} edge: method {method / 1e9:.4f} GHz, ring current {current_error:+.3f} % against the transient's mean")
        worst = max(worst, abs(error))
    print(f"method_error_max_pct = {worst:.3f}")
    print(f"check_bias_held = {0 if held is None else 1}")

    # Figures. The centre of a band is the middle of its two edges, and the overlap of bands k and
    # k + 1 is (f_high(k) - f_low(k + 1)) / (centre(k + 1) - centre(k)), so 100 % would put each
    # band's edge on its neighbour's centre and 0 % would leave the two just touching.
    print(f"f_bottom_ghz = {summary.bottom / 1e9:.4f}")
    print(f"f_top_ghz = {summary.top / 1e9:.4f}")
    print(f"width_max_pct = {100 * summary.width_max:.3f}")
    print(f"width_max_code = {summary.width_code}")
    print(f"overlap_min_pct = {100 * summary.overlap_min:.2f}")
    print(f"overlap_min_codes = {summary.overlap_code}_{summary.overlap_code + 1}")
    print(f"step_max_pct = {100 * summary.step_max:.3f}")
    print(f"step_max_codes = {summary.step_max_code}_{summary.step_max_code + 1}")
    print(f"step_min_pct = {100 * summary.step_min:.3f}")
    print(f"step_min_codes = {summary.step_min_code}_{summary.step_min_code + 1}")
    for target in ALPHA_TARGETS:
        code = bands.nearest_code(f_low, f_high, target)
        value = bands.alpha(f_low[code], f_high[code], share[0, code], share[1, code])
        print(f"alpha_{target / 1e9:.0f}ghz = {value:.4f}")
        print(f"alpha_{target / 1e9:.0f}ghz_code = {code}")

    # Per-code table, read by benches/plot_tuning.py
    print("# band: code, f_low, f_high, centre (GHz), ring current at both edges (uA), fine share at both edges")
    for code in range(CODES):
        print(f"# band {code} {f_low[code] / 1e9:.5f} {f_high[code] / 1e9:.5f} {centre[code] / 1e9:.5f} "
              f"{current[0, code] * 1e6:.3f} {current[1, code] * 1e6:.3f} {share[0, code]:.4f} {share[1, code]:.4f}")
    for name, seconds in corner.runs:
        print(f"# {name}: {seconds:.1f} CPU s")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"ngspice_cpu_s = {corner.cpu:.1f}")
    print(f"cpu_s = {corner.cpu + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, measure.MeasureError, bands.BandError, BenchError) as error:
        print(f"bands: {error}", file=sys.stderr)
        sys.exit(1)
