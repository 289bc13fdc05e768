import math
from pathlib import Path

import numpy as np
import pytest

from lecuro import measure
from lecuro.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 0.7


def uneven_grid(stop, step, seed=1):
    # Steps between 0.5 and 1.5 times the nominal one, like ngspice output
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


def clock(time, period, duty, delay=0.0, ramp=20e-12, high=VDD):
    """A trapezoid clock whose mid-level crossings are at delay + k*period (rising)
    and a share `duty` of a period later (falling)."""
    cycles = int(math.ceil((time[-1] - delay) / period)) + 2
    corners = []
    levels = []
    for k in range(-1, cycles):
        rise = delay + k * period
        fall = rise + duty * period
        corners += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        levels += [0.0, high, high, 0.0]
    return np.interp(time, corners, levels)


def write(path, text):
    path.write_text(text)
    return path


# Reader

def test_reads_ngspice_file():
    time, columns = measure.read_wrdata(CASES / "supply_700ohm.txt")
    assert list(columns) == ["v(vdd)", "i(vdd)"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(100e-12)
    assert np.all(columns["v(vdd)"] == 0.7)
    assert np.allclose(columns["i(vdd)"], -1e-3)


def test_reader_names_and_aliases(tmp_path):
    path = write(tmp_path / "a.txt", " time v(ref) i(vdd) fb\n 0 0 -1 2\n 1e-12 0.7 -2 3\n")
    time, columns = measure.read_wrdata(path, ["ref", "vdd#branch", "V(FB)"])
    assert list(columns) == ["ref", "vdd#branch", "V(FB)"]
    assert list(columns["ref"]) == [0.0, 0.7]
    assert list(columns["vdd#branch"]) == [-1.0, -2.0]
    assert list(columns["V(FB)"]) == [2.0, 3.0]


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" v(a) v(b)\n 0 1\n", "should start with 'time'"),
    (" time v(a)\n", "no data rows"),
    (" time v(a)\n 0 1\n 1e-12\n", "line 3 has 1 values, the header has 2"),
    (" time v(a)\n 0 1\n 1e-12 0.5 0.2\n", "line 3 has 3 values"),
    (" time v(a)\n 0 1\n 1e-12 abc\n", "line 3 has a non-numeric value"),
    (" time v(a)\n 0 1\n 1e-12 nan\n", "line 3 has a value that is not finite"),
    (" time v(a)\n 0 1\n 2e-12 1\n 1e-12 1\n", "time does not increase at line 4"),
    (" time v(a)\n 0 1\n 1e-12 1\n 1e-12 1\n", "time does not increase at line 4"),
])
def test_reader_rejects_garbled_file(tmp_path, text, words):
    path = write(tmp_path / "garbled.txt", text)
    with pytest.raises(MeasureError, match="garbled.txt") as error:
        measure.read_wrdata(path)
    assert words in str(error.value)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="nothere.txt: no such waveform file"):
        measure.read_wrdata(tmp_path / "nothere.txt")


def test_reader_rejects_absent_name(tmp_path):
    path = write(tmp_path / "b.txt", " time v(a)\n 0 1\n 1e-12 1\n")
    with pytest.raises(MeasureError, match=r"b.txt: no column 'v\(fb\)', the file has v\(a\)"):
        measure.read_wrdata(path, ["v(a)", "v(fb)"])


# Edges

def test_edges_rising_and_falling():
    time = uneven_grid(10e-9, 1e-12)
    signal = clock(time, 1e-9, 0.4, delay=0.1e-9)

    rising = measure.edge_times(time, signal, VDD / 2)
    falling = measure.edge_times(time, signal, VDD / 2, rising=False)

    assert rising == pytest.approx(0.1e-9 + 1e-9 * np.arange(10), abs=1e-15)
    assert falling == pytest.approx(0.5e-9 + 1e-9 * np.arange(10), abs=1e-15)


def test_edges_window_and_default_threshold():
    time = uneven_grid(10e-9, 1e-12)
    signal = clock(time, 1e-9, 0.4, delay=0.1e-9)
    edges = measure.edge_times(time, signal, start=2.05e-9, stop=5.1e-9)
    assert edges == pytest.approx([2.1e-9, 3.1e-9, 4.1e-9, 5.1e-9], abs=1e-15)


def test_edges_off_threshold_and_inverted_signal():
    time = uneven_grid(4e-9, 1e-12)
    signal = VDD - clock(time, 1e-9, 0.25, delay=0.2e-9)

    # A quarter-height threshold is a quarter of the way up the rising ramp
    # and three quarters of the way down the falling one
    rising = measure.edge_times(time, signal, VDD / 4)
    falling = measure.edge_times(time, signal, VDD / 4, rising=False)
    assert rising[0] == pytest.approx(0.44e-9 + 5e-12, abs=1e-15)
    assert falling[0] == pytest.approx(0.19e-9 + 15e-12, abs=1e-15)


@pytest.mark.parametrize("threshold", [0.9, -0.1, 0.7, 0.0])
def test_edges_reject_threshold_outside_range(threshold):
    time = uneven_grid(2e-9, 1e-12)
    signal = clock(time, 1e-9, 0.5)
    with pytest.raises(MeasureError, match="is not inside the signal range 0 to 0.7"):
        measure.edge_times(time, signal, threshold)


def test_edges_reject_flat_signal():
    time = uneven_grid(2e-9, 1e-12)
    with pytest.raises(MeasureError, match="signal is flat at 0.7"):
        measure.edge_times(time, np.full(time.size, VDD))


def test_edges_reject_window_outside_waveform():
    time = uneven_grid(2e-9, 1e-12)
    signal = clock(time, 1e-9, 0.5)
    with pytest.raises(MeasureError, match="outside the waveform"):
        measure.edge_times(time, signal, 0.35, start=1e-9, stop=3e-9)
    with pytest.raises(MeasureError, match="is not after start"):
        measure.edge_times(time, signal, 0.35, start=1e-9, stop=0.5e-9)


# Counts and delays

def test_counts_per_cycle():
    reference = 4e-9 * np.arange(6) + 1e-12
    output = 125e-12 * np.arange(6 * 32)
    assert list(measure.counts_per_cycle(reference, output)) == [32] * 5

    slipped = np.delete(output, 70)
    assert list(measure.counts_per_cycle(reference, slipped)) == [32, 32, 31, 32, 32]


def test_counts_edge_on_reference_edge_counts_once():
    reference = np.array([0.0, 1.0, 2.0])
    output = np.array([0.0, 0.5, 1.0, 1.5])
    assert list(measure.counts_per_cycle(reference, output)) == [2, 2]
    assert list(measure.counts_per_cycle(reference[:1], output)) == []


def test_count_offset_moves_windows_off_output_edges():
    # Output edges straddle the reference edges by +-0.2 ps, as in a settled loop
    reference = 4e-9 * np.arange(12)
    output = np.concatenate([reference[k] + 125e-12 * np.arange(32) + (0.2e-12 if k % 2 else -0.2e-12)
                             for k in range(12)])
    output.sort()
    plain = measure.counts_per_cycle(reference, output)
    assert 31 in plain and 33 in plain

    offset = measure.count_offset(reference, output)
    assert abs(offset - 62.5e-12) < 1e-12
    assert list(measure.counts_per_cycle(reference, output, offset)) == [32] * 11


def test_count_offset_keeps_a_wrong_ratio():
    reference = 4e-9 * np.arange(8)
    output = 4e-9 / 33 * np.arange(7 * 33) + 10e-12
    offset = measure.count_offset(reference, output)
    assert list(measure.counts_per_cycle(reference, output, offset)[:6]) == [33] * 6


def test_count_offset_with_edges_just_before_reference():
    # Output edges 1 ps early: the shift must land half a period after them, not before
    reference = 1e-9 + 4e-9 * np.arange(6)
    output = 125e-12 * np.arange(6 * 32 + 8) + 1e-9 - 1e-12
    offset = measure.count_offset(reference, output)
    assert abs(offset - (62.5e-12 - 1e-12)) < 0.5e-12


def test_count_offset_rejects_missing_edges():
    with pytest.raises(MeasureError, match="two reference edges"):
        measure.count_offset(np.array([0.0]), np.arange(10.0))
    with pytest.raises(MeasureError, match="between the first and last"):
        measure.count_offset(np.array([0.0, 1.0]), np.array([5.0, 6.0]))


def test_mean_value_weights_uneven_steps():
    # 1 V for the first 1 ns in one coarse step, 3 V for the next 3 ns in many fine steps
    time = np.concatenate(([0.0, 0.999e-9], np.linspace(1.001e-9, 4e-9, 300)))
    signal = np.where(time < 1e-9, 1.0, 3.0)
    assert measure.mean_value(time, signal) == pytest.approx(2.5, rel=2e-3)
    assert measure.mean_value(time, -signal, 2e-9, 4e-9) == pytest.approx(-3.0, rel=1e-9)


def test_mean_value_rejects_bad_windows():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="outside the waveform"):
        measure.mean_value(time, np.ones(11), 0.5e-9, 2e-9)
    with pytest.raises(MeasureError, match="shape"):
        measure.mean_value(time, np.ones(10))


def test_delay_feedback_lagging():
    reference = 1e-9 + 4e-9 * np.arange(8)
    feedback = reference + 0.3e-9
    delays, phases = measure.feedback_delays(reference, feedback)
    assert delays == pytest.approx([0.3e-9] * 8, abs=1e-15)
    assert phases == pytest.approx([0.075] * 8)


def test_delay_feedback_leading():
    reference = 1e-9 + 4e-9 * np.arange(8)
    feedback = reference - 0.3e-9
    delays, phases = measure.feedback_delays(reference, feedback)

    # The last reference edge has no feedback edge after it
    assert delays == pytest.approx([3.7e-9] * 7, abs=1e-15)
    assert phases == pytest.approx([0.925] * 7)


def test_delay_given_period():
    delays, phases = measure.feedback_delays([0.0], [1e-9], period=4e-9)
    assert list(delays) == [1e-9]
    assert list(phases) == [0.25]
    with pytest.raises(MeasureError, match="at least two reference edges"):
        measure.feedback_delays([0.0], [1e-9])


# Lock

def test_lock_settled():
    counts = [30, 33] + [32] * 10
    delays = 1e-9 + 1e-12 * np.array([50, 20] + [0.5, -0.5] * 5 + [0.5])
    result = measure.lock_decision(counts, delays, 32)
    assert result.locked == 1
    assert result.delay == pytest.approx(1e-9 + 0.5e-12 / 11, abs=1e-18)
    assert result.worst_step == pytest.approx(1e-12)
    assert result.reason == ""


def test_lock_wrong_count_in_window():
    counts = [32] * 9 + [31] + [32] * 1
    result = measure.lock_decision(counts, np.full(12, 1e-9), 32)
    assert result.locked == 0
    assert "1 of the last 10 cycles" in result.reason


def test_lock_count_of_half_rate():
    result = measure.lock_decision([16] * 12, np.full(13, 1e-9), 32)
    assert result.locked == 0


def test_lock_drifting_delay():
    delays = 1e-9 + 3e-12 * np.arange(12)
    result = measure.lock_decision([32] * 11, delays, 32)
    assert result.locked == 0
    assert result.worst_step == pytest.approx(3e-12)

    drift = measure.lock_decision([32] * 11, 1e-9 + 1.5e-12 * np.arange(12), 32)
    assert drift.locked == 1
    assert drift.worst_step == pytest.approx(1.5e-12)


def test_lock_worst_step_either_direction():
    steady = np.full(11, 1e-9)
    for sign in (1, -1):
        delays = steady.copy()
        delays[5] += sign * 2.5e-12
        result = measure.lock_decision([32] * 10, delays, 32)
        assert result.locked == 0
        assert result.worst_step == pytest.approx(2.5e-12)


def test_lock_too_few_cycles():
    result = measure.lock_decision([32] * 9, np.full(10, 1e-9), 32)
    assert result.locked == 0
    assert "only 9 reference cycles" in result.reason

    empty = measure.lock_decision([], [], 32)
    assert empty.locked == 0
    assert math.isnan(empty.delay) and math.isnan(empty.worst_step)


# Duty cycle and period

def test_duty_forty_percent():
    time = uneven_grid(10e-9, 1e-12)
    signal = clock(time, 125e-12 * 4, 0.4, delay=30e-12, ramp=10e-12)
    rising = measure.edge_times(time, signal, VDD / 2)
    falling = measure.edge_times(time, signal, VDD / 2, rising=False)

    duty = measure.duty_cycle(rising, falling)
    assert duty.cycles_pct == pytest.approx([40.0] * (rising.size - 1), abs=1e-6)
    assert duty.mean_pct == pytest.approx(40.0, abs=1e-6)
    assert duty.error_max_pct == pytest.approx(10.0, abs=1e-6)


def test_duty_worst_cycle_both_orders():
    rising = np.arange(4.0)
    for highs, mean, worst in [([0.49, 0.52, 0.5], 50.333333, 2.0), ([0.52, 0.49, 0.5], 50.333333, 2.0),
                               ([0.485, 0.51, 0.5], 49.833333, 1.5), ([0.51, 0.485, 0.5], 49.833333, 1.5)]:
        duty = measure.duty_cycle(rising, rising[:-1] + highs)
        assert duty.cycles_pct == pytest.approx(np.array(highs) * 100)
        assert duty.mean_pct == pytest.approx(mean, abs=1e-5)
        assert duty.error_max_pct == pytest.approx(worst)


def test_duty_missing_falling_edge():
    with pytest.raises(MeasureError, match="no falling edge in the cycle from 1 to 2 s"):
        measure.duty_cycle([0.0, 1.0, 2.0], [0.5])
    with pytest.raises(MeasureError, match="at least two rising edges"):
        measure.duty_cycle([0.0], [0.5])


def test_period_stats():
    time = uneven_grid(5e-9, 0.5e-12)
    signal = clock(time, 125e-12, 0.5, delay=10e-12, ramp=8e-12)
    edges = measure.edge_times(time, signal, VDD / 2)

    period = measure.period_stats(edges, start=1e-9, stop=4e-9)
    assert period.mean == pytest.approx(125e-12, rel=1e-9)
    assert period.frequency == pytest.approx(8e9, rel=1e-9)
    assert period.cycles == 23

    with pytest.raises(MeasureError, match="1 edges in the window"):
        measure.period_stats(edges, start=1e-9, stop=1.1e-9)


# Spur

F_REF = 250e6


def ripple(time, amplitude_250, amplitude_500):
    return (0.35 + amplitude_250 * np.sin(2 * np.pi * F_REF * time + 0.4)
            + amplitude_500 * np.cos(2 * np.pi * 2 * F_REF * time - 1.1)
            + 0.3e-3 * np.sin(2 * np.pi * 8e9 * time))


def test_tone_amplitude_picks_each_tone():
    time = uneven_grid(45e-9, 2e-12)
    control = ripple(time, 2e-3, 1e-3)
    assert measure.tone_amplitude(time, control, 250e6, F_REF, 1.3e-9, 43.7e-9) == pytest.approx(2e-3, rel=1e-4)
    assert measure.tone_amplitude(time, control, 500e6, F_REF, 1.3e-9, 43.7e-9) == pytest.approx(1e-3, rel=1e-4)


def test_spur_levels():
    time = uneven_grid(45e-9, 2e-12)
    control = ripple(time, 2e-3, 1e-3)
    gain = 1e9

    # 1 GHz/V and 1 mV at 500 MHz is a deviation of 1 MHz, so each sideband is 1e-3 (-60 dBc)
    spur_500 = measure.spur_dbc(time, control, F_REF, 500e6, gain, 1.3e-9, 43.7e-9)
    assert spur_500 == pytest.approx(-60.0, abs=0.01)

    spur_250 = measure.spur_dbc(time, control, F_REF, 250e6, gain, 1.3e-9, 43.7e-9)
    assert spur_250 == pytest.approx(20 * math.log10(2e6 / 5e8), abs=0.01)

    whole = measure.spur_dbc(time, control, F_REF, 500e6, 4 * gain)
    assert whole == pytest.approx(-60.0 + 20 * math.log10(4), abs=0.01)


def test_detrend_takes_out_a_drift_and_keeps_the_tone():
    time = uneven_grid(45e-9, 2e-12)
    # A decaying correction of 1.3 mV under the 0.3 mV tone, as in a run started off lock
    control = ripple(time, 0.3e-3, 0.0) + 1.3e-3 * np.exp(-time / 16e-9)
    plain = measure.tone_amplitude(time, control, 250e6, F_REF, 1.3e-9, 41.3e-9)
    level = measure.tone_amplitude(time, control, 250e6, F_REF, 1.3e-9, 41.3e-9, detrend=True)
    assert level == pytest.approx(0.3e-3, rel=0.02)
    assert abs(plain / 0.3e-3 - 1) > 0.05
    spur = measure.spur_dbc(time, control, F_REF, 250e6, 1e9, 1.3e-9, 41.3e-9, detrend=True)
    assert spur == pytest.approx(20 * math.log10(0.3e6 / 5e8), abs=0.2)


def test_spur_rejects_short_window_and_bad_gain():
    time = uneven_grid(20e-9, 2e-12)
    control = ripple(time, 2e-3, 1e-3)
    with pytest.raises(MeasureError, match="holds 0 whole reference periods"):
        measure.spur_dbc(time, control, F_REF, 500e6, 1e9, 1e-9, 4.5e-9)
    with pytest.raises(MeasureError, match="less than one period of 125 MHz"):
        measure.spur_dbc(time, control, F_REF, 125e6, 1e9, 1e-9, 8.5e-9)
    for gain in (0.0, -1e9):
        with pytest.raises(MeasureError, match="gain .* is not positive"):
            measure.spur_dbc(time, control, F_REF, 500e6, gain)


# Power

def test_power_sign_from_ngspice_file():
    time, columns = measure.read_wrdata(CASES / "supply_700ohm.txt")
    power = measure.supply_power_mw(time, columns["i(vdd)"], columns["v(vdd)"])
    assert power == pytest.approx(0.7, rel=1e-9)


def test_power_sign_convention():
    time = np.linspace(0, 1e-9, 11)
    delivering = measure.supply_power_mw(time, np.full(11, -2e-3), VDD)
    absorbing = measure.supply_power_mw(time, np.full(11, 2e-3), VDD)
    assert delivering == pytest.approx(1.4)
    assert absorbing == pytest.approx(-1.4)


def test_power_weighted_by_time():
    # Dense samples at 1 mA, then sparse ones at 3 mA. A plain sample mean would read about 1 mA.
    time = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.001e-9, 2e-9, 10)))
    current = np.where(time <= 1e-9, -1e-3, -3e-3)

    assert measure.supply_power_mw(time, current, VDD) == pytest.approx(VDD * 1.9995, rel=1e-9)
    windowed = measure.supply_power_mw(time, current, VDD, 0.5e-9, 1.5e-9)
    assert windowed == pytest.approx(VDD * 1.999, rel=1e-9)


# Worst case

def test_worst_distance_from_quadrature_both_orders():
    quadrature = 1e-9
    phases = [0.95e-9, 1.2e-9, 0.7e-9]
    assert measure.worst_distance(phases, quadrature) == pytest.approx((0.3e-9, 2))
    assert measure.worst_distance(phases[::-1], quadrature) == pytest.approx((0.3e-9, 0))


def test_worst_value_both_orders():
    spurs = [-41.0, -28.5, -35.0]
    assert measure.worst_value(spurs) == (-28.5, 1)
    assert measure.worst_value(spurs[::-1]) == (-28.5, 1)
    assert measure.worst_value([3.0, 1.0, 2.0], larger_is_worse=False) == (1.0, 1)
    assert measure.worst_value([1.0, 3.0, 2.0], larger_is_worse=False) == (1.0, 0)
    assert measure.worst_value([2.0, 3.0, 1.0], larger_is_worse=False) == (1.0, 2)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError, match="no values"):
        measure.worst_value([])
    with pytest.raises(MeasureError, match="value 1 is NaN"):
        measure.worst_distance([1.0, math.nan], 0.0)


# Band search

def geometric_centres(codes, bottom=4.2e9, step=1.019):
    return [bottom * step ** code for code in codes]


def test_geometric_code_interpolates_log_frequency():
    # 4.2 GHz times 1.019 per code reaches 8 GHz at code 34.2
    codes = [16, 48]
    assert measure.geometric_code(codes, geometric_centres(codes), 8e9) == 34
    assert measure.geometric_code(codes, geometric_centres(codes), 8.2e9) == 36

    # Interpolating frequency rather than its log would land at code 25 here
    assert measure.geometric_code([0, 63], geometric_centres([0, 63]), 8e9) == 34


def test_geometric_code_both_orders_and_extrapolation():
    codes = [48, 16, 32]
    centres = geometric_centres(codes)
    assert measure.geometric_code(codes, centres, 8e9) == 34
    assert measure.geometric_code(codes[::-1], centres[::-1], 8e9) == 34

    # A bend at code 32: below it the steps are 1.5 %, above 2.5 %, so each side uses its own segment
    bent = {16: 5e9, 32: 5e9 * 1.015 ** 16, 48: 5e9 * 1.015 ** 16 * 1.025 ** 16}
    low = 5e9 * 1.015 ** 10
    high = bent[32] * 1.025 ** 5
    assert measure.geometric_code(list(bent), list(bent.values()), low) == 26
    assert measure.geometric_code(list(bent)[::-1], list(bent.values())[::-1], high) == 37

    # Beyond the measured codes, the end segment is extended, and the result stays within the range
    assert measure.geometric_code([16, 32], geometric_centres([16, 32]), 8e9) == 34
    assert measure.geometric_code([16, 48], geometric_centres([16, 48]), 20e9) == 63
    assert measure.geometric_code([16, 48], geometric_centres([16, 48]), 1e9) == 0


@pytest.mark.parametrize("codes, centres, words", [
    ([16], [6e9], "an interpolation needs two"),
    ([16, 48], [6e9], "2 codes but 1 frequencies"),
    ([16, 48], [6e9, math.nan], "not finite"),
    ([16, 48], [6e9, 0.0], "must be positive"),
    ([16, 16], [6e9, 7e9], "code 16 is measured twice"),
    ([16, 48], [9e9, 7e9], "does not rise from code 16 to code 48"),
    ([48, 16], [7e9, 9e9], "does not rise from code 16 to code 48"),
])
def test_geometric_code_rejects_bad_input(codes, centres, words):
    with pytest.raises(MeasureError, match=words):
        measure.geometric_code(codes, centres, 8e9)


def test_nearest_band_both_orders():
    # 7.9 GHz is 0.1 GHz off and 8.15 GHz is 0.15 GHz off, then the other way round
    for centres, chosen, missing in [({33: 7.9e9, 34: 8.15e9}, 33, [32]), ({33: 7.85e9, 34: 8.1e9}, 34, [35])]:
        for order in (list(centres), list(centres)[::-1]):
            assert measure.nearest_band({key: centres[key] for key in order}, 8e9) == (chosen, missing)


def test_nearest_band_neighbours():
    centres = {32: 7.75e9, 33: 7.9e9, 34: 8.05e9}
    assert measure.nearest_band(centres, 8e9) == (34, [35])
    assert measure.nearest_band(centres | {35: 8.2e9}, 8e9) == (34, [])
    assert measure.nearest_band({63: 7.9e9}, 8e9) == (63, [62])
    assert measure.nearest_band({0: 8.3e9, 1: 8.4e9}, 8e9) == (0, [])


def test_nearest_band_rejects_bad_input():
    with pytest.raises(MeasureError, match="no band centres"):
        measure.nearest_band({}, 8e9)
    with pytest.raises(MeasureError, match="at code 34 is not a positive number"):
        measure.nearest_band({33: 7.9e9, 34: math.nan}, 8e9)
    with pytest.raises(MeasureError, match="at code 33 is not a positive number"):
        measure.nearest_band({33: -7.9e9}, 8e9)


# Slow levels under ripple

def settling(time, start, level=0.08, tau=80e-9, period=4e-9, phase=0.3):
    # First-order settling plus a large ripple at the period; whole-period means see the settling alone
    return level + (start - level) * np.exp(-time / tau) + 2e-3 * np.sin(2 * np.pi * time / period + phase)


def test_drift_of_settling_node():
    time = uneven_grid(12e-9, 2e-12)
    windows = [(2.1e-9, 6.1e-9), (4.1e-9, 8.1e-9), (6.1e-9, 10.1e-9)]
    for start in (0.05, 0.11):
        result = measure.drift(time, settling(time, start), windows)
        at_centre = 0.08 + (start - 0.08) * math.exp(-6.1e-9 / 80e-9)
        assert result.level == pytest.approx(at_centre, abs=2e-5)
        assert result.rate == pytest.approx((0.08 - at_centre) / 80e-9, rel=0.02)

    steady = measure.drift(time, settling(time, 0.08), windows[::-1])
    assert steady.level == pytest.approx(0.08, abs=1e-6)
    assert abs(steady.rate) < 1.0


def test_drift_rejects_bad_windows():
    time = uneven_grid(12e-9, 2e-12)
    signal = settling(time, 0.05)
    with pytest.raises(MeasureError, match="1 windows, a slope needs two"):
        measure.drift(time, signal, [(2e-9, 6e-9)])
    with pytest.raises(MeasureError, match="same centre"):
        measure.drift(time, signal, [(2e-9, 6e-9), (3e-9, 5e-9)])
    with pytest.raises(MeasureError, match="outside the waveform"):
        measure.drift(time, signal, [(2e-9, 6e-9), (10e-9, 14e-9)])


def test_settling_level_from_runs_both_sides():
    # Rate proportional to the distance from 81.6 mV with an 80 ns time constant
    level, tau = 81.6e-3, 80e-9
    starts = np.array([70e-3, 98e-3, 81e-3])
    rates = (level - starts) / tau
    assert measure.settling_level(starts, rates) == pytest.approx((level, tau), rel=1e-9)
    assert measure.settling_level(starts[::-1], rates[::-1]) == pytest.approx((level, tau), rel=1e-9)
    assert measure.settling_level(starts[:2], rates[:2]) == pytest.approx((level, tau), rel=1e-9)

    # Two runs below the level extrapolate to it as well
    assert measure.settling_level([50e-3, 60e-3], (level - np.array([50e-3, 60e-3])) / tau)[0] == pytest.approx(level)


def test_settling_level_rejects_bad_input():
    with pytest.raises(MeasureError, match="1 runs"):
        measure.settling_level([0.08], [1.0])
    with pytest.raises(MeasureError, match="2 levels but 1 rates"):
        measure.settling_level([0.07, 0.09], [1.0])
    with pytest.raises(MeasureError, match="same level"):
        measure.settling_level([0.08, 0.08], [1e5, -1e5])
    with pytest.raises(MeasureError, match="does not settle"):
        measure.settling_level([0.07, 0.09], [-1e5, 1e5])
    with pytest.raises(MeasureError, match="not finite"):
        measure.settling_level([0.07, 0.09], [1e5, math.nan])


# Window flags

def flag_waveform(states, period=4e-9, delay=50e-12):
    """A flag that takes states[k] 50 ps after reference edge k (at k times the period)."""
    time = uneven_grid(len(states) * period, 2e-12)
    corners, levels = [0.0], [VDD * states[0]]
    for k, state in enumerate(states[1:], 1):
        corners += [k * period + delay - 10e-12, k * period + delay + 10e-12]
        levels += [VDD * states[k - 1], VDD * state]
    return time, np.interp(time, corners, levels)


def test_longest_flag_run_at_reference_edges():
    states = [0, 1, 1, 1, 0, 1, 1, 1, 1, 1, 0, 0, 1]
    time, flag = flag_waveform(states)

    # At reference edge k the flag still shows the decision of edge k - 1
    edges = 4e-9 * np.arange(1, len(states))
    levels = measure.logic_levels(time, flag, edges, VDD)
    assert list(levels) == [bool(state) for state in states[:-1]]
    assert measure.longest_run(levels) == measure.Run(5, 5)

    # Just after the edges the new decisions show, one cycle earlier
    assert list(measure.logic_levels(time, flag, edges + 100e-12, VDD)) == [bool(state) for state in states[1:]]


def test_longest_run_both_orders():
    assert measure.longest_run(np.array([True, True, False, True, True, True, False])) == measure.Run(3, 3)
    assert measure.longest_run(np.array([False, True, True, True, False, True, True])) == measure.Run(3, 1)
    assert measure.longest_run(np.array([True] * 8)) == measure.Run(8, 0)
    assert measure.longest_run(np.array([False, True, True, False, True, True])) == measure.Run(2, 1)
    assert measure.longest_run(np.zeros(5, dtype=bool)) == measure.Run(0, -1)


def test_flag_samples_reject_bad_input():
    time, flag = flag_waveform([0, 1, 0, 1])
    with pytest.raises(MeasureError, match="neither low nor high"):
        measure.logic_levels(time, flag, [4.05e-9], VDD)
    with pytest.raises(MeasureError, match="outside the waveform"):
        measure.logic_levels(time, flag, [4e-9, 20e-9], VDD)
    with pytest.raises(MeasureError, match="no sample times"):
        measure.logic_levels(time, flag, [], VDD)
    with pytest.raises(MeasureError, match="no samples"):
        measure.longest_run(np.array([], dtype=bool))
    with pytest.raises(MeasureError, match="must be booleans"):
        measure.longest_run(np.array([0.0, 0.7, 0.7]))


# Settling

def decay(tau, error, final, cycles=40, period=4e-9, start=0.0):
    times = start + period * np.arange(cycles)
    return times, final + error * np.exp(-(times - start) / tau)


def test_settling_time_of_an_exponential():
    # To 10 % of a first-order step takes tau ln 10, whichever way the step goes
    for error in (222e-12, -222e-12):
        times, delays = decay(16e-9, error, 1.0e-9)
        settling = measure.settling_time(times, delays, 0.0, 22.2e-12)
        assert settling.settled == 1
        assert settling.time == pytest.approx(16e-9 * math.log(10), rel=0.03)
        assert settling.final == pytest.approx(1.0e-9, abs=1e-13)


def test_settling_time_scales_with_the_time_constant_and_skips_samples_before_start():
    times, delays = decay(32e-9, 100e-12, 0.8e-9, cycles=60, start=24e-9)
    early = np.concatenate((np.arange(0, 24e-9, 4e-9), times))
    values = np.concatenate((np.full(6, 0.8e-9 + 100e-12), delays))
    slow = measure.settling_time(early, values, 24e-9, 10e-12)
    fast = measure.settling_time(*decay(16e-9, 100e-12, 0.8e-9, cycles=60), 0.0, 10e-12)
    assert slow.time == pytest.approx(32e-9 * math.log(10), rel=0.03)
    assert slow.time / fast.time == pytest.approx(2.0, rel=0.05)


def test_settling_time_fails_when_it_does_not_settle():
    times, delays = decay(400e-9, 222e-12, 1.0e-9, cycles=30)
    delays[-1] += 1e-9
    settling = measure.settling_time(times, delays, 0.0, 22.2e-12)
    assert settling.settled == 0 and math.isnan(settling.time)
    times, delays = decay(16e-9, 222e-12, 1.0e-9, cycles=12)
    short = measure.settling_time(times, delays, 0.0, 22.2e-12)
    assert short.settled == 0 and "samples inside" in short.reason


def test_settling_time_rejects_bad_input():
    times, delays = decay(16e-9, 222e-12, 1.0e-9)
    with pytest.raises(MeasureError, match="not positive"):
        measure.settling_time(times, delays, 0.0, 0.0)
    with pytest.raises(MeasureError, match="times but"):
        measure.settling_time(times[:-1], delays, 0.0, 1e-12)
    garbled = delays.copy()
    garbled[3] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.settling_time(times, garbled, 0.0, 1e-12)
    with pytest.raises(MeasureError, match="samples after the start"):
        measure.settling_time(times, delays, times[-3], 1e-12)
    with pytest.raises(MeasureError, match="do not increase"):
        measure.settling_time(times[::-1], delays, 0.0, 1e-12)


def test_difference_pct_is_taken_against_the_reference():
    assert measure.difference_pct(36e-9, 30e-9) == pytest.approx(20.0)
    assert measure.difference_pct(30e-9, 36e-9) == pytest.approx(100 * 6 / 36)
    assert measure.difference_pct(24e-9, 30e-9) == pytest.approx(20.0)
    with pytest.raises(MeasureError, match="not positive"):
        measure.difference_pct(1.0, 0.0)
    with pytest.raises(MeasureError, match="finite"):
        measure.difference_pct(math.nan, 1.0)


def test_phase_crossings_of_a_steady_and_a_shifted_clock():
    time = uneven_grid(40e-9, 10e-12)
    # 1 % slow against 250 MHz from a start phase of 0.7 cycles: whole cycles of
    # 0.7 + 0.99 * 250 MHz * t fall at (k - 0.7) / (0.99 * 250 MHz)
    phase = 0.7 - 0.01 * 250e6 * time
    edges = measure.phase_crossings(time, phase, 250e6)
    expected = (np.arange(1, edges.size + 1) - 0.7) / (0.99 * 250e6)
    assert edges.size == 10
    assert np.allclose(edges, expected, atol=1e-15)
    later = measure.phase_crossings(time, phase - 0.25, 250e6)
    assert np.allclose(later[: edges.size - 1] - edges[: edges.size - 1], 0.25 / (0.99 * 250e6), atol=1e-15)


def test_phase_crossings_rejects_bad_input():
    time = uneven_grid(40e-9, 10e-12)
    with pytest.raises(MeasureError, match="does not increase"):
        measure.phase_crossings(time[::-1], np.zeros(time.size), 250e6)
    with pytest.raises(MeasureError, match="more than a cycle"):
        measure.phase_crossings(np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 2.0, 4.0]), 250e6)
    with pytest.raises(MeasureError, match="not positive"):
        measure.phase_crossings(time, np.zeros(time.size), 0.0)


def response(offset, cycles=11):
    """Delay and control of a loop started `offset` late of its lock point: the control rises from
    rest, peaks and falls back as the delay comes in, as a second-order loop does."""
    k = np.arange(cycles)
    delays = 0.70e-9 + offset * (1 + k / 3) * np.exp(-k / 3)
    controls = 0.2300 + 5.0 * offset * (k[:-1] / 3) * np.exp(-k[:-1] / 3)
    return delays, controls


def test_correction_sign_both_ways():
    delays, controls = response(111e-12)
    late = measure.correction(delays, 0.70e-9, controls)
    assert late.right == 1 and late.offset == pytest.approx(111e-12) and late.answer > 0
    assert late.moved == pytest.approx(delays[-1] - delays[0])
    delays, controls = response(-111e-12)
    assert measure.correction(delays, 0.70e-9, controls).right == 1
    # a control that answers a late fb by slowing the ring is the wrong sign
    delays, controls = response(111e-12)
    assert measure.correction(delays, 0.70e-9, 2 * controls[0] - controls).right == 0
    # a delay that runs further off is wrong whatever the control does
    assert measure.correction(2 * delays[0] - delays, 0.70e-9 + 2 * (delays[0] - 0.70e-9), controls).right == 0


def test_correction_rejects_bad_input():
    with pytest.raises(MeasureError, match="at least five"):
        measure.correction([1e-9, 0.9e-9], 0.8e-9, [0.2])
    with pytest.raises(MeasureError, match="one a cycle"):
        measure.correction([1.0e-9, 0.9e-9, 0.85e-9, 0.82e-9, 0.81e-9], 0.8e-9, [0.2, 0.1])
    with pytest.raises(MeasureError, match="exactly on its target"):
        measure.correction([0.8e-9, 0.79e-9, 0.8e-9, 0.8e-9, 0.8e-9], 0.8e-9, [0.2, 0.19, 0.18, 0.18])
    with pytest.raises(MeasureError, match="not finite"):
        measure.correction([1e-9, math.nan, 0.9e-9, 0.8e-9, 0.8e-9], 0.8e-9, [0.2, 0.19, 0.18, 0.18])
