import math

import numpy as np
import pytest

from lecuro import ring_noise
from lecuro.ring_noise import RingNoiseError, Sensitivity, StageNoise


PERIOD = 125e-12


def synthetic_edges(kicks_at, steps, count=200, jitter=0.0):
    edges = np.arange(count) * PERIOD + 10e-12
    for kick, step in zip(kicks_at, steps):
        edges[edges > kick] += step
    return edges + jitter


# Edge steps

@pytest.mark.parametrize("sign", [1, -1])
def test_edge_steps_recover_known_steps(sign):
    kicks_at = ring_noise.kick_times(20, 6, PERIOD, settle=0.5e-9)
    steps = sign * np.linspace(0.1e-12, 0.8e-12, kicks_at.size)
    edges = synthetic_edges(kicks_at, steps)
    phases, found = ring_noise.edge_steps(edges, kicks_at, PERIOD)
    assert found == pytest.approx(steps, abs=1e-16)
    earlier = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    expected = ((kicks_at - 10e-12 - earlier) / PERIOD) % 1.0
    assert phases == pytest.approx(expected, abs=1e-9)


def test_edge_steps_need_edges_either_side():
    kicks_at = np.array([1e-9, 1.2e-9])
    edges = np.arange(40) * PERIOD
    with pytest.raises(RingNoiseError):
        ring_noise.edge_steps(edges, kicks_at, PERIOD)


def test_edge_steps_refuse_unordered_edges():
    edges = np.arange(40) * PERIOD
    edges[5] = edges[3]
    with pytest.raises(RingNoiseError):
        ring_noise.edge_steps(edges, np.array([2e-9]), PERIOD)


# Records

def test_spectrum_reads(tmp_path):
    path = tmp_path / "noise.data"
    rows = [f"{f:.6e} 1e-12" for f in np.logspace(3, 9, 61)]
    path.write_text(" frequency onoise_spectrum\n" + "\n".join(rows) + "\n")
    frequency, spectrum = ring_noise.read_spectrum(path)
    assert frequency.size == 61 and np.all(spectrum == 1e-12)


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum\n",
    " frequency onoise_spectrum\n1e3 1e-12\n1e9 nan-ish\n",
    " frequency other\n1e3 1e-12\n1e6 1e-12\n1e9 1e-12\n",
    " frequency onoise_spectrum\n1e3 1e-12\n1e6 1e-12\n",
])
def test_spectrum_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "noise.data"
    path.write_text(text)
    with pytest.raises(RingNoiseError):
        ring_noise.read_spectrum(path)


def test_spectrum_refuses_missing_file(tmp_path):
    with pytest.raises(RingNoiseError):
        ring_noise.read_spectrum(tmp_path / "absent.data")


def test_operating_point_check():
    good = "v(xring.stage1) = 7.554e-03\nn.xring.nm20#di = 7.0e-01\n"
    ring_noise.check_operating_point(good, 0.7, "good")
    with pytest.raises(RingNoiseError):
        ring_noise.check_operating_point(good + "n.xring.nm21#t = -4.93e+05\n", 0.7, "bad")
    with pytest.raises(RingNoiseError):
        ring_noise.check_operating_point("no values here\n", 0.7, "empty")


# Phase noise

def test_free_running_flat_white_closed_form():
    h = 2e4
    s_white = 4e-22
    phases = np.arange(12) / 12
    frequency = np.logspace(3, 9, 61)
    sensitivity = Sensitivity(np.linspace(0.01, 0.99, 24), np.full(24, h), PERIOD, 1e-17)
    noise = StageNoise(frequency, phases, np.full((12, 61), s_white))
    f, s_phi = ring_noise.free_running(sensitivity, noise)

    # A white current i into a node with constant h moves the phase at 2 pi f0 h i, so the
    # one-sided phase PSD is (2 pi f0 h)^2 S / (2 pi f)^2 per node, three nodes in all.
    f0 = 1 / PERIOD
    expected = 3 * (f0 * h) ** 2 * s_white / frequency ** 2
    assert s_phi == pytest.approx(expected, rel=1e-12)


def test_free_running_flicker_is_averaged_before_squaring():
    frequency = np.logspace(3, 9, 61)
    phases = np.arange(8) / 8
    flicker = 1e-20 * (1e3 / frequency)
    density = np.tile(flicker, (8, 1))
    density -= density[:, -1:]
    sensitivity = Sensitivity(phases + 1 / 16, np.where(phases < 0.5, 1e4, -1e4), PERIOD, 1e-17)
    _, s_phi = ring_noise.free_running(sensitivity, StageNoise(frequency, phases, density))
    # An h that is odd over the cycle cancels a source that is alike at every phase
    assert np.max(s_phi) < 1e-6 * 3 * (1e4 / PERIOD) ** 2 * 1e-20 / 1e6


def test_free_running_refuses_bad_shapes():
    frequency = np.logspace(3, 9, 61)
    sensitivity = Sensitivity(np.array([0.1, 0.6]), np.array([1.0, 2.0]), PERIOD, 1e-17)
    with pytest.raises(RingNoiseError):
        ring_noise.free_running(sensitivity, StageNoise(frequency, np.arange(8) / 8, np.ones((7, 61))))
    with pytest.raises(RingNoiseError):
        ring_noise.free_running(sensitivity, StageNoise(frequency, np.arange(8)[::-1] / 8, np.ones((8, 61))))


def test_ring_jitter_integrates_through_loop():
    frequency = np.logspace(3, 9, 61)
    s_phi = 1e-7 * (1e6 / frequency) ** 2
    value = ring_noise.ring_jitter_ps(frequency, s_phi, 9.5e6, 8e9)
    assert 0 < value < ring_noise.jitter.to_ps(math.sqrt(1e-7 * 1e12 / 1e4), 8e9)
