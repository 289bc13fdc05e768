import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lecuro import mismatch
from lecuro.mismatch import MismatchError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"


def devices(count, nfin, prefix="M", model="nmos_lvt"):
    return "\n".join(f"{prefix}{index} d{index} g s vss {model} l=20n nfin={nfin}" for index in range(count))


def shifts(text, seed="seed_01"):
    _, draws = mismatch.apply(text, seed)
    return np.array(list(draws.values()))


# Draw statistics

def test_one_fin_draw_has_ten_millivolt_sigma():
    values = shifts(devices(4000, 1))
    assert abs(values.mean()) < 0.5e-3
    assert 9.6e-3 < values.std() < 10.4e-3
    within = np.mean(np.abs(values) < 10e-3)
    assert 0.66 < within < 0.71


def test_sigma_scales_with_inverse_root_of_fins():
    values = shifts(devices(4000, 16))
    assert 2.4e-3 < values.std() < 2.6e-3

    one = shifts("M7 d g s vss nmos_lvt l=20n nfin=1")
    four = shifts("M7 d g s vss nmos_lvt l=20n nfin=4")
    thirty_two = shifts("M7 d g s vss nmos_lvt l=20n nfin=32")
    assert four[0] == pytest.approx(one[0] / 2, rel=1e-12)
    assert thirty_two[0] == pytest.approx(one[0] / np.sqrt(32), rel=1e-12)
    assert mismatch.sigma(4) == pytest.approx(5e-3)


# Seeds

def test_same_seed_gives_same_draw():
    text = devices(50, 2)
    assert mismatch.apply(text, "seed_03") == mismatch.apply(text, "seed_03")
    assert mismatch.apply(text, "seed_03") == mismatch.apply(text, mismatch.SEEDS["seed_03"])


def test_different_seed_gives_different_draw():
    text = devices(500, 1)
    first, second = shifts(text, "seed_01"), shifts(text, "seed_02")
    assert np.all(first != second)
    assert abs(np.corrcoef(first, second)[0, 1]) < 0.15


def test_seeds_are_twelve_distinct_integers():
    assert list(mismatch.SEEDS) == [f"seed_{index:02d}" for index in range(1, 13)]
    assert len(set(mismatch.SEEDS.values())) == 12
    with pytest.raises(MismatchError):
        mismatch.apply(devices(1, 1), "seed_13")
    with pytest.raises(MismatchError):
        mismatch.apply(devices(1, 1), -4)


def test_draw_follows_the_device_not_its_place():
    alone = mismatch.apply(".subckt a x y\nM1 x y vss vss nmos_lvt l=20n nfin=2\n.ends\n", "seed_05")[1]
    together = mismatch.apply(
        ".subckt b x\nM1 x x vss vss nmos_lvt l=20n nfin=2\n.ends\n"
        ".subckt a x y\nM1 x y vss vss nmos_lvt l=20n nfin=2\n.ends\n", "seed_05")[1]
    assert together["a/M1"] == alone["a/M1"]
    assert together["b/M1"] != together["a/M1"]


# Which lines

NETLIST = """\
* cell
**.subckt cell in out vdd vss
.include other.sp
Ra in va {50k*rscale}
Ca va vss {300f*cscale}
M1 out in vss vss nmos_slvt l=20n nfin=8
NM2 out in vdd vdd pmos_lvt l=20n
+ nfin=3
x1 out vdd vss buffer
nosc out phase osc_model f0=1e9
vbias va 0 0.35
* M9 d g s b nmos_lvt l=20n nfin=1
**.ends
"""


def test_every_transistor_and_nothing_else():
    text, draws = mismatch.apply(NETLIST, "seed_02")
    assert list(draws) == ["cell/M1", "cell/NM2"]

    before, after = NETLIST.splitlines(), text.splitlines()
    assert len(before) == len(after)
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert changed == [5, 7]
    for index, key in ((5, "cell/M1"), (7, "cell/NM2")):
        match = re.fullmatch(re.escape(before[index]) + r" delvtrand=(\S+)", after[index])
        assert match
        assert float(match.group(1)) == pytest.approx(draws[key], rel=1e-5)
    assert text.count("delvtrand") == 2


# Bad input

@pytest.mark.parametrize("text", [
    "",
    "   \n\n",
    "* only a comment\nR1 a b 1k\n",
    "M1 d g s vss nmos_lvt l=20n\n",
    "M1 d g s nmos_lvt l=20n nfin=2\n",
    "M1 d g s vss nmos_lvt l=20n nfin=2 nfin=4\n",
    "M1 d g s vss nmos_lvt l=20n nfin=0\n",
    "M1 d g s vss nmos_lvt l=20n nfin=x2\n",
    "M1 d g s vss nmos_lvt l=20n nfin=2 delvtrand=1m\n",
    "M1 d g s vss nmos_lvt l=20n nfin=2\nM1 d g s vss nmos_lvt l=20n nfin=2\n",
    "M1 d g s vss nch l=20n nfin=2\n",
])
def test_garbled_or_empty_netlist_fails(text):
    with pytest.raises(MismatchError):
        mismatch.apply(text, "seed_01")


# The kit's model takes delvtrand as a threshold shift

def test_delvtrand_moves_the_threshold_in_ngspice(tmp_path):
    drawn = """\
n1 d1 g1 0 0 nmos_lvt l=20n nfin=1
n2 d2 g2 s s pmos_lvt l=20n nfin=1
"""
    text, draws = mismatch.apply(drawn, "seed_04")
    shift_n, shift_p = draws["/n1"], draws["/n2"]
    assert min(abs(shift_n), abs(shift_p)) > 2e-3

    # Each drawn device beside an undrawn twin whose gate drive is larger by the drawn shift
    deck = f"""* delvtrand check
.include {KIT / 'ngspice' / '7nm_TT.pm'}
vg1 g1 0 0.30
vg3 g3 0 {0.30 + shift_n}
vd1 d1 0 0.7
vd3 d3 0 0.7
vs s 0 0.7
vg2 g2 0 0.40
vg4 g4 0 {0.40 - shift_p}
vd2 d2 0 0
vd4 d4 0 0
{text}
n3 d3 g3 0 0 nmos_lvt l=20n nfin=1
n4 d4 g4 s s pmos_lvt l=20n nfin=1
.control
pre_osdi {KIT / 'osdi' / 'bsimcmg.osdi'}
op
print i(vd1) i(vd3) i(vd2) i(vd4)
.endc
.end
"""
    path = tmp_path / "check.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"^i\((vd\d)\)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    assert set(found) == {"vd1", "vd2", "vd3", "vd4"}, result.stdout + result.stderr
    current = {name: float(value) for name, value in found.items()}

    assert current["vd1"] == pytest.approx(current["vd3"], rel=1e-4)
    assert current["vd2"] == pytest.approx(current["vd4"], rel=1e-4)



# Groups of devices

GROUPED = """.subckt amp in out vdd vss
M20a out in m20 vss nmos_lvt l=20n nfin=2
M20b m20 in vss vss nmos_lvt l=20n nfin=2
M22 out in vdd vdd pmos_lvt l=20n nfin=4
M120 x in vss vss nmos_lvt l=20n nfin=1
.ends amp
.subckt other in out vdd vss
M20a out in vss vss nmos_lvt l=20n nfin=2
.ends other
"""


def test_group_draws_only_its_devices_with_the_whole_draw():
    whole, every = mismatch.apply(GROUPED, "seed_03")
    text, some = mismatch.apply(GROUPED, "seed_03", only=mismatch.group(["amp/M20[a-z]?"]))
    assert sorted(some) == ["amp/M20a", "amp/M20b"]
    for key, value in some.items():
        assert value == every[key]
    assert text.count("delvtrand=") == 2
    assert "M22 out in vdd vdd pmos_lvt l=20n nfin=4\n" in text


def test_group_patterns_match_whole_names_in_their_own_subcircuit():
    test = mismatch.group(["amp/M2[02][a-z]?", "OTHER/m20a"])
    assert test("amp/M20b") and test("amp/M22") and test("other/M20a")
    assert not test("amp/M120") and not test("other/M20b")


def test_a_group_that_draws_nothing_or_a_garbled_pattern_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(GROUPED, "seed_01", only=mismatch.group(["amp/M99"]))
    with pytest.raises(MismatchError):
        mismatch.group(["M20"])
    with pytest.raises(MismatchError):
        mismatch.group(["amp/M20("])
