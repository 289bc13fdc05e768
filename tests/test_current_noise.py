import math
from pathlib import Path

import numpy as np
import pytest

from lecuro import current_noise

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def test_unknown_device_raises():
    assert current_noise.device_group("n.xring.nm12") == "load_own"
    assert current_noise.device_group("r.xbias.r3") == "bias_filter"
    with pytest.raises(current_noise.NoiseError):
        current_noise.device_group("n.xwin.nm1")
    with pytest.raises(current_noise.NoiseError):
        current_noise.device_group("n.xring.nm99")


def test_two_resistors():
    # 1k from the source to out and 3k to ground, at ngspice's default 27 C
    frequency, devices, total = current_noise.noise_densities(CASES / "noise_two_resistors.raw")
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    expected = {"r1": four_kt * 1e3 * 0.75 ** 2, "r2": four_kt * 3e3 * 0.25 ** 2}
    assert frequency.size == 11
    assert set(devices) == set(expected)
    for name, power in expected.items():
        assert np.allclose(devices[name] ** 2, power, rtol=0.01)
    assert np.allclose(total ** 2, four_kt * 750, rtol=0.01)


def test_garbled_or_missing_output_raises(tmp_path):
    with pytest.raises(current_noise.NoiseError):
        current_noise.noise_densities(tmp_path / "absent.raw")
    lines = (CASES / "noise_two_resistors.raw").read_text().splitlines()
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(current_noise.NoiseError):
        current_noise.noise_densities(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("\n".join(lines[:-1] + ["\tnan?"]) + "\n")
    with pytest.raises(current_noise.NoiseError):
        current_noise.noise_densities(garbled)


def test_table_round_trip(tmp_path):
    frequency = np.geomspace(1e3, 1e9, 61)
    groups = {group: np.full(frequency.size, 1e-12 * (k + 1)) for k, group in enumerate(current_noise.GROUPS)}
    path = tmp_path / "table.txt"
    current_noise.write_table(path, frequency, groups)
    read_frequency, read_groups = current_noise.read_table(path)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read_groups["cdac"], groups["cdac"])
    path.write_text(path.read_text().replace("# frequency_hz", "# frequency"))
    with pytest.raises(current_noise.NoiseError):
        current_noise.read_table(path)
    with pytest.raises(current_noise.NoiseError):
        current_noise.read_table(tmp_path / "absent.txt")
