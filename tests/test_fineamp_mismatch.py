import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "fineamp_mismatch", Path(__file__).resolve().parents[1] / "benches" / "aid" / "fineamp_mismatch.py")
aid = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(aid)

NETLIST = """.subckt fineamp vfilt vrep search itail ifine wa wb vdd vss
NM20a s1 pd m20_0 vdd pmos_lvt l=20n nfin=2
NM20b m20_0 pd vdd vdd pmos_lvt l=20n nfin=2
NM22a e1 gin s1 vdd pmos_rvt l=20n nfin=4
NM37 wa va itail vdd pmos_slvt l=20n nfin=40
R1 sel gin {16k*rscale}
.ends
"""


def drawn_devices(text):
    return {line.split()[0] for line in text.splitlines() if "delvtrand=" in line}


def test_group_draws_only_its_devices():
    assert drawn_devices(aid.drawn(NETLIST, "seed_01", aid.GROUPS["sources"])) == {"NM20a", "NM20b"}
    assert drawn_devices(aid.drawn(NETLIST, "seed_01", aid.GROUPS["window"])) == {"NM37"}


def test_whole_draws_every_transistor():
    assert drawn_devices(aid.drawn(NETLIST, "seed_01", None)) == {"NM20a", "NM20b", "NM22a", "NM37"}


def test_offset_of_a_shifted_share():
    sweep = np.linspace(0.04, 0.12, 321)
    nominal = 0.5 - 3.0 * (sweep - 0.08)
    shifted = 0.5 - 3.0 * (sweep - 0.08 - 0.004)
    found, target = aid.offsets(sweep, [nominal, shifted, nominal], 0.08)
    assert target == pytest.approx(0.5)
    assert found == pytest.approx([0.004, 0.0], abs=1e-9)


def test_share_out_of_reach_stops():
    sweep = np.linspace(0.04, 0.12, 321)
    nominal = 0.5 - 3.0 * (sweep - 0.08)
    with pytest.raises(aid.gain.GainError):
        aid.offsets(sweep, [nominal, nominal + 0.5], 0.08)


def test_summary_keeps_the_sign_of_the_worst():
    sigma, worst = aid.summary([1.0, -2.0, 1.0, -1.0])
    assert sigma == pytest.approx(np.sqrt(7 / 4))
    assert worst == -2.0
