import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lecuro import detector, fit
from lecuro.detector import DetectorError, Edge

SPEC = importlib.util.spec_from_file_location("detector_bench", Path(__file__).resolve().parents[1] / "benches" / "detector.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 4e-9
# A known chain: vfilt - vrep falls 80 mV a nanosecond through zero at 1.0 ns, and the window share
# is logistic in vfilt - vrep, 0.5 at zero and 10 a volt steep at its middle
SLOPE = -80e6
CENTRE = 1.0e-9
STEEP = 40.0


def linear_levels(centre=CENTRE, slope=SLOPE, offset=0.0):
    delays = np.array([0.3, 0.65, 1.0, 1.35, 1.7]) * 1e-9
    return delays, offset + slope * (delays - centre)


def logistic(level, middle=0.0):
    return 1 / (1 + np.exp(STEEP * (level - middle)))


def logistic_curve(middle=0.0):
    levels = np.arange(-0.08, 0.08 + 1e-9, 0.5e-3)
    return detector.share_curve(levels, logistic(levels, middle))


def level_for_share(share, middle=0.0):
    return middle + math.log(1 / share - 1) / STEEP


# Part 1: the level curve

def test_level_curve_gives_known_delays():
    curve = detector.level_curve(*linear_levels())
    assert curve(1.2e-9) == pytest.approx(-16e-3, abs=1e-6)
    assert detector.delay_at_level(curve, 0.0) == pytest.approx(1.0e-9, abs=1e-13)
    assert detector.delay_at_level(curve, 16e-3) == pytest.approx(0.8e-9, abs=1e-13)
    assert curve.slope(1.0e-9) == pytest.approx(SLOPE, rel=1e-6)


def test_level_curve_orders_its_points():
    delays, levels = linear_levels()
    curve = detector.level_curve(delays[::-1], levels[::-1])
    assert detector.delay_at_level(curve, 8e-3) == pytest.approx(0.9e-9, abs=1e-13)


def test_shifted_level_curve_moves_the_delay():
    curve = detector.shift_curve(detector.level_curve(*linear_levels()), 4e-3)
    # 4 mV more level is 50 ps later at 80 mV a nanosecond
    assert detector.delay_at_level(curve, 0.0) == pytest.approx(1.05e-9, abs=1e-13)


def test_level_curve_rejects_a_rising_level_and_too_few_points():
    delays, levels = linear_levels()
    with pytest.raises(DetectorError):
        detector.level_curve(delays, -levels)
    with pytest.raises(DetectorError):
        detector.level_curve(delays[:3], levels[:3])
    with pytest.raises(DetectorError):
        detector.level_curve(delays, np.append(levels[:-1], np.nan))


def test_level_outside_the_measured_delays_fails():
    curve = detector.level_curve(*linear_levels())
    with pytest.raises(DetectorError):
        detector.delay_at_level(curve, 0.2)


# Part 2: the share curve

def test_share_curve_inverts_a_logistic():
    shares = logistic_curve()
    assert detector.level_at_share(shares, 0.37) == pytest.approx(level_for_share(0.37), abs=2e-5)
    assert shares(0.0) == pytest.approx(0.5, abs=1e-9)
    assert shares.slope(0.0) == pytest.approx(-STEEP / 4, rel=1e-3)


def test_share_curve_rejects_a_rising_share_and_garbled_sweeps():
    levels = np.arange(-0.08, 0.08 + 1e-9, 0.5e-3)
    with pytest.raises(DetectorError):
        detector.share_curve(levels, 1 - logistic(levels))
    with pytest.raises(DetectorError):
        detector.share_curve(levels[:-1], logistic(levels))
    with pytest.raises(DetectorError):
        detector.share_curve(levels[::-1], logistic(levels[::-1]))
    with pytest.raises(DetectorError):
        detector.level_at_share(logistic_curve(), 0.999)


# Part 3: the flip between decisions

def test_flip_between_takes_the_tightest_bracket():
    levels = [-0.01, 0.01, -0.002, 0.004, 0.001]
    above = [True, False, True, False, False]
    middle, half = detector.flip_between(levels, above)
    assert middle == pytest.approx(-0.0005)
    assert half == pytest.approx(0.0015)


def test_flip_between_fails_on_one_side_or_crossed_decisions():
    with pytest.raises(DetectorError):
        detector.flip_between([0.0, 0.01], [True, True])
    with pytest.raises(DetectorError):
        detector.flip_between([0.0, 0.01, 0.005], [True, False, False][::-1])
    with pytest.raises(DetectorError):
        detector.flip_between([0.0, 0.01], [1, 0])


# Composition

def test_compose_gives_known_edges():
    curve = detector.level_curve(*linear_levels())
    shares = logistic_curve()
    edges = detector.compose("seed_01", 0.45, curve, shares, {"lo": 0.37, "hi": 0.63})
    # the low edge flips at a share of 0.37, which lies at a higher level, so an earlier delay
    expected_lo = CENTRE + level_for_share(0.37) / SLOPE
    expected_hi = CENTRE + level_for_share(0.63) / SLOPE
    assert edges["lo"].delay == pytest.approx(expected_lo, abs=0.2e-12)
    assert edges["hi"].delay == pytest.approx(expected_hi, abs=0.2e-12)
    assert expected_lo < CENTRE < expected_hi
    # the edges are 13 mV either side, 0.16 ns at 80 mV a nanosecond
    assert expected_hi - expected_lo == pytest.approx(0.3328e-9, rel=1e-3)


def test_compose_follows_an_offset_of_the_share_curve():
    curve = detector.level_curve(*linear_levels())
    edges = detector.compose("seed_02", 0.45, curve, logistic_curve(middle=2e-3), {"lo": 0.37, "hi": 0.63})
    plain = detector.compose("seed_02", 0.45, curve, logistic_curve(), {"lo": 0.37, "hi": 0.63})
    # 2 mV of offset is 25 ps earlier at both edges
    for side in detector.SIDES:
        assert edges[side].delay - plain[side].delay == pytest.approx(-25e-12, abs=0.3e-12)


def test_compose_fails_on_a_missing_or_swapped_flip():
    curve = detector.level_curve(*linear_levels())
    shares = logistic_curve()
    with pytest.raises(DetectorError):
        detector.compose("seed_01", 0.45, curve, shares, {"lo": 0.37})
    with pytest.raises(DetectorError):
        detector.compose("seed_01", 0.45, curve, shares, {"lo": 0.63, "hi": 0.37})


def test_fine_gain_of_a_known_chain():
    curve = detector.level_curve(*linear_levels())
    shares = logistic_curve()
    # dx/dv is -STEEP/4 at the middle and dv/dd is 80 mV/ns times 2 ns: g = 10 * 0.16 = 1.6
    assert detector.fine_gain(curve, shares, 1.0e-9) == pytest.approx(1.6, rel=2e-3)


def test_shifted_edges_take_the_shift_of_their_duty_and_side():
    edges = [Edge("a", 0.45, "lo", 0.7e-9), Edge("a", 0.45, "hi", 1.1e-9), Edge("a", 0.55, "lo", 0.9e-9)]
    shifts = {(0.45, "lo"): 30e-12, (0.45, "hi"): -20e-12, (0.55, "lo"): 0.0}
    moved = detector.shifted(edges, shifts)
    assert [edge.delay for edge in moved] == pytest.approx([0.73e-9, 1.08e-9, 0.9e-9])
    with pytest.raises(DetectorError):
        detector.shifted(edges, {(0.45, "lo"): 0.0})


# Whole-chain bisection

@pytest.mark.parametrize("side", ["lo", "hi"])
@pytest.mark.parametrize("edge", [0.7313e-9, 0.9e-9, 1.2277e-9])
def test_bisection_finds_a_known_edge_on_either_side(side, edge):
    def state(delay):
        # fine_lo is set before its edge and fine_hi after its own
        return delay < edge if side == "lo" else delay > edge

    found, runs = detector.bisect_edge(state, 0.95e-9, side, resolution=10e-12, step=40e-12, reach=0.5e-9)
    assert abs(found - edge) <= 5e-12
    assert len(runs) <= 12


def test_bisection_fails_when_the_flag_never_flips():
    with pytest.raises(DetectorError):
        detector.bisect_edge(lambda delay: True, 1e-9, "hi", step=40e-12, reach=0.3e-9)
    with pytest.raises(DetectorError):
        detector.bisect_edge(lambda delay: True, 1e-9, "middle")


# Figures

def test_worst_offset_picks_the_largest_distance_in_either_order():
    near = Edge("seed_01", 0.45, "lo", 0.62e-9)
    far = Edge("seed_02", 0.55, "hi", 1.45e-9)
    for edges in ([near, far], [far, near]):
        distance, edge = detector.worst_offset(edges)
        assert edge is far
        assert distance == pytest.approx(0.45e-9)
    early = Edge("seed_03", 0.45, "lo", 0.5e-9)
    late = Edge("seed_04", 0.45, "hi", 1.4e-9)
    for edges in ([early, late], [late, early]):
        assert detector.worst_offset(edges)[1] is early


def test_centres_need_both_edges_in_order():
    edges = [Edge("a", 0.45, "lo", 0.7e-9), Edge("a", 0.45, "hi", 1.1e-9)]
    assert detector.centres(edges)[("a", 0.45)] == pytest.approx(0.9e-9)
    with pytest.raises(DetectorError):
        detector.centres(edges[:1])
    with pytest.raises(DetectorError):
        detector.centres([Edge("a", 0.45, "lo", 1.2e-9), Edge("a", 0.45, "hi", 1.1e-9)])
    with pytest.raises(DetectorError):
        detector.worst_offset([])
    with pytest.raises(DetectorError):
        detector.worst_offset([Edge("a", 0.45, "middle", 1e-9)])


def test_settled_extrapolates_one_pole():
    final, ratio = 0.081, 0.6
    samples = [final + 2e-3 * ratio ** k for k in range(3)]
    assert detector.settled(samples) == pytest.approx(final, abs=1e-9)
    with pytest.raises(DetectorError):
        detector.settled([0.08, 0.09, 0.07])
    with pytest.raises(DetectorError):
        detector.settled([0.08, 0.09])


# Decks

def test_fb_stage_takes_the_counters_output_inverters():
    counter = """.subckt counter half ratio1 ratio0 fb vdd vss
M1 x half vdd vdd pmos_lvt l=20n nfin=1
M40 fbd t vdd vdd pmos_lvt l=20n nfin=2
M41 fbd t vss vss nmos_lvt l=20n nfin=1
M42 fb fbd vdd vdd pmos_lvt l=20n nfin=4
M43 fb fbd vss vss nmos_lvt l=20n nfin=2
C9 fb vss {cwire}
.ends counter
"""
    stage = bench.fb_stage(counter)
    assert ".subckt detector_fb_stage t fb vdd vss" in stage
    assert "M1 " not in stage and "C9 fb vss" in stage
    with pytest.raises(bench.BenchError):
        bench.fb_stage(counter.replace("M43 fb fbd", "M43 fb t"))


def test_staircase_moves_after_each_decision():
    text = bench.staircase([0.07, 0.08, 0.09])
    pairs = [float(value) for value in text.split() if value != "+"]
    times, levels = pairs[0::2], pairs[1::2]
    move = bench.FIRST_EDGE + bench.LEVEL_MOVE
    assert levels[0] == 0.07 and levels[-1] == 0.09
    assert times[1] == pytest.approx(move) and levels[1] == 0.07
    assert times[2] == pytest.approx(move + bench.LEVEL_RAMP) and levels[2] == 0.08
    assert times[3] == pytest.approx(move + PERIOD)


def test_dense_clock_corners_thin_out_after_each_edge():
    wave = fit.dense_clock([1e-9], 1.8e-9, 0.7, growth=3.0)
    pairs = [float(value) for value in wave.split() if value != "+"]
    times, levels = np.array(pairs[0::2]), np.array(pairs[1::2])
    assert np.all(np.diff(times) > 0)
    # rising ramp from 1.0 to 1.04 ns, falling from 2.8 to 2.84 ns
    assert np.interp(1.02e-9, times, levels) == pytest.approx(0.35)
    assert np.interp(2.0e-9, times, levels) == pytest.approx(0.7)
    assert np.interp(2.82e-9, times, levels) == pytest.approx(0.35)
    gaps = np.diff(times[(times > 1.04e-9) & (times < 1.5e-9)])
    assert gaps[1] / gaps[0] == pytest.approx(3.0)
    even = fit.dense_clock([1e-9], 1.8e-9, 0.7)
    assert even.count("e-") > wave.count("e-")
    with pytest.raises(fit.FitError):
        fit.dense_clock([1e-9, 2e-9], 1.8e-9, 0.7)
    with pytest.raises(fit.FitError):
        fit.dense_clock([1e-9], 1.8e-9, 0.7, growth=0.5)


def test_an_edge_past_the_measured_delays_is_bound_there():
    curve = detector.level_curve(*linear_levels())
    shares = logistic_curve()
    # a flag that never flips, and one whose share lies past the sweep (0.04 to 0.96)
    edges = detector.compose("seed_05", 0.55, curve, shares, {"lo": 0.37, "hi": None})
    assert edges["hi"].bound and edges["hi"].delay == pytest.approx(1.7e-9)
    assert not edges["lo"].bound
    edges = detector.compose("seed_05", 0.55, curve, shares, {"lo": 0.01, "hi": 0.63})
    assert edges["lo"].bound and edges["lo"].delay == pytest.approx(0.3e-9)
    # levels of +-14 mV over the delays, and the high edge's flip at -21 mV past them
    steep = detector.level_curve(*linear_levels(slope=-20e6))
    edges = detector.compose("seed_05", 0.55, steep, shares, {"lo": 0.45, "hi": 0.7})
    assert edges["hi"].bound and edges["hi"].delay == pytest.approx(1.7e-9)
    assert not edges["lo"].bound
    moved = detector.shifted(list(edges.values()), {(0.55, "lo"): 10e-12, (0.55, "hi"): 10e-12})
    assert moved[1].delay == pytest.approx(1.7e-9) and moved[1].bound
    assert moved[0].delay == pytest.approx(edges["lo"].delay + 10e-12)


def test_a_way_of_running_that_stops_most_runs_is_not_tried_first(tmp_path):
    from types import SimpleNamespace

    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    tried = []
    # thin corners stop the runs named in `stopping`, evenly spaced ones run everything through
    stopping = set()

    def run(name, way):
        tried.append((name, way.growth, way.step))
        stops = way.growth > 1 and name in stopping
        (tmp_path / f"{name}.log").write_text("Timestep too small\n" if stops else "analysis done\n")
        if stops:
            raise fit.FitError(name)
        return "analysis done\n"

    corner = SimpleNamespace(netlist=netlist, folder=tmp_path, run=run)
    runner = bench.Bench(corner, ["seed_01", "seed_02"])

    def one(name):
        tried.clear()
        runner.run_ways(name, lambda way: way, "search")
        return [growth for _, growth, _ in tried]

    # two stops against one run through: thin corners still come first
    stopping |= {"search_1", "search_3"}
    assert one("search_1") == [1.1, 1.0]
    assert one("search_2") == [1.1]
    assert one("search_3") == [1.1, 1.0]
    # a third stop outweighs twice the runs through, so evenly spaced corners come first from then on
    stopping.add("search_4")
    assert one("search_4") == [1.1, 1.0]
    assert one("search_5") == [1.0]
    assert runner.runs == 5 and len(runner.fallbacks) == 3
    # the kinds keep their own counts, and a whole-chain run gives thin corners up after two stops
    def chain(name):
        tried.clear()
        runner.run_ways(name, lambda way: way, "chain")
        return [growth for _, growth, _ in tried]

    assert chain("chain_1") == [1.1]
    stopping |= {"chain_2", "chain_3"}
    assert chain("chain_2") == [1.1, 1.0]
    assert chain("chain_3") == [1.1, 1.0]
    assert chain("chain_4") == [1.0]

    # a deck that every way stops fails at the 10 ps step, the last way
    def stop_always(name, way):
        tried.append((name, way.growth, way.step))
        (tmp_path / f"{name}.log").write_text("Timestep too small\n")
        raise fit.FitError(name)

    corner.run = stop_always
    tried.clear()
    with pytest.raises(bench.BenchError):
        runner.run_ways("level_1", lambda way: way, "level")
    assert [(growth, step) for _, growth, step in tried] == [(1.1, 40e-12), (1.0, 40e-12), (1.0, 10e-12)]
