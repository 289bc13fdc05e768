import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("gain", Path(__file__).resolve().parents[1] / "benches" / "cells" / "gain.py")
gain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gain)

LOG = """Doing analysis at TEMP = 25.000000
vrep_mv = 81.485
dv_dd_mv = -166.551
g_ring_t5 = 1.24444
analysis done
"""


def test_figures_reads_named_values():
    values = gain.figures(LOG, ["vrep_mv", "dv_dd_mv", "g_ring_t5"])
    assert values == {"vrep_mv": 81.485, "dv_dd_mv": -166.551, "g_ring_t5": 1.24444}


def test_figures_keeps_names_apart():
    values = gain.figures(LOG, ["g_ring_t5", "vrep_mv"])
    assert values["g_ring_t5"] == pytest.approx(1.24444)
    assert values["vrep_mv"] == pytest.approx(81.485)


def test_missing_figure_stops():
    with pytest.raises(SystemExit):
        gain.figures(LOG, ["vrep_mv", "g_window_t5"])


def test_failed_measure_stops():
    with pytest.raises(SystemExit):
        gain.figures(LOG.replace("analysis done", " meas dc slope_r find ring_slope at=0.08 failed!\nanalysis done"), ["vrep_mv"])


def test_unfinished_run_stops():
    with pytest.raises(SystemExit):
        gain.figures(LOG.replace("analysis done\n", ""), ["vrep_mv"])


def test_garbled_value_stops():
    with pytest.raises(SystemExit):
        gain.figures(LOG.replace("81.485", "8l.485"), ["vrep_mv"])


def test_operating_point_warning_does_not_stop():
    log = LOG.replace("analysis done", "Warning: Dynamic gmin stepping failed\nanalysis done")
    assert gain.figures(log, ["vrep_mv"]) == {"vrep_mv": 81.485}


# Filter level falling as d rises, 2 x 85 mV per unit d, and a share that falls with vfilt
VREP = 0.085
SHARES_D = gain.share_of_delay([0.5, 0.75, 1.0, 1.25, 1.5])
SWEEP = np.arange(VREP - 0.07, VREP + 0.07, 0.5e-3)


def linear_share(slope, centre_level):
    return 0.5 - slope * (SWEEP - centre_level) / (2 * VREP)


def curve():
    return gain.level_curve(SHARES_D, 2 * VREP * (1 - SHARES_D))


def test_share_of_delay_is_half_at_quadrature():
    assert gain.share_of_delay(1.0) == pytest.approx(0.5)
    assert gain.share_of_delay(1.5) == pytest.approx(0.75)


def test_gain_and_centre_known_answer():
    # g = 1.2 everywhere, x = 0.5 at 3.4 mV above vrep, so d = 0.48 and the centre 0.04 ns early
    found, centre = gain.gains(curve(), SWEEP, linear_share(1.2, VREP + 0.0034))
    for position in gain.POSITIONS:
        assert found[position] == pytest.approx(1.2, rel=2e-3)
    assert centre == pytest.approx(-0.04, abs=1e-3)


def test_centre_late_has_the_other_sign():
    _, centre = gain.gains(curve(), SWEEP, linear_share(0.9, VREP - 0.0034))
    assert centre == pytest.approx(0.04, abs=1e-3)


def test_gain_follows_the_local_slope():
    # slope 0.6 above vrep and 1.2 below, so x = 0.63 (below vrep) sees twice the gain of x = 0.37
    share = np.where(SWEEP > VREP, 0.5 - 0.6 * (SWEEP - VREP) / (2 * VREP), 0.5 - 1.2 * (SWEEP - VREP) / (2 * VREP))
    found, _ = gain.gains(curve(), SWEEP, share)
    assert found[0.37] == pytest.approx(0.6, rel=0.02)
    assert found[0.63] == pytest.approx(1.2, rel=0.02)


def test_share_out_of_reach_fails():
    with pytest.raises(gain.GainError):
        gain.gains(curve(), SWEEP, 0.5 - 0.1 * (SWEEP - VREP) / (2 * VREP))


def test_share_rising_with_vfilt_fails():
    with pytest.raises(gain.GainError):
        gain.crossing(SWEEP, 1 - linear_share(1.0, VREP), 0.37)


def test_level_outside_measured_span_fails():
    # the centre lies beyond d = 0.75, the last delay measured
    with pytest.raises(gain.GainError):
        gain.gains(curve(), SWEEP, linear_share(1.0, VREP - 0.05))


def test_level_curve_rising_fails():
    with pytest.raises(gain.GainError):
        gain.level_curve(SHARES_D, 2 * VREP * SHARES_D)


def test_level_curve_too_few_points_fails():
    with pytest.raises(gain.GainError):
        gain.level_curve(SHARES_D[:3], 2 * VREP * (1 - SHARES_D[:3]))


def test_inline_centre_both_orders():
    delays = [0.5, 0.75, 1.0, 1.25, 1.5]
    shares = [0.27, 0.39, 0.51, 0.63, 0.75]
    assert gain.inline_centre(delays, shares) == pytest.approx(-0.0208, abs=1e-3)
    assert gain.inline_centre(delays[::-1], shares[::-1]) == pytest.approx(-0.0208, abs=1e-3)


def test_inline_centre_never_reached_fails():
    with pytest.raises(gain.GainError):
        gain.inline_centre([0.5, 1.0, 1.5], [0.55, 0.6, 0.7])


def test_worst_signed_keeps_sign_in_both_orders():
    assert gain.worst_signed([0.03, -0.07, 0.05]) == -0.07
    assert gain.worst_signed([0.05, -0.07, 0.03][::-1]) == -0.07
    assert gain.worst_signed([0.08, -0.07]) == 0.08
    assert gain.worst_signed([-0.07, 0.08]) == 0.08
