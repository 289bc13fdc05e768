import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lecuro.measure import MeasureError

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "cells" / "band_centres.py"
spec = importlib.util.spec_from_file_location("band_centres", SCRIPT)
band_centres = importlib.util.module_from_spec(spec)
spec.loader.exec_module(band_centres)


def test_fit_recovers_a_power_law():
    currents = np.array([50e-6, 120e-6, 240e-6])
    frequencies = 3e9 * (currents / 50e-6) ** 0.75
    fit = band_centres.fit_log_frequency(currents, frequencies)
    centre = band_centres.centres_from_currents([80e-6], fit)[0]
    assert centre == pytest.approx(3e9 * 1.6 ** 0.75, rel=1e-9)


def test_fit_rejects_missing_or_garbled_points():
    with pytest.raises(MeasureError):
        band_centres.fit_log_frequency([50e-6, 100e-6], [3e9, 5e9])
    with pytest.raises(MeasureError):
        band_centres.fit_log_frequency([50e-6, 50e-6, 100e-6], [3e9, 3e9, 5e9])
    with pytest.raises(MeasureError):
        band_centres.fit_log_frequency([50e-6, 80e-6, 100e-6], [3e9, 0.0, 5e9])


def test_largest_step_finds_the_worst_in_either_order():
    centres = 4e9 * 1.02 ** np.arange(10)
    centres[6:] *= 1.01
    step, code, steps = band_centres.largest_step(centres)
    assert step == pytest.approx(1.02 * 1.01 - 1)
    assert code == 5
    assert steps.size == 9

    centres = 4e9 * 1.02 ** np.arange(10)
    centres[:3] /= 1.01
    step, code, _ = band_centres.largest_step(centres)
    assert code == 2
    assert step == pytest.approx(1.02 * 1.01 - 1)


def test_largest_step_rejects_a_falling_or_broken_curve():
    with pytest.raises(MeasureError, match="falls from code 2"):
        band_centres.largest_step([4.0e9, 4.1e9, 4.2e9, 4.15e9])
    with pytest.raises(MeasureError):
        band_centres.largest_step([4.0e9, float("nan"), 4.2e9])
    with pytest.raises(MeasureError):
        band_centres.largest_step([4.0e9])
