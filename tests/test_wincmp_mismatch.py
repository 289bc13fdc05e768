import importlib.util
from pathlib import Path

import numpy as np
import pytest

AID = Path(__file__).resolve().parents[1] / "benches" / "aid" / "wincmp_mismatch.py"


@pytest.fixture(scope="module")
def aid():
    spec = importlib.util.spec_from_file_location("wincmp_mismatch", AID)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Trip level on a staircase

def test_trip_is_between_last_low_and_first_high(aid):
    levels = [0.60, 0.61, 0.62, 0.63, 0.64]
    assert aid.trip(np.array([False, False, True, True, True]), levels) == pytest.approx(0.615)


def test_trip_needs_one_clean_rise(aid):
    levels = [0.60, 0.61, 0.62, 0.63]
    assert np.isnan(aid.trip(np.array([False, True, False, True]), levels))
    assert np.isnan(aid.trip(np.array([True, True, True, True]), levels))
    assert np.isnan(aid.trip(np.array([False, False, False, False]), levels))


# Staircase source

def test_staircase_holds_each_level_through_its_decision(aid):
    levels = [1.0, 2.0, 3.0]
    values = [float(value) for value in aid.staircase(levels, 1e-6).split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    for step, level in enumerate(levels):
        decision = aid.FIRST + step * aid.PERIOD
        assert np.interp(decision, times, currents) == pytest.approx(level * 1e-6)


# Crossings for the decision time

def test_crossings_find_each_edge_in_its_own_direction(aid):
    t = np.linspace(0, 4e-9, 4001)
    wave = np.where((t > 1e-9) & (t < 3e-9), 0.7, 0.0)
    rises = aid.crossings(t, wave, 0.35, True)
    falls = aid.crossings(t, wave, 0.35, False)
    assert rises == pytest.approx([1.0005e-9], abs=1e-12)
    assert falls == pytest.approx([2.9995e-9], abs=1e-12)
