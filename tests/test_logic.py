"""Tests of the logic bench's own measurements: fits editing, band centres, the event log and the case checks."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lecuro.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[1] / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def flat_params(ghz_at_100ua=8.0, slope=1.0):
    """Fits in which the frequency is ghz_at_100ua * (i / 100 uA) ** slope at every temperature."""
    params = {"ring_imin": 1e-6, "ring_imax": 1e-3, "coarse_m40": 1.0, "coarse_125": 1.0,
              "tail_m40": 1.0, "tail_125": 1.0}
    for name in ("m40", "25", "125"):
        params |= {f"ring_{name}_0": math.log(ghz_at_100ua * 1e9), f"ring_{name}_1": slope,
                   f"ring_{name}_2": 0.0, f"ring_{name}_3": 0.0}
    for code in range(64):
        params |= {f"coarse_{code}": 90e-6, f"tail_{code}": 20e-6}
    return params


# fits

def test_fits_with_text_replaces_one_value():
    text = ".param a = 1\n.param ab = 2\n"
    assert logic.fits_with_text(text, {"a": 5.0}) == ".param a = 5.0\n.param ab = 2\n"


def test_fits_with_text_refuses_missing_or_repeated():
    with pytest.raises(RuntimeError):
        logic.fits_with_text(".param a = 1\n", {"b": 2.0})
    with pytest.raises(RuntimeError):
        logic.fits_with_text(".param a = 1\n.param a = 3\n", {"a": 2.0})


def test_ring_frequency_known_answer():
    params = flat_params()
    # 90 uA coarse plus half of the 20 uA tail is exactly 100 uA
    assert logic.ring_ghz(params, 10, 0.5, 25) == pytest.approx(8.0)
    assert logic.ring_ghz(params, 10, 1.0, 25) == pytest.approx(8.8)
    assert logic.ring_ghz(params, 10, 0.0, 125) == pytest.approx(7.2)


def test_share_needed_known_answer_and_ends():
    params = flat_params()
    assert logic.share_needed(params, 63, 8.4, 25) == pytest.approx(0.75, abs=1e-6)
    assert logic.share_needed(params, 63, 7.6, 25) == pytest.approx(0.25, abs=1e-6)
    assert logic.share_needed(params, 63, 9.0, 25) > 1
    assert logic.share_needed(params, 63, 7.0, 25) < 0


def test_ring_frequency_follows_the_bias_level():
    params = flat_params()
    # slope 1: the frequency scales with the current, so 0.9 of the bias gives 0.9 of the frequency
    assert logic.ring_ghz(params, 10, 0.5, 25, 0.9) == pytest.approx(7.2)
    # 0.9 of 90 uA plus x of 18 uA makes 100 uA at x = 19 / 18
    assert logic.share_needed(params, 10, 8.0, 25, 0.9) > 1


def test_bias_level_known_answers():
    params = {"bias_tau_fast": 100e-9, "bias_tau_slow": 2e-6}
    en = logic.ENABLE_CYCLE + logic.EN_DELAY
    release = en + logic.BIAS_FAST_CYCLES
    assert logic.bias_level(params, en) == 0.0
    # 25 cycles of 4 ns is one fast time constant
    assert logic.bias_level(params, en + 25) == pytest.approx(1 - math.exp(-1))
    at_release = 1 - math.exp(-3.2)
    assert logic.bias_level(params, release) == pytest.approx(at_release)
    # 500 cycles after the release is one slow time constant
    assert logic.bias_level(params, release + 500) == pytest.approx(1 - (1 - at_release) * math.exp(-1))
    # the fast constant, not the slow one, sets the level before the release
    swapped = {"bias_tau_fast": 2e-6, "bias_tau_slow": 100e-9}
    assert logic.bias_level(swapped, en + 25) < 0.1


def test_shift_bands_scales_every_band():
    params = flat_params()
    text = "".join(f".param {name} = {value!r}\n" for name, value in params.items())
    shifted = logic.read_params_text(logic.shift_bands(text, params, 0.9))
    assert logic.ring_ghz(shifted, 5, 0.5, -40) == pytest.approx(7.2)
    assert logic.ring_ghz(shifted, 5, 0.5, 125) == pytest.approx(7.2)


# event log

def test_parse_events_skips_writes_and_comments():
    events = logic.parse_events("# header\n5 write 0 5\n7 en 1\n9 code 41\n")
    assert events == [(7, "en", 1), (9, "code", 41)]


@pytest.mark.parametrize("text", ["", "# only a comment\n", "7 en\n", "7 enable 1\n", "7 en x\n"])
def test_parse_events_refuses_garbled(text):
    with pytest.raises(MeasureError):
        logic.parse_events(text)


# case checks on a made-up run

def made_run(events, cycles=1000, ghz=8.0, duty=50.0):
    run = logic.ModelRun("made", [], cycles)
    run.events = events
    run.time = np.linspace(0, cycles * logic.REF_PERIOD, 4001)
    run.waves = {"v(fout)": np.full(run.time.size, ghz), "v(xpll.duty)": np.full(run.time.size, duty),
                 "v(xpll.x)": np.full(run.time.size, 0.5)}
    return run


def test_check_lock_passes_a_clean_lock():
    case = logic.Case("made")
    run = made_run([(20, "lock", 0), (700, "lock", 1), (20, "code", 41)])
    assert logic.check_lock(case, run, 2, 20) == 700
    assert case.reasons == []


@pytest.mark.parametrize("events, ghz, reason", [
    ([(700, "lock", 1), (800, "lock", 0)], 8.0, "lock dropped"),
    ([(700, "lock", 1), (900, "lol", 1)], 8.0, "lol raised"),
    ([(700, "lock", 1), (900, "cal_fail", 1)], 8.0, "cal_fail raised"),
    ([(700, "lock", 1)], 8.02, "fout"),
    ([(20, "lock", 0)], 8.0, "never locked"),
])
def test_check_lock_catches(events, ghz, reason):
    case = logic.Case("made")
    logic.check_lock(case, made_run(events, ghz=ghz), 2, 20)
    assert any(reason in text for text in case.reasons)


def test_check_lock_catches_a_slow_lock():
    case = logic.Case("made")
    logic.check_lock(case, made_run([(1400, "lock", 1)], cycles=1600), 2, 20)
    assert any("lock took" in text for text in case.reasons)


def test_duty_loop_catches_a_jump_and_a_far_duty():
    events = [(700, "dcc", 33), (730, "dcc", 35), (760, "chop", 1), (800, "chop", 0)]
    run = made_run(events, cycles=1600, duty=51.0)
    logic.duty_loop(run, 0.9, 0.33)
    case = logic.CASES[-1]
    assert any("jumped" in text for text in case.reasons)
    assert any("more than one code" in text for text in case.reasons)
    assert any("nearer 50 %" in text for text in case.reasons)


def test_duty_loop_passes_a_centred_run():
    events = [(700, "dcc", 33), (730, "dcc", 34), (760, "chop", 1), (790, "dcc", 35), (800, "chop", 0)]
    logic.duty_loop(made_run(events, cycles=1600, duty=50.1), 0.9, 0.33)
    assert logic.CASES[-1].reasons == []


def test_duty_loop_catches_a_live_code_out_of_range():
    events = [(700, "dcc", 33), (730, "dcc", 34), (760, "chop", 1), (800, "chop", 0)]
    run = made_run(events, cycles=1600, duty=50.1)
    run.waves["v(xpll.duty)"][(run.time > 770 * logic.REF_PERIOD) & (run.time < 780 * logic.REF_PERIOD)] = 48.3
    logic.duty_loop(run, 0.9, 0.33)
    assert any("live code" in text for text in logic.CASES[-1].reasons)


def test_cal_fail_needs_the_flag_and_no_lock():
    run = made_run([(20, "cal_fail", 0), (700, "cal_fail", 1), (567, "code", 63)], cycles=1100)
    run.waves["v(xpll.x)"][:] = 0.8
    logic.cal_fail(run)
    assert logic.CASES[-1].reasons == []
    run = made_run([(700, "lock", 1), (567, "code", 62)], cycles=1100)
    run.waves["v(xpll.x)"][:] = 0.8
    logic.cal_fail(run)
    reasons = " ".join(logic.CASES[-1].reasons)
    assert "never raised" in reasons and "lock declared" in reasons and "not 63" in reasons


def test_cal_fail_refuses_a_case_inside_the_window():
    run = made_run([(700, "cal_fail", 1), (567, "code", 63)], cycles=1100)
    run.waves["v(xpll.x)"][:] = 0.6
    logic.cal_fail(run)
    assert any("remake" in text for text in logic.CASES[-1].reasons)


def test_drift_needs_lol_at_an_end_code():
    cycles = logic.DRIFT_FROM + logic.DRIFT_CYCLES + 1000
    run = made_run([(700, "lock", 1), (406, "code", 63), (2600, "lol", 1)], cycles=cycles)
    logic.drift(run)
    assert logic.CASES[-1].reasons == []
    run = made_run([(700, "lock", 1), (406, "code", 50), (2600, "lol", 1)], cycles=cycles)
    logic.drift(run)
    assert any("not at an end" in text for text in logic.CASES[-1].reasons)
    run = made_run([(700, "lock", 1), (406, "code", 63)], cycles=cycles)
    logic.drift(run)
    assert any("never raised" in text for text in logic.CASES[-1].reasons)


def test_share_reach_known_answer():
    params = {"replica_up_25": 1e7, "replica_down_25": 1e7, "replica_high_25": 0.2, "replica_low_25": 0.0,
              "filter_low_25": 0.0, "fine_centre_25": 0.0, "fine_width_25": 0.1}
    assert logic.share_reach(params) == pytest.approx(0.5 + 0.5 * math.tanh(1.0))
    params |= {"fine_low_25": 0.2, "fine_high_25": 0.8, "replica_up_25": 3e7}
    # replica at 0.15 with the faster charge
    assert logic.share_reach(params) == pytest.approx(0.2 + 0.6 * (0.5 + 0.5 * math.tanh(1.5)))
