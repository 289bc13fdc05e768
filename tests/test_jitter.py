import math

import numpy as np
import pytest

from lecuro import jitter

F0 = 8e9
RATIO = 32
F_REF = 250e6
GRID = np.geomspace(1e3, 1e9, 1201)


# Integration

def test_white_floor_integrates_to_its_band():
    floor = 1e-14
    rad = jitter.integrate(GRID, np.full_like(GRID, floor))
    assert rad == pytest.approx(math.sqrt(floor * (125e6 - 1e4)), rel=1e-4)


def test_integration_needs_the_whole_band():
    band = np.geomspace(20e3, 1e9, 200)
    with pytest.raises(ValueError):
        jitter.integrate(band, np.ones_like(band))
    band = np.geomspace(1e3, 100e6, 200)
    with pytest.raises(ValueError):
        jitter.integrate(band, np.ones_like(band))


def test_integration_ends_between_rows():
    # Ends that fall between rows are interpolated, so a coarse table still gives the band's integral
    band = np.array([1e3, 3e4, 2e6, 4e8])
    rad = jitter.integrate(band, 2 / band)
    assert rad == pytest.approx(math.sqrt(2 * math.log(125e6 / 1e4)), rel=1e-9)


def test_to_ps():
    assert jitter.to_ps(2 * math.pi * F0 * 1e-12, F0) == pytest.approx(1.0)


# Loop transfer

def test_first_order_high_pass_on_a_1_over_f2_source():
    amplitude, f_c = 1e3, 10e6
    shaped = jitter.ring_phase(GRID, amplitude / GRID ** 2, f_c)
    assert shaped == pytest.approx(amplitude / (GRID ** 2 + f_c ** 2), rel=1e-9)
    closed = amplitude / f_c * (math.atan(125e6 / f_c) - math.atan(1e4 / f_c))
    assert jitter.integrate(GRID, shaped) == pytest.approx(math.sqrt(closed), rel=1e-4)


def test_high_and_low_pass_sum_to_one_without_poles():
    f_c = 10e6
    assert jitter.high_pass(GRID, f_c) + jitter.low_pass(GRID, f_c) == pytest.approx(1.0, rel=1e-12)
    assert jitter.low_pass(np.array([f_c]), f_c)[0] == pytest.approx(0.5)


def test_loop_gain_sign_and_poles():
    gain = jitter.loop_gain(np.array([1e6]), 10e6, (20e6, 200e6))[0]
    expected = (10e6 / 1j / 1e6) / ((1 + 1j / 20) * (1 + 1j / 200))
    assert gain == pytest.approx(expected)
    # Integrator phase is -90 degrees and the poles add lag
    assert math.degrees(np.angle(gain)) == pytest.approx(-90 - math.degrees(math.atan(1 / 20) + math.atan(1 / 200)))
    with pytest.raises(ValueError):
        jitter.loop_gain(GRID, 10e6, (-1e6,))
    with pytest.raises(ValueError):
        jitter.high_pass(np.array([0.0, 1e6]), 10e6)


def test_second_pole_at_f_c_peaks_the_loop():
    # With a pole at f_c, G(f_c) = -(1 + j) / 2, so |1 + G|^2 = 0.5 and |G|^2 = 0.5
    f_c = 10e6
    assert jitter.high_pass(np.array([f_c]), f_c, (f_c,))[0] == pytest.approx(2.0)
    assert jitter.low_pass(np.array([f_c]), f_c, (f_c,))[0] == pytest.approx(1.0)


def test_flat_current_noise_through_the_type_i_loop():
    alpha, g, current_ratio = 0.12, 1.0, 6.6
    kappa = alpha * current_ratio
    f_c = alpha * g * F_REF / math.pi
    s_delta = 1e-16
    shaped = jitter.current_noise_phase(GRID, np.full_like(GRID, s_delta), F0, kappa, f_c)
    assert shaped == pytest.approx((F0 * kappa) ** 2 * s_delta / (GRID ** 2 + f_c ** 2), rel=1e-9)

    gain = math.sqrt(shaped[0] / s_delta)
    assert gain == pytest.approx(F0 * kappa / f_c, rel=1e-3)
    assert gain == pytest.approx(RATIO * math.pi * current_ratio / g, rel=1e-3)
    assert gain == pytest.approx(665, rel=0.01)


def test_reference_timing_passes_in_band_as_output_timing():
    f_c = 10e6
    s_timing = (1e-13) ** 2 / 1e6
    shaped = jitter.reference_side_phase(GRID, np.full_like(GRID, s_timing), RATIO, F0, f_c)
    expected = (2 * math.pi * F0) ** 2 * s_timing * jitter.low_pass(GRID, f_c)
    assert shaped == pytest.approx(expected, rel=1e-9)
    assert shaped[0] == pytest.approx(jitter.timing_to_phase(s_timing, F0), rel=1e-6)
    assert shaped[-1] < 1e-3 * shaped[0]


def test_outside_phase_is_unchanged():
    s_phi = 1e-15 * (1 + 1e6 / GRID)
    assert jitter.outside_phase(GRID, s_phi) == pytest.approx(s_phi)


# Budget

def test_budget_is_the_rss_in_either_order():
    first = (GRID, np.full_like(GRID, 1e-14))
    second = (GRID, np.full_like(GRID, 4e-14))
    ps = {name: jitter.to_ps(jitter.integrate(*table), F0) for name, table in (("a", first), ("b", second))}
    assert ps["b"] == pytest.approx(2 * ps["a"])
    expected = math.sqrt(ps["a"] ** 2 + ps["b"] ** 2)
    forward = jitter.budget({"a": first, "b": second}, F0, required=())
    backward = jitter.budget({"b": second, "a": first}, F0, required=())
    for result in (forward, backward):
        assert result["a"] == pytest.approx(ps["a"])
        assert result["b"] == pytest.approx(ps["b"])
        assert result[jitter.TOTAL] == pytest.approx(expected)


def test_budget_raises_on_a_missing_source():
    table = (GRID, np.full_like(GRID, 1e-14))
    with pytest.raises(ValueError):
        jitter.budget({"a": table, "b": None}, F0, required=())
    with pytest.raises(ValueError):
        jitter.budget({name: table for name in jitter.SOURCES[1:]}, F0)
    assert set(jitter.budget({name: table for name in jitter.SOURCES}, F0)) == {*jitter.SOURCES, jitter.TOTAL}


# Tables

def test_write_then_read_round_trips(tmp_path):
    path = tmp_path / "noise.txt"
    columns = {"ring": 1e3 / GRID ** 2, "edges": np.full_like(GRID, 3e-15)}
    jitter.write_table(path, GRID, columns, title="ring and edges at tt_0p70v_25c")
    frequencies, read = jitter.read_table(path)
    assert frequencies == pytest.approx(GRID, rel=1e-11)
    assert list(read) == ["ring", "edges"]
    for name in columns:
        assert read[name] == pytest.approx(columns[name], rel=1e-11)
    jitter.write_table(path, GRID[:3], {"ring": columns["ring"][:3]})
    assert jitter.read_table(path)[1]["ring"] == pytest.approx(columns["ring"][:3], rel=1e-11)


def test_write_sources_sums_on_one_grid(tmp_path):
    path = tmp_path / "sources.txt"
    sources = {"ring": (GRID, 1e3 / GRID ** 2), "edges": (GRID, np.full_like(GRID, 3e-15))}
    grid, columns = jitter.write_sources(path, sources, title="by source")
    frequencies, read = jitter.read_table(path)
    assert frequencies[0] == pytest.approx(jitter.LOW) and frequencies[-1] == pytest.approx(jitter.HIGH)
    assert read["ring"] == pytest.approx(1e3 / frequencies ** 2, rel=1e-9)
    assert read[jitter.TOTAL] == pytest.approx(read["ring"] + read["edges"])


GOOD = "# frequency_hz ring\n1e4 1e-12\n1e5 1e-14\n"


@pytest.mark.parametrize("text", [
    "# freq ring\n1e4 1e-12\n1e5 1e-14\n",
    "frequency_hz ring\n1e4 1e-12\n1e5 1e-14\n",
    "# frequency_hz\n1e4\n1e5\n",
    "# frequency_hz ring ring\n1e4 1 1\n1e5 1 1\n",
    "# frequency_hz ring edges\n1e4 1e-12 1e-15\n1e5 1e-14\n",
    "# frequency_hz ring\n1e4 1e-12\n1e5 x\n",
    "# frequency_hz ring\n1e4 1e-12\n1e5 -1e-14\n",
    "# frequency_hz ring\n1e4 1e-12\n1e5 nan\n",
    "# frequency_hz ring\n1e5 1e-12\n1e5 1e-14\n",
    "# frequency_hz ring\n1e5 1e-12\n1e4 1e-14\n",
    "# frequency_hz ring\n0 1e-12\n1e4 1e-14\n",
    "# frequency_hz ring\n1e4 1e-12\n",
    "",
], ids=["garbled", "no_hash", "no_columns", "repeated", "short_row", "unparsed", "negative", "nan",
        "repeated_frequency", "falling_frequency", "zero_frequency", "one_row", "empty"])
def test_read_table_refuses(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        jitter.read_table(path)


def test_read_table_names_a_short_row(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("# frequency_hz ring edges\n1e4 1e-12 1e-15\n1e5 1e-14\n")
    with pytest.raises(ValueError, match="row 3 has 2 fields"):
        jitter.read_table(path)


def test_read_table_takes_a_title_and_refuses_a_missing_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("# ring at ss_0p665v_125c\n" + GOOD)
    frequencies, columns = jitter.read_table(path)
    assert list(frequencies) == [1e4, 1e5]
    assert list(columns["ring"]) == [1e-12, 1e-14]
    with pytest.raises(ValueError):
        jitter.read_table(tmp_path / "absent.txt")
