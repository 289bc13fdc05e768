"""Tests of the duty trim's checks in the logic bench and of the detector values the fit reads from dutydet."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lecuro import fit

SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


# flip positions

def test_flip_sum_takes_the_last_two_codes():
    assert logic.flip_sum(32, [33, 34, 35]) == 69
    assert logic.flip_sum(36, [35]) == 71


def test_flip_sum_of_a_phase_that_never_moved():
    assert logic.flip_sum(63, []) == 126


def test_flip_sum_stops_where_the_walk_turns_back():
    # phase 1 steps up from 35 to 37, then the walk comes back to 36
    assert logic.flip_sum(35, [36, 37, 36], same_direction=True) == 73
    assert logic.flip_sum(35, [36, 37, 36]) == 73


# passes in a made-up run

def made_run(events, cycles=6000, duty=50.1):
    run = logic.ModelRun("made", [], cycles)
    run.events = sorted(events)
    run.time = np.linspace(0, cycles * logic.REF_PERIOD, 6001)
    run.waves = {"v(fout)": np.full(run.time.size, 8.0), "v(xpll.duty)": np.full(run.time.size, duty),
                 "v(xpll.x)": np.full(run.time.size, 0.5)}
    return run


def one_pass(start, trim=44, phase0=(33, 34, 35), phase1=(34, 35)):
    """Events of one pass from cycle start: six trim steps, then the two flip searches 32 cycles apart."""
    events = [(start, "zero", 1)] + [(start + 32 * (k + 1), "trim", trim) for k in range(5)]
    cycle = start + 192
    events += [(cycle, "zero", 0)]
    for code in phase0:
        cycle += 32
        events.append((cycle, "dcc", code))
    cycle += 32
    events.append((cycle, "chop", 1))
    for code in phase1:
        cycle += 32
        events.append((cycle, "dcc", code))
    events.append((cycle + 32, "chop", 0))
    return events


def two_passes(**second):
    return ([(1, "dcc", 32), (1, "chop", 0), (1, "zero", 0), (1, "trim", 32)] + one_pass(568)
            + one_pass(5116, **({"phase0": (34,), "phase1": (35,)} | second)))


def test_duty_passes_reads_both_passes():
    passes = logic.duty_passes(made_run(two_passes()))
    assert len(passes) == 2
    assert passes[0].trim == 44 and passes[0].flips == (69, 69) and passes[0].moves_in_zero == 0
    assert passes[1].flips == (69, 69)


def test_duty_trim_passes_a_trimmed_run():
    logic.duty_trim(made_run(two_passes()), 0.9, 0.33)
    assert logic.CASES[-1].reasons == []


def test_duty_trim_catches_flips_apart_and_a_far_port():
    run = made_run(two_passes(phase0=(34, 33), phase1=(34, 35, 36)), duty=50.5)
    logic.duty_trim(run, 0.9, 0.33)
    reasons = " ".join(logic.CASES[-1].reasons)
    assert "more than a code apart" in reasons
    assert "more than one code from 50 %" in reasons


def test_duty_trim_catches_a_live_code_after_the_first_pass():
    run = made_run(two_passes())
    late = (run.time > 5400 * logic.REF_PERIOD) & (run.time < 5420 * logic.REF_PERIOD)
    run.waves["v(xpll.duty)"][late] = 48.6
    logic.duty_trim(run, 0.9, 0.33)
    assert any("after the first pass" in text for text in logic.CASES[-1].reasons)


def test_duty_trim_catches_a_move_in_zero_mode_and_a_missing_pass():
    events = two_passes() + [(5200, "dcc", 36)]
    logic.duty_trim(made_run(events), 0.9, 0.33)
    assert any("in zero mode" in text for text in logic.CASES[-1].reasons)
    logic.duty_trim(made_run([(1, "dcc", 32)] + one_pass(568)), 0.9, 0.33)
    assert any("not two" in text for text in logic.CASES[-1].reasons)


# dutydet as drawn

DUTYDET = """* cells
.subckt other a b
Ra1 a b 1k
.ends
.subckt dutydet clk ref chop zero trim5 trim4 trim3 trim2 trim1 trim0 duty_hi vdd vss
Ra1 clk va_mid {25k*rscale}
Ca1 va_mid vss {150f*cscale}
Ra2 va_mid va {25k*rscale}
Ca2 va vss {150f*cscale}
Rt vdd vm_mid {50k*rscale}
.ends
"""


def write_cells(folder, text, rscale=1.1, cscale=0.9):
    netlist, header = folder / "cells.spice", folder / "header.spice"
    netlist.write_text(text)
    header.write_text(f"* corner\n.temp 25\n.param vdd=0.7\n.param rscale={rscale}\n.param cscale={cscale}\n")
    return netlist, header


def test_dutydet_average_scales_the_sections(tmp_path):
    values = fit.dutydet_average(*write_cells(tmp_path, DUTYDET))
    assert values["Ra1"] == pytest.approx(27.5e3)
    assert values["Ra2"] == pytest.approx(27.5e3)
    assert values["Ca1"] == pytest.approx(135e-15)
    assert values["Ca2"] == pytest.approx(135e-15)


@pytest.mark.parametrize("text", [
    DUTYDET.replace("subckt dutydet", "subckt dutydet2"),
    DUTYDET.replace("Ca2 va vss {150f*cscale}\n", ""),
    DUTYDET.replace("{150f*cscale}", "{150f*cload}"),
    DUTYDET.replace("{25k*rscale}", "{25k+1k}"),
])
def test_dutydet_average_refuses_what_it_cannot_read(tmp_path, text):
    with pytest.raises(fit.FitError):
        fit.dutydet_average(*write_cells(tmp_path, text))


def test_spice_numbers():
    assert fit.spice_number("25k") == pytest.approx(25e3)
    assert fit.spice_number("150f") == pytest.approx(150e-15)
    assert fit.spice_number("1.5e-16") == pytest.approx(1.5e-16)
    assert fit.spice_number("2Meg") == pytest.approx(2e6)
    assert fit.spice_number("10mV") == pytest.approx(10e-3)
