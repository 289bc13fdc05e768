import math

import numpy as np
import pytest

from lecuro import bands
from lecuro.bands import BandError


def geometric_bands(count=8, first=6e9, step=0.02, width=0.03):
    """Bands whose centres rise by `step` and whose widths are `width` of their centres."""
    centre = first * (1 + step) ** np.arange(count)
    return centre * (1 - width / 2), centre * (1 + width / 2)


# Known answers

def test_centres_widths_and_overlap_of_even_bands():
    f_low, f_high = geometric_bands()
    assert bands.centres(f_low, f_high) == pytest.approx(6e9 * 1.02 ** np.arange(8), rel=1e-12)
    assert bands.widths(f_low, f_high) == pytest.approx(np.full(8, 0.03), rel=1e-12)
    # Half-widths of 1.5 % of each centre over a 2 % step: (0.015 c + 0.015 c 1.02 - 0.02 c) / 0.02 c
    assert bands.overlaps(f_low, f_high) == pytest.approx(np.full(7, (0.015 * 2.02 - 0.02) / 0.02), rel=1e-9)
    assert bands.steps(f_low, f_high) == pytest.approx(np.full(7, 0.02), rel=1e-9)


def test_hand_built_bands():
    f_low = np.array([5.70, 5.90, 6.00, 6.30]) * 1e9
    f_high = np.array([6.00, 6.10, 6.40, 6.50]) * 1e9
    # Centres 5.85, 6.00, 6.20, 6.40; overlaps 0.10 / 0.15, 0.10 / 0.20, 0.10 / 0.20
    summary = bands.summarize(f_low, f_high)
    assert summary.bottom == 5.70e9
    assert summary.top == 6.50e9
    assert summary.overlap_min == pytest.approx(0.5)
    assert summary.overlap_code == 1
    assert summary.width_max == pytest.approx(0.40 / 6.20)
    assert summary.width_code == 2
    assert summary.step_max == pytest.approx(0.20 / 6.00)
    assert summary.step_max_code == 1
    assert summary.step_min == pytest.approx(0.15 / 5.85)
    assert summary.step_min_code == 0


def test_overlap_catches_a_factor_of_two():
    f_low, f_high = geometric_bands(width=0.03)
    narrow = bands.overlaps(*geometric_bands(width=0.015))
    # Halving every width halves the edges' reach past the centres, so the overlap is not halved
    # but moves from 0.515 to -0.2425
    assert bands.overlaps(f_low, f_high)[0] == pytest.approx(0.515, abs=1e-9)
    assert narrow[0] == pytest.approx(-0.2425, abs=1e-9)


def test_overlap_sign_when_bands_leave_a_gap():
    f_low = np.array([6.0, 6.3]) * 1e9
    f_high = np.array([6.2, 6.5]) * 1e9
    assert bands.overlaps(f_low, f_high)[0] == pytest.approx(-1 / 3)


def test_swapped_edges_fail():
    f_low, f_high = geometric_bands()
    with pytest.raises(BandError):
        bands.summarize(f_high, f_low)


def test_worst_is_found_in_both_orders():
    f_low, f_high = geometric_bands(count=6)
    # Widen band 1 and then band 4 by pulling its low edge down, one at a time
    for code in (1, 4):
        low = f_low.copy()
        low[code] = (f_low[code] + f_low[code - 1]) / 2
        summary = bands.summarize(low, f_high)
        assert summary.width_code == code
        assert summary.overlap_code == code
        assert summary.width_max > 0.03
    # Narrow one pair at the start and then at the end
    for pair in (0, 4):
        high = f_high.copy()
        high[pair] = f_high[pair] * 0.99
        summary = bands.summarize(f_low, high)
        assert summary.overlap_code == pair


def test_steps_pick_both_extremes_in_both_orders():
    for rises in (np.array([0.05, 0.01, 0.02, 0.005]), np.array([0.005, 0.02, 0.01, 0.05])):
        centre = 6e9 * np.cumprod(np.concatenate(([1.0], 1 + rises)))
        summary = bands.summarize(centre * 0.99, centre * 1.01)
        assert summary.step_max == pytest.approx(0.05)
        assert summary.step_min == pytest.approx(0.005)
        assert summary.step_max_code == int(np.argmax(rises))
        assert summary.step_min_code == int(np.argmin(rises))


def test_alpha_from_width_and_share_span():
    # A 4 % band over a window 0.26 wide is alpha = 0.04 / 0.26
    assert bands.alpha(5.88e9, 6.12e9, 0.37, 0.63) == pytest.approx(0.04 / 0.26)
    # A narrower window span doubles it
    assert bands.alpha(5.88e9, 6.12e9, 0.435, 0.565) == pytest.approx(0.08 / 0.26)
    with pytest.raises(BandError):
        bands.alpha(5.88e9, 6.12e9, 0.63, 0.37)
    with pytest.raises(BandError):
        bands.alpha(6.12e9, 5.88e9, 0.37, 0.63)
    with pytest.raises(BandError):
        bands.alpha(5.88e9, math.nan, 0.37, 0.63)


def test_nearest_code():
    f_low, f_high = geometric_bands(count=20, first=6e9, step=0.02)
    assert bands.nearest_code(f_low, f_high, 7e9) == int(round(math.log(7 / 6) / math.log(1.02)))


# Garbled input

def test_missing_or_garbled_edges_fail():
    f_low, f_high = geometric_bands()
    with pytest.raises(BandError):
        bands.summarize(f_low[:-1], f_high)
    with pytest.raises(BandError):
        bands.summarize(f_low, f_high, codes=64)
    with pytest.raises(BandError):
        bands.summarize(np.where(np.arange(8) == 3, np.nan, f_low), f_high)
    with pytest.raises(BandError):
        bands.summarize(f_low[:1], f_high[:1])
    with pytest.raises(BandError):
        bands.summarize(-f_high, -f_low)
    with pytest.raises(BandError):
        bands.summarize([[6e9, 6.1e9]], [[6.2e9, 6.3e9]])


def test_edges_that_fall_with_the_code_fail():
    f_low, f_high = geometric_bands()
    low, high = f_low.copy(), f_high.copy()
    low[[3, 4]] = low[[4, 3]]
    with pytest.raises(BandError):
        bands.summarize(low, f_high)
    high[[5, 6]] = high[[6, 5]]
    with pytest.raises(BandError):
        bands.summarize(f_low, high)


# Window edge from a scan

def test_flip_level_between_last_false_and_first_true():
    levels = np.linspace(0.34, 0.40, 7)
    decisions = levels > 0.365
    middle, gap = bands.flip_level(levels, decisions)
    assert middle == pytest.approx(0.365)
    assert gap == pytest.approx(0.005)


def test_flip_level_covers_disagreeing_decisions():
    levels = np.linspace(0.60, 0.66, 7)
    decisions = np.array([0, 0, 1, 0, 1, 1, 1], dtype=bool)
    middle, gap = bands.flip_level(levels, decisions)
    assert middle == pytest.approx(0.625)
    assert gap == pytest.approx(0.015)


def test_flip_level_rejects_a_bad_scan():
    levels = np.linspace(0.34, 0.40, 7)
    with pytest.raises(BandError):
        bands.flip_level(levels, np.zeros(7, dtype=bool))
    with pytest.raises(BandError):
        bands.flip_level(levels, levels < 0.37)
    with pytest.raises(BandError):
        bands.flip_level(levels[::-1], levels[::-1] > 0.37)
    with pytest.raises(BandError):
        bands.flip_level(levels, (levels > 0.37)[:-1])
    with pytest.raises(BandError):
        bands.flip_level(np.where(levels > 0.38, np.nan, levels), levels > 0.37)


def test_value_at_a_single_crossing():
    vfilt = np.linspace(0.18, -0.02, 201)
    share = 0.5 + 0.5 * np.tanh((0.08 - vfilt) / 0.03)
    current = 100e-6 + 20e-6 * share
    at = bands.value_at(share, current, 0.63)
    assert at == pytest.approx(100e-6 + 20e-6 * 0.63, rel=1e-6)
    # Sweeps in both directions give the same answer
    assert bands.value_at(share[::-1], current[::-1], 0.63) == pytest.approx(at)
    level = bands.value_at(share, vfilt, 0.37)
    assert level == pytest.approx(0.08 - 0.03 * math.atanh(2 * 0.37 - 1), abs=2e-5)


def test_value_at_exact_point():
    assert bands.value_at([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 0.2) == pytest.approx(2.0)


def test_value_at_rejects_no_or_many_crossings():
    with pytest.raises(BandError):
        bands.value_at([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 0.5)
    with pytest.raises(BandError):
        bands.value_at([0.1, 0.4, 0.1], [1.0, 2.0, 3.0], 0.3)
    with pytest.raises(BandError):
        bands.value_at([0.1, 0.2], [1.0, 2.0, 3.0], 0.15)
    with pytest.raises(BandError):
        bands.value_at([0.1, math.nan, 0.3], [1.0, 2.0, 3.0], 0.15)


# Tuning-curve table

def load_script(name):
    import importlib.util
    from pathlib import Path
    script = Path(__file__).resolve().parents[1] / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_script", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_plot_script():
    return load_script("plot_tuning")


def test_plot_reads_the_band_table(tmp_path):
    plot = load_plot_script()
    lines = [f"# band {code} {6 + code / 100:.5f} {6.1 + code / 100:.5f} {6.05 + code / 100:.5f} 1 2 0.3 0.6"
             for code in range(64)]
    (tmp_path / "command.log").write_text("f_top_ghz = 6.73\n" + "\n".join(lines) + "\n")
    rows = plot.read_run(tmp_path)
    assert rows[5] == pytest.approx((6.05, 6.15, 6.10))
    (tmp_path / "command.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SystemExit):
        plot.read_run(tmp_path)


def bands_bench():
    return load_script("bands")


def write_sweep(path, levels):
    share = 0.5 - 8 * (levels - 0.08)
    rows = ["v(vfilt) i(vring) i(vtail) i(vfine) i(vwa) i(vwb)"]
    for level, x in zip(levels, share):
        rows.append(f"{level:.6e} {50e-6 + x * 1e-6:.6e} 14e-6 {x * 9e-6:.6e} {x * 2e-6:.6e} {(1 - x) * 2e-6:.6e}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("downward", [False, True])
def test_a_sweep_read_either_way_rises(tmp_path, downward):
    from types import SimpleNamespace

    bench = bands_bench()
    corner = SimpleNamespace(folder=tmp_path, temperature=-40.0)
    levels = np.arange(0.06, 0.1 + 1e-9, 0.01)
    write_sweep(tmp_path / f"{bench.sweep_name(corner, 31)}.data", levels[::-1] if downward else levels)
    found = bench.read_code(corner, 31, (0.06, 0.1, 0.01))
    assert np.all(np.diff(found["vfilt"]) > 0)
    assert found["replica"][0] == pytest.approx(0.66) and found["replica"][-1] == pytest.approx(0.34)
    text = bench.sweep_text(corner, 31, (0.06, 0.1, 0.01), downward)
    assert ("0.100000 0.060000 -0.010000" in text) == downward


def test_a_garbled_sweep_fails(tmp_path):
    from types import SimpleNamespace

    bench = bands_bench()
    corner = SimpleNamespace(folder=tmp_path, temperature=-40.0)
    write_sweep(tmp_path / f"{bench.sweep_name(corner, 31)}.data", np.array([0.06, 0.08, 0.07, 0.09, 0.1]))
    with pytest.raises(bench.BenchError):
        bench.read_code(corner, 31, (0.06, 0.1, 0.01))


def test_the_code_that_stopped_the_sweep_deck_runs_downward_first(tmp_path, monkeypatch):
    from types import SimpleNamespace

    from lecuro import fit

    bench = bands_bench()
    corner = SimpleNamespace(folder=tmp_path, temperature=-40.0, retried=[])
    span = (0.06, 0.1, 0.01)
    levels = np.arange(0.06, 0.1 + 1e-9, 0.01)
    tried = []

    def deck_run(corner, name, text):
        write_sweep(tmp_path / f"{bench.sweep_name(corner, 0)}.data", levels)
        return f"{fit.TRANSIENT_OP}\nstopped by the fit\n"

    def either(corner, label, build):
        tried.append(label)
        code = int(label.split("_")[2])
        # code 31 finds an operating point downward only, code 63 either way
        if code == 31 and not label.endswith("_downward"):
            raise fit.FitError(label)
        write_sweep(tmp_path / f"{bench.sweep_name(corner, code)}.data", levels[::-1] if label.endswith("_downward") else levels)

    monkeypatch.setattr(bench, "codes_deck", lambda *arguments: "")
    monkeypatch.setattr(bench, "run_loose", deck_run)
    monkeypatch.setattr(fit, "run_window_either", either)
    sweeps, alone = bench.sweep_codes(corner, 0.4, "sweeps", {0: span, 31: span, 63: span})
    assert alone == [31, 63]
    assert tried == ["sweep_-40_31_alone_downward", "sweep_-40_63_alone"]
    assert set(sweeps) == {0, 31, 63} and np.all(np.diff(sweeps[31]["vfilt"]) > 0)

    # where the downward sweep fails too, the upward one is still tried before the bench gives up
    tried.clear()

    def never(corner, label, build):
        tried.append(label)
        raise fit.FitError(label)

    monkeypatch.setattr(fit, "run_window_either", never)
    with pytest.raises(fit.FitError):
        bench.sweep_codes(corner, 0.4, "sweeps", {0: span, 31: span})
    assert tried == ["sweep_-40_31_alone_downward", "sweep_-40_31_alone"]

    # a deck that ran to its end left no code stopped, so a code missing from it goes upward first
    tried.clear()
    monkeypatch.setattr(bench, "run_loose", lambda corner, name, text: (deck_run(corner, name, text), "analysis done\n")[1])
    monkeypatch.setattr(fit, "run_window_either", either)
    bench.sweep_codes(corner, 0.4, "sweeps", {0: span, 63: span})
    assert tried == ["sweep_-40_63_alone"]
