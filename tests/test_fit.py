import math
import os
import re
import time

import numpy as np
import pytest

from lecuro import fit
from lecuro.fit import FitError


# XNOR share

def test_xnor_share_at_quadrature_and_ends():
    assert fit.xnor_share(1e-9, ref_duty=0.5) == pytest.approx(0.5, abs=1e-3)
    assert fit.xnor_share(0.0, ref_duty=0.5) == pytest.approx(1.0, abs=1e-3)
    assert fit.xnor_share(2e-9, ref_duty=0.5) == pytest.approx(0.0, abs=1e-3)
    # A 45 % reference takes 0.05 off the share near quadrature
    assert fit.xnor_share(1e-9) == pytest.approx(0.45, abs=1e-3)


def test_xnor_share_falls_with_delay():
    shares = [fit.xnor_share(delay) for delay in (0.4e-9, 0.8e-9, 1.2e-9, 1.6e-9)]
    assert np.all(np.diff(shares) < 0)
    assert shares[0] - shares[1] == pytest.approx(0.2, abs=2e-3)


def test_delay_for_share_inverts_the_share():
    assert fit.delay_for_share(0.5, ref_duty=0.5) == pytest.approx(1e-9, abs=5e-12)
    assert fit.delay_for_share(0.5) == pytest.approx(0.9e-9, abs=5e-12)
    assert fit.delay_for_share(0.3) == pytest.approx(1.3e-9, abs=5e-12)


def test_xnor_share_rejects_a_bad_duty():
    with pytest.raises(FitError):
        fit.xnor_share(1e-9, ref_duty=1.2)


# Ring

def test_ring_fit_recovers_a_power_law():
    currents = np.geomspace(40e-6, 400e-6, 8)
    frequencies = 7e9 * (currents / 100e-6) ** 0.6
    coefficients = fit.fit_ring(currents, frequencies)
    assert coefficients[0] == pytest.approx(math.log(7e9), abs=1e-9)
    assert coefficients[1] == pytest.approx(0.6, abs=1e-9)
    assert fit.ring_frequency(coefficients, 200e-6) == pytest.approx(7e9 * 2 ** 0.6, rel=1e-9)


def test_ring_fit_order_of_points_does_not_matter():
    currents = np.geomspace(40e-6, 400e-6, 6)
    frequencies = 3e9 + 2e13 * currents
    forward = fit.fit_ring(currents, frequencies)
    backward = fit.fit_ring(currents[::-1], frequencies[::-1])
    assert np.allclose(forward, backward)


@pytest.mark.parametrize("currents, frequencies", [
    ([1e-4, 2e-4, 3e-4], [1e9, 2e9, 3e9]),
    ([1e-4, 2e-4, 3e-4, 4e-4, 5e-4], [5e9, 4e9, 3e9, 2e9, 1e9]),
    ([1e-4, 2e-4, 3e-4, 4e-4, -5e-4], [1e9, 2e9, 3e9, 4e9, 5e9]),
    ([1e-4, 2e-4, 3e-4, 4e-4], [1e9, 2e9, 3e9, 4e9, 5e9]),
])
def test_ring_fit_rejects_bad_points(currents, frequencies):
    with pytest.raises(FitError):
        fit.fit_ring(currents, frequencies)


# Filter curve

def test_filter_fit_recovers_the_levels():
    shares = np.linspace(0.1, 0.9, 7)
    levels = fit.filter_level(0.16, 0.01, 1.8, shares)
    high, low, ratio = fit.fit_levels(shares, levels)
    assert (high, low, ratio) == pytest.approx((0.16, 0.01, 1.8), rel=1e-6)


def test_filter_fit_is_not_a_straight_line():
    # With unequal rates the curve bends, and a straight line through its ends misses its middle
    shares = np.linspace(0.1, 0.9, 7)
    levels = fit.filter_level(0.2, 0.0, 3.0, shares)
    line = np.interp(0.5, [0.1, 0.9], [levels[0], levels[-1]])
    assert abs(fit.filter_level(0.2, 0.0, 3.0, 0.5) - line) > 0.01
    assert fit.filter_slope(0.2, 0.0, 3.0, 0.5) == pytest.approx(
        (fit.filter_level(0.2, 0.0, 3.0, 0.501) - fit.filter_level(0.2, 0.0, 3.0, 0.499)) / 0.002, rel=1e-4)


def test_share_for_level_inverts_the_curve():
    level = fit.filter_level(0.16, 0.01, 1.8, 0.37)
    assert fit.share_for_level(0.16, 0.01, 1.8, level) == pytest.approx(0.37, rel=1e-9)


@pytest.mark.parametrize("shares, levels", [
    ([0.3, 0.5, 0.7], [0.1, 0.08, 0.06]),
    ([0.49, 0.5, 0.51, 0.52], [0.1, 0.09, 0.08, 0.07]),
])
def test_filter_fit_rejects_too_few_or_narrow_points(shares, levels):
    with pytest.raises(FitError):
        fit.fit_levels(shares, levels)


# Settling and poles

def test_settle_finds_the_final_value_and_pole():
    tau, spacing = 8e-9, 4e-9
    averages = [0.07 + 0.03 * math.exp(-k * spacing / tau) for k in range(3)]
    final, ratio = fit.settle(*averages)
    assert final == pytest.approx(0.07, abs=1e-12)
    assert fit.pole_hz(ratio, spacing) == pytest.approx(1 / (2 * math.pi * tau), rel=1e-9)


@pytest.mark.parametrize("averages", [(0.1, 0.1, 0.1), (0.1, 0.09, 0.1), (0.1, 0.09, 0.07)])
def test_settle_rejects_what_is_not_one_pole(averages):
    with pytest.raises(FitError):
        fit.settle(*averages)


def test_rise_time_constant():
    time = np.linspace(0, 10e-6, 10001)
    level = np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / 1.6e-6), 0.0)
    assert fit.rise_time_constant(time, level, 1e-6) == pytest.approx(1.6e-6, rel=1e-3)
    with pytest.raises(FitError):
        fit.rise_time_constant(time, 0.5 * level, 1e-6)


# Fine share

def test_share_fit_recovers_centre_width_and_limits():
    differences = np.linspace(-0.12, 0.12, 121)
    shares = fit.share_curve(differences, 0.004, 0.025, 0.22, 0.83)
    centre, width, low, high, error = fit.fit_share(differences, shares)
    assert (centre, width) == pytest.approx((0.004, 0.025), rel=1e-3)
    assert (low, high) == pytest.approx((0.22, 0.83), abs=1e-3)
    assert error < 2e-3
    # Points in falling order give the same fit
    assert fit.fit_share(differences[::-1], shares[::-1])[:2] == pytest.approx((centre, width))


def test_share_slope_and_difference():
    slope = fit.share_slope(0.525, 0.025, 0.22, 0.83)
    assert slope == pytest.approx(0.61 / 0.05, rel=1e-6)
    difference = fit.share_difference(0.63, 0.004, 0.025, 0.22, 0.83)
    assert fit.share_curve(difference, 0.004, 0.025, 0.22, 0.83) == pytest.approx(0.63)


def test_share_fit_rejects_a_falling_share_or_a_flat_one():
    differences = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(FitError):
        fit.fit_share(differences, 0.5 - 0.5 * np.tanh(differences / 0.025))
    with pytest.raises(FitError):
        fit.fit_share(differences, np.where(differences > 0, 1.0, 0.0))
    with pytest.raises(FitError):
        fit.fit_share(differences[:3], np.array([0.2, 0.5, 0.8]))


# Temperature

def test_lagrange_goes_through_its_points():
    values = (0.8, 1.0, 1.3)
    for temperature, value in zip(fit.TEMPERATURES, values):
        assert fit.lagrange(values, temperature) == pytest.approx(value)
    # A bow between the ends is kept, not lost to a straight line
    assert fit.lagrange((1.0, 1.2, 1.0), 42.5) > 1.2


def test_corner_ratios_and_their_error():
    base = np.geomspace(50e-6, 170e-6, 4)
    rows = [0.9 * base, base, 1.2 * base]
    ratios, error = fit.corner_ratios(rows, 1)
    assert ratios == pytest.approx([0.9, 1.0, 1.2])
    assert error == pytest.approx(0.0, abs=1e-12)
    # Against the hot row, as at a hot corner
    ratios, _ = fit.corner_ratios(rows, 2)
    assert ratios == pytest.approx([0.75, 1 / 1.2, 1.0])
    rows[2] = rows[2].copy()
    rows[2][1] *= 1.05
    assert fit.corner_ratios(rows, 1)[1] > 0.03


def test_corner_ratios_reject_missing_or_negative_rows():
    with pytest.raises(FitError):
        fit.corner_ratios([np.ones(4), np.ones(4)], 1)
    with pytest.raises(FitError):
        fit.corner_ratios([np.ones(4), -np.ones(4), np.ones(4)], 1)


# Loop

def test_bandwidth_matches_the_plan():
    assert fit.bandwidth(0.126, 1.0) == pytest.approx(10.03e6, rel=1e-3)
    assert fit.bandwidth(0.126, 2.0) == pytest.approx(2 * fit.bandwidth(0.126, 1.0))


def test_filter_pole_follows_the_share():
    up = 2 * math.pi * 10e6
    assert fit.filter_pole(up, 2.0, 1.0) == pytest.approx(10e6)
    assert fit.filter_pole(up, 2.0, 0.0) == pytest.approx(20e6)
    assert fit.filter_pole(up, 2.0, 0.5) == pytest.approx(15e6)
    assert fit.filter_pole(up, 0.5, 0.0) == pytest.approx(5e6)


@pytest.mark.parametrize("up, ratio, share", [(0.0, 2.0, 0.5), (1e8, -1.0, 0.5), (1e8, 2.0, 1.2),
                                              (float("nan"), 2.0, 0.5)])
def test_filter_pole_rejects_bad_inputs(up, ratio, share):
    with pytest.raises(FitError):
        fit.filter_pole(up, ratio, share)


def test_phase_margin_known_answers():
    # One pole at the crossover takes 45 degrees, a far one nearly nothing
    assert fit.phase_margin(10e6, [10e6, 1e15]) == pytest.approx(45.0, abs=1e-6)
    # 90 - atan(10/17) - atan(10/120) in degrees
    assert fit.phase_margin(10e6, [17e6, 120e6]) == pytest.approx(54.7709, abs=1e-3)
    assert fit.phase_margin(10e6, [120e6, 17e6]) == pytest.approx(54.7709, abs=1e-3)
    # A lower second pole costs margin, and so does a wider loop
    assert fit.phase_margin(10e6, [17e6, 60e6]) < fit.phase_margin(10e6, [17e6, 120e6])
    assert fit.phase_margin(12e6, [17e6, 120e6]) < fit.phase_margin(10e6, [17e6, 120e6])


@pytest.mark.parametrize("bandwidth, poles", [(10e6, []), (10e6, [17e6, float("nan")]), (10e6, [17e6, -1e8]),
                                              (0.0, [17e6, 120e6]), (float("nan"), [17e6, 120e6])])
def test_phase_margin_rejects_missing_or_bad_inputs(bandwidth, poles):
    with pytest.raises(FitError):
        fit.phase_margin(bandwidth, poles)


def test_loop_margin_known_alpha_and_gain():
    # Ring frequency in proportion to its current: alpha at x = 0.5 is tail / (coarse + tail / 2)
    ring = [math.log(8e9), 1.0, 0.0, 0.0]
    detector = (0.3, 0.0, 1.0, 0.15)
    share_fit = (0.0, 0.05, 0.2, 0.8)
    up = 2 * math.pi * 17e6
    found = fit.loop_margin(detector, share_fit, ring, 100e-6, 20e-6, up, 120e6, 0.5)
    assert found["alpha"] == pytest.approx(20 / 110, rel=1e-5)
    # x = 0.5 at the centre, so vfilt = vrep, d = 0.5 and dv/dd = high - low with ratio 1
    assert found["share_d"] == pytest.approx(0.5)
    assert found["gain"] == pytest.approx(0.6 / 0.1 * 0.3)
    assert found["bandwidth"] == pytest.approx(fit.bandwidth(20 / 110, 1.8), rel=1e-5)
    assert found["filter_pole"] == pytest.approx(17e6)
    assert found["margin"] == pytest.approx(fit.phase_margin(found["bandwidth"], [17e6, 120e6]))


def test_loop_margin_rejects_a_share_outside_the_range():
    with pytest.raises(FitError):
        fit.loop_margin((0.3, 0.0, 1.0, 0.15), (0.0, 0.05, 0.4, 0.6), [math.log(8e9), 1.0, 0.0, 0.0],
                        100e-6, 20e-6, 1e8, 120e6, 0.63)


class PoleCorner(fit.Corner):
    """A corner whose decks answer from a script: a FitError for a missing operating point, or a log."""

    def __init__(self, folder, answers):
        header = folder / "header.spice"
        header.write_text(".temp -40\n")
        super().__init__(folder, header, folder / "netlist.spice", 0.735, -40.0)
        self.answers = list(answers)

    def run(self, name, text):
        self.runs.append((name, text))
        answer = self.answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return answer


def test_amplifier_pole_reads_the_printed_pole(tmp_path):
    corner = PoleCorner(tmp_path, ["pole = 1.184e+08\nanalysis done\n"])
    assert fit.measure_amplifier_pole(corner, 0.08, 31, 125.0, 0.41) == pytest.approx(118.4e6)
    name, text = corner.runs[0]
    assert name == "amplifier_pole_125"
    assert "xbias en 0 vbp" in text and ".temp 125" in (tmp_path / "header_125.spice").read_text()


def test_amplifier_pole_holds_vbp_after_a_failed_operating_point(tmp_path):
    corner = PoleCorner(tmp_path, [fit.OperatingPointError("no operating point"), "pole = 9.6e+07\nanalysis done\n"])
    assert fit.measure_amplifier_pole(corner, 0.08, 31, -40.0, 0.41) == pytest.approx(96e6)
    assert corner.fallbacks == ["amplifier_pole_-40"]
    assert corner.runs[1][0] == "amplifier_pole_-40_held"
    assert "vvbp vbp 0 0.410000000" in corner.runs[1][1]


def test_amplifier_pole_holds_the_level_of_the_current_decks(tmp_path):
    corner = PoleCorner(tmp_path, [fit.OperatingPointError("no operating point"), "pole = 1.13e+08\nanalysis done\n"])
    corner.bias_levels = {-40.0: 0.38, 25.0: 0.41}
    assert fit.measure_amplifier_pole(corner, 0.09, 31) == pytest.approx(113e6)
    assert "vvbp vbp 0 0.380000000" in corner.runs[1][1]


def test_amplifier_pole_without_a_held_level_fails(tmp_path):
    corner = PoleCorner(tmp_path, [fit.OperatingPointError("no operating point")])
    with pytest.raises(FitError):
        fit.measure_amplifier_pole(corner, 0.08, 31, -40.0)


@pytest.mark.parametrize("log", ["analysis done\n", "pole = -3e6\nanalysis done\n", "pole = nan\nanalysis done\n"])
def test_amplifier_pole_missing_or_bad_fails(tmp_path, log):
    corner = PoleCorner(tmp_path, [log])
    with pytest.raises(FitError):
        fit.measure_amplifier_pole(corner, 0.08, 31, -40.0)


def test_nearest_code():
    centres = np.geomspace(3.7e9, 12.2e9, 64)
    code = fit.nearest_code(centres, 8e9)
    assert abs(centres[code] - 8e9) <= abs(centres[code - 1] - 8e9)
    assert abs(centres[code] - 8e9) <= abs(centres[code + 1] - 8e9)


# ngspice output

def test_printed_values():
    log = "Circuit: x\ni(vcoarse0) = 1.234e-05\npole  =  1.5e+08\n"
    assert fit.printed(log, ["i(vcoarse0)", "pole"]) == {"i(vcoarse0)": 1.234e-05, "pole": 1.5e8}
    with pytest.raises(FitError):
        fit.printed(log, ["i(vtail0)"])


def test_read_sweep(tmp_path):
    path = tmp_path / "share.data"
    path.write_text(" v-sweep share0 share1\n 0.0 0.9 0.8\n 0.1 0.5 0.4\n 0.2 0.1 0.05\n")
    sweep, columns = fit.read_sweep(path, ["share1"])
    assert list(sweep) == [0.0, 0.1, 0.2]
    assert list(columns["share1"]) == [0.8, 0.4, 0.05]
    with pytest.raises(FitError):
        fit.read_sweep(path, ["share7"])
    with pytest.raises(FitError):
        fit.read_sweep(tmp_path / "missing.data", ["share0"])
    path.write_text(" v-sweep share0\n 0.0 oops\n 0.1 0.5\n")
    with pytest.raises(FitError):
        fit.read_sweep(path, ["share0"])


# Model run figures

def pwl_points(text):
    values = [float(word) for word in text.replace("+", " ").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_held_edge_rises_on_a_grid_then_holds_with_growing_steps():
    time, level = pwl_points(fit.held_edge(10e-9, 0.0, 0.7))
    assert time[0] == pytest.approx(10e-9) and level[0] == 0.0
    assert np.interp(10.5e-9, time, level) == pytest.approx(0.35, abs=1e-4)
    edge = time <= 10e-9 + fit.BIAS_EDGE + 1e-15
    assert np.diff(time[edge]) == pytest.approx(fit.BIAS_GRID, rel=1e-3)
    assert np.all(level[~edge] == pytest.approx(0.7))
    after = np.diff(time[~edge])
    assert np.all(after[1:] / after[:-1] == pytest.approx(fit.BIAS_GRID_GROWTH, rel=1e-2))
    assert 10e-9 + fit.BIAS_EDGE + 0.5 * fit.BIAS_GRID_SPAN < time[-1] <= 10e-9 + fit.BIAS_EDGE + fit.BIAS_GRID_SPAN
    assert np.all(np.diff(time) > 0)


def test_held_edge_falls():
    time, level = pwl_points(fit.held_edge(330e-9, 0.0, 0.7, rising=False))
    assert level[0] == pytest.approx(0.7) and level[-1] == 0.0
    assert np.all(np.diff(level) <= 0)


def test_code_of_reads_the_bits_msb_first():
    columns = {f"v(code{bit})": np.array([0.0, 0.7 * ((44 >> bit) & 1)]) for bit in range(6)}
    assert list(fit.code_of(columns, 0.7)) == [0, 44]


def test_lock_time_from_en_to_lock():
    time = np.arange(0, 5e-6, 1e-9)
    columns = {"v(en)": np.where(time > 40e-9, 0.7, 0.0), "v(lock)": np.where(time > 2.54e-6, 0.7, 0.0)}
    assert fit.lock_time(time, columns, 0.7) == pytest.approx(2.5e-6, abs=2e-9)
    columns["v(lock)"] = np.zeros_like(time)
    assert math.isnan(fit.lock_time(time, columns, 0.7))
    columns["v(en)"] = np.zeros_like(time)
    with pytest.raises(FitError):
        fit.lock_time(time, columns, 0.7)


def test_lock_time_ignores_lock_before_en():
    time = np.arange(0, 5e-6, 1e-9)
    columns = {"v(en)": np.where(time > 1e-6, 0.7, 0.0),
               "v(lock)": np.where((time < 0.5e-6) | (time > 3e-6), 0.7, 0.0)}
    assert fit.lock_time(time, columns, 0.7) == pytest.approx(2e-6, abs=2e-9)


def test_slips_count_cycles_beyond_half_a_period():
    time = np.arange(0, 20e-6, 1e-9)
    phase = np.full_like(time, 0.1)
    assert fit.slips(time, phase, 5e-6, 15e-6) == (0, pytest.approx(0.1))
    # One slip: the phase leaves the lock point by a whole cycle for 100 reference cycles
    slipped = np.where((time > 8e-6) & (time <= 8.4e-6), 1.1, 0.1)
    assert fit.slips(time, slipped, 5e-6, 15e-6)[0] == 100
    # A wander of 0.4 period either way is no slip
    wander = 0.1 + 0.4 * np.sin(2 * np.pi * time / 3e-6)
    wander[time < 5e-6] = 0.1
    assert fit.slips(time, wander, 5e-6, 15e-6)[0] == 0
    assert fit.slips(time, -slipped + 0.2, 5e-6, 15e-6)[0] == 100
    with pytest.raises(FitError):
        fit.slips(time, phase, 0.0, 15e-6)


def test_step_periods_in_both_directions():
    time = np.arange(0, 10e-6, 1e-9)
    code = np.where(time < 4e-6, 40, np.where(time < 7e-6, 41, 40))
    fout = np.where(code == 40, 8.0, 8.16)
    steps = fit.step_periods(time, code, fout, 1e-6, 9e-6)
    assert [(row[1], row[2]) for row in steps] == [(40, 41), (41, 40)]
    expected = (1 / 8.0 - 1 / 8.16) * 1e3
    assert steps[0][3] == pytest.approx(expected, rel=1e-6)
    assert steps[1][3] == pytest.approx(expected, rel=1e-6)
    assert fit.step_periods(time, code, fout, 1e-6, 3e-6) == []


def test_step_periods_ignore_bits_that_change_one_after_another():
    time = np.arange(0, 10e-6, 1e-9)
    code = np.where(time < 4e-6, 48, 47)
    code[4000] = 32
    fout = np.where(code == 48, 8.16, 8.0)
    steps = fit.step_periods(time, code, fout, 1e-6, 9e-6)
    assert [(row[1], row[2]) for row in steps] == [(48, 47)]
    assert steps[0][3] == pytest.approx((1 / 8.0 - 1 / 8.16) * 1e3, rel=1e-6)


def linear_ring_params(step_ratio=1.02, tail_share=0.1, frequency_at_100u=8e9):
    """A model whose ring frequency is proportional to its current, with geometric coarse currents."""
    params = {"coarse_m40": 1.0, "coarse_125": 1.0, "tail_m40": 1.0, "tail_125": 1.0,
              "ring_imin": 1e-6, "ring_imax": 1e-3}
    for label in ("m40", "25", "125"):
        params |= {f"ring_{label}_0": math.log(frequency_at_100u), f"ring_{label}_1": 1.0,
                   f"ring_{label}_2": 0.0, f"ring_{label}_3": 0.0}
    for code in range(fit.CODES):
        params[f"coarse_{code}"] = 50e-6 * step_ratio ** code
        params[f"tail_{code}"] = tail_share * params[f"coarse_{code}"]
    return params


def test_model_frequency_follows_the_current():
    params = linear_ring_params()
    assert fit.model_frequency(params, 0, 0.0, 25.0) == pytest.approx(4e9, rel=1e-9)
    assert fit.model_frequency(params, 0, 1.0, 25.0) == pytest.approx(4.4e9, rel=1e-9)
    params["coarse_125"] = 1.2
    assert fit.model_frequency(params, 0, 0.0, 125.0) == pytest.approx(4.8e9, rel=1e-9)
    assert fit.model_frequency(params, 0, 0.0, 25.0) == pytest.approx(4e9, rel=1e-9)


def test_window_edge_steps_known_answer():
    params = linear_ring_params(step_ratio=1.02)
    code = 20
    up = 1 / fit.model_frequency(params, code, 0.63, 25.0) - 1 / fit.model_frequency(params, code + 1, 0.63, 25.0)
    change, where = fit.window_edge_steps(params, [code], [25.0])
    # the down step at the lower edge ends on a slower code, so its change is the larger one
    down = 1 / fit.model_frequency(params, code - 1, 0.37, 25.0) - 1 / fit.model_frequency(params, code, 0.37, 25.0)
    assert down > up > 0
    assert change == pytest.approx(down, rel=1e-12) and where == (code, code - 1, 25.0)
    # about 2 % of a period of some 130 ps
    assert 2e-12 < change < 4e-12


def test_window_edge_steps_takes_the_larger_gap_in_either_order():
    params = linear_ring_params(step_ratio=1.02)
    params["coarse_31"] = params["coarse_30"] * 1.06
    for codes in ([30, 40], [40, 30]):
        change, where = fit.window_edge_steps(params, codes, [-40.0, 125.0])
        assert where[:2] == (30, 31)
    wide, _ = fit.window_edge_steps(params, [30], [25.0])
    narrow, _ = fit.window_edge_steps(linear_ring_params(step_ratio=1.02), [30], [25.0])
    assert wide > 2 * narrow


def test_window_edge_steps_needs_every_fit():
    params = linear_ring_params()
    del params["tail_12"]
    with pytest.raises(fit.FitError, match="tail_12"):
        fit.window_edge_steps(params, [12], [25.0])
    with pytest.raises(fit.FitError):
        fit.window_edge_steps(linear_ring_params(), [], [25.0])


def test_settle_within_a_tolerance_has_no_pole():
    assert fit.settle(0.0826117, 0.0826094, 0.0826069, settled_within=10e-6) == (0.0826069, None)
    with pytest.raises(FitError):
        fit.settle(0.0826117, 0.0826094, 0.0826069)
    with pytest.raises(FitError):
        fit.settle(0.0826117, 0.0825094, 0.0826069, settled_within=10e-6)
    final, ratio = fit.settle(0.10, 0.08, 0.07, settled_within=10e-6)
    assert final == pytest.approx(0.06) and ratio == pytest.approx(0.5)


# Stepped operating points of the cdac decks

def test_stepped_temperatures_reach_the_corner_in_short_steps():
    down = fit.stepped_temperatures(-40.0)
    assert down[0] == 25.0 and down[-1] == -40.0 and len(down) == 14
    assert np.all(np.diff(down) == pytest.approx(-5.0))
    up = fit.stepped_temperatures(125.0)
    assert up[0] == 25.0 and up[-1] == 125.0 and len(up) == 21
    assert fit.stepped_temperatures(25.0) == [25.0]
    odd = fit.stepped_temperatures(-38.0)
    assert odd[-1] == -38.0 and np.all(np.abs(np.diff(odd)) <= 5.0) and np.all(np.diff(odd) < 0)


def test_stepping_failed_takes_only_a_completed_source_stepping():
    assert not fit.stepping_failed("Note: Starting source stepping\nNote: Source stepping completed\n")
    assert fit.stepping_failed("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert fit.stepping_failed("Note: Starting source stepping\nNote: Transient op started\n"
                               "Note: Transient op finished successfully\n")
    assert fit.stepping_failed("Note: Source stepping completed\nNote: Transient op started\n")
    assert fit.stepping_failed("")


class ScriptedCorner(fit.Corner):
    """A corner whose decks are not run: each run writes the given log and sweep file."""

    def __init__(self, folder, log, sweep):
        super().__init__(folder, folder / "header.spice", folder / "cells.spice", 0.7, -40.0)
        self.header.write_text(".temp -40\n")
        self.log, self.sweep = log, sweep
        self.decks = []

    def run(self, name, text):
        self.runs.append((name, 0.0))
        self.decks.append(text)
        if self.sweep is not None:
            (self.folder / f"{name}.data").write_text(self.sweep)
        if "analysis done" not in self.log:
            raise FitError(f"ngspice failed on {name}")
        return self.log


SAVED = ["i(vcoarse)", "i(vtail)", "i(vfine)", "i(vwa)", "i(vwb)"]
STEPPED_LOG = "Note: Starting source stepping\nNote: Source stepping completed\nanalysis done\n"


def sweep_text(temperatures, last):
    rows = [" temp-sweep " + " ".join(SAVED)]
    for temperature in temperatures:
        values = last if temperature == temperatures[-1] else [1.0] * 5
        rows.append(f" {temperature:g} " + " ".join(f"{value:g}" for value in values))
    return "\n".join(rows) + "\n"


def test_stepped_currents_take_the_last_sweep_point(tmp_path):
    last = [1e-4, 2e-5, 8e-6, 1e-6, 1.1e-6]
    corner = ScriptedCorner(tmp_path, STEPPED_LOG, sweep_text(fit.stepped_temperatures(-40.0), last))
    values = fit.stepped_currents(corner, 5, -40.0, 0.08, 0.45, SAVED)
    assert [values[column] for column in SAVED] == last
    assert "header_25.spice" in corner.decks[-1] and "dc temp 25 -40 -5" in corner.decks[-1]


def test_stepped_currents_reject_a_sweep_that_stops_short(tmp_path):
    short = fit.stepped_temperatures(-40.0)[:-1]
    corner = ScriptedCorner(tmp_path, STEPPED_LOG, sweep_text(short, [1e-4] * 5))
    with pytest.raises(FitError):
        fit.stepped_currents(corner, 5, -40.0, 0.08, 0.45, SAVED)


def test_stepped_currents_give_nothing_where_stepping_failed(tmp_path):
    sweep = sweep_text(fit.stepped_temperatures(-40.0), [1e-4] * 5)
    gmin = ScriptedCorner(tmp_path, "Note: Dynamic gmin stepping completed\nanalysis done\n", sweep)
    assert fit.stepped_currents(gmin, 5, -40.0, 0.08, 0.45, SAVED) is None
    aborted = ScriptedCorner(tmp_path, "Note: Starting source stepping\n", sweep)
    assert fit.stepped_currents(aborted, 5, -40.0, 0.08, 0.45, SAVED) is None


def test_stepped_currents_above_the_sweep_start_need_no_sweep(tmp_path):
    log = STEPPED_LOG.replace("analysis done", "".join(
        f"{column} = {value:g}\n" for column, value in zip(SAVED, (1e-4, 2e-5, 8e-6, 1e-6, 1.1e-6)))
        + "analysis done")
    corner = ScriptedCorner(tmp_path, log, None)
    values = fit.stepped_currents(corner, 5, 125.0, 0.08, 0.45, SAVED)
    assert values["i(vtail)"] == 2e-5 and values["i(vwb)"] == 1.1e-6
    assert "header_125.spice" in corner.decks[-1] and "dc temp" not in corner.decks[-1]


def fake_ngspice(folder, monkeypatch, output):
    tool = folder / "bin"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text("#!/bin/sh\nprintf '%s' '" + output + "'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    return fit.Corner(folder, folder / "header.spice", folder / "cells.spice", 0.7, 25.0)


def test_run_takes_a_deck_that_ends_its_analysis(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, "Note: Dynamic gmin stepping completed\nanalysis done\n")
    assert "analysis done" in corner.run("deck", "* deck\n")
    assert [name for name, _ in corner.runs] == ["deck"]


def test_run_rejects_a_transient_operating_point(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, "Note: Transient op started\nNote: Transient op finished "
                          "successfully\nanalysis done\n")
    with pytest.raises(FitError):
        corner.run("deck", "* deck\n")


def test_run_rejects_an_aborted_analysis(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, "dc simulation(s) aborted\nanalysis done\n")
    with pytest.raises(FitError):
        corner.run("deck", "* deck\n")


def test_run_stops_ngspice_at_its_transient_operating_point(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, "")
    (tmp_path / "bin" / "ngspice").write_text(
        "#!/bin/sh\necho 'Note: Transient op started'\nsleep 20\necho 'analysis done'\n")
    started = time.monotonic()
    with pytest.raises(FitError, match="no operating point"):
        corner.run("deck", "* deck\n")
    assert time.monotonic() - started < 10
    log = (tmp_path / "deck.log").read_text()
    assert "Transient op started" in log and "analysis done" not in log
    assert [name for name, _ in corner.runs] == ["deck"]


def test_run_rejects_a_failed_exit_code(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, "")
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\necho 'analysis done'\nexit 1\n")
    with pytest.raises(FitError, match="ngspice failed"):
        corner.run("deck", "* deck\n")


def test_run_keeps_errors_in_the_log(tmp_path, monkeypatch):
    corner = fake_ngspice(tmp_path, monkeypatch, "")
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\necho 'Warning: singular' >&2\necho 'analysis done'\n")
    assert "Warning: singular" in corner.run("deck", "* deck\n")


class BiasCorner(fit.Corner):
    """A corner whose bias decks fail at the steps named in `failing` and otherwise write currents
    that rise with time constants of 50 ns (bias_fast) and 2 us."""

    def __init__(self, folder, failing):
        super().__init__(folder, folder / "header.spice", folder / "cells.spice", 0.7, 25.0)
        self.header.write_text(".temp 25\n")
        self.failing = failing
        self.decks = []

    def run(self, name, text):
        self.runs.append((name, 0.0))
        self.decks.append(text)
        step = float(re.search(r"^tran 1n \S+ 0 (\S+)$", text, re.M).group(1))
        if step in self.failing:
            raise self.failing[step](f"ngspice failed on {name}")
        time = np.linspace(0, fit.BIAS_STOP, 10001)
        after = np.clip(time - fit.BIAS_EN, 0, None)
        rows = ["time i(vcoarse_fast) i(vcoarse_slow)"]
        rows += [f"{t:.9e} {1e-4 * (1 - math.exp(-a / 50e-9)):.9e} {1e-4 * (1 - math.exp(-a / 2e-6)):.9e}"
                 for t, a in zip(time, after)]
        (self.folder / f"{name}.data").write_text("\n".join(rows) + "\n")
        return "analysis done\n"


def test_bias_settling_time_constants(tmp_path):
    corner = BiasCorner(tmp_path, {})
    result = fit.measure_bias(corner, 40)
    assert result["fast"] == pytest.approx(50e-9, rel=0.01)
    assert result["slow"] == pytest.approx(2e-6, rel=0.01)
    assert [name for name, _ in corner.runs] == ["bias_25"]
    assert "0 3.0e-09" in corner.decks[0]


def test_bias_settling_falls_back_to_the_shorter_step(tmp_path):
    corner = BiasCorner(tmp_path, {3e-9: FitError})
    result = fit.measure_bias(corner, 40)
    assert result["fast"] == pytest.approx(50e-9, rel=0.01)
    assert [name for name, _ in corner.runs] == ["bias_25", "bias_25_2ns"]
    assert corner.fallbacks == ["bias_25"]


def test_bias_settling_without_operating_point_is_not_retried(tmp_path):
    corner = BiasCorner(tmp_path, {3e-9: fit.OperatingPointError})
    with pytest.raises(fit.OperatingPointError):
        fit.measure_bias(corner, 40)
    assert len(corner.runs) == 1


def test_bias_settling_fails_when_every_step_fails(tmp_path):
    corner = BiasCorner(tmp_path, {3e-9: FitError, 2e-9: FitError})
    with pytest.raises(FitError):
        fit.measure_bias(corner, 40)
