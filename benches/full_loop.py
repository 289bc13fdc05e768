#!/usr/bin/env python3
"""Whole transistor loop at 8 GHz: open-loop band search and gain, then lock from a 20 degree phase error."""

import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lecuro import measure  # noqa: E402
from loop import controller_inputs, wincmp_precharged  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path(os.environ["SIGNOFF_DIR"])
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])

RATIO = 32
REF_PERIOD = 4e-9
REF_DUTY = 0.45
REF_EDGE = 40e-12
QUADRATURE = REF_PERIOD / 4
START_ERROR_DEG = 20.0

TARGET = 8e9
CODES = 64

# Band search, open loop with search set: two probes for a first guess, then the guess and its
# neighbours until the band nearest 8 GHz has both neighbours measured
PROBE_CODES = (16, 48)
PROBE_STOP = 4.5e-9
PROBE_FROM = 2e-9
BAND_STOP = 9e-9
BAND_FROM = 4e-9
MAX_BAND_RUNS = 12

# The replica filter settles over about 80 ns, far longer than a band run. The first two band
# runs start it at these shares of the supply, on either side of its level, and later runs at the
# level fitted to the drift of every run so far. The lock run starts both filters there.
FIRST_LEVELS = (0.10, 0.14)
PROBE_LEVEL = 0.12

# At ss the loop's slow mode is near 40 ns, so 120 ns from a 20 degree error did not settle and 180 ns
# does. 2.4 ps is 52 steps of the 8 GHz cycle. At ff a 3.0 ps step already stops the run, with or
# without capacitance at ref, and the growth that stops it starts at the refbuf output.
LOOP_STOP = float(os.environ.get("LECURO_LOOP_NS", "180")) * 1e-9
STEP = float(os.environ.get("LECURO_LOOP_STEP_PS", "2.4")) * 1e-12

SAVED = ["v(ref)", "v(fb)", "v(clk_out)", "v(xcore.ictl)", "v(xcore.vfilt)", "v(xcore.vrep)", "v(xcore.wa)", "v(xcore.wb)", "i(vdd)"]
LOCK_SAVED = SAVED + ["v(fine_hi)", "v(fine_lo)"]

# Tracking steps the code when a window flag holds this many reference cycles
TRACKING_HOLD = 8


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def deck(name, code, search, ref_delay, stop, level, saved=SAVED):
    """One run of the core: supplies, controls as static levels, ref behind 200 ohm, port load."""
    levels = {"en": 1, "bias_fast": 0, "search": search, "ratio1": 1, "ratio0": 0, "chop": 0, "zero": 0}
    levels |= bits(code, 6, "code") | bits(32, 6, "dcc") | bits(32, 6, "trim")
    controls = "\n".join(f"v{net} {net} 0 {{{'vdd' if level else '0'}}}" for net, level in levels.items())
    high = REF_DUTY * REF_PERIOD - REF_EDGE
    return f"""* lecuro loop {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/core.sp

vdd vdd 0 {{vdd}}
{controls}

* reference: 45 % duty, 40 ps edges, 200 ohm source
vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {high:.6e} {REF_PERIOD:.6e})
rref refsrc ref {{200*rscale}}
cw_ref ref 0 {{cwire}}

xcore ref clk_out fb en bias_fast search ratio1 ratio0
+ code5 code4 code3 code2 code1 code0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop
+ zero trim5 trim4 trim3 trim2 trim1 trim0 fine_hi fine_lo duty_hi vdd 0 lecuro_core
cport clk_out 0 150f
{controller_inputs("fb", "fine_hi", "fine_lo", "duty_hi")}

* both filters at one level, and one ring node held low to start the ring
.ic v(xcore.vfilt)={level:.6f} v(xcore.vrep)={level:.6f} v(xcore.xring.stage1)=0
* wincmp precharged, neither flag set
.ic {wincmp_precharged('xcore.xwincmp.', VDD)}

.options method=trap
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}

.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.data {' '.join(saved)}
echo analysis done
.endc
.end
"""


def simulate(name, text, saved=SAVED):
    """Run ngspice on one deck, and return the waveforms and the CPU seconds it took."""
    path = FOLDER / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=FOLDER, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (FOLDER / f"{name}.log").write_text(log)
    # ngspice can abort a transient and still exit 0, so the echo after the run is required.
    if done.returncode != 0 or "analysis done" not in log or "simulation(s) aborted" in log:
        raise SystemExit(f"ngspice failed on {name}; see {FOLDER / (name + '.log')}")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    time, columns = measure.read_wrdata(FOLDER / f"{name}.data", saved)
    return time, columns, seconds


def check_start(name, columns, level):
    """Both filters must start at the stated level. ngspice reaches the core's operating point by
    source stepping after gmin stepping fails, and a wrong operating point would not stop it."""
    for node in ("v(xcore.vfilt)", "v(xcore.vrep)"):
        if abs(columns[node][0] - level) > 0.5e-3:
            raise SystemExit(f"{name}: {node} starts at {columns[node][0] * 1e3:.2f} mV, not at the stated {level * 1e3:.2f} mV")


@dataclass
class Band:
    code: int
    level: float
    frequency: float
    ictl: float
    fb_edges: np.ndarray
    drift: measure.Drift | None
    filter_offset: float
    share_offset: float


def open_loop(name, code, level, stop, start, probe=False):
    """One open-loop run with search set: band centre and ictl from `start` on, and (except in a
    probe, too short for fb) the drift of vrep over whole fb cycles where the run holds two of them."""
    time, columns, seconds = simulate(name, deck(name, code, 1, 0.0, stop, level))
    check_start(name, columns, level)
    out = measure.edge_times(time, columns["v(clk_out)"], VDD / 2, start=start)
    frequency = measure.period_stats(out).frequency
    ictl = measure.mean_value(time, columns["v(xcore.ictl)"], start)

    if probe:
        return Band(code, level, frequency, ictl, np.zeros(0), None, math.nan, math.nan), seconds

    # Whole fb cycles from the first full count on, between rising and between falling edges
    rising = measure.edge_times(time, columns["v(fb)"], VDD / 2)
    falling = measure.edge_times(time, columns["v(fb)"], VDD / 2, rising=False)
    rising = rising[rising > 2e-9]
    falling = falling[falling > rising[0]] if rising.size else falling[:0]
    windows = list(zip(rising[:-1], rising[1:])) + list(zip(falling[:-1], falling[1:]))
    drift = measure.drift(time, columns["v(xcore.vrep)"], windows) if len(windows) >= 2 else None

    # With search set, the fine share must sit at the replica level (wa = wb in wincmp's
    # equal input diodes) whatever the main filter does.
    filter_offset = measure.mean_value(time, columns["v(xcore.vfilt)"] - columns["v(xcore.vrep)"], start)
    share_offset = measure.mean_value(time, columns["v(xcore.wa)"] - columns["v(xcore.wb)"], start)
    band = Band(code, level, frequency, ictl, rising, drift, filter_offset, share_offset)
    return band, seconds


def filter_levels(bands):
    """From every band run that measured the drift of vrep: the level vrep settles at and its time
    constant, and the start level at which it holds still over the first fb cycles.

    The two differ by the step vrep takes while fb is still before its first edge, and the lock run
    starts the same way, so it starts from the second.
    """
    measured = [band for band in bands.values() if band.drift is not None]
    rates = [band.drift.rate for band in measured]
    level, tau = measure.settling_level([band.drift.level for band in measured], rates)
    preset, _ = measure.settling_level([band.level for band in measured], rates)
    return level, tau, preset


def search(cpu):
    """Band centres around the code nearest 8 GHz, and the level the replica filter settles at."""
    probes = {}
    for code in PROBE_CODES:
        band, seconds = open_loop(f"probe{code}", code, PROBE_LEVEL * VDD, PROBE_STOP, PROBE_FROM, probe=True)
        cpu += seconds
        probes[code] = band.frequency
        print(f"probe at code {code}: {band.frequency / 1e9:.4f} GHz")
    guess = measure.geometric_code(list(probes), list(probes.values()), TARGET, 0, CODES - 1)
    print(f"first guess: code {guess}")

    bands = {}
    queue = [code for code in (guess, guess - 1, guess + 1) if 0 <= code < CODES]
    while queue:
        for code in queue:
            if len(bands) >= MAX_BAND_RUNS:
                raise SystemExit(f"no band near {TARGET / 1e9:g} GHz settled after {MAX_BAND_RUNS} band runs")
            if len(bands) < len(FIRST_LEVELS):
                level = FIRST_LEVELS[len(bands)] * VDD
            else:
                level = filter_levels(bands)[2]
            band, seconds = open_loop(f"band{code}", code, level, BAND_STOP, BAND_FROM)
            cpu += seconds
            bands[code] = band
            rate = f", vrep moving {band.drift.rate * 1e-6:+.3f} mV/ns at {band.drift.level * 1e3:.2f} mV" if band.drift else ""
            print(f"band centre at code {code}: {band.frequency / 1e9:.4f} GHz (ictl {band.ictl:.4f} V, "
                  f"filters started at {level * 1e3:.2f} mV{rate})")
        chosen, queue = measure.nearest_band({code: band.frequency for code, band in bands.items()}, TARGET, 0, CODES - 1)
    return chosen, bands, cpu


def main():
    cpu = 0.0

    # Band search and replica level, open loop with search set
    code, bands, cpu = search(cpu)
    replica, tau, level = filter_levels(bands)
    start_band = bands[code]
    print(f"start_code = {code}")
    print(f"start_code_f_ghz = {start_band.frequency / 1e9:.4f}")
    if code - 1 in bands:
        print(f"code_below_f_ghz = {bands[code - 1].frequency / 1e9:.4f}")
    if code + 1 in bands:
        print(f"code_above_f_ghz = {bands[code + 1].frequency / 1e9:.4f}")
    print(f"band_runs = {len(bands)}")
    print(f"replica_level_mv = {replica * 1e3:.3f}")
    print(f"replica_tau_ns = {tau * 1e9:.1f}")
    print(f"preset_level_mv = {level * 1e3:.3f}")

    # Ring gain at ictl from the start code and the next one up (or down, at the top code)
    low, high = (bands[code], bands[code + 1]) if code + 1 in bands else (bands[code - 1], bands[code])
    gain = (high.frequency - low.frequency) / (high.ictl - low.ictl)
    print(f"open_loop_f_ghz = {start_band.frequency / 1e9:.4f}")
    if code + 1 in bands:
        print(f"open_loop_next_f_ghz = {bands[code + 1].frequency / 1e9:.4f}")
    print(f"ictl_v = {start_band.ictl:.4f}")
    print(f"search_vfilt_minus_vrep_mv = {start_band.filter_offset * 1e3:.2f}")
    print(f"search_wa_minus_wb_mv = {start_band.share_offset * 1e3:.3f}")
    print(f"ring_gain_ghz_per_v = {gain / 1e9:.3f}")
    if not gain > 0:
        raise SystemExit(f"the ring gain at ictl came out {gain:.3e} Hz/V, so no spur can be computed")
    open_loop_cpu = cpu

    # Place the reference so that fb starts 20 degrees late of quadrature
    late = START_ERROR_DEG / 360 * REF_PERIOD
    if not start_band.fb_edges.size:
        raise SystemExit(f"no fb edge after 2 ns in the open-loop run at code {code}")
    first_fb = start_band.fb_edges[0]
    ref_delay = (first_fb - QUADRATURE - late) % REF_PERIOD

    time, columns, seconds = simulate("lock", deck("lock", code, 0, ref_delay, LOOP_STOP, level, LOCK_SAVED), LOCK_SAVED)
    check_start("lock", columns, level)
    cpu += seconds
    threshold = VDD / 2
    ref = measure.edge_times(time, columns["v(ref)"], threshold)
    fb = measure.edge_times(time, columns["v(fb)"], threshold)
    out = measure.edge_times(time, columns["v(clk_out)"], threshold)
    delays, _ = measure.feedback_delays(ref, fb, REF_PERIOD)
    counts = measure.counts_per_cycle(ref, out, measure.count_offset(ref[-11:], out))
    lock = measure.lock_decision(counts, delays, RATIO, cycles=10, max_step=2e-12)
    np.savetxt(FOLDER / "delays.txt", np.column_stack([ref[: len(delays)], delays]), header="ref_edge_s delay_s")

    start, stop = ref[-11], ref[-1]
    power = measure.supply_power_mw(time, columns["i(vdd)"], VDD, start=start, stop=stop)
    spur_250 = measure.spur_dbc(time, columns["v(xcore.ictl)"], 1 / REF_PERIOD, 250e6, gain, start=start, stop=stop)
    spur_500 = measure.spur_dbc(time, columns["v(xcore.ictl)"], 1 / REF_PERIOD, 500e6, gain, start=start, stop=stop)

    print(f"start_delay_ns = {delays[1] * 1e9:.4f}")
    print(f"settled_delay_ns = {lock.delay * 1e9:.4f}")
    print(f"delay_from_quadrature_ns = {(lock.delay - QUADRATURE) * 1e9:.4f}")
    print(f"worst_delay_move_ps = {lock.worst_step * 1e12:.3f}")
    print(f"last_counts = {int(counts[-1])}")
    print(f"locked = {int(lock.locked)}")
    if not lock.locked:
        print(f"not locked: {lock.reason}")
    rising = out[(out >= start) & (out <= stop)]
    falling = measure.edge_times(time, columns["v(clk_out)"], threshold, rising=False, start=rising[0], stop=stop)
    duty = measure.duty_cycle(rising, falling)
    print(f"port_duty_pct = {duty.mean_pct:.2f}")
    print(f"power_mw = {power:.4f}")
    print(f"spur_250_dbc = {spur_250:.2f}")
    print(f"spur_500_dbc = {spur_500:.2f}")

    # Window flags at every reference edge but the first, which reads the operating point
    runs = {}
    for flag in ("fine_hi", "fine_lo"):
        held = measure.longest_run(measure.logic_levels(time, columns[f"v({flag})"], ref[1:], VDD))
        runs[flag] = held
        when = f" from {ref[1 + held.first] * 1e9:.1f} ns" if held.length else ""
        print(f"longest_{flag}_cycles = {held.length}{when}")
    longest = max(runs.values(), key=lambda held: held.length).length
    print(f"longest_window_flag_cycles = {longest}")
    print(f"code_step_due = {int(longest >= TRACKING_HOLD)}")
    if longest >= TRACKING_HOLD:
        print(f"a window flag held for {longest} reference cycles, so the controller would have stepped the code")

    print(f"simulated_ns = {LOOP_STOP * 1e9:.0f}")
    print(f"open_loop_cpu_s = {open_loop_cpu:.1f}")
    print(f"lock_cpu_s = {cpu - open_loop_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
