import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lecuro import detector
from lecuro.detector import DetectorError, Edge

SPEC = importlib.util.spec_from_file_location("detector_bench", Path(__file__).resolve().parents[1] / "benches" / "detector.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 4e-9
VDD = 0.7


# Cycles of a run

def run_columns(count=4, first=0.1e-9, threshold=0.625, start=0.60, end=0.66, step=5e-12):
    """A run whose window share rises linearly, with fine_hi set on each reference edge where the
    share is above `threshold`, and fine_lo never set."""
    time = np.arange(0.0, first + count * PERIOD + step / 2, step)
    share = start + (end - start) * time / time[-1]
    total = 10e-6
    wa, wb = share * total, (1 - share) * total
    edges = first + PERIOD * np.arange(count)
    hi = np.zeros_like(time)
    for edge in edges:
        level = VDD if np.interp(edge, time, share) > threshold else 0.0
        hi[time >= edge + 0.1e-9] = level
    columns = {"v(vfilt)": 0.07 + 0 * time, "v(vrep)": 0.08 + 0 * time, "v(fine_hi)": hi,
               "v(fine_lo)": 0 * time, "i(vwa)": wa, "i(vwb)": wb, "i(vifine)": 30e-6 * share,
               "i(vtail)": 30e-6 + total + 0 * time}
    return time, columns, edges, share


def test_cycles_sample_share_and_flags():
    time, columns, edges, share = run_columns()
    run = detector.cycles(time, columns, 0.1e-9, PERIOD, 4, VDD, 0.0, 3.5e-9)
    assert run.window == pytest.approx(np.interp(edges, time, share), abs=1e-9)
    assert list(run.fine_hi) == [False, False, True, True]
    assert not run.fine_lo.any()
    assert run.share == pytest.approx([np.interp(edge + PERIOD / 2, time, share) for edge in edges], abs=1e-6)
    assert run.vrep == pytest.approx(0.08)


def test_cycles_fail_on_a_missing_column():
    time, columns, _, _ = run_columns()
    del columns["i(vwb)"]
    with pytest.raises(DetectorError, match="i\\(vwb\\)"):
        detector.cycles(time, columns, 0.1e-9, PERIOD, 4, VDD, 0.0, 3.5e-9)


def test_cycles_fail_on_a_short_run():
    time, columns, _, _ = run_columns()
    cut = time < 12e-9
    with pytest.raises(DetectorError, match="short"):
        detector.cycles(time[cut], {name: value[cut] for name, value in columns.items()}, 0.1e-9, PERIOD, 4, VDD, 0.0, 3.5e-9)


def test_cycles_fail_on_a_flag_between_levels():
    time, columns, _, _ = run_columns()
    columns["v(fine_lo)"] = 0.35 + 0 * time
    with pytest.raises(DetectorError, match="neither"):
        detector.cycles(time, columns, 0.1e-9, PERIOD, 4, VDD, 0.0, 3.5e-9)


# Threshold of a flag

def test_threshold_brackets_the_flip_of_fine_hi():
    found = detector.threshold([0.60, 0.62, 0.64, 0.65], [False, False, True, True], asserted_above=True)
    assert (found.low, found.high) == (0.62, 0.64)
    assert found.middle == pytest.approx(0.63)


def test_threshold_of_fine_lo_is_asserted_below():
    found = detector.threshold([0.33, 0.35, 0.37, 0.38], [True, True, False, False], asserted_above=False)
    assert (found.low, found.high) == (0.35, 0.37)


def test_threshold_without_a_flip_is_one_sided():
    found = detector.threshold([0.60, 0.61, 0.62], [False, False, False], asserted_above=True)
    assert found.low == 0.62 and found.high == math.inf
    assert not found.found
    with pytest.raises(DetectorError):
        found.middle


def test_threshold_fails_on_a_swapped_flag():
    # fine_lo's decisions read as if they were fine_hi's
    with pytest.raises(DetectorError, match="single threshold"):
        detector.threshold([0.33, 0.35, 0.37, 0.38], [True, True, False, False], asserted_above=True)


def test_threshold_fails_on_garbled_input():
    with pytest.raises(DetectorError):
        detector.threshold([0.6, 0.7], [False], True)
    with pytest.raises(DetectorError):
        detector.threshold([0.6, 0.7], [0, 1], True)
    with pytest.raises(DetectorError):
        detector.threshold([0.6, float("nan")], [False, True], True)
    with pytest.raises(DetectorError):
        detector.threshold([], [], True)


# Settling

def test_settled_extrapolates_one_pole():
    samples = 0.5 + 0.1 * 0.6 ** np.arange(6)
    assert detector.settled(samples) == pytest.approx(0.5, abs=1e-12)
    falling = 0.3 - 0.2 * 0.4 ** np.arange(4)
    assert detector.settled(falling) == pytest.approx(0.3, abs=1e-12)


def test_settled_takes_a_settled_run_as_it_is():
    assert detector.settled([0.5, 0.500001, 0.5000015]) == 0.5000015


def test_settled_fails_on_a_run_that_does_not_settle():
    with pytest.raises(DetectorError):
        detector.settled([0.5, 0.6, 0.75])
    with pytest.raises(DetectorError):
        detector.settled([0.5, 0.6, 0.55])
    with pytest.raises(DetectorError):
        detector.settled([0.5, 0.6])


# Edge, slope and gain

def test_edge_delay_known_answer():
    # settled 0.65 at 1.30 ns, threshold 0.63, 0.5 per ns: the flip is 40 ps earlier
    edge = detector.edge_delay(1.30e-9, 0.65, 0.63, 0.5e9)
    assert edge == pytest.approx(1.26e-9, abs=1e-15)
    low = detector.edge_delay(0.70e-9, 0.35, 0.37, 0.5e9)
    assert low == pytest.approx(0.74e-9, abs=1e-15)


def test_edge_delay_fails_on_a_falling_or_missing_slope():
    with pytest.raises(DetectorError):
        detector.edge_delay(1.3e-9, 0.65, 0.63, -0.5e9)
    with pytest.raises(DetectorError):
        detector.edge_delay(1.3e-9, 0.65, 0.63, 0.0)
    with pytest.raises(DetectorError):
        detector.edge_delay(1.3e-9, float("nan"), 0.63, 0.5e9)


def test_slope_known_answer():
    assert detector.slope([1.0e-9, 1.1e-9], [0.60, 0.65]) == pytest.approx(0.5e9)
    with pytest.raises(DetectorError):
        detector.slope([1.0e-9, 1.0e-9], [0.60, 0.65])
    with pytest.raises(DetectorError):
        detector.slope([1.0e-9], [0.60])


def test_fine_gain_is_per_unit_xnor_share():
    # 0.1 ns is a share of 0.05 of the ideal clocks, so a share step of 0.05 is g = 1
    assert detector.fine_gain([0.85e-9, 0.95e-9], [0.45, 0.50], 0.45) == pytest.approx(1.0, rel=0.01)
    assert detector.fine_gain([1.05e-9, 1.25e-9], [0.50, 0.58], 0.55) == pytest.approx(0.8, rel=0.01)
    with pytest.raises(DetectorError):
        detector.fine_gain([1e-9, 1e-9], [0.4, 0.5], 0.45)


# Worst, centre and spread

def edges(*entries):
    return [Edge(seed, duty, side, delay * 1e-9) for seed, duty, side, delay in entries]


def test_worst_offset_in_both_orders():
    early = ("seed_01", 0.45, "lo", 0.42)
    late = ("seed_02", 0.55, "hi", 1.55)
    for order in ((early, late), (late, early)):
        distance, edge = detector.worst_offset(edges(*order))
        assert distance == pytest.approx(0.58e-9)
        assert (edge.seed, edge.side) == ("seed_01", "lo")
    nearer = ("seed_03", 0.45, "lo", 0.46)
    for order in ((nearer, late), (late, nearer)):
        distance, edge = detector.worst_offset(edges(*order))
        assert distance == pytest.approx(0.55e-9)
        assert (edge.seed, edge.side) == ("seed_02", "hi")


def test_worst_offset_is_from_one_nanosecond():
    distance, _ = detector.worst_offset(edges(("seed_01", 0.45, "hi", 1.25)))
    assert distance == pytest.approx(0.25e-9)


def test_worst_offset_fails_on_no_or_garbled_edges():
    with pytest.raises(DetectorError):
        detector.worst_offset([])
    with pytest.raises(DetectorError):
        detector.worst_offset(edges(("seed_01", 0.45, "mid", 1.0)))
    with pytest.raises(DetectorError):
        detector.worst_offset([Edge("seed_01", 0.45, "lo", float("nan"))])


def test_centres_are_the_middle_of_both_edges():
    found = detector.centres(edges(("seed_01", 0.45, "lo", 0.60), ("seed_01", 0.45, "hi", 1.20),
                                   ("seed_01", 0.55, "hi", 1.40), ("seed_01", 0.55, "lo", 0.80)))
    assert found[("seed_01", 0.45)] == pytest.approx(0.90e-9)
    assert found[("seed_01", 0.55)] == pytest.approx(1.10e-9)


def test_centres_fail_on_a_missing_or_swapped_edge():
    with pytest.raises(DetectorError, match="only"):
        detector.centres(edges(("seed_01", 0.45, "lo", 0.60)))
    with pytest.raises(DetectorError, match="after"):
        detector.centres(edges(("seed_01", 0.45, "lo", 1.20), ("seed_01", 0.45, "hi", 0.60)))
    with pytest.raises(DetectorError, match="two"):
        detector.centres(edges(("seed_01", 0.45, "lo", 0.60), ("seed_01", 0.45, "lo", 0.62)))


def test_spread_leaves_out_the_shared_error():
    # every low edge is 0.3 ns early; only the distances from their mean count
    found = edges(("seed_01", 0.45, "lo", 0.30), ("seed_02", 0.45, "lo", 0.32), ("seed_03", 0.45, "lo", 0.37),
                  ("seed_01", 0.45, "hi", 1.20), ("seed_02", 0.45, "hi", 1.21), ("seed_03", 0.45, "hi", 1.22))
    for order in (found, found[::-1]):
        distance, edge = detector.spread(order)
        assert distance == pytest.approx(0.04e-9)
        assert (edge.seed, edge.side) == ("seed_03", "lo")


def test_spread_fails_on_one_seed():
    with pytest.raises(DetectorError):
        detector.spread(edges(("seed_01", 0.45, "lo", 0.30)))


# The counter's output stage

COUNTER = """.subckt counter clk ratio1 ratio0 fb vdd vss
NM79 t tog_s vss vss nmos_lvt l=20n nfin=2 delvtrand=1e-3
NM141 fbd t vss vss nmos_lvt l=20n nfin=2 delvtrand=2e-3
NM142 fbd t vdd vdd pmos_lvt l=20n nfin=3 delvtrand=-1e-3
NM143 fb fbd vss vss nmos_lvt l=20n nfin=4 delvtrand=3e-3
NM144 fb fbd vdd vdd pmos_lvt l=20n nfin=6 delvtrand=4e-3
C63 fbd vss {cwire}
.ends counter
"""


def test_fb_stage_keeps_the_counter_devices_and_draws():
    stage = bench.fb_stage(COUNTER)
    assert stage.startswith(".subckt detector_fb_stage t fb vdd vss")
    assert "NM141 fbd t vss vss nmos_lvt l=20n nfin=2 delvtrand=2e-3" in stage
    assert "NM144 fb fbd vdd vdd pmos_lvt l=20n nfin=6 delvtrand=4e-3" in stage
    assert "C63 fbd vss {cwire}" in stage
    assert "NM79" not in stage


def test_fb_stage_fails_on_a_changed_counter():
    with pytest.raises(bench.BenchError):
        bench.fb_stage(COUNTER.replace("NM143 fb fbd", "NM143 fb t"))
    with pytest.raises(bench.BenchError):
        bench.fb_stage(COUNTER.replace(".subckt counter", ".subckt divider"))


# Settling figures

def test_settling_gives_ratio_and_share_per_volt():
    cycles = np.arange(5)
    vfilt = 0.090 + 0.004 * 0.7 ** cycles
    window = 0.40 - 10.0 * (vfilt - 0.090)
    ratio, per_volt = detector.settling(window, vfilt)
    assert ratio == pytest.approx(0.7, rel=1e-9)
    assert per_volt == pytest.approx(-10.0, rel=1e-9)
    # a share rising towards its level, and the filter falling, as on the way into fine_lo's edge
    rising = 0.5 - 0.02 * 0.6 ** np.arange(3)
    falling = 0.1 + 0.002 * 0.6 ** np.arange(3)
    ratio, per_volt = detector.settling(rising, falling)
    assert ratio == pytest.approx(0.6, rel=1e-9)
    assert per_volt == pytest.approx(-10.0, rel=1e-9)


def test_settling_declines_a_still_or_ringing_run():
    assert detector.settling([0.4, 0.4005, 0.4008], [0.09, 0.0899, 0.0898]) is None
    assert detector.settling([0.40, 0.42, 0.41], [0.092, 0.090, 0.091]) is None


def test_settling_fails_on_garbled_input():
    with pytest.raises(DetectorError):
        detector.settling([0.4, 0.42], [0.09, 0.088])
    with pytest.raises(DetectorError):
        detector.settling([0.4, 0.42, 0.43], [0.09, 0.088])
    with pytest.raises(DetectorError):
        detector.settling([0.4, float("nan"), 0.43], [0.09, 0.088, 0.087])


# Aim of a repeated run

def test_aim_shares_crosses_a_bracket_from_outside():
    # fine_lo: the window lies above the flip, so the run starts below the bracket and settles above
    start, target = detector.aim_shares(0.36, 0.38, 1, 0.013, 0.06)
    assert start == pytest.approx(0.355)
    assert target == pytest.approx(0.385)
    # fine_hi: the other way round
    start, target = detector.aim_shares(0.68, 0.70, -1, 0.013, 0.06)
    assert start == pytest.approx(0.705)
    assert target == pytest.approx(0.675)
    # a wide bracket settles past its inner end
    _, target = detector.aim_shares(0.30, 0.40, 1, 0.013, 0.06)
    assert target == pytest.approx(0.405)


def test_aim_shares_steps_past_a_one_sided_bound():
    assert detector.aim_shares(0.318, math.inf, -1, 0.013, 0.06) == pytest.approx((0.313, 0.378))
    assert detector.aim_shares(-math.inf, 0.6734, -1, 0.013, 0.06) == pytest.approx((0.6784, 0.6134))
    assert detector.aim_shares(-math.inf, 0.6734, 1, 0.013, 0.06) == pytest.approx((0.6784, 0.6134))


def test_aim_shares_fails_on_garbled_input():
    with pytest.raises(DetectorError):
        detector.aim_shares(-math.inf, math.inf, 1, 0.013, 0.06)
    with pytest.raises(DetectorError):
        detector.aim_shares(0.4, 0.3, 1, 0.013, 0.06)
    with pytest.raises(DetectorError):
        detector.aim_shares(0.3, 0.4, 0, 0.013, 0.06)
    with pytest.raises(DetectorError):
        detector.aim_shares(float("nan"), 0.4, 1, 0.013, 0.06)
