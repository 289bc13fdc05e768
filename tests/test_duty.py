import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lecuro import duty
from lecuro.measure import MeasureError, read_wrdata

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "duty.py"
spec = importlib.util.spec_from_file_location("duty_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# 0.5 % a code, 48 % at code 32
CURVE = {code: 48.0 + 0.5 * (code - 32) for code in range(28, 41)}


def test_rule_visits_the_codes_worked_by_hand():
    high = duty.threshold_decider(CURVE, (49.3, 50.2))
    passes = duty.run_loop(high, start=32)

    # Acquisition: chop 0 steps up from 32 until 35 reads high (34 + 35 = 69), chop 1 goes on from
    # 35 until 37 reads high (36 + 37 = 73), and the walk goes to (69 + 73 + 2) >> 2 = 36.
    assert passes[0].codes == [32, 33, 34, 35, 36, 37, 36]
    assert passes[0].sums == (69, 73)
    assert passes[0].target == 36

    # From 36 chop 0 reads high and steps down until 34 reads low, then chop 1 steps up to 37.
    assert passes[1].codes == [36, 35, 34, 35, 36, 37, 36]
    assert passes[1].sums == (69, 73)
    assert len(passes) == 3 and passes[2].codes == passes[1].codes
    assert duty.live_codes(passes) == passes[1].codes + passes[2].codes

    worst, error = duty.worst_code(duty.live_codes(passes), CURVE)
    assert (worst, error) == (34, pytest.approx(1.0))
    _, acquire = duty.worst_code(passes[0].codes, CURVE)
    assert acquire == pytest.approx(2.0)


def test_flip_duty_between_the_codes_either_side():
    assert duty.flip_duty(CURVE, CURVE, 49.3) == pytest.approx(49.3)
    levels = {code: 0.35 + 0.002 * (code - 32) for code in CURVE}
    assert duty.flip_duty(levels, CURVE, 0.3525) == pytest.approx(48.0 + 0.5 * 1.25)
    # a step back across the flip level: both crossings are flips, the one further from 50 % counts
    stepped = {31: 49.0, 32: 49.6, 33: 49.2, 34: 49.8}
    assert duty.flip_duty(stepped, stepped, 49.4) == pytest.approx(49.4)
    assert duty.flip_duty({31: 0.3, 32: 0.4, 33: 0.34, 34: 0.5}, {31: 49.0, 32: 50.0, 33: 49.6, 34: 51.0},
                          0.35) == pytest.approx(49.5)


def test_trim_by_successive_approximation():
    # The comparator reads high below a threshold of 37.4 codes: 32 kept, 48 and 40 cleared,
    # 36 kept, 38 cleared, 37 kept.
    asked = []

    def reads_high(code):
        asked.append(code)
        return int(code < 37.4)

    assert duty.successive_approximation(reads_high) == 37
    assert asked == [32, 48, 40, 36, 38, 37]
    assert duty.successive_approximation(lambda code: 1) == 63
    assert duty.successive_approximation(lambda code: 0) == 0


def test_worst_is_picked_in_either_order():
    duties = {34: 49.0, 37: 50.5, 40: 51.2, 41: 48.9}
    assert duty.worst_code([34, 37], duties) == (34, pytest.approx(1.0))
    assert duty.worst_code([37, 34], duties) == (34, pytest.approx(1.0))
    assert duty.worst_code([40, 34], duties) == (40, pytest.approx(1.2))
    assert duty.worst_code([34, 40], duties) == (40, pytest.approx(1.2))
    assert duty.worst_code([40, 41], duties) == (40, pytest.approx(1.2))
    assert duty.worst_code([41, 40], duties) == (40, pytest.approx(1.2))


def test_a_flip_beyond_the_range_takes_the_end_code():
    curve = {code: 40.0 + 0.2 * code for code in range(64)}
    high = duty.threshold_decider(curve, (60.0, 60.0))
    position, end, stepped = duty.flip_search(32, 0, high)
    assert (position, end) == (126, 63)
    assert stepped == list(range(33, 64))
    passes = duty.run_loop(high, start=32)
    assert passes[0].sums == (126, 126) and passes[0].target == 63
    assert passes[1].codes == [63]

    low = duty.threshold_decider(curve, (30.0, 30.0))
    assert duty.flip_search(32, 1, low)[:2] == (0, 0)
    assert duty.flip_duty(curve, curve, 60.0) == curve[63]


def test_codes_between_readings_take_their_neighbours_decision():
    sparse = {32: 48.0, 35: 49.0, 37: 50.5}
    high = duty.threshold_decider(sparse, (49.3, 50.2), margin=0.2)
    assert high(33, 0) is False and high(34, 0) is False
    with pytest.raises(duty.MissingCode) as missing:
        high(38, 1)
    assert missing.value.code == 38
    gap = duty.threshold_decider({32: 48.0, 36: 50.0}, (49.3, 50.2), margin=0.2)
    with pytest.raises(duty.MissingCode):
        gap(34, 0)
    # a reading within the margin of the flip does not decide for the codes beside it
    close = duty.threshold_decider({32: 48.0, 35: 49.2}, (49.3, 50.2), margin=0.2)
    with pytest.raises(duty.MissingCode):
        close(34, 0)
    with pytest.raises(duty.MissingCode):
        duty.threshold_decider(sparse, (49.3, 50.2))(33, 0)


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(duty.DutyError):
        duty.threshold_decider(CURVE, (49.3,))
    with pytest.raises(duty.DutyError):
        duty.threshold_decider(CURVE, (49.3, float("nan")))
    with pytest.raises(duty.DutyError):
        duty.threshold_decider({32: float("nan")}, (49.3, 50.2))
    with pytest.raises(duty.DutyError):
        duty.threshold_decider({64: 50.0}, (49.3, 50.2))
    with pytest.raises(duty.MissingCode):
        duty.worst_code([32, 45], CURVE)
    with pytest.raises(duty.DutyError):
        duty.worst_code([], CURVE)
    with pytest.raises(duty.DutyError):
        duty.successive_approximation(lambda code: 2)
    with pytest.raises(duty.MissingCode):
        duty.flip_duty({32: 0.34, 34: 0.36}, {32: 48.0, 34: 50.0}, 0.35)
    with pytest.raises(duty.DutyError):
        duty.flip_duty({32: 0.34}, {32: 48.0}, 0.35)


def clock(times, schedule, period, supply, edge=10e-12):
    """A trapezoid clock whose duty follows the schedule's codes as duty = code percent."""
    levels = np.zeros_like(times)
    for code, start, stop in schedule:
        inside = (times >= start) & (times < stop)
        # phase from a quarter period before each rising edge, so neither edge wraps
        phase = np.mod(times[inside] + period / 4, period) - period / 4
        high = code / 100 * period
        rise = np.clip(phase / edge + 0.5, 0, 1)
        fall = np.clip((high - phase) / edge + 0.5, 0, 1)
        levels[inside] = supply * np.minimum(rise, fall)
    return levels


def test_readings_of_a_stepped_clock():
    period, supply = 125e-12, 0.7
    hold = 3.3 * period
    schedule = [(code, 0.05e-9 + index * hold, 0.05e-9 + (index + 1) * hold) for index, code in enumerate((45, 50, 56))]
    times = np.arange(0, schedule[-1][2] + 1e-12, 0.25e-12)
    readings = duty.code_readings(times, clock(times, schedule, period, supply), supply, schedule, 0.7 * period)
    for code, reading in readings.items():
        assert reading.duty_pct == pytest.approx(code, abs=0.02)
        assert reading.mean == pytest.approx(supply * code / 100, abs=0.2e-3)
        assert reading.period == pytest.approx(period, rel=1e-4)


def test_readings_need_two_whole_cycles(tmp_path):
    period, supply = 125e-12, 0.7
    schedule = [(50, 0.0, 1.5 * period)]
    times = np.arange(0, 1.5 * period, 0.25e-12)
    with pytest.raises(duty.DutyError):
        duty.code_readings(times, clock(times, schedule, period, supply), supply, schedule, 0.5 * period)
    with pytest.raises(duty.DutyError):
        duty.code_readings(times, clock(times, schedule, period, supply), supply, schedule * 2, 0.5 * period)
    garbled = tmp_path / "chain.data"
    garbled.write_text("time v(clk_out)\n0 0\n1e-12 zero\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["v(clk_out)"])


def test_average_on_its_level_has_no_start_error():
    times = np.arange(0, 1e-9, 1e-12)
    errors = duty.ladder_errors(times, np.full_like(times, 0.35), (0.35, 0.35), (0.5e-9, 0.9e-9), 25e3, 150e-15)
    assert np.abs(errors).max() < 1e-12
    moved = duty.ladder_errors(times, np.zeros_like(times), (1.0, 0.0), (0.5e-9, 0.9e-9), 25e3, 150e-15)
    assert 0.7 < moved[0] < 1.0 and 0.0 < moved[1] < 0.3


NEW_PORTS = """.subckt dcc in ictl dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 out vdd vss
.ends
.subckt dutydet clk ref chop zero trim5 trim4 trim3
+ trim2 trim1 trim0 duty_hi vdd vss
.ends
"""

OLD_PORTS = """.subckt dcc in dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 out vdd vss
.ends
.subckt dutydet clk ref chop duty_hi vdd vss
.ends
"""


def test_ports_are_read_from_the_netlist():
    new = bench.Cells.read(NEW_PORTS)
    assert new.dcc_current and new.trim
    old = bench.Cells.read(OLD_PORTS)
    assert not old.dcc_current and not old.trim
    line = bench.instance("xdet", "dutydet", bench.DET_NETS, NEW_PORTS)
    assert line.split()[1:5] == ["clk_out", "ref", "chop", "zero"]
    assert bench.instance("xdcc", "dcc", bench.DCC_NETS, NEW_PORTS).split()[1:3] == ["out2", "ictl"]


def test_unknown_or_partial_ports_fail():
    with pytest.raises(bench.BenchError):
        bench.instance("xdcc", "dcc", bench.DCC_NETS, OLD_PORTS.replace("out vdd", "out bias vdd"))
    with pytest.raises(bench.BenchError):
        bench.Cells.read(OLD_PORTS.replace("chop duty_hi", "chop trim1 trim0 duty_hi"))
    with pytest.raises(bench.BenchError):
        bench.Cells.read(".subckt dcc in out vdd vss\n.ends\n")


def test_ring_input_stack_keeps_its_draws():
    ring = """.subckt ring ictl en out1 out2 out3 vdd vss
NM1 ictl ictl diode_mid vss nmos_slvt l=20n nfin=64 delvtrand=1e-3
NM2 diode_mid ictl vss vss nmos_slvt l=20n nfin=64 delvtrand=-2e-3
NM4 mirror_top ictl mirror_mid vss nmos_slvt l=20n nfin=22
NM15 stage1 stage3 vss vss nmos_rvt l=20n nfin=96
.ends
"""
    text = bench.ring_input(ring)
    assert "NM1 ictl ictl diode_mid vss nmos_slvt l=20n nfin=64 delvtrand=1e-3" in text
    assert "NM2 diode_mid ictl vss vss nmos_slvt l=20n nfin=64 delvtrand=-2e-3" in text
    assert "NM4" not in text and "NM15" not in text
    with pytest.raises(bench.BenchError):
        bench.ring_input(ring.replace("NM1 ictl ictl diode_mid", "NM1 ictl ictl vdd"))
