import importlib.util
from pathlib import Path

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
