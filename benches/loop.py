#!/usr/bin/env python3
"""Whole-loop transistor run at 8 GHz: open-loop gain runs, then lock from a 20 degree phase error."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lecuro import measure  # noqa: E402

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

# Preset band and control voltages at each corner: the code whose band holds 8 GHz with the
# fine amplifier at its replica level, and the filter levels near the replica level.
PRESETS = {
    "tt_0p70v_25c": {"code": 42, "vfilt": 0.0815, "vrep": 0.0815},
    "ss_0p665v_125c": {"code": 48, "vfilt": 0.0759, "vrep": 0.0759},
    "ff_0p735v_m40c": {"code": 39, "vfilt": 0.0904, "vrep": 0.0904},
}

GAIN_STOP = 8e-9
GAIN_FROM = 4e-9
LOOP_STOP = float(os.environ.get("LECURO_LOOP_NS", "120")) * 1e-9
# 2 ps is 62 steps of the 8 GHz cycle. At 4 ps the 200 ohm reference node stops the run.
STEP = 2e-12

SAVED = ["v(ref)", "v(fb)", "v(clk_out)", "v(xcore.ictl)", "v(xcore.vfilt)", "v(xcore.vrep)", "v(xcore.wa)", "v(xcore.wb)", "i(vdd)"]


def bits(value, width, prefix):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def deck(name, code, search, ref_delay, stop, preset):
    """One run of the core: supplies, controls as static levels, ref behind 200 ohm, port load."""
    levels = {"en": 1, "bias_fast": 0, "search": search, "ratio1": 1, "ratio0": 0, "chop": 0}
    levels |= bits(code, 6, "code") | bits(32, 6, "dcc")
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
rref refsrc ref 200

xcore ref clk_out fb en bias_fast search ratio1 ratio0
+ code5 code4 code3 code2 code1 code0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop
+ fine_hi fine_lo duty_hi vdd 0 lecuro_core
cport clk_out 0 150f

* preset control voltages, and one ring node held low to start the ring
.ic v(xcore.vfilt)={preset['vfilt']} v(xcore.vrep)={preset['vrep']} v(xcore.xring.stage1)=0

.options method=trap
.tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}

.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.data {' '.join(SAVED)}
echo analysis done
.endc
.end
"""


def simulate(name, text):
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
    time, columns = measure.read_wrdata(FOLDER / f"{name}.data", SAVED)
    return time, columns, seconds


def ring_point(time, columns):
    """Mean output frequency and mean ictl voltage over the gain window."""
    edges = measure.edge_times(time, columns["v(clk_out)"], VDD / 2, start=GAIN_FROM)
    period = measure.period_stats(edges)
    return period.frequency, measure.mean_value(time, columns["v(xcore.ictl)"], GAIN_FROM), edges


def main():
    preset = PRESETS[CORNER]
    code = preset["code"]
    cpu = 0.0

    # Open loop (search set) at the preset code and the next one: the ring gain at ictl
    points = []
    for step in (0, 1):
        time, columns, seconds = simulate(f"gain{step}", deck(f"gain{step}", code + step, 1, 0.0, GAIN_STOP, preset))
        cpu += seconds
        points.append(ring_point(time, columns))
        if step == 0:
            fb_edges = measure.edge_times(time, columns["v(fb)"], VDD / 2)
            # With search set, the fine share must sit at the replica level (wa = wb in wincmp's
            # equal input diodes) whatever the main filter does.
            filter_offset = measure.mean_value(time, columns["v(xcore.vfilt)"] - columns["v(xcore.vrep)"], GAIN_FROM)
            share_offset = measure.mean_value(time, columns["v(xcore.wa)"] - columns["v(xcore.wb)"], GAIN_FROM)
    (f0, v0, _), (f1, v1, _) = points
    gain = (f1 - f0) / (v1 - v0)
    print(f"open_loop_f_ghz = {f0 / 1e9:.4f}")
    print(f"open_loop_next_f_ghz = {f1 / 1e9:.4f}")
    print(f"ictl_v = {v0:.4f}")
    print(f"search_vfilt_minus_vrep_mv = {filter_offset * 1e3:.2f}")
    print(f"search_wa_minus_wb_mv = {share_offset * 1e3:.3f}")
    print(f"ring_gain_ghz_per_v = {gain / 1e9:.3f}")
    if not gain > 0:
        raise SystemExit(f"the ring gain at ictl came out {gain:.3e} Hz/V, so no spur can be computed")

    # Place the reference so that fb starts 20 degrees late of quadrature
    late = START_ERROR_DEG / 360 * REF_PERIOD
    first_fb = fb_edges[fb_edges > 2e-9][0]
    ref_delay = (first_fb - QUADRATURE - late) % REF_PERIOD

    time, columns, seconds = simulate("lock", deck("lock", code, 0, ref_delay, LOOP_STOP, preset))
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
    print(f"simulated_ns = {LOOP_STOP * 1e9:.0f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
