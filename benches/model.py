#!/usr/bin/env python3
"""Loop model at one corner: block fits through the cell netlists, then cold starts and the heating ramp."""

import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lecuro import fit, jitter, measure  # noqa: E402

REF_PERIOD = 4e-9
# The reference has tanh edges like the model's fb. A pulse source stalled the ramp at 50 us
# with steps of 0.1 fs just after a falling edge (see the failure note on the model ramp).
REF_SHARP = 20
REF_LEVEL = math.sin(math.pi * (0.5 - fit.REF_DUTY))
# Steps of up to 1 ns left the loop ringing at about 20 MHz with x swinging by 0.45 (numerical).
MAX_STEP = 100e-12
RATIOS = {0: 24, 1: 28, 2: 32}
START_PHASES = (0.125, 0.375, 0.625, 0.875)
ENABLE_CYCLE = 8
COLD_STOP = 6e-6
RAMP_FROM = 8e-6
RAMP_TIME = 200e-6
RAMP_COLD, RAMP_HOT = -40.0, 125.0
# A run that never locks reports this lock time, so the row fails and the figure shows it.
NEVER = 999.0
VERILOG_A = ("lecuro_vco", "lecuro_filter", "lecuro_fineamp", "lecuro_bias")
SAVED = ["v(en)", "v(lock)", "v(fout)", "v(xmodel.phase)", "v(xmodel.x)", "v(search)",
         "v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]


def run_tool(command, folder, what):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"{what} failed:\n{done.stdout}{done.stderr}")


def prepare(folder):
    """Compile the Verilog-A models and the controller into the run folder."""
    for name in VERILOG_A:
        run_tool(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", f"{name}.osdi"], folder, f"openvaf {name}")
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "rtl" / "cosim" / "lecuro_cosim.sv"))
    run_tool(["iverilog", "-g2012", "-o", "lecuro_cosim.vvp"] + sources, folder, "iverilog")


def model_deck(folder, name, fits_file, ratio, phase, stop, temperature):
    """The model and the controller driven by the reference, with tdie as given (a number or a pwl)."""
    osdi = "\n".join(f"pre_osdi {folder / (module + '.osdi')}" for module in VERILOG_A)
    tdie = f"dc {temperature}" if isinstance(temperature, (int, float)) else temperature
    ports = ("ref fb en bias_fast search ratio1 ratio0 code5 code4 code3 code2 code1 code0 "
             "dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop zero trim5 trim4 trim3 trim2 trim1 trim0")
    return f"""* lecuro model {name}: ratio {RATIOS[ratio]}, start phase {phase}
.include {fits_file}
.param vco_phase0={phase}
.include {ROOT / 'model' / 'pll.sp'}
.include {ROOT / 'model' / 'controller.sp'}

vdd vdd 0 {{vdd}}
bref ref 0 v = {{vdd}} / 2 * (1 + tanh({REF_SHARP} * (sin(2 * pi * {1 / REF_PERIOD:.6e} * time + {math.asin(REF_LEVEL):.9f}) - {REF_LEVEL:.9f})))
vtdie tdie 0 {tdie}

xmodel {ports} fine_hi fine_lo duty_hi fout tdie vdd 0 lecuro_model
xctrl ref fb fine_hi fine_lo duty_hi en bias_fast search ratio1 ratio0
+ code5 code4 code3 code2 code1 code0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop
+ zero trim5 trim4 trim3 trim2 trim1 trim0
+ lock lol cal_fail searching vdd 0 lecuro_ctrl_xspice

* Gear, because with trap the ramp at ff spent stretches of a nanosecond at 12 to 50 fs steps
* (the failure note on the model ramp).
.options method=gear
.save {' '.join(SAVED)}
.control
set num_threads=1
{osdi}
tran 1n {stop:.6e} 0 {MAX_STEP:.1e}
echo analysis done
linearize
set wr_singlescale
set wr_vecnames
wrdata {name}.data {' '.join(SAVED)}
.endc
.end
"""


def simulate(folder, name, text, writes):
    """Run one model deck in its own folder, beside the controller image and its register writes."""
    where = folder / name
    where.mkdir(exist_ok=True)
    shutil.copy(folder / "lecuro_cosim.vvp", where / "lecuro_cosim.vvp")
    (where / "writes.txt").write_text(writes)
    (where / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)
    if done.returncode != 0 or "analysis done" not in log or "simulation(s) aborted" in log:
        raise SystemExit(f"ngspice failed on {name}; see {where / (name + '.log')}")
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    time, columns = measure.read_wrdata(where / f"{name}.data", SAVED)
    return time, columns, seconds


def enable_writes(ratio):
    return f"# cycle, address and data (hex)\n{ENABLE_CYCLE} 0 {1 | (ratio << 1):x}\n"


def main():
    corner = fit.Corner.from_environment()
    folder = corner.folder

    fits = fit.measure_and_fit(corner)
    fits_file = folder / "fits.sp"
    fit.write_params(fits_file, fits, f"lecuro model fits, {os.environ.get('SIGNOFF_CORNER', '')}, "
                                      f"bench model in {folder}")
    for name, value in fits.figures.items():
        print(f"{name} = {value:.6g}")
    for name in ("filter_up_25", "filter_down_25", "replica_offset", "fine_centre_25", "fine_width_25",
                 "coarse_m40", "coarse_125", "tail_m40", "tail_125", "duty_open", "duty_step"):
        print(f"fit_{name} = {fits.params[name]:.6g}")
    for name, seconds in corner.runs:
        print(f"cpu_s_{name.replace('-', 'm')} = {seconds:.1f}")
    print(f"fit_cpu_s = {corner.cpu:.1f}")
    # DC decks that found no operating point with wincmp in precharge and ran again in evaluation
    print(f"fit_window_evaluating_runs = {len(corner.retried)}")
    for name in corner.retried:
        print(f"ran again with wincmp evaluating: {name}")
    # fit decks that ran again another way (a shorter detector step, a fresh operating point, vbp held)
    print(f"fit_fallback_runs = {len(corner.fallbacks)}")
    for name in corner.fallbacks:
        print(f"ran again: {name}")
    cpu = run_model(folder, fits_file, fits.params, corner.vdd, corner.temperature)
    before = corner.cpu
    # A failed estimate leaves jitter_ps unprinted, so its rows fail, and the rows above still stand.
    try:
        jitter_estimate(corner, fits)
    except ValueError as error:
        print(f"jitter estimate failed: {error}")
    print(f"jitter_cpu_s = {corner.cpu - before:.1f}")
    print(f"cpu_s = {corner.cpu + cpu:.1f}")


def ring_exponent(params, code, share, temperature, step=1e-3):
    """kappa = d ln f / d ln I of the model ring at a code, share and temperature."""
    def log_frequency(scale):
        scaled = dict(params)
        scaled[f"coarse_{code}"] = params[f"coarse_{code}"] * scale
        scaled[f"tail_{code}"] = params[f"tail_{code}"] * scale
        return math.log(fit.model_frequency(scaled, code, share, temperature))
    return (log_frequency(1 + step) - log_frequency(1 - step)) / (2 * step)


def ring_current(params, code, share, temperature):
    """Input current of the model ring at a code, share and die temperature, with the bias settled."""
    coarse = params[f"coarse_{code}"] * fit.lagrange((params["coarse_m40"], 1.0, params["coarse_125"]), temperature)
    tail = params[f"tail_{code}"] * fit.lagrange((params["tail_m40"], 1.0, params["tail_125"]), temperature)
    return coarse + share * tail


def jitter_estimate(corner, fits):
    """Jitter at the 8 GHz code from 10 kHz to 125 MHz, an estimate from simulated sensitivities and
    device noise through the fitted loop. jitter_ps is printed only once every source is built."""
    from lecuro import current_noise, ring_noise

    folder = corner.folder
    label = fit.LABELS[fit.corner_key(corner)]
    code = int(fits.figures["band_code_32"])
    f0 = fit.model_frequency(fits.params, code, 0.5, corner.temperature)
    kappa = ring_exponent(fits.params, code, 0.5, corner.temperature)
    f_c = fits.figures[f"bandwidth_mhz_mid_{label}"] * 1e6
    poles = (fits.figures[f"filter_pole_mhz_{label}_x050"] * 1e6, fits.params["fine_pole"])
    print(f"jitter_f0_ghz = {f0 / 1e9:.5g}")
    print(f"jitter_kappa = {kappa:.4g}")
    print(f"jitter_fc_mhz = {f_c / 1e6:.4g}")
    print(f"jitter_flat_gain_rad = {f0 * kappa / f_c:.4g}")
    sources = {}

    # current noise into the ring, by where it arises
    vrep = fits.figures[f"vrep_mv_{label}"] / 1e3
    found = current_noise.measure(corner, code, vrep)
    current_noise.write_table(folder / "current_noise.txt", found.frequency, found.groups)
    frequencies, groups = jitter.read_table(folder / "current_noise.txt")
    total = np.zeros_like(frequencies)
    for name in current_noise.CURRENT_GROUPS:
        phase = jitter.current_noise_phase(frequencies, groups[name], f0, kappa, f_c, poles)
        print(f"jitter_current_{name}_ps = {jitter.to_ps(jitter.integrate(frequencies, phase), f0):.4g}")
        total = total + groups[name]
    sources["current"] = (frequencies, jitter.current_noise_phase(frequencies, total, f0, kappa, f_c, poles))

    # the ring's own devices, from kicks and .noise at the cycle's bias points
    current = ring_current(fits.params, code, 0.5, corner.temperature)
    sensitivity, waves = ring_noise.kicks(corner, code, current, 1 / f0)
    spectra = ring_noise.stage_noise(corner, code, current, waves)
    frequencies, free = ring_noise.free_running(sensitivity, spectra)
    ring_noise.write_ring_table(folder / "ring_noise.txt", frequencies, free,
                                f"ring free-running phase noise, code {code}, {corner.temperature:g} C")
    frequencies, free = jitter.read_table(folder / "ring_noise.txt")
    sources["ring"] = (frequencies, jitter.ring_phase(frequencies, free["ring"], f_c, poles))
    print(f"jitter_ring_f0_ghz = {1e-9 / sensitivity.period:.5g}")

    missing = [name for name in jitter.SOURCES if name not in sources]
    budget = jitter.budget(sources, f0, required=tuple(sources))
    for name in sources:
        print(f"jitter_{name}_ps = {budget[name]:.4g}")
    jitter.write_sources(folder / "noise_by_source.txt", sources,
                         title=f"phase noise by source at {f0 / 1e9:.4g} GHz, bench model in {folder}")
    print(f"jitter_sources_built = {len(sources)}")
    if missing:
        print(f"jitter sources not built yet: {', '.join(missing)}; jitter_ps is not printed")
    else:
        print(f"jitter_ps = {budget[jitter.TOTAL]:.4g}")


def run_model(folder, fits_file, params, vdd, temperature):
    """Cold starts and the heating ramp on the fitted model; prints their figures and returns the
    CPU seconds they took."""
    prepare(folder)
    cpu = 0.0

    # Cold starts at each ratio from four start phases
    worst = 0.0
    for ratio, divide in RATIOS.items():
        for number, phase in enumerate(START_PHASES):
            name = f"cold_{divide}_{number}"
            text = model_deck(folder, name, fits_file, ratio, phase, COLD_STOP, temperature)
            time, columns, seconds = simulate(folder, name, text, enable_writes(ratio))
            cpu += seconds
            locked = fit.lock_time(time, columns, vdd)
            code = fit.code_of(columns, vdd)
            figure = NEVER if math.isnan(locked) else locked * 1e6
            worst = max(worst, figure)
            print(f"lock_us_{divide}_{number} = {figure:.4g}")
            print(f"final_code_{divide}_{number} = {int(code[-1])}")
            print(f"final_fout_ghz_{divide}_{number} = {columns['v(fout)'][-1]:.5g}")
    print(f"lock_time_us = {worst:.4g}")

    # Heating ramp at ratio 32, started locked after a cold start at -40 C
    tdie = (f"pwl(0 {RAMP_COLD} {RAMP_FROM:.6e} {RAMP_COLD} {RAMP_FROM + RAMP_TIME:.6e} {RAMP_HOT})")
    stop = RAMP_FROM + RAMP_TIME + 1e-6
    text = model_deck(folder, "ramp", fits_file, 2, START_PHASES[0], stop, tdie)
    time, columns, seconds = simulate(folder, "ramp", text, enable_writes(2))
    cpu += seconds
    locked = fit.lock_time(time, columns, vdd)
    # Without lock a microsecond before the ramp the phase keeps drifting, so every cycle of the
    # ramp counts as a slip against the phase before it.
    if math.isnan(locked) or locked > RAMP_FROM - 1e-6:
        print("ramp_locked = 0")
    else:
        print("ramp_locked = 1")
        print(f"ramp_lock_us = {locked * 1e6:.4g}")
    count, point = fit.slips(time, columns["v(xmodel.phase)"], RAMP_FROM, RAMP_FROM + RAMP_TIME)
    code = fit.code_of(columns, vdd)
    steps = fit.step_periods(time, code, columns["v(fout)"], RAMP_FROM, RAMP_FROM + RAMP_TIME)
    with open(folder / "ramp_steps.txt", "w") as table:
        table.write("# time_s from_code to_code period_change_ps\n")
        for row in steps:
            table.write(f"{row[0]:.6e} {row[1]} {row[2]} {row[3]:.4f}\n")
    phase = columns["v(xmodel.phase)"]
    ramp = (time >= RAMP_FROM) & (time <= RAMP_FROM + RAMP_TIME)
    print(f"ramp_lock_point_cycles = {point:.4f}")
    print(f"ramp_phase_excursion_cycles = {np.abs(phase[ramp] - point).max():.4f}")
    print(f"ramp_code_steps = {len(steps)}")
    print(f"ramp_first_code = {int(code[np.searchsorted(time, RAMP_FROM)])}")
    print(f"ramp_last_code = {int(code[-1])}")
    print(f"ramp_slips = {count}")
    # The ramp may hold one code throughout, so the row also takes the step from each code the ramp
    # held to its neighbour at the window edge that calls for it, anywhere in the ramp's range.
    held = sorted(set(int(value) for value in code[ramp]))
    edge, where = fit.window_edge_steps(params, held, np.linspace(RAMP_COLD, RAMP_HOT, 12))
    print(f"step_period_window_edge_ps = {edge * 1e12:.4g}")
    print(f"step_period_window_edge_step = {where[0]}")
    print(f"step_period_window_edge_to = {where[1]}")
    print(f"step_period_window_edge_temp = {where[2]:.4g}")
    taken = max((row[3] for row in steps), default=0.0)
    if steps:
        print(f"step_period_taken_ps = {taken:.4g}")
    print(f"step_period_ps = {max(taken, edge * 1e12):.4g}")
    print(f"model_cpu_s = {cpu:.1f}")
    return cpu


if __name__ == "__main__":
    main()
